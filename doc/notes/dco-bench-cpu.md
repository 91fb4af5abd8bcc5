# DCO bench runs past its CPU budget

The dco bench must finish within 10 minutes of CPU at every corner, and sign-off stops it after 15 minutes. The first bench needed an estimated 40 minutes at typical. It measured one code at a time, each with pulses as long as half the period, so a fine code took about 2 ns of simulated time, and the open ring had about 1,870 transistors (1,536 of them in dco_fine).

Here the cost of a run is close to the transistor count times the simulated time. The 20 ps step limit sets about 62 accepted points per ns whatever the tolerances, and each point takes about 3.9 Newton iterations of 8 us per transistor. With 984 transistors that is about 1.9 s of CPU per ns. A 30 ps limit moved every delay by about 5 ps and the fine steps by up to 0.2 ps, and a 40 ps limit with trtol = 1 cost more and was worse, so the limit stays at 20 ps (MAX_STEP in the bench). A looser reltol or vntol saved under 5 % of the iterations.

We changed both factors:

- dco_fine went from 1,536 to 650 transistors. The legs lost their local inverter and their clocked inverters (four devices a leg instead of ten), and the 128 dummy units became one device of 130 fingers.
- The open ring now carries several edges at once. A code only has to hold while its edges cross the part of the ring that it acts on, so each slot is a falling and a rising launch a few hundred ps apart, and the next code is set while its first edge is still upstream (see "Open-ring launch pulses in the DCO bench").
- The three coarse sweeps run in one transient after a single pilot run of four codes, and the fine sweep takes its delay estimates from the coarse run, so it needs no pilot of its own.

The bench prints cpu_s. The figures it gave are in the DCO design note.

The bench was still far over budget at slow and fast (936 s and 1,334 s), and under the load of a whole
CI run the fine run at fast took over 28 minutes of CPU. `rusage all` on a 4 ns piece of that run showed
why: the default sparse solver spent 35.5 s of the 53.5 s in factoring the matrix, because va, vb and
fine_out each reach 128 legs or units. With `.option klu` (now in the [spice] options of
signoff/clockgen.toml, so every deck gets it) the same piece took 13.3 s with the same 294 points and
1,625 iterations, and the whole bench at fast took 774 s with the same figures to the last digit.
