# Open-ring launch pulses in the DCO bench

The first bench launched the falling edge 0.3 ns after the rising one. At typical the 0.3 ns pulse at p0 shrank in the two mux levels, va reached only half the supply and fine_out never switched, so the measure picked up an edge from the next slot and the bench stopped on its delay check. A fixed 0.6 ns pulse then failed at slow from K = 9 upward, because every AND gate rises and falls at slightly different speeds (about 40 ps apart at slow), and the line shrank the pulse until the mux swallowed it. Each slot now launches pulses as long as half its own period, which is what the closed ring carries, and never shorter than 0.6 ns.

The first slot of every transient also read about 16 ps long (a step of -15.9 ps from the first to the second fine code at typical) because the ring starts from a static state. Each run now leads with a copy of its first code and drops that slot. A new coarse code also waits one full delay before its launch, because raising en sends a wave down the newly enabled gates.
