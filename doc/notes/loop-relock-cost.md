# Relock run does not fit CI beside the lock run

Every loop row is to come from two transistor runs side by side at every corner. On the 180-tap loop deck
(about 3,600 transistors with the new retime and output buffer) the runs cost, in CPU seconds with
accepted points, at typical:

| Run | CPU | Points | From |
|---|---|---|---|
| Ring runs for the first estimate | 77 | 7 runs | `signoff sim signoff/clockgen.toml loop --corner typ` |
| Code run, 14 burst edges and 45 ns of ring | 570 | 4,714 | same run |
| Lock run, wake and 9 cycles | 1,182 | 9,245 | same run |
| Relock run, wake, step at k0 + 2, stopped at the lock flag | 1,873 | 15,160 | same run |

Those are figures of one run with about six other simulations beside it. The code run and the lock run
come one after the other, so the lock bench alone takes about 1,900 s, and the relock run would add about
700 s to the longest chain of every loop corner. Sign-off starts the dco bench's nine runs first, so the
loop corners start 10 to 20 minutes into CI. Under CI's load every run takes 1.3 to 2 times its CPU alone,
and the relock run would put CI at about 65 to 80 minutes against 60.

With the register writes on a 2 ns burst (below), `make relock` took 1,619 s of CPU and 13,873 points for
the relock run at typical and 1,755 s and 13,461 points at fast, and the lock bench 1,219 s in all at
typical (ring runs 73 s, code run 320 s, lock run 826 s), each beside six to ten other simulations.

So the relock run is built in the loop bench (`python3 -m clockgen.benches.loop relock`) and runs as
`make relock CORNER=...` with its figures recorded in the README, and the rows relock, agree_settle and
agree_overshoot stay on the pending list until the loop costs less. What we tried and what is left:

- Register writes before the wake come on a burst of reference edges 2 ns apart while the ring is stopped,
  so the standby part of a run costs about 40 s instead of about 250 s at 50 MHz.
- A looser vntol and abstol (1e-4 and 1e-10) took 2 % of the iterations out of the code run, too little
  to keep.
- The TDC's 180 sense-amplifier flops are 1,800 of the deck's transistors and do nothing between CKR
  edges, but ngspice evaluates every device at every point. A smaller flop, or running the relock at
  N = 8 (fewer CKV edges a reference cycle), are the next steps.

## The first relock run at slow stopped too early

The run stops once a bench marker (the end of the 16-cycle window) and the lock flag are both up. The
marker first rose 1.5 ns after the last window edge, and at slow the run stopped before the CKV edge that
follows it (the last CKV rising edge at 395.96 ns, the window edge at 396.06 ns), so the response could
not be read ("reference edge 17 ... lies outside the clock edges"). The marker now rises one and a half
CKV periods plus 0.5 ns after that edge, and the rerun at slow read its figures.
