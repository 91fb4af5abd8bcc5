# Open-ring periods depend on the edge spacing of the run

The first model bench run at typical (schematic) printed ten reversed fine steps and a bandwidth of 1.26 to
2.73 MHz. One of the reversed steps was 20.6 ps at K = 3 after F = 20, where the table took F = 21 from the
coarse sweep and its neighbours from a fine run. The same code measured three ways gave three periods:

| Run | Edge spacing | K = 3, F = 21 |
|---|---|---|
| coarse sweep at F = 21, K changing every slot (dco_coarse_f21) | pipelined, 0.3 of the shortest period | 1647.2 ps |
| fine run at K = 3 (model_k3_r0), F = 20 and 22 | pipelined | 1667.9 and 1670.2 ps |
| one code at a time (dco._pilot, a run outside the bench) | about one period | 1682.6 ps |

The cause is the open-ring method itself. The delay of a stage depends on how long ago its nodes last
moved, and the slowed va and vb edges of the fine stage make that memory long, so runs of different edge
spacing and code order differ by up to 2 % in absolute period. Steps within one run are not affected much,
because every code of the run sees the same spacing.

Fix: every K row of the model's table comes from one kind of run. The coarse sweep's F = 21 period stands
only for a K that has no fine run, where the band search is all that uses it, and a K with fine runs gets its
F = 21 from them too. The table generator does the same for the calibration code's row.

The absolute periods of the tables therefore carry about 2 % of method error, about 20 fine codes at
typical. The model's acquired codes can differ from the loop deck's by that much. The band search's choice
near a coarse boundary can too, because its rows come from the coarse sweep. The dco bench's own figures
(steps and overlap) come from single runs and are not affected in the same way, but its absolute periods
(fmin, fmax) come from the closed ring, which is the reference.
