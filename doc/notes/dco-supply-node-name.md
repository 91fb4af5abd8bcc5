# DCO supply nodes on long instance lines

The instance of dco_fine carries 259 nodes, with the supply near the end. ngspice 45 can replace a node that shares its name with a `.param` (vdd) by the parameter's value when the node sits beyond about the hundredth position of an instance line, which leaves the block unpowered (see "TDC bench lost its supply on long instance lines").

We avoid it in two places. The supply ports of dco in spice/dco.sp are named vpwr and vgnd, so the wiring inside dco never uses a node called vdd, and the dco bench feeds both cells from a node named vdd_dco. dco_core and dco_fine keep their port names, which only appear in their own `.subckt` lines. The bench's open-ring and ring runs show the fine stage powered at every corner, because the period moves with every fine code.
