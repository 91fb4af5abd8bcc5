# Retime latch let fref_b through

The first retime flop was a master-slave pair of clocked-inverter latches with the same metastability filter in front of the slave. Its clock-to-ckr delay was 254 ps when fref_b led the falling ckv edge by 200 ps, but it grew steadily to 518 ps as fref_b moved up to 30 ps before the edge. The master was transparent until the edge and took about 165 ps from fref_b to its write enable. Any fref_b arriving within that time reached ckr through the data path, so ckr followed fref_b rather than ckv over a window of about 170 ps. The TDC measures the time from FREF_B to CKR, so it would have read a nearly constant value over a fifth of the period at 1.2 GHz.

We replaced the master with a sense amplifier that is precharged while ckv is high and decides only after ckv falls. The delay is now 350 to 355 ps for any fref_b up to 5 ps before the edge at typical. It rises only within about 20 ps of the balance point, where the sense amplifier is slow to decide.
