# ctrl could not run in ngspice with its full port list

The first smoke deck placed ctrl in one d_cosim instance with all 212 input and 291 output bits, and
ngspice 45 crashed while reading the netlist (a segmentation fault, or "realloc: can't allocate
-2147483648 bytes"). Probe modules showed that any XSPICE instance line with more than about 400
connections breaks, bridges included, whatever the length of the node names (190 inputs with 190
outputs ran, 250 with 250 did not). A d_cosim port wider than 32 bits also carries only its low 32 bits,
and an output port wider than 32 bits that is not a multiple of 32 hangs the run. A second Icarus
instance in one ngspice process is refused ("This VVP simulation has already run and can not be
reused"), and Verilator's shim in vlnggen does not compile ports wider than 64 bits.

The loop bench therefore wraps ctrl in a module generated for each run (clockgen/benches/loopdeck.py)
with 32-bit ports, the register values fixed inside, and the fine code leaving as the 8-bit fcode. In the
deck, 256 d_lut tables decode fcode into the dcv and itp lines with the same rule as
rtl/code_encoder.sv, and every bridge instance carries at most 32 bits. The instance has 172
connections. The settling run puts the behavioural DCO and divider inside the same Icarus top, because a
second instance is not possible.

An asynchronous reset that is low from time zero produces no negedge in Icarus, so the registers stayed
unknown. The testbenches and the loop decks start with rst_n high and pull it low after a short delay.

ctrl now has a register port in place of the preset inputs and a TDC of TAPS (180) bits, so a wrapper
needs six Q ports (five of 32 bits and one of 20) and sets the codes by writing COARSE, FINE, KDCO and TV
and then CTRL with load and standby, followed by a wake. With the register port driven inside the
wrapper, the instance keeps within the 32-bit and connection limits above.
