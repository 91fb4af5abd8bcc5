# Settling run ended before its last clock edge

The settling run stopped 1 ns after the last reference edge. The last CLK_OUT edge then came before the
last FREF edge crossed mid-supply (365.43 ns against 366.06 ns at typical), so the phase error at that
edge could not be taken and the bench printed settle_cycles = nan. This, and not the loop, is why the
typical settling figure was missing before. The run now stops 1.5 ns after the last reference edge, as the
transistor run does, and at typical the loop settles within the 10 % band 8.8 cycles after the 1 ns step.
