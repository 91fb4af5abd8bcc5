# Output buffer

The output buffer drives CLK_OUT from CKV through four inverters that taper by about three a stage. The chain has an even number of stages, so clk_out has the polarity of ckv. The first stage (1.2 um PMOS, 0.6 um NMOS) is kept small because it loads the DCO's CKV buffer. The last stage (32 um PMOS, 16 um NMOS) drives the 200 fF load and an estimated 20 fF of route.

| Port | Direction | Meaning |
|---|---|---|
| ckv | in | DCO clock |
| clk_out | out | Clock to the SoC, 200 fF |

## Results

All figures are schematic level, from `benches/outbuf.sp` at 600 MHz into 200 fF. Edges are 10 % to 90 %, and the supply current is averaged over five whole periods.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| clk_out rise and fall times (ps) | 62, 54 | 87, 77 | 45, 41 |
| ckv to clk_out delay (ps) | 183 | 257 | 135 |
| clk_out duty cycle (%) | 49.97 | 49.78 | 50.03 |
| Supply current (uA) | 300 | 280 | 321 |
| Supply power (uW) | 359 | 319 | 404 |

Most of the current charges the load, since 220 fF at 1.2 V and 600 MHz alone draws 158 uA. The load on ckv is 2.4 to 2.7 fF at typical, from a small-signal AC analysis with ckv at either rail.
