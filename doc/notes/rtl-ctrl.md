# Control logic

ctrl is the whole loop logic of the ADPLL. It is clocked by the rising edge of FREF_B and has an active-low asynchronous reset (rst_n). Once per reference cycle it decodes the TDC reading, forms the phase error, runs the proportional-integral filter and writes the DCO codes through a first-order sigma-delta modulator. A sequencer in front of the loop runs the cold start (band search, fine search, TV and KDCO measurement), steps the coarse code once if F settles near an end, and handles standby, wake, the code-load and the open-loop test mode. A small register block gives software access to all of it.

## Ports

| Port | Width | Direction | Meaning |
|---|---|---|---|
| fref_b | 1 | in | Loop clock, rising edge |
| ckr | 1 | in | Count capture clock |
| rst_n | 1 | in | Asynchronous reset, active low |
| q | TAPS | in | TDC reading, q(i) = 1 once FREF_B has passed tap i (TAPS is a parameter, 180 by default) |
| cnt | 7 | in | Divider state, wrap counter in [6:4], down-counter in [3:0] |
| reg_write, reg_address, reg_wdata | 1, 4, 32 | in | Register port, sampled on the rising FREF_B edge |
| run, sel, en | 1, 4, 16 | out | RUN, coarse select and gate enables |
| dcv, itp | 128, 128 | out | Varactor and interpolator thermometers |
| fcode | 8 | out | Modulated fine code that dcv and itp decode |
| dith | 1 | out | TDC dither bit (15-bit LFSR, x^15 + x^14 + 1, seed 0x4A3D) |
| n | 4 | out | Divider ratio N |
| out_en | 1 | out | Enable of the output buffer |
| lock, lol, cal_fail | 1, 1, 1 | out | Flags, as in STATUS |
| reg_rdata | 32 | out | Combinational read of reg_address |

Every output but reg_rdata is a register with a reset value: n is 8, and everything else is 0. reg_rdata is known whenever reg_address is.

## Data path

CKR comes 0.5 to 1.5 CKV periods after FREF_B, so CNT is captured on the rising edge of CKR, and Q and the captured count are retimed on the falling edge of FREF_B. Everything else is updated on the next rising edge. The code written on that edge acts during the following period and shows up in the sample after it, so the loop has exactly two cycles of latency (z^-2).

| Step | Module | What it does |
|---|---|---|
| TDC decode | tdc_decoder | Majority of each bit and its two neighbours, then an adder tree counts the ones (D = 0 to TAPS). |
| Phase | phase_detector | e = C - (D - D0)/TV, where C sums the count change against N at every sample and D0 is the reading at the reference sample. |
| Period | period_estimator | TV from the wraps of the reading in open loop (see below). |
| Reciprocals | reciprocal (two) | 1/TV and 1/KDCO, radix-4, 16-bit quotients in eight edges. |
| Filter | pi_filter | F = I + gain_p e, I += gain_i e, with gain_p = Kp/KDCO and gain_i = Ki/KDCO. |
| Modulator | sigma_delta | fcode = integer part of F plus the carry of a 12-bit fraction accumulator, while RUN is high. |
| Encoders | code_encoder | dcv(i) = fcode > i, itp(i) = fcode > 128 + i, en(i) = i <= K. |

The count E is wrap x N + (N - 1 - down), and its change is taken modulo 8N, so the count stays unambiguous up to 4N edges of error per cycle. Forming e from D - D0 rather than by summing tap steps keeps rounding from accumulating. A positive e means the DCO phase leads, and F rises with e because the period rises with F. The integrator holds F itself, because both gains already carry 1/KDCO. It stops while F is clamped and the error pushes it further, so it does not wind up.

A sample counts only if RUN was high for the whole reference period before it, that is at both rising edges around the CKR that took it. The first valid sample after an invalid one becomes the phase reference and gives e = 0, and so does the first valid sample after each open-loop code change and after the loop closes. The filter moves only on the samples after that.

### Number formats

| Quantity | Format |
|---|---|
| e | signed, UI x 2^16, held within 2048 UI; the filter takes it held within 32 UI |
| C | signed integer UI, held within 2047 |
| F (FINE) | 8 integer and 12 fractional bits, clamped to 0 .. 255 |
| I | 8 integer and 24 fractional bits |
| TV | taps x 2^8 |
| 1/TV | UI per tap x 2^20 (2^28 / TV register) |
| KDCO | UI per reference cycle per fine code x 2^20 |
| 1/KDCO | fine codes per UI per cycle x 2^5 (2^25 / KDCO register) |
| gain_p | fine codes per UI x 2^6 |
| gain_i | fine codes per UI per cycle x 2^16 |

For example, KDCO = 5e-3 is 5243 in its register. 1/KDCO is then 6399 (200 codes per UI per cycle), gain_p is 2112 (33 codes per UI) and gain_i is 32757 (0.5 codes per UI per cycle), so a lead of one CKV edge raises F by 33.5 codes on the next edge.

## Cold start

CTRL.start runs the cold start from any state. Each calibration step holds its codes, waits 4 valid samples and then measures the phase drift over 16 samples. A step that changes SEL drops RUN, changes SEL and EN on the next edge and raises RUN on the edge after that, so the codes never change while the ring runs. RUN then starts the divider afresh and the first valid sample zeroes the phase reference. A step that only changes F keeps RUN high.

1. Band search. The coarse bits are tried from the MSB at F = 21, and a bit is kept when the DCO is at least as fast as the target. The drift sign needs no TV, because the TDC reading changes by less than 256 taps over a window: the sign of 256 dC - dD is the sign of the drift. The search ends with the largest K whose F = 21 period is at most the target. If it ends at K = 0, K = 0 is measured once more and the target lies beyond code 0 when the DCO is slower there. If it ends at K = 15, F = 234 is measured, and the target lies beyond code 15 when the DCO is still faster there. Either case raises cal_fail and stops with RUN low.
2. Fine search. The same rule on F bits 7 to 4 at that K gives the 16-code bin of the target, and the acquired code is the middle of that bin, held within 16 to 239.
3. TV. Whenever two successive open-loop samples have count steps that differ by one, the tap step has changed by exactly one period, which gives one estimate of TV. The fine search collects them, and TV is the mean of the last four. If the fine search gave fewer than four, F is held 64 codes from the acquired code (toward the middle) until four are in, for at most 128 samples, and otherwise cal_fail is raised. 1/TV follows in eight edges.
4. Normalization. F is held at the acquired code minus 16 and plus 16 for one step each. The drift difference over 16 cycles and 32 codes is 512 KDCO, so the KDCO register is that difference in 2^-16 UI shifted right by 5. 1/KDCO follows in eight edges, and the gains one edge later.
5. Closing. The integrator is preset to the acquired code, cal_valid is set, and the loop closes with K frozen.
6. If F is below 16 or above 239 when lock is first reached, or sits at 0 or 255 for 16 cycles first, K steps by one toward the middle (down when F is low), and steps 2 to 5 run once more.

The windows below follow from the budgets in the architecture, section Budgets. The CKV period at the target lies between 1.667 and 2.5 ns and the TDC tap between 21.5 ps (fast) and about 45 ps (slow), so TV lies between 37 and 116 taps. The fine step is c/212 with c of 120 ps or more at fast and 1.3 ps or less at slow, and KDCO is N^2 times the period step over the reference period, so it lies between 1.8e-3 (N = 8, 0.57 ps) and 9.4e-3 (N = 12, 1.3 ps).

| Quantity | Window | Register values |
|---|---|---|
| TV | 32 taps to 2 TAPS/3 (120 taps at 180), the largest period the line spans one and a half times | 8192 to 30720 |
| KDCO | 2^-10 to 0.0195 UI per cycle per code, about half the smallest to twice the largest expected | 1024 to 20480 |

A measured or loaded value outside its window raises cal_fail.

## States

| STATUS state | Name | RUN | out_en | What happens |
|---|---|---|---|---|
| 0 | IDLE | 0 | 0 | After reset, until start or a code-load |
| 1 | BAND | steps | 0 | Band search |
| 2 | FINE | 1 | 0 | Fine search |
| 3 | PERIOD | 1 | 0 | TV hold if needed, then 1/TV |
| 4 | NORM | 1 | 0 | KDCO, then 1/KDCO |
| 5 | TRACK | 1 | 0, then 1 | Closed loop; after a cold start out_en rises at lock, after a wake it is high from k0 |
| 6 | SLEEP | 1 | 0 | One edge with out_en low before RUN falls |
| 7 | STANDBY | 0 | 0 | Codes and integrator kept, clock gated |
| 8 | LOAD | 0 | 0 | Code-load, reciprocals being formed |
| 9 | OPEN | 1 | 1 | Open-loop test mode |
| 10 | FAIL | 0 | 0 | cal_fail raised, until start or a code-load |

RUN never falls with out_en high. Leaving TRACK or OPEN for standby, a restart or the coarse step goes through SLEEP, so out_en falls one edge before RUN and the output buffer sees it while CKV still runs. The clock of the data path (the capture registers, the phase detector, the estimator, the dividers, the filter, the modulator, the code registers and the LFSR) goes through a latch-based clock gate. It stops in IDLE, FAIL and STANDBY, except on the edge of any register write. The register block and the sequencer always run.

## Registers

| Address | Name | Bits | Access |
|---|---|---|---|
| 0 | CTRL | [0] start, [1] standby, [2] lol_clear, [3] dither, [4] load, [5] open_loop | W; reads back standby, dither and open_loop |
| 1 | NDIV | [3:0] N, 8 to 12, reset 8 | RW; other values are refused and N is kept |
| 2 | GAIN | [7:4] p, [3:0] i, reset 0x88 | RW |
| 3 | STATUS | [0] lock, [1] lol, [2] cal_fail, [3] cal_valid, [7:4] state | R |
| 4 | COARSE | [3:0] | R frozen coarse code (SEL); W load value |
| 5 | FINE | [19:0], 8 integer and 12 fractional bits | R present F; W load value |
| 6 | KDCO | [15:0], UI per cycle per code x 2^20 | R measured or loaded; W load value |
| 7 | TV | [15:0], taps x 2^8 | R measured or loaded; W load value |

start, lol_clear and load are strobes that act on the edge of their write. standby, dither (reset 1) and open_loop are levels. Addresses 8 to 15 read 0.

GAIN sets the gains in quarter-octave steps, Kp = 0.165 x 2^((p - 8)/4) and Ki = 2.5e-3 x 2^((i - 8)/4), so the reset value 0x88 gives the 2 MHz loop. Kp and Ki can be set from 0.041 to 0.555 and from 6.25e-4 to 8.4e-3.

Any NDIV write, accepted or refused, clears cal_valid, so the next wake runs a cold start. A write during calibration or in TRACK restarts the cold start.

## Edge timing

Edges are rising FREF_B edges, and a register write is sampled on its edge.

| Event | Write on | Effect |
|---|---|---|
| Code-load (CTRL load = 1, standby = 1) | L | COARSE, FINE, KDCO and TV taken, integrator preset to FINE, state LOAD, RUN low; SEL and fcode take the codes on L + 1 |
| | L + 8 | 1/TV, 1/KDCO and the gains ready, cal_valid set, state STANDBY |
| Wake (CTRL standby = 0, cal_valid set) | w | nothing yet |
| | k0 = w + 1 | RUN rises, state TRACK (or OPEN); out_en rises with RUN in TRACK, because the ring restarts from its static state with whole pulses at the kept codes |
| | k0 + 1 | the sample taken at this edge is the first valid one (out_en rises here in OPEN) |
| | k0 + 2 | that sample zeroes the phase reference; F is unchanged |
| | k0 + 3 | first filter update |
| Standby (CTRL standby = 1) | s | nothing yet |
| | s + 1 | out_en and lock fall, state SLEEP; the filter takes its last update |
| | s + 2 | RUN falls, state STANDBY; the data path clock stops after this edge |
| FINE write in OPEN | w | fcode still from the old value |
| | w + 1 | fcode from the new value |

The sample taken at k0 (the CKR after the edge on which RUN rose) holds a stale Q and a count from a divider that has just left reset. It is marked invalid and never reaches the phase detector or the filter. A wake before the code-load has finished waits for it. If cal_valid is clear, a wake runs a cold start instead.

In OPEN, SEL is the loaded coarse code and the fine code is the FINE load value through the modulator. The filter does not move, and lock, lol and cal_fail do not change. Clearing open_loop closes the loop around the loaded integrator, and standby leaves OPEN through SLEEP like TRACK.

## Lock

lock is set after 8 consecutive samples with the phase error within 1/16 UI in TRACK, and falls on standby, on a restart and on loss of lock. lol is sticky until CTRL.lol_clear. It is set when the error is beyond 1/2 UI for 4 consecutive samples after lock, or when F sits at 0 or 255 for 16 cycles in TRACK (once the one coarse step of the cold start is spent). lol does not stop the loop.

## Running in ngspice

`make rtl` builds build/rtl/ctrl.vvp. d_cosim with `simulation="ivlng"` maps the module ports in declaration order, inputs in the first bracketed list and outputs in the second, each vector MSB first. ctrl's own ports are wide, so the loop bench wraps it in a module with ports of 32 bits or less (rtl-cosim-port-limits.md). With 180 taps the wrapper needs six Q ports, and the register port (37 bits) can be driven by the wrapper itself, for example a code-load sequence written from fixed values after reset.

## Verification

`pytest tests/test_rtl.py` compiles every file in rtl/ with `iverilog -g2012` and runs the directed testbenches in tests/rtl/. A missing simulator fails the test.

| Testbench | Checks |
|---|---|
| tb_tdc_decoder | Every clean thermometer from D = 0 to 180, single bubbles, 500 random single bubbles two or more taps from the edge |
| tb_sigma_delta | Mean code over 256 cycles within 1/256 of the input for 29 inputs, and a static integer part while update is low |
| tb_code_encoder | dcv, itp and en for F = 0, 1, 127, 128, 129 and 255 and every K |
| tb_ctrl_modes | Reset values and every read, NDIV refused values, code-load into calibrated standby on L + 8 with exact 1/TV, 1/KDCO and gains, wake and standby edges, a stale count and reading at k0 that leave F unchanged, lock after 8 samples, the size and sign of a 1 UI step, loss of lock on the fourth sample beyond 1/2 UI and not the third, lol sticky and cleared, clock gated in standby with codes and integrator kept, open loop with a FINE write acting on w + 1 and a fraction of 0.5 averaging exactly, NDIV write clearing cal_valid and a wake then starting the band search, F at 255 for 16 cycles raising lol, a load outside the TV window refused |
| tb_ctrl_loop | Cold start around a behavioural DCO, divider, retime and TDC at N = 10: K, F, KDCO within 10 %, TV within 3 %, lock within 20 us, lock held for 200 cycles, SEL never changing with RUN high, out_en low in calibration, standby and wake edges, relock after a 1 ns reference step within 32 cycles; a band whose target falls at F = 245, which must step K; a target beyond code 0, which must raise cal_fail |
| tb_ctrl_reset | No unknown output during reset with unknown inputs, after release at every read address, and during the band search, and RUN low until the sequencer raises it |

| Figure | Value | From |
|---|---|---|
| Cold start at N = 10 (plant: 1.5 ns + 180 ps K + 0.849 ps F, 25 ps taps) | lock after 273 cycles (5.5 us), K = 2, F = 164.81 against 164.89 | tb_ctrl_loop, behavioural plant |
| KDCO and TV of that start | 4490 against 4452 (+0.9 %), 20928 against 20480 (+2.2 %) | same run |
| Worst phase error over 200 locked cycles | 0.061 UI | same run |
| Relock after a 1 ns step from k0 + 2 | lock 10 cycles after k0 + 2 | same run |
| Cold start with the coarse step | lock after 469 cycles (9.4 us), K = 3, F = 15.44 | same run |
| Target beyond code 0 (N = 12, 1.8 ns base) | cal_fail after 116 cycles | same run |

TV from four estimates carries about a tap of noise from the dither and the tap quantization, which is the 2 % above. Its effect on the loop is the same as a 2 % error of the fraction's gain.

The path from the falling-edge registers to the rising-edge registers has half a reference period (10 ns) and runs through the decoder's adder tree, the 9 x 16 multiplier of 1/TV and the two 16 x 22 and 20 x 22 multipliers of the gains. It has not been timed yet, and the OpenROAD flow has not been run.

## Synthesis

Yosys 0.69 reads the sources with read_slang (`read_slang rtl/*.sv --top ctrl; synth -top ctrl -flatten`), and dfflibmap and abc map them to sg13g2_stdcell_typ_1p20V_25C.lib. The only latch is the clock gate's (one sg13g2_dlhq_1 behind an inverter on its gate). The falling-edge capture registers map to sg13g2_dfrbpq_1 with an inverted clock.

| Figure | Value | From |
|---|---|---|
| Cells | 14,767, of which 1,070 flip-flops and 1 latch | Yosys synthesis, typical library, no placement |
| Area | 189,332 um^2, 28 % of it flip-flops | same |
| CPU | 86 s, most of it in abc | same |

The multipliers of the loop (1/TV, gain_p and gain_i), the two gain products and the two dividers account for most of the logic. The gain products only change after a calibration or a GAIN write, so they could share one sequential multiplier if area must come down.
