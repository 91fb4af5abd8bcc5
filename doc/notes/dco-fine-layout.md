# Drawn fine stage (dco_fine)

The fine stage is drawn by layout/dco_fine.py, a klayout.db script that places the kit's SG13_dev PCells (nmos, pmos, ntap1, ptap1) and draws every wire itself. `make layout` writes build/gds/dco_fine.gds and `make layout-plot` draws doc/plots/dco_fine_layout.png, which shows the left end of the block. The device sizes, the number of dummies and the legs per row are constants at the top of the script.

## Floorplan

The block is 150.6 um by 12.8 um (1921 um2) and holds these rows, from top to bottom:

| Row | Contents | Net of the plates or inputs |
|---|---|---|
| Varactor strip | 128 units in one strip, dcv0 at the left end and dcv127 at the right | va |
| Leg row 1 | Xleg64 to Xleg127, mirrored onto row 0 | va, vb, fine_out |
| Leg row 0 | Xleg0 to Xleg63 | va, vb, fine_out |
| Dummy strip | 78 units at the right end, gates on a vdd line along the bottom edge | vb |

The two leg rows share one ntap between them, and a ptap runs along the outer side of each. The strips sit beyond those ptaps with their plate bars on the tap side and the gate pads on the outer edge. Neighbouring units share a plate diffusion, so the varactor strip has 129 plate columns and is 105 um long.

Every other leg in a row is turned end for end. Two neighbouring legs then meet va pad to va pad or vb pad to vb pad, 0.57 um apart, and each such pair shares one connection to its trunk. The A and B halves of a leg are still mirror images about its out column, so every leg sees the same va and vb wiring.

The va and fine_out spines are at the left end of the block and the vb, vdd and vss spines at the right end, so no two of the signal spines run side by side. The ports are labelled on these spines (va and the supplies on Metal2, vb and fine_out on Metal3). The dcv ports are labelled on the varactor gate pads (Metal1), and each itp port on its leg's Metal5 track.

## Leg

A leg is one column, 2.28 um wide and 4.34 um from the centre of its ptap to the centre of its ntap. Its two main devices are four-gate strips, drawn as nmos and pmos PCells with ng=4 whose gates are then wired one by one:

| Strip | Diffusions and gates, left to right |
|---|---|
| n | vss, va, na, itpb, out, itp, nb, vb, vss |
| p | vdd, va, pa, itp, out, itpb, pb, vb, vdd |

The end diffusions are shared with the neighbouring legs, and the middle one (out) is shared by the A and B switches. The va and vb gates are single poly lines that cross from the n strip to the p strip, each with one contact pad between the strips. The switch gates cross over (itp drives the p switch on the A side and the n switch on the B side), so they leave the strips outwards. The local inverter of each strip's side sits on the poly line of that strip's itp gate, and its drain is tied to the pad of the other switch gate.

The PCells contact every diffusion of a strip, so the stack nodes (pa, pb, na, nb) are contacted, where the schematic assumed them bare. Their Metal1 islands are only as wide as the 0.09 um2 minimum needs (0.36 um), which keeps them 0.31 um from the out column.

## Wiring

| Net | Trunk | Connection of each leg |
|---|---|---|
| fine_out | Metal3 along the pad row of each leg row | Via1 and Via2 on a Metal2 landing on the out column |
| va | one Metal3 trunk over the ntap, shared by both rows | Metal2 bridge between the two pads of a pair, a 0.59 um Metal2 climb and a Metal3 stub |
| vb | Metal3 over each row's ptap | the same as va, towards the n side |
| itp, itpb | none, each leg's own Metal5 track | stacked vias through Metal2 to Metal4 landings of the minimum area |
| va and vb plates | Metal2 bar along each strip | a Metal1 column and Via1 at every plate diffusion |

Two rules shaped this. First, nothing may run beside a va, vb or fine_out landing on the same layer, since Magic's extraction couples parallel lines at 0.2 um by about 0.2 fF per um. That is why itp and itpb climb to Metal5 inside each leg and why the Metal3 stubs of va and vb start 0.35 um clear of the fine_out trunk. Second, Magic writes the whole Metal1 area and perimeter of va onto the source junction of one varactor (as and ps of that instance in the extracted netlist), so va keeps Metal1 only where a contact needs it. The same holds for vb.

## Extracted figures

Both runs are `signoff run signoff/dco_fine.toml --only drc,lvs,pex -j 2 --out <folder>` on the extracted layout. The per-net values are sums of the capacitors that touch the net in `<folder>/netlists/dco_fine.spice`, with the itp and itpb nets of all legs taken together (build/layout_work2/caps.py).

| Figure | First drawing (build/layout_work2/base) | This drawing (build/layout_work2/signoff) |
|---|---|---|
| DRC, LVS | pass, pass (1486 devices, 261 ports) | pass, pass (1486 devices, 261 ports) |
| dco_fine.area_um2 | 1809 | 1921 |
| dco_fine.wiring_fF, all nets | 681.1 fF | 544.1 fF |
| Wiring on va | 157.9 fF | 74.5 fF |
| Wiring on vb | 176.5 fF | 81.4 fF |
| Wiring on fine_out | 123.3 fF | 80.6 fF |
| va junction written by the extraction (as, ps) | 63.6 um2, 582 um | 23.6 um2, 333 um |

In this drawing the largest parts of va are vss 18.6 fF, vdd 17.7 fF, itp and itpb 15.6 fF and fine_out 12.2 fF. Those of fine_out are itp and itpb 30.5 fF, the stack islands 16.0 fF, vb 12.8 fF and va 12.2 fF. vb carries 9 % more than va, mainly because it has a trunk in each row.

## Ring period

The closed ring is the dco bench's `ring_period` on the schematic of dco_core and the extracted dco_fine netlist, with the corner's header and settings as clockgen/hand.py makes them. The runs are `python3 build/layout_work2/ring.py NETLIST CORNER K F FOLDER`, a throwaway script in the run folder, with the folders below.

| Corner, codes | Schematic | First drawing | This drawing |
|---|---|---|---|
| slow, K = 0, F = 0 | 1482.2 ps (ring_schematic_slow) | 1924.3 ps (ring_base_slow) | 1705.4 ps, 586 MHz (ring_signoff_slow) |
| typ, K = 0, F = 0 | 1028.6 ps (ring_schematic_typ) | 1305.3 ps (ring_base_typ) | 1165.7 ps (ring_signoff_typ) |
| fast, K = 15, F = 255 | 3118.4 ps (ring_schematic_fast) | 3291.5 ps (ring_base_fast) | 3199.4 ps (ring_signoff_fast) |

All folders are under build/layout_work2. The fast period stays above the 2500 ps that dco_fmin needs. The slow period does not meet the dco_fmax row (600 MHz, at most 1667 ps), which is recorded below as an open failure.

The extraction's junction on va is worth a good part of the slow period. On the extracted netlist of run r14 (va junction 25.5 um2 and 352 um), the period was 1744.7 ps as extracted, 1732.6 ps with ps of that instance set to zero and 1700.2 ps with as and ps both zero (folders ring_r14_slow, ring_r14_areaonly and ring_r14_nolump). Those two are edits of the netlist for diagnosis, not figures of a layout.

## Failure: the first drawing's wiring

The first drawing loaded va with 157.9 fF, vb with 176.5 fF and fine_out with 123.3 fF of wiring, and the ring at slow ran at 1924.3 ps (520 MHz). The causes, and the runs that measured each fix, were these. Each run is `make layout` and the sign-off command above with `--out build/layout_work2/NAME`, and its slow period comes from ring_NAME_slow.

| Cause | Fix | Run | va, vb, fine_out (fF) | Slow period |
|---|---|---|---|---|
| First drawing | | base | 157.9, 176.5, 123.3 | 1924.3 ps |
| va and vb Metal2 stubs 0.225 um beside the itp and itpb tracks for about 1.6 um in every leg, and Metal1 plate bars 0.22 um from the tap rails whose 63.6 um2 the extraction put on va's junction | short landings to Metal3 stubs, fine_out trunk on Metal4, plate columns with Via1 to Metal2 bars | r4 | 120.5, 123.8, 118.8 | 1803.9 ps |
| stack islands 0.62 um wide, 0.18 um from the out column | islands of the minimum area | r6 | 113.6, 116.9, 105.0 | |
| itp and itpb tracks on Metal2 between the landings, and a va trunk in each row | itp and itpb on Metal5, fine_out back on Metal3, va and vb trunks over the taps with one va trunk for both rows | r9 | 98.6, 106.8, 88.7 | 1745.6 ps |
| one connection per leg, and va pads facing vb pads across every leg boundary | every other leg turned, one shared connection per pair | r17 | 74.9, 81.7, 80.6 | 1709.4 ps |
| plate columns larger than the Metal1 minimum | columns of the 0.09 um2 minimum | signoff | 74.5, 81.4, 80.6 | 1705.4 ps |

Moving the trunks alone did not help. The capacitance to vss, vdd and the substrate stays about the same wherever a trunk runs, and only parallel runs on the same layer within a few tenths of a micron cost much more.

## Open failure: dco_fmax at slow with this drawing

The targets of this drawing were va at most 50 fF and fine_out at most 45 fF, and they are not met (74.5 fF and 80.6 fF). At slow, K = 0 and F = 0 the ring runs at 1705.4 ps, 39 ps longer than dco_fmax allows.

Most of what remains grows with the number of legs. Each leg has the poly of its va gate between the strips (about 0.12 fF by the extraction's coefficients), a Metal1 pad, half of a climb of about 2.2 um from its pad row to the va trunk, and its share of the trunk. The varactor strip adds about 15 fF to va (run d1, the layout of r14 with the plate bar cut off). The climb exists because the fine_out trunk takes the pad row, where va and vb have their pads too, so only one of the three nets can reach its trunk without a stub. Going further needs a leg in which va or fine_out is reached outside the pad row, not more work on the wiring.

## Layout faults met

| Rule | Cause | Fix |
|---|---|---|
| pSD.j | The ptap's pSD was 0.255 um from the gate of the n inverter, which needs 0.3 um | The ptap was moved 0.06 um further out |
| M2.c1, M3.c1 | At the spine, the Metal3 trunks and the end of the vdd spine line stopped at their vias with no endcap | The wires were extended 0.05 um past the via |
| M1.a | The vss and vdd straps of the last leg poked out past the end of the tap rail | The taps run 0.5 um past the last leg |
| M2.c1, V2.c1 (run r2) | The va and vb landings ended 0.005 um past the via on three sides | The landings run 0.05 um past the via along their length |
| Offgrid (run r19) | A plate via placed 0.027 um from the Activ edge | 0.03 um |

## Fault check

signoff/faults/layout_leg_b_on_a.patch takes the vb pad of Xleg37 out of the vb connection it shares with Xleg36 and gives it its own climb to the va trunk. With the patch, `signoff run signoff/dco_fine.toml --only lvs,faults -j 2 --out build/layout_work2/faults` reported the fault caught by LVS (va gains one nmos and one pmos gate, and vb loses them). DRC on the patched layout, run with `--only drc` into build/layout_work2/faultdrc, was clean.

## Not run

The full sign-off of dco_fine (its fine bench and the spec rows), the dco bench on the extracted netlist, the ring at the other extreme codes and corners, and mismatch were not run with this drawing.
