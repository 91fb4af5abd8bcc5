# Fine code fell to zero one reference edge after start

The first transistor loop run started at the preset code (the first reference period measured
1.6648 ns against 1.6667 ns), and one reference edge later the fine code in the deck dropped to 0 and
stayed there, although no valid sample had been taken yet. The same logic in Icarus alone, with the same
stimulus, kept its code.

We first suspected the bridges into the logic. They had in_low at 0.4 vdd and in_high at 0.6 vdd, and
an adc_bridge gives an unknown state between the two, so every analog edge reached Icarus as 0 to x to 1,
which Verilog takes as two posedges. The bridges now have one threshold at vdd/2, but the code still fell.

Displays inside the co-simulated wrapper then showed that Icarus held fcode at its preset while the
deck's fcode nodes went to 0 at the edge where only the dith output changed. The wrapper had six output
ports, and the d_cosim bridge to Icarus lost the other ports' values when one port alone changed. All
outputs now leave in one 30-bit vector, and N, which only a register write changes, is tied in the deck.
A 65 ns run then held its period to within 1 ps over three reference cycles.
