# Retime and TDC sweep over its CPU budget

The sweep deck (`benches/retime_tdc.sp`) holds the 180-tap TDC, the retime and the divider, about 2,450 transistors. Its first version found the balance point with nine bisection runs and then walked ten reference cycles of four CKV periods plus 1 ps. It never produced a figure. The bisection first missed because the DCO's CKV buffer stages keep the polarity of their input, which put the sampling edge half a period from where the deck expected it. After that was fixed it still ended with "the balance point lies outside the bisection bracket" (typ, 168 s of CPU). We did not trace that run further. Its runs used a 50 ps step limit, which moves the edges by several picoseconds (see below), and read the hold latch at a fixed time.

## What a run costs

We measured the parts on the typical corner (`python3 -m clockgen.deck` on short probe decks, this machine shared with other runs):

| Part | CPU |
|---|---|
| Operating point, every transient | 12 to 15 s (about 590 Newton iterations, dynamic gmin stepping after a singular PSP noise node) |
| Transient with a 25 ps step limit | about 3.9 s per simulated ns, whether or not an edge runs down the line |
| Transient with a 50 ps step limit | about 3 s per simulated ns |

Node sets on the line and the latches, rshunt, a higher iteration limit and fixed gmin steps did not avoid the gmin stepping, and starting with uic from set initial conditions cost more than the operating point. Source stepping alone did not finish in 13 minutes and was stopped.

## Step limit

The step limit sets the tap delay that the transient gives. Over the first 40 taps, with the reference edge at the same place, the line gave 32.1 ps a tap with 25 ps, 34.6 ps with 40 ps and 36.9 ps with 100 ps, against 32.1 ps from the tdc bench with 5 ps. The readings moved from 47 to 43 and 41 taps. The sweep therefore runs with 25 ps, and its cost is set by the simulated time and the number of operating points, not by the activity of the line.

## Present deck

The balance point is found by six short runs on the first CKV edge after the operating point (1.9 ns each), bisecting from -4 to 60 ps down to 1 ps, where the eight runs before started from a bracket of 256 ps. The walk then runs once, ten reference edges 1 ps apart, three CKV periods plus 1 ps each, with its first reference edge one CKV period after the start instead of two. Three periods is the shortest reference period in which CKR can fall between two readings whichever CKV edge takes FREF_B, because the edge after a taking edge must see FREF_B high when the first edge missed it and a later edge must see it low.

The walk of 17 steps cost 778 s at typ and 840 s at fast. A walk of seven steps around the bisection's point cost 405 to 415 s but missed the wrap, because the running walk moves on 1 to 7 ps earlier than the bisection says, depending on the corner (see "Retime sweep walk missed the wrap"). Ten steps cover that spread, and the deck now costs 378 s at slow and 445 s at fast, and 425 s at typ with the walk started one step earlier (see "Retime"). The machine ran five loop transients beside it, so these figures are somewhat high. Reaching 300 s needs the bisection to agree with the running walk, which would allow six or seven steps.
