# Open-ring launch pulses in the DCO bench

The first bench launched the falling edge 0.3 ns after the rising one. At typical the 0.3 ns pulse at p0 shrank in the two mux levels, va reached only half the supply and fine_out never switched, so the measure picked up an edge from the next slot and the bench stopped on its delay check. A fixed 0.6 ns pulse then failed at slow from K = 9 upward, because every AND gate rises and falls at slightly different speeds (about 40 ps apart at slow), and the line shrank the pulse until the mux swallowed it.

The bench now sends edges through the line one after another, several at a time, so the pulse length is set per run. The base pulse is 0.3 of the shortest ring period, and the low and high pulses are each lengthened by the largest difference between the rise and fall delays in the run, so that the pulse leaving fine_out is never shorter than the base. A base of 0.2 is too short: the 0.21 ns high pulse of the first fine slot at typical (K = 4) never reached fout.

With several edges in flight, a measure that starts looking at its own launch can pick up an earlier edge. The fin to va delay once read -0.1 ns that way at K = 7. Every target of a pipelined run therefore starts looking shortly before its expected crossing, and the bench stops when a delay lies more than 0.8 of a base pulse from the estimate.

A new coarse code first changed after the falling fin edge, while the enabled taps were high and the others low. A mux that switched groups then passed a glitch to va, which fout turned into an edge, so K = 4 read 280 ps short and the edge at K = 14 came out 1.1 ns late. Each slot now launches its falling fin edge first and its rising edge second, so every tap is low when the next code is set and a mux only ever switches between low taps. The enables move first and the select lines 0.15 ns later. With 0.25 ns between the select lines moving and the next edge reaching its A tap, the first edge of every odd K still read about one AND delay short, as if the predecode had not yet moved the mux off the tap below. The bench now allows 0.5 ns.

The ring also keeps a memory of its static start. The first slot of a run reads about 13 ps slow and the second about 0.7 ps slow (at typical), which gave a step of 0.27 ps instead of 1.0 ps from F = 0 to 1. Each run therefore leads with two copies of its first code and drops them. The coarse run does the same after each change of fine code, because that change moves up to 128 lines at once and is given 1 ns to settle.
