# Transistor run started off the reference frequency

The first complete transistor runs started 7 to 12 fine codes away from the reference frequency: the
phase at CLK_OUT ran away by 143 ps a cycle at typical and 67 ps a cycle at fast, and the lock error over
the window was 327 ps and 200 ps. A frequency error at start is removed only by the integral path, whose
zero lies near Kp/Ki = 66 cycles, so the eight-cycle window saw the whole pull-in.

Two secant steps on closed-ring periods brought the preset within about two codes, but the typical run
still gave 128.9 ps. Two things kept it off. The preset was a whole code, so up to half a code of
frequency error was left by construction. And the isolated ring deck did not run at the loop deck's
frequency: at K = 2, typical, the ring gave 1663.7 ps at F = 219, while the loop deck at its own options
gave 1667.5 ps at F = 218 and 1671.1 ps at F = 220. Most of that offset is numerical (see "Ring period
depends on the step control"), the rest is the loads on CKV and on the control lines.

The bench now measures the code on the loop deck itself. A code run of the whole transistor deck holds
the FINE register at two codes two apart, one from reference edge 0 and the next from edge 1, while the
loop is still open, and takes the mean CKV period at each. The code for N x FREF follows by straight
interpolation, fraction included, together with the local fine step for the gain normalization and the
TDC tap for TV. FINE now carries 12 fractional bits into the filter, and the modulator runs whenever the
ring does, so the fraction is dithered from the first cycle. A second code run, centred on the answer,
follows only if the answer lies more than a code outside the first bracket. The ring runs that pick the
coarse code and the first estimate use the loop's step limit and tolerance, so the estimate now lands
within a code of the loop deck's answer (F = 212 against 212.61 at typical).

The typical transistor run then gave a lock error of 26.6 ps.
