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

RESULTS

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
