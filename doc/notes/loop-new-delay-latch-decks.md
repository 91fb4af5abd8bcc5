# The new loop delay on the clocked-latch loop decks

A change of the logic that writes the codes on the falling FREF_B edge one reference period after the
sample, so that the loop delay is (z^-2 + z^-3)/2, with Kp = 0.155 and Ki = 1.2e-3 and the model stepping
as that logic, was run on the loop decks of the tree (clockgen/benches/loop.py; clocked-inverter latch bank,
codes measured by each run), with the model started on the run's period from the drift before the loop acts
(anchored_relock_response), the wake 20 edges after the code-load, and the code run's second code timed from
the falling edge after its write. The change is not in the tree: this note records why.

| Figure | typ | slow | fast |
|---|---|---|---|
| Lock error (ps) | 26.64 | 11.49 | 28.75 |
| Spur (dBc) | -52.41 | -58.38 | -56.39 |
| Relock (cycles) | 22 | 22 | 25 |
| Settling, transistors and model (cycles) | 10.56 and 10.04 | 9.95 and 8.97 | 12.83 and 10.54 |
| Model start offset (ps) | +0.121 | +0.338 | -0.365 |
| agree_settle | 5.2 % | 11.0 % | 21.8 %, missed |
| Overshoot | cut before its peak | cut before its peak | cut before its peak |
| Loop bench CPU (s) | 3,632 | 3,473 | 4,391 |

The model bench on the same change met cold_start, bandwidth (1.83 to 2.16 MHz) and peaking (0.36 to 0.39
dB) at every corner, and the logic bench missed six of 38 cases on the tables of the first fine stage.
Each figure is from one `make loop CORNER=X` or `signoff sim ... model` of that change (schematic, with
the extracted fine stage).

So the relock comparison misses at fast on these decks, as it missed at typ (33.3 %) on decks with Gear's
rule tried earlier. In both the response creeps into the band from
below while the model enters a cycle or two earlier, and the settling time moves by about a cycle for a
few tenths of a picosecond of start period. The change stayed out of the tree, because agree_settle was met
there before. The settling run with the behavioural DCO and divider, in which the model and the run share
one table, is the judge that the relock comparison cannot be.

## What the first correction shows

To find why the transistors settle later, the relock comparison was replayed from the runs' saved waveforms
at each corner (no new simulation), and three short runs were added on the same decks and cells:

- Code runs with every tenth TDC tap probed (typ, slow, fast): the tap delay is even along the whole line,
  33.1 to 34.7 ps at typ, 45.7 to 46.5 ps at slow and 24.6 to 26.7 ps at fast a tap, so the TDC's gain is
  the line mean that the bench loads.
- The relock start up to edge k0 + 5 with the fine lines and Q probed (typ and slow): the logic writes F = 187
  at typ and 68 at slow on the falling edge after k0 + 3, the codes the model writes (187, and 68 from 58.4),
  so the logic and the model agree on the correction.
- Code runs with the two codes 32 apart (F - 16 and F + 16): 1.052 ps a code at typ (1.138 from eight apart),
  1.242 at slow (1.250) and 0.788 at fast (0.763).

Over twelve CKV periods, a whole divider cycle, after each write, the first correction moved the period by
10.85 ps for 11 codes at typ (0.99 ps a code) and 10.79 ps for 9 codes at slow (1.20 ps a code), where the
loaded KDCO assumed 1.138 and 1.250. With the model's table scaled by 0.9 the replayed comparison gives 6.5 %
at typ, 0.9 % at slow and 4.0 % at fast; scaled by 0.85, 2.8 % at fast. So the model and the transistors
differ by the DCO's step at the visited codes, which the eight-code run reads only to about 10 % (single
periods scatter by about 2 ps), and the settling time of this loop moves by about as much as its gain. Two
codes 32 apart would read the step to about 3 %, but at fast they read it higher, not lower, so they would
not have closed the fast miss. The comparison is not a judge to within 20 % on these decks.

## Second try on the same decks

The same change (its logic and model, wake 20 edges after the code-load, the code run's second code timed
from the falling edge after its write, the model anchored on the run's drift before the loop acts) was run
again on the same loop decks with the DCO tables of the drawn fine stage, `make loop CORNER=typ` and
`make loop CORNER=fast` (schematic, extracted fine stage). Every figure came out as in the first try:

| Figure | typ | fast |
|---|---|---|
| Lock error (ps) | 26.64 | 28.75 |
| Spur (dBc) | -52.41 | -56.39 |
| Relock (cycles) | 22 | 25 |
| Settling, transistors and model (cycles) | 10.56 and 10.04 | 12.83 and 10.54 |
| agree_settle | 5.2 % | 21.8 %, missed |
| Overshoot, transistors and model (cut before the peak) | 7.79 and 4.63 % | 0 and 3.45 % |
| logic_estimate_mw | 5.156 | 5.776 |
| Loop bench CPU (s) | 3,676 | 4,434 |

The model bench at typ met cold_start (5.04 to 7.54 us), bandwidth (1.930 to 2.065 MHz) and peaking (0.365 to
0.378 dB), and the change's timing run (Yosys on the slow cells, OpenSTA with a 5 % derate) gave +1.388 ns on the loop path and +1.102 ns on all paths, 17,145 cells,
1,468 flops and 102.5 pJ a cycle. So the change still cannot go into the tree while agree_settle reads the
relock comparison: it would turn a met row into a miss at fast.

The relock comparison was replayed from the runs' waveforms (build/replay, diagnosis scripts outside the
product): the model's run of the same start on its table scaled about the retained code, and with the codes
acting a fixed time after the falling edge.

- Table scale: typ agrees best at 0.95 of the code runs' step (2.0 %, against 5.1 % at 1.0), fast at 0.85
  to 0.9 (2.8 and 4.0 %, against 21.8 %). At fast the model with the scale 0.9 follows the run to 25 ps rms
  over the 23 entries.
- First correction: the half cycle after the first write moves the clock by 81 % at typ and 70 % at fast of
  what the model gives (68 against 84 ps, 52 against 74 ps), while the next three cycles agree within 10 ps
  at fast, because the transistor loop makes up with larger codes.
- Code delay: the model with the codes acting 0.5 to 3 ns after the falling edge does not follow the runs
  better at either corner (fast: 29 to 52 ps rms against 25 ps for the scale alone). In the code run at fast
  the first CKV period after the switch, 0.5 ns after the falling edge, already has most of the new code's
  period, so the ring takes a new code within a period.
- Step measurement: in the same code run at fast single CKV periods scatter by about 4 ps around a step of
  6.1 ps for the eight codes, so two means of twelve periods read the step to about 15 %. The model's table
  and the loaded KDCO both take their scale from that reading, so the relock comparison at fast is off by as
  much as that reading is.

The settling run with a behavioural DCO and divider, whose table the model shares, does not depend on that
reading, and the loaded KDCO over F plus and minus 16 with more periods a code would cut its noise. Until one
of them judges agree_settle, this change stays out of the tree.

A short run of the relock start at fast with the interpolator lines probed (the deck of the fast run up to
edge k0 + 6, build/diag/fast, diagnosis outside the product) shows the logic writing 182, 182, 182, 199,
199, 199 and 197 on the falling edges after k0 to k0 + 6, where the model writes 182, 182, 182, 200, 199,
199 and 196. So the logic and the model agree on the correction at fast too, and the deficit lies in the
ring: over the half cycle after the jump of 17 codes the clock moves 0.51 ps a period a code, against 0.75
in the model's table, while over the next whole cycle at 199 it moves about as the table says. The ring
takes a jump of many codes over some nanoseconds, not within a period. One cause to test is the supply
network, whose 1 nH and 0.2 ohm decay with a time constant of 2L/R = 10 ns, so a change of the ring's
current with the code rings on the supply for several nanoseconds after each write; the code run, which
times the second code from 1 ns after the write, sees little of it.
