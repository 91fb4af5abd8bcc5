# The phase error read after the rising edge looked ten UI off

The first cold start in tb_ctrl_loop locked, yet the testbench read a phase error of about -10 UI (with N = 10) on every locked sample. The testbench took phase_detector's phase_error 2 ns after the rising edge. That output is combinational from the falling-edge registers and the detector's own state, and on the rising edge the state moves on (the previous edge count becomes this sample's), while the captured sample stays until the next falling edge. Read after the edge, the same sample is compared with itself and gives a count step of -N.

Nothing in ctrl was wrong, and the loop and the lock logic use the value before the edge. The testbenches now read phase_error between the falling and the rising edge, and a bench that probes it (the cocotb logic bench too) must do the same.
