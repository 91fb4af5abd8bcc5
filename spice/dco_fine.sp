* DCO fine stage: switched varactors on A, dummies on B, 128-leg interpolator

* The channel forms from the plate while the gate is high, so the unit adds capacitance below plate = vdd - Vt.
.subckt dco_varactor plate gate vss
XMV plate gate plate vss sg13_lv_nmos w=0.3u l=0.44u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; 0.44 um long sets the varactor segment near 0.6 of a coarse step
.ends dco_varactor

* A leg drives out from va while itp is low and from vb while itp is high. Both clocked inverters load va
* and vb whatever itp is, so moving a leg changes no other leg's input edge and can only delay out.
.subckt dco_leg va vb itp out vdd vss
XMNI itpb itp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPI itpb itp vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* from A
XMPA pa va vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.03p ps=0.98u pd=0.7u   ; minimum legs, wider ones load va and vb more than they add drive
XMPAS out itp pa vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.03p ad=0.0255p ps=0.7u pd=0.64u   ; output diffusion shared with the B side
XMNAS out itpb na vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.03p ad=0.0255p ps=0.7u pd=0.64u
XMNA na va vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.03p ps=0.98u pd=0.7u

* from B
XMPB pb vb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.03p ps=0.98u pd=0.7u
XMPBS out itpb pb vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.03p ad=0.0255p ps=0.7u pd=0.64u
XMNBS out itp nb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.03p ad=0.0255p ps=0.7u pd=0.64u
XMNB nb vb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.03p ps=0.98u pd=0.7u
.ends dco_leg

.subckt dco_fine
+ va vb
+ dcv0 dcv1 dcv2 dcv3 dcv4 dcv5 dcv6 dcv7 dcv8 dcv9 dcv10 dcv11 dcv12 dcv13 dcv14 dcv15
+ dcv16 dcv17 dcv18 dcv19 dcv20 dcv21 dcv22 dcv23 dcv24 dcv25 dcv26 dcv27 dcv28 dcv29 dcv30 dcv31
+ dcv32 dcv33 dcv34 dcv35 dcv36 dcv37 dcv38 dcv39 dcv40 dcv41 dcv42 dcv43 dcv44 dcv45 dcv46 dcv47
+ dcv48 dcv49 dcv50 dcv51 dcv52 dcv53 dcv54 dcv55 dcv56 dcv57 dcv58 dcv59 dcv60 dcv61 dcv62 dcv63
+ dcv64 dcv65 dcv66 dcv67 dcv68 dcv69 dcv70 dcv71 dcv72 dcv73 dcv74 dcv75 dcv76 dcv77 dcv78 dcv79
+ dcv80 dcv81 dcv82 dcv83 dcv84 dcv85 dcv86 dcv87 dcv88 dcv89 dcv90 dcv91 dcv92 dcv93 dcv94 dcv95
+ dcv96 dcv97 dcv98 dcv99 dcv100 dcv101 dcv102 dcv103 dcv104 dcv105 dcv106 dcv107 dcv108 dcv109 dcv110 dcv111
+ dcv112 dcv113 dcv114 dcv115 dcv116 dcv117 dcv118 dcv119 dcv120 dcv121 dcv122 dcv123 dcv124 dcv125 dcv126 dcv127
+ itp0 itp1 itp2 itp3 itp4 itp5 itp6 itp7 itp8 itp9 itp10 itp11 itp12 itp13 itp14 itp15
+ itp16 itp17 itp18 itp19 itp20 itp21 itp22 itp23 itp24 itp25 itp26 itp27 itp28 itp29 itp30 itp31
+ itp32 itp33 itp34 itp35 itp36 itp37 itp38 itp39 itp40 itp41 itp42 itp43 itp44 itp45 itp46 itp47
+ itp48 itp49 itp50 itp51 itp52 itp53 itp54 itp55 itp56 itp57 itp58 itp59 itp60 itp61 itp62 itp63
+ itp64 itp65 itp66 itp67 itp68 itp69 itp70 itp71 itp72 itp73 itp74 itp75 itp76 itp77 itp78 itp79
+ itp80 itp81 itp82 itp83 itp84 itp85 itp86 itp87 itp88 itp89 itp90 itp91 itp92 itp93 itp94 itp95
+ itp96 itp97 itp98 itp99 itp100 itp101 itp102 itp103 itp104 itp105 itp106 itp107 itp108 itp109 itp110 itp111
+ itp112 itp113 itp114 itp115 itp116 itp117 itp118 itp119 itp120 itp121 itp122 itp123 itp124 itp125 itp126 itp127
+ fine_out vdd vss

* varactor units on A, filled from unit 0 as F rises to 128
Xvar0 va dcv0 vss dco_varactor
Xvar1 va dcv1 vss dco_varactor
Xvar2 va dcv2 vss dco_varactor
Xvar3 va dcv3 vss dco_varactor
Xvar4 va dcv4 vss dco_varactor
Xvar5 va dcv5 vss dco_varactor
Xvar6 va dcv6 vss dco_varactor
Xvar7 va dcv7 vss dco_varactor
Xvar8 va dcv8 vss dco_varactor
Xvar9 va dcv9 vss dco_varactor
Xvar10 va dcv10 vss dco_varactor
Xvar11 va dcv11 vss dco_varactor
Xvar12 va dcv12 vss dco_varactor
Xvar13 va dcv13 vss dco_varactor
Xvar14 va dcv14 vss dco_varactor
Xvar15 va dcv15 vss dco_varactor
Xvar16 va dcv16 vss dco_varactor
Xvar17 va dcv17 vss dco_varactor
Xvar18 va dcv18 vss dco_varactor
Xvar19 va dcv19 vss dco_varactor
Xvar20 va dcv20 vss dco_varactor
Xvar21 va dcv21 vss dco_varactor
Xvar22 va dcv22 vss dco_varactor
Xvar23 va dcv23 vss dco_varactor
Xvar24 va dcv24 vss dco_varactor
Xvar25 va dcv25 vss dco_varactor
Xvar26 va dcv26 vss dco_varactor
Xvar27 va dcv27 vss dco_varactor
Xvar28 va dcv28 vss dco_varactor
Xvar29 va dcv29 vss dco_varactor
Xvar30 va dcv30 vss dco_varactor
Xvar31 va dcv31 vss dco_varactor
Xvar32 va dcv32 vss dco_varactor
Xvar33 va dcv33 vss dco_varactor
Xvar34 va dcv34 vss dco_varactor
Xvar35 va dcv35 vss dco_varactor
Xvar36 va dcv36 vss dco_varactor
Xvar37 va dcv37 vss dco_varactor
Xvar38 va dcv38 vss dco_varactor
Xvar39 va dcv39 vss dco_varactor
Xvar40 va dcv40 vss dco_varactor
Xvar41 va dcv41 vss dco_varactor
Xvar42 va dcv42 vss dco_varactor
Xvar43 va dcv43 vss dco_varactor
Xvar44 va dcv44 vss dco_varactor
Xvar45 va dcv45 vss dco_varactor
Xvar46 va dcv46 vss dco_varactor
Xvar47 va dcv47 vss dco_varactor
Xvar48 va dcv48 vss dco_varactor
Xvar49 va dcv49 vss dco_varactor
Xvar50 va dcv50 vss dco_varactor
Xvar51 va dcv51 vss dco_varactor
Xvar52 va dcv52 vss dco_varactor
Xvar53 va dcv53 vss dco_varactor
Xvar54 va dcv54 vss dco_varactor
Xvar55 va dcv55 vss dco_varactor
Xvar56 va dcv56 vss dco_varactor
Xvar57 va dcv57 vss dco_varactor
Xvar58 va dcv58 vss dco_varactor
Xvar59 va dcv59 vss dco_varactor
Xvar60 va dcv60 vss dco_varactor
Xvar61 va dcv61 vss dco_varactor
Xvar62 va dcv62 vss dco_varactor
Xvar63 va dcv63 vss dco_varactor
Xvar64 va dcv64 vss dco_varactor
Xvar65 va dcv65 vss dco_varactor
Xvar66 va dcv66 vss dco_varactor
Xvar67 va dcv67 vss dco_varactor
Xvar68 va dcv68 vss dco_varactor
Xvar69 va dcv69 vss dco_varactor
Xvar70 va dcv70 vss dco_varactor
Xvar71 va dcv71 vss dco_varactor
Xvar72 va dcv72 vss dco_varactor
Xvar73 va dcv73 vss dco_varactor
Xvar74 va dcv74 vss dco_varactor
Xvar75 va dcv75 vss dco_varactor
Xvar76 va dcv76 vss dco_varactor
Xvar77 va dcv77 vss dco_varactor
Xvar78 va dcv78 vss dco_varactor
Xvar79 va dcv79 vss dco_varactor
Xvar80 va dcv80 vss dco_varactor
Xvar81 va dcv81 vss dco_varactor
Xvar82 va dcv82 vss dco_varactor
Xvar83 va dcv83 vss dco_varactor
Xvar84 va dcv84 vss dco_varactor
Xvar85 va dcv85 vss dco_varactor
Xvar86 va dcv86 vss dco_varactor
Xvar87 va dcv87 vss dco_varactor
Xvar88 va dcv88 vss dco_varactor
Xvar89 va dcv89 vss dco_varactor
Xvar90 va dcv90 vss dco_varactor
Xvar91 va dcv91 vss dco_varactor
Xvar92 va dcv92 vss dco_varactor
Xvar93 va dcv93 vss dco_varactor
Xvar94 va dcv94 vss dco_varactor
Xvar95 va dcv95 vss dco_varactor
Xvar96 va dcv96 vss dco_varactor
Xvar97 va dcv97 vss dco_varactor
Xvar98 va dcv98 vss dco_varactor
Xvar99 va dcv99 vss dco_varactor
Xvar100 va dcv100 vss dco_varactor
Xvar101 va dcv101 vss dco_varactor
Xvar102 va dcv102 vss dco_varactor
Xvar103 va dcv103 vss dco_varactor
Xvar104 va dcv104 vss dco_varactor
Xvar105 va dcv105 vss dco_varactor
Xvar106 va dcv106 vss dco_varactor
Xvar107 va dcv107 vss dco_varactor
Xvar108 va dcv108 vss dco_varactor
Xvar109 va dcv109 vss dco_varactor
Xvar110 va dcv110 vss dco_varactor
Xvar111 va dcv111 vss dco_varactor
Xvar112 va dcv112 vss dco_varactor
Xvar113 va dcv113 vss dco_varactor
Xvar114 va dcv114 vss dco_varactor
Xvar115 va dcv115 vss dco_varactor
Xvar116 va dcv116 vss dco_varactor
Xvar117 va dcv117 vss dco_varactor
Xvar118 va dcv118 vss dco_varactor
Xvar119 va dcv119 vss dco_varactor
Xvar120 va dcv120 vss dco_varactor
Xvar121 va dcv121 vss dco_varactor
Xvar122 va dcv122 vss dco_varactor
Xvar123 va dcv123 vss dco_varactor
Xvar124 va dcv124 vss dco_varactor
Xvar125 va dcv125 vss dco_varactor
Xvar126 va dcv126 vss dco_varactor
Xvar127 va dcv127 vss dco_varactor

* 78 dummy units on B, held on, put B about 0.2 of a coarse step behind the fully loaded A
Xdum0 vb vdd vss dco_varactor
Xdum1 vb vdd vss dco_varactor
Xdum2 vb vdd vss dco_varactor
Xdum3 vb vdd vss dco_varactor
Xdum4 vb vdd vss dco_varactor
Xdum5 vb vdd vss dco_varactor
Xdum6 vb vdd vss dco_varactor
Xdum7 vb vdd vss dco_varactor
Xdum8 vb vdd vss dco_varactor
Xdum9 vb vdd vss dco_varactor
Xdum10 vb vdd vss dco_varactor
Xdum11 vb vdd vss dco_varactor
Xdum12 vb vdd vss dco_varactor
Xdum13 vb vdd vss dco_varactor
Xdum14 vb vdd vss dco_varactor
Xdum15 vb vdd vss dco_varactor
Xdum16 vb vdd vss dco_varactor
Xdum17 vb vdd vss dco_varactor
Xdum18 vb vdd vss dco_varactor
Xdum19 vb vdd vss dco_varactor
Xdum20 vb vdd vss dco_varactor
Xdum21 vb vdd vss dco_varactor
Xdum22 vb vdd vss dco_varactor
Xdum23 vb vdd vss dco_varactor
Xdum24 vb vdd vss dco_varactor
Xdum25 vb vdd vss dco_varactor
Xdum26 vb vdd vss dco_varactor
Xdum27 vb vdd vss dco_varactor
Xdum28 vb vdd vss dco_varactor
Xdum29 vb vdd vss dco_varactor
Xdum30 vb vdd vss dco_varactor
Xdum31 vb vdd vss dco_varactor
Xdum32 vb vdd vss dco_varactor
Xdum33 vb vdd vss dco_varactor
Xdum34 vb vdd vss dco_varactor
Xdum35 vb vdd vss dco_varactor
Xdum36 vb vdd vss dco_varactor
Xdum37 vb vdd vss dco_varactor
Xdum38 vb vdd vss dco_varactor
Xdum39 vb vdd vss dco_varactor
Xdum40 vb vdd vss dco_varactor
Xdum41 vb vdd vss dco_varactor
Xdum42 vb vdd vss dco_varactor
Xdum43 vb vdd vss dco_varactor
Xdum44 vb vdd vss dco_varactor
Xdum45 vb vdd vss dco_varactor
Xdum46 vb vdd vss dco_varactor
Xdum47 vb vdd vss dco_varactor
Xdum48 vb vdd vss dco_varactor
Xdum49 vb vdd vss dco_varactor
Xdum50 vb vdd vss dco_varactor
Xdum51 vb vdd vss dco_varactor
Xdum52 vb vdd vss dco_varactor
Xdum53 vb vdd vss dco_varactor
Xdum54 vb vdd vss dco_varactor
Xdum55 vb vdd vss dco_varactor
Xdum56 vb vdd vss dco_varactor
Xdum57 vb vdd vss dco_varactor
Xdum58 vb vdd vss dco_varactor
Xdum59 vb vdd vss dco_varactor
Xdum60 vb vdd vss dco_varactor
Xdum61 vb vdd vss dco_varactor
Xdum62 vb vdd vss dco_varactor
Xdum63 vb vdd vss dco_varactor
Xdum64 vb vdd vss dco_varactor
Xdum65 vb vdd vss dco_varactor
Xdum66 vb vdd vss dco_varactor
Xdum67 vb vdd vss dco_varactor
Xdum68 vb vdd vss dco_varactor
Xdum69 vb vdd vss dco_varactor
Xdum70 vb vdd vss dco_varactor
Xdum71 vb vdd vss dco_varactor
Xdum72 vb vdd vss dco_varactor
Xdum73 vb vdd vss dco_varactor
Xdum74 vb vdd vss dco_varactor
Xdum75 vb vdd vss dco_varactor
Xdum76 vb vdd vss dco_varactor
Xdum77 vb vdd vss dco_varactor

* interpolator legs, moved from A to B from leg 0 as F rises above 128
Xleg0 va vb itp0 fine_out vdd vss dco_leg
Xleg1 va vb itp1 fine_out vdd vss dco_leg
Xleg2 va vb itp2 fine_out vdd vss dco_leg
Xleg3 va vb itp3 fine_out vdd vss dco_leg
Xleg4 va vb itp4 fine_out vdd vss dco_leg
Xleg5 va vb itp5 fine_out vdd vss dco_leg
Xleg6 va vb itp6 fine_out vdd vss dco_leg
Xleg7 va vb itp7 fine_out vdd vss dco_leg
Xleg8 va vb itp8 fine_out vdd vss dco_leg
Xleg9 va vb itp9 fine_out vdd vss dco_leg
Xleg10 va vb itp10 fine_out vdd vss dco_leg
Xleg11 va vb itp11 fine_out vdd vss dco_leg
Xleg12 va vb itp12 fine_out vdd vss dco_leg
Xleg13 va vb itp13 fine_out vdd vss dco_leg
Xleg14 va vb itp14 fine_out vdd vss dco_leg
Xleg15 va vb itp15 fine_out vdd vss dco_leg
Xleg16 va vb itp16 fine_out vdd vss dco_leg
Xleg17 va vb itp17 fine_out vdd vss dco_leg
Xleg18 va vb itp18 fine_out vdd vss dco_leg
Xleg19 va vb itp19 fine_out vdd vss dco_leg
Xleg20 va vb itp20 fine_out vdd vss dco_leg
Xleg21 va vb itp21 fine_out vdd vss dco_leg
Xleg22 va vb itp22 fine_out vdd vss dco_leg
Xleg23 va vb itp23 fine_out vdd vss dco_leg
Xleg24 va vb itp24 fine_out vdd vss dco_leg
Xleg25 va vb itp25 fine_out vdd vss dco_leg
Xleg26 va vb itp26 fine_out vdd vss dco_leg
Xleg27 va vb itp27 fine_out vdd vss dco_leg
Xleg28 va vb itp28 fine_out vdd vss dco_leg
Xleg29 va vb itp29 fine_out vdd vss dco_leg
Xleg30 va vb itp30 fine_out vdd vss dco_leg
Xleg31 va vb itp31 fine_out vdd vss dco_leg
Xleg32 va vb itp32 fine_out vdd vss dco_leg
Xleg33 va vb itp33 fine_out vdd vss dco_leg
Xleg34 va vb itp34 fine_out vdd vss dco_leg
Xleg35 va vb itp35 fine_out vdd vss dco_leg
Xleg36 va vb itp36 fine_out vdd vss dco_leg
Xleg37 va vb itp37 fine_out vdd vss dco_leg
Xleg38 va vb itp38 fine_out vdd vss dco_leg
Xleg39 va vb itp39 fine_out vdd vss dco_leg
Xleg40 va vb itp40 fine_out vdd vss dco_leg
Xleg41 va vb itp41 fine_out vdd vss dco_leg
Xleg42 va vb itp42 fine_out vdd vss dco_leg
Xleg43 va vb itp43 fine_out vdd vss dco_leg
Xleg44 va vb itp44 fine_out vdd vss dco_leg
Xleg45 va vb itp45 fine_out vdd vss dco_leg
Xleg46 va vb itp46 fine_out vdd vss dco_leg
Xleg47 va vb itp47 fine_out vdd vss dco_leg
Xleg48 va vb itp48 fine_out vdd vss dco_leg
Xleg49 va vb itp49 fine_out vdd vss dco_leg
Xleg50 va vb itp50 fine_out vdd vss dco_leg
Xleg51 va vb itp51 fine_out vdd vss dco_leg
Xleg52 va vb itp52 fine_out vdd vss dco_leg
Xleg53 va vb itp53 fine_out vdd vss dco_leg
Xleg54 va vb itp54 fine_out vdd vss dco_leg
Xleg55 va vb itp55 fine_out vdd vss dco_leg
Xleg56 va vb itp56 fine_out vdd vss dco_leg
Xleg57 va vb itp57 fine_out vdd vss dco_leg
Xleg58 va vb itp58 fine_out vdd vss dco_leg
Xleg59 va vb itp59 fine_out vdd vss dco_leg
Xleg60 va vb itp60 fine_out vdd vss dco_leg
Xleg61 va vb itp61 fine_out vdd vss dco_leg
Xleg62 va vb itp62 fine_out vdd vss dco_leg
Xleg63 va vb itp63 fine_out vdd vss dco_leg
Xleg64 va vb itp64 fine_out vdd vss dco_leg
Xleg65 va vb itp65 fine_out vdd vss dco_leg
Xleg66 va vb itp66 fine_out vdd vss dco_leg
Xleg67 va vb itp67 fine_out vdd vss dco_leg
Xleg68 va vb itp68 fine_out vdd vss dco_leg
Xleg69 va vb itp69 fine_out vdd vss dco_leg
Xleg70 va vb itp70 fine_out vdd vss dco_leg
Xleg71 va vb itp71 fine_out vdd vss dco_leg
Xleg72 va vb itp72 fine_out vdd vss dco_leg
Xleg73 va vb itp73 fine_out vdd vss dco_leg
Xleg74 va vb itp74 fine_out vdd vss dco_leg
Xleg75 va vb itp75 fine_out vdd vss dco_leg
Xleg76 va vb itp76 fine_out vdd vss dco_leg
Xleg77 va vb itp77 fine_out vdd vss dco_leg
Xleg78 va vb itp78 fine_out vdd vss dco_leg
Xleg79 va vb itp79 fine_out vdd vss dco_leg
Xleg80 va vb itp80 fine_out vdd vss dco_leg
Xleg81 va vb itp81 fine_out vdd vss dco_leg
Xleg82 va vb itp82 fine_out vdd vss dco_leg
Xleg83 va vb itp83 fine_out vdd vss dco_leg
Xleg84 va vb itp84 fine_out vdd vss dco_leg
Xleg85 va vb itp85 fine_out vdd vss dco_leg
Xleg86 va vb itp86 fine_out vdd vss dco_leg
Xleg87 va vb itp87 fine_out vdd vss dco_leg
Xleg88 va vb itp88 fine_out vdd vss dco_leg
Xleg89 va vb itp89 fine_out vdd vss dco_leg
Xleg90 va vb itp90 fine_out vdd vss dco_leg
Xleg91 va vb itp91 fine_out vdd vss dco_leg
Xleg92 va vb itp92 fine_out vdd vss dco_leg
Xleg93 va vb itp93 fine_out vdd vss dco_leg
Xleg94 va vb itp94 fine_out vdd vss dco_leg
Xleg95 va vb itp95 fine_out vdd vss dco_leg
Xleg96 va vb itp96 fine_out vdd vss dco_leg
Xleg97 va vb itp97 fine_out vdd vss dco_leg
Xleg98 va vb itp98 fine_out vdd vss dco_leg
Xleg99 va vb itp99 fine_out vdd vss dco_leg
Xleg100 va vb itp100 fine_out vdd vss dco_leg
Xleg101 va vb itp101 fine_out vdd vss dco_leg
Xleg102 va vb itp102 fine_out vdd vss dco_leg
Xleg103 va vb itp103 fine_out vdd vss dco_leg
Xleg104 va vb itp104 fine_out vdd vss dco_leg
Xleg105 va vb itp105 fine_out vdd vss dco_leg
Xleg106 va vb itp106 fine_out vdd vss dco_leg
Xleg107 va vb itp107 fine_out vdd vss dco_leg
Xleg108 va vb itp108 fine_out vdd vss dco_leg
Xleg109 va vb itp109 fine_out vdd vss dco_leg
Xleg110 va vb itp110 fine_out vdd vss dco_leg
Xleg111 va vb itp111 fine_out vdd vss dco_leg
Xleg112 va vb itp112 fine_out vdd vss dco_leg
Xleg113 va vb itp113 fine_out vdd vss dco_leg
Xleg114 va vb itp114 fine_out vdd vss dco_leg
Xleg115 va vb itp115 fine_out vdd vss dco_leg
Xleg116 va vb itp116 fine_out vdd vss dco_leg
Xleg117 va vb itp117 fine_out vdd vss dco_leg
Xleg118 va vb itp118 fine_out vdd vss dco_leg
Xleg119 va vb itp119 fine_out vdd vss dco_leg
Xleg120 va vb itp120 fine_out vdd vss dco_leg
Xleg121 va vb itp121 fine_out vdd vss dco_leg
Xleg122 va vb itp122 fine_out vdd vss dco_leg
Xleg123 va vb itp123 fine_out vdd vss dco_leg
Xleg124 va vb itp124 fine_out vdd vss dco_leg
Xleg125 va vb itp125 fine_out vdd vss dco_leg
Xleg126 va vb itp126 fine_out vdd vss dco_leg
Xleg127 va vb itp127 fine_out vdd vss dco_leg

.ends dco_fine
