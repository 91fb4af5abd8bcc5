# Supply network of the loop deck and the logic's supply current

The loop deck feeds the IP from a 1.2 V source (the corner's supply) through the bond wire and package, 1 nH and 0.2 ohm in series, to the on-chip node vdd_pll. An array of the kit's MIM capacitors decouples vdd_pll to ground. The source keeps the name Vdd, so the loop bench's analog power figure is the current of Vdd. Its own node is vdd_board, and the IP's node is not named vdd because ngspice 45 can replace such a node with the parameter's value far along a long instance line. clockgen/supply.py gives the lines (`network_lines(vdd, node="vdd_pll")`).

| Element | Value | Reason |
|---|---|---|
| Vdd | corner supply, vdd_board to ground | the bench measures power as its current |
| Lpackage, Rpackage | 1 nH, 0.2 ohm | bond wire and package |
| Xdecap0 to Xdecap63 | 64 cap_cmim of 70 um x 70 um, 471 pF at typ (424 pF fast, 518 pF slow) | see below |

## Decoupling capacitor

We chose 471 pF, 64 units of 7.36 pF, each under the PCell's 8 pF limit (0.31 mm2 of MIM at 1.5 fF/um2). The MIM uses Metal5 and TopMetal1, so it has to sit over blocks that route below Metal5. The size comes from where the package resonance lands:

| Decap | Resonance with 1 nH | Peak impedance | At 50 MHz | At 600 MHz | MIM area |
|---|---|---|---|---|---|
| 100 pF | 503 MHz | 50 ohm | 0.38 ohm | 8.8 ohm | 0.07 mm2 |
| 200 pF | 356 MHz | 25 ohm | 0.38 ohm | 2.0 ohm | 0.13 mm2 |
| 471 pF | 230 MHz | 10.7 ohm | 0.39 ohm | 0.66 ohm | 0.31 mm2 |
| 1 nF | 159 MHz | 5.1 ohm | 0.41 ohm | 0.29 ohm | 0.67 mm2 |

Below about 350 pF the resonance falls inside or next to the 400 to 600 MHz clock band, where the ring's current is largest. At 50 MHz the package path sets the impedance whatever the decap (0.38 to 0.41 ohm), because the resonance could only be pushed under the reference with 10 nF or more. At 471 pF the resonance sits 1.7 times below the lowest clock and 4.6 times above the reference. The damping is weak. The quality factor is the characteristic impedance (1.46 ohm) over 0.2 ohm, about 7, and the MIM's own series resistance (55 mohm a unit, under 1 mohm for the array) adds nothing, so every reference cycle rings at 230 MHz for about 10 ns (2L/R). A series resistor of about 1.5 ohm in the decap's path would damp it at the cost of a higher clock-rate impedance. We have not added one.

The first lines in the table come from the formula. The 471 pF row is from the kit's models: the impedance deck of clockgen/supply.py (`python3 -m clockgen.supply --corner typ`, AC current into vdd_pll) finds the resonance at 229.7 MHz and 10.66 ohm at its peak, against 231.9 MHz from 1 nH and 471 pF, so cap_cmim simulates with the capacitance we expect.

## Logic current

clockgen/logic_power.py synthesizes ctrl from every file in rtl/ with Yosys (read_slang, synth -flatten, dfflibmap and abc on the corner's Liberty) and reads the JSON netlist. It then simulates the netlist with zero delay over 4,096 sampled cycles (fixed seed 2718), with register outputs toggling at the rates below, and charges every transition with the Liberty's internal energy of its arc plus half of C V^2 on its net. Net capacitance is the pin capacitance of the loads plus the Liberty's own wire-load model for the block's area. Power tables are read at 0.1 ns input slew, and outputs of ctrl carry 20 fF each. A missing Yosys, a failed synthesis, an unreadable Liberty or a netlist cell that the Liberty lacks raises an error.

| Nets | Toggles a FREF_B cycle in tracking |
|---|---|
| FREF_B and CKR, and every flop's clock pin behind them | 2 (the clock gate is taken as enabled) |
| Loop data: phase error, integrator, fine code, modulator, count, PRBS | 0.5 a bit |
| TDC thermometer register (180 bits) | 4 over the whole bus |
| dcv and itp registers | 2 over both buses |
| Calibration results, settings, register block, flags, coarse code | 0 |
| Any register no rule names | 0.5 a bit |
| q inputs (latches that follow their taps while CKR is low, up to 72 of 180 rising and falling each cycle at fast) | 0.8 a bit |
| cnt inputs (divider state) | 4 a bit |

The Liberty of each corner is used: sg13g2_stdcell_typ_1p20V_25C at typ, sg13g2_stdcell_slow_1p08V_125C at slow and sg13g2_stdcell_fast_1p32V_m40C at fast. The kit has no Liberty at 1.14 V or 1.26 V, so the switching charge is scaled by the ratio of the corner's supply to the Liberty's. The leakage is the Liberty's at its own supply.

Results of `python3 -m clockgen.logic_power`, one run over the three corners, estimate from the synthesized netlist (no placement or clock tree). The logic was being extended during the run, so these figures belong to the rtl/ of that moment (band search, normalization, register block and clock gate in place) and will move as it grows:

| Corner | Cells | Flops | Energy a cycle | Charge a cycle | Mean current at 50 MHz | Leakage |
|---|---|---|---|---|---|---|
| typ | 14,767 | 1,071 | 98.0 pJ | 81.6 pC | 4.08 mA | 1.9 uA |
| slow | 14,767 | 1,071 | 79.1 pJ | 77.3 pC | 3.86 mA | 9.2 uA |
| fast | 14,650 | 1,071 | 121.7 pJ | 88.0 pC | 4.40 mA | 3.9 uA |

At typ the clock pins take 28.7 pJ, the nets 53.6 pJ (of which the single clock net with its wire-load estimate is about 15 pJ), the combinational cells 11.2 pJ and the flop outputs 4.4 pJ. The clock alone is therefore close to half of the charge, because some 1,070 flops are clocked every cycle while most of them hold. This is 4.9 mW at typ, against the 1 mW that the architecture's power budget gives ctrl, although the specification's 22 mW still holds with the analog 1.66 mW. Clock-gating the calibration and register-block flops in tracking would take off most of the clock share.

The current is a triangle after every rising FREF_B edge, rising from the edge to its peak at 0.3 ns (the kit flop's clock-to-Q is 0.22 ns at typ) and ending at 1.5 ns. It is narrower than the logic's real switching. The arrival times from the Liberty delays place the charge-weighted mean switching 9.0 ns after the edge at typ (13.2 ns slow, 6.4 ns fast), and the latest arrival at 42 ns (63 ns slow, 30 ns fast), because the multipliers map to long ripple paths when ABC maps for area. We kept the narrow pulse because it puts the most charge at the reference and its low harmonics, which is the safe side for the spur. The loop deck should not rely on a wide pulse until the logic meets timing. `current_lines(power, edges, node="vdd_pll", delay=0.0)` writes the pulse as a PWL current source from vdd_pll to ground at the edges the bench gives (FREF_B times, or FREF times with the receiver delay in delay), plus the leakage as a DC source.

## Ripple at vdd_pll

The ripple deck of clockgen/supply.py puts the network, a stand-in for the analog blocks and the logic's current on vdd_pll, at typ. The analog stand-in is a 100 ps triangle of current at every edge of a 600 MHz CKV, averaging the 1.66 mW of the loop deck at typ. The deck runs 12 reference cycles at a 5 ps step and measures the last 8 whole cycles.

| Figure | Value |
|---|---|
| Mean supply current | 5.52 mA |
| Mean voltage at vdd_pll | 1.1989 V |
| Ripple, peak to peak | 214 mV |
| Ripple at 50 MHz (reference), amplitude | 3.17 mV |
| Largest reference harmonic below the clock | 51.5 mV at 250 MHz (the fifth, next to the resonance) |
| Ripple at 600 MHz (clock), amplitude | 2.44 mV |
| Ripple at 1.2 GHz, amplitude | 0.65 mV |

Run: `python3 -m clockgen.supply --corner typ`, model (current sources on the kit's cap_cmim, no transistors), 1.2 s of CPU.

The logic dominates. Its 81.6 pC arrives faster than the package can follow, so the decap alone supplies it and vdd_pll drops by about Q/C (173 mV), then rings at 230 MHz. The ring's own per-edge charge (1.15 pC) moves vdd_pll by only 2.4 mV. The 50 MHz component (3.2 mV) is set by the package path (0.39 ohm times the logic's 8 mA fundamental), and no decap size in reach changes it. With the logic on vdd_pll as the loop deck has it, the ring will see a dip of some 15 % of its supply after every reference edge, and we expect the spur row to be missed. Feeding the logic from its own pad and bond wire, or cutting the logic's clocked charge, are the remedies in reach. A decap large enough to hold the dip to 20 mV would need about 4 nF (2.7 mm2 of MIM).

## Not done

The loop deck does not carry the network yet (clockgen/benches/loop.py calls these functions). No spur or power figure of the loop deck with the network exists. The ripple was run at typ only. The activity rules are our own estimate of tracking, not a simulation of the RTL, the arrival times ignore glitches, and no clock tree is in the netlist. The OpenROAD flow's power report should replace these figures once it exists.

## The logic on its own supply

The ripple above comes almost all from the logic's 81.6 pC a reference cycle, which arrives faster than the
package can follow and pulls vdd_pll down by about 170 mV after every reference edge. The ring's delay
moves by about 1 % for 1 % of supply, so that dip would move each period by tens of picoseconds. Holding
it to 20 mV would take about 4 nF of MIM (2.7 mm2). The loop deck therefore feeds the logic from a pad and
network of its own (source Vlogic, the same 1 nH and 0.2 ohm, its own array of 64 cap_cmim), and the logic
draws its FREF_B-synchronous current there (`network_lines(vdd, "vdd_logic", "logic")` and
`logic_power.current_lines` in the loop bench). The IP's network then carries only the analog blocks'
currents, among them the TDC's and the retime's bursts at the reference rate. The loop bench prints the
analog part (current of Vdd) as analog_power_mw and the logic's part (current of Vlogic) as
logic_estimate_mw. Ground is the deck's node 0 in both, so coupling through a shared ground bond or the
substrate is not in the deck.

With the network in place the lock runs gave a reference spur of -59.5 dBc at slow and -51.1 dBc at fast
(`python3 -m clockgen.hand --corner X clockgen.benches.loop`, schematic).
