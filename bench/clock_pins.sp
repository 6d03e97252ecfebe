* Clock and load pins of one bit

* bits scales every gate, so one instance stands for several bits
.subckt clock_pins clk_even clk_odd load open vdd_aux vss bits=1

* even sampler clock pin
Neven_tail vss clk_even vss vss nmos_lvt l=20n nfin={6*bits}
Neven_precharge vdd_aux clk_even vdd_aux vdd_aux pmos_rvt l=20n nfin={4*bits}

* even demux clock pin
Neven_clock_n vss clk_even vss vss nmos_rvt l=20n nfin={5*bits}
Neven_clock_p vdd_aux clk_even vdd_aux vdd_aux pmos_rvt l=20n nfin={5*bits}
Neven_shift_n vss clk_even vss vss nmos_lvt l=20n nfin={2*bits}

* odd sampler clock pin
Nodd_tail vss clk_odd vss vss nmos_lvt l=20n nfin={6*bits}
Nodd_precharge vdd_aux clk_odd vdd_aux vdd_aux pmos_rvt l=20n nfin={4*bits}

* odd demux clock pin
Nodd_clock_n vss clk_odd vss vss nmos_rvt l=20n nfin={5*bits}
Nodd_clock_p vdd_aux clk_odd vdd_aux vdd_aux pmos_rvt l=20n nfin={5*bits}
Nodd_shift_n vss clk_odd vss vss nmos_lvt l=20n nfin={2*bits}

* load pins of both demuxes
Nload_n vss load vss vss nmos_rvt l=20n nfin={4*bits}
Nload_p vdd_aux load vdd_aux vdd_aux pmos_rvt l=20n nfin={4*bits}

.ends clock_pins
