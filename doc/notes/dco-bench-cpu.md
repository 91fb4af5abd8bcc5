# DCO bench runs past its CPU budget

The dco bench must finish within 10 minutes of CPU at every corner, and sign-off stops it after 15 minutes. The first bench needed an estimated 40 minutes at typical. It measured one code at a time, each with pulses as long as half the period, so a fine code took about 2 ns of simulated time, and the open ring had about 1,870 transistors (1,536 of them in dco_fine).

Here the cost of a run is close to the transistor count times the simulated time. The 20 ps step limit sets about 62 accepted points per ns whatever the tolerances, and each point takes about 3.9 Newton iterations of 8 us per transistor. With 984 transistors that is about 1.9 s of CPU per ns. A 30 ps limit moved every delay by about 5 ps and the fine steps by up to 0.2 ps, and a 40 ps limit with trtol = 1 cost more and was worse, so the limit stays at 20 ps (MAX_STEP in the bench). A looser reltol or vntol saved under 5 % of the iterations.

We changed both factors:

- dco_fine went from 1,536 to 650 transistors. The legs lost their local inverter and their clocked inverters (four devices a leg instead of ten), and the 128 dummy units became one device of 130 fingers.
- The open ring now carries several edges at once. A code only has to hold while its edges cross the part of the ring that it acts on, so each slot is a falling and a rising launch a few hundred ps apart, and the next code is set while its first edge is still upstream (see "Open-ring launch pulses in the DCO bench").
- The three coarse sweeps run in one transient after a single pilot run of four codes, and the fine sweep takes its delay estimates from the coarse run, so it needs no pilot of its own.

The bench prints cpu_s. The figures it gave are in the DCO design note.

The bench was still far over budget at slow and fast (936 s and 1,334 s), and under the load of a whole
CI run the fine run at fast took over 28 minutes of CPU. `rusage all` on a 4 ns piece of that run showed
why: the default sparse solver spent 35.5 s of the 53.5 s in factoring the matrix, because va, vb and
fine_out each reach 128 legs or units. With `.option klu` (now in the [spice] options of
signoff/clockgen.toml, so every deck gets it) the same piece took 13.3 s with the same 294 points and
1,625 iterations, and the whole bench at fast took 774 s with the same figures to the last digit.

## Cost of a run and what limits it

The bench prints the CPU seconds, accepted points and simulated time of every ngspice run on its error
stream (in command.log under `signoff sim`), and the sum as cpu_s. The figures below are schematic level,
from one bench at a time under `signoff sim signoff/clockgen.toml dco --corner X --samples 0`, and for the
sample from a hand run of the bench with SIGNOFF_SEED = 1 and the typical header with the kit's mismatch
sections, as sign-off writes it for the first sample. Other engineers' runs shared the machine, so the CPU
of one deck moved by up to 15 % between runs with the same accepted points. Before is the bench as of the
last whole CI run, after is the present one.

| CPU seconds (accepted points) | typ before | typ after | slow before | slow after | fast before | fast after | sample 1 before | sample 1 after |
|---|---|---|---|---|---|---|---|---|
| Ring, K = 0, F = 0, 6.5 ns | 7 (340) | 9 (340) | 7 (340) | 10 (340) | 9 (340) | 9 (340) | 10 (340) | none |
| Ring, K = 15, F = 255, 21.0 ns | 23 (1,062) | 26 (1,062) | 23 (1,062) | 28 (1,062) | 27 (1,062) | 32 (1,062) | 26 (1,062) | none |
| Pilot | 18 (1,005) | 22 (1,005) | 31 (1,353) | 29 (1,353) | 15 (777) | 20 (777) | 18 (1,007) | 35 (1,689) |
| Coarse run | 111 (6,144) | 113 (6,144) | 126 (7,394) | 157 (7,394) | 107 (5,309) | 117 (5,309) | 118 (6,176) | 132 (6,188) |
| Fine run | 274 (15,517) | 308 (15,517) | 410 (20,216) | 408 (20,216) | 259 (13,176) | 319 (13,176) | 302 (15,965) | 345 (15,840) |
| Bench, cpu_s | 443.6 | 477.1 | 606.4 | 632.7 | 425.4 | 496.8 | 484.5 | 512.6 |

The per-run figures of the before runs are ngspice's own analysis times, because that bench printed only
its total. The slow corner takes more than the 10 minutes of CPU that the bench should stay under, before
and after. The decks of the corner runs are the same as before, and so are their figures to the last
printed digit:

| Figure | typ | slow | fast |
|---|---|---|---|
| fmax_mhz | 955.71 | 666.89 | 1334.40 |
| fmin_mhz | 227.99 | 162.68 | 312.61 |
| overlap_pct | 45.77 | 39.89 | 50.63 |
| step_min_ps | -2.3653 | -7.6557 | -1.5071 |

A mismatch sample is read for step_min_ps alone, so it now runs no ring (sign-off sets SIGNOFF_SEED for a
sample and leaves it empty for a corner). Its pilot then takes the bounds that hold at every corner, which
makes it 32.0 ns long instead of 18.3 ns, and its pulses follow the open-ring period at K = 0, F = 0, which
is about 1 % longer than the ring's. So sample 1 simulated 356.8 ns instead of 366.9 ns (23,717 accepted
points instead of 24,550), only 3 % less, and its CPU rose with the load on the machine. Sample 1 gave
step_min_ps = -2.8925 after and -6.0047 before. We take the difference for the scatter described in "DCO
open-ring steps depend on the launch schedule", since slots that move by a few picoseconds draw a new
scatter of up to about 2.5 ps on every step. Sign-off's own run of the first two samples (`signoff sim
signoff/clockgen.toml dco --corner typ --samples 2`, two runs side by side) wrote the same header, printed
no ring figures for them and gave step_min_ps = -2.8925 and 0.3145 (543.0 and 537.1 s of CPU), so the row
dco_monotonic_mismatch is judged from them as before.

The corner runs could not be shortened without moving their figures. We tried these changes at typical in
hand runs of the bench's functions on the bench's corner header, each against the bench's own fine run:

- Pulses lengthened by each slot's own rise and fall difference instead of the largest in the run cut the
  fine run from 220.6 to 182.2 ns, but from F = 157 on no fout edge came out. The gap between two slots
  left va high for only 0.27 ns there, and the va driver swallowed the pulse.
- Pulses that also keep the base length at va (192.5 ns) ran to the end, with 14,787 points against 15,517,
  but they moved the periods by -41 to +48 ps and single steps by up to 9 ps.
- A base pulse of 0.2 of the fastest period with the same per-slot pulses (137 ns) was swallowed at va
  from the first kept slot on.
- reltol = 3e-3 on the first 60 fine codes (54.5 ns) gave the same 3,833 accepted points and 4 % less CPU,
  and moved single steps by up to 0.033 ps, so the tolerance stays.

The accepted points are not set by the tolerances. The 20 ps limit gives 50 points per ns, and every corner
of a PWL source (four per slot in the launch source and two per control-line change) adds about three more,
so the fine run takes 70 points per ns and the coarse run 63. A 21.3 ns piece of the fine run took 1,635
points with PWL sources and 1,072 with the same waveforms as behavioural pwl functions of time, which set
no breakpoints, but those moved the steps (see "DCO open-ring steps depend on the launch schedule"). Moving
the select lines together with the enables would take 8 ns off the 97.9 ns coarse run at typical, since the
taps are low whenever a code changes, but it moves the coarse slots, so we left it out like the other
timing changes.
