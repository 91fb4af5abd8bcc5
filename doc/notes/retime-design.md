# Retime

The retime block turns FREF_B into CKR, the clock that stops the TDC and captures the divider count. A sense amplifier samples fref_b on the rising ckv edge, the same edge the divider counts on, and has half a CKV period to decide. Its decision is written into a hold latch only while ckv is high. A second latch, the gate, is transparent while ckv is low and passes the held value to the CKR buffer on the falling ckv edge. CKR therefore rises and falls only with a falling ckv edge, half a period after the count changed, and its timing does not depend on how long the sense amplifier took. CKR is high from the first falling edge after a rising edge that saw fref_b high until the first falling edge after a rising edge that saw it low, so it stays high past the falling FREF_B edge and falls 0.5 to 1.5 CKV periods after it.

| Port | Direction | Meaning |
|---|---|---|
| fref_b | in | Buffered reference from the TDC |
| ckv | in | DCO clock, sampled on its rising edge |
| ckr | out | Retimed reference, clocks the sense-amplifier bank and the count capture |

## Operation

Three local inverters make ckvb, ckd (the sense-amplifier clock, two stages behind ckv) and ckl (the gate clock, three stages behind ckv). The hold latch is written through a stack whose lower device is driven by ckv itself. At the falling edge the writes stop first and the gate opens two stages later, so the held value is settled when the gate takes it. At the rising edge the gate closes before the sense amplifier can have decided.

The sense amplifier is the first cut's StrongARM with two bypass devices, one beside each input device. fref_b still slews when the sense amplifier starts, and once fb had fallen the first cut's pair had no path to regenerate on that side, so near the balance point a decision took 750 ps. The bypasses keep both sides regenerating. The metastability filter is unchanged. A write enable rises only once one output leads the other by a threshold, so an undecided sense amplifier writes nothing, the precharge clears it, and the next rising edge samples again. CKR then comes one CKV period later.

The block has 47 transistors (first cut 31).

## Results

Schematic with estimated wire loads, from `python3 -m clockgen.deck benches/retime.sp --corner X` with 0.5 pF on ckr. The bench finds the balance point by bisection to about 20 as, then runs eleven offsets from it (from -200 ps to +200 ps, down to 10 as either side). A run is clean when ckr crosses 10 %, 50 % and 90 % of the supply exactly once while rising and then falls. The slot error is the largest distance of a ckr rise from the falling edge after the sampling edge plus the normal delay, or one period later.

| Figure | typ | slow | fast |
|---|---|---|---|
| ckv fall to ckr rise, 400 MHz (ps) | 296 | 411 | 220 |
| ckv fall to ckr fall, 400 MHz (ps) | 367 | 508 | 270 |
| ckr rise and fall times (ps) | 60, 54 | 83, 75 | 44, 41 |
| Balance point, fref_b after the rising ckv edge at the pins, 400 MHz (ps) | 84 | 121 | 65 |
| Slot error, 400 MHz (ps) | 0 | 0 | 0 |
| Slot error, 1.2 GHz (ps) | 306 | 341, and no clean ckr | 99 |
| Slot error, 1.6 GHz (ps) | 257, and three runts | no ckr | 198 |
| Supply at 400 MHz (uA) | 89 | 90 | 104 |
| CPU of the deck (s) | 68 | 75 | 75 |

At 400 MHz every offset gives a clean ckr exactly on its slot at every corner, including the offsets 10 as from the balance point.

## Sweep across the balance point with the TDC

The sweep deck (`benches/retime_tdc.sp`) holds the TDC, the retime and the divider at N = 12, with CKV at 400 MHz from the DCO's own CKV buffer stages, FREF through 50 ohm with 125 ps source edges and 3 fF on every Q. It is not a sign-off bench and runs with `make sweep CORNER=typ` (`python3 -m clockgen.deck benches/retime_tdc.sp --corner typ`).

The deck first finds the balance point by six short runs on the first CKV edge after the operating point, bisecting from -4 to 60 ps (FREF source edge after the CKV source edge) down to 1 ps. Each run asks whether the first stage's write enable is high at the falling CKV edge. The walk then runs once, with ten reference edges three CKV periods plus 1 ps apart, so FREF_B moves 1 ps later against CKV at every edge. FREF is high for 1.75 CKV periods. The running walk moves on to the next sampling edge 1 to 7 ps earlier than the bisection's point (see "Retime sweep walk missed the wrap"), so the walk starts 9 ps ahead of that point and ends on it.

At each CKR edge the deck takes the count as the logic's capture flops would (every bit must be settled within 20 % of a rail) and the reading 0.35 ns later, as the run of ones from tap 0 with each bit voted with its neighbours. The tap delay is timed on the last reference edge, which runs with CKR low over the span of the readings, and TV is the CKV period over it. The first edge runs on with CKR high, and its tap is printed beside it to show the difference.

The phase of step k in taps is (count advance - 3k) x TV - reading, and it must form a rising staircase. departure_taps is the largest fall of the phase below its running maximum, or rise of more than its 1 ps plus one tap, and must be one tap or less. count_errors counts steps whose count differs from the CKV rising edges since RUN rose, or has a bit not settled, and must be 0. The deck fails with an error when the bisection never sees both outcomes, when the CKR or FREF_B edges do not number one per step, when a reading would fall after the end of the run, when the readings span fewer than 20 taps or reach an end of the line, when the last edge reaches the timed taps after its CKR edge, when the sampling edge does not move on exactly once with at least two steps on either side, and on any failed measure.

Schematic with estimated wire loads, each corner from `python3 -m clockgen.deck benches/retime_tdc.sp --corner X`. Typ and the first slow column come from the deck with the walk started 10 ps ahead of the bisection's point (one step earlier than now, otherwise the same deck), the second slow column and fast from the present deck.

| Figure | typ | slow | slow, present deck | fast, present deck |
|---|---|---|---|---|
| Balance point, FREF source edge after the CKV source edge, bisection (ps) | 30.5 | 55.5 | 55.5 | 9.5 |
| Wrap in the walk against the bisection (ps) | -5 | -6 | -6 | -1 |
| Tap over the readings with CKR low (ps) and TV (taps) | 31.97, 78.19 | 44.63, 56.01 | 44.64, 56.01 | 24.52, 101.97 |
| Tap of the first edge, CKR high (ps) | 33.36 | 46.26 | 46.26 | 25.01 |
| FREF_B to CKR before and after the wrap (ps) | 1454, 3953 | 1532, 4031 | 1532, 4031 | 1404, 3903 |
| Readings before and after the wrap (taps) | 47, 125 | 36 to 35, 92 to 91 | 36 to 35, 92 to 91 | 59, 161 |
| departure_taps | 0.16 | 0.99 | 0.99 | 0.03 |
| count_errors | 0 | 0 | 0 | 0 |
| CPU (s) | 425 | 393 | 378 | 445 |

FREF_B to CKR moves by one CKV period at the wrap and otherwise shrinks by about 1.1 ps a step, so CKR is timed by the CKV edge at every corner. The count advances by 3 a step and by 4 at the wrap, as it should. At slow the phase sits on a reading boundary: the reading drops from 36 to 35 one step before the wrap, and after the wrap the phase lies 0.99 tap below that step, which is the thermometer's own quantization of one tap and meets the limit with nothing to spare. The typ and first slow columns cover 10 to 1 ps ahead of the bisection's point and the present deck 9 to 0 ps, so they differ only in the first and last step. The present deck at typ (`make sweep CORNER=typ`) gave departure_taps = 0.144 and count_errors = 0 in 412 s of CPU. These figures are of the TDC's sense-amplifier bank. With the clocked-inverter bank the sweep gave departure_taps of 0.26, 0.20 and 0.96 at typ, slow and fast and no count errors (note "TDC sample bank cost").

The first complete runs, with FREF high for 1.5 periods, read 0 taps after the wrap (see "Retime sweep read tap 0 low"). The count errors of the earlier runs (1 at typ with FREF high for 1.5 periods, 2 at fast with 1.75 periods) were a rounding fault of the deck (see "Retime sweep counted errors that were not there"), and the departures of 3.3 taps at typ and 2.2 at fast came from timing the taps on the first edge (see "Retime sweep took the tap delay from the wrong edge"). A walk of ten steps that started 10 ps ahead of the bisection's point failed at fast, with the wrap at its last step (see "Retime sweep walk missed the wrap").

## Open: decisions that end at the falling edge

At 1.2 and 1.6 GHz the decision near the balance point takes longer than half a period. Within about 10 fs of the balance point it then ends just as the write gate closes, the hold latch is left near mid-supply, and the gate passes it 100 to 340 ps late. At 1.6 GHz at typical three such runs gave a runt on ckr. This is the residual window of a two-stage synchronizer, about 10 fs wide here, and it does not occur at 400 MHz, where the decision has 1.25 ns. Band search at the highest codes runs the DCO up to 1.6 GHz at fast, so the window should be closed there before the band search relies on it. The slow corner's ckr does not work at 1.2 and 1.6 GHz at all, which is above 1.2 times the DCO's highest frequency at slow (800 MHz). The bench runs every frequency at every corner, so these rows are printed, and the bench does not fail on them.
