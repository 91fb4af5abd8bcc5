* divider: TSPC down-counter with reload and wrap counter, clocked by ckv

.subckt divider_inv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; 2:1 balances rise and fall
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; 2x Wmin, fanout is two or three gates
.ends

.subckt divider_inv4 a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u   ; four times the plain inverter
XMN y a vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u
.ends

.subckt divider_nor2 a b y vdd vss
XMP1 mid a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; series pair, wider to keep the rise near the inverter's
XMP2 y b mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN2 y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends

.subckt divider_nand2 a b y vdd vss
XMP1 y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP2 y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1 y a mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; series pair
XMN2 mid b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends

.subckt divider_nand3 a b c y vdd vss
XMP1 y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP2 y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP3 y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1 y a mid1 vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u   ; stack of three
XMN2 mid1 b mid2 vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMN3 mid2 c vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
.ends

.subckt divider_aoi21 a1 a2 b y vdd vss
XMP1 mid a1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; two in series on every pull-up path
XMP2 mid a2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3 y b mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1 y a1 low vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; series pair
XMN2 low a2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3 y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends

* y = not (a1 and a2 or b1 and b2), an XOR or XNOR when both polarities are fed
.subckt divider_aoi22 a1 a2 b1 b2 y vdd vss
XMP1 mid a1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; two in series on every pull-up path
XMP2 mid a2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3 y b1 mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4 y b2 mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1 y a1 lowa vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; series pairs
XMN2 lowa a2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3 y b1 lowb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4 lowb b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends

* TSPC flop, rising edge, cleared while rb is low
* The clear pulls x high and qb high. With x high, y can only fall and the qb pull-down
* stays off, so q is 0 whether ck is stopped high or low, and nothing moves when rb rises.
.subckt divider_flop d ck rb q qb vdd vss
XMP1 a d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; input stage
XMP2 x ck a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; clock load kept small
XMN1 x d xlow vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMN2 xlow rb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u   ; opens the input pull-down during clear
XMP3 x rb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; clear, only has to win against leakage
XMP4 y ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; precharge, has half a period
XMN3 y x ylow vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; fast evaluation keeps the qb dip short
XMN4 ylow ck vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP5 qb y vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN5 qb ck qlow vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; no wider than stage two, to limit the qb dip
XMN6 qlow y vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP6 qb rb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; clear
XMP7 q qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; drives the count output, its wire and the next-state logic
XMN7 q qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends

.subckt divider ckv run n0 n1 n2 n3 cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 div_out vdd vss

* clock buffer
* Two small inverters keep the load on the DCO's ckv buffer near 2 fF.
XMCP1 ckb ckv vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; input stage, small for low ckv load
XMCN1 ckb ckv vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCP2 ck ckb vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u   ; drives the nine flops, about 30 fF
XMCN2 ck ckb vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u
Cw_ck ck vss 4f   ; 40 um of Metal2 along the flop row
Cw_run run vss 3f   ; 30 um of Metal2 along the flop row

* reload value N - 1, static
Xinv_n0 n0 nb0 vdd vss divider_inv
Xinv_n1 n1 nb1 vdd vss divider_inv
Xinv_n2 n2 nb2 vdd vss divider_inv
Xinv_n3 n3 nb3 vdd vss divider_inv
Xxor_m1 n1 n0 nb1 nb0 mb1 vdd vss divider_aoi22
Xnor_b2 n0 n1 b2 vdd vss divider_nor2
Xinv_b2 b2 bb2 vdd vss divider_inv
Xxnor_m2 n2 bb2 nb2 b2 mb2 vdd vss divider_aoi22
Xnand_b3 b2 nb2 bb3 vdd vss divider_nand2
Xinv_b3 bb3 b3 vdd vss divider_inv
Xxnor_m3 n3 bb3 nb3 b3 mb3 vdd vss divider_aoi22

* terminal count, registered one edge ahead
* A four-input zero decode after the count flops left too little of the period at 1.7 GHz,
* so we register 'next count is zero' instead. The flop holds tcb, and its clear gives tc = 1
* at count 0, as the other bits have it.
Xnor_z23 cnt2 cnt3 z23 vdd vss divider_nor2
Xnor_y01 cb0 cnt1 y01 vdd vss divider_nor2
Xnand_nz y01 z23 tcb nz vdd vss divider_nand3
Xflop_tc nz ck run tcb tcbq vdd vss divider_flop
* tc fans out to nine gates, about 15 fF
Xinv_tc tcb tc vdd vss divider_inv4

* borrows
Xnor_z01 cnt0 cnt1 z01 vdd vss divider_nor2
Xinv_z01 z01 zb01 vdd vss divider_inv
Xnand_z012 z01 cb2 zb012 vdd vss divider_nand2
Xinv_z012 zb012 z012 vdd vss divider_inv

* next count, decrement or reload
* The decrement gives all ones at count 0, so the reload only has to clear
* the bits where N - 1 has a zero (mb high).
Xxor_d1 cnt1 cnt0 cb1 cb0 decb1 vdd vss divider_aoi22
Xxnor_d2 cnt2 zb01 cb2 z01 decb2 vdd vss divider_aoi22
Xxor_d3 cnt3 zb012 cb3 z012 decb3 vdd vss divider_aoi22
Xmux_0 tc n0 cnt0 d0 vdd vss divider_aoi21
Xmux_1 tc mb1 decb1 d1 vdd vss divider_aoi21
Xmux_2 tc mb2 decb2 d2 vdd vss divider_aoi21
Xmux_3 tc mb3 decb3 d3 vdd vss divider_aoi21

* wrap counter, advanced at terminal count
Xxor_w0 cnt4 tc wb0 tcb e4 vdd vss divider_aoi22
Xnand_t1 tc cnt4 tb1 vdd vss divider_nand2
Xinv_t1 tb1 t1 vdd vss divider_inv
Xxor_w1 cnt5 t1 wb1 tb1 e5 vdd vss divider_aoi22
Xnand_t2 tc cnt4 cnt5 tb2 vdd vss divider_nand3
Xinv_t2 tb2 t2 vdd vss divider_inv
Xxor_w2 cnt6 t2 wb2 tb2 e6 vdd vss divider_aoi22

* flops
Xflop0 d0 ck run cnt0 cb0 vdd vss divider_flop
Xflop1 d1 ck run cnt1 cb1 vdd vss divider_flop
Xflop2 d2 ck run cnt2 cb2 vdd vss divider_flop
Xflop3 d3 ck run cnt3 cb3 vdd vss divider_flop
Xflop4 e4 ck run cnt4 wb0 vdd vss divider_flop
Xflop5 e5 ck run cnt5 wb1 vdd vss divider_flop
Xflop6 e6 ck run cnt6 wb2 vdd vss divider_flop
Xflop7 tc ck run div_out tcq vdd vss divider_flop

* count outputs to the capture flops
Cw_cnt0 cnt0 vss 6f   ; 60 um of Metal2 to the count capture
Cw_cnt1 cnt1 vss 6f   ; 60 um of Metal2 to the count capture
Cw_cnt2 cnt2 vss 6f   ; 60 um of Metal2 to the count capture
Cw_cnt3 cnt3 vss 6f   ; 60 um of Metal2 to the count capture
Cw_cnt4 cnt4 vss 6f   ; 60 um of Metal2 to the count capture
Cw_cnt5 cnt5 vss 6f   ; 60 um of Metal2 to the count capture
Cw_cnt6 cnt6 vss 6f   ; 60 um of Metal2 to the count capture
Cw_div_out div_out vss 6f   ; 60 um of Metal2
.ends
