# DCO bench runs past its CPU budget

The dco bench must finish within 10 minutes of CPU at every corner, and sign-off stops it after 15 minutes. At typical it needs an estimated 40 minutes, so it does not finish under sign-off yet. The whole bench has not been run to the end at any corner.

The cost is in the fine sweep. The open ring has about 1,870 transistors, 1,536 of them in dco_fine, and one accepted time point costs about 35 ms (3.4 Newton iterations of about 10 ms). Every fine code needs a rising and a falling launch, each pulse as long as half the period, so a code takes about 2 ns of simulated time and about 7 s at the 2 ns calibration code (measured on eight codes at typical). The 257 fine slots then take about 1,800 s, the three coarse sweeps with their pilots about 550 s (two of them measured 360 s at typical) and the two ring runs about 60 s. A 24-code piece of the fine sweep with 0.69 ns pulses measured 5.7 s a code.

Looser tolerances do not help. With a 20 ps step limit, trtol = 20 or reltol = 3e-3 took the same CPU time and gave the same steps to 0.02 ps. A 40 ps limit saved 22 % but moved the periods by 28 ps and made the steps ragged (0.69 to 2.26 ps where the 20 ps run gave 0.81 to 1.03 ps). A 100 ps limit with trtol = 1 gave a negative step.

Ways forward, none tried yet: fewer devices in dco_fine (each leg has ten transistors, two of them only to invert itp), a fine sweep split into decks that sign-off can run on separate cores, or fewer coarse and pilot slots.
