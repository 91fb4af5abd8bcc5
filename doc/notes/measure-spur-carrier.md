# Reference spur measured without a carrier

A smoke test on ngspice output gave a spur of +214 dBc, because the stimulus put the carrier at 50 MHz and `spur_dbc` was asked about 600 MHz. It divided one leakage bin by another and returned the ratio as a spur level. A DCO locked off frequency would have been measured the same way.

`spur_dbc` now refuses a record whose strongest spectral line lies outside the carrier's search bins, and names the frequency where that line is. The test `test_spur_needs_carrier_on_frequency` keeps this case.
