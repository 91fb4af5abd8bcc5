# Retime sweep walk missed the wrap

The sweep deck (`benches/retime_tdc.sp`) finds the balance point by bisection on the first CKV edge after the operating point and then walks FREF_B across it in 1 ps steps on a running clock. The running walk moves on to the next sampling edge earlier than the bisection says, by an amount that depends on the corner. With the FREF source edge counted from the CKV source edge, schematic:

| Corner | Bisection, taken and dropped (ps) | Walk, last taken and first dropped (ps) | Run |
|---|---|---|---|
| typ | 30, 31 | 24.5, 25.5 | walk starting two CKV periods in, 17 steps |
| slow | 55, 56 | 48.5, 49.5 | the same, FREF high for 1.5 periods |
| fast | 9, 10 | 7.5, 8.5 | walk starting two CKV periods in, 17 steps |
| fast | 9, 10 | 6.5, 7.5 | walk starting one CKV period in, 7 steps |
| fast | 9, 10 | 7.5, 8.5 | walk starting one CKV period in, 10 steps, wrap at the tenth |

A walk of seven steps from 3 ps ahead of the bisection's point therefore failed at typ, where every step was dropped, and at fast the wrap fell at its second step, one too early for the check (`python3 -m clockgen.deck benches/retime_tdc.sp --corner typ|fast`). The operating point leaves the retime's hold latch at mid-supply (sa and sb at 0.62 V at typ), but starting it from a held low sample with an initial condition gave the same bisection (30 and 31 ps at typ), so that is not the cause. We did not trace the offset further. It may come from the first CKV or FREF edge after the operating point, and a bisection on the second CKV edge would show that at about 10 s more CPU a run.

At fast the offset was 2 ps when the wrap came at the second edge of the walk and 1 ps when it came at the tenth, so it also depends on how many reference edges went before. FREF_B to CKR shrinks by about 1.1 ps a step where 1 ps is expected, at every corner, which points the same way. A walk that starts 10 ps ahead and stops 1 ps short of the bisection's point therefore failed at fast, with the wrap at its last step.

The walk now starts 9 ps ahead of the bisection's point and ends on it, ten steps in all, which puts the wrap between its third and ninth step for offsets of 1 to 7 ps. The deck still fails if the wrap has fewer than two steps on either side.
