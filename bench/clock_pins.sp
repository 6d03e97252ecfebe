* Clock and load pins of one bit

.subckt clock_pins clk_even clk_odd load vdd_aux vss

* even sampler clock pin
Neven_tail vss clk_even vss vss nmos_lvt l=20n nfin=6
Neven_precharge vdd_aux clk_even vdd_aux vdd_aux pmos_rvt l=20n nfin=4

* even demux clock pin
Neven_clock_n vss clk_even vss vss nmos_rvt l=20n nfin=2
Neven_clock_p vdd_aux clk_even vdd_aux vdd_aux pmos_rvt l=20n nfin=2
Neven_select_n vss clk_even vss vss nmos_lvt l=20n nfin=8
Neven_select_p vdd_aux clk_even vdd_aux vdd_aux pmos_lvt l=20n nfin=8

* odd sampler clock pin
Nodd_tail vss clk_odd vss vss nmos_lvt l=20n nfin=6
Nodd_precharge vdd_aux clk_odd vdd_aux vdd_aux pmos_rvt l=20n nfin=4

* odd demux clock pin
Nodd_clock_n vss clk_odd vss vss nmos_rvt l=20n nfin=2
Nodd_clock_p vdd_aux clk_odd vdd_aux vdd_aux pmos_rvt l=20n nfin=2
Nodd_select_n vss clk_odd vss vss nmos_lvt l=20n nfin=8
Nodd_select_p vdd_aux clk_odd vdd_aux vdd_aux pmos_lvt l=20n nfin=8

* load pins of both demuxes
Nload_n vss load vss vss nmos_rvt l=20n nfin=4
Nload_p vdd_aux load vdd_aux vdd_aux pmos_rvt l=20n nfin=4

.ends clock_pins
