# Code runs misread the fine step at fast

The first code runs held two codes two apart and timed about six CKV periods at each. At fast, K = 5, the
two runs read 1660.33 and 1663.33 ps at F = 204 and 206, then 1664.54 and 1664.75 ps at F = 207 and 209.
The second pair gave a step of 0.1 ps a code, so the retained code came out as F = 227.6 by extrapolation
over 19 codes and the gain normalization saturated. Code 207 read 1.3 ps apart in two runs, once as the
first and once as the second code of its run.

Single CKV periods move by up to 2 ps with the divider's state, because its clock input load changes
as it counts. Six periods cover half a divider cycle, so the mean depends on where the window falls in
it. Each code is now timed over exactly N periods, a whole divider cycle, the two codes are four apart,
and the fine step for the normalization is the mean over every measured code. At fast the two runs then
read 1659.45 and 1663.26 ps at F = 203 and 207, and 1664.48 and 1669.88 ps at F = 209 and 213, and the
retained code is F = 210.62, 0.05 codes from the extrapolation of the first run alone. The lock error at
fast is 7.6 ps.

With the rebuilt fine stage the typical corner needed two code runs: the ring estimate gave F = 219, and
the first run read F = 217 and 221 as 1661.42 and 1666.39 ps, so the code for 1666.67 ps (F = 221.22) lay
just outside the pair (`signoff sim signoff/clockgen.toml loop --corner typ`, schematic). The second run
cost another 283 s of CPU on the path that sets CI's wall time. The two codes are now eight apart, which
brackets an offset of up to four codes between the ring and the loop deck in one run.
