# TDC, first cut

The TDC turns the time from a rising FREF_B edge to the rising CKR edge into a thermometer reading Q[127:0]. The reference enters through a receiver inverter that squares the 100 ps pad edge. A dither stage follows, and it is an inverter with a second pull-up and pull-down pair that is enabled while dith is low. With dith = 1 the pair is off and the rising FREF_B edge comes about one tap later. Two buffer stages then drive FREF_B, which leaves the block for ctrl and the retime flop and starts the delay line.

The line has 128 inverter taps (0.8/1.6 um) plus tap 128, which only exists so that the last flop sees a normal tap. A spare inverter and one input-sized gate load tap 128 like every other tap. Each tap carries the next inverter, two flop inputs and about 4 um of wire, and that fixed load is what sets the 22 ps tap at fast.

Flop i is a StrongARM latch of 10 transistors. It compares tap i with tap i+1 on the rising edge of CKR. Even taps fall and odd taps rise behind the edge, so the two inputs are swapped on every other flop, and q(i) = 1 once the edge has passed tap i. For example, a CKR edge 1.4 ns after FREF_B at typical gives 51 ones followed by zeros.

Q is the latch node itself and is valid only while CKR is high. That is enough, because the logic registers Q on the falling edge of FREF_B, and CKR falls up to one and a half CKV periods after it. The first cut had a NAND set-reset latch behind each StrongARM to hold Q through the low phase of CKR. We removed it (1,024 transistors, a quarter of the loop deck) to bring the loop runs within the CI budget. While CKR stays high, the rising edge keeps running down the line and swaps the inputs of the flops behind the sample point, and the falling edge does the same later. The low latch node of such a flop then floats. At typical the two flops that the edge passes during their decision settle at 0.3 V and the others within 0.1 V of ground, and they keep these levels until CKR falls. The q wire to the logic is matched by a dummy wire of 3 fF on the other latch node.

## Ports

| Port | Direction | Function |
|---|---|---|
| fref | in | Reference from the 50 ohm pad |
| dith | in | Dither bit from ctrl, adds about one tap to FREF_B while high |
| ckr | in | Sampling clock from the retime buffer, samples on its rising edge and precharges while low |
| q0 to q127 | out | Thermometer reading, valid while CKR is high |
| fref_b | out | Buffered reference for ctrl, the retime D input and the line |
| vdd, vss | supply | |

## Results

Schematic with estimated wire loads, from the tdc testbench (`signoff sim signoff/clockgen.toml tdc --corner ...`), with the flops without set-reset latches. Each Q is read against half the supply, as the logic reads it, and ones_held is the reading while CKR is still high and the falling edge has run through the first taps.

| Figure | typ | slow | fast |
|---|---|---|---|
| span_ns (tap 0 to tap 127) | 4.053 | 5.741 | 2.913 |
| tap_ps | 31.9 | 45.2 | 22.9 |
| dither_ps | 30.8 | 42.0 | 21.7 |
| receiver_ps (FREF to FREF_B) | 166 | 224 | 126 |
| offset_taps | 5.8 | 4.4 | 5.0 |
| transitions | 1 | 1 | 1 |
| ones_count and ones_held | 51 and 51 | 37 and 37 | 67 and 67 |

The specification requires span_ns of at least 2.5 ns at every corner. The flops sample about 4 to 6 taps behind the CKR crossing at mid-supply, which is a constant offset of the reading and cancels in the phase difference.

| Quantity | Value |
|---|---|
| CKR load, flops and the 40 fF wire estimate | 327 fF (typ, rising edge, first cut; the flops' clock inputs did not change) |
| Transistors | 1683 |
| Supply current, one 20 ns reference cycle with CKR high for 10 ns | 129 uA average (typ, first cut with the set-reset latches, not run again) |

The retime buffer must be sized for the 327 fF on CKR. The CKR wire is a lumped estimate, so clock skew along the bank is not simulated yet.

## Simulation notes

The testbench feeds the tdc from a node named `vdd_tdc`, because ngspice replaces a node named like a parameter on an instance line this long.
