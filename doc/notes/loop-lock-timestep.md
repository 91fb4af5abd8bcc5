# Lock run stopped on a time step too small

A hand run of the loop bench at typical on the rebuilt fine stage's schematic, before the stage was drawn
(`signoff sim signoff/clockgen.toml loop --corner typ --out build/me/loop_typ`), lost its lock run:
ngspice stopped at 119.84 ns with "Timestep too small" after singular-matrix warnings on the internal gate
node of the TDC's ckn driver (xpll.xtdc.xmkap, a two-finger PMOS). The relock run of the same bench finished.
The stop came between reference edges, while the logic drew its cycle current.

We did not find the cause. The same lock run on the extracted fine stage with the folded core drivers,
whose retained code is F = 175.45 instead of 221.22, finished at every corner, in hand runs and in both whole
CI runs. The bench fails with ngspice's message when a run stops, so a recurrence shows in CI rather than
passing unseen.
