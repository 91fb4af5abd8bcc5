# Logic bench

The logic bench runs ctrl in Icarus under cocotb and closes its loops around the model's plant, so the
band search, the normalization, the filter and the flags all act on a DCO, TDC and divider that behave as
the corner benches measured them. `python3 -m clockgen.benches.logic` builds every file in rtl/ with
ctrl on top (TAPS from the loop deck), runs the cases of tests/logic, reads cocotb's results file and
prints two figures for the specification's rows: `failures` (logic_bench) and `unknown_outputs`
(logic_reset). It simulates no transistor corner, so both rows stand at one corner. Under sign-off the
build and the run go to $SIGNOFF_DIR, otherwise to build/logic.

The bench fails (exit 1, no figures) when Icarus is missing, the build fails, the results file is
missing or unreadable, it holds no case, or the reset case wrote no count. A case that fails does not
stop the bench: it is counted in `failures` and listed in the log as `MISS name: message`.

## Plant and pins

tests/logic/adapter.py is the only place where the model meets ctrl's ports. FREF_B runs at 50 MHz.
After each rising edge the adapter reads what ctrl registered (RUN, SEL, F, dith, N) and hands it to the
model's plant, which returns the capture of that edge. The capture is presented as the analog blocks
would present it:

| Signal | When |
|---|---|
| CNT | 50 ps before CKR rises |
| CKR | at the plant's CKR phase, the CKV falling edge after the next rising edge (0.5 to 1.5 CKV periods after FREF_B) |
| Q | 150 ps after CKR rises |
| CKR fall | 500 ps after FREF_B falls, where ctrl has registered Q and CNT |
| Q at rest | all ones while CKR is low, and while the ring is stopped (the latches follow the line, which the rising FREF_B edge has run through by the falling edge) |

While RUN is low no CKR comes, so ctrl keeps its last captured count and sees Q at rest. The
wake edge k0 therefore meets a stale count and reading, as on silicon. A new N makes a new plant while the
ring is stopped. Every case keeps a record of each edge: ctrl's outputs and the plant's DCO phase
against FREF, which the checks use.

## Tables

The cases read the DCO code-to-period table of each corner from tests/cases/dco_table_typ.json,
dco_table_slow.json and dco_table_fast.json, in the model's JSON form, with the TDC tap (`tap_s`) and the
dither step (`dither_s`) in seconds. Each holds all 256 fine codes at every coarse code: the fine stage's
own sweep (extracted from its layout, 20 ps step limit, as the dco bench takes it), placed on each coarse
code's runs at F = 0, 128 and 255 by the mean offset at those codes (clockgen/tables.py, stage_rows). A
reversed step is the dco bench's row to judge, so the tables are read as measured and the logic has to lock
through one; the present tables hold none. Several cases scale a table by a constant factor, which keeps
its shape and moves the target against its bands.

Each table records SHA-256 hashes of the files that made it, in two parts: the DCO part (spice/dco_core.sp,
spice/dco_fine.sp, spice/dco.sp and layout/dco_fine.py, which stands for the extracted netlist) and the TDC
part (spice/tdc.sp). The bench fails before it builds ctrl when a table is missing or a hash differs, and
names the command that remakes it: `make tables CORNER=X`, or `python3 -m clockgen.tables --corner X --part
tdc` (about 30 s) when only tdc.sp changed. The tables were made on the drawn fine stage (1,022, 1,043 and
937 s of CPU at typ, slow and fast), and their TDC part again on the present bank of clocked-inverter
latches (22 s of CPU at typ; taps of 32.02, 45.02 and 23.32 ps at typ, slow and fast).

On these tables the bench passes all 31 cases with no unknown output (`signoff sim signoff/clockgen.toml
logic --out build/logic_sim`, 21.4 s of CPU), where the tables of the first fine stage left three
fine_segment cases across F = 128 missed (design review, finding 12). The bench run on a copy of the tree
with the fault logic_band_settle (signoff/faults/logic_band_settle.patch) applied missed three cases: both
band_search_run_low cases, at typ and slow, and fine_segment across F = 128 at slow.

## Cases

N is 12 unless given. "In lock" means 64 cycles after the lock flag rises, over which lock must hold, no
flag may rise, K must stay, F must keep off both rails, out_en must stay high, and the plant's DCO phase
against N x FREF must stay within 0.25 UI (one fine code of frequency error moves it half a UI or more).

| Case | Table | Checks |
|---|---|---|
| reset_outputs_known | none | No output bit x or z during reset with every input unknown, nor for 16 cycles after release (reg_rdata read at every address). RUN, out_en, lock, lol and cal_fail low, cal_valid clear, CTRL.dither set, NDIV within 8 to 12. Writes the count of unknown bits for `unknown_outputs`. |
| lock, each corner, N = 8 and 12 | corner's own | Lock within 1,000 cycles (the specification's 20 us). In lock, mean F at least 16 codes from either end, COARSE and FINE reading back K and F, TV within 5 % of the plant's period in taps, and the model's bandwidth with the measured KDCO and TV (model.loop_gain and model.bandwidth) within 1.6 to 2.4 MHz with at most 1 dB of peaking. STATUS shows lock and cal_valid. |
| band_boundary, each corner, above and below | scaled so that K's search code (F = 21) lies 0.5 MHz below or above the target | As lock, and the search picks K - 1 or K with F settling clear of the ends (review finding 5). |
| fine_segment, each corner, varactor, across and legs | scaled so that the target needs F = 64, 128, or a code above 144 that the search still sends to the same K, at the table's calibration code, where every fine code was measured | As lock, the search keeps that K, and the model's bandwidth and peaking hold with the KDCO measured around the acquired code (finding 4). |
| target_out_of_range, fast and slow | typical, scaled so that K = 0, F = 0 is 10 % slower than the target, or K = 15, F = 255 10 % faster | cal_fail within 1,000 cycles and never lock. For 64 cycles after, cal_fail stays, lock and out_en stay low, RUN, SEL and F no longer change, STATUS shows cal_fail without cal_valid. |
| loss_of_lock | typical | In lock, every reference edge 3 ns late: lol within 16 cycles, still set after the loop locks again, and clear on the edge after CTRL.lol_clear. |
| wake_stale_capture | typical | Lock, standby, wake with the stale capture at k0 (finding 6). RUN and out_en rise on k0 = w + 1, lock low on k0 + 1 and high again within 32 cycles of k0, F off the rails and within 8 codes of its mean before standby, K unchanged. |
| code_load_wake | typical | COARSE, FINE (with its fraction), KDCO and TV written as the table gives them for N = 12, then CTRL.load with standby, and wake written on the eighth edge after the load. RUN, out_en and lock low until the wake, RUN on k0 = w + 1, SEL at the loaded K, lock within 32 cycles of k0, F within 8 codes of the loaded code, cal_valid set and COARSE and KDCO reading back. |
| ndiv_write_in_standby | typical | Lock at N = 12, standby, NDIV = 8: cal_valid clears, writes of 7, 13, 0 and 15 leave NDIV at 8, and wake runs a band search and locks at N = 8 as in lock (review case R3). |
| band_search_run_low, typ and slow | corner's own | Through the cold start, RUN is low on the edge before and on the edge of every change of SEL or EN, and SEL changes at least twice (review case R1). |
| out_en_sequence | typical | out_en low from the start write until lock, low on the edge before RUN falls for the recalibration that an NDIV write while running starts, low until the new lock, falling on s + 1 ahead of RUN on s + 2 in standby, low through standby, and rising with RUN on the wake edge k0 (review case R5). |

A stale count or reading taken as the wake reference is an error of a CKV edge or more, which would move
F by Kp/KDCO (over 10 codes) at once, so the 8-code bound of the wake case catches it.

## Fault

signoff/faults/logic_band_settle.patch is a deliberate test bug for sign-off's fault run: the band
search skips its settling edge, so RUN rises on the edge where SEL and EN change. It applies to a copy of
the project with `patch -p1`, and the bench on that copy gave failures = 14 against 10 on the clean
RTL. Both band_search_run_low cases fail (SEL changed with RUN high at edges 4, 26, 48 and 70 of the
cold start), and the shifted windows also move the measured KDCO so that fine_segment typ varactor and
slow across miss the bandwidth (2.40 and 3.39 MHz). Sign-off can only see the fault once the clean RTL
passes every case. On the tables of the drawn fine stage the clean RTL passes all 31 cases and the copy
with the fault misses three (section Tables), so the fault is now seen.

## Runs and failures

The figures below come from `signoff sim signoff/clockgen.toml logic`, the RTL in Icarus against the
model's plant on the typical and slow tables (schematic DCO, open-ring delays of the dco bench). No fast
table existed yet, so every fast case misses on the missing file. The run took 18.9 s of CPU and 20 s of
wall time, of which about 5 s is the build and the simulator's start.

| Figure | Value |
|---|---|
| failures | 10 of 31 (7 of them the missing fast table) |
| unknown_outputs | 0 |
| cold start to lock | 241 to 440 cycles (4.8 to 8.8 us) |
| bandwidth in the model with the measured KDCO and TV | 1.70 to 2.37 MHz, 2.69 MHz at typ across F = 128 |
| relock after wake, and after a code-load | 10 cycles after k0 |
| loss of lock after a 3 ns step | 4 cycles |
| cal_fail for a target beyond either end | 112 and 115 cycles |

Failures met:

- fine_segment typ across gives 2.69 MHz. The logic measured KDCO = 0.00590 UI per cycle per code over
  the acquired code plus and minus 16, which the table's secant there confirms (0.0057 to 0.0058), but
  the typical fine curve steps 1.2 to 1.7 ps a code around F = 128 against about 0.8 ps either side, so
  the local gain is 22 % above the measured one. This is the uneven interpolator step of the DCO, not a
  logic fault, and the case stays failed until the fine stage's steps even out.
- The tables were made again with the fine sweep at a 10 ps step limit and the TDC's clocked-inverter
  sample bank (`make tables CORNER=X`). The settled typical curve still steps more around F = 128 than the
  32-code mean, and so do the slow and fast ones now: the bench (`signoff sim signoff/clockgen.toml logic`)
  gives 3 failures of 31, fine_segment across at every corner, with loop gains of 1.252, 1.145 and 1.146
  and bandwidths of 2.79, 2.43 and 2.43 MHz at typ, slow and fast. The earlier tables, from the 20 ps
  sweep, gave 2.69 MHz at typ and hid the other two under the sweep's scatter. The tables of the drawn fine stage, whose
  steps are even across F = 128, clear all three.
- out_en rose when the loop closed, 96 cycles before lock in the cold start and 8 cycles before it in
  a recalibration, while review case R5's fix releases it at lock. The logic now releases it at lock.
- On wake, out_en rises with RUN on k0. The cases first expected it with the first valid sample
  (k0 + 1), but the ring restarts from a static state at the kept codes with whole pulses, and the lock
  run reads CLK_OUT from edge k0 + 1, so the cases now expect it with RUN.
- Before the corner tables existed, the cases were run on a copy of the project with stand-in linear
  tables built from the README's DCO range figures. There, with TAPS = 128, lock fast N = 8 read TV as
  73.5 taps against 109, because the TDC line was shorter than 1.5 CKV periods at 400 MHz and the
  reading saturated. With TAPS = 180 it reads 108.25. The logic's TV window did not flag the short
  reading.
