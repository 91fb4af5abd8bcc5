# TDC taps too slow with minimum inverters

With 0.3/0.6 um taps, each loaded by two 0.4 um flop inputs and 0.4 fF of wire, the taps measured 28.5 ps at fast and 58 ps at slow on a 16-tap line. The fixed flop and wire load was about as large as the next inverter, so the tap was far from the 21.5 ps aimed at for fast and the TDC step at slow was coarse.

We widened the taps to 0.8/1.6 um and cut the flop input pair to 0.3 um. The full line now gives 22.9 ps at fast and 44.9 ps at slow, a slow-to-fast ratio of 1.96.
