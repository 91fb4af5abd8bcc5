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
| `make loop` | The closed loop at the typical corner on transistors, the lock run and the relock run side by side, printing their figures (`CORNER=slow` or `fast` for the others) |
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

Every figure below comes from the schematic netlists (hand-written transistor-level SPICE with junction
areas and estimated wire loads, no layout yet) or from the model on tables measured on them. The
specification's limits are in signoff/clockgen.limits.toml, and the open rows in signoff/pending.

| Figure | typ | slow | fast | Specification limit or budget | From |
|---|---|---|---|---|---|
| Lock error at CLK_OUT, 8 cycles after the wake, N = 12 | 13.8 ps | 9.8 ps | 40.1 ps | 100 ps or less | lock run, transistors (CI) |
| Reference spur at CLK_OUT | -62.8 dBc | -61.6 dBc | -53.0 dBc | -35 dBc or less | lock run, transistors (CI) |
| Count errors of the divider against CKV, lock and relock runs | 0 and 0 | 0 and 0 | 0 and 0 | none | lock and relock runs, transistors (CI) |
| Analog supply power at 600 MHz (analog_power_mw) | 1.76 mW | 1.50 mW | 2.11 mW | 22 mW with the logic | lock run, transistors (CI) |
| Logic supply power, synthesis estimate (logic_estimate_mw) | 4.89 mW | 4.38 mW | 5.54 mW | 1 mW budget | lock run, Yosys and Liberty energies (CI) |
| Relock from standby, 1 ns step at k0 + 2 (relock_cycles) | 19 cycles | 18 cycles | 20 cycles | 32 cycles or less | relock run, transistors (CI) |
| Settling after the step (10 % band), transistors and model | 9.01 and 9.73 cycles (7.4 %) | 8.71 and 8.69 cycles (0.2 %) | 10.68 and 10.66 cycles (0.1 %) | agree within 20 % | relock run, transistors, and model (CI) |
| Overshoot in the 16-cycle window, transistors and model | 4.10 and 1.44 % (185.7 %, missed) | 4.80 and 7.40 % (35.2 %, missed) | 0.00 and 0.00 % (0 %) | agree within 20 % | relock run, transistors, and model (CI) |
| Model's start period against the retained code's (model_offset_ps) | -0.067 ps | +0.528 ps | -1.302 ps | | relock run, transistors, and model (CI) |
| Retained codes K and F for N = 12 | 2 and 212.01 | 0 and 119.57 | 5 and 207.95 | | code runs, transistors (CI) |
| Mean fine step around F | 1.51 ps | 1.21 ps | 0.88 ps | 1.3 ps or less at slow | code runs, transistors (CI) |
| Cold start to lock, N = 8 to 12 | 3.8 to 6.5 us | 3.8 to 6.6 us | 5.3 to 7.1 us | 20 us or less | model bench, model (CI) |
| Closed-loop bandwidth, N = 8 to 12 | 1.683 to 1.959 MHz | 1.520 to 2.328 MHz (missed at N = 10) | 1.037 to 2.177 MHz (missed at N = 8 and 9) | 1.6 to 2.4 MHz | model bench, model (CI) |
| Peaking, N = 8 to 12 | 0.63 to 0.69 dB | 0.58 to 0.73 dB | 0.60 to 0.95 dB | 1 dB or less | model bench, model (CI) |
| Integrated jitter, quantization only (no DCO device noise) | 6.48 ps | 10.49 ps | 4.00 ps | 15 ps with the DCO noise | model bench, model (CI) |
| DCO highest frequency, K = 0, F = 0 | 955.7 MHz | 666.9 MHz | 1334.4 MHz | 600 MHz or more | dco bench, closed ring (CI) |
| DCO lowest frequency, K = 15, F = 255 | 228.0 MHz | 162.7 MHz | 312.6 MHz | 400 MHz or less | dco bench, closed ring (CI) |
| Worst overlap of a coarse step by the fine range | 45.8 % | 39.9 % | 50.6 % | 10 % or more | dco bench, open ring (CI) |
| Smallest period step (fine and coarse) | -2.37 ps | -7.66 ps | -1.51 ps | 0 ps or more (missed) | dco bench, open ring (CI) |
| TDC span of 180 taps | 5.69 ns | 8.02 ns | 4.13 ns | 2.5 ns or more | tdc bench (CI) |
| TDC tap | 31.8 ps | 44.8 ps | 23.1 ps | 21.5 ps or more at fast | tdc bench (CI) |
| CKV fall to CKR rise at 400 MHz, 0.5 pF | 296 ps | 411 ps | 220 ps | | `make decks` (benches/retime.sp) |
| CKV to CLK_OUT, rise and fall into 200 fF | 186 ps, 62 and 54 ps | 259 ps, 87 and 77 ps | 138 ps, 45 and 41 ps | | `make decks` (benches/outbuf.sp) |
| Logic bench: failed cases, unknown outputs after reset | 3 of 31, 0 | | | none, none | logic bench, Icarus (CI) |

The runs: (CI) one whole `bash .ci/run` on a fresh clone of the commit that brought the relock run into
CI (`signoff run signoff/clockgen.toml`, whose benches `signoff sim signoff/clockgen.toml BENCH --corner X`
runs one at a time). Hand runs of the loop bench (`python3 -m clockgen.hand --corner X
clockgen.benches.loop`) on the same tree gave the same transistor figures.

Lock holds at every corner, so lock_typical and lock_corners stay met, and so do relock, spur, tdc_span,
dco_fmin, dco_fmax, dco_overlap, cold_start, peaking, logic_reset and agree_settle. The overshoots of the
relock step do not agree at typ and slow. They differ by 10 to 30 ps, about one TDC tap of the 1 ns step,
which is a large part of overshoots of a few per cent (note "Model and transistors on the relock step").
The bandwidth misses where F lands on uneven fine steps, because KDCO is measured over 32 codes while the
loop's gain is the local step of the present fine stage (note "Bandwidth missed where the fine steps are
uneven"). The logic bench's three misses, all with the acquired code across F = 128, have the same cause.
The dco bench's open-ring fine run reads single steps with up to 2.5 ps of scatter at its step limit (note
"DCO open-ring steps depend on the launch schedule"), so the monotonicity rows wait for the rebuilt fine
stage and a settled measurement. Each of these rows stands on the pending list with its attempts.

| Cost of a run, CPU seconds (accepted points) | typ | slow | fast |
|---|---|---|---|
| Loop bench, ring runs for the first estimate | 81 | 61 | 100 |
| Loop bench, code runs on the loop deck | 258 (1 run) | 247 (1 run) | 667 (2 runs) |
| Loop bench, lock run, wake and 9 cycles | 720 (7,389) | 658 (7,314) | 754 (7,448) |
| Loop bench, relock run, wake and 16 cycles past the step or the lock flag | 1,271 (13,895) | 1,130 (13,187) | 1,591 (14,674) |
| Loop bench, open-ring runs for the model's table | 140 | 127 | 180 |
| Loop bench, all runs | 2,470 | 2,223 | 3,292 |
| Model bench, all runs | 1,291 | 1,183 | 1,312 |
| dco bench, all runs | 610 | 694 | 519 |
| dco bench, a mismatch sample (steps only) | 504 to 619 | | |

These are CPU seconds with up to ten other simulations beside each run. The loop bench runs its lock run
and its relock run side by side after the code runs, and measures the model's table beside the relock run,
so a loop corner takes about the ring runs, the code runs and the relock run. The whole CI run took
52 min 10 s here. Sign-off began with the dco bench's runs and the tdc bench, started the loop bench's corners
about ten minutes in, and the loop corners ended last (notes "Relock run beside the lock run" and "TDC
sample bank cost").

![Lock at typical](doc/plots/lock_typ.png)

![Relock at typical](doc/plots/relock_typ.png)

![DCO tuning at typical](doc/plots/dco_tuning_typ.png)

The plots are written by `python3 -m clockgen.plots lock|relock|dco RUN_FOLDER doc/plots` from the run
folders of the CI run at typical: the lock plot from the lock run, with the phase error at CLK_OUT
against FREF at each reference edge and its mean removed, the relock plot from the relock run, with CKV's
delay after the reference step and the rise of the lock flag, and the tuning plot from the dco bench.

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
code. The coarse code stays frozen, so tracking moves only the fine code.

A cold start runs the binary band search at F = 21 with RUN low while SEL and EN change, then the
normalization (KDCO from F held at the acquired code minus and plus 16, TV from the wrap of the TDC
reading), and closes the loop. CLK_OUT is enabled at lock through the output buffer's CKV-synchronous
enable. In standby the output is disabled one reference edge before RUN stops the ring, and every code
and the integrator are kept. A wake raises RUN and the output enable together, and the first valid
sample zeroes the phase reference. The register block (rtl/control_registers.sv) also takes a code-load
of COARSE, FINE with its fraction, KDCO and TV, which restores codes saved across a power-down and enters
calibrated standby. The registers and the sequence are in the note "Control logic".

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
| Relock run (loop bench, CI) | the same wake, every reference edge from k0 + 2 one nanosecond late | 16 cycles past the step, or until the lock flag rises if later, at most 32 cycles | relock_cycles from the lock flag, settle_cycles and overshoot_pct over the 16-cycle window, and the errors against the model's run of the same start, whose dither starts from the logic's LFSR state on the wake edge |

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
| benches/ | Block decks (tdc is a sign-off bench, divider, retime and outbuf are run by `make decks`) |
| rtl/ | The loop logic in SystemVerilog |
| clockgen/ | Measurements, deck runner and the command benches (dco, loop) |
| tests/ | pytest unit tests, with our own inputs in tests/cases/ |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Design review table and design notes |
