# Reference spur read high through resampling

The first version of `spur_dbc` resampled the simulated clock by linear interpolation at uniform points. On a square clock with 3 ps edges and a phase modulation whose true sideband is -40.0 dBc (J1/J0 of a 0.02 rad index), it returned -37.3 dBc at 128 points per carrier cycle and -19.2 dBc at 16. The cause is aliasing: every harmonic of a square clock carries reference sidebands as large as the fundamental's, and point sampling folds them back onto the fundamental.

We now resample by cell averaging, taking the exact mean of the piecewise-linear waveform over each output cell. The averaging nulls exactly the frequencies that alias onto the carrier, and the same clock reads -40.0 dBc. The test `test_spur_of_phase_modulated_square_clock` keeps this case.
