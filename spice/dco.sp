* DCO, coarse and fine stages wired

* The supply ports are vpwr and vgnd because ngspice can replace a node named like a parameter (vdd)
* by its value when the node sits far along a long instance line, as on Xfine below.
.subckt dco
+ run sel0 sel1 sel2 sel3
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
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
+ ckv vpwr vgnd
Xcore
+ run sel0 sel1 sel2 sel3
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ fine_out va vb ckv vpwr vgnd dco_core
Xfine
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
+ fine_out vpwr vgnd dco_fine
.ends dco
