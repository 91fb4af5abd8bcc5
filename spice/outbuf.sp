* outbuf: tapered inverter chain from ckv to clk_out

.subckt outbuf ckv clk_out vdd vss
XM1P o1 ckv vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u   ; small first stage, about 2.5 fF on ckv
XM1N o1 ckv vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM2P o2 o1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u   ; taper about 3 a stage
XM2N o2 o1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3P o3 o2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XM3N o3 o2 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XM4P clk_out o3 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u   ; edges under 100 ps into 200 fF and the route
XM4N clk_out o3 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
Cw_o3 o3 vss 2f   ; 20 um of Metal2 across the output stage fingers
Cw_clk_out clk_out vss 20f   ; 200 um of Metal2 to the clock root
.ends
