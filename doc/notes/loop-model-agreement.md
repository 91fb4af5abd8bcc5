# Model and transistors on the relock step, first comparison

The relock run (`make relock CORNER=X`, transistors) and the model's run of the same start
(`model.relock_response`, on a table of the open-ring periods of 20 codes either side of the retained code,
fitted to the loop deck's retained code and mean step) gave, over the 16 cycles after the 1 ns step:

| Corner | Relock | Settling, transistors and model | Overshoot, transistors and model |
|---|---|---|---|
| typ | 19 cycles | 8.98 and 9.32 cycles (3.7 %) | 4.90 and 2.74 % (79 %) |
| slow | 18 cycles | 8.18 and 10.71 cycles (23.6 %) | 7.57 and 0.68 % |
| fast | 18 cycles | 8.91 and 9.76 cycles (8.8 %) | 0.31 and 2.16 % (86 %) |

The typical run used a table of 10 codes either side. At fast the model's F left it, so the run stopped
with "the DCO table holds no period for K = 5, F = 223", and the window went to 20 codes.

Relock meets its row at every corner. The settling times agree at typical and fast and miss at slow. The
overshoots do not agree anywhere, and neither side reaches the 8 to 9 % of the 2 MHz design in the window.
Both sides are small numbers, so a few picoseconds of difference make a large relative error, and the
model's gain near the retained code rests on open-ring steps that scatter by up to 2.5 ps (note "DCO
open-ring steps depend on the launch schedule"), scaled to one mean step from the code runs. We take
these as the first of three attempts. The next one measures the model's fine codes with the settled
open-ring schedule, or on the loop deck's own code runs, before any change to the loop.
