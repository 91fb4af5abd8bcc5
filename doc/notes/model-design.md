# Sampled loop model

The model (clockgen/model.py) has two parts. The plant steps the DCO, the TDC and the divider from one FREF_B
edge to the next and gives the logic exactly what it captures, Q and CNT. The loop part runs the logic's
algorithm on that plant: band search, gain normalization, the PI filter with its two cycles of latency, the
sigma-delta modulator and the PRBS dither. The logic bench drives the RTL against the same plant, and the
model bench (clockgen/benches/model.py) runs the loop part on the corner's measured DCO codes and TDC step.

## Plant

The DCO is a phase φ in CKV cycles with rising edges at integer φ. Between FREF_B edges it advances at
1/P(K, F), where P comes from the DCO table (periods by coarse code K and fine code F, straight between
measured fine codes of one K, never extrapolated). The codes that the logic registers on FREF_B edge j act
from that edge, and dith delays FREF_B edge j + 1 by the dither step.

For a FREF_B edge at phase φr:

| Quantity | Equation |
|---|---|
| CKR | CKV falling edge after the next rising edge, φ = floor(φr) + 1 + 1/2 |
| Edges counted at CKR | floor(φr) + 2, from the first edge after RUN rises |
| CNT | E = (N - 1 + edges) mod 8N, cnt[6:4] = E div N, cnt[3:0] = N - 1 - E mod N |
| D, taps passed | floor((φCKR - φr) P / tap), held within 0 to TAPS |
| Q | q[i] = 1 for i < D, as the inverting even latches and the buffered odd latches give it |

So count minus D/TV is φr plus a constant, and the reading spans 0.5 to 1.5 CKV periods. ckr_phase() holds
the choice of CKR edge in one place. While RUN is low the ring is stopped, Q reads all ones (the latches
follow the line while CKR stays low) and CNT keeps its last capture. When RUN rises the ring restarts at φ = -1/2
from that FREF_B edge and the divider counts from its first edge.

## Loop

The phase error e (UI) accumulates the count step against N (taken modulo 8N into -4N to 4N) less the
change of D over TV, from the first valid sample. A sample is valid when RUN was high on this edge and the
one before. A positive e means the DCO leads, and it raises F:

F(j) = F0 + (Kp e(j-1) + I(j)) / KDCO,  I(j) = I(j-1) + Ki e(j-1),  Kp = 0.165, Ki = 2.5e-3

The integrator holds while F sits at a rail and e pushes it further. F carries 12 fractional bits, and
the first-order modulator adds the carry of its 12-bit accumulator to the integer part each cycle. The
PRBS is the 15-bit LFSR x^15 + x^14 + 1 from seed 0x4A3D, and its bit is registered with the codes.

The open loop is L(z) = g (Kp + Ki/(1 - z^-1)) z^-2 / (1 - z^-1), where g is the true over the normalized
gain: (N dP/dF / T) / KDCO times (T / tap) / TV, with dP/dF the table's mean step over the acquired code
plus and minus 4 codes. With g = 1 the closed loop L/(1 + L) has a bandwidth of 2.006 MHz and 0.62 dB of
peaking, and g = 0.9 and 1.1 give 1.74 and 2.29 MHz.

Cold start runs these steps, each on the plant with the modulator and the dither:

1. Band search, bits of K from the MSB at F = 21. Every new K is set with RUN low for two cycles, then the
   sample after RUN rises primes the phase detector, and after 4 more cycles the drift is measured over 16
   cycles. A bit is kept when the DCO runs fast. K = 0, never tried by the bits, gets its own step, and a
   DCO slow there fails calibration.
2. The acquired code is first guessed from the drift at F = 21 with a nominal step of 1 ps. The drift is
   measured at that code minus and plus 16, giving KDCO from the difference and the acquired code from the
   mean. A second pass runs at the acquired code when the guess was more than 8 codes off.
3. TV is the size of the reading's wrap: a cycle whose count step is off the usual one by w moves D by
   w TV more than the others. Each drift measurement is extended by 16 cycles at a time (up to 64) until two
   such cycles are seen, and TV comes from both halves of the normalization.
4. If the acquired code lies within 16 codes of an end, K steps by one toward the middle and steps 1 (at
   that K alone) and 2 run once more. A code beyond 0 to 255, a fine step outside 0.2 to 4 ps or TV outside
   24 to 250 taps fails calibration.
5. The loop closes at the acquired code with its fraction, and lock is 8 consecutive samples within 1/16 UI.
   cold_lock_us is the time from the start to that eighth sample.

## Figures

| Figure | How |
|---|---|
| cold_lock_us | cold start on the plant, each N |
| bandwidth_mhz, peaking_db | z-domain transfer at the gain ratio g of that cold start |
| jitter_quantization_ps | locked loop at N = 12 for 16,384 cycles, DCO phase at each FREF edge, periodogram summed over 10 kHz to 25 MHz |
| relock response | relock_response(): standby with kept codes, RUN rises on edge k0, every FREF edge from k0 + 2 1 ns late, 16 cycles past the step |

The jitter figure holds the TDC, the dither and the modulator only. The DCO carries no device noise in the
model, so the figure is not the specification's jitter, which must add the DCO's own noise.

## Model bench

The model bench (command bench `model`, every leaf in cell) measures its table at its corner: the periods
of all 16 coarse codes at F = 21 in one pipelined open-ring run, and the delay of every fine code through
the fine stage and the core's drivers from the fine stage's own deck (the dco bench's fine sweep). Every
coarse code's row is its band-search period moved by the fine stage's delay steps, because nothing that
changes with F depends on K. A short deck on the tdc cell gives the tap delay (over 63 taps) and the
dither step. The periods are written to model_table.txt in the run folder, and each ngspice run prints its
CPU seconds and accepted points.

The bench first measured only the codes the model used, with open-ring fine runs in up to six rounds. With
the rebuilt fine stage those runs read the varactor steps about 20 % low at their 0.45 pulse (note "DCO
bench fine sweep") and cost about 1,700 s of CPU at typical on the extracted stage, so the fine stage's
sweep took their place. The results below are of the first form.

Results, schematic, one run of the bench at each corner (`signoff sim signoff/clockgen.toml model
--corner ...`, TAPS = 180):

| Figure | typ | slow | fast | Limit |
|---|---|---|---|---|
| cold_lock_us, N = 8 to 12 | 4.16, 5.92, 4.16, 4.16, 5.94 | 4.64, 4.64, 5.60, 8.28, 6.84 | 6.56, 5.92, 6.56, 4.48, 4.48 | 20 or less |
| bandwidth_mhz, N = 8 to 12 | 1.874, 1.610, 1.600, 2.177, 1.907 | 2.059, 2.088, 1.577, 1.697, 2.103 | 1.664, 0.970, 2.070, 1.606, 2.071 | 1.6 to 2.4 |
| peaking_db, N = 8 to 12 | 0.648, 0.709, 0.712, 0.597, 0.642 | 0.615, 0.610, 0.718, 0.687, 0.608 | 0.695, 0.996, 0.613, 0.710, 0.613 | 1 or less |
| jitter_quantization_ps, N = 12 | 7.57 | 6.99 | 4.45 | not a row |
| TDC tap, dither step (ps) | 30.95, 30.64 | 43.87, 41.84 | 22.54, 21.32 | |
| Reversed steps among the measured codes | 5 | 4 | 21 | |
| cpu_s | 933 | 871 | 966 | about 600 planned |

cold_start and peaking are met at every corner. bandwidth is missed at slow (N = 10) and fast (N = 9),
and met at typical by 0.1 kHz (note "Bandwidth missed where the fine steps are uneven"). The jitter row of
the specification is not judged here, because its figure must include the DCO's device noise.

The tables of the logic bench (tests/cases/dco_table_{typ,slow,fast}.json) are written by
`python3 -m clockgen.tables --corner CORNER` (or `make tables CORNER=...`). Each holds every coarse code at
F = 0, 128 and 255 and every fine code at the corner's calibration code, the tap and the dither step, and
says in its header which command, corner and commit wrote it.

## What the model leaves out

- DCO device noise, supply noise and the reference's own jitter.
- Within one reference cycle the period is constant. The code registered on an edge acts from that edge,
  with no logic or control-line delay.
- The tap delay is the same for every tap, the flops have no offset or metastability, and the retime gate
  delay is a constant that cancels in the phase difference.
- The duty cycle of CKV is 1/2. The ring restarts at the same phase after every wake.
- Fixed-point widths of the RTL (the 1/KDCO and 1/TV factors, the 16 fractional bits of e) are not
  modelled. The logic's own algorithm for KDCO, TV and the acquired code may differ in detail, and the logic
  bench is where the two are compared.
