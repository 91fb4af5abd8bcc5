# `make loop` showed nothing and failed on a missed row

On a fresh clone, `make loop` printed only the logic build's 25 Icarus warnings ("sorry: constant selects
in always_* processes are not fully supported") for about 25 minutes, and then ended with
`make: *** [Makefile:26: loop] Error 1`, although every run of the bench had completed.

## Cause

The target ran `signoff sim` in the foreground. signoff sim keeps the bench's log until the bench ends, and
it exits 1 whenever a row is missed or has no value, which is the case for agree_overshoot, power
(power_mw is not printed yet) and standby_current. The warnings came from always_comb blocks in the
phase detector, the period estimator, the filter, the modulator and ctrl that read constant part-selects
of signals assigned in the same block.

## Fix

- Every ngspice run of the project prints its name when it starts and its CPU seconds when it ends
  (clockgen/spice.py), beside the figures that the loop bench already logged.
- `make loop` starts signoff sim in the background, follows the bench's log in the run folder while it
  runs, prints the rows' verdicts at the end, and takes its exit status from bench_status, which the loop
  bench writes as it ends: 0 once its runs have completed and printed their figures, 1 for a failed
  simulation, a count check that failed or any error. A bench that is stopped writes nothing, and a missing
  status fails the target too.
- The combinational blocks with part-selects are continuous assignments now, and the history of the period
  estimator is an unpacked array. Yosys (read_slang, equiv_make, equiv_simple -seq 5, equiv_induct) proves
  the new ctrl equal to the old one on all 3,001 equivalence cells, every storage bit has the same clock,
  reset and reset value, and the RTL tests pass unchanged. A unit test fails if Icarus prints anything
  while it builds ctrl.

`make loop CORNER=typ` on this change printed each run's start and end as it went, the figures and the
verdicts (agree_overshoot missed, power and standby_current without a value), and exited 0 after 3,584 s
of CPU (lock error 10.84 ps, relock 20 cycles, settle error 4.1 %, spur -52.22 dBc, schematic with the
extracted fine stage).

The whole CI run of this change on a fresh clone passed in 61 min 29 s for 454 CPU-minutes of its own
(SIGNOFF OPEN for the loop, SIGNOFF PASS for the fine stage), with other simulations at the lowest
priority beside it for its last 45 minutes.
