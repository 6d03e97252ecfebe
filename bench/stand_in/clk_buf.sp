* clk buf stand-in
.subckt clk_buf in
+ te0 te1 te2 te3 te4 te5 te6 te7 te8 te9 te10 te11 te12 te13 te14 te15
+ te16 te17 te18 te19 te20 te21 te22 te23 te24 te25 te26 te27 te28 te29 te30 te31
+ to0 to1 to2 to3 to4 to5 to6 to7 to8 to9 to10 to11 to12 to13 to14 to15
+ to16 to17 to18 to19 to20 to21 to22 to23 to24 to25 to26 to27 to28 to29 to30 to31
+ clk_even clk_odd vdd vss
Xe0 in e1 e1b te0 te1 te2 te3 te4 te5 te6 te7 vdd vss dl_cell
Xe1 e1 e2 e2b te8 te9 te10 te11 te12 te13 te14 te15 vdd vss dl_cell
Xe2 e2 e3 e3b te16 te17 te18 te19 te20 te21 te22 te23 vdd vss dl_cell
Xe3 e3 e4 e4b te24 te25 te26 te27 te28 te29 te30 te31 vdd vss dl_cell
Xo0 in o1 o1b to0 to1 to2 to3 to4 to5 to6 to7 vdd vss dl_cell
Xo1 o1 o2 o2b to8 to9 to10 to11 to12 to13 to14 to15 vdd vss dl_cell
Xo2 o2 o3 o3b to16 to17 to18 to19 to20 to21 to22 to23 vdd vss dl_cell
Xo3 o3 o4 o4b to24 to25 to26 to27 to28 to29 to30 to31 vdd vss dl_cell
Be clk_even_raw vss V = v(vdd)*0.5*(1 + tanh((v(e4)-v(vdd)/2)/0.02))
Re clk_even_raw clk_even 100
Bo clk_odd_raw vss V = v(vdd)*0.5*(1 - tanh((v(o4)-v(vdd)/2)/0.02))
Ro clk_odd_raw clk_odd 100
.ends
