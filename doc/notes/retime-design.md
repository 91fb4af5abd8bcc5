# Retime

The retime block turns the first falling CKV edge after FREF_B rises into CKR, which stops the TDC and captures the divider count. It samples fref_b with a sense amplifier clocked by the inverted ckv, holds the decision in a slave latch and drives ckr through a three-stage buffer sized for 0.5 pF. ckr rises at the first falling ckv edge after fref_b rises and falls at the first falling edge after fref_b falls.

| Port | Direction | Meaning |
|---|---|---|
| fref_b | in | Buffered reference from the TDC receiver |
| ckv | in | DCO clock, sampled on its falling edge |
| ckr | out | Retimed reference, clocks the sense-amplifier bank and the count capture |

## Sampling

While ckv is high the sense amplifier is precharged. When ckv falls, ckvb turns on the tail, and the input pair compares fref_b with its inverse (fb), so the cross-coupled pair settles to one side. The outputs move only after the edge, which keeps the clock-to-ckr delay constant for any fref_b that arrives ahead of the sampling instant. A master-slave latch did not have this property (see the note "Retime latch let fref_b through").

The slave is written through a metastability filter. Each write enable (set, rst) is a PMOS whose source sits on one sense-amplifier output and whose gate sits on the other, so it conducts only once the outputs differ by more than a threshold. While the sense amplifier is precharged or still undecided, both enables stay off and the slave keeps its state. A late decision therefore gives a late ckr edge but never a runt or a second edge. If the sense amplifier has not decided by the time ckv rises again, the precharge clears it and the next falling edge takes fref_b, one CKV period later.

The sampling instant lies after the ckv edge, because ckvb and the tail add delay. At typical the sense amplifier balances when fref_b arrives 45 ps after the falling ckv edge at the pins. Earlier fref_b is taken on that edge, later fref_b on the next one.

## Results

All figures are schematic level, from `benches/retime.sp` at 1.2 GHz ckv with 0.5 pF on ckr. Delays are measured from the falling ckv edge at the pins to ckr at half supply, and edges are 10 % to 90 %. Ten fref_b offsets are run, from -200 ps to +200 ps, including 0 ps and the balance point at typical. A run counts as clean when ckr crosses 10 %, 50 % and 90 % of the supply exactly once while rising and then falls.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| ckv fall to ckr rise, fref_b early (ps) | 350 | 488 | 256 |
| ckv fall to ckr fall, fref_b early (ps) | 475 | 657 | 345 |
| ckr rise and fall times (ps) | 59, 53 | 82, 75 | 43, 40 |
| Longest ckr rise delay over the offsets, same edge (ps) | 755 at +45 ps | 628 at +55 ps | 335 at +31 ps |
| Clean at every offset (retime_clean) | 1 | 1 | 1 |
| Supply, average over 7.5 ns with one ckr rise (uA) | 190 | 178 | 203 |

The clock-to-ckr delay of 350 ps at typical misses the aim of about 150 ps. The sense amplifier takes about 130 ps from ckvb to a write enable, and three buffer stages into 0.5 pF take another 150 ps. Making the sense amplifier larger or smaller made it slower. The TDC line must therefore span one CKV period plus 256 ps at fast, 2.76 ns at 400 MHz. The buffer is sized for 0.5 pF, while the TDC's sense-amplifier bank presents about 0.33 pF and the count capture adds some 20 fF, so the real edges and delay will be slightly shorter.

A bisection on the offset at every corner, outside the bench, found the balance points above and showed a clean ckr at every step, with rise delays of up to 1.3 ns at slow. The bench has also been run at 1.7 GHz at fast, where every offset was clean and the delay was 256 ps.

The load on ckv is 7 to 8 fF at typical, from a small-signal AC analysis with ckv at either rail.
