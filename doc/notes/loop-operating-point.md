# Loop decks spent two minutes on the operating point

The transistor loop deck needed 100 s and 3,036 iterations for its operating point, more than a tenth of
the whole run. Direct Newton failed, then dynamic and true gmin stepping each failed, and only source
stepping converged. The 128 set-reset latches of the TDC sit half-way at the operating point, with both
set and reset inputs precharged high, and gmin stepping does not pull them off that ridge.

With `.option gminsteps=0` ngspice goes straight to source stepping, which converged in 436 iterations and
21 s. Both loop runs use it. Nodesets on the latch outputs made it slower, not faster.

## After the TDC lost its set-reset latches

With the latches gone and KLU in every deck, source stepping failed on a PSP noise node, and ngspice fell
back to a transient operating point of about 57 s. On the 180-tap deck with the new retime, output buffer
and supply network that fallback never converged ("Transient op failed, timestep too small", the code run
of `signoff sim signoff/clockgen.toml loop --corner typ`). Dynamic gmin stepping, with `gminsteps=0`
taken out again, converged in 828 iterations and 24 s on the same deck, so the loop decks use the default
order again (a hand run of the code run's deck with `op` in place of `tran`).
