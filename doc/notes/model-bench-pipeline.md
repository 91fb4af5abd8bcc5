# Model bench runs lost edges and overran their CPU budget

Three problems were met while bringing up the model bench (schematic, `signoff sim signoff/clockgen.toml
model --corner ...`).

The first run at typical took 620 s of CPU in four rounds of fine runs, each fine run with a pilot of its
own (12 to 22 s each), and its first round measured windows around acquired codes that the estimated table
had put 20 to 100 codes off. Now each coarse code gets one pilot for the whole bench, the first round
measures only the codes that the model used on the estimated table, and the windows of consecutive codes
come from the second round on, when the acquired codes rest on measured periods.

To save the pilots, a run at slow placed its slots from the band-search sweep's row at F = 21 alone. The
edges at K = 1, F = 196 left the ring some 150 ps later than planned, met the next code change and were
lost (measured rise 5.0 ns against 0.86 ns expected). The pilot at F = 0 and 255 is back, because the
pipeline must interpolate between both ends.

The next run at slow lost the edges at K = 0 from F = 151 on, where the first code of a run is far up the
fine range. The dco bench's pulse, 0.3 of the shortest period, is too short there for the slowed va and vb
edges of the fine stage. The model bench's runs take a pulse half as long again (PULSE_SCALE).

The first run at fast stopped after five rounds with one code still unmeasured (K = 9), because tracking
on newly measured codes reached one code past the window each round. From the third round on each
requested code now brings its two neighbours, and the bench allows six rounds.

The bench still takes 933 s of CPU at typical, 871 s at slow and 966 s at fast, against the 600 s it was
planned for. About 180 fine codes are measured per corner at some 2.5 s each with the longer pulse, and
the rounds after the first re-measure windows around acquired codes that moved by tens of codes once
measured periods replaced the estimates. What would bring it down: a first estimate of each fine curve
from the pilot's two ends, which would save most of the second round, and a public helper in the dco
bench that times chosen fine codes of one coarse code, so that the pulse need not be widened here.
