# TDC

The TDC turns the time from a rising FREF_B edge to the rising CKR edge into a thermometer reading Q[179:0]. The reference enters through a receiver inverter that squares the 100 ps pad edge. A dither stage follows, and it is an inverter with a second pull-up and pull-down pair that is enabled while dith is low. With dith = 1 the pair is off and the rising FREF_B edge comes about one tap later. Two buffer stages then drive FREF_B, which leaves the block for ctrl and the retime flop and starts the delay line.

The line has 180 inverter taps (0.8/1.6 um) plus tap 180, which only exists so that the last flop sees a normal tap. A spare inverter and one input-sized gate load tap 180 like every other tap. CKR comes on a falling CKV edge 0.5 to 1.5 CKV periods after the sampling edge (see "Retime"), so at 400 MHz the reading runs up to 3.75 ns plus the CKV-to-CKR delay (220 ps at fast) less the balance point (65 ps at fast), about 3.9 ns. 180 taps of 23.1 ps span 4.14 ns at fast, which leaves about 10 taps to spare after the flops' own offset of 6 taps. Each tap carries the next inverter, two flop inputs and about 4 um of wire, and that fixed load is what sets the 22 ps tap at fast.

Flop i is a StrongARM latch of 10 transistors. It compares tap i with tap i+1 on the rising edge of CKR. Even taps fall and odd taps rise behind the edge, so the two inputs are swapped on every other flop, and q(i) = 1 once the edge has passed tap i. For example, a CKR edge 1.46 ns after FREF_B at typical gives 52 ones followed by zeros.

Q is the latch node itself and is valid only while CKR is high. That is enough, because the logic registers Q on the falling edge of FREF_B, and CKR falls up to one and a half CKV periods after it. The first cut had a NAND set-reset latch behind each StrongARM to hold Q through the low phase of CKR. We removed it (1,024 transistors, a quarter of the loop deck) to bring the loop runs within the CI budget. While CKR stays high, the rising edge keeps running down the line and swaps the inputs of the flops behind the sample point, and the falling edge does the same later. The low latch node of such a flop then floats. At typical the two flops that the edge passes during their decision settle at 0.3 V and the others within 0.1 V of ground, and they keep these levels until CKR falls. The q wire to the logic is matched by a dummy wire of 3 fF on the other latch node.

## Ports

| Port | Direction | Function |
|---|---|---|
| fref | in | Reference from the 50 ohm pad |
| dith | in | Dither bit from ctrl, adds about one tap to FREF_B while high |
| ckr | in | Sampling clock from the retime buffer, samples on its rising edge and precharges while low |
| q0 to q179 | out | Thermometer reading, valid while CKR is high |
| fref_b | out | Buffered reference for ctrl, the retime D input and the line |
| vdd, vss | supply | |

## Results

Schematic with estimated wire loads, from the tdc testbench (`signoff sim signoff/clockgen.toml tdc --corner ...`), 180 taps. Each Q is read against half the supply, as the logic reads it, and ones_held is the reading while CKR is still high and the falling edge has run through the first taps. span_ns is tap 0 to tap 179 (179 tap delays).

| Figure | typ | slow | fast |
|---|---|---|---|
| span_ns | 5.742 | 8.120 | 4.138 |
| tap_ps | 32.1 | 45.4 | 23.1 |
| dither_ps | 30.8 | 42.0 | 21.7 |
| receiver_ps (FREF to FREF_B) | 166 | 224 | 126 |
| offset_taps | 5.9 | 5.4 | 6.3 |
| transitions | 1 | 1 | 1 |
| ones_count and ones_held | 52 and 53 | 39 and 39 | 69 and 69 |
| CPU of the bench (s) | 98 | 94 | 105 |

The specification requires span_ns of at least 2.5 ns at every corner. At slow the longest reading at 400 MHz, 1.5 periods plus the CKV-to-CKR delay (411 ps) less the balance point (121 ps), is about 4.04 ns or 89 taps, well inside the line. At typical one flop behind the sample point changed while CKR was still high (ones_held 53 against 52). It is one of the floating latch nodes described above, and the logic registers Q on the falling FREF_B edge, before the falling edge in the line reaches it, but the bench's reading at 8.5 ns does not show that.

The flops load the taps more while CKR is high than while they precharge. In the retime sweep (see "Retime", schematic) the last reference edge of the walk, which runs with CKR low, gave 32.0 ps a tap at typ over taps 39 to 117, 44.6 ps at slow over taps 27 to 84 and 24.5 ps at fast over taps 51 to 153. The first edge, which passes the same taps with CKR high, gave 33.4, 46.3 and 25.0 ps. A tap delay that scales readings must therefore come from an edge that runs with CKR low, as every reading's edge does.

| Quantity | Value |
|---|---|
| CKR wire estimate | 54 fF (540 um along 180 flops at a 3 um pitch) |
| Transistors | 2,180 (364 in the line, 1,800 in the flop bank, 16 in the receiver, dither and buffer) |

The CKR wire is a lumped estimate, so clock skew along the bank is not simulated yet.

## Simulation notes

The testbench feeds the tdc from a node named `vdd_tdc`, because ngspice replaces a node named like a parameter on an instance line this long.
