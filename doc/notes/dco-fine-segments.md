# Fine segments uneven on the extracted stage

The two segments of the fine code should have mean steps within 10 % of each other. On the schematic the
closed ring met that (note "Fine stage rebuilt with clocked-inverter legs"), but on the extracted drawing
the leg segment (F = 128 to 255) is 27 to 54 % steeper than the varactor segment (F = 0 to 128). The figures
are from the fine bench of `signoff run signoff/dco_fine.toml -j 2 --out build/me/fine_signoff` (extracted)
and from `signoff sim signoff/dco_fine.toml fine --corner X --schematic --out build/fine_work/X`:

| Corner | Varactor segment, extracted | Leg segment, extracted | Ratio | Ratio on the schematic |
|---|---|---|---|---|
| typ | 0.842 ps | 1.067 ps | 1.27 | 1.19 |
| slow | 0.986 ps | 1.520 ps | 1.54 | 1.28 |
| fast | 0.619 ps | 0.801 ps | 1.29 | 1.22 |

The dco bench reads the same at typical (0.842 and 1.067 ps, `signoff sim signoff/clockgen.toml dco --corner
typ --out build/me/dcox`), and over its six mismatch samples the leg segment spreads from 0.89 to 1.22 ps while
the varactor segment stays within 0.834 to 0.852 ps. Note that the fine bench reads the leg segment about 9 %
high against the closed ring on the schematic (note "DCO bench fine sweep"), so part of the ratio is the
measurement.

The extraction adds a plate junction and wiring to va that load it whatever the code is, so each varactor
unit is a smaller share of the va node, and it adds more wiring to vb than to va (81 against 75 fF). The
varactor segment shrinks and the leg segment grows. Every step stays positive, the mean step at slow is
1.25 ps, within its 1.3 ps budget, and the overlap is 16.9 % at typical.

The segments are not equalised yet. Cutting the dummies until the leg segment matches would take about
29 ps off the fine range at typical and leave an overlap of about 3 %, under the 10 % that dco_overlap
needs, and larger varactor units to make up the range would lift the mean step at slow over 1.3 ps. The
fix needs less fixed load on va (the plate junction and the leg input wiring), so that the varactor
segment grows without larger units, and then fewer dummies.
