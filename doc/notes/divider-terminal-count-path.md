# Divider terminal count too slow at 1.7 GHz

The first divider decoded count 0 from the count flops with two NOR2 gates, a NAND2 and an inverter, and that tc then fanned out to nine gates. At 1.7 GHz and typical, N = 12 reloaded 15 instead of 11 and the wrap counter went from 1 to 3. The decode finished only 70 ps before the next clock edge, so the flops on the reload and wrap paths missed their setup time. The slow rise of the NOR2 through two series PMOS and the weak inverter driving 15 fF took most of the period.

We now register "next count is zero", which is count 1 and no terminal count, in a ninth TSPC flop and drive tc from it through a 4x inverter. tc then arrives one flop delay after the edge. The divider counts correctly at 1.7 GHz at typical and fast.
