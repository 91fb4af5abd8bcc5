# Bandwidth missed where the fine steps are uneven

The model bench misses the bandwidth row at slow and fast and meets it at typical only at the edge
(schematic, the model bench runs of the design note). The loop is normalized by KDCO measured from the
acquired code minus 16 to plus 16, while its small-signal gain is the step around the acquired code
itself. With the present fine stage the steps vary from 0.02 to 5.2 ps over one sweep (typical,
tests/cases/dco_table_typ.json), so the two differ:

| Corner | N | K, F acquired | True over normalized gain | Bandwidth |
|---|---|---|---|---|
| typ | 10 | 4, 147.7 | 0.841 | 1.600 MHz |
| slow | 10 | 1, 173.1 | 0.831 | 1.577 MHz |
| fast | 9 | 9, 217.1 | 0.541 | 0.970 MHz (peaking 0.996 dB) |

The local step itself is not a firm number either. An earlier revision of the bench, whose fine runs used
the dco bench's shorter pulse, gave a gain ratio of 0.726 and 1.342 MHz at typical, N = 12 (K = 2,
F = 231.9), where the final revision gives 0.963 and 1.907 MHz (K = 2, F = 223.3). The open-ring method
moves single steps by a fraction of a picosecond with the edge spacing (note "Open-ring periods depend on
the edge spacing of the run"), which is a large part of a 1 ps step.

The fix belongs to the fine stage: equal steps in both segments and near-linear interpolation (design
review, finding 12), so that KDCO over plus and minus 16 codes is the local gain. We keep the span of 32
codes, because the loop moves F over about 8 codes in a 1 ns step and a narrower span resolves KDCO worse.
The row stays missed until the fine stage is redrawn and the bench is run again.

The note "DCO open-ring steps depend on the launch schedule" finds that with the 20 ps step limit of these
runs the open-ring steps scatter by up to 2.5 ps and read about 0.3 ps short per varactor unit. The gain
ratios above rest on such steps, so the bandwidth figures carry that error until the fine runs use the
settled schedule.
