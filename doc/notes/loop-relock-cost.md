# Relock run beside the lock run

Every loop row is to come from two transistor runs side by side at every corner. On the first 180-tap
loop deck (3,697 transistors with the new retime and output buffer) the runs cost, in CPU seconds with
accepted points, at typical:

| Run | CPU | Points | From |
|---|---|---|---|
| Ring runs for the first estimate | 77 | 7 runs | `signoff sim signoff/clockgen.toml loop --corner typ` |
| Code run, 14 burst edges and 45 ns of ring | 570 | 4,714 | same run |
| Lock run, wake and 9 cycles | 1,182 | 9,245 | same run |
| Relock run, wake, step at k0 + 2, stopped at the lock flag | 1,873 | 15,160 | same run |

Those are figures of one run with about six other simulations beside it. Sign-off starts the dco bench's
nine runs first, so the loop corners start about ten minutes into CI. Under CI's load every run takes 1.3
to 2 times its CPU alone, and the relock run after the lock run would have put CI at about 65 to 80
minutes against 60. So the relock run first ran outside CI (`make relock`), and the rows relock,
agree_settle and agree_overshoot stayed on the pending list.

## What brought it into CI

- Register writes before the wake come on a burst of reference edges 2 ns apart while the ring is stopped,
  so the standby part of a run costs about 40 s instead of about 250 s at 50 MHz.
- The TDC's sample bank is a clocked-inverter latch a tap instead of a StrongARM latch (note "TDC sample
  bank cost"). The loop deck lost 1,073 of its 3,697 transistors, and the TDC's own bench runs 2.4 times
  faster.
- The loop bench runs the lock run and the relock run side by side after the code runs, in two ngspice
  processes of one thread each, and measures the model's table beside the relock run once the lock run is
  done. A corner's wall time is then the ring runs, the code runs and the relock run.

A looser vntol and abstol (1e-4 and 1e-10) took 2 % of the iterations out of the code run, too little to
keep. Running the relock at N = 8 was not needed. The costs of the present runs and CI's wall time are in
the README.

## The first relock run at slow stopped too early

The run stops once a bench marker (the end of the 16-cycle window) and the lock flag are both up. The
marker first rose 1.5 ns after the last window edge, and at slow the run stopped before the CKV edge that
follows it (the last CKV rising edge at 395.96 ns, the window edge at 396.06 ns), so the response could
not be read ("reference edge 17 ... lies outside the clock edges"). The marker now rises one and a half
CKV periods plus 0.5 ns after that edge, and the rerun at slow read its figures.

The window has since gone. The run ends when the lock flag rises, and the marker only holds it on to the CKV
edge after edge k0 + 15, whose dither bit completes the LFSR state that the model's run starts from. The
flag rose 19 to 20 cycles after the wake in the runs so far, later than the marker, so the relock run costs
what it did with the window (14,536, 13,746 and 14,021 accepted points at typ, slow and fast in the CI run
of the relock-flag commit, against 14,536, 13,746 and 14,026 with the window).
