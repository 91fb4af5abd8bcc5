# Cost of the closed-loop runs

We measured the cost of both loop runs on short runs at the typical corner before setting their
lengths. The first transistor deck had about 4,700 transistors, and one Newton iteration cost about
21 ms (about 4.5 us a transistor). A 25 ns run with one reference cycle of ring activity took 505 s with
a 10 ps step limit (107 accepted points a nanosecond, 4.8 iterations a point). A 20 ps limit with
reltol = 3e-3 cut the same run to 193 s of transient (57 points a nanosecond, 6.2 iterations a point),
plus 106 s of operating point, which `gminsteps=0` cut to 21 s (see the note on the operating point).
That is about 9.6 s of CPU a nanosecond of ring activity, so nine reference cycles take about 30
minutes. The transistor run is therefore nine cycles long: the phase reference is zeroed at the sample
of reference edge 1, and edges 1 to 8 form the lock window.

The settling run (behavioural DCO and divider, TDC, retime and output buffer on transistors) costs about
3.3 s a nanosecond with a 50 ps step limit, mostly at the CKV edges that the retime flop and the output
buffer see. Gear integration was slower. Eighteen cycles, a 1 ns step at reference edge 3 and fifteen
cycles after it, take about 20 minutes, so the two runs go side by side in the loop bench.

A whole CI run then took 57 minutes here and failed after 93 minutes on another machine of the same kind,
where wall-clock kills of 30 and 50 minutes cut the dco bench's fine run at fast and the settling runs.
Since then no run is killed on the wall clock, and the loop decks cost less:

- The TDC flops lost their set-reset latches (see "TDC, first cut"). The loop deck went from 4,018 to
  2,994 transistors, and the settling deck from 2,746 to 1,722.
- `.option klu` in every deck. In the loop deck the default solver's factor and solve took 18 % of the CPU,
  in the open-ring DCO deck 66 %, where KLU took a 4 ns run from 53.5 s to 13.3 s with the same points and
  iterations.
- `set xtrtol=7`, so the XSPICE bridges no longer cut trtol to 1 for the whole circuit (see "Ring period
  depends on the step control").
- The loop bench no longer runs the tdc deck for the tap delay (230 s at typical), because the code run
  measures the tap on the loop deck itself.

The loop bench then gave, with its three corners running side by side beside a dco bench
(CPU seconds, with accepted points):

| Run | typ | slow | fast |
|---|---|---|---|
| Ring runs for the first estimate | 155 (7 runs) | 134 (6 runs) | 185 (7 runs) |
| Code runs on the loop deck, 52 ns each | 301 (1 run) | 236 (1 run) | 626 (2 runs) |
| Transistor run, 186.5 ns | 1,021 (6,018) | 876 (5,915) | 1,065 (6,062) |
| Settling run, 367.5 ns | 1,129 (11,382) | 1,038 (10,737) | 1,170 (11,984) |
| Bench wall time | 1,589 s | 1,411 s | 1,984 s |

The ring runs and the code runs come one after another, and the settling and transistor runs side by
side after them, so the bench's wall time is about the sum of the first three rows and the longer of the
last two. At fast the first code run's bracket missed the answer by 3.6 codes and a second run followed.
