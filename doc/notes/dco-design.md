# DCO

The DCO is a ring closed through a NAND2 with run. The NAND drives tap P0 of a line of 16 AND2 gates (gate j is AND2(P(j-1), en(j-1)) and drives Pj), two matched 16:1 muxes pick A = P(K) and B = P(K+1), and the fine stage turns A and B into fine_out, which closes the ring. The coarse code K = sel3..sel0 adds one AND2 rise plus fall to the period per code. The fine code F first loads A with varactor units and then moves interpolator legs from A to B, and a fixed set of dummy units on B makes the fine range about 1.2 coarse steps. The logic decodes everything to thermometer form, so every code step adds exactly one physical unit.

The blocks are spice/dco_core.sp (NAND, AND line, muxes, va and vb drivers, CKV buffer) and spice/dco_fine.sp (varactors, dummies, legs). spice/dco.sp only wires the two.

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

The AND2 gates use minimum length. Twice the minimum would lower flicker, but the coarse step at slow must stay below about 277 ps for a fine step of 1.3 ps. A first cut at twice the minimum length gave about 400 ps already at typical, and 0.16 um still gave about 330 ps at slow. Each tap drives the next gate, one clocked-inverter input in each mux and 2 fF of wire. P0 and P16 carry dummy mux inputs, and a seventeenth gate with its enable tied low loads P16 like the other taps.

Each mux has two levels of clocked inverters. The first level takes four groups of four taps, enabled by a one-hot predecode of sel[1:0], and the second picks one group by a predecode of sel[3:2]. The predecode is shared by both muxes. A 5/10 um inverter then drives va (or vb). The path from fine_out to fine_out has five inversions: the NAND, the two mux levels, the driver and the legs.

The CKV buffer is two inverters on p0, so ckv is high while the ring is stopped.

## Fine stage

A varactor unit is an sg13_lv_nmos of 0.3 by 0.45 um with its gate on dcv and both source and drain on va. With dcv high the channel forms while va is below about vdd - Vt, so the unit adds gate capacitance to the lower part of every va edge. The 128 dummy units on vb are the same device, 40 of them with the gate tied to vdd and the rest to vss.

Each of the 128 legs is a pair of clocked inverters onto fine_out, one from va and one from vb, with a local inverter making the complement of itp. Both inputs always see a gate, so moving a leg does not change the load on va or vb.

## Measurement

The dco bench (clockgen/benches/dco.py) opens the ring at fine_out. A PWL source, 1 kohm and an inverter drive the NAND's ring input, and dco_fine drives a separate node loaded by a copy of the ring NAND and the fine_out wire. Every control line comes from a PWL source with 50 ps edges through 2 kohm, and ckv carries 25 fF (20 fF of inputs plus the wire). For each code a rising and a falling edge are launched, and the two delays from fin to fine_out add up to one period. Codes change between edge pairs inside one transient. The coarse sweeps run at F = 0, 128 and 255, the fine sweep runs at the coarse code whose fine range holds 2 ns nearest F = 21, and the ring itself only runs at K = 0, F = 0 and K = 15, F = 255.

The open ring and the closed ring agree within 2 % (at typical, 1,063 against 1,042 ps at K = 0, F = 0 and 4,283 against 4,318 ps at K = 15, F = 255). We have not traced the difference yet, so fmin and fmax come from the closed ring.

## Results

All figures are schematic level. They come from hand runs of coarse_sweep at F = 0 and 255 and ring_period from the bench, one corner at a time. The whole bench has not been run to the end, so the F = 128 coarse sweep and the full fine sweep are still missing (see "DCO bench runs past its CPU budget").

| Figure | Typical | Slow | Fast | Budget |
|---|---|---|---|---|
| Ring period at K = 0, F = 0 (ns) | 1.042 | 1.506 | 0.742 | 1.515 or less at slow |
| fmax (MHz) | 959.5 | 663.9 | 1346.9 | 600 or more |
| Ring period at K = 15, F = 255 (ns) | 4.318 | 6.092 | 3.137 | 2.78 or more at fast |
| fmin (MHz) | 231.6 | 164.2 | 318.8 | 400 or less |
| Coarse step c (ps) | 193 to 204 | 281 to 288 | 146 to 150 | 120 or more at fast |
| Fine range (ps) | 228 to 240 | 332 to 336 | 175 to 178 | |
| Overlap, worst K (%) | 14.4 | 16.2 | 17.7 | 15 to 30 |
| Mean fine step, range / 255 (ps) | 0.91 | 1.31 | 0.69 | 1.3 or less at slow |
| Smallest coarse step at F = 0 and 255 (ps) | 192.7 | 280.8 | 145.7 | above 0 |
| Calibration code for 2 ns | 4 | 1 | 8 | |
| ckv rise, 10 to 90 % (ps) | 100 | 138 | 73 | |
| CPU of these runs (s) | 420 | 609 | 398 | |

Two pieces of the fine sweep at typical and K = 4 ran through fine_sweep. F = 0 to 7 gave steps of 0.90 to 1.21 ps (half-period pulses, about 7 s of CPU a code). F = 116 to 139, across the boundary between varactors and legs, gave 0.90 to 1.03 ps on the varactor side and 0.81 to 1.00 ps on the leg side (0.69 ns pulses, before the pulse fix). Every step was positive.

At typical the ring draws 0.56 mA from 1.2 V (0.68 mW) at K = 3, F = 0, where it runs at 604.5 MHz with 25 fF on ckv.

## Open points

- The overlap at typical (14.4 %) is just under the 15 % budget, although the specification's 10 % holds at every corner. A few more dummy units held on will raise it at every corner.
- The mean fine step at slow is 1.31 ps against 1.3 ps. A coarse step about 2 % shorter at slow would meet it, and the longest period at fast has 350 ps to spare.
- The steps of the varactor segment and of the leg segment have only been compared at typical (about 1.0 and 0.85 ps), and the whole fine sweep is still to be run at every corner.
- Mismatch samples have not been run.
