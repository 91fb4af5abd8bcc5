# TDC

The TDC turns the time from a rising FREF_B edge to the rising CKR edge into a thermometer reading Q[179:0]. The reference enters through a receiver inverter that squares the 100 ps pad edge. A dither stage follows, and it is an inverter with a second pull-up and pull-down pair that is enabled while dith is low. With dith = 1 the pair is off and the rising FREF_B edge comes about one tap later. Two buffer stages then drive FREF_B, which leaves the block for ctrl and the retime flop and starts the delay line.

The line has 180 inverter taps (0.8/1.6 um) plus tap 180, which only exists as the load of tap 179. A spare inverter and one latch input load tap 180 like every other tap. Each tap carries the next inverter, one latch input (0.4/0.2 um) and about 4 um of wire, and that fixed load sets the 23 ps tap at fast. CKR comes on a falling CKV edge 0.5 to 1.5 CKV periods after the sampling edge (see "Retime"), so at 400 MHz the reading runs up to 3.75 ns plus the CKV-to-CKR delay (220 ps at fast) less the balance point (65 ps at fast), about 3.9 ns or 169 taps of 23.1 ps. The latches sample within a tap of the CKR crossing, so the 180 taps leave about 10 taps to spare at fast.

## Sample bank

Latch i is a clocked inverter on tap i. It follows its tap while CKR is low and stores the tap's state on its output node from the rising CKR edge for as long as CKR stays high. Even taps fall and odd taps rise behind a rising FREF_B edge, so the latch of an even tap (tdc_latch, 4 transistors) drives q(i) directly, and the latch of an odd tap (tdc_latch_buffered, 6 transistors) drives q(i) through an output inverter. In both cases q(i) is high once the edge has passed tap i. Both latches have the same input pair, so even and odd taps see the same load. For example, a CKR edge 1.35 ns after FREF_B at typical gives 42 ones followed by zeros.

The clock devices sit next to the output node and the input pair next to the rails, so a tap that keeps switching during the hold only moves the inner nodes of the stack. While CKR is high the rising edge runs on down the line and the falling edge follows later, and neither reaches q. The latch of an even tap samples when its pmos clock device turns off and the latch of an odd tap when its nmos clock device turns off. Three inverters in the block make the two clocks from CKR. ckn comes from one inverter and ckp from two larger ones, sized so that both cross mid-supply together. In a characterization deck of 38 latches (see "TDC sample bank cost") the even and odd taps sampled within 1.4 ps of each other at typical, 1.2 ps at fast and 10.8 ps (a quarter of a tap) at slow.

The architecture describes a sense-amplifier bank that compares each tap with its neighbour. We left it because its 1,980 transistors were most of the TDC, and the loop's transistor runs must fit the CI budget (design review, finding 15). The clocked inverter gives up three things:
- It has no regeneration. A latch whose tap crosses inside its aperture keeps an intermediate level, which the logic's input flop resolves. In the characterization deck the aperture (20 to 80 % of the output) was about 60 ps at typical for the even latches, which charge the q wire themselves, and about 10 ps for the odd ones. One bit at the transition can therefore be uncertain. Every reading of the testbench and of the retime sweep had one transition.
- Each latch reads its own tap against its own threshold instead of against the neighbouring tap. The difference between the rising and the falling tap delay (30.6 and 33.2 ps at typical in the characterization deck) then enters the spacing of even and odd readings, about 0.04 tap.
- Q is held on a floating node. In a hand run of the tdc testbench at slow (125 C), no q moved by more than 3.1 mV from 3 ns to 9.5 ns after FREF_B, which is 7.6 ns of hold after the CKR edge. The loop holds for up to about 9 ns (CKR half a 600 MHz period after FREF_B rises, FREF_B falling 10 ns after it), so the last 1.4 ns are an extrapolation.

Q is valid about 180 ps after the CKR crossing at slow and stays valid for as long as CKR is high. The logic registers Q on the falling edge of FREF_B, and CKR falls up to one and a half CKV periods after it.

## Ports

| Port | Direction | Function |
|---|---|---|
| fref | in | Reference from the 50 ohm pad |
| dith | in | Dither bit from ctrl, adds about one tap to FREF_B while high |
| ckr | in | Sampling clock from the retime buffer. The latches follow the line while it is low and hold Q from its rising edge while it is high |
| q0 to q179 | out | Thermometer reading, valid from about 0.2 ns after the rising CKR edge while CKR is high |
| fref_b | out | Buffered reference for ctrl, the retime D input and the line |
| vdd, vss | supply | |

## Results

Schematic with estimated wire loads, from the tdc testbench (`signoff sim signoff/clockgen.toml tdc --corner ...`), 180 taps. Each Q is read against half the supply, as the logic reads it, and ones_held is the reading at 8.5 ns, while CKR is still high and the falling edge has run through the first taps. span_ns is tap 0 to tap 179 (179 tap delays).

| Figure | typ | slow | fast |
|---|---|---|---|
| span_ns | 5.691 | 8.017 | 4.130 |
| tap_ps | 31.8 | 44.8 | 23.1 |
| dither_ps | 30.8 | 42.0 | 21.7 |
| receiver_ps (FREF to FREF_B) | 166 | 224 | 126 |
| offset_taps | -0.9 | -0.5 | -0.2 |
| transitions | 1 | 1 | 1 |
| ones_count and ones_held | 42 and 42 | 30 and 30 | 59 and 59 |
| ngspice analysis time of the bench (s) | 44.0 | 40.8 | 45.0 |

The specification requires span_ns of at least 2.5 ns at every corner. At slow the longest reading at 400 MHz, 1.5 periods plus the CKV-to-CKR delay (411 ps) less the balance point (121 ps), is about 4.04 ns or 90 taps, well inside the line.

The retime and TDC sweep (`make sweep CORNER=typ`, schematic, with the retime's own CKR buffer) read 42 taps before the wrap and 118 after it at typ, with departure_taps = 0.26 and count_errors = 0. The tap over the readings was 32.77 ps on the last edge, which runs with CKR low, and 32.79 ps on the first edge, which runs on with CKR high. The clocked inverter loads its tap the same way in both phases, so the two agree, where the sense-amplifier bank gave 32.0 and 33.4 ps. The other corners of the sweep are in "TDC sample bank cost".

| Quantity | Value |
|---|---|
| ckp and ckn wire estimate | 54 fF each (540 um along 180 latches at a 3 um pitch) |
| CKR load | the gates of the two clock inverters (about 23 um) and 10 um of wire |
| Transistors | 1,286 (364 in the line, 900 in the latches, 6 in the clock inverters, 14 in the receiver, dither and buffer, 2 dummy gates on tap 180) |

The ckp and ckn wires are lumped estimates, so clock skew along the bank is not simulated yet.

## Simulation notes

The testbench feeds the tdc from a node named `vdd_tdc`, because ngspice replaces a node named like a parameter on an instance line this long.
