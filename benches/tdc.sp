TDC span, tap delay, dither and flop bank

* Bench inverter, one finger, sizes in um
.subckt bench_inv a y vdd vss wn=0.3 wp=0.6
XMP y a vdd vdd sg13_lv_pmos w={wp*1u} l=0.13u ng=1 as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+0.34)*1u} pd={2*(wp+0.34)*1u}
XMN y a vss vss sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u}
.ends bench_inv

.include $ROOT/spice/tdc.sp

* Supplies
* The supply node is not named vdd because ngspice replaces a node named like a parameter with
* that parameter's value on an instance line of about a hundred nodes or more.
Vdd vdd_tdc 0 {vdd}
Vbench vdd_bench 0 {vdd}

* Reference through 50 ohm with 100 ps edges
Vfref fref_source 0 pwl(0 0 0.2n 0 0.3n {vdd} 7n {vdd} 7.1n 0 8n 0 8.1n {vdd})
Rfref fref_source fref 50

* Dither bit from a logic output, asserted between the two rising edges
Vdith dith_source 0 pwl(0 0 6.5n 0 6.55n {vdd})
Rdith dith_source dith_in 1k
Xdith1 dith_in dith_n vdd_bench 0 bench_inv
Xdith2 dith_n dith vdd_bench 0 bench_inv

* CKR through a clock buffer sized for the flop bank
Vckr ckr_source 0 pwl(0 0 1.6n 0 1.65n {vdd} 5n {vdd} 5.05n 0)
Rckr ckr_source ckr_in 1k
Xckr1 ckr_in ckr1 vdd_bench 0 bench_inv wn=0.3 wp=0.6
Xckr2 ckr1 ckr2 vdd_bench 0 bench_inv wn=0.8 wp=1.6
Xckr3 ckr2 ckr3 vdd_bench 0 bench_inv wn=2 wp=4
Xckr4 ckr3 ckr vdd_bench 0 bench_inv wn=5 wp=10

Xdut fref dith ckr
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
+ q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63
+ q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79
+ q80 q81 q82 q83 q84 q85 q86 q87 q88 q89 q90 q91 q92 q93 q94 q95
+ q96 q97 q98 q99 q100 q101 q102 q103 q104 q105 q106 q107 q108 q109 q110 q111
+ q112 q113 q114 q115 q116 q117 q118 q119 q120 q121 q122 q123 q124 q125 q126 q127
+ fref_b vdd_tdc 0 tdc

* Loads: retime D input, ctrl clock root and wire on FREF_B, logic input and wire on each Q
Cfref_b fref_b 0 8f
Cq0 q0 0 3f
Cq1 q1 0 3f
Cq2 q2 0 3f
Cq3 q3 0 3f
Cq4 q4 0 3f
Cq5 q5 0 3f
Cq6 q6 0 3f
Cq7 q7 0 3f
Cq8 q8 0 3f
Cq9 q9 0 3f
Cq10 q10 0 3f
Cq11 q11 0 3f
Cq12 q12 0 3f
Cq13 q13 0 3f
Cq14 q14 0 3f
Cq15 q15 0 3f
Cq16 q16 0 3f
Cq17 q17 0 3f
Cq18 q18 0 3f
Cq19 q19 0 3f
Cq20 q20 0 3f
Cq21 q21 0 3f
Cq22 q22 0 3f
Cq23 q23 0 3f
Cq24 q24 0 3f
Cq25 q25 0 3f
Cq26 q26 0 3f
Cq27 q27 0 3f
Cq28 q28 0 3f
Cq29 q29 0 3f
Cq30 q30 0 3f
Cq31 q31 0 3f
Cq32 q32 0 3f
Cq33 q33 0 3f
Cq34 q34 0 3f
Cq35 q35 0 3f
Cq36 q36 0 3f
Cq37 q37 0 3f
Cq38 q38 0 3f
Cq39 q39 0 3f
Cq40 q40 0 3f
Cq41 q41 0 3f
Cq42 q42 0 3f
Cq43 q43 0 3f
Cq44 q44 0 3f
Cq45 q45 0 3f
Cq46 q46 0 3f
Cq47 q47 0 3f
Cq48 q48 0 3f
Cq49 q49 0 3f
Cq50 q50 0 3f
Cq51 q51 0 3f
Cq52 q52 0 3f
Cq53 q53 0 3f
Cq54 q54 0 3f
Cq55 q55 0 3f
Cq56 q56 0 3f
Cq57 q57 0 3f
Cq58 q58 0 3f
Cq59 q59 0 3f
Cq60 q60 0 3f
Cq61 q61 0 3f
Cq62 q62 0 3f
Cq63 q63 0 3f
Cq64 q64 0 3f
Cq65 q65 0 3f
Cq66 q66 0 3f
Cq67 q67 0 3f
Cq68 q68 0 3f
Cq69 q69 0 3f
Cq70 q70 0 3f
Cq71 q71 0 3f
Cq72 q72 0 3f
Cq73 q73 0 3f
Cq74 q74 0 3f
Cq75 q75 0 3f
Cq76 q76 0 3f
Cq77 q77 0 3f
Cq78 q78 0 3f
Cq79 q79 0 3f
Cq80 q80 0 3f
Cq81 q81 0 3f
Cq82 q82 0 3f
Cq83 q83 0 3f
Cq84 q84 0 3f
Cq85 q85 0 3f
Cq86 q86 0 3f
Cq87 q87 0 3f
Cq88 q88 0 3f
Cq89 q89 0 3f
Cq90 q90 0 3f
Cq91 q91 0 3f
Cq92 q92 0 3f
Cq93 q93 0 3f
Cq94 q94 0 3f
Cq95 q95 0 3f
Cq96 q96 0 3f
Cq97 q97 0 3f
Cq98 q98 0 3f
Cq99 q99 0 3f
Cq100 q100 0 3f
Cq101 q101 0 3f
Cq102 q102 0 3f
Cq103 q103 0 3f
Cq104 q104 0 3f
Cq105 q105 0 3f
Cq106 q106 0 3f
Cq107 q107 0 3f
Cq108 q108 0 3f
Cq109 q109 0 3f
Cq110 q110 0 3f
Cq111 q111 0 3f
Cq112 q112 0 3f
Cq113 q113 0 3f
Cq114 q114 0 3f
Cq115 q115 0 3f
Cq116 q116 0 3f
Cq117 q117 0 3f
Cq118 q118 0 3f
Cq119 q119 0 3f
Cq120 q120 0 3f
Cq121 q121 0 3f
Cq122 q122 0 3f
Cq123 q123 0 3f
Cq124 q124 0 3f
Cq125 q125 0 3f
Cq126 q126 0 3f
Cq127 q127 0 3f

.tran 5p 8.5n

* Line span and tap delay, first rising edge
.meas tran t_span trig v(xdut.t0) val={vdd/2} fall=1 targ v(xdut.t127) val={vdd/2} rise=1
.meas tran span_ns param='t_span*1e9'
.meas tran tap_ps param='t_span/127*1e12'

* Dither delay, second rising edge against the first
.meas tran t_receive0 trig v(fref) val={vdd/2} rise=1 targ v(fref_b) val={vdd/2} rise=1
.meas tran t_receive1 trig v(fref) val={vdd/2} rise=2 targ v(fref_b) val={vdd/2} rise=2
.meas tran receiver_ps param='t_receive0*1e12'
.meas tran dither_ps param='(t_receive1-t_receive0)*1e12'

* Flop bank reading against the line
* offset_taps is how far the flops sample behind the CKR crossing, and transitions is 1 for a bubble-free reading.
.meas tran t_sample trig v(xdut.t0) val={vdd/2} fall=1 targ v(ckr) val={vdd/2} rise=1
.meas tran ones_expected param='t_sample/(t_span/127)+0.5'
.meas tran ones_count find par('(v(q0)+v(q1)+v(q2)+v(q3)+v(q4)+v(q5)+v(q6)+v(q7)+v(q8)+v(q9)+v(q10)+v(q11)+v(q12)+v(q13)+v(q14)
+ +v(q15)+v(q16)+v(q17)+v(q18)+v(q19)+v(q20)+v(q21)+v(q22)+v(q23)+v(q24)+v(q25)+v(q26)+v(q27)+v(q28)
+ +v(q29)+v(q30)+v(q31)+v(q32)+v(q33)+v(q34)+v(q35)+v(q36)+v(q37)+v(q38)+v(q39)+v(q40)+v(q41)+v(q42)
+ +v(q43)+v(q44)+v(q45)+v(q46)+v(q47)+v(q48)+v(q49)+v(q50)+v(q51)+v(q52)+v(q53)+v(q54)+v(q55)+v(q56)
+ +v(q57)+v(q58)+v(q59)+v(q60)+v(q61)+v(q62)+v(q63)+v(q64)+v(q65)+v(q66)+v(q67)+v(q68)+v(q69)+v(q70)
+ +v(q71)+v(q72)+v(q73)+v(q74)+v(q75)+v(q76)+v(q77)+v(q78)+v(q79)+v(q80)+v(q81)+v(q82)+v(q83)+v(q84)
+ +v(q85)+v(q86)+v(q87)+v(q88)+v(q89)+v(q90)+v(q91)+v(q92)+v(q93)+v(q94)+v(q95)+v(q96)+v(q97)+v(q98)
+ +v(q99)+v(q100)+v(q101)+v(q102)+v(q103)+v(q104)+v(q105)+v(q106)+v(q107)+v(q108)+v(q109)+v(q110)
+ +v(q111)+v(q112)+v(q113)+v(q114)+v(q115)+v(q116)+v(q117)+v(q118)+v(q119)+v(q120)+v(q121)+v(q122)
+ +v(q123)+v(q124)+v(q125)+v(q126)+v(q127))/v(vdd_tdc)') at=3n
.meas tran offset_taps param='ones_count-ones_expected'
.meas tran transitions find par('(abs(v(q0)-v(q1))+abs(v(q1)-v(q2))+abs(v(q2)-v(q3))+abs(v(q3)-v(q4))+abs(v(q4)-v(q5))
+ +abs(v(q5)-v(q6))+abs(v(q6)-v(q7))+abs(v(q7)-v(q8))+abs(v(q8)-v(q9))+abs(v(q9)-v(q10))
+ +abs(v(q10)-v(q11))+abs(v(q11)-v(q12))+abs(v(q12)-v(q13))+abs(v(q13)-v(q14))+abs(v(q14)-v(q15))
+ +abs(v(q15)-v(q16))+abs(v(q16)-v(q17))+abs(v(q17)-v(q18))+abs(v(q18)-v(q19))+abs(v(q19)-v(q20))
+ +abs(v(q20)-v(q21))+abs(v(q21)-v(q22))+abs(v(q22)-v(q23))+abs(v(q23)-v(q24))+abs(v(q24)-v(q25))
+ +abs(v(q25)-v(q26))+abs(v(q26)-v(q27))+abs(v(q27)-v(q28))+abs(v(q28)-v(q29))+abs(v(q29)-v(q30))
+ +abs(v(q30)-v(q31))+abs(v(q31)-v(q32))+abs(v(q32)-v(q33))+abs(v(q33)-v(q34))+abs(v(q34)-v(q35))
+ +abs(v(q35)-v(q36))+abs(v(q36)-v(q37))+abs(v(q37)-v(q38))+abs(v(q38)-v(q39))+abs(v(q39)-v(q40))
+ +abs(v(q40)-v(q41))+abs(v(q41)-v(q42))+abs(v(q42)-v(q43))+abs(v(q43)-v(q44))+abs(v(q44)-v(q45))
+ +abs(v(q45)-v(q46))+abs(v(q46)-v(q47))+abs(v(q47)-v(q48))+abs(v(q48)-v(q49))+abs(v(q49)-v(q50))
+ +abs(v(q50)-v(q51))+abs(v(q51)-v(q52))+abs(v(q52)-v(q53))+abs(v(q53)-v(q54))+abs(v(q54)-v(q55))
+ +abs(v(q55)-v(q56))+abs(v(q56)-v(q57))+abs(v(q57)-v(q58))+abs(v(q58)-v(q59))+abs(v(q59)-v(q60))
+ +abs(v(q60)-v(q61))+abs(v(q61)-v(q62))+abs(v(q62)-v(q63))+abs(v(q63)-v(q64))+abs(v(q64)-v(q65))
+ +abs(v(q65)-v(q66))+abs(v(q66)-v(q67))+abs(v(q67)-v(q68))+abs(v(q68)-v(q69))+abs(v(q69)-v(q70))
+ +abs(v(q70)-v(q71))+abs(v(q71)-v(q72))+abs(v(q72)-v(q73))+abs(v(q73)-v(q74))+abs(v(q74)-v(q75))
+ +abs(v(q75)-v(q76))+abs(v(q76)-v(q77))+abs(v(q77)-v(q78))+abs(v(q78)-v(q79))+abs(v(q79)-v(q80))
+ +abs(v(q80)-v(q81))+abs(v(q81)-v(q82))+abs(v(q82)-v(q83))+abs(v(q83)-v(q84))+abs(v(q84)-v(q85))
+ +abs(v(q85)-v(q86))+abs(v(q86)-v(q87))+abs(v(q87)-v(q88))+abs(v(q88)-v(q89))+abs(v(q89)-v(q90))
+ +abs(v(q90)-v(q91))+abs(v(q91)-v(q92))+abs(v(q92)-v(q93))+abs(v(q93)-v(q94))+abs(v(q94)-v(q95))
+ +abs(v(q95)-v(q96))+abs(v(q96)-v(q97))+abs(v(q97)-v(q98))+abs(v(q98)-v(q99))+abs(v(q99)-v(q100))
+ +abs(v(q100)-v(q101))+abs(v(q101)-v(q102))+abs(v(q102)-v(q103))+abs(v(q103)-v(q104))
+ +abs(v(q104)-v(q105))+abs(v(q105)-v(q106))+abs(v(q106)-v(q107))+abs(v(q107)-v(q108))
+ +abs(v(q108)-v(q109))+abs(v(q109)-v(q110))+abs(v(q110)-v(q111))+abs(v(q111)-v(q112))
+ +abs(v(q112)-v(q113))+abs(v(q113)-v(q114))+abs(v(q114)-v(q115))+abs(v(q115)-v(q116))
+ +abs(v(q116)-v(q117))+abs(v(q117)-v(q118))+abs(v(q118)-v(q119))+abs(v(q119)-v(q120))
+ +abs(v(q120)-v(q121))+abs(v(q121)-v(q122))+abs(v(q122)-v(q123))+abs(v(q123)-v(q124))
+ +abs(v(q124)-v(q125))+abs(v(q125)-v(q126))+abs(v(q126)-v(q127)))/v(vdd_tdc)') at=3n
* Q must hold after CKR falls, while the falling edge runs down the line
.meas tran ones_held find par('(v(q0)+v(q1)+v(q2)+v(q3)+v(q4)+v(q5)+v(q6)+v(q7)+v(q8)+v(q9)+v(q10)+v(q11)+v(q12)+v(q13)+v(q14)
+ +v(q15)+v(q16)+v(q17)+v(q18)+v(q19)+v(q20)+v(q21)+v(q22)+v(q23)+v(q24)+v(q25)+v(q26)+v(q27)+v(q28)
+ +v(q29)+v(q30)+v(q31)+v(q32)+v(q33)+v(q34)+v(q35)+v(q36)+v(q37)+v(q38)+v(q39)+v(q40)+v(q41)+v(q42)
+ +v(q43)+v(q44)+v(q45)+v(q46)+v(q47)+v(q48)+v(q49)+v(q50)+v(q51)+v(q52)+v(q53)+v(q54)+v(q55)+v(q56)
+ +v(q57)+v(q58)+v(q59)+v(q60)+v(q61)+v(q62)+v(q63)+v(q64)+v(q65)+v(q66)+v(q67)+v(q68)+v(q69)+v(q70)
+ +v(q71)+v(q72)+v(q73)+v(q74)+v(q75)+v(q76)+v(q77)+v(q78)+v(q79)+v(q80)+v(q81)+v(q82)+v(q83)+v(q84)
+ +v(q85)+v(q86)+v(q87)+v(q88)+v(q89)+v(q90)+v(q91)+v(q92)+v(q93)+v(q94)+v(q95)+v(q96)+v(q97)+v(q98)
+ +v(q99)+v(q100)+v(q101)+v(q102)+v(q103)+v(q104)+v(q105)+v(q106)+v(q107)+v(q108)+v(q109)+v(q110)
+ +v(q111)+v(q112)+v(q113)+v(q114)+v(q115)+v(q116)+v(q117)+v(q118)+v(q119)+v(q120)+v(q121)+v(q122)
+ +v(q123)+v(q124)+v(q125)+v(q126)+v(q127))/v(vdd_tdc)') at=8.5n
.end
