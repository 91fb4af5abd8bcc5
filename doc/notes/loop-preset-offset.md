# Transistor run drifted away from lock at its start

The first complete transistor runs started 7 to 12 fine codes away from the reference frequency: the
phase at CLK_OUT ran away by 143 ps a cycle at typical and 67 ps a cycle at fast, and the lock error over
the window was 327 ps and 200 ps. The loop turned the error round after about six cycles, but a frequency
error at start is removed only by the integral path, whose zero lies near Kp/Ki = 66 cycles, so the
window saw the whole pull-in.

We first matched the conditions of the ring runs that pick the preset to the loop run: the loop deck now
drives the control lines through 2 kohm as the ring decks do, and the preset ring runs use the loop's
reltol. That moved the preset by two codes at fast and none at typical. The real cause was the curved
fine characteristic. The preset code was trimmed with the mean step between F = 21 and F = 234
(1.05 ps at typical), while the local step near the preset, F = 206 to 234, was 1.84 ps, so the trim
overshot by nine codes. The bench now takes two secant steps on ring periods toward the target and uses
the last secant as the local fine step for the gain normalization and for the behavioural table of the
settling run.
