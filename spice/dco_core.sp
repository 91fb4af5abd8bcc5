* DCO coarse stage: ring NAND, segmental AND line, A and B path-select muxes, CKV buffer

.subckt dco_and2 a en y vdd vss
XMNA x a m vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u   ; minimum length keeps the slow coarse step short
XMNB m en vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMPA x a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPB x en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNI y x vss vss sg13_lv_nmos w=0.65u l=0.13u ng=1 as=0.221p ad=0.221p ps=1.98u pd=1.98u
XMPI y x vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u   ; evens the rise and fall delay of the tap
Cw_y y vss 2f   ; 20 um of Metal2 to both muxes
.ends dco_and2

.subckt dco_inv a y vdd vss
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP y a vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
.ends dco_inv

.subckt dco_decode a b yb y vdd vss
XMNA yb a m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; static select lines, minimum size
XMNB m b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPA yb a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPB yb b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNI y yb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPI y yb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
.ends dco_decode

* first mux level, one per tap and mux
.subckt dco_tap_cinv a en enb y vdd vss
XMPI q a vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u   ; every tap sees the same two mux inputs whatever K is
XMPE y enb q vdd sg13_lv_pmos w=0.8u l=0.13u ng=2 as=0.272p ad=0.136p ps=2.28u pd=1.48u   ; two fingers share the output diffusion, a quarter of the load on ga
XMNE y en r vss sg13_lv_nmos w=0.5u l=0.13u ng=2 as=0.17p ad=0.085p ps=1.68u pd=1.18u
XMNI r a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends dco_tap_cinv

* second mux level, one per group of four taps
.subckt dco_group_cinv a en enb y vdd vss
XMPI q a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; drives the 5/10 um va or vb driver
XMPE y enb q vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=6.68u pd=3.68u   ; folded, the four group outputs are most of the load on ma
XMNE y en r vss sg13_lv_nmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.255p ps=3.68u pd=2.18u
XMNI r a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends dco_group_cinv

.subckt dco_driver a y vdd vss
XMN y a vss vss sg13_lv_nmos w=5u l=0.13u ng=4 as=1.275p ad=0.85p ps=10.68u pd=5.68u   ; drives 128 varactor units and 128 leg inputs, four fingers halve its drain on va
XMP y a vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.55p ad=1.7p ps=20.68u pd=10.68u
.ends dco_driver

* gate-only load standing in for a mux input
.subckt dco_mux_load a vdd vss
XMP vdd a vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMN vss a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends dco_mux_load

.subckt dco_core
+ run sel0 sel1 sel2 sel3
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ fine_out va vb ckv vdd vss

* ring-closing NAND2
XMNR1 p0 fine_out nr vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   ; wide, p0 carries the line, both muxes and the CKV buffer
XMNR2 nr run vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPR1 p0 fine_out vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPR2 p0 run vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Cw_p0 p0 vss 2f   ; 20 um of Metal2 to both muxes

* segmental AND line, gate j drives tap Pj
Xand1 p0 en0 p1 vdd vss dco_and2
Xand2 p1 en1 p2 vdd vss dco_and2
Xand3 p2 en2 p3 vdd vss dco_and2
Xand4 p3 en3 p4 vdd vss dco_and2
Xand5 p4 en4 p5 vdd vss dco_and2
Xand6 p5 en5 p6 vdd vss dco_and2
Xand7 p6 en6 p7 vdd vss dco_and2
Xand8 p7 en7 p8 vdd vss dco_and2
Xand9 p8 en8 p9 vdd vss dco_and2
Xand10 p9 en9 p10 vdd vss dco_and2
Xand11 p10 en10 p11 vdd vss dco_and2
Xand12 p11 en11 p12 vdd vss dco_and2
Xand13 p12 en12 p13 vdd vss dco_and2
Xand14 p13 en13 p14 vdd vss dco_and2
Xand15 p14 en14 p15 vdd vss dco_and2
Xand16 p15 en15 p16 vdd vss dco_and2
* gate 17 only loads P16 like the other taps
Xand17 p16 vss p17 vdd vss dco_and2

* select complements
Xsel0 sel0 sb0 vdd vss dco_inv
Xsel1 sel1 sb1 vdd vss dco_inv
Xsel2 sel2 sb2 vdd vss dco_inv
Xsel3 sel3 sb3 vdd vss dco_inv

* one-hot predecode of sel[1:0] (u) and sel[3:2] (w), shared by both muxes
Xdecu0 sb0 sb1 ub0 u0 vdd vss dco_decode
Xdecu1 sel0 sb1 ub1 u1 vdd vss dco_decode
Xdecu2 sb0 sel1 ub2 u2 vdd vss dco_decode
Xdecu3 sel0 sel1 ub3 u3 vdd vss dco_decode
Xdecw0 sb2 sb3 wb0 w0 vdd vss dco_decode
Xdecw1 sel2 sb3 wb1 w1 vdd vss dco_decode
Xdecw2 sb2 sel3 wb2 w2 vdd vss dco_decode
Xdecw3 sel2 sel3 wb3 w3 vdd vss dco_decode

* A mux, P(K) to ma
Xatap0 p0 u0 ub0 ga0 vdd vss dco_tap_cinv
Xatap1 p1 u1 ub1 ga0 vdd vss dco_tap_cinv
Xatap2 p2 u2 ub2 ga0 vdd vss dco_tap_cinv
Xatap3 p3 u3 ub3 ga0 vdd vss dco_tap_cinv
Xatap4 p4 u0 ub0 ga1 vdd vss dco_tap_cinv
Xatap5 p5 u1 ub1 ga1 vdd vss dco_tap_cinv
Xatap6 p6 u2 ub2 ga1 vdd vss dco_tap_cinv
Xatap7 p7 u3 ub3 ga1 vdd vss dco_tap_cinv
Xatap8 p8 u0 ub0 ga2 vdd vss dco_tap_cinv
Xatap9 p9 u1 ub1 ga2 vdd vss dco_tap_cinv
Xatap10 p10 u2 ub2 ga2 vdd vss dco_tap_cinv
Xatap11 p11 u3 ub3 ga2 vdd vss dco_tap_cinv
Xatap12 p12 u0 ub0 ga3 vdd vss dco_tap_cinv
Xatap13 p13 u1 ub1 ga3 vdd vss dco_tap_cinv
Xatap14 p14 u2 ub2 ga3 vdd vss dco_tap_cinv
Xatap15 p15 u3 ub3 ga3 vdd vss dco_tap_cinv
Xagroup0 ga0 w0 wb0 ma vdd vss dco_group_cinv
Xagroup1 ga1 w1 wb1 ma vdd vss dco_group_cinv
Xagroup2 ga2 w2 wb2 ma vdd vss dco_group_cinv
Xagroup3 ga3 w3 wb3 ma vdd vss dco_group_cinv
Cw_ma ma vss 2f   ; 20 um of Metal2 from the four group outputs

* B mux, P(K+1) to mb
Xbtap0 p1 u0 ub0 gb0 vdd vss dco_tap_cinv
Xbtap1 p2 u1 ub1 gb0 vdd vss dco_tap_cinv
Xbtap2 p3 u2 ub2 gb0 vdd vss dco_tap_cinv
Xbtap3 p4 u3 ub3 gb0 vdd vss dco_tap_cinv
Xbtap4 p5 u0 ub0 gb1 vdd vss dco_tap_cinv
Xbtap5 p6 u1 ub1 gb1 vdd vss dco_tap_cinv
Xbtap6 p7 u2 ub2 gb1 vdd vss dco_tap_cinv
Xbtap7 p8 u3 ub3 gb1 vdd vss dco_tap_cinv
Xbtap8 p9 u0 ub0 gb2 vdd vss dco_tap_cinv
Xbtap9 p10 u1 ub1 gb2 vdd vss dco_tap_cinv
Xbtap10 p11 u2 ub2 gb2 vdd vss dco_tap_cinv
Xbtap11 p12 u3 ub3 gb2 vdd vss dco_tap_cinv
Xbtap12 p13 u0 ub0 gb3 vdd vss dco_tap_cinv
Xbtap13 p14 u1 ub1 gb3 vdd vss dco_tap_cinv
Xbtap14 p15 u2 ub2 gb3 vdd vss dco_tap_cinv
Xbtap15 p16 u3 ub3 gb3 vdd vss dco_tap_cinv
Xbgroup0 gb0 w0 wb0 mb vdd vss dco_group_cinv
Xbgroup1 gb1 w1 wb1 mb vdd vss dco_group_cinv
Xbgroup2 gb2 w2 wb2 mb vdd vss dco_group_cinv
Xbgroup3 gb3 w3 wb3 mb vdd vss dco_group_cinv
Cw_mb mb vss 2f   ; 20 um of Metal2 from the four group outputs

* P0 and P16 each feed one mux only, so a dummy input takes the place of the other
Xload0 p0 vdd vss dco_mux_load
Xload16 p16 vdd vss dco_mux_load

* va and vb drivers
Xdrivea ma va vdd vss dco_driver
Xdriveb mb vb vdd vss dco_driver
Cw_va va vss 3f   ; 30 um of Metal2 to the fine stage
Cw_vb vb vss 3f   ; 30 um of Metal2 to the fine stage
Cw_fine_out fine_out vss 3f   ; 30 um of Metal2 back from the fine stage

* CKV buffer
XMNK1 kb p0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPK1 kb p0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNK2 ckv kb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u   ; about 100 ps rise (10 to 90 %) into 25 fF
XMPK2 ckv kb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

.ends dco_core
