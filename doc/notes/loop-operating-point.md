# Loop decks spent two minutes on the operating point

The transistor loop deck needed 100 s and 3,036 iterations for its operating point, more than a tenth of
the whole run. Direct Newton failed, then dynamic and true gmin stepping each failed, and only source
stepping converged. The 128 set-reset latches of the TDC sit half-way at the operating point, with both
set and reset inputs precharged high, and gmin stepping does not pull them off that ridge.

With `.option gminsteps=0` ngspice goes straight to source stepping, which converged in 436 iterations and
21 s. Both loop runs use it. Nodesets on the latch outputs made it slower, not faster.
