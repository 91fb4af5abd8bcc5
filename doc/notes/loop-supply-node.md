# Supply node name on long instance lines

The TDC and the fine stage are instantiated with 134 and about 260 nodes on one line. ngspice 45 can
replace a node named like a parameter (vdd) by the parameter's value when it stands beyond about the
hundredth node of such a line, once the deck defines a second parameter, and sign-off always does. The
block then floats.

The wiring subcircuits (dco.sp, clockgen.sp) name their supply ports vpwr and vgnd, and the loop decks
feed the PLL from a node named vdd_pll. Leaf blocks keep vdd and vss as port names, because a .subckt
line is not affected.
