* Word timer

.subckt word_timer clk_even clk_odd open load word_clk vdd vss

* resolve a replica sampler on every clk_odd edge
* It copies the sampler front end with the inputs tied, so its delay
* tracks the odd sampler over corners.
Nreplica_tail replica_tail clk_odd vss vss nmos_lvt l=20n nfin=6 $ sizes as in the sampler
Nreplica_in_d replica_pair_d vdd replica_tail vss nmos_lvt l=20n nfin=4
Nreplica_in_db replica_pair_db vss replica_tail vss nmos_lvt l=20n nfin=4
Nreplica_cross_d replica_sense_d replica_sense_db replica_pair_d vss nmos_lvt l=20n nfin=3
Nreplica_cross_db replica_sense_db replica_sense_d replica_pair_db vss nmos_lvt l=20n nfin=3
Nreplica_hold_d replica_sense_d replica_sense_db vdd vdd pmos_lvt l=20n nfin=2
Nreplica_hold_db replica_sense_db replica_sense_d vdd vdd pmos_lvt l=20n nfin=2
Nreplica_pre_d replica_sense_d clk_odd vdd vdd pmos_rvt l=20n nfin=1
Nreplica_pre_db replica_sense_db clk_odd vdd vdd pmos_rvt l=20n nfin=1
Nreplica_pre_pair_d replica_pair_d clk_odd vdd vdd pmos_rvt l=20n nfin=1
Nreplica_pre_pair_db replica_pair_db clk_odd vdd vdd pmos_rvt l=20n nfin=1

* follow the slower falling-q path of the SR latch
Nreplica_set_n1 replica_set replica_sense_d replica_set_stack vss nmos_slvt l=20n nfin=3 $ sizes as in the sampler
Nreplica_set_n2 replica_set_stack vdd vss vss nmos_slvt l=20n nfin=3
Nreplica_set_p1 replica_set replica_sense_d vdd vdd pmos_slvt l=20n nfin=3
Nreplica_set_p2 replica_set vdd vdd vdd pmos_slvt l=20n nfin=3
Nreplica_q_n1 replica_q_b replica_set replica_q_stack vss nmos_slvt l=20n nfin=3
Nreplica_q_n2 replica_q_stack vdd vss vss nmos_slvt l=20n nfin=3
Nreplica_q_p1 replica_q_b replica_set vdd vdd pmos_slvt l=20n nfin=3
Nreplica_q_p2 replica_q_b vdd vdd vdd pmos_slvt l=20n nfin=3
Nreplica_spare_n1 replica_spare replica_sense_db replica_spare_stack vss nmos_slvt l=20n nfin=3 $ balances the sense nodes
Nreplica_spare_n2 replica_spare_stack vdd vss vss nmos_slvt l=20n nfin=3
Nreplica_spare_p1 replica_spare replica_sense_db vdd vdd pmos_slvt l=20n nfin=3
Nreplica_spare_p2 replica_spare vdd vdd vdd pmos_slvt l=20n nfin=3

* pass a replica slot latch
Nreplica_slot_pass_n replica_slot_x vdd replica_q_b vss nmos_lvt l=20n nfin=2 $ sizes as in the demux slot latch
Nreplica_slot_pass_p replica_slot_x vss replica_q_b vdd pmos_lvt l=20n nfin=2
Nreplica_slot_n resolved replica_slot_x vss vss nmos_lvt l=20n nfin=2
Nreplica_slot_p resolved replica_slot_x vdd vdd pmos_lvt l=20n nfin=2

* buffer the clock for the counter
Nclock_in_n clock_b clk_odd vss vss nmos_rvt l=20n nfin=2 $ as in the demux
Nclock_in_p clock_b clk_odd vdd vdd pmos_rvt l=20n nfin=2
Nclock_out_n clock clock_b vss vss nmos_rvt l=20n nfin=2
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

* count clk_odd edges in a two-bit Johnson counter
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

* arm on the first rising edge after reset
* The counter is back in its idle state after every fourth edge, so the
* idle high phase of clk_odd would look like a fourth edge without this flag.
Narmed_master_pass_n armed_master_x clock_b vdd vss nmos_rvt l=20n nfin=1 $ single fins, not timing critical
Narmed_master_pass_p armed_master_x clock vdd vdd pmos_rvt l=20n nfin=1
Narmed_master_gate_n1 armed_master_b armed_master_x armed_master_gate_stack vss nmos_rvt l=20n nfin=1
Narmed_master_gate_n2 armed_master_gate_stack reset_b vss vss nmos_rvt l=20n nfin=1
Narmed_master_gate_p1 armed_master_b armed_master_x vdd vdd pmos_rvt l=20n nfin=1
Narmed_master_gate_p2 armed_master_b reset_b vdd vdd pmos_rvt l=20n nfin=1
Narmed_master_keep_p1 armed_master_keep_up armed_master_b vdd vdd pmos_rvt l=20n nfin=1
Narmed_master_keep_p2 armed_master_x clock_b armed_master_keep_up vdd pmos_rvt l=20n nfin=1
Narmed_master_keep_n2 armed_master_x clock armed_master_keep_down vss nmos_rvt l=20n nfin=1
Narmed_master_keep_n1 armed_master_keep_down armed_master_b vss vss nmos_rvt l=20n nfin=1
Narmed_slave_pass_n armed_slave_x clock armed_master_b vss nmos_rvt l=20n nfin=1
Narmed_slave_pass_p armed_slave_x clock_b armed_master_b vdd pmos_rvt l=20n nfin=1
Narmed_slave_gate_n1 armed armed_slave_x vss vss nmos_rvt l=20n nfin=1
Narmed_slave_gate_n2 armed reset vss vss nmos_rvt l=20n nfin=1
Narmed_slave_gate_p1 armed_slave_gate_stack armed_slave_x vdd vdd pmos_rvt l=20n nfin=1
Narmed_slave_gate_p2 armed reset armed_slave_gate_stack vdd pmos_rvt l=20n nfin=1
Narmed_slave_keep_p1 armed_slave_keep_up armed vdd vdd pmos_rvt l=20n nfin=1
Narmed_slave_keep_p2 armed_slave_x clock armed_slave_keep_up vdd pmos_rvt l=20n nfin=1
Narmed_slave_keep_n2 armed_slave_x clock_b armed_slave_keep_down vss nmos_rvt l=20n nfin=1
Narmed_slave_keep_n1 armed_slave_keep_down armed vss vss nmos_rvt l=20n nfin=1

* start load on the fourth edge
* clk_odd itself gates fire_b, so the gate closes on the falling edge
* before the counter moves on.
Nready_gate_n1 ready_b master_a_b ready_gate_stack1 vss nmos_rvt l=20n nfin=1 $ settles a half period ahead
Nready_gate_n2 ready_gate_stack1 master_b_b ready_gate_stack2 vss nmos_rvt l=20n nfin=1
Nready_gate_n3 ready_gate_stack2 armed ready_gate_stack3 vss nmos_rvt l=20n nfin=1
Nready_gate_n4 ready_gate_stack3 fresh vss vss nmos_rvt l=20n nfin=1
Nready_gate_p1 ready_b master_a_b vdd vdd pmos_rvt l=20n nfin=1
Nready_gate_p2 ready_b master_b_b vdd vdd pmos_rvt l=20n nfin=1
Nready_gate_p3 ready_b armed vdd vdd pmos_rvt l=20n nfin=1
Nready_gate_p4 ready_b fresh vdd vdd pmos_rvt l=20n nfin=1
Nready_out_n ready ready_b vss vss nmos_rvt l=20n nfin=1
Nready_out_p ready ready_b vdd vdd pmos_rvt l=20n nfin=1
Nfire_gate_n1 fire_b resolved fire_gate_stack1 vss nmos_slvt l=20n nfin=4 $ slvt, on the load path
Nfire_gate_n2 fire_gate_stack1 clk_odd fire_gate_stack2 vss nmos_slvt l=20n nfin=4
Nfire_gate_n3 fire_gate_stack2 ready vss vss nmos_slvt l=20n nfin=4
Nfire_gate_p1 fire_b resolved vdd vdd pmos_slvt l=20n nfin=4
Nfire_gate_p2 fire_b clk_odd vdd vdd pmos_slvt l=20n nfin=4
Nfire_gate_p3 fire_b ready vdd vdd pmos_slvt l=20n nfin=4
Nstart_gate_n1 start fire_b start_gate_stack vss nmos_slvt l=20n nfin=6
Nstart_gate_n2 start_gate_stack hold_b vss vss nmos_slvt l=20n nfin=6
Nstart_gate_p1 start fire_b vdd vdd pmos_slvt l=20n nfin=6
Nstart_gate_p2 start hold_b vdd vdd pmos_slvt l=20n nfin=6
Nhold_gate_n1 hold_b start hold_gate_stack1 vss nmos_lvt l=20n nfin=3 $ must latch before fresh drops
Nhold_gate_n2 hold_gate_stack1 stop_b hold_gate_stack2 vss nmos_lvt l=20n nfin=3
Nhold_gate_n3 hold_gate_stack2 reset_b vss vss nmos_lvt l=20n nfin=3
Nhold_gate_p1 hold_b start vdd vdd pmos_lvt l=20n nfin=3
Nhold_gate_p2 hold_b stop_b vdd vdd pmos_lvt l=20n nfin=3
Nhold_gate_p3 hold_b reset_b vdd vdd pmos_lvt l=20n nfin=3

* rearm while clk_odd is low
* A read ends with clk_odd high, so fire_b stays low after the last word.
* fresh allows one load for each fourth edge.
Narm_gate_n1 arm_b clock_b arm_gate_stack vss nmos_rvt l=20n nfin=1 $ single fins, not timing critical
Narm_gate_n2 arm_gate_stack hold_b vss vss nmos_rvt l=20n nfin=1
Narm_gate_p1 arm_b clock_b vdd vdd pmos_rvt l=20n nfin=1
Narm_gate_p2 arm_b hold_b vdd vdd pmos_rvt l=20n nfin=1
Nfresh_gate_n1 fresh arm_b fresh_gate_stack vss nmos_rvt l=20n nfin=1
Nfresh_gate_n2 fresh_gate_stack fresh_b vss vss nmos_rvt l=20n nfin=1
Nfresh_gate_p1 fresh arm_b vdd vdd pmos_rvt l=20n nfin=1
Nfresh_gate_p2 fresh fresh_b vdd vdd pmos_rvt l=20n nfin=1
Nfresh_b_gate_n1 fresh_b hold_b fresh_b_gate_stack vss nmos_rvt l=20n nfin=1
Nfresh_b_gate_n2 fresh_b_gate_stack fresh vss vss nmos_rvt l=20n nfin=1
Nfresh_b_gate_p1 fresh_b hold_b vdd vdd pmos_rvt l=20n nfin=1
Nfresh_b_gate_p2 fresh_b fresh vdd vdd pmos_rvt l=20n nfin=1

* time the pulse width
* The stacks slow only the edge that starts the count, so stop_b recovers
* in about 130 ps at ss, long before the next word. Gate loads of 20 fins
* keep the wire share of each node small, because with light loads doubled
* wire stretched the pulse at ss into the next word.
Ndelay1_n1 delay1 start_b vss vss nmos_rvt l=20n nfin=1 $ 240 ps at ff, 460 ps at ss with doubled wire
Ndelay1_p1 delay1 start_b delay1_up1 vdd pmos_rvt l=20n nfin=1
Ndelay1_p2 delay1_up1 start_b delay1_up2 vdd pmos_rvt l=20n nfin=1
Ndelay1_p3 delay1_up2 start_b vdd vdd pmos_rvt l=20n nfin=1
Ndelay1_load_n vss delay1 vss vss nmos_rvt l=20n nfin=10
Ndelay1_load_p vdd delay1 vdd vdd pmos_rvt l=20n nfin=10
Ndelay2_n1 delay2 delay1 delay2_down1 vss nmos_rvt l=20n nfin=1
Ndelay2_n2 delay2_down1 delay1 delay2_down2 vss nmos_rvt l=20n nfin=1
Ndelay2_n3 delay2_down2 delay1 vss vss nmos_rvt l=20n nfin=1
Ndelay2_p1 delay2 delay1 vdd vdd pmos_rvt l=20n nfin=1
Ndelay2_load_n vss delay2 vss vss nmos_rvt l=20n nfin=10
Ndelay2_load_p vdd delay2 vdd vdd pmos_rvt l=20n nfin=10
Ndelay3_n1 delay3 delay2 vss vss nmos_rvt l=20n nfin=1
Ndelay3_p1 delay3 delay2 delay3_up1 vdd pmos_rvt l=20n nfin=1
Ndelay3_p2 delay3_up1 delay2 delay3_up2 vdd pmos_rvt l=20n nfin=1
Ndelay3_p3 delay3_up2 delay2 vdd vdd pmos_rvt l=20n nfin=1
Ndelay3_load_n vss delay3 vss vss nmos_rvt l=20n nfin=10
Ndelay3_load_p vdd delay3 vdd vdd pmos_rvt l=20n nfin=10
Ndelay4_n1 stop_b delay3 delay4_down1 vss nmos_rvt l=20n nfin=1
Ndelay4_n2 delay4_down1 delay3 delay4_down2 vss nmos_rvt l=20n nfin=1
Ndelay4_n3 delay4_down2 delay3 vss vss nmos_rvt l=20n nfin=1
Ndelay4_p1 stop_b delay3 vdd vdd pmos_rvt l=20n nfin=1
Ndelay4_load_n vss stop_b vss vss nmos_rvt l=20n nfin=10
Ndelay4_load_p vdd stop_b vdd vdd pmos_rvt l=20n nfin=10

* drive load and word_clk
Nload_stage_n start_b start vss vss nmos_slvt l=20n nfin=16 $ taper to the driver
Nload_stage_p start_b start vdd vdd pmos_slvt l=20n nfin=16
Nload_driver_n load start_b vss vss nmos_slvt l=20n nfin=64 $ 30 fF of distribution and sixteen load pins
Nload_driver_p load start_b vdd vdd pmos_slvt l=20n nfin=64
Nword_driver_n word_clk start_b vss vss nmos_rvt l=20n nfin=8 $ a few fF to the logic
Nword_driver_p word_clk start_b vdd vdd pmos_rvt l=20n nfin=8

* load clk_even like clk_odd
* clk_even is only loaded, with the gate load that clk_odd sees here,
* to keep the two strobe phases balanced.
Neven_tail vss clk_even vss vss nmos_lvt l=20n nfin=6 $ replica tail
Neven_pre vdd clk_even vdd vdd pmos_rvt l=20n nfin=4 $ replica precharge
Neven_buffer_n vss clk_even vss vss nmos_rvt l=20n nfin=2 $ clock buffer
Neven_buffer_p vdd clk_even vdd vdd pmos_rvt l=20n nfin=2
Neven_fire_n vss clk_even vss vss nmos_slvt l=20n nfin=4 $ fire gate
Neven_fire_p vdd clk_even vdd vdd pmos_slvt l=20n nfin=4

* add the local wire load
Creplica_tail replica_tail vss {0.15f*wirescale*cscale}
Creplica_pair_d replica_pair_d vss {0.15f*wirescale*cscale}
Creplica_pair_db replica_pair_db vss {0.15f*wirescale*cscale}
Creplica_sense_d replica_sense_d vss {0.15f*wirescale*cscale}
Creplica_sense_db replica_sense_db vss {0.15f*wirescale*cscale}
Creplica_set replica_set vss {0.15f*wirescale*cscale}
Creplica_set_stack replica_set_stack vss {0.15f*wirescale*cscale}
Creplica_q_b replica_q_b vss {0.15f*wirescale*cscale}
Creplica_q_stack replica_q_stack vss {0.15f*wirescale*cscale}
Creplica_spare replica_spare vss {0.15f*wirescale*cscale}
Creplica_spare_stack replica_spare_stack vss {0.15f*wirescale*cscale}
Creplica_slot_x replica_slot_x vss {0.15f*wirescale*cscale}
Cresolved resolved vss {0.15f*wirescale*cscale}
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
Carmed_master_x armed_master_x vss {0.15f*wirescale*cscale}
Carmed_master_b armed_master_b vss {0.15f*wirescale*cscale}
Carmed_master_gate_stack armed_master_gate_stack vss {0.15f*wirescale*cscale}
Carmed_master_keep_up armed_master_keep_up vss {0.15f*wirescale*cscale}
Carmed_master_keep_down armed_master_keep_down vss {0.15f*wirescale*cscale}
Carmed_slave_x armed_slave_x vss {0.15f*wirescale*cscale}
Carmed armed vss {0.15f*wirescale*cscale}
Carmed_slave_gate_stack armed_slave_gate_stack vss {0.15f*wirescale*cscale}
Carmed_slave_keep_up armed_slave_keep_up vss {0.15f*wirescale*cscale}
Carmed_slave_keep_down armed_slave_keep_down vss {0.15f*wirescale*cscale}
Cready_b ready_b vss {0.15f*wirescale*cscale}
Cready_gate_stack1 ready_gate_stack1 vss {0.15f*wirescale*cscale}
Cready_gate_stack2 ready_gate_stack2 vss {0.15f*wirescale*cscale}
Cready_gate_stack3 ready_gate_stack3 vss {0.15f*wirescale*cscale}
Cfresh fresh vss {0.15f*wirescale*cscale}
Cready ready vss {0.15f*wirescale*cscale}
Cfire_b fire_b vss {0.15f*wirescale*cscale}
Cfire_gate_stack1 fire_gate_stack1 vss {0.15f*wirescale*cscale}
Cfire_gate_stack2 fire_gate_stack2 vss {0.15f*wirescale*cscale}
Cstart start vss {0.15f*wirescale*cscale}
Cstart_gate_stack start_gate_stack vss {0.15f*wirescale*cscale}
Chold_b hold_b vss {0.15f*wirescale*cscale}
Chold_gate_stack1 hold_gate_stack1 vss {0.15f*wirescale*cscale}
Cstop_b stop_b vss {0.15f*wirescale*cscale}
Chold_gate_stack2 hold_gate_stack2 vss {0.15f*wirescale*cscale}
Carm_b arm_b vss {0.15f*wirescale*cscale}
Carm_gate_stack arm_gate_stack vss {0.15f*wirescale*cscale}
Cfresh_gate_stack fresh_gate_stack vss {0.15f*wirescale*cscale}
Cfresh_b fresh_b vss {0.15f*wirescale*cscale}
Cfresh_b_gate_stack fresh_b_gate_stack vss {0.15f*wirescale*cscale}
Cdelay1 delay1 vss {0.15f*wirescale*cscale}
Cstart_b start_b vss {0.15f*wirescale*cscale}
Cdelay1_up1 delay1_up1 vss {0.15f*wirescale*cscale}
Cdelay1_up2 delay1_up2 vss {0.15f*wirescale*cscale}
Cdelay2 delay2 vss {0.15f*wirescale*cscale}
Cdelay2_down1 delay2_down1 vss {0.15f*wirescale*cscale}
Cdelay2_down2 delay2_down2 vss {0.15f*wirescale*cscale}
Cdelay3 delay3 vss {0.15f*wirescale*cscale}
Cdelay3_up1 delay3_up1 vss {0.15f*wirescale*cscale}
Cdelay3_up2 delay3_up2 vss {0.15f*wirescale*cscale}
Cdelay4_down1 delay4_down1 vss {0.15f*wirescale*cscale}
Cdelay4_down2 delay4_down2 vss {0.15f*wirescale*cscale}
Cload load vss {0.15f*wirescale*cscale}
Cword_clk word_clk vss {0.15f*wirescale*cscale}

.ends word_timer
