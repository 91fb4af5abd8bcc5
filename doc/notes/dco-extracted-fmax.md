# DCO highest frequency on the extracted fine stage

dco_fmax needs the ring at K = 0, F = 0 to run at 600 MHz or more (1667 ps or less) at every corner. The
bare schematic of the rebuilt fine stage gave 1482 ps at slow, but its extracted netlist gave 1924 ps
(520 MHz) with the first drawing and 1705 ps (586 MHz) after the wiring was cut (note "Drawn fine stage").
About 45 ps of that is the junction of the varactor plates on va, which the schematic did not carry. The
period grows by about 1.2 ps for each fF on va and fine_out.

A ring with probes on every stage at slow, K = 0, F = 0 (hand run in build/me/stage on the second drawing's
extracted netlist, 50 % crossings) showed that the fine stage was not the slow part of the loop:

| Stage | Node | Delay, rise and fall |
|---|---|---|
| Ring NAND | p0 | 75 and 81 ps |
| A tap (dco_tap_cinv) | ga0 | 166 and 192 ps |
| A group (dco_group_cinv) | ma | 246 and 235 ps |
| va driver | va | 218 and 214 ps |
| Legs | fine_out | 167 and 111 ps |

ga0 and ma each carry the output drains of four clocked inverters, and ma also the gates of the 15 um
driver. Making the group inverters 1.5 or 2 times as wide sped up ma by only 10 to 20 ps and slowed ga0 by
30 to 80 ps, so the period got longer (1688 and 1753 ps). Folding the devices whose drains sit on those
nodes cut the load instead, with no change of any width or of the AND line's taps:

| Change in dco_core | Period at slow, K = 0, F = 0 |
|---|---|
| None | 1705.4 ps |
| Group inverter's output pair with two fingers | 1659.7 ps |
| Also the tap inverter's output pair with two fingers and the va and vb drivers with four | 1588.2 ps (630 MHz) |
| As above with drivers of 6 and 12 um | 1576.0 ps |
| As above with drivers of 4 and 8 um | 1622.4 ps |

The second-to-last row bought 12 ps for 20 % more driver, so we kept the folded devices at their old widths.
Every change sits in the mux and driver path that every coarse code shares, so it should move the whole
tuning curve down without changing the coarse step, and the dco bench's runs on the extracted stage (in the
README) show the range and overlap that result. The hand runs above were not repeated at other codes.
