* Four-bit demultiplexer

.subckt demux din clk open load q0 q1 q2 q3 vdd vss

* invert the clock
Nclock_b_n clock_b clk vss vss nmos_rvt l=20n nfin=2 $ seven latch clocks
Nclock_b_p clock_b clk vdd vdd pmos_rvt l=20n nfin=2

* shift the bits along a chain of clocked inverters
* Latches alternate between the high and the low phase of clk, so a bit moves
* two latches a cycle. After every fourth rising edge the high-phase latches a,
* c, e and g hold the last four bits inverted, whichever phase load arrives in.
* Each latch holds for half a cycle only, so the chain needs no keepers, and it
* needs no reset because load alone sets the word boundary.
Nshift_a_p1 shift_a_up din vdd vdd pmos_lvt l=20n nfin=2 $ lvt, on the path that the word timer replicates
Nshift_a_p2 shift_a clock_b shift_a_up vdd pmos_lvt l=20n nfin=2
Nshift_a_n2 shift_a clk shift_a_down vss nmos_lvt l=20n nfin=2
Nshift_a_n1 shift_a_down din vss vss nmos_lvt l=20n nfin=2
Nshift_b_p1 shift_b_up shift_a vdd vdd pmos_rvt l=20n nfin=1 $ single fins, half a cycle to settle
Nshift_b_p2 shift_b clk shift_b_up vdd pmos_rvt l=20n nfin=1
Nshift_b_n2 shift_b clock_b shift_b_down vss nmos_rvt l=20n nfin=1
Nshift_b_n1 shift_b_down shift_a vss vss nmos_rvt l=20n nfin=1
Nshift_c_p1 shift_c_up shift_b vdd vdd pmos_rvt l=20n nfin=1
Nshift_c_p2 shift_c clock_b shift_c_up vdd pmos_rvt l=20n nfin=1
Nshift_c_n2 shift_c clk shift_c_down vss nmos_rvt l=20n nfin=1
Nshift_c_n1 shift_c_down shift_b vss vss nmos_rvt l=20n nfin=1
Nshift_d_p1 shift_d_up shift_c vdd vdd pmos_rvt l=20n nfin=1
Nshift_d_p2 shift_d clk shift_d_up vdd pmos_rvt l=20n nfin=1
Nshift_d_n2 shift_d clock_b shift_d_down vss nmos_rvt l=20n nfin=1
Nshift_d_n1 shift_d_down shift_c vss vss nmos_rvt l=20n nfin=1
Nshift_e_p1 shift_e_up shift_d vdd vdd pmos_rvt l=20n nfin=1
Nshift_e_p2 shift_e clock_b shift_e_up vdd pmos_rvt l=20n nfin=1
Nshift_e_n2 shift_e clk shift_e_down vss nmos_rvt l=20n nfin=1
Nshift_e_n1 shift_e_down shift_d vss vss nmos_rvt l=20n nfin=1
Nshift_f_p1 shift_f_up shift_e vdd vdd pmos_rvt l=20n nfin=1
Nshift_f_p2 shift_f clk shift_f_up vdd pmos_rvt l=20n nfin=1
Nshift_f_n2 shift_f clock_b shift_f_down vss nmos_rvt l=20n nfin=1
Nshift_f_n1 shift_f_down shift_e vss vss nmos_rvt l=20n nfin=1
Nshift_g_p1 shift_g_up shift_f vdd vdd pmos_rvt l=20n nfin=1
Nshift_g_p2 shift_g clock_b shift_g_up vdd pmos_rvt l=20n nfin=1
Nshift_g_n2 shift_g clk shift_g_down vss nmos_rvt l=20n nfin=1
Nshift_g_n1 shift_g_down shift_f vss vss nmos_rvt l=20n nfin=1

* buffer load
Nload_b_n load_b load vss vss nmos_rvt l=20n nfin=2 $ 4 fins on the load pin
Nload_b_p load_b load vdd vdd pmos_rvt l=20n nfin=2
Nload_buffer_n load_buffer load_b vss vss nmos_rvt l=20n nfin=2 $ twelve register clocks
Nload_buffer_p load_buffer load_b vdd vdd pmos_rvt l=20n nfin=2

* register the word on the rising edge of load
* The master is a clocked inverter that holds its bit on its own node for the
* length of the load pulse only. The slave keeps the word until the next load.
* Both take their clocks from the same two buffers, so the master cannot
* reopen before the slave has closed at the end of the pulse.
Nmaster0_p1 master0_up shift_g vdd vdd pmos_rvt l=20n nfin=1
Nmaster0_p2 master0 load_buffer master0_up vdd pmos_rvt l=20n nfin=1
Nmaster0_n2 master0 load_b master0_down vss nmos_rvt l=20n nfin=1
Nmaster0_n1 master0_down shift_g vss vss nmos_rvt l=20n nfin=1
Nslave0_p1 slave0_up master0 vdd vdd pmos_rvt l=20n nfin=1
Nslave0_p2 slave0 load_b slave0_up vdd pmos_rvt l=20n nfin=1
Nslave0_n2 slave0 load_buffer slave0_down vss nmos_rvt l=20n nfin=1
Nslave0_n1 slave0_down master0 vss vss nmos_rvt l=20n nfin=1
Nq0_n q0 slave0 vss vss nmos_rvt l=20n nfin=2 $ drives the 20 um word net
Nq0_p q0 slave0 vdd vdd pmos_rvt l=20n nfin=2
Nkeep0_p1 keep0_up q0 vdd vdd pmos_rvt l=20n nfin=1
Nkeep0_p2 slave0 load_buffer keep0_up vdd pmos_rvt l=20n nfin=1
Nkeep0_n2 slave0 load_b keep0_down vss nmos_rvt l=20n nfin=1
Nkeep0_n1 keep0_down q0 vss vss nmos_rvt l=20n nfin=1

Nmaster1_p1 master1_up shift_e vdd vdd pmos_rvt l=20n nfin=1
Nmaster1_p2 master1 load_buffer master1_up vdd pmos_rvt l=20n nfin=1
Nmaster1_n2 master1 load_b master1_down vss nmos_rvt l=20n nfin=1
Nmaster1_n1 master1_down shift_e vss vss nmos_rvt l=20n nfin=1
Nslave1_p1 slave1_up master1 vdd vdd pmos_rvt l=20n nfin=1
Nslave1_p2 slave1 load_b slave1_up vdd pmos_rvt l=20n nfin=1
Nslave1_n2 slave1 load_buffer slave1_down vss nmos_rvt l=20n nfin=1
Nslave1_n1 slave1_down master1 vss vss nmos_rvt l=20n nfin=1
Nq1_n q1 slave1 vss vss nmos_rvt l=20n nfin=2
Nq1_p q1 slave1 vdd vdd pmos_rvt l=20n nfin=2
Nkeep1_p1 keep1_up q1 vdd vdd pmos_rvt l=20n nfin=1
Nkeep1_p2 slave1 load_buffer keep1_up vdd pmos_rvt l=20n nfin=1
Nkeep1_n2 slave1 load_b keep1_down vss nmos_rvt l=20n nfin=1
Nkeep1_n1 keep1_down q1 vss vss nmos_rvt l=20n nfin=1

Nmaster2_p1 master2_up shift_c vdd vdd pmos_rvt l=20n nfin=1
Nmaster2_p2 master2 load_buffer master2_up vdd pmos_rvt l=20n nfin=1
Nmaster2_n2 master2 load_b master2_down vss nmos_rvt l=20n nfin=1
Nmaster2_n1 master2_down shift_c vss vss nmos_rvt l=20n nfin=1
Nslave2_p1 slave2_up master2 vdd vdd pmos_rvt l=20n nfin=1
Nslave2_p2 slave2 load_b slave2_up vdd pmos_rvt l=20n nfin=1
Nslave2_n2 slave2 load_buffer slave2_down vss nmos_rvt l=20n nfin=1
Nslave2_n1 slave2_down master2 vss vss nmos_rvt l=20n nfin=1
Nq2_n q2 slave2 vss vss nmos_rvt l=20n nfin=2
Nq2_p q2 slave2 vdd vdd pmos_rvt l=20n nfin=2
Nkeep2_p1 keep2_up q2 vdd vdd pmos_rvt l=20n nfin=1
Nkeep2_p2 slave2 load_buffer keep2_up vdd pmos_rvt l=20n nfin=1
Nkeep2_n2 slave2 load_b keep2_down vss nmos_rvt l=20n nfin=1
Nkeep2_n1 keep2_down q2 vss vss nmos_rvt l=20n nfin=1

Nmaster3_p1 master3_up shift_a vdd vdd pmos_rvt l=20n nfin=1
Nmaster3_p2 master3 load_buffer master3_up vdd pmos_rvt l=20n nfin=1
Nmaster3_n2 master3 load_b master3_down vss nmos_rvt l=20n nfin=1
Nmaster3_n1 master3_down shift_a vss vss nmos_rvt l=20n nfin=1
Nslave3_p1 slave3_up master3 vdd vdd pmos_rvt l=20n nfin=1
Nslave3_p2 slave3 load_b slave3_up vdd pmos_rvt l=20n nfin=1
Nslave3_n2 slave3 load_buffer slave3_down vss nmos_rvt l=20n nfin=1
Nslave3_n1 slave3_down master3 vss vss nmos_rvt l=20n nfin=1
Nq3_n q3 slave3 vss vss nmos_rvt l=20n nfin=2
Nq3_p q3 slave3 vdd vdd pmos_rvt l=20n nfin=2
Nkeep3_p1 keep3_up q3 vdd vdd pmos_rvt l=20n nfin=1
Nkeep3_p2 slave3 load_buffer keep3_up vdd pmos_rvt l=20n nfin=1
Nkeep3_n2 slave3 load_b keep3_down vss nmos_rvt l=20n nfin=1
Nkeep3_n1 keep3_down q3 vss vss nmos_rvt l=20n nfin=1

* add the local wire load
Cclock_b clock_b vss {0.15f*wirescale*cscale}
Cload_b load_b vss {0.15f*wirescale*cscale}
Cload_buffer load_buffer vss {0.15f*wirescale*cscale}
Cshift_a shift_a vss {0.15f*wirescale*cscale}
Cshift_b shift_b vss {0.15f*wirescale*cscale}
Cshift_c shift_c vss {0.15f*wirescale*cscale}
Cshift_d shift_d vss {0.15f*wirescale*cscale}
Cshift_e shift_e vss {0.15f*wirescale*cscale}
Cshift_f shift_f vss {0.15f*wirescale*cscale}
Cshift_g shift_g vss {0.15f*wirescale*cscale}
Cmaster0 master0 vss {0.15f*wirescale*cscale}
Cmaster1 master1 vss {0.15f*wirescale*cscale}
Cmaster2 master2 vss {0.15f*wirescale*cscale}
Cmaster3 master3 vss {0.15f*wirescale*cscale}
Cslave0 slave0 vss {0.15f*wirescale*cscale}
Cslave1 slave1 vss {0.15f*wirescale*cscale}
Cslave2 slave2 vss {0.15f*wirescale*cscale}
Cslave3 slave3 vss {0.15f*wirescale*cscale}

Cshift_a_up shift_a_up vss {0.15f*wirescale*cscale}
Cshift_a_down shift_a_down vss {0.15f*wirescale*cscale}
Cshift_b_up shift_b_up vss {0.15f*wirescale*cscale}
Cshift_b_down shift_b_down vss {0.15f*wirescale*cscale}
Cshift_c_up shift_c_up vss {0.15f*wirescale*cscale}
Cshift_c_down shift_c_down vss {0.15f*wirescale*cscale}
Cshift_d_up shift_d_up vss {0.15f*wirescale*cscale}
Cshift_d_down shift_d_down vss {0.15f*wirescale*cscale}
Cshift_e_up shift_e_up vss {0.15f*wirescale*cscale}
Cshift_e_down shift_e_down vss {0.15f*wirescale*cscale}
Cshift_f_up shift_f_up vss {0.15f*wirescale*cscale}
Cshift_f_down shift_f_down vss {0.15f*wirescale*cscale}
Cshift_g_up shift_g_up vss {0.15f*wirescale*cscale}
Cshift_g_down shift_g_down vss {0.15f*wirescale*cscale}
Cmaster0_up master0_up vss {0.15f*wirescale*cscale}
Cmaster0_down master0_down vss {0.15f*wirescale*cscale}
Cslave0_up slave0_up vss {0.15f*wirescale*cscale}
Cslave0_down slave0_down vss {0.15f*wirescale*cscale}
Ckeep0_up keep0_up vss {0.15f*wirescale*cscale}
Ckeep0_down keep0_down vss {0.15f*wirescale*cscale}
Cmaster1_up master1_up vss {0.15f*wirescale*cscale}
Cmaster1_down master1_down vss {0.15f*wirescale*cscale}
Cslave1_up slave1_up vss {0.15f*wirescale*cscale}
Cslave1_down slave1_down vss {0.15f*wirescale*cscale}
Ckeep1_up keep1_up vss {0.15f*wirescale*cscale}
Ckeep1_down keep1_down vss {0.15f*wirescale*cscale}
Cmaster2_up master2_up vss {0.15f*wirescale*cscale}
Cmaster2_down master2_down vss {0.15f*wirescale*cscale}
Cslave2_up slave2_up vss {0.15f*wirescale*cscale}
Cslave2_down slave2_down vss {0.15f*wirescale*cscale}
Ckeep2_up keep2_up vss {0.15f*wirescale*cscale}
Ckeep2_down keep2_down vss {0.15f*wirescale*cscale}
Cmaster3_up master3_up vss {0.15f*wirescale*cscale}
Cmaster3_down master3_down vss {0.15f*wirescale*cscale}
Cslave3_up slave3_up vss {0.15f*wirescale*cscale}
Cslave3_down slave3_down vss {0.15f*wirescale*cscale}
Ckeep3_up keep3_up vss {0.15f*wirescale*cscale}
Ckeep3_down keep3_down vss {0.15f*wirescale*cscale}

.ends demux
