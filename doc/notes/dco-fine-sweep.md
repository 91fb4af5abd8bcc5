# DCO bench fine sweep

The dco bench reads the coarse steps from open-ring runs of the whole DCO, as before, and every fine step
from the fine stage's own deck (clockgen.fine, the deck of the bench fine of signoff/dco_fine.toml) run on
the corner's cells. That deck drives the fine stage from the core's own tap, group and driver cells, with vb
one AND delay behind va, and sums the rise and fall delays to fine_out at each code. Nothing else in the
ring changes with F, so these sums step exactly as the ring period does. The deck resolves single steps
within 0.07 ps of a run at a 2 ps step limit (note "Fine stage bench (fine)"), and at typical on the extracted stage
it cost 733 s of CPU (`signoff sim signoff/clockgen.toml dco --corner typ --out build/me/dcox`).

We first tried to keep the fine sweep in the open ring. The rest of this note records that attempt, whose
runs used the schematic of both blocks. It resolved the steps only with doubled pulses and a 10 ps step
limit, then cost 1,236 to 1,491 s of CPU for the fine run alone, left up to 0.25 ps of numerical scatter on
single steps, and read the leg steps up to 8 % high. The fine stage's deck costs about half as much and
carries less scatter on single steps. Its segment means sit about as far from the closed ring (0.894 and
1.063 ps against 0.955 and 0.976 ps at typical on the schematic), so both benches read the leg segment
high by 4 to 9 %.

## Printed figures

Besides fmax_mhz, fmin_mhz, overlap_pct, step_min_ps and cpu_s, the bench prints three figures of the fine
sweep. A mismatch sample prints them too.

| Figure | Definition |
|---|---|
| step_mean_varactor_ps | (P(128) - P(0)) / 128, the mean step of the varactor segment |
| step_mean_leg_ps | (P(255) - P(128)) / 127, the mean step of the leg segment |
| step_ratio | Largest over smallest step between successive fine codes, F = 0 to 255 |

When a fine step is zero or negative there is no ratio to give. The bench then prints no step_ratio line and
names the step on its error stream instead (for example "no step_ratio: the fine step from F = 99 to 100 is
-0.5000 ps"), and step_min_ps is printed as usual.

## Why the open-ring fine run needed its own schedule

At the 20 ps step limit the open ring scattered single fine steps by up to 2.5 ps (see "DCO open-ring steps
depend on the launch schedule"), so the fine run now uses 10 ps. With the coarse run's pulse and guard at
10 ps, the first typical run (`signoff sim signoff/clockgen.toml dco --corner typ --samples 0 --out
build/dco_work/r1`) stopped at F = 147, where the edge of the rising launch was lost and the measure read
9.27 ns. Its rise delays had grown away from the estimates that the
pipeline takes from the coarse run, by 30 ps at F = 88, 72 ps at F = 128 and 79 ps at F = 143, and its fall
delays were 86 to 188 ps shorter. Once a rising edge leaves fout more than the 30 ps guard after its estimate,
the next code is set while that edge is still in the fine stage. Between F = 88 and 143 the steps ranged
from -1.8 to 4.1 ps, the first negative one at F = 105, and the periods were 90 to 140 ps below the closed
ring. Below F = 88, where the estimates held, the varactor steps averaged 0.676 ps against 0.955 ps in the
closed ring.

We then ran pieces of the fine run (F = 120 to 136, 204 to 220 or 240 to 255 after two leads, with one
trailing copy where the guard is 100 ps) with the bench's functions on r1's header, netlists and coarse-run
estimates, and compared their steps with the closed ring (next section). Short pulses read the varactor
steps far too small. At 0.375 of the period they were about 30 % below the ring near F = 127, and the leg
steps up to 12 % above it. Doubling only the time that fin spends
high between slots made the varactor steps smaller still, and doubling only the time that fin spends low
lost an edge in the second lead slot. With both pulses doubled the steps came within 13 % of the ring
in both segments. Near F = 128, pieces at 10 and 5 ps (with guards of 30 and 100 ps) differ by at most
0.03 ps a step. In the leg segment the 10 ps limit is not quite enough. On the piece from F = 204 to 220 the
steps at 5 ps rise smoothly from 1.11 to 1.18 ps, while at 10 ps single steps differ from them by up to
0.24 ps (0.945 and 1.375 ps at F = 211 to 212 and 212 to 213). A 5 ps limit would remove this but cost
about 1.5 times the CPU of the fine run (159 s against 105 s on that piece).

Even with the doubled pulse, the rise delays near F = 128 exceeded the estimates by 34 ps, more than the old
guard. The fine run therefore waits 100 ps after the expected edge before it sets the next code. This costs
no time at typical. The next falling launch must follow a rising launch by the expected rise delay, the guard
and the 100 ps settling, less the delay from fin to va, which comes to at most 0.41 ns here, and the doubled
pulse keeps fin high for 0.68 ns between slots anyway. Without a slot behind it, the last code of a piece
read 1.2 ps long at 0.45 of the period and 0.26 ps short at 0.6, so one copy of F = 255 now follows the
sweep.

## Validation against the closed ring

The closed ring is `ring_period` at K = 4 with a 5 ps step limit, one run a code (hand runs
`python3 build/dco_work/rings.py build/dco_work/ring5 5 2.3 4:F ...`, run folder build/dco_work/ring5, on
r1's header and netlists). The bench row is the typical run of the bench with its present schedule
(`signoff sim signoff/clockgen.toml dco --corner typ --samples 0 --out build/dco_work/r2`). The pieces are
`python3 build/dco_work/piece.py build/dco_work/piece STEP SCALE FIRST LAST GUARD TRAILS` (run folder
build/dco_work/piece). Steps are in ps, at typical.

| Fine run | Base pulse | Guard | Step limit | F = 110 to 111 | 126 to 127 | 127 to 128 | 128 to 129 | 129 to 130 | 211 to 212 | 212 to 213 | 251 to 252 | 252 to 253 | 253 to 254 | 254 to 255 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Closed ring | | | 5 ps | 0.903 | 0.893 | 0.887 | 0.824 | 0.811 | 1.059 | 1.068 | 0.886 | 0.887 | 0.846 | 0.869 |
| Bench, r2 | 0.6 | 100 ps | 10 ps | 0.699 | 0.844 | 0.732 | 0.724 | 0.732 | 1.102 | 1.422 | 0.892 | 0.975 | 0.916 | 0.916 |
| Piece | 0.6 | 100 ps | 10 ps | | | | | | 0.945 | 1.375 | 0.929 | 0.926 | 0.932 | 0.912 |
| Piece | 0.6 | 100 ps | 5 ps | | 0.802 | 0.807 | 0.698 | 0.732 | 1.158 | 1.132 | | | | |
| Piece | 0.6 | 30 ps | 10 ps | | 0.817 | 0.837 | 0.714 | 0.752 | | | | | | |
| Piece | 0.45 | 30 ps | 10 ps | | 0.713 | 0.723 | 0.677 | 0.767 | | | | | | |
| Piece | 0.375 | 100 ps | 10 ps | | 0.606 | 0.626 | 0.480 | 0.910 | | | 0.891 | 0.976 | 0.849 | 0.899 |
| Piece, fin high doubled only | 0.3 and 0.6 | 100 ps | 10 ps | | 0.521 | 0.544 | 0.819 | 0.892 | | | | | | |

The segment means were also checked at slow, against `ring_period` at K = 1 and 5 ps on r3's header and
netlists (`python3 build/dco_work/rings_slow.py build/dco_work/ring5_slow 5 2.3 1:F ...`, run folder
build/dco_work/ring5_slow).

| Figure | Closed ring, typ, K = 4 | Bench, typ (r2) | Closed ring, slow, K = 1 | Bench, slow (r3) |
|---|---|---|---|---|
| Period at F = 0 | 1828.6 ps | 1842.2 ps | 1766.2 ps | 1787.5 ps |
| Period at F = 128 | 1950.8 ps | 1957.8 ps | 1937.4 ps | 1950.6 ps |
| Period at F = 255 | 2074.8 ps | 2086.9 ps | 2108.7 ps | 2125.4 ps |
| Mean step, F = 0 to 128 | 0.955 ps | 0.903 ps | 1.338 ps | 1.274 ps |
| Mean step, F = 128 to 255 | 0.976 ps | 1.017 ps | 1.348 ps | 1.377 ps |

The segment means of the fine run are within 5.4 % of the closed ring at both corners, low on the varactors
and high on the legs, and its periods are 7 to 21 ps long. Note that the closed ring's mean fine step at slow
is 1.343 ps over F = 0 to 255. Single steps are not as close. Over the eleven steps checked, the
fine run differs from the ring by -0.20 to +0.35 ps, and the largest differences fall on the two steps that
set step_min_ps (F = 110 to 111) and the largest step (F = 212 to 213). Against a running mean of nine steps,
the steps of r2 scatter by 0.045 ps rms and 0.23 ps at most. The pieces show that the high step at F = 212
is numerical scatter of the 10 ps limit, and that on top of it the open ring reads the leg steps there
about 8 % above the closed ring. So step_min_ps and step_ratio from this bench carry up to about 0.25 ps of
error on their single steps, while the segment means are good to about 5 %.

## Figures and CPU of the open-ring attempt

| Figure | typ (r2) | slow (r3) | typ, folded dco_core (r4) |
|---|---|---|---|
| Calibration code K | 4 | 1 | 5 |
| fmax_mhz | 972.16 | 674.65 | 1050.39 |
| fmin_mhz | 233.40 | 165.86 | 237.76 |
| overlap_pct | 18.54 | 18.41 | 17.74 |
| step_min_ps | 0.6994 (F = 110 to 111) | 0.8414 (F = 130 to 131) | 0.6535 (F = 137 to 138) |
| step_mean_varactor_ps | 0.9032 | 1.2743 | 0.8997 |
| step_mean_leg_ps | 1.0167 | 1.3766 | 1.0276 |
| step_ratio | 2.032 (1.422 ps at F = 212 over 0.699 ps at F = 110) | 2.169 (1.825 ps at F = 224 over 0.841 ps at F = 130) | 1.969 (1.287 ps at F = 195 over 0.653 ps at F = 137) |
| cpu_s | 1518.5 | 1810.4 | 1485.1 |

The slow run is `signoff sim signoff/clockgen.toml dco --corner slow --samples 0 --out build/dco_work/r3`.
Run r4 is `signoff sim signoff/clockgen.toml dco --corner typ --samples 0 --schematic --out
build/dco_work/r4`, on dco_core with its folded mux and driver devices and the schematic of dco_fine. It was
not checked against the closed ring.
Every coarse step at F = 0, 128 and 255 was positive in both runs (at least 262 ps at slow). At slow the
single fine steps scatter about a running mean of nine steps by 0.048 ps rms and 0.18 ps at most. The CPU of
each ngspice run, with its accepted points and simulated time, is in command.log of each run folder:

| CPU seconds (accepted points, simulated time) | typ, r1 (stopped) | typ, r2 | slow, r3 | typ, r4 |
|---|---|---|---|---|
| Ring, K = 0, F = 0 | 16.2 (340, 6.5 ns) | 16.8 (340, 6.5 ns) | 15.4 (340, 6.5 ns) | 17.0 (340, 6.5 ns) |
| Ring, K = 15, F = 255 | 43.5 (1,062, 21.0 ns) | 40.9 (1,062, 21.0 ns) | 40.3 (1,062, 21.0 ns) | 46.5 (1,062, 21.0 ns) |
| Pilot | 39.8 (986, 17.9 ns) | 35.0 (986, 17.9 ns) | 44.3 (1,332, 24.8 ns) | 39.1 (959, 17.4 ns) |
| Coarse run | 214.3 (5,804, 91.1 ns) | 190.1 (5,804, 91.1 ns) | 219.9 (6,969, 115.0 ns) | 188.5 (5,624, 87.7 ns) |
| Fine run | 736.3 (22,488, 177.2 ns), lost an edge | 1,235.6 (38,424, 337.8 ns) | 1,490.5 (52,463, 478.2 ns) | 1,194.0 (36,655, 318.8 ns) |
| Bench, cpu_s | none | 1,518.5 | 1,810.4 | 1,485.1 |

The fine run costs about 3.7 s of CPU per ns of simulated time at typical (3.1 s at slow), and the doubled
pulse makes it 1.9 times as long as with the coarse run's pulse. The bench is therefore over its CPU budget
of about 1,200 s in every run. A mismatch sample runs no ring, but its pilot is longer, and we expect
about 1,500 s for it against a budget of about 900 s. Other engineers' runs shared the machine, so the CPU of a deck can move by
about 15 % between runs with the same accepted points (compare the coarse runs of r1 and r2).

## Not run

The fast corner and the mismatch samples were not run with this schedule, and the slow corner was not run
with the folded dco_core. The fine run with the coarse run's
pulse and a 100 ps guard was not run as a whole, so we do not know whether it would finish. It would cost
about 750 s, but its steps would carry the bias of the short pulse shown above.
