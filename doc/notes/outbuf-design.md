# Output buffer

The output buffer drives CLK_OUT from CKV through a NAND gate and three inverters that taper by about three a stage. The NAND's second input is the enable held by two transmission-gate latches. The first latch is transparent while ckv is high and takes out_en at the falling ckv edge. The second is transparent while ckv is low and closes at the rising edge, so the NAND's enable can only move while ckv is low. CLK_OUT is therefore ckv AND the enable, and it starts and stops only with whole CKV pulses. When disabled it sits low.

out_en comes from the logic on a FREF_B edge, asynchronous to CKV. A change that lands at the falling edge can leave the first latch undecided, but it then has the whole low phase to settle before the second latch closes. The logic drops out_en one reference cycle before RUN stops the ring, so the runt that a stopping ring can give, and every band-search frequency, never reach CLK_OUT.

| Port | Direction | Meaning |
|---|---|---|
| ckv | in | DCO clock |
| out_en | in | Enable from the logic, changes on FREF_B edges |
| clk_out | out | Clock to the SoC, 200 fF |

The NAND's devices (1.2 um) match the former first inverter, so the load on ckv grows only by the local clock inverter and four minimum transmission-gate devices. The last stage (32 um PMOS, 16 um NMOS) drives the 200 fF load and an estimated 20 fF of route. The block has 28 transistors (first cut 8).

## Results

Schematic, from `python3 -m clockgen.deck benches/outbuf.sp --corner X` at 600 MHz into 200 fF. out_en rises and falls at four phases of ckv (at the rising edge, and a quarter, a half and three quarters of a period later), and each run counts the CLK_OUT pulses at 10 %, 50 % and 90 % of the supply. Edges are 10 % to 90 %, the delay is taken from the ckv edge that launched the third pulse, and the supply current is averaged over five whole periods with the gate open.

| Figure | typ | slow | fast |
|---|---|---|---|
| CLK_OUT pulses at the four phases, every level | 7, 7, 7, 7 | 7, 7, 7, 7 | 9, 8, 8, 8 |
| Mean high time of the pulses (ps) | 842 | 845 | 839 |
| outbuf_clean | 1 | 1 | 1 |
| ckv to clk_out delay (ps) | 186 | 259 | 138 |
| clk_out rise and fall times (ps) | 62, 54 | 87, 77 | 45, 41 |
| Duty cycle (%) | 50.5 | 50.7 | 50.3 |
| Supply current (uA) | 302 | 283 | 324 |
| Supply power (uW) | 363 | 322 | 408 |
| CPU of the deck (s) | 7.4 | 7.4 | 8.1 |

Every pulse is whole at every phase and corner. The fast corner passes one or two pulses more than the other corners over the same out_en window (12 ns, 7.2 periods), so at least one of them lies outside it. At fast the third pulse follows the ckv edge at 6.92 ns, so the first pulse comes before out_en rises at 4.26 ns. We suspect the enable latches, which come out of the operating point in whichever state it finds, before the first falling ckv edge loads them, but we have not traced it yet. outbuf_clean asks only for equal counts at the three levels and does not catch a pulse outside the window, so the deck should also compare each run's count with the ckv edges inside the out_en window.

The first version of the delay measure paired the seventh ckv edge with the third clk_out pulse, which read one period off at typical and -3195 ps at fast, where the enable opens on another edge. The measure now takes the last ckv edge before the third pulse, and fails when none lies within half a period.
