# DCO coarse step changed with the coarse code

The first path-select muxes were transmission-gate trees, four levels of 2:1 behind one buffer per tap. At typical the coarse step came out at 316 ps from K = 0 to 1 and 389 ps from K = 1 to 2, with the AND gates driving the taps directly. A tap whose first-level gate is on drags part of the tree behind it, and which gates are on follows sel, so the load on every AND gate, and with it the coarse step, depended on K. Buffering each tap evened the loads but left the tree slow (about 240 ps per edge).

We replaced both trees with two levels of clocked inverters (four groups of four, then four to one) enabled by a predecode of sel[1:0] and sel[3:2]. Every tap now drives exactly one clocked-inverter input in each mux whatever K is, and P0 and P16 carry dummy inputs for the mux they do not feed. The coarse step at typical became 191 and 200 ps for the first two codes.
