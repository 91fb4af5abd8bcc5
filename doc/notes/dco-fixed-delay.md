# DCO shortest period too long

The first cut ran at 2.0 ns at K = 0 and F = 0 at typical, against the 1.515 ns budget at slow. The A side was a transmission-gate tree feeding one inverter that drove va, and va carries 128 varactor units and 128 interpolator inputs. Its rise time was 640 ps and the driver alone took 380 ps per edge. The varactor units were also wide (1 um), so their junctions added about 90 fF to va even when switched off.

The fix has three parts: the two-level clocked-inverter mux, a 5/10 um driver on va and vb, and narrow, long varactor units (0.3 by 0.45 um) whose junctions are a third of the first ones. The ring NAND went to 1.5 um at minimum length because p0 also carries both muxes and the CKV buffer. The shortest period is now 1.042 ns at typical and 1.506 ns at slow.
