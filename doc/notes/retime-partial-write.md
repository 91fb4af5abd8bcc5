# Retime hold latch left at mid-supply

At 1.2 GHz the sense amplifier's slowest decisions end near the falling ckv edge. In the first version the hold latch was written while ckvb already opened the gate, and a decision that ended there passed to ckr 300 ps late (typ, `benches/retime.sp`). Moving the gate to ckl, two stages behind the write gate, did not remove it. A write cut short by the write gate left sa and sb at 0.56 and 0.60 V, and the 0.8/0.4 um keeper pair, loaded by the gate's stacks, took about 400 ps to resolve.

We doubled the keeper pair to 1.6/0.8 um and the write stack to 4 um. At 400 MHz ckr is now on its slot at every offset down to 10 as at every corner. At 1.2 and 1.6 GHz a window of about 10 fs around the balance point still gives ckr up to 340 ps late, and three runts at 1.6 GHz at typical. It is listed as open in "Retime".
