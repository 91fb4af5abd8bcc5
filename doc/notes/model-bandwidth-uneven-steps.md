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

## Second attempt: settled fine runs

The model bench's fine runs now use a 10 ps step limit (FINE_STEP_LIMIT in clockgen/benches/model.py),
where single open-ring steps agree with a 5 ps run within about 0.05 ps. This costs about 30 % more CPU
(1,366 s at fast in all against 1,058 s). A hand run at fast (`python3 -m clockgen.hand --corner fast
clockgen.benches.model`, schematic, with the TDC's earlier sample bank) gave:

| N | K, F acquired | True over normalized gain | Bandwidth |
|---|---|---|---|
| 8 | 11, 225.0 | 0.578 | 1.041 MHz |
| 9 | 9, 228.7 | 0.640 | 1.162 MHz |
| 10 | 8, 122.3 | 0.881 | 1.697 MHz |
| 11 | 7, 72.5 | 1.067 | 2.196 MHz |
| 12 | 6, 61.1 | 0.970 | 1.924 MHz |

So the misses at fast are not scatter of the measurement. The settled steps near the top of the fine range
are only about 0.6 of the 32-code mean there. We keep the settled runs, because the model's gain should
rest on true steps. In the CI run of the commit that brought the relock run into CI, whose model also steps
its modulator as the logic does, the row was met at typ (1.683 to 1.959 MHz) and missed at slow (1.520 MHz
at N = 10, K = 1) and fast (1.037 and 1.159 MHz at N = 8 and 9).

## Third attempt: a wider margin for the coarse step

If F settles within 16 codes of an end, the logic steps K once toward the middle. With a margin of 32 codes
(model and RTL), hand runs of the model bench with the settled fine runs gave, schematic, with the earlier
sample bank:

| Corner | Bandwidth, N = 8 to 12 | Worst case |
|---|---|---|
| typ | 1.941, 1.885, 1.846, 1.955, 2.041 MHz | met |
| slow | 1.925, 1.945, 1.513, 1.751, 2.376 MHz | N = 10 at K = 1, F = 175.1, gain ratio 0.803 |
| fast | 1.982, 1.890, 1.678, 2.196, 1.924 MHz | met (N = 8 moved to K = 12, F = 20.1, and N = 9 to K = 10, F = 34.2) |

The row still misses at slow, where F = 175 lies in the middle of the range, and the wider margin only
works while the fine range overlaps a coarse step by more than about 30 %. With the present 40 to 50 % a
step from F = 224 lands near F = 41, but the model's unit test on a table with 20 % overlap stepped from
F = 23.2 to F = 235.8, into the other margin, and the rebuilt fine stage aims at 15 to 30 %. We therefore
kept the margin of 16. This is the third recorded attempt. The row stays on the pending list with its
cause, the uneven steps of the present fine stage, until the fine stage is rebuilt.

With the rebuilt and drawn fine stage, and the model's table taken from the fine stage's own sweep, the
bandwidth is 1.879 to 2.069 MHz over N = 8 to 12 at every corner, and the model's loop gain stays within 5 %
of the normalization's estimate (CI run of the commit that put the benches on the extracted fine stage,
model bench). The row is met and off the pending list.
