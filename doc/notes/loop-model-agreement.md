# Model and transistors on the relock step

The relock run (`make relock CORNER=X` of the commit that brought the loop logic, transistors) and the model's run of the same start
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

## Second attempt: the same dither and settled steps

The logic's dither LFSR is clocked on every register write, so after the code-load it does not start the
wake from its reset seed, while the model's run did. The dither alone moves the model's overshoot a lot.
On a straight table with the typical relock start (K = 2, F = 211.9, 1.502 ps a code, 33.1 ps a tap), 31
LFSR states gave overshoots from 0 to 6.6 % (mean 2.8 %, standard deviation 2.0 %) and settling times from
9.2 to 10.3 cycles. So the loop bench now reads the dith bit that the logic registered on each edge of the
window, finds the LFSR state on the wake edge from it (model.Prbs.state_of), and starts the model's dither
there. The model's table also comes from fine runs at a 10 ps step limit, as in the model bench.

The first version read the bit of the window's last edge half a reference period after that edge, past
the end of a run that stops 1.5 CKV periods after it, and the bench failed with "the dither bits of the
window run past the end of the run". The last edge's bit is now left out (18 bits, 15 are needed).

We evaluated the relock run at fast of the earlier TDC sample bank again with these changes (`python3 -m
clockgen.hand --corner fast clockgen.benches.loop`, transistors, with the figures taken from its saved
waveforms): settling 8.91 and 8.74 cycles (1.9 %), overshoot 0.31 and 1.86 % (83.5 %). The response, in
picoseconds of CKV delay after the step at each reference edge from k0 + 2, was:

| Edge | 0 | 1 | 2 | 3 | 4 | 6 | 8 | 10 | 12 | 14 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Transistors | -10.3 | -22.3 | 180.7 | 404.3 | 555.6 | 759.5 | 869.6 | 914.1 | 951.4 | 998.8 | 1002.3 |
| Model | -3.9 | 3.3 | 188.4 | 388.9 | 545.9 | 763.2 | 869.2 | 941.3 | 978.3 | 1004.1 | 1018.6 |

The two agree within 15 ps up to edge 8 and the model then runs 10 to 27 ps ahead, which is one tap of
25.6 ps. Both overshoots are below 20 ps, so one tap decides the relative error. The transistors also
drift by 10 and 22 ps over the first two cycles, before the loop can act. Shifting the model's table by the
constant period error that this drift implies (-1.04 ps) made the model lag by up to 50 ps in the middle
of the window, so the drift is a transient of the wake and not an error of the retained code. The CI
figures of this attempt are in the README.

## Third attempt: the modulator's first edge and the start period

Two more differences between the model's run and the transistors' came out of the fast run with the
clocked-inverter TDC bank (`signoff sim signoff/clockgen.toml loop --corner fast`, transistors), which gave
settling 10.68 cycles against the model's 8.64 (23.5 %) and no overshoot against 2.8 %.

- The logic's modulator steps on RUN as registered on the previous edge, so the wake edge registers the
  integer part of F and the fraction first acts one edge later. The model stepped its modulator on the wake
  edge itself. With F = 207.95 at fast that is one code (0.88 ps) less for one cycle, 10.5 ps of phase. The
  model now steps on the previous edge's RUN (unit test in tests/test_model.py).
- The transistors drift by -25.9 and -41.9 ps over the two cycles before the loop acts, and the model with
  the fix above by -10.4 and -9.9 ps. The DCO of the run is therefore about 1.3 ps a period short of
  N x FREF at the retained code, which the code runs placed to about a code. The lock run at fast shows
  the same error (40.05 ps). The model's run now starts from the period that this drift shows: the bench
  shifts the model's table until its drift up to edge k0 + 3 equals the run's
  (model.anchored_relock_response, printed as model_offset_ps). Before edge k0 + 3 the codes do not move,
  so the drift depends on the start period alone.

On the saved waveforms of that fast run, the model then gave settling 10.66 cycles (0.1 %) and no overshoot
(both 0.00 %, which the bench counts as agreement by taking a model figure below the printed 0.01 % as
0.01 %), and its response stayed within 30 ps of the transistors' at every edge and within 10 ps from edge
5 on. In the CI run of the commit that brought these changes, settling agreed at every corner (7.4 % at
typ, 0.2 % at slow, 0.1 % at fast), and overshoot at fast only:

| Corner | Overshoot, transistors and model | Error | Model's start period offset |
|---|---|---|---|
| typ | 4.10 and 1.44 % | 185.7 % | -0.067 ps |
| slow | 4.80 and 7.40 % | 35.2 % | +0.528 ps |
| fast | 0.00 and 0.00 % | 0 % | -1.302 ps |

At typ and slow the overshoots differ by 27 and 26 ps, under one tap (33 and 46 ps). This is the third
recorded attempt, and agree_overshoot stays on the pending list. A model whose TDC has the run's own tap
positions, rather than equal taps of the mean delay, is the next thing to try.
