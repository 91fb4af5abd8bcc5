# Varactor units: rfmode and the size of a unit

With the units on the RF form of sg13_lv_nmos (rfmode=1), the open-ring transient stopped at typical with "Timestep too small" at vb, while the B side switched with its dummy units held on. The same deck ran once the units used the plain device, so the varactor and dummy units are plain sg13_lv_nmos with the gate on dcv and source and drain on va (or vb).

The plain model switches less capacitance than the first estimate assumed. A unit of 0.3 by 0.15 um changes about 1.1 fF per um of width between dcv low and high (C-V sweep at typical, fast and slow), so 128 units moved the period by only about 17 ps at typical. The unit was lengthened to 0.45 um, which puts the varactor segment near half of the fine range.
