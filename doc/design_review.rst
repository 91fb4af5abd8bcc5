Design review
=============

The plan was reviewed before any design work by reviewers who took no part in it. They worked concrete
cases through the plan by reading and arithmetic, with a sampled loop model for the loop figures, and
reported nine faults, all of high severity. A second reading of the plan and the specification added
the five cases R1 to R5. The review of the first-cut loop found seven more (10 to 16), and the review of the relock loop six
(17 to 22), of which the table holds the one begun so far (20). The table keeps
each case, its fix and the test or run that covers it. A test marked *not built* does not exist yet, and
the part it needs is on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With the dummies on B left off, the top fine code reaches only 0.99 of a coarse step, so no
       coarse step is overlapped, and forcing the varactors larger puts A after B.
     - high
     - The dummies on B hold a fixed number of units on, so B lies later than the loaded A and the
       fine range is about 1.2 coarse steps. Varactor and interpolator steps are sized equal.
     - dco bench rows dco_overlap and dco_monotonic at every corner. Unit test of the overlap
       measurement on a synthetic table with a known 10 % answer (tests/test_measure.py).
   * - 2
     - A 7-bit fine code with a 2 ps step fixes the AND delay so short that the longest period at
       fast is 2.05 ns (487 MHz). Sized for range instead, the jitter sum exceeds 15 ps.
     - high
     - 8-bit fine code, a coarse step of 120 ps or more at fast, a fine step of 1.3 ps or less at
       slow, and a first-order sigma-delta modulator on the fine code.
     - dco bench rows dco_fmin and dco_fmax at every corner. RTL test of the modulator average
       (tests/test_rtl.py) and model test that the modulator's average equals the filter output
       (tests/test_model.py). Model row jitter waits for the DCO noise; the model bench prints the
       quantization-only figure (jitter_quantization_ps).
   * - 3
     - The first gains ignored the two-cycle latency and gave 2.81 MHz and 1.01 dB of peaking.
     - high
     - Kp = 0.165 and Ki = 2.5e-3, designed in z with the z^-2 latency: 2.0 MHz, 0.62 dB.
     - Model rows bandwidth and peaking at every corner and N (model bench). Model test that the
       bandwidth from the z-transfer matches a sine injected in the time-domain model within 5 %
       (tests/test_model.py). The RTL applies these gains (GAIN register reset value).
   * - 4
     - KDCO measured across the varactor-interpolator boundary, where the steps differed by up to
       4:1, put the bandwidth anywhere from 0.76 to 6 MHz.
     - high
     - Equal steps in both segments, and KDCO measured at the acquired code minus and plus 16.
     - cocotb cases with the acquired code in each segment and across F = 128 on each corner's table
       (logic bench, tests/logic/cases.py). The logic measures KDCO over the acquired code plus and minus
       16; at typical the case across F = 128 still misses (2.69 MHz), because the fine steps there are
       uneven (finding 12).
   * - 5
     - Counting one CKV edge in eight reference cycles cannot resolve the fine margin, so a target
       just short of the next band reads wrong in 44 % of starts and F pegs at a rail.
     - high
     - The band search measures phase drift, count and TDC fraction, over 16 cycles, at the code
       half the overlap above the bottom of the fine range, and steps K once if F settles near an
       end.
     - cocotb cases 0.5 MHz either side of a coarse boundary on each corner's table (logic bench) and
       model row cold_start (model bench).
   * - 6
     - With CKV stopped, wake used a stale count and TDC reading, and a bench that displaced the
       reference during standby hid the error.
     - high
     - The divider is held in reset while RUN is low, the phase reference is zeroed at the first
       valid sample, and the relock bench moves every reference edge from k0+2 by 1 ns.
     - Divider deck (benches/divider.sp): the counter stays in reset while RUN is low and counts
       from the first CKV edge after it rises. cocotb wake case with a stale Q and CNT at k0 (logic
       bench). Relock run on transistors (loop bench, CI), which gives row relock.
   * - 7
     - A deterministic TDC limit-cycles, and the two TDC budgets needed a slow-to-fast ratio that
       the kit's inverters do not give.
     - high
     - Jitter is judged by the time-domain model with the real quantizers, a PRBS-switched delay of
       about one tap dithers the TDC, and the chain is sized for 21.5 ps a tap at fast.
     - tdc bench row tdc_span. Model test that the undithered loop shows the limit cycle and the
       dithered one does not (tests/test_model.py). Model row jitter waits for the DCO noise.
   * - 8
     - Forty reference cycles on about 4,700 transistors take 84 to 156 minutes a corner, past the
       CI limit.
     - high
     - Superseded by finding 11: the settling run with behavioural DCO and divider is gone, and
       every loop row comes from transistor runs.
     - Loop bench: every run prints its CPU seconds and accepted time points in the bench log, and
       the bench prints the CPU of each kind of run (ring_cpu_s, code_cpu_s, lock_cpu_s,
       relock_cpu_s, model_cpu_s) and in all (cpu_s).
   * - 9
     - The DCO bench, at three ring periods per code, and the model's re-measurement overran CI.
     - high
     - Single-edge open-ring delays, an edge pair per code, and ring periods only at the extreme
       codes. The full 4,096-code sweep is a make target.
     - dco bench prints its CPU time (cpu_s). With KLU it took 774 s at fast (`make dco`,
       schematic), so the 10-minute budget is still missed there. Unit test of the monotonicity
       check on a table with one reversed step (tests/test_measure.py).
   * - 10
     - CKR was the retime sense amplifier's decision, 350 ps after the CKV edge clear of the balance
       point and 755 ps near it at typical (1.3 ns at slow), so near every wrap the TDC reading
       jumped up to 12.7 taps the wrong way and at slow the count could be captured a unit late.
     - high
     - The retime samples FREF_B on the rising CKV edge, and a latch that opens only while CKV is low
       passes the next falling CKV edge as CKR, on which the divider's count is stable. A decision
       later than half a period is dropped and CKR comes one period later. The TDC line grew to 180
       taps (4.14 ns at fast, 23.1 ps a tap), so it spans 0.5 to 1.5 periods at 400 MHz plus the
       CKR delay.
     - tdc bench row tdc_span. Retime deck (benches/retime.sp): every FREF_B offset clean and on its
       CKV slot at 400 MHz at every corner. The retime and TDC sweep in 1 ps steps
       (benches/retime_tdc.sp, `make sweep`, outside CI) with the clocked-inverter sample bank: largest
       departure from a monotonic staircase 0.26, 0.20 and 0.96 taps at typ, slow and fast, no count
       errors (schematic, note "TDC sample bank cost").
   * - 11
     - The relock, settling and overshoot figures came from a settling run whose DCO was a straight
       line through one ring period, which can never show the fine stage's uneven steps or RUN.
     - high
     - Two all-transistor runs at every corner. The lock run wakes from calibrated standby with the
       retained codes and gives lock_error, spur, power and the count check. The relock run wakes
       from standby with every reference edge from k0 + 2 one nanosecond late, runs until the lock
       flag rises, and compares settling and overshoot with the model's run of the same start over
       every reference edge past the step. Codes are loaded through the register block's code-load.
     - Loop bench, lock run and relock run side by side at every corner (CI). The model's run of the
       same start takes the logic's dither state on the wake edge, a table from settled fine runs and
       the start period that the run's drift before the loop acts shows. Unit tests of the dither
       state, the modulator's first edge, the anchored start and the agreement figure
       (tests/test_model.py, tests/test_loopdeck.py). The figures are in the README; rows still missed
       stand on the pending list.
   * - 12
     - The four-device interpolator leg is not monotonic by construction and its steps are uneven
       (-2.37 ps at typical, -7.66 ps at slow), and the two segments' mean steps differ 1.6 to 1.
     - high
     - 128 identical legs of two clocked inverters with shorted outputs, each driving fine_out from va or
       vb as its itp bit selects, and 78 dummy units on B. The stage is drawn (layout/dco_fine.py), and
       the DCO, model and loop benches simulate its extracted netlist.
     - dco bench rows dco_monotonic and dco_monotonic_mismatch on the extracted stage, with the fine steps
       from the fine stage's own deck and both segments' mean steps and the step ratio printed. Row
       fine_monotonic of the fine stage's own configuration (signoff/dco_fine.toml, bench fine) at every
       corner. DRC, LVS and extraction of the drawing in the same configuration, and the layout fault
       layout_leg_b_on_a (one leg's B input wired to va), which LVS must catch. Unit tests of the fine
       bench's reading of its log (tests/test_fine.py) and of the segment and ratio figures
       (tests/test_measure.py, tests/test_dco.py).
   * - 13
     - Every block hung on an ideal source and the logic drew nothing, so a supply current at the
       reference rate could not reach the ring.
     - high
     - The loop deck feeds the IP through 1 nH and 0.2 ohm and a 471 pF MIM array (64 cap_cmim of
       70 um, resonance near 230 MHz). The logic's charge per cycle comes from its Yosys synthesis on
       the kit's cells and Liberty energies (82 pC at typical). On the IP's supply that charge pulls
       vdd_pll down by about 170 mV after every reference edge, so the logic has its own pad and
       network, and draws its FREF_B-synchronous current there.
     - Loop bench rows spur and power with the network in place. Unit tests of the synthesis
       estimate and the network (tests/test_logic_power.py, tests/test_supply.py).
   * - 14
     - A wrong count was printed but passed silently.
     - high
     - The loop bench exits non-zero with the number of disagreeing captures.
     - Loop bench. Unit test of the count check with a missing CKV edge (tests/test_measure.py).
   * - 15
     - A fresh clone run whole on another machine of the same kind failed after 93 minutes: runs were
       cut by wall-clock kills of 30 and 50 minutes, and the transistor run at slow took 2,560 s of
       CPU against the 1,400 s recorded at typ.
     - high
     - No run is killed on the wall clock below sign-off's own bench time-out. Every run is bounded
       by its cycles or codes, and each bench's time-out is about twice its longest corner here. The
       loop bench is listed first. The loop decks use KLU, a 33 ps step limit and trtol = 7, and the
       TDC flops lost their set-reset latches, which took a quarter of the loop deck's transistors.
       The tdc deck run for the tap delay is gone, because the code run measures the tap on the loop
       deck. Register writes before the wake come on a 2 ns burst of reference edges while the ring
       is stopped. The TDC's sample bank became a clocked-inverter latch a tap, which took 1,073 of
       the loop deck's 3,697 transistors out, and the lock run and the relock run go side by side
       after the code runs, so the relock run is in CI. The whole CI run of that commit took 52 min
       10 s here.
     - CI prints its wall time at its end, and every run its CPU seconds and accepted points. The
       dco bench's mismatch samples measure only the steps.
   * - 16
     - The retained fine code came from an isolated ring at whole codes, about two codes away from
       the loop deck's frequency, and the nine-cycle lock window saw 129 ps at typical.
     - high
     - A code run on the whole transistor loop deck holds the FINE register at two codes with the
       loop open and times N CKV periods at each. The retained code with its fraction, the mean fine
       step and the TDC tap come from it. FINE carries 12 fractional bits, and the modulator runs
       whenever the ring does. The code runs hold the codes in the logic's open-loop mode, and every
       run loads the retained codes through the register block's code-load.
     - Loop rows lock_typical and lock_corners. Unit tests of the period, code and tap measurements
       (tests/test_measure.py) and of the fractional preset (tests/rtl/tb_ctrl_loop.sv).
   * - 20
     - The loop runs loaded a KDCO from the mean step over the code runs' codes, while the logic
       measures it at its acquired code plus and minus 16, and the logic bench read DCO tables of a
       fine stage that no longer existed.
     - high
     - The logic bench's tables hold every fine code at every coarse code of the drawn fine stage
       (its own sweep placed on the coarse runs), each with the SHA-256 of the netlists that made its
       DCO and TDC parts, and the bench stops on a missing or stale table. The loaded KDCO from the
       acquired code plus and minus 16: *not built*.
     - Logic bench, 31 of 31 cases on those tables, and the fault logic_band_settle, which it catches
       (CI of the tables commit). Unit tests of the rows, the hashes and the stale-table stop
       (tests/test_tables.py, tests/test_logic_bench.py).
   * - R1
     - A coarse code changed on the running ring can leave three edges circulating (mux A falls
       while the newly enabled gates are still low), so the ring runs near three times its
       frequency and band search picks a wrong code.
     - high
     - Band search holds RUN low while SEL and EN change, long enough for the line to settle, then
       restarts the ring.
     - cocotb case that SEL and EN never change while RUN is high through a cold start (logic bench),
       and the logic fault that lets RUN rise on the edge where SEL changes, which that case must
       catch. A transistor bench that steps K from 8 to 12 this way: *not built*.
   * - R2
     - When FREF_B lands just ahead of a falling CKV edge, CKR follows within one clock-to-output
       delay and Q and CNT change while the logic's flops capture them on the same FREF_B edge.
     - high
     - The logic registers Q and the CKR-captured count on the falling edge of FREF_B and uses them
       on the next rising edge. The latency stays z^-2. CKR follows FREF_B by between one
       clock-to-output delay and one CKV period more.
     - RTL (rtl/ctrl.sv). The transistor loop run uses this capture.
   * - R3
     - NDIV written during standby is accepted, and wake closes the loop on codes for the old N, so
       F rails and the new frequency is never reached.
     - high
     - A calibration-valid flag, set when calibration completes and cleared by an NDIV change or a
       restart. Wake runs the full cold start when it is clear.
     - cocotb case with an NDIV write during standby, and a refused NDIV value (logic bench). RTL
       test of the register block (tests/rtl/tb_ctrl_modes.sv).
   * - R4
     - A transistor run of about 22 cycles with the step after 8 ends before the overshoot peak
       (about 26 cycles after the step), so the agreement rows would compare truncated responses.
     - high
     - Superseded by finding 11: model and transistors are compared over the same cycles, from the
       step to the lock flag (17 to 18 cycles after the step in the runs so far). That still ends
       before the model's overshoot peak, 23 to 25 cycles after a step, which only the settling run
       of the revised verification reaches (not built yet).
     - Relock run of the loop bench (CI) against the model's run of the same start.
   * - R5
     - CLK_OUT passes the band search's trial frequencies (up to 753 MHz at fast) and, on standby
       entry, a runt pulse to the SoC, because the output buffer has no enable.
     - high
     - A CKV-synchronised enable in the output buffer that stops CLK_OUT cleanly before RUN falls
       or calibration starts, and releases it at lock. A wake from calibrated standby enables it
       with RUN, because the ring restarts from a static state at the kept codes.
     - Output buffer deck (benches/outbuf.sp): whole pulses only, with out_en switched at four phases
       of CKV. cocotb case that out_en stays low through band search and normalization and falls one
       edge before RUN (logic bench).
