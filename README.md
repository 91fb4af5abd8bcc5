# tatrelock-clockgen

tatrelock-clockgen is an all-digital PLL for the general clock of an SoC in IHP SG13G2 CMOS with sg13_lv
devices. It multiplies a 50 MHz reference by N = 8 to 12 and drives 400 to 600 MHz into 200 fF, at
1.2 V within 5 % and from -40 to 125 C. Its oscillator is a monotonic cascaded DCO after the monotonic
cell-based DCO letter: a segmental line of AND2 gates with a path-select multiplexer sets the coarse
band, and thermometer-coded gate-capacitance varactors with dummies, followed by a 128-leg interpolator,
tune within it. Every analog block is hand-written transistor-level SPICE, and the loop logic is
synthesisable SystemVerilog that runs inside ngspice through d_cosim. A sampled z-domain model of the loop
in Python (clockgen/model.py) reads the DCO's code-to-period table and the TDC step from the corner's
block runs.

```
 FREF ─► receiver ─► dither delay ─► FREF_B ─► 180-tap chain ─► latches ─► Q[179:0] ─────────────► ctrl
                                       │                         ▲ CKR                              (SystemVerilog,
                                       └──► retime: sample on CKV rise, pass next CKV fall ─► CKR    clocked by FREF_B)
 divider: TSPC ÷N + wrap, clocked by CKV, in reset while RUN = 0 ─► CNT[6:0] ─► count capture ─► ctrl
 dco: AND line ─► A, B muxes ─► dco_fine ─► NAND(RUN) ─┐          ◄── SEL, EN, DCV, ITP, RUN ◄── ctrl
      ▲────────────────────────────────────────────────┘
      └─► CKV ─► retime, divider, outbuf (CKV-synchronous enable OUT_EN, tapered) ─► CLK_OUT (200 fF)
```

## Getting started

Two commands do all the set-up (a Python virtual environment in `.venv` with the packages below, and the
logic image in `build/`):

| Command | What it does |
|---|---|
| `make loop` | The closed loop at the typical corner on transistors, the lock run and the relock run side by side, printing their figures (`CORNER=slow` or `fast` for the others). It shows the start and end of every ngspice run with its CPU seconds as the bench goes, then the rows' verdicts, and exits 0 once the bench has run to its end, missed rows included. A failed simulation or a bench that stops fails it |
| `make test` | The unit tests of the measurements, the model and the logic |

Other targets run one bench or deck at one corner (`CORNER=typ`, `slow` or `fast`): `make dco`, `make tdc`,
`make sweep` (the retime and TDC sweep), `make decks` (divider, retime and output buffer decks) and
`make tables` (the DCO tables of the logic bench). `make layout` draws the fine stage into
build/gds/dco_fine.gds, and `make layout-plot` redraws its picture in doc/plots.

The project needs ngspice 45 with its XSPICE code models and `ivlng` (d_cosim with Icarus), Icarus
Verilog, Yosys with read_slang (the loop bench synthesizes the logic for its supply current), KLayout with
its Python module (the layout script), the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off tool
`signoff`, which runs the kit's DRC, LVS and extraction of the drawn block. Python packages (numpy, scipy, matplotlib,
pytest, cocotb) are installed by the Makefile from PyPI.

`signoff run signoff/clockgen.toml` judges every row of the specification at the typical, slow and fast
corners, and `signoff run signoff/dco_fine.toml` signs off the drawn fine stage alone (DRC, LVS, extraction,
its fine bench and its layout fault); `make signoff` runs both. Its last line is the verdict, and only a last line of `SIGNOFF PASS` means the design is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which CI
prints.

## Results

Every transistor figure below comes from the hand-written schematic netlists (transistor-level SPICE with
junction areas and estimated wire loads) with one exception: the fine stage, the project's one drawn
block, is simulated from the netlist that `signoff` extracts from its layout. The model's figures come
from tables measured on the same netlists. The specification's limits are in signoff/clockgen.limits.toml
and signoff/dco_fine.limits.toml, and the open rows in signoff/pending.

| Figure | typ | slow | fast | Specification limit or budget | From |
|---|---|---|---|---|---|
| Lock error at CLK_OUT, 8 cycles after the wake, N = 12 | 10.84 ps | 10.23 ps | 8.74 ps | 100 ps or less | lock run, transistors, extracted fine stage (CI) |
| Reference spur at CLK_OUT | -52.2 dBc | -56.1 dBc | -52.6 dBc | -35 dBc or less | lock run, transistors, extracted fine stage (CI) |
| Count errors of the divider against CKV, lock and relock runs | 0 and 0 | 0 and 0 | 0 and 0 | none | lock and relock runs, transistors, extracted fine stage (CI) |
| Analog supply power at 600 MHz (analog_power_mw) | 1.81 mW | 1.53 mW | 2.17 mW | 22 mW with the logic | lock run, transistors, extracted fine stage (CI) |
| Logic supply power, synthesis estimate (logic_estimate_mw) | 4.93 mW | 4.42 mW | 5.59 mW | 1 mW budget | lock run, Yosys and Liberty energies (CI of the relock-flag commit) |
| Relock from standby, 1 ns step at k0 + 2 (relock_cycles) | 20 cycles | 19 cycles | 19 cycles | 32 cycles or less | relock run, transistors, extracted fine stage (CI of the relock-flag commit) |
| Settling after the step (10 % band), transistors and model | 10.23 and 9.83 cycles (4.1 %) | 10.58 and 8.99 cycles (17.7 %) | 8.77 and 10.36 cycles (15.3 %) | agree within 20 % | relock run, transistors, extracted fine stage, and model (CI of the relock-flag commit) |
| Overshoot up to the lock flag, transistors and model | 5.30 and 2.67 % (98.7 %, missed) | 0.64 and 6.41 % (90.1 %, missed) | 3.44 and 1.43 % (140.3 %, missed) | agree within 20 % | relock run, transistors, extracted fine stage, and model (CI of the relock-flag commit) |
| Model's start period against the retained code's (model_offset_ps) | +0.162 ps | +0.233 ps | -0.179 ps | | relock run, transistors, and model (CI) |
| Retained codes K and F for N = 12 | 2 and 175.45 | 0 and 58.36 | 5 and 182.60 | | code runs, transistors, extracted fine stage (CI) |
| Mean fine step around F | 1.12 ps | 1.27 ps | 0.70 ps | 1.3 ps or less at slow | code runs, transistors, extracted fine stage (CI) |
| Cold start to lock, N = 8 to 12, in the model's calibration sequence | 4.3 to 5.3 us | 3.4 to 5.0 us | 4.6 to 5.6 us | 20 us or less | model bench, model on the extracted fine stage (CI of the relock-flag commit) |
| Closed-loop bandwidth, N = 8 to 12 | 1.951 to 2.055 MHz | 1.993 to 2.052 MHz | 1.879 to 2.059 MHz | 1.6 to 2.4 MHz | model bench, model on the extracted fine stage (CI of the relock-flag commit) |
| Peaking, N = 8 to 12 | 0.62 to 0.63 dB | 0.62 to 0.63 dB | 0.61 to 0.65 dB | 1 dB or less | model bench, model on the extracted fine stage (CI of the relock-flag commit) |
| Integrated jitter, quantization only (no DCO device noise) | 6.61 ps | 6.64 ps | 3.94 ps | 15 ps with the DCO noise | model bench, model on the extracted fine stage (CI of the relock-flag commit) |
| DCO highest frequency, K = 0, F = 0 | 918.8 MHz | 629.6 MHz | 1299.1 MHz | 600 MHz or more | dco bench, closed ring, extracted fine stage (CI) |
| DCO lowest frequency, K = 15, F = 255 | 230.8 MHz | 163.4 MHz | 317.7 MHz | 400 MHz or less | dco bench, closed ring, extracted fine stage (CI) |
| Worst overlap of a coarse step by the fine range | 16.9 % | 15.1 % | 16.0 % | 10 % or more | dco bench, open ring and fine stage, extracted fine stage (CI) |
| Smallest period step (fine and coarse) | 0.716 ps | 0.853 ps | 0.523 ps | 0 ps or more | dco bench, open ring and fine stage on the 37.5 ps grid, extracted fine stage (CI of the fine-grid commit) |
| Smallest period step over six mismatch samples at typ | 0.661 to 0.704 ps | | | 0 ps or more | dco bench, extracted fine stage (CI of the fine-grid commit) |
| Mean fine step, varactor and leg segments | 0.839 and 1.114 ps | 0.985 and 1.544 ps | 0.586 and 0.892 ps | within 10 % of each other (missed) | dco bench, fine stage, extracted (CI of the fine-grid commit) |
| TDC span of 180 taps | 5.69 ns | 8.02 ns | 4.13 ns | 2.5 ns or more | tdc bench (CI) |
| TDC span over six mismatch samples at typ | 5.677 to 5.701 ns | | | 2.5 ns or more | tdc bench, mismatch samples (CI of the progress commit) |
| TDC tap | 31.8 ps | 44.8 ps | 23.1 ps | 21.5 ps or more at fast | tdc bench (CI) |
| CKV fall to CKR rise at 400 MHz, 0.5 pF | 296 ps | 411 ps | 220 ps | | `make decks` (benches/retime.sp) |
| CKV to CLK_OUT, rise and fall into 200 fF | 186 ps, 62 and 54 ps | 259 ps, 87 and 77 ps | 138 ps, 45 and 41 ps | | `make decks` (benches/outbuf.sp) |
| Logic bench: failed cases, unknown outputs after reset | 0 of 31, 0 | | | none, none | logic bench, Icarus, on the DCO tables of the drawn fine stage (CI of the tables commit) |

The runs: (CI) one whole `bash .ci/run` on a fresh clone of the commit that put the benches on the extracted
fine stage (`signoff run signoff/clockgen.toml` and `signoff run signoff/dco_fine.toml`, whose benches
`signoff sim CONFIG BENCH --corner X` runs one at a time). The drawn fine stage signed off (SIGNOFF PASS). The loop's sign-off failed on one
item only: the bandwidth row was met at every corner while it still stood on the pending list, which
sign-off refuses, so the row was taken off the list. Every other failure is on the list. The CI run of the later
commit that made `make loop` show its progress (a fresh clone with an empty home folder, 61 min 29 s and
454 CPU-minutes, SIGNOFF OPEN and SIGNOFF PASS) gave the same figures, and the TDC span over six mismatch
samples, labelled "CI of the progress commit". The CI run of the commit that put the fine-stage sweep of the
dco and fine benches on a 37.5 ps grid (fresh clone, empty home folder, 57 min 5 s and 439 CPU-minutes, SIGNOFF
OPEN and SIGNOFF PASS) gave the same loop and TDC figures and the DCO step figures labelled "CI of the fine-grid
commit"; its model bench ran on that grid too, and the model bench has since gone back to the 20 ps grid. The CI
run of the commit that ends the relock run at the lock flag, whose model bench times only the fine codes the
model reads (fresh clone, empty home folder, 58 min 8 s and 449 CPU-minutes, SIGNOFF OPEN and SIGNOFF PASS),
gave the same lock, relock and settling figures, the overshoots over the longer response, and the model
figures, labelled "CI of the relock-flag commit". The CI run of the commit that put the logic bench on DCO tables of
the drawn fine stage (fresh clone, empty home folder, 43 min 5 s and 330 CPU-minutes, SIGNOFF OPEN and SIGNOFF
PASS, with the fault logic_band_settle caught) gave the same loop, model, DCO and TDC figures and the logic
bench's figure labelled "CI of the tables commit".

Every loop row that was met before still holds on the extracted fine stage: lock_typical, lock_corners,
relock, spur, tdc_span, dco_fmin, dco_fmax, dco_overlap, cold_start, peaking, logic_reset and agree_settle.
The rebuilt fine stage also brings dco_monotonic, dco_monotonic_mismatch and bandwidth in. Its steps are
even enough that the model's loop gain stays within 5 % of the normalization's estimate at every N and
corner. The overshoots of the relock step still do not agree between transistors and model. They differ by
about one TDC tap of the 1 ns step, a large part of overshoots of a few per cent (note "Model and transistors
on the relock step"). The logic bench now reads DCO tables measured on the drawn fine stage, each with the
hashes of the netlists that made it, and passes all its cases, so logic_bench and its fault logic_band_settle
are met (note "Logic bench"). Each open row stands on the pending list with its reason.

### Drawn fine stage

The fine stage (dco_fine) is the project's one drawn block. layout/dco_fine.py places the kit's SG13_dev
PCells and draws every wire with klayout.db (`make layout` writes build/gds/dco_fine.gds, which is never
committed). The block is 150.6 um by 12.8 um, and signoff gives its area as 1920.9 um2 (figure
dco_fine.area_um2). Its varactor strip fills from dcv0 at the left end, the 128 legs sit in two mirrored
rows with symmetric A and B wiring, and the 78 dummies lie in a strip of their own (note "Drawn fine
stage (dco_fine)").

![Left end of the drawn fine stage](doc/plots/dco_fine_layout.png)

`signoff run signoff/dco_fine.toml`, which `make signoff` runs beside the loop's sign-off, judges the drawing
alone:

| Check or figure | typ | slow | fast | Limit | From |
|---|---|---|---|---|---|
| DRC (the kit's KLayout deck), LVS (1486 devices, 261 ports) | pass | | | pass | signoff, layout (CI) |
| Wiring capacitance of all nets (dco_fine.wiring_fF) | 544 fF | | | | signoff pex, extracted (CI) |
| Smallest step of the fine stage alone over 256 codes (fine_monotonic) | 0.716 ps | 0.853 ps | 0.523 ps | 0 ps or more | fine bench, extracted (CI of the fine-grid commit) |
| Mean step, varactor and leg segments | 0.839 and 1.114 ps | 0.985 and 1.544 ps | 0.586 and 0.892 ps | within 10 % of each other (missed) | fine bench, extracted (CI of the fine-grid commit) |
| Layout fault layout_leg_b_on_a (Xleg37's B input on va) | caught by LVS | | | caught | signoff faults (CI) |

The leg segment is steeper than the varactor segment on the drawing, because the extraction adds fixed
load to va and more wiring to vb than to va (note "Fine segments uneven on the extracted stage"). Every step
is positive at every corner and over the six mismatch samples, and the mean step at slow stays under
1.3 ps. The extracted stage first put dco_fmax at 520 MHz at slow, and folding the core's mux and driver
devices brought it back to 630 MHz (note "DCO highest frequency on the extracted fine stage").

| Cost of a run, CPU seconds (accepted points), under CI's load | typ | slow | fast |
|---|---|---|---|
| Loop bench, ring runs for the first estimate | 185 | 139 | 229 |
| Loop bench, code run on the loop deck | 410 (1 run) | 385 (1 run) | 471 (1 run) |
| Loop bench, lock run, wake and 9 cycles | 1,113 (7,385) | 1,051 (7,302) | 1,273 (7,466) |
| Loop bench, relock run, wake to the lock flag | 2,163 (14,536) | 1,924 (13,746) | 2,380 (14,021) |
| Loop bench, open-ring runs for the model's table | 371 | 359 | 434 |
| Loop bench, all runs | 4,242 | 3,858 | 4,788 |
| Model bench, all runs | 568 | 562 | 608 |
| Model bench, its fine-stage decks at the codes the model reads, 20 ps grid | 385 (51 codes) | 359 (47 codes) | 434 (53 codes) |
| dco bench, all runs | 1,082 | 1,114 | 1,033 |
| dco bench, its fine-stage sweep on the 37.5 ps grid | 588 | 547 | 580 |
| dco bench, a mismatch sample | 1,017 to 1,023 | | |

The figures are from the CI run of the relock-flag commit (58 min 8 s and 449 CPU-minutes in all). The
model bench took 1,738 s of CPU over the three corners there, against 2,848 s with the full sweep in the CI
run of the progress commit. The loop and dco benches took about 840 s more than in the CI run of the
fine-grid commit with the same accepted points, because CI starts every run at once on 8 cores and the CPU
time of a run grows with the load; the lock run at typ took 765 s in the CI run of the drawn-stage commit and
1,113 s here. CI's 449 CPU-minutes are 29 over its budget of 420. The loop bench
(215 minutes of the 449), the dco bench with its six mismatch samples (156) and the model bench (29) are the
largest.

Sign-off orders its runs by the specification's rows, so the DCO's nine runs come first. `make signoff`
therefore starts every run at once (`-j 20`), and the dco and model benches and the fine stage's own
sign-off run at nice 10, so the loop bench's relock runs, which set the wall time, take the cores they
need. The fine stage's 1,486 transistors make every deck that holds it costlier than with the first stage,
and the fine steps come from one sweep of the fine stage alone (notes "Fine stage bench (fine)" and "DCO bench
fine sweep"). That sweep runs 15 times in CI. In the dco and fine benches, whose rows read single steps against
0 ps and the segment means, it runs on a 37.5 ps grid with trtol = 100 (40 points a code), which reads single
steps within 0.144 ps of the 20 ps grid for about 0.7 of its CPU. The model bench keeps the 20 ps grid, because
its loop gains are means over a few to a few tens of codes, and the 37.5 ps grid moved such a mean by 9 % at
fast and the model's bandwidth at N = 10 from 1.88 to 1.70 MHz in the CI run of the fine-grid commit (note
"Fine deck cost"). On that grid the model bench times only the fine codes that the model reads, some 50 a
corner in three decks. At fast it gave the same cold starts and loop gains within 0.04 % as the full sweep
for 438 s of CPU against 1,005 s, run side by side outside CI, and at typ bandwidths within 0.5 % (note
"Model bench measured every fine code").

![Lock at typical](doc/plots/lock_typ.png)

![Relock at typical](doc/plots/relock_typ.png)

![DCO tuning at typical](doc/plots/dco_tuning_typ.png)

The plots are written by `python3 -m clockgen.plots lock|relock|dco RUN_FOLDER doc/plots` from the run
folders of the CI runs at typical: the lock plot from the lock run, with the phase error at CLK_OUT
against FREF at each reference edge and its mean removed, the relock plot from the relock run, with CKV's
delay after the reference step and the rise of the lock flag, and the tuning plot from the dco bench, with
the coarse codes from the open ring and the fine codes from the fine stage's sweep.

## How the loop works

The buffered reference FREF_B starts the 180-tap TDC line. The retime block samples FREF_B on the rising
CKV edge and passes the next falling CKV edge as CKR, so CKR is timed by CKV and never by how long the
sampler took to decide. CKR samples the line in the TDC's bank of clocked-inverter latches and captures the divider's
count, which has been stable for half a period, so the integer phase (count) and the fraction (taps
between FREF_B and CKR) refer to the same CKV edge. The reading runs from half a CKV period to one and a
half periods plus the CKR delay. The logic registers both on the falling edge of FREF_B, while CKR is
still high, forms the phase error in CKV periods from the count change against N and the change of the
TDC reading divided by TV, and runs the proportional-integral filter (Kp = 0.165, Ki = 2.5e-3, designed in
z with the two-cycle latency, scaled by 1/KDCO) and a first-order sigma-delta modulator on the 8-bit fine
code. The coarse code stays frozen, so tracking moves only the fine code, and the loop follows a supply
or temperature change after the band search only as far as the fine range left on either side of the
acquired code. A larger change rails F and raises lol, and a new cold start (CTRL start) is then needed.
One calibration therefore does not hold lock over the whole supply and temperature range.

A cold start runs the binary band search at F = 21 with RUN low while SEL and EN change, then the fine
search and the normalization (KDCO from F held at the acquired code minus and plus 16, TV from the wrap
of the TDC reading), and closes the loop. CLK_OUT is enabled at lock through the output buffer's
CKV-synchronous enable. If F settles within 16 codes of an end of the fine range at the first lock, or
sits on a rail for 16 cycles before it, K steps once toward the middle and the fine search, TV and
normalization run again. A start whose fine search gives too few TV estimates also holds F until it has
them. Both paths take longer than a plain start. The logic's testbench (tb_ctrl_loop, behavioural plant
at N = 10, note "Control logic") locks in 5.5 us without the coarse step and in 9.4 us with it. Which N
takes a longer path moves with small differences of the DCO's steps, so it differs from part to part. The
cold starts in the results table come from the model's own calibration sequence (note "Sampled loop
model"), not from the logic's, and they do not bound these longer paths.

In standby the output is disabled one reference edge before RUN stops the ring, and every code and the
integrator are kept. A wake raises RUN and the output enable together, and the first valid sample zeroes
the phase reference. The relock figures hold when the part wakes at the supply and temperature at which
it entered standby. A change during standby leaves a frequency error that the integral path removes only
over tens of cycles, and such a relock can take well over 32 cycles. The register block
(rtl/control_registers.sv) also takes a code-load of COARSE, FINE with its fraction, KDCO and TV, which
restores codes saved across a power-down and enters calibrated standby. The registers and the sequence
are in the note "Control logic".

The loop bench (clockgen/benches/loop.py) starts every run from codes it measures on the loop deck, as a
part that has locked once keeps them:

1. Ring runs of the DCO alone pick the coarse code that a band search at F = 21 lands on, and a first
   fine code by two secant steps.
2. Code runs of the whole transistor loop deck hold the fine code open loop at two codes eight apart (the
   logic's open-loop mode, written through the registers) and time N CKV periods at each. The retained
   code is where the period meets N x FREF, fraction included, between neighbouring measured codes. The
   mean fine step there gives KDCO, and the TDC tap in the same run gives TV. A second code run follows
   only where the first pair does not bracket the answer.
3. The lock run and the relock run load these codes through the code-load and wake from calibrated
   standby. They run side by side, and the model's table for the relock comparison is measured once the
   lock run is done:

| Run | Start | Length | Figures |
|---|---|---|---|
| Lock run (loop bench, CI) | RUN rises on edge k0 with the retained codes, no phase error | 9 reference cycles after k0 | lock_error_ps over edges k0 + 1 to k0 + 8, spur_dbc, analog_power_mw, logic_estimate_mw, count check |
| Relock run (loop bench, CI) | the same wake, every reference edge from k0 + 2 one nanosecond late | until the lock flag rises (at least to edge k0 + 15, whose bits give the dither state), at most 32 cycles | relock_cycles from the lock flag, settle_cycles and overshoot_pct over every reference edge past the step, and the errors against the model's run of the same start, whose dither starts from the logic's LFSR state on the wake edge |

The register writes before the wake come on a burst of reference edges 2 ns apart, because the ring is
stopped then and a static cycle at the 33 ps step limit still costs a quarter of a running one. The IP is
fed through 1 nH and 0.2 ohm with a 471 pF MIM array on its supply, and the logic, whose synthesis draws
about 80 pC a reference cycle, has its own pad and network (note "Supply network of the loop deck and the logic's supply current"). The
bench exits non-zero on any count error. Each run prints its CPU seconds and accepted time points to the
bench log. The logic runs inside ngspice through d_cosim with Icarus.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One block a file: dco_core, dco_fine, tdc, divider, retime, outbuf; dco.sp and clockgen.sp wire them |
| benches/ | Block decks (tdc and fine are sign-off benches, fine generated by `python3 -m clockgen.fine --deck`; divider, retime and outbuf are run by `make decks`) |
| layout/ | The fine stage's layout script and its picture script |
| rtl/ | The loop logic in SystemVerilog |
| clockgen/ | Measurements, deck runner, the command benches (dco, model, loop) and the fine stage's bench |
| tests/ | pytest unit tests, with our own inputs in tests/cases/ |
| signoff/ | Sign-off configurations of the loop and of the drawn fine stage, the locked limits, the faults and the pending list |
| doc/ | Design review table and design notes |
