# DCO

The DCO is a ring closed through a NAND2 with run. The NAND drives tap P0 of a line of 16 AND2 gates (gate j is AND2(P(j-1), en(j-1)) and drives Pj), two matched 16:1 muxes pick A = P(K) and B = P(K+1), and the fine stage turns A and B into fine_out, which closes the ring. The coarse code K = sel3..sel0 adds one AND2 rise plus fall to the period per code. The fine code F first loads A with varactor units and then moves interpolator legs from A to B, and a fixed set of dummy units on B makes the fine range about 1.2 coarse steps. The logic decodes everything to thermometer form, so every code step adds exactly one physical unit.

The blocks are spice/dco_core.sp (NAND, AND line, muxes, va and vb drivers, CKV buffer, 334 transistors) and spice/dco_fine.sp (varactors, dummies, legs, 650 transistors). Each repeated unit is written once as a subcircuit (dco_and2, dco_tap_cinv, dco_varactor, dco_leg and so on). spice/dco.sp only wires the two, with its supply ports named vpwr and vgnd (see "DCO supply nodes on long instance lines").

## Ports

| Port | Block | Direction | Meaning |
|---|---|---|---|
| run | dco_core | in | High runs the ring, low stops it with p0 high |
| sel0 .. sel3 | dco_core | in | Coarse code K, sel0 is the LSB |
| en0 .. en15 | dco_core | in | en(i) high for i up to K, low above, so gates beyond K+1 stay low |
| fine_out | dco_core in, dco_fine out | | Fine-stage output, the NAND's ring input |
| va, vb | dco_core out, dco_fine in | | Driven copies of P(K) and P(K+1), both inverted |
| ckv | dco_core | out | Buffered p0 |
| dcv0 .. dcv127 | dco_fine | in | Varactor units on A, thermometer, count min(F, 128) |
| itp0 .. itp127 | dco_fine | in | Leg i on B when high, thermometer, count max(F - 128, 0), itp127 stays low |

## Coarse stage

The AND2 gates use minimum length. Twice the minimum would lower flicker, but the coarse step at slow must stay below about 277 ps for a fine step of 1.3 ps. A first cut at twice the minimum length gave about 400 ps already at typical, and 0.16 um still gave about 330 ps at slow. The output inverter of each gate is 0.65/1.1 um (0.6/1.0 um in the first cut) to shorten the coarse step at slow. Each tap drives the next gate, one clocked-inverter input in each mux and 2 fF of wire. P0 and P16 carry dummy mux inputs, and a seventeenth gate with its enable tied low loads P16 like the other taps.

Each mux has two levels of clocked inverters. The first level takes four groups of four taps, enabled by a one-hot predecode of sel[1:0], and the second picks one group by a predecode of sel[3:2]. The predecode is shared by both muxes. A 5/10 um inverter then drives va (or vb). The path from fine_out to fine_out has five inversions: the NAND, the two mux levels, the driver and the legs.

The CKV buffer is two inverters on p0, so ckv is high while the ring is stopped.

## Fine stage

A varactor unit (dco_varactor) is an sg13_lv_nmos of 0.3 by 0.45 um with its gate on dcv and both source and drain on va. With dcv high the channel forms while va is below about vdd - Vt, so the unit adds gate capacitance to the lower part of every va edge. The dummy load on vb is one device of 130 such units held on, which sets how far B lags A.

Each of the 128 legs (dco_leg) has four devices. A leg on A (itp low) pulls fine_out up from va through two PMOS, and a leg on B (itp high) pulls it down from vb through two NMOS, so both inputs always see one gate and the leg needs no local inverter. The legs therefore act on the rising edge of fine_out only, between the fall of va and the fall of vb:

- The A legs run from vi, which a 60 um PMOS cuts once vb has fallen, and the B legs from vj, which an NMOS cuts while va is high.
- The falling edge of fine_out comes from an 8 um NMOS on va alone.
- The rest of the rising edge comes from two 8 um PMOS in series on va and vb, which only conduct once both are low.

Moving a leg from A to B takes pull-up away from the interval and adds pull-down to it, so the rising edge and the period grow with every code. The steps of the leg segment are not yet equal (see "DCO interpolator steps are uneven").

## Measurement

The dco bench (clockgen/benches/dco.py) opens the ring at fine_out. A PWL source, 1 kohm and an inverter drive the NAND's ring input (fin), and dco_fine drives a separate node (fout) loaded by a copy of the ring NAND and the fine_out wire. Every control line comes from a PWL source with 50 ps edges through 2 kohm, and ckv carries 25 fF (20 fF of inputs plus the wire). For each code a falling and a rising edge are launched at fin, and the two delays from fin to fout add up to one period.

The bench runs in this order:

1. The ring itself at K = 0, F = 0 and at K = 15, F = 255 gives fmax and fmin.
2. A pilot run measures the edge delays at the four corners of the code space, one code at a time, each bounded by its ring period.
3. One run measures K = 0 to 15 at F = 0, 128 and 255 with edges pipelined through the line.
4. The fine run measures F = 0 to 255 at the coarse code whose fine range holds 2 ns nearest F = 21, also pipelined.

The open ring and the closed ring agree within about 2 %, and we have not traced the difference, so fmin and fmax come from the closed ring.

## Results

All figures are schematic level and come from runs of the dco bench under `signoff sim` or from the bench's own functions, one corner at a time. The bench has not yet run to the end at any corner, so step_min, the full fine sweep and the fine steps of the present netlist are still missing.

| Figure | Typical | Slow | Fast | Budget | From |
|---|---|---|---|---|---|
| Ring period at K = 0, F = 0 (ns) | 1.046 | 1.4995 | 0.7494 | 1.515 or less at slow | ring_period |
| fmax (MHz) | 955.7 | 666.9 | 1334.4 | 660 or more | ring_period |
| Ring period at K = 15, F = 255 (ns) | 4.386 | 6.147 | 3.199 | 2.78 or more at fast | ring_period |
| fmin (MHz) | 228.0 | 162.7 | 312.6 | 400 or less | ring_period |
| Coarse step c at F = 0, 128 and 255 (ps) | 185.5 to 210.6 | | 140.2 to 150.0 | 120 or more at fast | coarse run |
| Fine range (ps) | 291.3 to 311.8 | | 223.0 to 235.7 | | coarse run |
| Overlap over K = 0 to 14 (%) | 45.8 to 64.2 | | 50.6 to 65.0 | 15 to 30 | coarse run |
| Mean fine step, range / 255 (ps) | 1.22 at most | | 0.92 at most | 1.3 or less at slow | coarse run |
| Mean step of the varactor and leg segments (ps) | 0.92 and 1.46 | | 0.68 and 1.12 | equal | coarse run |
| ckv rise, 10 to 90 % (ps) | 99 | 139 | | | ring_period |
| Ring period at K = 4, F = 200 through dco.sp (ns) | 2.0405 | | | | hand run, same as the two cells |

Every coarse step at F = 0, 128 and 255 was positive at typical and fast. The bench's CPU time at typical was 433 s for a run that lost its first fine slot (rings 28 s, pilot 19 s, coarse run 127 s, fine run 259 s), and at fast 150 s up to the fine run. At slow the rings, pilot and coarse run took 201 s. The fine run with the 0.3 pulse that it now uses is about 210 ns of simulated time at typical, so we expect about 500 s at typical and about 650 s at slow, which is over the budget.

## Open points

- The bench has not run to the end at any corner, and the fine run with its present pulse is untested.
- The bench is expected to stay under 10 minutes at typical and fast but not at slow.
- The fine range is far too wide, because the leg segment gives about 1.5 times the varactor step. Fewer dummy units on B (a shorter B lag) should bring it down, and that would also lower the mean fine step at slow.
- The leg steps are uneven (see "DCO interpolator steps are uneven").
- Mismatch samples have not been run.
