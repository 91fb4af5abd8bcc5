# Ring period depends on the step control

The period of the ring in a loop deck moves with the integration settings by much more than a fine step.
The code run at K = 2, typical, gave these mean CKV periods:

| Deck and options | F = 218 | F = 220 |
|---|---|---|
| loop deck, 33 ps step limit, trtol = 1 (XSPICE sets it) | 1667.5 ps | 1671.1 ps |
| loop deck, 33 ps step limit, trtol = 3 | 1675.8 ps | 1679.3 ps |
| loop deck, 33 ps step limit, trtol = 7 | 1676.2 ps | 1680.2 ps |
| isolated ring, 20 ps step limit, trtol = 7, at F = 219 | 1663.7 ps | |

With any XSPICE device in the circuit ngspice lowers trtol to 1 for the whole circuit. `set xtrtol=7`
keeps the default, which the ring and DCO decks use, and it cut the code run from 442 s to 312 s of CPU
(1,277 accepted points instead of 1,683). The dco bench found the same sensitivity to the step limit
(see "DCO bench runs past its CPU budget"), and keeps 20 ps.

So the absolute period in a loop deck carries an integration error of up to about 0.7 %. The loop does
not care about it as long as every code it uses is measured with its own options, so the code runs, the
transistor run and the ring runs that give the first estimate all use the 33 ps limit, reltol = 3e-3 and
trtol = 7. The DCO range and step figures come from the dco bench at 20 ps.
