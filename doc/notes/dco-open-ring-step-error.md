# DCO open-ring steps depend on the launch schedule

The fine steps that the dco bench reads from the open ring do not agree with the ring itself. We compared them at typical, K = 4, F = 120 to 125, where every step comes from one more varactor unit and should be nearly equal. All figures are schematic level. The fine run is the bench's own (`signoff sim signoff/clockgen.toml dco --corner typ --samples 0`), and the other rows are hand runs of the bench's functions (ring_period, _pipeline and _open_ring) on the same corner header and netlists.

| Measurement | Step limit | F = 120 to 121 | 121 to 122 | 122 to 123 | 123 to 124 | 124 to 125 |
|---|---|---|---|---|---|---|
| Closed ring, ring_period, one run a code | 20 ps | 0.953 ps | 1.010 ps | 1.064 ps | 1.061 ps | 0.977 ps |
| Closed ring, ring_period, one run a code | 5 ps | 0.940 ps | 0.931 ps | | | |
| Bench fine run, F = 0 to 255 in one transient | 20 ps | -1.912 ps | 3.181 ps | 0.769 ps | -1.862 ps | 3.158 ps |
| Same slots, F = 112 to 136 only | 20 ps | 1.161 ps | 0.342 ps | 0.536 ps | 0.748 ps | 0.482 ps |
| Same slots, F = 112 to 136 only | 10 ps | 0.680 ps | 0.662 ps | 0.664 ps | 0.684 ps | 0.682 ps |
| Same slots, F = 112 to 136 only | 5 ps | 0.707 ps | 0.670 ps | 0.661 ps | 0.674 ps | 0.676 ps |
| Base pulse 0.6 of the fastest period, F = 118 to 126 | 10 ps | 0.856 ps | 0.862 ps | 0.866 ps | 0.867 ps | 0.884 ps |

The memory of the open ring was known to move absolute periods between runs of different spacing (see "Open-ring periods depend on the edge spacing of the run"). The table shows that it moves the steps within one run as well. The closed-ring steps move by less than 0.1 ps with the step limit, although the period itself moves by 10 ps (1973.9 ps at 20 ps and 1963.6 ps at 5 ps, F = 120). The open ring has two errors on top of that.

The first is numerical. With the bench's 20 ps limit the steps scatter by up to 2.5 ps, in the whole run in a pattern that repeats every three codes. The same slots give smooth steps at 10 ps and 5 ps, which agree within about 0.05 ps. So the bench's step_min of -2.3653 ps at typical (F = 128 to 129) is scatter of the measurement, not a step of the circuit, and the other negative steps of the fine run may be too. The closed ring does not show the scatter at 20 ps, which suggests that it comes from edges that have not settled when the next one arrives.

The second is a bias from the short pulses. With settled numerics the open ring reads about 0.68 ps per varactor unit where the ring gives about 0.95 ps, and its periods are about 70 ps short. The pulses at va are only about 0.3 of the fastest ring period, and the delays still depend strongly on them. A schedule whose high pulse was 0.1 ns shorter (0.317 instead of 0.425 ns at typical) read every period near F = 120 about 40 ps shorter and the varactor steps about 0.4 ps, and a base pulse of 0.2 of the period is swallowed at va altogether (see "Open-ring launch pulses in the DCO bench").

Because the delays depend this strongly on the pulses and on the step grid, a shorter schedule moves the bench's figures by far more than their printed precision. This is why the cost work on the bench left the corner runs unchanged (see "DCO bench runs past its CPU budget").

The fix is not made yet. The numerical part goes away with a 10 ps step limit, which cost 1.45 times the CPU on the piece above (53.7 s instead of 36.9 s). Breakpoint-free control and launch sources (a behavioural pwl of time) cut the piece's CPU by a third at 20 ps, but their steps scattered by 0.4 ps at 10 ps and alternated by 0.1 to 0.2 ps even at 5 ps, so they are no fix. Twice the pulse (0.6 of the fastest period) brought the periods to within 4 ps of the closed ring and the varactor steps to about 0.86 ps, but it makes every fine slot about 1.6 times as long, so with the 10 ps limit the fine run would take about 2.4 times its present CPU. Until one of these is in, the dco_monotonic rows cannot be judged from this bench.
