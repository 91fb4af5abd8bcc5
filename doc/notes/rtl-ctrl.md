# Control logic, first cut

ctrl is the loop logic of the ADPLL. It is clocked by the rising edge of FREF_B and has an active-low asynchronous reset (rst_n). Once per reference cycle it decodes the TDC reading, forms the phase error, runs the proportional-integral filter, scales the result into fine codes and writes the DCO codes through a first-order sigma-delta modulator. Band search, gain normalization, lock detection, standby and the register block come later, so the normalization and the codes are preset inputs for now.

## Data path

The sense-amplifier bank and the count capture are both clocked by CKR, which can follow FREF_B by as little as half a CKV period. We therefore capture CNT on the rising edge of CKR and retime Q and the captured count on the falling edge of FREF_B, when both are stable. Everything else is updated together on the next rising edge. The code written on that edge acts during the following period and shows up in the sample after it, so the loop keeps its z^-2 latency and nothing else adds delay.

| Step | Module | What it does |
|---|---|---|
| TDC decode | tdc_decoder | Majority of each bit and its two neighbours, then an adder tree counts the ones (D = 0 to 128). |
| Phase error | phase_detector | e_k = e_(k-1) + (dE - N) - (D_k - D_(k-1)) x tv_inv, in UI with 16 fractional bits, saturated at +-2048 UI. |
| Filter | pi_filter | F = preset_f + (kp e + sum of ki e) x norm, with 12 fractional bits, clamped to 0 .. 255. |
| Modulator | sigma_delta | fcode = integer part of F plus the carry of a 12-bit fraction accumulator. |
| Encoders | code_encoder | dcv(i) = fcode > i, itp(i) = fcode > 128 + i, en(i) = i <= preset_k. |
| Dither | dither_prbs | 15-bit LFSR (x^15 + x^14 + 1, seed 0x4A3D), one bit per reference cycle, gated by dither_en. |

The count E is wrap x N + (N - 1 - down), taken from cnt[6:4] and cnt[3:0], and dE is its change modulo 8N. A positive e means the DCO phase leads, and F rises with e because the period rises with F. For example, with N = 10, kp = 676, ki = 164 and norm = 6400, a single extra CKV edge in one cycle gives e = 1 UI and raises F by about 16.5 codes at once and by a further 0.25 codes every cycle after.

The integrator stops while F is clamped and the error would push it further, so it does not wind up when the code rails. The output F itself still clamps.

## Ports

| Port | Width | Direction | Meaning |
|---|---|---|---|
| fref_b | 1 | in | Loop clock, rising edge |
| ckr | 1 | in | Count capture clock |
| rst_n | 1 | in | Asynchronous reset, active low |
| q | 128 | in | TDC reading, q(i) = 1 once FREF_B has passed tap i |
| cnt | 7 | in | Divider state, wrap counter in [6:4], down-counter in [3:0] |
| run_en | 1 | in | Requests RUN |
| ndiv | 4 | in | N, 8 to 12; other values leave n unchanged |
| preset_k, preset_f | 4, 8 | in | Coarse code and fine code around which the loop tracks |
| kp, ki | 12, 12 | in | Kp x 2^12 (0.165 is 676), Ki x 2^16 (2.5e-3 is 164) |
| norm | 16 | in | 1/KDCO x 2^6, fine codes per UI per cycle |
| tv_inv | 16 | in | 1/TV x 2^16, UI per TDC tap |
| dither_en | 1 | in | Enables the TDC dither |
| run, sel, en | 1, 4, 16 | out | RUN, coarse select and gate enables |
| dcv, itp | 128, 128 | out | Varactor and interpolator thermometers |
| dith | 1 | out | TDC dither bit |
| n | 4 | out | Divider ratio |
| fcode, lock_seen | 8, 1 | out | Modulated fine code, and a sticky flag set after 8 cycles with abs(e) < 1/16 UI |

Every output is a register with a reset value: run, sel, en, dcv, itp, dith, fcode and lock_seen are 0 and n is 8.

## Start and standby

A sample counts only if RUN was high at both reference edges around it, because the divider is held in reset while RUN is low and CKR does not fire while the DCO is stopped. The first valid sample after reset or standby records the count and the TDC reading as the phase reference and gives e = 0. The integrator is kept through standby. While samples are invalid the modulator holds and fcode is the integer part of F, so after reset the outputs show preset_f before RUN rises.

## Verification

`pytest tests/test_rtl.py` compiles every file in rtl/ with `iverilog -g2012` and runs the directed testbenches in tests/rtl/. A missing simulator fails the test.

| Testbench | Checks |
|---|---|
| tb_tdc_decoder | Every clean thermometer from D = 0 to 128, single bubbles at D = 0, 1, 64, 127 and 128, and 500 random single bubbles two or more taps from the edge |
| tb_sigma_delta | Mean code over 256 cycles within 1/256 of the input for 29 inputs, and a static integer part while update is low |
| tb_code_encoder | dcv, itp and en for F = 0, 1, 127, 128, 129 and 255 and every K |
| tb_ctrl_loop | Phase error exactly, and F within 1/256 code of a real-valued model, over leads and lags by count and by TDC, a 68 UI lead that clamps F, standby and wake, and every N with 57 crossings of the 8N wrap |
| tb_ctrl_reset | No unknown output during reset with unknown inputs, after release and while running, and run low until run_en is registered |

A bubble next to the thermometer edge moves D by one tap. That is the expected behaviour of the majority filter and is not tested as an error.

## Running in ngspice

`make rtl` builds build/rtl/ctrl.vvp. d_cosim with `simulation="ivlng"` maps the module ports in declaration order, inputs in the first bracketed list and outputs in the second, each vector MSB first. The ngspice 45 build here has two limits that ctrl's full interface exceeds, described in rtl-cosim-port-limits.md. The smoke run therefore used a wrapper that splits q and dcv into 32-bit ports and leaves out itp, en, sel, n, dith and lock_seen.

| Figure | Value | From |
|---|---|---|
| fcode after a lead of one CKV edge per cycle (N = 10, preset_f = 60) | 60, 60, 60, 76, 94, 111, 129, 146 at successive edges | smoke deck in ngspice 45 with d_cosim, 13 reference cycles, logic only |
| dcv ones over the same run | follows fcode up to 128 | same run |
| CPU time | 2.3 s user, 0.3 s system for 260 ns | same run |
| Cells after a generic Yosys synthesis (read_slang, synth -flatten) | 11,846, with 549 flip-flops | generic gates, not the IHP SG13G2 library |

The path from the falling-edge registers to the rising-edge registers has half a reference period (10 ns) and runs through three multipliers in series (tv_inv, kp and ki, norm). It has not been timed yet. If it fails at the slow corner, kp x norm and ki x norm can be formed once from the static inputs, which takes one multiplier out of the path.
