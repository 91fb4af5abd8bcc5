# TDC bench lost its supply on long instance lines

The first tdc deck ran with every node inside the TDC at 0 V and every measure out of interval. The instance line of the tdc carries 134 nodes, and ngspice (ngspice-45) replaced the node `vdd` near its end by the parameter `{vdd}`, which left the block on a floating net. It happens when a node shares its name with a `.param` and sits beyond about the hundredth node of an instance line. A one-parameter deck can hide it, but signoff adds its own parameters, so the same deck then fails there.

We fixed it in the testbench by feeding the TDC from a node named `vdd_tdc` (still `Vdd vdd_tdc 0 {vdd}`). Any deck that instantiates the tdc, the loop deck too, must keep the tdc supply node on a name that is not a parameter.
