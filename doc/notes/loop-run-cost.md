# Cost of the closed-loop runs

We measured the cost of both loop runs on short runs at the typical corner before setting their
lengths. The transistor deck has about 4,700 transistors, and one Newton iteration costs about 21 ms
(about 4.5 us a transistor). A 25 ns run with one reference cycle of ring activity took 505 s with a
10 ps step limit (107 accepted points a nanosecond, 4.8 iterations a point). A 20 ps limit with
reltol = 3e-3 cut the same run to 193 s of transient (57 points a nanosecond, 6.2 iterations a point),
plus 106 s of operating point, which `gminsteps=0` cut to 21 s (see the note on the operating point).
That is about 9.6 s of CPU a nanosecond of ring activity, so nine reference cycles take about 30
minutes. The transistor run is therefore nine cycles long: the phase reference is zeroed at the sample
of reference edge 1, and edges 1 to 8 form the lock window.

The settling run (behavioural DCO and divider, TDC, retime and output buffer on transistors) costs about
3.3 s a nanosecond with a 50 ps step limit, mostly at the CKV edges that the retime flop and the output
buffer see. Gear integration was slower. Eighteen cycles, a 1 ns step at reference edge 3 and fifteen
cycles after it, take about 20 minutes, so the two runs go side by side in the loop bench.
