# Fine stage rebuilt with clocked-inverter legs

The four-device leg of the first fine stage pulled fine_out up from va and down from vb through shared gated
nodes, so moving one leg changed the drive of every other leg, and steps from -7.66 to 6.9 ps came out of it
(note "DCO interpolator steps are uneven"). The legs are now identical clocked-inverter pairs with shorted
outputs. A leg drives fine_out from va while its itp bit is low and from vb while it is high, and a local
inverter makes the complementary enable. Both inputs of every leg load va and vb whatever the code is, so a
leg moved from A to B changes no other leg's input edge, and because B lags A it can only delay fine_out.
Both edges are interpolated, and the fixed fine_out drivers and the gated leg supplies of the first stage
are gone.

Every figure below is schematic level and comes from hand runs of the dco bench's closed-ring function
(`ring_period`, 20 ps step limit) on candidate netlists, one code a run. c is the coarse step at F = 0.

## Dummy units on B

The first candidate kept 40 dummy units (about 0.2 c by the varactor unit's own delay) and minimum legs with
0.3 um PMOS. At typical and K = 4 the varactor segment gave 127.2 ps but the leg segment only 57.5 ps, so
the fine range was 0.92 c and the overlap negative (-7.5 %). Probing va, vb and fine_out showed why. The
varactors slow the va edge (10 to 90 % of 259 ps against 158 ps on vb at F = 128), and a leg's delay grows
with its input slope, so most of the varactor segment (about 89 of 127 ps) comes from the legs' response to
the slower edge and only about 38 ps from the later crossing of va. B must therefore lag the fully loaded A
by more than the dummies' own delay suggests. With 100 units the leg segment was 142.5 ps (0.71 c), about
1.4 ps a unit. We kept 78 units of the varactor's own size, which gives a leg segment close to the
varactor segment at every corner.

## Leg size

Wider legs load va and vb more than they add drive, because the legs' own output diffusion loads fine_out
in proportion. The ring period at K = 0, F = 0 at slow, which sets dco_fmax, with 84 dummy units:

| Leg devices (NMOS, PMOS, um) | Core va and vb driver (um) | Period at slow, K = 0, F = 0 |
|---|---|---|
| 0.15 and 0.3, unshared output diffusion | 5 and 10 | 1573.9 ps |
| 0.15 and 0.3, output diffusion shared by the A and B switches | 5 and 10 | 1549.1 ps |
| 0.3 and 0.6 | 5 and 10 | 1704.0 ps |
| 0.15 and 0.3 inputs, 0.3 and 0.6 switches | 5 and 10 | 1619.0 ps |
| 0.15 and 0.3 | 7.5 and 15 | 1569.1 ps |
| 0.15 and 0.15 | 7.5 and 15 | 1520.6 ps |
| 0.15 and 0.15 | 5 and 10 | 1492.7 ps |

Every leg device is therefore of minimum width, and the core's drivers keep their size. The old stage gave
1499.5 ps there.

## Segment sizes and the fine step at slow

With minimum legs the varactor unit of 0.3 by 0.45 um and 84 dummies gave a mean fine step of 1.34 ps at
slow (K = 1, fine range 342.6 ps against c = 280.9 ps), over the 1.3 ps budget. The unit was shortened to
0.44 um and the dummies set to 78 of the same unit:

| Corner, K | Varactor segment, F = 0 to 128 | Leg segment, F = 128 to 255 | Fine range against c | Mean step |
|---|---|---|---|---|
| typ, 4 | 122.2 ps | 118.5 ps with 80 dummies | 1.20 | 0.94 ps |
| slow, 1 | 170.6 ps | 161.0 ps with 80 dummies | 1.18 | 1.30 ps |
| fast, 6 | 89.0 ps | 93.4 ps with 80 dummies | 1.23 | 0.72 ps |

These runs had 80 dummy units. About 2 ps a unit at slow, two fewer units take the mean step at slow to
about 1.28 ps and leave the overlap near 15 % at slow, 19 % at typical and 22 % at fast. The segments' means
then agree within about 7 % at every corner. At typical the steps over spans of 32 codes lay between 0.80
and 1.05 ps with 84 dummies, and the step from F = 128 to 129 was 0.61 ps, because the first legs moved to
B act against the slower A edge.
