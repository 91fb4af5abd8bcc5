# TDC dither delay short of one tap

The first dither stage added 19.7 ps at typical against a 31.9 ps tap. The switched pair was as strong as the main inverter and its load was only the 1.0/0.5 um buffer gate, so turning it off added only half the delay of a light stage.

We raised the buffer gate to 2.0/1.0 um and the switched series pair to 0.8/0.4 um. The dither is now 30.8 ps at typical, 21.7 ps at fast and 42.0 ps at slow, within 7 % of the tap at every corner.
