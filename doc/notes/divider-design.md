# Divider

The divider counts CKV edges for the loop. A 4-bit synchronous down-counter (cnt[3:0]) is loaded with N - 1 at count 0 and counts down to 0 again, so it wraps every N edges. A 3-bit wrap counter (cnt[6:4]) advances on every terminal count, and div_out is the registered terminal count, high for one CKV period in every N. The logic captures cnt[6:0] on the rising edge of CKR and reads the count as wrap x N + (N - 1 - down).

Every bit sits in a true single-phase clock (TSPC) flop with its own output inverter, and every flop is clocked by a local two-inverter buffer (ck). The next-state logic is static CMOS built from NOR, NAND, AOI21 and AOI22 gates. An AOI22 fed with both polarities gives the XOR and XNOR terms of the decrement and the wrap increment. N - 1 is decoded statically from n[3:0].

## Ports

| Port | Direction | Meaning |
|---|---|---|
| ckv | in | DCO clock, rising edge |
| run | in | Low holds every flop cleared |
| n0 .. n3 | in | N from the NDIV register, n0 is the LSB, 8 to 12 |
| cnt0 .. cnt3 | out | Down-counter, cnt0 is the LSB |
| cnt4 .. cnt6 | out | Wrap counter, cnt4 is the LSB |
| div_out | out | Registered terminal count |

## Operation

After run rises, every bit is 0, so the first rising CKV edge sees count 0 and loads N - 1, advances the wrap counter to 1 and sets div_out. For N = 8 the sequence read after each edge is 7, 6, ... 0, then 7 with wrap 2, and so on. The terminal count is not decoded from the count flops. We register "next count is zero" in a ninth flop instead, which makes tc available one flop delay after the edge rather than after a four-input decode, as described in the note "Divider terminal count too slow at 1.7 GHz".

While run is low, every flop is cleared asynchronously, because CKV is stopped in standby and no clock edge is available to apply a synchronous reset. The clear pulls the first TSPC node (x) high and the output node (qb) high, so q is 0 whether ck has stopped high or low, and nothing moves when run rises. The bench keeps CKV running during the clear to show this. The ninth flop stores tcb, so its clear gives tc = 1 at count 0, like the other bits.

The outputs must settle within 0.4 of a CKV period after the rising edge, because CKR comes about half a period later. Each cnt output carries 6 fF of estimated wire to the count capture, and the bench adds a 3 fF capture input.

## Results

All figures are schematic level, from `benches/divider.sp` (N = 8 and N = 12 side by side). count_ok samples every bit 0.4 of a period after each of 26 edges and compares it with the expected count, div_out included.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| div_out period at 1.2 GHz, N = 8 and 12 (ns) | 6.666, 10.000 | 6.666, 9.998 | 6.666, 10.000 |
| count_ok at 1.2 GHz | 1 | 0 (settling 385 ps against 333 ps) | 1 |
| count_ok at 1.7 GHz | 0 (settling 272 ps against 235 ps) | 0 (does not count) | 1 |
| count_ok at 0.8 GHz | 1 | 1 | 1 |
| ckv to cnt0 (ps) | 273 | 385 | 203 |
| reset_held, first_edge_counted | 1, 1 | 1, 1 | 1, 1 |
| Supply per divider at 1.2 GHz (uW) | 269 | 237 | 308 |

At typical the counts at 1.7 GHz are right (div_out periods of 8.000 and 11.999 CKV periods). Only the 0.4-period settling check fails there, which is not required at typical. At slow the DCO stays below 660 MHz, so 0.8 GHz is the speed that matters there.

The load on ckv is 2.0 to 2.3 fF at typical, from a small-signal AC analysis of the block held in reset with ckv at either rail.
