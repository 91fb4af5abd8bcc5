# Retime sweep took the tap delay from the wrong edge

With the FREF high time corrected, the sweep deck (`benches/retime_tdc.sp`) read 47 taps before the wrap and 125 after it at typ, and 59 and 161 at fast (`python3 -m clockgen.deck benches/retime_tdc.sp --corner typ|fast`, schematic). FREF_B to CKR grew by 2499 ps at the wrap at both corners, so the line ran 32.0 ps a tap at typ and 24.5 ps at fast over those taps. The deck's tap came from the first reference edge and was 33.5 ps at typ and 25.1 ps at fast. TV was then 2 to 4 % short, and departure_taps came out at 3.3 taps at typ and 2.2 at fast.

The first edge is sampled after about 50 taps and keeps running down the line while CKR is high. The flops behind the sample point are then latched, and their inputs load the taps more than while they precharge. Every reading is made by an edge that reaches its sample point while CKR is low, so the first edge is the wrong one to time.

The deck now times the taps on the last reference edge, which comes after the wrap. A reading includes the flops' own offset, so the edge is still two to three taps short of the highest reading when CKR rises (tap 161 was crossed 61 ps after CKR at fast). The deck therefore times the span of the readings moved back by eight taps, which the edge passes with CKR low, and fails if it gets there after CKR. The previous falling edge is still in the line then, so each tap is timed in the direction of the rising edge. The first edge's tap is still printed (first_edge_tap_ps). With this the departure is 0.16 tap at typ, 0.99 at slow and 0.03 at fast (see "Retime").
