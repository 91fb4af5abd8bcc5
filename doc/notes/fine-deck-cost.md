# Fine deck cost

The fine deck (clockgen/fine.py, generated copy benches/fine.sp) gives every fine code 1.5 ns, a rising launch
and a falling launch 0.6 ns apart, and a fixed step, so every code sees the same grid. It runs 15 times in CI.
We first looked for a version that needs at least 40 % less CPU at every corner while reading every step of
the rise plus fall delay within 0.05 ps rms and 0.12 ps worst of the 20 ps deck, and step_min_ps and both
segment means within 0.05 ps. None of the versions we ran meets this at every corner (sections below).

## Taken: the 37.5 ps grid

CI took 454 CPU-minutes and 61 min 29 s (the CI run of the commit that made `make loop` show its
progress), over the 420 CPU-minutes and 60 minutes it must hold, and the fine deck was about a third of its
CPU: it runs in each of the nine dco bench runs (three corners and six mismatch samples), the three model
bench runs and the three fine bench runs, at 750 to 810 s of CPU each under CI's load. The deck now runs
on the 37.5 ps grid with trtol = 100, vntol = 1e-4 and abstol = 1e-10 (40 steps a code), the version of
the full runs below. Against the 20 ps deck it reads single steps 0.035 to 0.070 ps rms and 0.085 to
0.144 ps worst apart, step_min_ps within 0.062 ps and the segment means within 0.08 ps. That misses the
first limits, which were set against the 20 ps deck's own grid residue, but it is small against what the
rows judge: the smallest step stays at 0.52 ps or more at every corner against a limit of 0 ps, and the
segment means differ by 27 to 55 %, far outside the 10 % row whatever the grid. The fine bench at typ on
the changed deck (`signoff sim signoff/dco_fine.toml fine --corner typ`, extracted stage, alone on the
machine) gave fine_monotonic 0.7162 ps against 0.7783 ps on the 20 ps grid, in 447 s of analysis time for
10,384 points.

## In CI, and the model bench back on the 20 ps grid

The CI run of that change (a fresh clone with an empty home folder) passed in 57 min 5 s for 439
CPU-minutes, against 61 min 29 s and 454 before. The deck took 516 to 576 s of CPU in the dco bench and its
samples and 508 to 541 s in the model bench, against 750 to 810 s, which saved about 3,800 s. The loop bench
took about 1,900 s more than in the run before, with the same accepted points in every run, so the total fell
by 15 CPU-minutes only. CI stays over its 420 CPU-minutes.

The dco and fine rows moved as the runs above said: step_min_ps 0.7162, 0.8531 and 0.5229 ps at typ, slow and
fast, and the segment means by up to 0.078 ps (the leg segment at fast, 0.892 against 0.814 ps). The model's
bandwidth at fast, N = 10, fell from about 1.88 to 1.7022 MHz (limit 1.6 MHz), with the loop gain against the
normalization's estimate at 0.883. That N acquires F = 119.7, just below the segments' boundary at F = 128,
and the model takes its gains from means over a few to a few tens of codes there. Over F = 100 to 128 at fast
the 37.5 ps grid reads 0.532 ps a code where the 20 ps grid reads 0.587 (-9.4 %), and over F = 128 to 160 0.893
against 0.855 (+4.5 %) (build/model/fast of an earlier model bench run against the CI run's sweep). The grid's
wave of 60 to 70 codes thus moves multi-code means by as much as the single steps it was judged on, which the
rows of the dco and fine benches can take but the model's loop gains cannot. The model bench therefore runs
the sweep on the 20 ps grid with the default tolerances again (fine.GAIN_STEP, the same deck as before this
change), and only the dco and fine benches, 12 of the 15 runs, keep the 37.5 ps grid.
On the final tree the model bench at fast (`signoff sim signoff/clockgen.toml model --corner fast`,
in a run folder of its own) gave again the figures of the CI run before the change: bandwidth 1.8785 to
2.0585 MHz (gain ratio 0.952 at N = 10), peaking 0.615 to 0.647 dB, cold start 4.64 to 5.6 us and
jitter_quantization_ps 3.92, with 965 s of CPU for the sweep. That puts about 12 CPU-minutes back into CI,
so CI stands near 451 CPU-minutes by the figures above (not measured as a whole), and the 420 are still to
be found in the other benches.

## What the deck costs

On the extracted stage a run takes about 585 s of ngspice analysis time at each corner, for 19,463 accepted
points and 3.7 to 3.9 Newton iterations a point. Loading the matrix is about 90 % of that time
(build/fine_cut/probe_slow). The cost is therefore the number of points times the iterations a point, and
only the first factor can move much.

| Corner | Run folder | Analysis time | Points | Iterations | step_min_ps | step_mean_varactor_ps | step_mean_leg_ps |
|---|---|---|---|---|---|---|---|
| typ | build/fine_cut/ref_typ | 585.4 s | 19,463 | 74,243 | 0.7783 | 0.8422 | 1.0710 |
| slow | build/fine_cut/ref_slow | 576.0 s | 19,463 | 72,016 | 0.8240 | 0.9856 | 1.5261 |
| fast | build/fine_cut/ref_fast | 594.3 s | 19,463 | 76,093 | 0.5809 | 0.6151 | 0.8137 |

These are `signoff sim signoff/dco_fine.toml fine --corner <name> --out build/fine_cut/ref_<name>`, run
side by side with four other ngspice jobs on the machine, so analysis time is close to CPU time.

## Code period

A shorter code needs room at slow, and there is none. From a run at slow (build/fine_cut/probe_slow,
F = 248 to 255) and one at fast (build/fine_cut/probe_fast, F = 0 to 7), times after the rising launch:

| Event | slow | fast |
|---|---|---|
| Previous rising fine_out edge past 90 % | 0.17 ns | -0.42 ns |
| va rising past 10 % | 0.68 ns | 0.35 ns |
| fine_out falling past 50 % | 1.06 ns | 0.45 ns |
| fine_out falling past 10 % | 1.11 ns | 0.48 ns |
| va falling past 90 % (falling launch at 0.6 ns) | 1.10 ns | 0.92 ns |
| fine_out rising past 50 % | 1.59 ns | 1.04 ns |

At slow the falling va edge already starts while fine_out is still finishing its fall, so RISE_TO_FALL
cannot shrink. FALL_TO_RISE can only shrink as far as CHANGE can move later, and CHANGE must stay between the
previous edge leaving fine_out at slow (0.17 ns) and va starting at fast (0.35 ns, less the 50 ps line edge).
That is about 0.1 ns, or 7 % of a code, so we did not run a shorter period.

## Step limit

We ran pieces of the deck at slow, F = 120 to 139 after three lead codes, on the sign-off run's header and
extracted cells (build/fine_cut/run_case.py), and compared each with the same piece at 20 ps (s_base, 52.9 s).
trtol = 100 keeps every step at the limit, because a step cut by the truncation error falls differently in
every code.

| Piece (build/fine_cut/) | Step limit and options | CPU against 20 ps | Iterations a point | Step difference rms | Worst |
|---|---|---|---|---|---|
| s_rel3 | 20 ps, reltol = 3e-3 | 1.04 | 3.50 | 0.017 ps | 0.028 ps |
| s_abs | 20 ps, vntol = 1e-4, abstol = 1e-10 | 0.96 | 3.50 | 0.000 ps | 0.000 ps |
| s_h25 | 25 ps, trtol = 100 | 0.84 | 3.89 | 0.012 ps | 0.016 ps |
| s_h30 | 30 ps, trtol = 100 | 0.73 | 4.12 | 0.020 ps | 0.029 ps |
| s_h375 | 37.5 ps, trtol = 100 | 0.61 | 4.26 | 0.035 ps | 0.055 ps |
| s_h375_loose | 37.5 ps, trtol = 100, vntol = 1e-4, abstol = 1e-10 | 0.58 | 4.09 | 0.035 ps | 0.052 ps |
| s_h50 | 50 ps, trtol = 100 | 0.48 | 4.57 | 0.024 ps | 0.047 ps |
| s_lte60_t7 | 60 ps, default trtol | 0.43 | 4.82 | 0.57 ps | 1.39 ps |
| s_lte60_t1 | 60 ps, trtol = 1 | 0.89 | 4.08 | 1.74 ps | 3.88 ps |

Looser tolerances save under 5 %, because the iterations a point hardly drop. A coarser fixed grid costs more
iterations a point, so 40 % less CPU needs a step of about 37.5 ps (40 steps a code). Letting the truncation
error choose the steps is far worse than any fixed grid.

The error of a fixed grid is a wave over the codes. Each edge's delay grows by about half a picosecond a
code, so the edge slides past the time points and its error comes back after one step's worth of delay, some
60 to 70 codes at 37.5 ps. A 20-code piece sees about a third of a wave, so we ran the 37.5 ps grid over all 256 codes at every corner and the
50 ps grid at slow, with trtol = 100, vntol = 1e-4 and abstol = 1e-10 (same header and cells as the sign-off
runs). Differences are against the reference run of the same corner.

| Corner | Run (build/fine_cut/) | Analysis time | Against today | Step difference rms | Worst | step_min_ps | step_mean_varactor_ps | step_mean_leg_ps |
|---|---|---|---|---|---|---|---|---|
| typ | f_h375_typ, 37.5 ps | 349.6 s | 0.597 | 0.068 ps | 0.144 ps | -0.062 ps | -0.004 ps | +0.043 ps |
| slow | f_h375_slow, 37.5 ps | 330.9 s | 0.574 | 0.035 ps | 0.085 ps | +0.029 ps | -0.001 ps | +0.018 ps |
| fast | f_h375_fast, 37.5 ps | 353.3 s | 0.594 | 0.070 ps | 0.135 ps | -0.058 ps | -0.029 ps | +0.079 ps |
| slow | f_h50_slow, 50 ps | 276.3 s | 0.480 | 0.065 ps | 0.171 ps | -0.049 ps | -0.006 ps | +0.039 ps |

At 37.5 ps only slow passes. Typical and fast miss the rms and worst limits, step_min_ps is off by about
0.06 ps at both, and the leg mean at fast by 0.079 ps. The saving is also only 40 to 43 %, so there is no
margin to take back in accuracy. At 50 ps slow already fails.

## Crossings from the wire current

The crossing search on the cubic spline depends strongly on where an edge falls between points. Reading the
20 ps reference runs at every other point, which puts neighbouring codes at opposite phases of a 40 ps grid,
moves single steps by 1.6 ps rms at typical and 1.9 ps at fast. We tried giving the search the slope of
fine_out as well: a 0 V source in series with the 3 fF wire capacitor prints its current, and a cubic Hermite
through value and slope finds the crossing. Over 40 codes (build/fine_cut/hermite_case.py, folders hm_*) it
was worse than the spline. We did not look further into why. The trapezoidal rule's capacitor current is known
to ring on edges that span only a few points.

| Piece | Spline rms, worst | Hermite rms, worst |
|---|---|---|
| fast, F = 200 to 239, 37.5 ps (hm_fast375) | 0.083, 0.110 ps | 0.127, 0.235 ps |
| typ, F = 20 to 59, 37.5 ps (hm_typ375) | 0.065, 0.131 ps | 0.137, 0.198 ps |
| fast, F = 200 to 239, 50 ps (hm_fast50) | 0.143, 0.189 ps | 0.131, 0.334 ps |
| typ, F = 20 to 59, 50 ps (hm_typ50) | 0.063, 0.091 ps | 0.200, 0.447 ps |

## Not run

- A finer step across the edges and a coarser one elsewhere. The only span in which va is steady at every
  corner is from about 0.19 ns (slow) to 0.31 ns (fast) after the rising launch, where the lines already
  change, and ngspice restarts at first order and a tenth of the step after every breakpoint. A grid shaped
  by breakpoints would cost more points than it saves.
- A shorter code period, for the reason given above.
- Whole runs at 25 ps, 30 ps, or 50 ps at typical and fast, and any sign-off run of a changed deck, because
  no candidate met the limits on the runs above.
- The dco and model benches, which run the same deck, and mismatch samples.

A crossing search that does not depend on the grid cannot help much either, because the limits are set
against today's deck and its own grid residue. Reading each code against an edge shape pooled from its 40
neighbours, whose samples fall at every phase of the grid (build/fine_cut/pooled.py), moves the steps of the
typical reference run itself by 0.034 ps rms and 0.115 ps worst, before any change to the grid.

One route remains untried. The line change could be timed from the edge itself rather than from a fixed
CHANGE, which would free the window that now has to suit slow and fast at once and could shorten a code.
