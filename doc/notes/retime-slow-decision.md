# Retime decisions stretched by a slewing input

With the first stage sampling on the rising ckv edge, the bisection for the balance point at 400 MHz found ckr 336 ps late at an offset 10 as from it, and the sense amplifier's outputs sat at 0.79 and 0.58 V for 600 ps before deciding (typ, `benches/retime.sp`). fref_b was still rising when the tail turned on, so fb then fell and turned the right input device off. That side of the pair had no path to ground left, so it could not regenerate, and the decision crept along until the left side won. This is also why the first cut's decision took 755 ps near its balance point.

We added a bypass device (1 um, gate ckd) beside each input device. Both sides now keep a path while the tail is on, and the decision at 10 as from the balance point takes about 250 ps at typical.
