# TDC, first cut

The TDC turns the time from a rising FREF_B edge to the rising CKR edge into a thermometer reading Q[127:0]. The reference enters through a receiver inverter that squares the 100 ps pad edge. A dither stage follows, and it is an inverter with a second pull-up and pull-down pair that is enabled while dith is low. With dith = 1 the pair is off and the rising FREF_B edge comes about one tap later. Two buffer stages then drive FREF_B, which leaves the block for ctrl and the retime flop and starts the delay line.

The line has 128 inverter taps (0.8/1.6 um) plus tap 128, which only exists so that the last flop sees a normal tap. A spare inverter and one input-sized gate load tap 128 like every other tap. Each tap carries the next inverter, two flop inputs and about 4 um of wire, and that fixed load is what sets the 22 ps tap at fast.

Flop i is a StrongARM latch followed by a NAND set-reset latch (19 transistors). It compares tap i with tap i+1 on the rising edge of CKR. Even taps fall and odd taps rise behind the edge, so the two inputs are swapped on every other flop, and q(i) = 1 once the edge has passed tap i. For example, a CKR edge 1.2 ns after FREF_B at typical gives about 42 ones followed by zeros. The set-reset latch holds Q through the low phase of CKR until the next rising edge.

## Ports

| Port | Direction | Function |
|---|---|---|
| fref | in | Reference from the 50 ohm pad |
| dith | in | Dither bit from ctrl, adds about one tap to FREF_B while high |
| ckr | in | Sampling clock from the retime buffer, rising edge |
| q0 to q127 | out | Thermometer reading, held until the next rising CKR |
| fref_b | out | Buffered reference for ctrl, the retime D input and the line |
| vdd, vss | supply | |

## Results

Schematic with estimated wire loads, from the tdc testbench (`benches/tdc.sp`).

| Figure | typ | slow | fast |
|---|---|---|---|
| span_ns (tap 0 to tap 127) | 4.052 | 5.708 | 2.913 |
| tap_ps | 31.9 | 44.9 | 22.9 |
| dither_ps | 30.8 | 42.0 | 21.7 |
| receiver_ps (FREF to FREF_B) | 166 | 224 | 126 |
| offset_taps | 3.8 | 4.2 | 5.0 |
| transitions | 1.00 | 1.00 | 1.00 |

The specification requires span_ns of at least 2.5 ns at every corner. The flops sample about 4 taps behind the CKR crossing at mid-supply, which is a constant offset of the reading and cancels in the phase difference.

| Quantity | Value |
|---|---|
| CKR load, flops and the 40 fF wire estimate | 327 fF (typ, rising edge) |
| Transistors | 2707 |
| Supply current, one 20 ns reference cycle with CKR high for 10 ns | 129 uA average (typ) |

The retime buffer must be sized for the 327 fF on CKR. The CKR wire is a lumped estimate, so clock skew along the bank is not simulated yet.

## Simulation notes

At the DC operating point the 128 set-reset latches sit at their metastable point, because both inputs are high, and draw about 1 mA until the first CKR edge. This only happens in the simulator. A deck that measures supply current must give CKR one pulse first.

The testbench feeds the tdc from a node named `vdd_tdc`, because ngspice replaces a node named like a parameter on an instance line this long.
