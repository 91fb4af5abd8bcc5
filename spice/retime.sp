* retime: fref_b sampled on the rising edge of ckv, ckr passed on the next falling edge

.subckt retime fref_b ckv ckr vdd vss

* local clocks
XMC1P ckvb ckv vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; drives XMC2 only, about 3 fF on ckv
XMC1N ckvb ckv vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC2P ckd ckvb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u   ; sense-amplifier tail and precharge
XMC2N ckd ckvb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMC3P ckl ckd vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u   ; gate clock, two stages behind the write gate
XMC3N ckl ckd vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD1P fb fref_b vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMD1N fb fref_b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* first stage, precharged while ckv is low, deciding once ckv rises
XMT tail ckd vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u   ; tail, sets the decision speed
XMI1 xa fref_b tail vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
XMI2 xb fb tail vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
* fref_b still slews after the edge and turns one input device off, which left the pair with no path
* to regenerate on that side and stretched a decision near the balance point to 750 ps. A bypass on
* each side keeps both sides regenerating whatever the input does.
XMB1 xa ckd tail vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; bypass, 0.4 of the input device
XMB2 xb ckd tail vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX1N oa ob xa vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   ; cross-coupled pair, small tau
XMX2N ob oa xb vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMX1P oa ob vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMX2P ob oa vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMP1 oa ckd vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u   ; precharge, has half a period
XMP2 ob ckd vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP3 xa ckd vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMP4 xb ckd vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
Cw_oa oa vss 1f   ; 10 um of Metal2, matched with ob
Cw_ob ob vss 1f

* metastability filter
* Each write enable rises only when its output of the sense amplifier leads the other by a
* threshold, so both stay off while it is undecided or precharged and the hold latch keeps its state.
XMS1P set oa ob vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   ; source on the opposite output
XMS1N set oa vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMR1P rst ob oa vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMR1N rst ob vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* hold latch, written only while ckv is high
* ckv itself gates the writes, so they stop at the falling edge two stages before ckl opens the gate
* below, and a decision that comes later than half a period is dropped and taken again one period later.
XMW1N sb set wa vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u   ; write stack, about 3x the keeper
XMW2N sa rst wb vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMG1N wa ckv vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u   ; write gate, as wide as the write device
XMG2N wb ckv vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* A write cut short at the falling edge leaves sa and sb near mid-supply, so the pair must resolve in
* a few tens of picoseconds before ckl opens the gate. With 0.8/0.4 um it took 400 ps.
XMK1P sb sa vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u   ; keeper pair, strong for a short tau
XMK1N sb sa vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMK2P sa sb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMK2N sa sb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* gate, transparent while ckv is low
* The hold latch is settled by the falling ckv edge, so ckr moves only with that edge.
XMY1N yb ckl ya vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u   ; clock on top, the stack's inner node is low before the edge
XMY2N ya sa vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMY3N y ckl yc vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMY4N yc sb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMH1P yb y vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u   ; raises yb into the buffer gate, a third of the stack
XMH1N yb y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMH2P y yb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; y drives only XMH1, keeper size
XMH2N y yb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ckr buffer, fanout about 3.5 a stage into 0.5 pF
XMO1P o1 yb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMO1N o1 yb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMO2P o2 o1 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMO2N o2 o1 vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMO3P ckr o2 vdd vdd sg13_lv_pmos w=88u l=0.13u ng=16 as=18.37p ad=16.72p ps=105.68u pd=94.08u   ; 60 ps edges into 0.5 pF
XMO3N ckr o2 vss vss sg13_lv_nmos w=44u l=0.13u ng=8 as=10.01p ad=8.36p ps=58.64u pd=47.04u
Cw_o2 o2 vss 3f   ; 30 um of Metal2 across the output stage fingers
Cw_ckr ckr vss 5f   ; 50 um of Metal2 to the TDC sample bank
.ends
