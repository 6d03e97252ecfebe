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
Nreplica_spare_n replica_spare replica_sense_db vss vss nmos_slvt l=20n nfin=3 $ balances the sense nodes
Nreplica_spare_p replica_spare replica_sense_db vdd vdd pmos_slvt l=20n nfin=3

* follow the slower falling-q path of the SR latch, then the first shift latch
Nreplica_set_n replica_set replica_sense_d vss vss nmos_slvt l=20n nfin=3 $ sizes as in the sampler
Nreplica_set_p replica_set replica_sense_d vdd vdd pmos_slvt l=20n nfin=3
Nreplica_q_n1 replica_q_b replica_set replica_q_stack vss nmos_slvt l=20n nfin=3 $ stacked as the NAND
Nreplica_q_n2 replica_q_stack vdd vss vss nmos_slvt l=20n nfin=3
Nreplica_q_p replica_q_b replica_set vdd vdd pmos_slvt l=20n nfin=3
Nresolved_n resolved replica_q_b vss vss nmos_lvt l=20n nfin=3 $ drives the fire gate
Nresolved_p resolved replica_q_b vdd vdd pmos_lvt l=20n nfin=3

* make the reset pulse on the rising edge of open
* The RC delay sets a pulse of about 110 ps at tt, long enough for the
* counter and short against the preamble.
Ropen_late open open_late {20k*rscale}
Copen_late open_late vss {5f*cscale}
Nopen_late_b_n open_late_b open_late vss vss nmos_rvt l=20n nfin=1
Nopen_late_b_p open_late_b open_late vdd vdd pmos_rvt l=20n nfin=1
Nreset_b_n1 reset_b open reset_b_stack vss nmos_rvt l=20n nfin=2
Nreset_b_n2 reset_b_stack open_late_b vss vss nmos_rvt l=20n nfin=2
Nreset_b_p1 reset_b open vdd vdd pmos_rvt l=20n nfin=1
Nreset_b_p2 reset_b open_late_b vdd vdd pmos_rvt l=20n nfin=1
Nreset_n reset reset_b vss vss nmos_rvt l=20n nfin=2 $ two ring reset devices
Nreset_p reset reset_b vdd vdd pmos_rvt l=20n nfin=2

* invert the clock
Nclock_b_n clock_b clk_odd vss vss nmos_rvt l=20n nfin=2 $ clocks the ring and the arming
Nclock_b_p clock_b clk_odd vdd vdd pmos_rvt l=20n nfin=2

* count clk_odd edges in a two-bit Johnson ring
* Four clocked inverters and one inverter make a twisted ring. While clk_odd
* is high after the 4th, 8th and every further fourth edge, count_b and
* count_d are both high, and reset puts the ring in that state. The idle level
* of clk_odd is high, so a reset normally meets count_a and count_c opaque.
Ncount_a_p1 count_a_up count_d_b vdd vdd pmos_rvt l=20n nfin=1 $ single fins, a half cycle to settle
Ncount_a_p2 count_a clk_odd count_a_up vdd pmos_rvt l=20n nfin=1
Ncount_a_n2 count_a clock_b count_a_down vss nmos_rvt l=20n nfin=1
Ncount_a_n1 count_a_down count_d_b vss vss nmos_rvt l=20n nfin=1
Ncount_b_p1 count_b_up count_a vdd vdd pmos_lvt l=20n nfin=2 $ lvt, settles ahead of the replica
Ncount_b_p2 count_b clock_b count_b_up vdd pmos_lvt l=20n nfin=2
Ncount_b_n2 count_b clk_odd count_b_down vss nmos_lvt l=20n nfin=2
Ncount_b_n1 count_b_down count_a vss vss nmos_lvt l=20n nfin=2
Ncount_c_p1 count_c_up count_b vdd vdd pmos_rvt l=20n nfin=1
Ncount_c_p2 count_c clk_odd count_c_up vdd pmos_rvt l=20n nfin=1
Ncount_c_n2 count_c clock_b count_c_down vss nmos_rvt l=20n nfin=1
Ncount_c_n1 count_c_down count_b vss vss nmos_rvt l=20n nfin=1
Ncount_d_p1 count_d_up count_c vdd vdd pmos_lvt l=20n nfin=2
Ncount_d_p2 count_d clock_b count_d_up vdd pmos_lvt l=20n nfin=2
Ncount_d_n2 count_d clk_odd count_d_down vss nmos_lvt l=20n nfin=2
Ncount_d_n1 count_d_down count_c vss vss nmos_lvt l=20n nfin=2
Ncount_twist_n count_d_b count_d vss vss nmos_rvt l=20n nfin=1
Ncount_twist_p count_d_b count_d vdd vdd pmos_rvt l=20n nfin=1
Nreset_a count_a reset vss vss nmos_rvt l=20n nfin=2 $ overrides a transparent latch
Nreset_c count_c reset vss vss nmos_rvt l=20n nfin=2
Nreset_b count_b reset_b vdd vdd pmos_rvt l=20n nfin=2
Nreset_d count_d reset_b vdd vdd pmos_rvt l=20n nfin=2

* arm while clk_odd is low
* A read ends with clk_odd high, so the fire gate would stay on after the
* last word. armed allows one load for each fourth edge. It is cleared by the
* load pulse and by reset, and set again in the next low phase after the pulse.
Narm_n1 arm_b clock_b arm_stack vss nmos_rvt l=20n nfin=1 $ single fins, not timing critical
Narm_n2 arm_stack start_b vss vss nmos_rvt l=20n nfin=1
Narm_p1 arm_b clock_b vdd vdd pmos_rvt l=20n nfin=1
Narm_p2 arm_b start_b vdd vdd pmos_rvt l=20n nfin=1
Narmed_n1 armed arm_b armed_stack vss nmos_rvt l=20n nfin=1
Narmed_n2 armed_stack armed_b vss vss nmos_rvt l=20n nfin=1
Narmed_p1 armed arm_b vdd vdd pmos_rvt l=20n nfin=1
Narmed_p2 armed armed_b vdd vdd pmos_rvt l=20n nfin=1
Narmed_b_n1 armed_b armed armed_b_stack1 vss nmos_rvt l=20n nfin=1
Narmed_b_n2 armed_b_stack1 start_b armed_b_stack2 vss nmos_rvt l=20n nfin=1
Narmed_b_n3 armed_b_stack2 reset_b vss vss nmos_rvt l=20n nfin=1
Narmed_b_p1 armed_b armed vdd vdd pmos_rvt l=20n nfin=1
Narmed_b_p2 armed_b start_b vdd vdd pmos_rvt l=20n nfin=1
Narmed_b_p3 armed_b reset_b vdd vdd pmos_rvt l=20n nfin=1

* start load on the fourth edge
* reset_b cuts the stack and holds fire_b high. The reset sets count_b and
* count_d through one device each but clears armed only through armed_b, so
* a timer left armed would otherwise fire a stale load as the gate opens.
Nfire_n1 fire_b resolved fire_stack1 vss nmos_slvt l=20n nfin=4 $ slvt, on the load path
Nfire_n2 fire_stack1 armed fire_stack2 vss nmos_slvt l=20n nfin=4
Nfire_n3 fire_stack2 count_b fire_stack3 vss nmos_slvt l=20n nfin=4
Nfire_n4 fire_stack3 count_d fire_stack4 vss nmos_slvt l=20n nfin=4
Nfire_n5 fire_stack4 reset_b vss vss nmos_slvt l=20n nfin=16 $ on between resets, wide to add little delay
Nfire_p1 fire_b resolved vdd vdd pmos_slvt l=20n nfin=2
Nfire_p2 fire_b armed vdd vdd pmos_slvt l=20n nfin=1
Nfire_p3 fire_b count_b vdd vdd pmos_slvt l=20n nfin=1
Nfire_p4 fire_b count_d vdd vdd pmos_slvt l=20n nfin=1
Nfire_p5 fire_b reset_b vdd vdd pmos_slvt l=20n nfin=1
Nstart_n1 start fire_b start_stack vss nmos_slvt l=20n nfin=6
Nstart_n2 start_stack hold_b vss vss nmos_slvt l=20n nfin=6
Nstart_p1 start fire_b vdd vdd pmos_slvt l=20n nfin=6
Nstart_p2 start hold_b vdd vdd pmos_slvt l=20n nfin=6
Nhold_n1 hold_b start hold_stack vss nmos_lvt l=20n nfin=2
Nhold_n2 hold_stack stop_b vss vss nmos_lvt l=20n nfin=2
Nhold_p1 hold_b start vdd vdd pmos_lvt l=20n nfin=2
Nhold_p2 hold_b stop_b vdd vdd pmos_lvt l=20n nfin=2

* time the pulse width
* stop_b falls through the resistor and recovers through the P device, so it
* is back long before the next word. The RC takes the passive spread, which
* moves the width with the device corners: about 260 ps at ff, 560 ps at ss.
Nstop_n stop_b start stop_source vss nmos_rvt l=20n nfin=4 $ small against the resistor
Nstop_p stop_b start vdd vdd pmos_rvt l=20n nfin=2
Rstop stop_source vss {20k*rscale}
Cstop stop_b vss {14f*cscale}

* drive load and word_clk
Nload_stage_n start_b start vss vss nmos_slvt l=20n nfin=16 $ taper to the driver
Nload_stage_p start_b start vdd vdd pmos_slvt l=20n nfin=16
Nload_driver_n load start_b vss vss nmos_slvt l=20n nfin=64 $ 30 fF of distribution and sixteen load pins
Nload_driver_p load start_b vdd vdd pmos_slvt l=20n nfin=64
Nword_driver_n word_clk start_b vss vss nmos_rvt l=20n nfin=8 $ a few fF to the logic
Nword_driver_p word_clk start_b vdd vdd pmos_rvt l=20n nfin=8

* load clk_even like clk_odd
* clk_even is only loaded, with about the gate load that clk_odd sees here,
* to keep the two strobe phases balanced.
Neven_n vss clk_even vss vss nmos_lvt l=20n nfin=12 $ 12 N and 8 P fins on clk_odd
Neven_p vdd clk_even vdd vdd pmos_rvt l=20n nfin=8

* add the local wire load
Creplica_tail replica_tail vss {0.15f*wirescale*cscale}
Creplica_pair_d replica_pair_d vss {0.15f*wirescale*cscale}
Creplica_pair_db replica_pair_db vss {0.15f*wirescale*cscale}
Creplica_sense_d replica_sense_d vss {0.15f*wirescale*cscale}
Creplica_sense_db replica_sense_db vss {0.15f*wirescale*cscale}
Creplica_spare replica_spare vss {0.15f*wirescale*cscale}
Creplica_set replica_set vss {0.15f*wirescale*cscale}
Creplica_q_b replica_q_b vss {0.15f*wirescale*cscale}
Creplica_q_stack replica_q_stack vss {0.15f*wirescale*cscale}
Cresolved resolved vss {0.15f*wirescale*cscale}
Copen_late_b open_late_b vss {0.15f*wirescale*cscale}
Creset_b reset_b vss {0.15f*wirescale*cscale}
Creset_b_stack reset_b_stack vss {0.15f*wirescale*cscale}
Creset reset vss {0.15f*wirescale*cscale}
Cclock_b clock_b vss {0.15f*wirescale*cscale}
Ccount_a_up count_a_up vss {0.15f*wirescale*cscale}
Ccount_d_b count_d_b vss {0.15f*wirescale*cscale}
Ccount_a count_a vss {0.15f*wirescale*cscale}
Ccount_a_down count_a_down vss {0.15f*wirescale*cscale}
Ccount_b_up count_b_up vss {0.15f*wirescale*cscale}
Ccount_b count_b vss {0.15f*wirescale*cscale}
Ccount_b_down count_b_down vss {0.15f*wirescale*cscale}
Ccount_c_up count_c_up vss {0.15f*wirescale*cscale}
Ccount_c count_c vss {0.15f*wirescale*cscale}
Ccount_c_down count_c_down vss {0.15f*wirescale*cscale}
Ccount_d_up count_d_up vss {0.15f*wirescale*cscale}
Ccount_d count_d vss {0.15f*wirescale*cscale}
Ccount_d_down count_d_down vss {0.15f*wirescale*cscale}
Carm_b arm_b vss {0.15f*wirescale*cscale}
Carm_stack arm_stack vss {0.15f*wirescale*cscale}
Cstart_b start_b vss {0.15f*wirescale*cscale}
Carmed armed vss {0.15f*wirescale*cscale}
Carmed_stack armed_stack vss {0.15f*wirescale*cscale}
Carmed_b armed_b vss {0.15f*wirescale*cscale}
Carmed_b_stack1 armed_b_stack1 vss {0.15f*wirescale*cscale}
Carmed_b_stack2 armed_b_stack2 vss {0.15f*wirescale*cscale}
Cfire_b fire_b vss {0.15f*wirescale*cscale}
Cfire_stack1 fire_stack1 vss {0.15f*wirescale*cscale}
Cfire_stack2 fire_stack2 vss {0.15f*wirescale*cscale}
Cfire_stack3 fire_stack3 vss {0.15f*wirescale*cscale}
Cfire_stack4 fire_stack4 vss {0.15f*wirescale*cscale}
Cstart start vss {0.15f*wirescale*cscale}
Cstart_stack start_stack vss {0.15f*wirescale*cscale}
Chold_b hold_b vss {0.15f*wirescale*cscale}
Chold_stack hold_stack vss {0.15f*wirescale*cscale}
Cstop_source stop_source vss {0.15f*wirescale*cscale}

.ends word_timer
