# Transistor run drifted away from lock at its start

The first complete transistor runs at the three corners started 7 to 11 fine codes away from the
reference frequency: the phase at CLK_OUT ran away by 143 ps a cycle at typical and 67 ps a cycle at
fast, and the lock error over the window was 327 ps and 200 ps. The loop turned the error round after
about six cycles, but a frequency error at start is removed only by the integral path, whose zero lies
near Kp/Ki = 66 cycles, so the window saw the whole pull-in.

The preset code came from closed-ring periods that were simulated under other conditions than the loop
run. The ring decks drive every control line through 2 kohm, as a logic cell would, while the loop deck
drove them straight from the bridges, so the varactor gates could not follow va in the ring decks and
loaded it less. The ring decks also ran at the default reltol while the loop ran at 3e-3. Both now
match: the loop deck drives the control lines through 2 kohm, and the preset ring runs use the loop's
tolerance.

The settling run had the same problem in another form. Its behavioural DCO used a straight line through
the ring periods at F = 21 and 234, which missed the curved fine characteristic by 8 ps at the preset
code at slow, so the phase never settled after the step. The table is now anchored on the ring period
measured next to the preset code, with the measured slope.
