* retime: fref_b sampled on the falling edge of ckv, then the ckr buffer

.subckt retime fref_b ckv ckr vdd vss

* sampling clock and data polarities
XMC1P ckvb ckv vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u   ; the only load on ckv, about 8 fF
XMC1N ckvb ckv vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMD1P fb fref_b vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMD1N fb fref_b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* sense amplifier, precharged while ckv is high, deciding once ckv falls
* We sample with a sense amplifier rather than a master latch because its outputs move only after
* the edge. A latch lets a late fref_b through its master, so ckr follows fref_b instead of ckv.
XMT tail ckvb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u   ; tail, sets the decision speed
XMI1 xa fref_b tail vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
XMI2 xb fb tail vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
XMX1N oa ob xa vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   ; cross-coupled pair, small tau
XMX2N ob oa xb vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMX1P oa ob vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMX2P ob oa vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMP1 oa ckvb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u   ; precharge, has half a period
XMP2 ob ckvb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP3 xa ckvb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMP4 xb ckvb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
Cw_oa oa vss 1f   ; 10 um of Metal2, matched with ob
Cw_ob ob vss 1f

* metastability filter
* Each write enable rises only when its output of the sense amplifier leads the other by a
* threshold, so both stay off while it is undecided or precharged and the slave keeps its state.
XMS1P set oa ob vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   ; source on the opposite output
XMS1N set oa vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMR1P rst ob oa vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMR1N rst ob vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* slave latch
XMW1N sb set vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u   ; write, about 6x the keeper
XMW2N sa rst vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMK1P sb sa vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u   ; keeper pair
XMK1N sb sa vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMK2P sa sb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMK2N sa sb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* ckr buffer, fanout about 3.5 a stage into 0.5 pF
XMO1P o1 sb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMO1N o1 sb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMO2P o2 o1 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMO2N o2 o1 vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMO3P ckr o2 vdd vdd sg13_lv_pmos w=88u l=0.13u ng=16 as=18.37p ad=16.72p ps=105.68u pd=94.08u   ; 60 ps edges into 0.5 pF
XMO3N ckr o2 vss vss sg13_lv_nmos w=44u l=0.13u ng=8 as=10.01p ad=8.36p ps=58.64u pd=47.04u
Cw_o2 o2 vss 3f   ; 30 um of Metal2 across the output stage fingers
Cw_ckr ckr vss 5f   ; 50 um of Metal2 to the sense-amplifier bank
.ends
