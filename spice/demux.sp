* Four-slot demultiplexer

.subckt demux din clk open load q0 q1 q2 q3 vdd vss

* buffer the clock for the counter
Nclock_in_n clock_b clk vss vss nmos_rvt l=20n nfin=2 $ 4 fins on the clock pin
Nclock_in_p clock_b clk vdd vdd pmos_rvt l=20n nfin=2
Nclock_out_n clock clock_b vss vss nmos_rvt l=20n nfin=2 $ drives eight latch clocks
Nclock_out_p clock clock_b vdd vdd pmos_rvt l=20n nfin=2

* make the reset pulse on the rising edge of open
* Three stacked inverters stretch it to about 140 ps at tt, because a
* pulse of a few gate delays did not flip the opaque latches.
Nopen_in_n open_b open vss vss nmos_rvt l=20n nfin=1 $ single fins, a light load on open
Nopen_in_p open_b open vdd vdd pmos_rvt l=20n nfin=1
Nopen_sharp_n open_sharp open_b vss vss nmos_rvt l=20n nfin=1
Nopen_sharp_p open_sharp open_b vdd vdd pmos_rvt l=20n nfin=1
Nopen_late1_n1 open_late1 open_sharp open_late1_down1 vss nmos_rvt l=20n nfin=1 $ series fins set the pulse width
Nopen_late1_n2 open_late1_down1 open_sharp open_late1_down2 vss nmos_rvt l=20n nfin=1
Nopen_late1_n3 open_late1_down2 open_sharp vss vss nmos_rvt l=20n nfin=1
Nopen_late1_p1 open_late1 open_sharp open_late1_up1 vdd pmos_rvt l=20n nfin=1
Nopen_late1_p2 open_late1_up1 open_sharp open_late1_up2 vdd pmos_rvt l=20n nfin=1
Nopen_late1_p3 open_late1_up2 open_sharp vdd vdd pmos_rvt l=20n nfin=1
Nopen_late1_load_n vss open_late1 vss vss nmos_rvt l=20n nfin=4
Nopen_late1_load_p vdd open_late1 vdd vdd pmos_rvt l=20n nfin=4
Nopen_late2_n1 open_late2 open_late1 open_late2_down1 vss nmos_rvt l=20n nfin=1
Nopen_late2_n2 open_late2_down1 open_late1 open_late2_down2 vss nmos_rvt l=20n nfin=1
Nopen_late2_n3 open_late2_down2 open_late1 vss vss nmos_rvt l=20n nfin=1
Nopen_late2_p1 open_late2 open_late1 open_late2_up1 vdd pmos_rvt l=20n nfin=1
Nopen_late2_p2 open_late2_up1 open_late1 open_late2_up2 vdd pmos_rvt l=20n nfin=1
Nopen_late2_p3 open_late2_up2 open_late1 vdd vdd pmos_rvt l=20n nfin=1
Nopen_late2_load_n vss open_late2 vss vss nmos_rvt l=20n nfin=4
Nopen_late2_load_p vdd open_late2 vdd vdd pmos_rvt l=20n nfin=4
Nopen_late3_n1 open_late_b open_late2 open_late3_down1 vss nmos_rvt l=20n nfin=1
Nopen_late3_n2 open_late3_down1 open_late2 open_late3_down2 vss nmos_rvt l=20n nfin=1
Nopen_late3_n3 open_late3_down2 open_late2 vss vss nmos_rvt l=20n nfin=1
Nopen_late3_p1 open_late_b open_late2 open_late3_up1 vdd pmos_rvt l=20n nfin=1
Nopen_late3_p2 open_late3_up1 open_late2 open_late3_up2 vdd pmos_rvt l=20n nfin=1
Nopen_late3_p3 open_late3_up2 open_late2 vdd vdd pmos_rvt l=20n nfin=1
Nopen_late3_load_n vss open_late_b vss vss nmos_rvt l=20n nfin=4
Nopen_late3_load_p vdd open_late_b vdd vdd pmos_rvt l=20n nfin=4
Nreset_gate_n1 reset_b open_sharp reset_gate_stack vss nmos_rvt l=20n nfin=2 $ drives the reset fan-out
Nreset_gate_n2 reset_gate_stack open_late_b vss vss nmos_rvt l=20n nfin=2
Nreset_gate_p1 reset_b open_sharp vdd vdd pmos_rvt l=20n nfin=2
Nreset_gate_p2 reset_b open_late_b vdd vdd pmos_rvt l=20n nfin=2
Nreset_buffer_n reset reset_b vss vss nmos_rvt l=20n nfin=2
Nreset_buffer_p reset reset_b vdd vdd pmos_rvt l=20n nfin=2

* count clk edges in a two-bit Johnson counter
* Every latch is reset, so a reset while the clock is high, as clk_odd is
* in idle, leaves master and slave in agreement.
Nmaster_a_pass_n master_a_x clock_b slave_b vss nmos_rvt l=20n nfin=1 $ single fins, a half period to settle
Nmaster_a_pass_p master_a_x clock slave_b vdd pmos_rvt l=20n nfin=1
Nmaster_a_gate_n1 master_a master_a_x vss vss nmos_rvt l=20n nfin=1
Nmaster_a_gate_n2 master_a reset vss vss nmos_rvt l=20n nfin=1
Nmaster_a_gate_p1 master_a_gate_stack master_a_x vdd vdd pmos_rvt l=20n nfin=1
Nmaster_a_gate_p2 master_a reset master_a_gate_stack vdd pmos_rvt l=20n nfin=1
Nmaster_a_keep_p1 master_a_keep_up master_a vdd vdd pmos_rvt l=20n nfin=1
Nmaster_a_keep_p2 master_a_x clock_b master_a_keep_up vdd pmos_rvt l=20n nfin=1
Nmaster_a_keep_n2 master_a_x clock master_a_keep_down vss nmos_rvt l=20n nfin=1
Nmaster_a_keep_n1 master_a_keep_down master_a vss vss nmos_rvt l=20n nfin=1
Nslave_a_pass_n slave_a_x clock master_a vss nmos_rvt l=20n nfin=1
Nslave_a_pass_p slave_a_x clock_b master_a vdd pmos_rvt l=20n nfin=1
Nslave_a_gate_n1 slave_a_b slave_a_x slave_a_gate_stack vss nmos_rvt l=20n nfin=1
Nslave_a_gate_n2 slave_a_gate_stack reset_b vss vss nmos_rvt l=20n nfin=1
Nslave_a_gate_p1 slave_a_b slave_a_x vdd vdd pmos_rvt l=20n nfin=1
Nslave_a_gate_p2 slave_a_b reset_b vdd vdd pmos_rvt l=20n nfin=1
Nslave_a_keep_p1 slave_a_keep_up slave_a_b vdd vdd pmos_rvt l=20n nfin=1
Nslave_a_keep_p2 slave_a_x clock slave_a_keep_up vdd pmos_rvt l=20n nfin=1
Nslave_a_keep_n2 slave_a_x clock_b slave_a_keep_down vss nmos_rvt l=20n nfin=1
Nslave_a_keep_n1 slave_a_keep_down slave_a_b vss vss nmos_rvt l=20n nfin=1
Nmaster_b_pass_n master_b_x clock_b slave_a_b vss nmos_rvt l=20n nfin=1
Nmaster_b_pass_p master_b_x clock slave_a_b vdd pmos_rvt l=20n nfin=1
Nmaster_b_gate_n1 master_b master_b_x vss vss nmos_rvt l=20n nfin=1
Nmaster_b_gate_n2 master_b reset vss vss nmos_rvt l=20n nfin=1
Nmaster_b_gate_p1 master_b_gate_stack master_b_x vdd vdd pmos_rvt l=20n nfin=1
Nmaster_b_gate_p2 master_b reset master_b_gate_stack vdd pmos_rvt l=20n nfin=1
Nmaster_b_keep_p1 master_b_keep_up master_b vdd vdd pmos_rvt l=20n nfin=1
Nmaster_b_keep_p2 master_b_x clock_b master_b_keep_up vdd pmos_rvt l=20n nfin=1
Nmaster_b_keep_n2 master_b_x clock master_b_keep_down vss nmos_rvt l=20n nfin=1
Nmaster_b_keep_n1 master_b_keep_down master_b vss vss nmos_rvt l=20n nfin=1
Nslave_b_pass_n slave_b_x clock master_b vss nmos_rvt l=20n nfin=1
Nslave_b_pass_p slave_b_x clock_b master_b vdd pmos_rvt l=20n nfin=1
Nslave_b_gate_n1 slave_b_b slave_b_x slave_b_gate_stack vss nmos_rvt l=20n nfin=1
Nslave_b_gate_n2 slave_b_gate_stack reset_b vss vss nmos_rvt l=20n nfin=1
Nslave_b_gate_p1 slave_b_b slave_b_x vdd vdd pmos_rvt l=20n nfin=1
Nslave_b_gate_p2 slave_b_b reset_b vdd vdd pmos_rvt l=20n nfin=1
Nslave_b_keep_p1 slave_b_keep_up slave_b_b vdd vdd pmos_rvt l=20n nfin=1
Nslave_b_keep_p2 slave_b_x clock slave_b_keep_up vdd pmos_rvt l=20n nfin=1
Nslave_b_keep_n2 slave_b_x clock_b slave_b_keep_down vss nmos_rvt l=20n nfin=1
Nslave_b_keep_n1 slave_b_keep_down slave_b_b vss vss nmos_rvt l=20n nfin=1
Nslave_b_out_n slave_b slave_b_b vss vss nmos_rvt l=20n nfin=1
Nslave_b_out_p slave_b slave_b_b vdd vdd pmos_rvt l=20n nfin=1
Nmaster_a_out_n master_a_b master_a vss vss nmos_rvt l=20n nfin=1
Nmaster_a_out_p master_a_b master_a vdd vdd pmos_rvt l=20n nfin=1
Nmaster_b_out_n master_b_b master_b vss vss nmos_rvt l=20n nfin=1
Nmaster_b_out_p master_b_b master_b vdd vdd pmos_rvt l=20n nfin=1

* open one slot while clk is high
* The master latches hold still while clk is high and are one count ahead,
* so the k-th edge after reset opens slot k mod 4.
Nselect0_n1 enable_b0 clk select0_stack1 vss nmos_lvt l=20n nfin=2 $ lvt, the slot opens before the sampler resolves
Nselect0_n2 select0_stack1 master_a select0_stack2 vss nmos_lvt l=20n nfin=2
Nselect0_n3 select0_stack2 master_b_b vss vss nmos_lvt l=20n nfin=2
Nselect0_p1 enable_b0 clk vdd vdd pmos_lvt l=20n nfin=2
Nselect0_p2 enable_b0 master_a vdd vdd pmos_lvt l=20n nfin=2
Nselect0_p3 enable_b0 master_b_b vdd vdd pmos_lvt l=20n nfin=2
Nenable0_out_n enable0 enable_b0 vss vss nmos_lvt l=20n nfin=2
Nenable0_out_p enable0 enable_b0 vdd vdd pmos_lvt l=20n nfin=2
Nselect1_n1 enable_b1 clk select1_stack1 vss nmos_lvt l=20n nfin=2
Nselect1_n2 select1_stack1 master_a select1_stack2 vss nmos_lvt l=20n nfin=2
Nselect1_n3 select1_stack2 master_b vss vss nmos_lvt l=20n nfin=2
Nselect1_p1 enable_b1 clk vdd vdd pmos_lvt l=20n nfin=2
Nselect1_p2 enable_b1 master_a vdd vdd pmos_lvt l=20n nfin=2
Nselect1_p3 enable_b1 master_b vdd vdd pmos_lvt l=20n nfin=2
Nenable1_out_n enable1 enable_b1 vss vss nmos_lvt l=20n nfin=2
Nenable1_out_p enable1 enable_b1 vdd vdd pmos_lvt l=20n nfin=2
Nselect2_n1 enable_b2 clk select2_stack1 vss nmos_lvt l=20n nfin=2
Nselect2_n2 select2_stack1 master_a_b select2_stack2 vss nmos_lvt l=20n nfin=2
Nselect2_n3 select2_stack2 master_b vss vss nmos_lvt l=20n nfin=2
Nselect2_p1 enable_b2 clk vdd vdd pmos_lvt l=20n nfin=2
Nselect2_p2 enable_b2 master_a_b vdd vdd pmos_lvt l=20n nfin=2
Nselect2_p3 enable_b2 master_b vdd vdd pmos_lvt l=20n nfin=2
Nenable2_out_n enable2 enable_b2 vss vss nmos_lvt l=20n nfin=2
Nenable2_out_p enable2 enable_b2 vdd vdd pmos_lvt l=20n nfin=2
Nselect3_n1 enable_b3 clk select3_stack1 vss nmos_lvt l=20n nfin=2
Nselect3_n2 select3_stack1 master_a_b select3_stack2 vss nmos_lvt l=20n nfin=2
Nselect3_n3 select3_stack2 master_b_b vss vss nmos_lvt l=20n nfin=2
Nselect3_p1 enable_b3 clk vdd vdd pmos_lvt l=20n nfin=2
Nselect3_p2 enable_b3 master_a_b vdd vdd pmos_lvt l=20n nfin=2
Nselect3_p3 enable_b3 master_b_b vdd vdd pmos_lvt l=20n nfin=2
Nenable3_out_n enable3 enable_b3 vss vss nmos_lvt l=20n nfin=2
Nenable3_out_p enable3 enable_b3 vdd vdd pmos_lvt l=20n nfin=2

* hold each bit in its slot
Nslot0_pass_n slot_x0 enable0 din vss nmos_lvt l=20n nfin=2 $ on the setup path to the register
Nslot0_pass_p slot_x0 enable_b0 din vdd pmos_lvt l=20n nfin=2
Nslot0_gate_n slot_b0 slot_x0 vss vss nmos_lvt l=20n nfin=2
Nslot0_gate_p slot_b0 slot_x0 vdd vdd pmos_lvt l=20n nfin=2
Nslot0_keep_p1 slot0_keep_up slot_b0 vdd vdd pmos_rvt l=20n nfin=1
Nslot0_keep_p2 slot_x0 enable0 slot0_keep_up vdd pmos_rvt l=20n nfin=1
Nslot0_keep_n2 slot_x0 enable_b0 slot0_keep_down vss nmos_rvt l=20n nfin=1
Nslot0_keep_n1 slot0_keep_down slot_b0 vss vss nmos_rvt l=20n nfin=1
Nslot1_pass_n slot_x1 enable1 din vss nmos_lvt l=20n nfin=2
Nslot1_pass_p slot_x1 enable_b1 din vdd pmos_lvt l=20n nfin=2
Nslot1_gate_n slot_b1 slot_x1 vss vss nmos_lvt l=20n nfin=2
Nslot1_gate_p slot_b1 slot_x1 vdd vdd pmos_lvt l=20n nfin=2
Nslot1_keep_p1 slot1_keep_up slot_b1 vdd vdd pmos_rvt l=20n nfin=1
Nslot1_keep_p2 slot_x1 enable1 slot1_keep_up vdd pmos_rvt l=20n nfin=1
Nslot1_keep_n2 slot_x1 enable_b1 slot1_keep_down vss nmos_rvt l=20n nfin=1
Nslot1_keep_n1 slot1_keep_down slot_b1 vss vss nmos_rvt l=20n nfin=1
Nslot2_pass_n slot_x2 enable2 din vss nmos_lvt l=20n nfin=2
Nslot2_pass_p slot_x2 enable_b2 din vdd pmos_lvt l=20n nfin=2
Nslot2_gate_n slot_b2 slot_x2 vss vss nmos_lvt l=20n nfin=2
Nslot2_gate_p slot_b2 slot_x2 vdd vdd pmos_lvt l=20n nfin=2
Nslot2_keep_p1 slot2_keep_up slot_b2 vdd vdd pmos_rvt l=20n nfin=1
Nslot2_keep_p2 slot_x2 enable2 slot2_keep_up vdd pmos_rvt l=20n nfin=1
Nslot2_keep_n2 slot_x2 enable_b2 slot2_keep_down vss nmos_rvt l=20n nfin=1
Nslot2_keep_n1 slot2_keep_down slot_b2 vss vss nmos_rvt l=20n nfin=1
Nslot3_pass_n slot_x3 enable3 din vss nmos_lvt l=20n nfin=2
Nslot3_pass_p slot_x3 enable_b3 din vdd pmos_lvt l=20n nfin=2
Nslot3_gate_n slot_b3 slot_x3 vss vss nmos_lvt l=20n nfin=2
Nslot3_gate_p slot_b3 slot_x3 vdd vdd pmos_lvt l=20n nfin=2
Nslot3_keep_p1 slot3_keep_up slot_b3 vdd vdd pmos_rvt l=20n nfin=1
Nslot3_keep_p2 slot_x3 enable3 slot3_keep_up vdd pmos_rvt l=20n nfin=1
Nslot3_keep_n2 slot_x3 enable_b3 slot3_keep_down vss nmos_rvt l=20n nfin=1
Nslot3_keep_n1 slot3_keep_down slot_b3 vss vss nmos_rvt l=20n nfin=1

* buffer load
Nload_in_n load_b load vss vss nmos_rvt l=20n nfin=2 $ 4 fins on the load pin
Nload_in_p load_b load vdd vdd pmos_rvt l=20n nfin=2
Nload_out_n load_buffer load_b vss vss nmos_rvt l=20n nfin=2
Nload_out_p load_buffer load_b vdd vdd pmos_rvt l=20n nfin=2

* register the word on the rising edge of load
Nhold0_pass_n hold_x0 load_b slot_b0 vss nmos_rvt l=20n nfin=2 $ master, on the setup path
Nhold0_pass_p hold_x0 load_buffer slot_b0 vdd pmos_rvt l=20n nfin=2
Nhold0_gate_n hold0 hold_x0 vss vss nmos_rvt l=20n nfin=2
Nhold0_gate_p hold0 hold_x0 vdd vdd pmos_rvt l=20n nfin=2
Nhold0_keep_p1 hold0_keep_up hold0 vdd vdd pmos_rvt l=20n nfin=1
Nhold0_keep_p2 hold_x0 load_b hold0_keep_up vdd pmos_rvt l=20n nfin=1
Nhold0_keep_n2 hold_x0 load_buffer hold0_keep_down vss nmos_rvt l=20n nfin=1
Nhold0_keep_n1 hold0_keep_down hold0 vss vss nmos_rvt l=20n nfin=1
Nout0_pass_n out_x0 load_buffer hold0 vss nmos_rvt l=20n nfin=1 $ slave, holds for a nanosecond or more
Nout0_pass_p out_x0 load_b hold0 vdd pmos_rvt l=20n nfin=1
Nout0_gate_n out_b0 out_x0 vss vss nmos_rvt l=20n nfin=1
Nout0_gate_p out_b0 out_x0 vdd vdd pmos_rvt l=20n nfin=1
Nout0_keep_p1 out0_keep_up out_b0 vdd vdd pmos_rvt l=20n nfin=1
Nout0_keep_p2 out_x0 load_buffer out0_keep_up vdd pmos_rvt l=20n nfin=1
Nout0_keep_n2 out_x0 load_b out0_keep_down vss nmos_rvt l=20n nfin=1
Nout0_keep_n1 out0_keep_down out_b0 vss vss nmos_rvt l=20n nfin=1
Nq0_driver_n q0 out_b0 vss vss nmos_rvt l=20n nfin=2 $ drives the 20 um word net
Nq0_driver_p q0 out_b0 vdd vdd pmos_rvt l=20n nfin=2
Nhold1_pass_n hold_x1 load_b slot_b1 vss nmos_rvt l=20n nfin=2
Nhold1_pass_p hold_x1 load_buffer slot_b1 vdd pmos_rvt l=20n nfin=2
Nhold1_gate_n hold1 hold_x1 vss vss nmos_rvt l=20n nfin=2
Nhold1_gate_p hold1 hold_x1 vdd vdd pmos_rvt l=20n nfin=2
Nhold1_keep_p1 hold1_keep_up hold1 vdd vdd pmos_rvt l=20n nfin=1
Nhold1_keep_p2 hold_x1 load_b hold1_keep_up vdd pmos_rvt l=20n nfin=1
Nhold1_keep_n2 hold_x1 load_buffer hold1_keep_down vss nmos_rvt l=20n nfin=1
Nhold1_keep_n1 hold1_keep_down hold1 vss vss nmos_rvt l=20n nfin=1
Nout1_pass_n out_x1 load_buffer hold1 vss nmos_rvt l=20n nfin=1
Nout1_pass_p out_x1 load_b hold1 vdd pmos_rvt l=20n nfin=1
Nout1_gate_n out_b1 out_x1 vss vss nmos_rvt l=20n nfin=1
Nout1_gate_p out_b1 out_x1 vdd vdd pmos_rvt l=20n nfin=1
Nout1_keep_p1 out1_keep_up out_b1 vdd vdd pmos_rvt l=20n nfin=1
Nout1_keep_p2 out_x1 load_buffer out1_keep_up vdd pmos_rvt l=20n nfin=1
Nout1_keep_n2 out_x1 load_b out1_keep_down vss nmos_rvt l=20n nfin=1
Nout1_keep_n1 out1_keep_down out_b1 vss vss nmos_rvt l=20n nfin=1
Nq1_driver_n q1 out_b1 vss vss nmos_rvt l=20n nfin=2
Nq1_driver_p q1 out_b1 vdd vdd pmos_rvt l=20n nfin=2
Nhold2_pass_n hold_x2 load_b slot_b2 vss nmos_rvt l=20n nfin=2
Nhold2_pass_p hold_x2 load_buffer slot_b2 vdd pmos_rvt l=20n nfin=2
Nhold2_gate_n hold2 hold_x2 vss vss nmos_rvt l=20n nfin=2
Nhold2_gate_p hold2 hold_x2 vdd vdd pmos_rvt l=20n nfin=2
Nhold2_keep_p1 hold2_keep_up hold2 vdd vdd pmos_rvt l=20n nfin=1
Nhold2_keep_p2 hold_x2 load_b hold2_keep_up vdd pmos_rvt l=20n nfin=1
Nhold2_keep_n2 hold_x2 load_buffer hold2_keep_down vss nmos_rvt l=20n nfin=1
Nhold2_keep_n1 hold2_keep_down hold2 vss vss nmos_rvt l=20n nfin=1
Nout2_pass_n out_x2 load_buffer hold2 vss nmos_rvt l=20n nfin=1
Nout2_pass_p out_x2 load_b hold2 vdd pmos_rvt l=20n nfin=1
Nout2_gate_n out_b2 out_x2 vss vss nmos_rvt l=20n nfin=1
Nout2_gate_p out_b2 out_x2 vdd vdd pmos_rvt l=20n nfin=1
Nout2_keep_p1 out2_keep_up out_b2 vdd vdd pmos_rvt l=20n nfin=1
Nout2_keep_p2 out_x2 load_buffer out2_keep_up vdd pmos_rvt l=20n nfin=1
Nout2_keep_n2 out_x2 load_b out2_keep_down vss nmos_rvt l=20n nfin=1
Nout2_keep_n1 out2_keep_down out_b2 vss vss nmos_rvt l=20n nfin=1
Nq2_driver_n q2 out_b2 vss vss nmos_rvt l=20n nfin=2
Nq2_driver_p q2 out_b2 vdd vdd pmos_rvt l=20n nfin=2
Nhold3_pass_n hold_x3 load_b slot_b3 vss nmos_rvt l=20n nfin=2
Nhold3_pass_p hold_x3 load_buffer slot_b3 vdd pmos_rvt l=20n nfin=2
Nhold3_gate_n hold3 hold_x3 vss vss nmos_rvt l=20n nfin=2
Nhold3_gate_p hold3 hold_x3 vdd vdd pmos_rvt l=20n nfin=2
Nhold3_keep_p1 hold3_keep_up hold3 vdd vdd pmos_rvt l=20n nfin=1
Nhold3_keep_p2 hold_x3 load_b hold3_keep_up vdd pmos_rvt l=20n nfin=1
Nhold3_keep_n2 hold_x3 load_buffer hold3_keep_down vss nmos_rvt l=20n nfin=1
Nhold3_keep_n1 hold3_keep_down hold3 vss vss nmos_rvt l=20n nfin=1
Nout3_pass_n out_x3 load_buffer hold3 vss nmos_rvt l=20n nfin=1
Nout3_pass_p out_x3 load_b hold3 vdd pmos_rvt l=20n nfin=1
Nout3_gate_n out_b3 out_x3 vss vss nmos_rvt l=20n nfin=1
Nout3_gate_p out_b3 out_x3 vdd vdd pmos_rvt l=20n nfin=1
Nout3_keep_p1 out3_keep_up out_b3 vdd vdd pmos_rvt l=20n nfin=1
Nout3_keep_p2 out_x3 load_buffer out3_keep_up vdd pmos_rvt l=20n nfin=1
Nout3_keep_n2 out_x3 load_b out3_keep_down vss nmos_rvt l=20n nfin=1
Nout3_keep_n1 out3_keep_down out_b3 vss vss nmos_rvt l=20n nfin=1
Nq3_driver_n q3 out_b3 vss vss nmos_rvt l=20n nfin=2
Nq3_driver_p q3 out_b3 vdd vdd pmos_rvt l=20n nfin=2

* add the local wire load
Cclock_b clock_b vss {0.15f*wirescale*cscale}
Cclock clock vss {0.15f*wirescale*cscale}
Copen_b open_b vss {0.15f*wirescale*cscale}
Copen_sharp open_sharp vss {0.15f*wirescale*cscale}
Copen_late1 open_late1 vss {0.15f*wirescale*cscale}
Copen_late1_down1 open_late1_down1 vss {0.15f*wirescale*cscale}
Copen_late1_down2 open_late1_down2 vss {0.15f*wirescale*cscale}
Copen_late1_up1 open_late1_up1 vss {0.15f*wirescale*cscale}
Copen_late1_up2 open_late1_up2 vss {0.15f*wirescale*cscale}
Copen_late2 open_late2 vss {0.15f*wirescale*cscale}
Copen_late2_down1 open_late2_down1 vss {0.15f*wirescale*cscale}
Copen_late2_down2 open_late2_down2 vss {0.15f*wirescale*cscale}
Copen_late2_up1 open_late2_up1 vss {0.15f*wirescale*cscale}
Copen_late2_up2 open_late2_up2 vss {0.15f*wirescale*cscale}
Copen_late_b open_late_b vss {0.15f*wirescale*cscale}
Copen_late3_down1 open_late3_down1 vss {0.15f*wirescale*cscale}
Copen_late3_down2 open_late3_down2 vss {0.15f*wirescale*cscale}
Copen_late3_up1 open_late3_up1 vss {0.15f*wirescale*cscale}
Copen_late3_up2 open_late3_up2 vss {0.15f*wirescale*cscale}
Creset_b reset_b vss {0.15f*wirescale*cscale}
Creset_gate_stack reset_gate_stack vss {0.15f*wirescale*cscale}
Creset reset vss {0.15f*wirescale*cscale}
Cmaster_a_x master_a_x vss {0.15f*wirescale*cscale}
Cslave_b slave_b vss {0.15f*wirescale*cscale}
Cmaster_a master_a vss {0.15f*wirescale*cscale}
Cmaster_a_gate_stack master_a_gate_stack vss {0.15f*wirescale*cscale}
Cmaster_a_keep_up master_a_keep_up vss {0.15f*wirescale*cscale}
Cmaster_a_keep_down master_a_keep_down vss {0.15f*wirescale*cscale}
Cslave_a_x slave_a_x vss {0.15f*wirescale*cscale}
Cslave_a_b slave_a_b vss {0.15f*wirescale*cscale}
Cslave_a_gate_stack slave_a_gate_stack vss {0.15f*wirescale*cscale}
Cslave_a_keep_up slave_a_keep_up vss {0.15f*wirescale*cscale}
Cslave_a_keep_down slave_a_keep_down vss {0.15f*wirescale*cscale}
Cmaster_b_x master_b_x vss {0.15f*wirescale*cscale}
Cmaster_b master_b vss {0.15f*wirescale*cscale}
Cmaster_b_gate_stack master_b_gate_stack vss {0.15f*wirescale*cscale}
Cmaster_b_keep_up master_b_keep_up vss {0.15f*wirescale*cscale}
Cmaster_b_keep_down master_b_keep_down vss {0.15f*wirescale*cscale}
Cslave_b_x slave_b_x vss {0.15f*wirescale*cscale}
Cslave_b_b slave_b_b vss {0.15f*wirescale*cscale}
Cslave_b_gate_stack slave_b_gate_stack vss {0.15f*wirescale*cscale}
Cslave_b_keep_up slave_b_keep_up vss {0.15f*wirescale*cscale}
Cslave_b_keep_down slave_b_keep_down vss {0.15f*wirescale*cscale}
Cmaster_a_b master_a_b vss {0.15f*wirescale*cscale}
Cmaster_b_b master_b_b vss {0.15f*wirescale*cscale}
Cenable_b0 enable_b0 vss {0.15f*wirescale*cscale}
Cselect0_stack1 select0_stack1 vss {0.15f*wirescale*cscale}
Cselect0_stack2 select0_stack2 vss {0.15f*wirescale*cscale}
Cenable0 enable0 vss {0.15f*wirescale*cscale}
Cenable_b1 enable_b1 vss {0.15f*wirescale*cscale}
Cselect1_stack1 select1_stack1 vss {0.15f*wirescale*cscale}
Cselect1_stack2 select1_stack2 vss {0.15f*wirescale*cscale}
Cenable1 enable1 vss {0.15f*wirescale*cscale}
Cenable_b2 enable_b2 vss {0.15f*wirescale*cscale}
Cselect2_stack1 select2_stack1 vss {0.15f*wirescale*cscale}
Cselect2_stack2 select2_stack2 vss {0.15f*wirescale*cscale}
Cenable2 enable2 vss {0.15f*wirescale*cscale}
Cenable_b3 enable_b3 vss {0.15f*wirescale*cscale}
Cselect3_stack1 select3_stack1 vss {0.15f*wirescale*cscale}
Cselect3_stack2 select3_stack2 vss {0.15f*wirescale*cscale}
Cenable3 enable3 vss {0.15f*wirescale*cscale}
Cslot_x0 slot_x0 vss {0.15f*wirescale*cscale}
Cslot_b0 slot_b0 vss {0.15f*wirescale*cscale}
Cslot0_keep_up slot0_keep_up vss {0.15f*wirescale*cscale}
Cslot0_keep_down slot0_keep_down vss {0.15f*wirescale*cscale}
Cslot_x1 slot_x1 vss {0.15f*wirescale*cscale}
Cslot_b1 slot_b1 vss {0.15f*wirescale*cscale}
Cslot1_keep_up slot1_keep_up vss {0.15f*wirescale*cscale}
Cslot1_keep_down slot1_keep_down vss {0.15f*wirescale*cscale}
Cslot_x2 slot_x2 vss {0.15f*wirescale*cscale}
Cslot_b2 slot_b2 vss {0.15f*wirescale*cscale}
Cslot2_keep_up slot2_keep_up vss {0.15f*wirescale*cscale}
Cslot2_keep_down slot2_keep_down vss {0.15f*wirescale*cscale}
Cslot_x3 slot_x3 vss {0.15f*wirescale*cscale}
Cslot_b3 slot_b3 vss {0.15f*wirescale*cscale}
Cslot3_keep_up slot3_keep_up vss {0.15f*wirescale*cscale}
Cslot3_keep_down slot3_keep_down vss {0.15f*wirescale*cscale}
Cload_b load_b vss {0.15f*wirescale*cscale}
Cload_buffer load_buffer vss {0.15f*wirescale*cscale}
Chold_x0 hold_x0 vss {0.15f*wirescale*cscale}
Chold0 hold0 vss {0.15f*wirescale*cscale}
Chold0_keep_up hold0_keep_up vss {0.15f*wirescale*cscale}
Chold0_keep_down hold0_keep_down vss {0.15f*wirescale*cscale}
Cout_x0 out_x0 vss {0.15f*wirescale*cscale}
Cout_b0 out_b0 vss {0.15f*wirescale*cscale}
Cout0_keep_up out0_keep_up vss {0.15f*wirescale*cscale}
Cout0_keep_down out0_keep_down vss {0.15f*wirescale*cscale}
Cq0 q0 vss {0.15f*wirescale*cscale}
Chold_x1 hold_x1 vss {0.15f*wirescale*cscale}
Chold1 hold1 vss {0.15f*wirescale*cscale}
Chold1_keep_up hold1_keep_up vss {0.15f*wirescale*cscale}
Chold1_keep_down hold1_keep_down vss {0.15f*wirescale*cscale}
Cout_x1 out_x1 vss {0.15f*wirescale*cscale}
Cout_b1 out_b1 vss {0.15f*wirescale*cscale}
Cout1_keep_up out1_keep_up vss {0.15f*wirescale*cscale}
Cout1_keep_down out1_keep_down vss {0.15f*wirescale*cscale}
Cq1 q1 vss {0.15f*wirescale*cscale}
Chold_x2 hold_x2 vss {0.15f*wirescale*cscale}
Chold2 hold2 vss {0.15f*wirescale*cscale}
Chold2_keep_up hold2_keep_up vss {0.15f*wirescale*cscale}
Chold2_keep_down hold2_keep_down vss {0.15f*wirescale*cscale}
Cout_x2 out_x2 vss {0.15f*wirescale*cscale}
Cout_b2 out_b2 vss {0.15f*wirescale*cscale}
Cout2_keep_up out2_keep_up vss {0.15f*wirescale*cscale}
Cout2_keep_down out2_keep_down vss {0.15f*wirescale*cscale}
Cq2 q2 vss {0.15f*wirescale*cscale}
Chold_x3 hold_x3 vss {0.15f*wirescale*cscale}
Chold3 hold3 vss {0.15f*wirescale*cscale}
Chold3_keep_up hold3_keep_up vss {0.15f*wirescale*cscale}
Chold3_keep_down hold3_keep_down vss {0.15f*wirescale*cscale}
Cout_x3 out_x3 vss {0.15f*wirescale*cscale}
Cout_b3 out_b3 vss {0.15f*wirescale*cscale}
Cout3_keep_up out3_keep_up vss {0.15f*wirescale*cscale}
Cout3_keep_down out3_keep_down vss {0.15f*wirescale*cscale}
Cq3 q3 vss {0.15f*wirescale*cscale}

.ends demux
