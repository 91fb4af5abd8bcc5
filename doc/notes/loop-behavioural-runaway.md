# Settling run took all the memory of the machine

The first settling run grew to 24 GB and was killed after eleven minutes. The behavioural DCO in Icarus
toggled ckv after `#(half_period[fcode])`, and before the logic's reset both run and fcode were unknown.
An unknown index reads 0.0 from the real array, and `if (!run)` on an unknown run falls through, so the
ring toggled with zero delay forever at time zero while d_cosim queued every event.

The model now waits until run is exactly 1 and takes the mid-range half period while fcode is unknown.
Every ngspice run of the benches is also capped at 6 GB of address space, so a runaway fails that run
instead of the machine.
