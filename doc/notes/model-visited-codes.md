# Model bench measured every fine code

The model bench timed all 256 fine codes on the fine stage's 20 ps deck at every corner (784 to 811 s of CPU
under CI's load, some 80 % of the bench), although the model reads only a few tens of them. On the DCO tables
in tests/cases the cold starts at N = 8 to 12, the loop gains and the quantization jitter read 30 to 43
distinct fine codes a corner: the band-search code, the normalization's codes, the codes the loop visits
while it locks and tracks, and four codes either side of each acquired code for the mean step.

The bench now measures the codes the model reads and no others. The first deck holds every 32nd code, the
band-search code F = 21 and F = 255. The model then runs at every N on a table that is straight between the
codes measured so far, and every code it read that is not measured yet goes into the next deck. Once a
round reads only measured codes, the model has run on exactly the periods it would have read from the full
sweep. In a deck, every run of consecutive codes is led by the code below its first, so each measured code
still follows a one-line step of the fine code, as it does in the full sweep.

At fast the two benches agree (`signoff sim signoff/clockgen.toml model --corner fast`, schematic with the
extracted fine stage, runs new_model_fast and base_model_fast side by side):

| Figure | Full sweep | Measured codes |
|---|---|---|
| Fine codes measured, decks | 256, 1 | 53, 3 |
| CPU of the fine-stage decks | 1,005 s (19,463 points) | 438 s (8,139 points) |
| CPU of the bench | 1,176 s | 608 s |
| Periods at the 53 codes | | within 0.003 ps |
| Cold start, K and F at N = 8 to 12 | | the same |
| Bandwidth at N = 8 | 2.0355 MHz | 2.0347 MHz |
| Bandwidth at N = 9 to 12 | | within 0.1 kHz |
| Quantization jitter at N = 12 | 3.920 ps | 3.939 ps |

At typ the CI run's model bench (below) against a full sweep run alone afterwards (run base_model_typ)
gave periods within 0.006 ps at the 51 codes, the same cold-start times and coarse codes, fine codes within
0.02 of a code, gain ratios within 0.4 %, bandwidths
within 0.5 % (2.0551 against 2.0647 MHz at N = 10) and quantization jitter 6.606 against 6.633 ps. Single
steps between measured neighbours moved by 0.0025 ps rms, under a tenth of the 20 ps deck's own grid residue
(about 0.034 ps rms at typ, note "Fine deck cost"), so one lead slot a run of codes was kept.

In the CI run of the relock-flag commit the bench measured 51, 47 and 53 codes at typ, slow and fast in
three decks each, for 385, 359 and 434 s of CPU under CI's load, and the whole bench took 568, 562 and 608 s
against 946, 935 and 967 s with the full sweep in the CI run of the progress commit.

The jitter run is 16,384 cycles of the dithered loop, so periods 0.003 ps apart move it by 0.5 %. A deck
with jumps costs about 4.2 s of CPU a slot against 3.1 s in the full sweep, because the lines of a jump all
move at once.

## A lever not taken

The dco bench's coarse open-ring runs were tried with trtol = 100 at typ, run alone (runs coarse/base, a and b). At the 20 ps step limit
they saved 6 % (209 against 222 s) with steps within 0.06 ps. At 37.5 ps they saved 32 % but moved the
periods by about 65 ps (1.5 %), which shifts the overlap rows, so neither was kept.
