# TDC sample bank cost

The transistor runs of the loop did not fit the CI budget (design review, finding 15). Every kit MOSFET costs about the same per Newton iteration, and `.option bypass` does nothing for the OSDI models, so the loop's cost comes down only with its device count. The sense-amplifier bank was the largest part of the deck. Each of its 180 StrongARM latches had 11 transistors (the tail, the input pair, two cross-coupled pairs and four precharge devices), 1,980 of the TDC's 2,359. The earlier version of "TDC" counted 10 a latch and 1,800 in the bank, which left out the tail.

We replaced every StrongARM latch with a clocked inverter (see "TDC"). An even tap needs 4 transistors and an odd tap 6, because its latch carries an output inverter to keep the polarity of Q. The two clocks come from three inverters shared by the whole bank.

## Device count and CPU

Schematic, from the tdc testbench (`signoff sim signoff/clockgen.toml tdc --corner typ`, which runs 1,938 accepted points in both versions). The CPU is ngspice's analysis time from the run's log on this machine, shared with other runs.

| Quantity | Sense-amplifier bank | Clocked-inverter bank |
|---|---|---|
| Transistors in the bank | 1,980 (11 a tap) | 906 (5 a tap and 6 clock inverters) |
| Transistors in the tdc | 2,359 | 1,286 |
| Analysis time of the tdc bench at typ (s) | 104.3 | 44.0 |
| CPU per accepted point (ms) | 53.8 | 22.7 |
| CPU per transistor per accepted point, with the bench's 16 (us) | 22.7 | 17.4 |

The new bank also ran 40.8 s at slow and 45.0 s at fast. Each run of the tdc testbench therefore costs 2.4 times less, more than the 1.8 times fewer transistors would give. We did not look into where the rest comes from. Every deck that holds the tdc loses 1,073 transistors, the loop deck too. In CI the loop bench's lock run then took 720, 658 and 754 s of CPU at typ, slow and fast, against 908, 818 and 955 s with the sense-amplifier bank, and the relock run 1,271, 1,130 and 1,591 s against 1,619, 1,440 and 1,755 s of the earlier `make relock` runs, both about a fifth less with the same accepted points within 10 %. Each figure is one run with other simulations beside it.

The retime and TDC sweep (`make sweep CORNER=X`, schematic) gave the following with the new bank. The earlier figures are in "Retime".

| Figure | typ | slow | fast |
|---|---|---|---|
| Readings before and after the wrap (taps) | 42, 118 | 31, 86 | 55 to 54, 154 |
| Tap over the readings, last edge and first edge (ps) | 32.77, 32.79 | 45.62, 45.57 | 25.01, 24.84 |
| departure_taps | 0.26 | 0.20 | 0.96 |
| count_errors | 0 | 0 | 0 |
| CPU (s) | 275.1 | 233.7 | 284.5 |

At fast the reading drops from 55 to 54 taps three steps before the wrap, so the phase rises by one tap in a 1 ps step. That 0.96 is the thermometer's own quantization of one tap, as in the slow column of "Retime", and it meets the limit of one tap. The typ and slow walks crossed no reading boundary outside the wrap. The sweep costs 35 to 40 % less CPU than before (425 s at typ, 378 s at slow and 445 s at fast).

## What we tried

The sampling instant of a clocked inverter is set by the clock device on the side that pulls its output in the direction of the passed edge. For an even tap that is the pmos device on ckp, and for an odd tap the nmos device on ckn. Even and odd taps therefore sample at the same time only when ckp and ckn turn their devices off together. We measured this in a scratch deck of 40 taps and 38 latches, with the clock load of the other 142 latches as capacitors, CKR moved by 4 ps in each of 16 reference cycles. For each latch type we took the time from the CKR crossing to the tap crossing at which Q ends at mid-supply. The first cuts failed as follows (typ):

| Clocks | Result |
|---|---|
| ckp is CKR itself, ckn from one inverter | odd taps sampled about 190 ps after even taps, and readings showed 0101 bubbles. The even latch, 0.3/0.3 um in its pmos stack, had an aperture of 96 ps. |
| ckn from one inverter, ckp from ckn through a second one | even taps sampled about 180 ps after odd taps |
| as above with a cross-coupled inverter pair between ckp and ckn | both clocks slowed, and 30 ps of skew remained |
| ckn from one inverter, ckp from two, sized to cross mid-supply together | skew set by the capacitance of the odd latch's storage node: odd taps sampled 16 ps early with 1.5 fF on it and 6 ps late with none |

With 0.5 fF of wire on that node the skew is 1.4 ps at typical, 1.2 ps at fast and 10.8 ps at slow, and it is the same with the testbench's CKR driver and with one as strong as the retime's. A stronger even latch (0.5/0.6 um pmos stack and a 0.15 um nmos input) narrowed its aperture from 64 to 52 ps, but moved the skew to 12 ps at typical, so we kept the smaller one. The scratch deck is not in the repository, and no bench of the project measures the skew. The tdc testbench (one transition in the reading) and the sweep (departure_taps) are the checks that would see it.

We did not simulate a latch-type sense amplifier with a shared enable. It still needs an input pair and a cross-coupled pair a tap, and its nodes must be reset, so it cannot come down to 5 transistors a tap.

## Not run

The crossings of the corners (slow and cold, fast and hot at low supply) and a mismatch run of the bank were not run. Threshold mismatch of the clocked inverters shifts single readings like the offset of the sense amplifiers did, but it was not simulated. The clock skew along the bank is not simulated because ckp and ckn are lumped wires.
