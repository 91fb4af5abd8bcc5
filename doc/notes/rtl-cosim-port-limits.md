# ctrl could not run in ngspice with its full port list

The first smoke deck placed ctrl in one d_cosim instance with all 212 input and 291 output bits. ngspice 45 crashed while reading the netlist (a segmentation fault, or "realloc: can't allocate -2147483648 bytes"). Probe modules in the run folder showed two separate limits of the ivlng bridge in this build. An instance with more than about 420 connections in total fails, whatever the port widths are (for example 140 in and 256 out runs, 129 in and 288 out fails). A port wider than 32 bits only carries its low 32 bits, so the upper bits of q arrive as garbage and the upper bits of dcv stay low, and an output port wider than 32 bits that is not a multiple of 32 hangs the run.

Two instances of Icarus in one ngspice process are not possible either, because libvvp refuses to run a second simulation ("This VVP simulation has already run and can not be reused").

We fixed the smoke run with a scratch wrapper whose ports are 32 bits wide or less (q3 to q0, dcv3 to dcv0) and that carries only 349 connections. The loop bench needs every dcv, itp and en line, so it needs a different split. Options are to move the static configuration (kp, ki, norm, tv_inv, the presets, ndiv, 74 bits) out of the port list, to make the thermometer encoders part of the bench netlist as digital XSPICE gates driven by fcode, or to try Verilator through vlnggen with one input vector and one output vector. None of these has been tried yet.

The testbenches also met a related hazard. An asynchronous reset that is low from time zero produces no negedge in Icarus, so the registers stayed unknown. The testbenches and the smoke deck therefore start with rst_n high and pull it low after a short delay, and the loop bench should do the same.
