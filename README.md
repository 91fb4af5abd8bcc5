# tatrelock-clockgen

tatrelock-clockgen is an all-digital PLL for the general clock of an SoC in IHP SG13G2 CMOS with sg13_lv
devices. It multiplies a 50 MHz reference by N = 8 to 12 and drives 400 to 600 MHz into 200 fF, at
1.2 V within 5 % and from -40 to 125 C. Its oscillator is a monotonic cascaded DCO after the monotonic
cell-based DCO letter: a segmental line of AND2 gates with a path-select multiplexer sets the coarse
band, and thermometer-coded gate-capacitance varactors with dummies, followed by a 128-leg interpolator,
tune within it. Every analog block is hand-written transistor-level SPICE, and the loop logic is
synthesisable SystemVerilog that runs inside ngspice through d_cosim.

```
 FREF ─► receiver ─► dither delay ─► FREF_B ─► 128-tap chain ─► SA bank ─► Q[127:0] ───────► ctrl
                                       │                         ▲ CKR                        (SystemVerilog,
                                       └──► retime: FREF_B on CKV fall ─► CKR ─► count capture  clocked by FREF_B)
 divider: TSPC ÷N + wrap, clocked by CKV, in reset while RUN = 0 ─► CNT[6:0] ─► count capture ─► ctrl
 dco: AND line ─► A, B muxes ─► dco_fine ─► NAND(RUN) ─┐          ◄── SEL, EN, DCV, ITP, RUN ◄── ctrl
      ▲────────────────────────────────────────────────┘
      └─► CKV ─► retime, divider, outbuf (tapered) ─► CLK_OUT (200 fF)
```

## Getting started

Two commands do all the set-up (a Python virtual environment in `.venv` with the packages below, and the
logic image in `build/`):

| Command | What it does |
|---|---|
| `make loop` | The closed loop at the typical corner on transistors, printing its figures (`CORNER=slow` or `fast` for the others) |
| `make test` | The unit tests of the measurements and the logic |

The project needs ngspice 45 with its XSPICE code models and `ivlng` (d_cosim with Icarus), Icarus
Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off tool `signoff`. Python packages (numpy,
scipy, matplotlib, pytest, cocotb) are installed by the Makefile from PyPI.

`signoff run signoff/clockgen.toml` judges every row of the specification at the typical, slow and fast
corners. Its last line is the verdict, and only a last line of `SIGNOFF PASS` means the design is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which CI
prints.

## Results

Every figure below comes from the schematic netlists (hand-written transistor-level SPICE with junction
areas and estimated wire loads, no layout yet). The specification's limits are in
signoff/clockgen.limits.toml, and the open rows in signoff/pending.

| Figure | typ | slow | fast | Specification limit or budget | From |
|---|---|---|---|---|---|
| Lock error at CLK_OUT, 8 cycles, N = 12 | 35.1 ps | 9.6 ps | 7.6 ps | 100 ps or less | loop bench, transistor run, transistors |
| Reference spur at CLK_OUT | -57.0 dBc | -58.1 dBc | -51.9 dBc | -35 dBc or less | loop bench, transistor run, transistors |
| Count errors of the divider against CKV | 0 | 0 | 0 | | loop bench, transistor run, transistors |
| Analog supply power at 600 MHz (analog_power_mw) | 1.66 mW | 1.41 mW | 2.00 mW | 22 mW (the logic is not counted yet) | loop bench, transistor run, transistors |
| Retained codes K and F for N = 12 | 2 and 212.53 | 0 and 120.05 | 5 and 210.62 | | loop bench, code runs, transistors |
| Mean fine step around F | 1.67 ps | 1.18 ps | 1.04 ps | 1.3 ps or less at slow | loop bench, code runs, transistors |
| Settling after a 1 ns reference step (10 % band) | 8.8 cycles, 5.7 % overshoot | 10.0 cycles, 2.9 % | 9.7 cycles, 3.5 % | | loop bench, settling run, behavioural DCO and divider |
| DCO highest frequency, K = 0, F = 0 | 955.7 MHz | 666.9 MHz | 1334.4 MHz | 600 MHz or more | dco bench, closed ring, schematic |
| DCO lowest frequency, K = 15, F = 255 | 228.0 MHz | 162.7 MHz | 312.6 MHz | 400 MHz or less | dco bench, closed ring, schematic |
| Worst overlap of a coarse step by the fine range | 45.8 % | 39.9 % | 50.6 % | 10 % or more | dco bench, open ring, schematic |
| Smallest period step (fine and coarse) | -2.37 ps | -7.66 ps | -1.51 ps | 0 ps or more (missed) | dco bench, open ring, schematic |
| Coarse step | 185 to 211 ps | 264 to 292 ps | 140 to 150 ps | | dco bench, open ring, schematic |
| TDC span of 128 taps | 4.05 ns | 5.74 ns | 2.91 ns | 2.5 ns or more | tdc bench, schematic |
| TDC tap | 31.9 ps | 45.2 ps | 22.9 ps | | tdc bench, schematic |
| Divider, N = 8 and 12, counting right up to | 1.2 GHz | 0.8 GHz | 1.7 GHz | 1.2 times the DCO highest | `make decks` (benches/divider.sp), schematic |
| CKV fall to CKR rise | 350 ps | 488 ps | 256 ps | | `make decks` (benches/retime.sp), schematic |
| CLK_OUT rise and fall into 200 fF | 62 and 54 ps | 87 and 77 ps | 45 and 41 ps | | `make decks` (benches/outbuf.sp), schematic |

The loop, dco and tdc figures are those of the sign-off benches in a whole CI run (`signoff run
signoff/clockgen.toml`). One bench at one corner runs with `signoff sim signoff/clockgen.toml BENCH
--corner CORNER`, or `make loop`, `make dco` and `make tdc` with `CORNER=`.
The loop bench's lock, spur, count, power and settling figures come from its transistor and settling runs
at each corner, and the retained codes from its code runs. Lock holds at every corner, so lock_typical and
lock_corners are met. The DCO rows dco_fmin, dco_fmax and dco_overlap are met at every corner. The fine
sweep still finds negative steps, so dco_monotonic is missed (see the note "DCO interpolator steps are
uneven"). The divider, retime and output buffer figures come from the block decks of the first
cut, which have not changed since.

| Cost of a run in CI, CPU seconds (accepted points) | typ | slow | fast |
|---|---|---|---|
| Loop bench, ring runs for the first estimate | 137 | 101 | 171 |
| Loop bench, code runs on the loop deck, 52 ns each | 265 (1 run) | 212 (1 run) | 553 (2 runs) |
| Loop bench, transistor run, 186.5 ns | 963 (6,018) | 821 (5,915) | 1,002 (6,062) |
| Loop bench, settling run, 367.5 ns | 1,065 (11,382) | 975 (10,737) | 1,111 (11,984) |
| Loop bench, all runs | 2,429 | 2,108 | 2,837 |
| dco bench, all runs | 1,099 | 1,244 | 967 |

These come from one whole CI run (`bash .ci/run` on a fresh clone), which took 49 min 49 s here. Sign-off
runs eight bench runs at a time and began with the nine runs of the dco bench (three corners and six
mismatch samples). Eight of them side by side took 17 to 21 minutes, about twice their CPU time alone
(the dco bench alone at fast took 774 s), and the loop bench's three corners then took 20 to 29 minutes.

![Lock at typical](doc/plots/lock_typ.png)

![DCO tuning at typical](doc/plots/dco_tuning_typ.png)

The plots are written by `python3 -m clockgen.plots DCO_RUN LOOP_RUN doc/plots` from the run folders of
the dco and loop benches at typical. The lock plot shows the phase error at CLK_OUT against FREF at each
reference edge of the transistor run, with its mean removed.

## How the loop works

The buffered reference FREF_B starts the 128-tap TDC line, and the retime flop turns the first falling
CKV edge after it into CKR. CKR samples the line in the sense-amplifier bank and captures the divider's
count, so the integer phase (count) and the fraction (taps between FREF_B and CKR) refer to the same CKV
edge. The logic registers both on the falling edge of FREF_B, while CKR is still high, forms the phase
error in CKV periods from the count change against N and the change of the TDC reading divided by TV, and
runs the proportional-integral filter (Kp = 0.165, Ki = 2.5e-3, designed in z with the two-cycle
latency) and a first-order sigma-delta modulator on the 8-bit fine code. The coarse code stays frozen,
so tracking moves only the fine code. CKR follows FREF_B by between one clock-to-output delay of the
retime flop and one CKV period more.

The loop bench (clockgen/benches/loop.py) finds the codes it starts from at each corner, in the way a
part that has locked once keeps them:

1. Ring runs of the DCO alone pick the coarse code that a band search at F = 21 lands on, and a first
   fine code by two secant steps.
2. Code runs of the whole transistor loop deck hold the FINE register at two codes four apart while the
   loop is still open, and time N CKV periods at each. The retained code is where the period meets
   N x FREF, fraction included, between neighbouring measured codes. The mean fine step there sets the
   gain normalization, and the TDC tap in the same run sets TV. A second code run follows only where the
   first pair does not bracket the answer.
3. Two runs go side by side:

| Run | Blocks | Length | Figures |
|---|---|---|---|
| Settling run | behavioural DCO (a phase-continuous source on a straight code-to-period table through the retained code with the mean step) and divider, TDC, retime and output buffer on transistors | 18 reference cycles, every reference edge 1 ns late from edge 3 on | settle_cycles |
| Transistor run | every block on transistors, started with the retained codes | 9 reference cycles, lock window of edges 1 to 8 | lock_error_ps, spur_dbc, analog_power_mw, count_errors |

FINE carries 12 fractional bits, and the modulator runs whenever the ring does, so the fraction of the
retained code is dithered from the first cycle. Each run prints its CPU seconds and accepted time points
to the bench log. The logic runs inside ngspice through d_cosim with Icarus. Not built yet: band search,
gain normalization in the logic, lock and loss-of-lock flags, standby and wake, the register block, the
model, the logic's bench and flow, the drawn fine stage and the four faults. They are listed in
signoff/pending with the rows that wait for them.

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
