# DCO interpolator steps are uneven

The leg segment (F = 129 to 255) had only been checked over its first eleven codes. Sequential open-ring runs at typical and K = 4, which measure one code at a time, show that its steps are far from equal across the whole segment. The first leg design (ten devices a leg, a clocked inverter from va and one from vb) gave these steps:

| F | 129 | 161 | 193 | 225 | 255 |
|---|---|---|---|---|---|
| Step (ps) | 0.98 | 0.29 | 0.47 | 0.68 | 0.82 |

The mean is 0.92 ps against about 0.95 ps for a varactor unit, but single steps differ by more than three to one. The cause is that B lags A by more than the edge time of va and vb. The output then crosses mid-supply either within the A to B interval (few legs on B) or after B (many legs on B), and the step size changes where one regime hands over to the other.

We replaced that leg with a four-device leg to cut the transistor count (see "DCO bench runs past its CPU budget"). A leg now pulls fine_out up from va through a PMOS enabled by itp low, and down from vb through an NMOS enabled by itp high, so it needs no local inverter. It interpolates the rising edge of fine_out only, and a fixed NMOS on va makes the falling edge. Two intermediate versions failed:

- With the legs on the supply, the rising edge after B was driven by the A legs still on plus a fixed stack, so the drive fell as F rose and the steps grew from 0.5 ps at F = 129 to 5.4 ps at F = 255 (typical).
- The B legs also pulled fine_out down after B on the falling edge, which gave a step of -1.7 ps from F = 128 to 129 at slow.

We fixed both by gating the legs. The A legs run from vi, which a wide PMOS cuts once vb has fallen, and the B legs from vj, which is cut while va is high. The rest of each edge comes from fixed drivers that do not depend on F. With a 40 um gate and a 12/12 um stack every step was positive, but the spread remained:

| F | 129 | 130 | 193 | 255 |
|---|---|---|---|---|
| Step at typical, K = 4 (ps) | 1.50 | 1.44 | 0.83 | 3.15 |
| Step at slow, K = 1 (ps) | 1.72 | 1.73 | 0.98 | 3.69 |

The netlist now has a 60 um gate and an 8/8 um stack, which brought fmax at slow from 656 to 667 MHz, and its leg steps have not been measured yet. The spread is not fixed. The large steps near F = 255 break the assumption that the loop gain and the quantization hold across the fine range. Ways forward that we have not tried are legs of graded strength (weaker legs moved last) and a shorter B lag with slower va and vb edges, which costs fmax. A leg with shared input devices (six devices a leg) was worse, with steps from 2.4 ps down to 0.17 ps.

The first whole run of the dco bench on this netlist (`signoff sim signoff/clockgen.toml dco --corner typ`,
schematic) measured fine steps from -2.37 ps (F = 128 to 129) to 6.94 ps at K = 4, with a median of
0.88 ps and several negative steps between F = 121 and 149. Every coarse step was between 185 and 211 ps.
So the row dco_monotonic is missed at typical, and it stays on the pending list until the leg is
reworked and the pipelined sweep is checked against single-code runs.
