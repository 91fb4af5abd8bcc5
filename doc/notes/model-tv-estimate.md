# TV read short from the range of the TDC reading

The first cut of the model took TV, the CKV period in taps, as the largest minus the smallest reading seen
while the phase drifted open loop. On the synthetic table of tests/test_model.py (32 ps taps) it gave 75.5,
59.0 and 50.0 taps for N = 8, 10 and 12 against 78.1, 62.5 and 52.1, so the loop ran 2 to 9 % hot. The
samples are spaced by the drift per cycle, which is several taps during calibration, so the extremes of the
range are missed. The range over the band search also mixed the periods of different coarse codes.

Fix: TV is taken from the wraps. In open loop the true phase step per cycle is constant, so a cycle whose
count step is off the usual one by w moves the reading by w TV more than the others. The model sums the
extra reading step times w, and w squared, over those cycles of both normalization halves, and each drift
measurement is extended by 16 cycles (up to 64) until two such cycles are seen. TV now comes within 1.5 %
(78.1, 61.9 and 51.3 taps), and the gain ratio g within 1 % of one at 32 ps taps.

With 128 taps of 22 ps the line saturates at N = 8 and 10 (1.5 periods of 2.5 ns are 3.75 ns against
2.8 ns of line), the reading clips and TV reads 73 taps against 114. The model shows this, and it is why
the line grows to about 180 taps.
