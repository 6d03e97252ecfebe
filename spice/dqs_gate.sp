* DQS gate

.subckt dqs_gate dqs gate_en bursts0 bursts1 bursts2 dqs_g open vdd vss

* buffer the clear
Nclear_p clear gate_en vdd vdd pmos_rvt l=20n nfin=4 $ 25 fins of reset inputs
Nclear_n clear gate_en vss vss nmos_rvt l=20n nfin=4
Nclear_b_p clear_b clear vdd vdd pmos_rvt l=20n nfin=2 $ eight NAND inputs
Nclear_b_n clear_b clear vss vss nmos_rvt l=20n nfin=2

* invert the request
Nrequest_b_p request_b gate_en vdd vdd pmos_rvt l=20n nfin=1 $ low threshold, opens early on a slow gate_en
Nrequest_b_n request_b gate_en vss vss nmos_rvt l=20n nfin=2

* enable until closing
Nenable_p1 enable_stack request_b vdd vdd pmos_rvt l=20n nfin=4 $ stacked pair for a sharp rise
Nenable_p2 enable closing enable_stack vdd pmos_rvt l=20n nfin=4
Nenable_n1 enable request_b vss vss nmos_rvt l=20n nfin=1 $ minimum, falls ahead of the latch opening
Nenable_n2 enable closing vss vss nmos_rvt l=20n nfin=1

* invert the latch clock
Ndqs_b_p dqs_b dqs vdd vdd pmos_rvt l=20n nfin=1 $ three fins of latch gates
Ndqs_b_n dqs_b dqs vss vss nmos_rvt l=20n nfin=1

* latch enable while dqs low
Nlatch_in_n enable dqs_b hold vss nmos_rvt l=20n nfin=2 $ fast close, the loop is clocked
Nlatch_in_p enable dqs hold vdd pmos_rvt l=20n nfin=2
Nhold_b_p hold_b hold vdd vdd pmos_rvt l=20n nfin=3 $ drives pass and the open driver
Nhold_b_n hold_b hold vss vss nmos_rvt l=20n nfin=3
Npass_p pass hold_b vdd vdd pmos_rvt l=20n nfin=1 $ falls fast to close the gate
Npass_n pass hold_b vss vss nmos_rvt l=20n nfin=2
Nlatch_loop_n pass dqs hold vss nmos_rvt l=20n nfin=1
Nlatch_loop_p pass dqs_b hold vdd pmos_rvt l=20n nfin=1

* drive open
Nopen_p open hold_b vdd vdd pmos_rvt l=20n nfin=3 $ 12 fins of reset inputs, sharp edges
Nopen_n open hold_b vss vss nmos_rvt l=20n nfin=3

* gate the strobe
Nstrobe_p1 strobe_b dqs vdd vdd pmos_rvt l=20n nfin=2 $ dqs next to the output, equal edges
Nstrobe_p2 strobe_b pass vdd vdd pmos_rvt l=20n nfin=2
Nstrobe_n1 strobe_b dqs strobe_stack vss nmos_rvt l=20n nfin=3
Nstrobe_n2 strobe_stack pass vss vss nmos_rvt l=20n nfin=3

* drive dqs_g
Ndqs_g_p dqs_g strobe_b vdd vdd pmos_rvt l=20n nfin=3 $ dl_cell input of 6 fins and wire
Ndqs_g_n dqs_g strobe_b vss vss nmos_rvt l=20n nfin=3

* clock on falling dqs_g
Ncount_clock_b_p count_clock_b strobe_b vdd vdd pmos_rvt l=20n nfin=2 $ eighteen transmission-gate fins
Ncount_clock_b_n count_clock_b strobe_b vss vss nmos_rvt l=20n nfin=2
Ncount_clock_p count_clock count_clock_b vdd vdd pmos_rvt l=20n nfin=2
Ncount_clock_n count_clock count_clock_b vss vss nmos_rvt l=20n nfin=2

* Flops take one fin, two where devices are stacked, because a state lasts 250 ps.
* They clear while gate_en is low, and their clocked loops never fight the input.

* count cycles, stage 0
Nring0_in_n ring3_b count_clock_b ring0_master vss nmos_rvt l=20n nfin=1
Nring0_in_p ring3_b count_clock ring0_master vdd pmos_rvt l=20n nfin=1
Nring0_nand_p1 ring0_master_b ring0_master vdd vdd pmos_rvt l=20n nfin=1
Nring0_nand_p2 ring0_master_b clear_b vdd vdd pmos_rvt l=20n nfin=1
Nring0_nand_n1 ring0_master_b ring0_master ring0_master_stack vss nmos_rvt l=20n nfin=2
Nring0_nand_n2 ring0_master_stack clear_b vss vss nmos_rvt l=20n nfin=2
Nring0_keep_p ring0_master_keep ring0_master_b vdd vdd pmos_rvt l=20n nfin=1
Nring0_keep_n ring0_master_keep ring0_master_b vss vss nmos_rvt l=20n nfin=1
Nring0_back_n ring0_master_keep count_clock ring0_master vss nmos_rvt l=20n nfin=1
Nring0_back_p ring0_master_keep count_clock_b ring0_master vdd pmos_rvt l=20n nfin=1
Nring0_pass_n ring0_master_b count_clock ring0_slave vss nmos_rvt l=20n nfin=1
Nring0_pass_p ring0_master_b count_clock_b ring0_slave vdd pmos_rvt l=20n nfin=1
Nring0_nor_p1 ring0_slave_stack clear vdd vdd pmos_rvt l=20n nfin=2
Nring0_nor_p2 ring0 ring0_slave ring0_slave_stack vdd pmos_rvt l=20n nfin=2
Nring0_nor_n1 ring0 ring0_slave vss vss nmos_rvt l=20n nfin=1
Nring0_nor_n2 ring0 clear vss vss nmos_rvt l=20n nfin=1
Nring0_hold_p ring0_slave_keep ring0 vdd vdd pmos_rvt l=20n nfin=1
Nring0_hold_n ring0_slave_keep ring0 vss vss nmos_rvt l=20n nfin=1
Nring0_loop_n ring0_slave_keep count_clock_b ring0_slave vss nmos_rvt l=20n nfin=1
Nring0_loop_p ring0_slave_keep count_clock ring0_slave vdd pmos_rvt l=20n nfin=1
Cring0_master ring0_master vss {0.15f*wirescale*cscale}
Cring0_master_b ring0_master_b vss {0.15f*wirescale*cscale}
Cring0_master_stack ring0_master_stack vss {0.15f*wirescale*cscale}
Cring0_master_keep ring0_master_keep vss {0.15f*wirescale*cscale}
Cring0_slave ring0_slave vss {0.15f*wirescale*cscale}
Cring0_slave_stack ring0_slave_stack vss {0.15f*wirescale*cscale}
Cring0 ring0 vss {0.15f*wirescale*cscale}
Cring0_slave_keep ring0_slave_keep vss {0.15f*wirescale*cscale}

* count cycles, stage 1
Nring1_in_n ring0 count_clock_b ring1_master vss nmos_rvt l=20n nfin=1
Nring1_in_p ring0 count_clock ring1_master vdd pmos_rvt l=20n nfin=1
Nring1_nand_p1 ring1_master_b ring1_master vdd vdd pmos_rvt l=20n nfin=1
Nring1_nand_p2 ring1_master_b clear_b vdd vdd pmos_rvt l=20n nfin=1
Nring1_nand_n1 ring1_master_b ring1_master ring1_master_stack vss nmos_rvt l=20n nfin=2
Nring1_nand_n2 ring1_master_stack clear_b vss vss nmos_rvt l=20n nfin=2
Nring1_keep_p ring1_master_keep ring1_master_b vdd vdd pmos_rvt l=20n nfin=1
Nring1_keep_n ring1_master_keep ring1_master_b vss vss nmos_rvt l=20n nfin=1
Nring1_back_n ring1_master_keep count_clock ring1_master vss nmos_rvt l=20n nfin=1
Nring1_back_p ring1_master_keep count_clock_b ring1_master vdd pmos_rvt l=20n nfin=1
Nring1_pass_n ring1_master_b count_clock ring1_slave vss nmos_rvt l=20n nfin=1
Nring1_pass_p ring1_master_b count_clock_b ring1_slave vdd pmos_rvt l=20n nfin=1
Nring1_nor_p1 ring1_slave_stack clear vdd vdd pmos_rvt l=20n nfin=2
Nring1_nor_p2 ring1 ring1_slave ring1_slave_stack vdd pmos_rvt l=20n nfin=2
Nring1_nor_n1 ring1 ring1_slave vss vss nmos_rvt l=20n nfin=1
Nring1_nor_n2 ring1 clear vss vss nmos_rvt l=20n nfin=1
Nring1_hold_p ring1_slave_keep ring1 vdd vdd pmos_rvt l=20n nfin=1
Nring1_hold_n ring1_slave_keep ring1 vss vss nmos_rvt l=20n nfin=1
Nring1_loop_n ring1_slave_keep count_clock_b ring1_slave vss nmos_rvt l=20n nfin=1
Nring1_loop_p ring1_slave_keep count_clock ring1_slave vdd pmos_rvt l=20n nfin=1
Cring1_master ring1_master vss {0.15f*wirescale*cscale}
Cring1_master_b ring1_master_b vss {0.15f*wirescale*cscale}
Cring1_master_stack ring1_master_stack vss {0.15f*wirescale*cscale}
Cring1_master_keep ring1_master_keep vss {0.15f*wirescale*cscale}
Cring1_slave ring1_slave vss {0.15f*wirescale*cscale}
Cring1_slave_stack ring1_slave_stack vss {0.15f*wirescale*cscale}
Cring1 ring1 vss {0.15f*wirescale*cscale}
Cring1_slave_keep ring1_slave_keep vss {0.15f*wirescale*cscale}

* count cycles, stage 2
Nring2_in_n ring1 count_clock_b ring2_master vss nmos_rvt l=20n nfin=1
Nring2_in_p ring1 count_clock ring2_master vdd pmos_rvt l=20n nfin=1
Nring2_nand_p1 ring2_master_b ring2_master vdd vdd pmos_rvt l=20n nfin=1
Nring2_nand_p2 ring2_master_b clear_b vdd vdd pmos_rvt l=20n nfin=1
Nring2_nand_n1 ring2_master_b ring2_master ring2_master_stack vss nmos_rvt l=20n nfin=2
Nring2_nand_n2 ring2_master_stack clear_b vss vss nmos_rvt l=20n nfin=2
Nring2_keep_p ring2_master_keep ring2_master_b vdd vdd pmos_rvt l=20n nfin=1
Nring2_keep_n ring2_master_keep ring2_master_b vss vss nmos_rvt l=20n nfin=1
Nring2_back_n ring2_master_keep count_clock ring2_master vss nmos_rvt l=20n nfin=1
Nring2_back_p ring2_master_keep count_clock_b ring2_master vdd pmos_rvt l=20n nfin=1
Nring2_pass_n ring2_master_b count_clock ring2_slave vss nmos_rvt l=20n nfin=1
Nring2_pass_p ring2_master_b count_clock_b ring2_slave vdd pmos_rvt l=20n nfin=1
Nring2_nor_p1 ring2_slave_stack clear vdd vdd pmos_rvt l=20n nfin=2
Nring2_nor_p2 ring2 ring2_slave ring2_slave_stack vdd pmos_rvt l=20n nfin=2
Nring2_nor_n1 ring2 ring2_slave vss vss nmos_rvt l=20n nfin=1
Nring2_nor_n2 ring2 clear vss vss nmos_rvt l=20n nfin=1
Nring2_hold_p ring2_slave_keep ring2 vdd vdd pmos_rvt l=20n nfin=1
Nring2_hold_n ring2_slave_keep ring2 vss vss nmos_rvt l=20n nfin=1
Nring2_loop_n ring2_slave_keep count_clock_b ring2_slave vss nmos_rvt l=20n nfin=1
Nring2_loop_p ring2_slave_keep count_clock ring2_slave vdd pmos_rvt l=20n nfin=1
Cring2_master ring2_master vss {0.15f*wirescale*cscale}
Cring2_master_b ring2_master_b vss {0.15f*wirescale*cscale}
Cring2_master_stack ring2_master_stack vss {0.15f*wirescale*cscale}
Cring2_master_keep ring2_master_keep vss {0.15f*wirescale*cscale}
Cring2_slave ring2_slave vss {0.15f*wirescale*cscale}
Cring2_slave_stack ring2_slave_stack vss {0.15f*wirescale*cscale}
Cring2 ring2 vss {0.15f*wirescale*cscale}
Cring2_slave_keep ring2_slave_keep vss {0.15f*wirescale*cscale}

* count cycles, stage 3
Nring3_in_n ring2 count_clock_b ring3_master vss nmos_rvt l=20n nfin=1
Nring3_in_p ring2 count_clock ring3_master vdd pmos_rvt l=20n nfin=1
Nring3_nand_p1 ring3_master_b ring3_master vdd vdd pmos_rvt l=20n nfin=1
Nring3_nand_p2 ring3_master_b clear_b vdd vdd pmos_rvt l=20n nfin=1
Nring3_nand_n1 ring3_master_b ring3_master ring3_master_stack vss nmos_rvt l=20n nfin=2
Nring3_nand_n2 ring3_master_stack clear_b vss vss nmos_rvt l=20n nfin=2
Nring3_keep_p ring3_master_keep ring3_master_b vdd vdd pmos_rvt l=20n nfin=1
Nring3_keep_n ring3_master_keep ring3_master_b vss vss nmos_rvt l=20n nfin=1
Nring3_back_n ring3_master_keep count_clock ring3_master vss nmos_rvt l=20n nfin=1
Nring3_back_p ring3_master_keep count_clock_b ring3_master vdd pmos_rvt l=20n nfin=1
Nring3_pass_n ring3_master_b count_clock ring3_slave vss nmos_rvt l=20n nfin=1
Nring3_pass_p ring3_master_b count_clock_b ring3_slave vdd pmos_rvt l=20n nfin=1
Nring3_nor_p1 ring3_slave_stack clear vdd vdd pmos_rvt l=20n nfin=2
Nring3_nor_p2 ring3 ring3_slave ring3_slave_stack vdd pmos_rvt l=20n nfin=2
Nring3_nor_n1 ring3 ring3_slave vss vss nmos_rvt l=20n nfin=1
Nring3_nor_n2 ring3 clear vss vss nmos_rvt l=20n nfin=1
Nring3_hold_p ring3_slave_keep ring3 vdd vdd pmos_rvt l=20n nfin=1
Nring3_hold_n ring3_slave_keep ring3 vss vss nmos_rvt l=20n nfin=1
Nring3_loop_n ring3_slave_keep count_clock_b ring3_slave vss nmos_rvt l=20n nfin=1
Nring3_loop_p ring3_slave_keep count_clock ring3_slave vdd pmos_rvt l=20n nfin=1
Cring3_master ring3_master vss {0.15f*wirescale*cscale}
Cring3_master_b ring3_master_b vss {0.15f*wirescale*cscale}
Cring3_master_stack ring3_master_stack vss {0.15f*wirescale*cscale}
Cring3_master_keep ring3_master_keep vss {0.15f*wirescale*cscale}
Cring3_slave ring3_slave vss {0.15f*wirescale*cscale}
Cring3_slave_stack ring3_slave_stack vss {0.15f*wirescale*cscale}
Cring3 ring3 vss {0.15f*wirescale*cscale}
Cring3_slave_keep ring3_slave_keep vss {0.15f*wirescale*cscale}

* invert the ring feedback
Nring3_b_p ring3_b ring3 vdd vdd pmos_rvt l=20n nfin=2 $ ring input, decode and burst clock
Nring3_b_n ring3_b ring3 vss vss nmos_rvt l=20n nfin=2

* count bursts, bit 0
Nburst0_in_n burst0_b ring3 burst0_master vss nmos_rvt l=20n nfin=1
Nburst0_in_p burst0_b ring3_b burst0_master vdd pmos_rvt l=20n nfin=1
Nburst0_nand_p1 burst0_master_b burst0_master vdd vdd pmos_rvt l=20n nfin=1
Nburst0_nand_p2 burst0_master_b clear_b vdd vdd pmos_rvt l=20n nfin=1
Nburst0_nand_n1 burst0_master_b burst0_master burst0_master_stack vss nmos_rvt l=20n nfin=2
Nburst0_nand_n2 burst0_master_stack clear_b vss vss nmos_rvt l=20n nfin=2
Nburst0_keep_p burst0_master_keep burst0_master_b vdd vdd pmos_rvt l=20n nfin=1
Nburst0_keep_n burst0_master_keep burst0_master_b vss vss nmos_rvt l=20n nfin=1
Nburst0_back_n burst0_master_keep ring3_b burst0_master vss nmos_rvt l=20n nfin=1
Nburst0_back_p burst0_master_keep ring3 burst0_master vdd pmos_rvt l=20n nfin=1
Nburst0_pass_n burst0_master_b ring3_b burst0_slave vss nmos_rvt l=20n nfin=1
Nburst0_pass_p burst0_master_b ring3 burst0_slave vdd pmos_rvt l=20n nfin=1
Nburst0_nor_p1 burst0_slave_stack clear vdd vdd pmos_rvt l=20n nfin=2
Nburst0_nor_p2 burst0 burst0_slave burst0_slave_stack vdd pmos_rvt l=20n nfin=2
Nburst0_nor_n1 burst0 burst0_slave vss vss nmos_rvt l=20n nfin=1
Nburst0_nor_n2 burst0 clear vss vss nmos_rvt l=20n nfin=1
Nburst0_hold_p burst0_slave_keep burst0 vdd vdd pmos_rvt l=20n nfin=1
Nburst0_hold_n burst0_slave_keep burst0 vss vss nmos_rvt l=20n nfin=1
Nburst0_loop_n burst0_slave_keep ring3 burst0_slave vss nmos_rvt l=20n nfin=1
Nburst0_loop_p burst0_slave_keep ring3_b burst0_slave vdd pmos_rvt l=20n nfin=1
Cburst0_master burst0_master vss {0.15f*wirescale*cscale}
Cburst0_master_b burst0_master_b vss {0.15f*wirescale*cscale}
Cburst0_master_stack burst0_master_stack vss {0.15f*wirescale*cscale}
Cburst0_master_keep burst0_master_keep vss {0.15f*wirescale*cscale}
Cburst0_slave burst0_slave vss {0.15f*wirescale*cscale}
Cburst0_slave_stack burst0_slave_stack vss {0.15f*wirescale*cscale}
Cburst0 burst0 vss {0.15f*wirescale*cscale}
Cburst0_slave_keep burst0_slave_keep vss {0.15f*wirescale*cscale}
Nburst0_b_p burst0_b burst0 vdd vdd pmos_rvt l=20n nfin=1 $ toggle input, compare and next clock
Nburst0_b_n burst0_b burst0 vss vss nmos_rvt l=20n nfin=1

* count bursts, bit 1
Nburst1_in_n burst1_b burst0 burst1_master vss nmos_rvt l=20n nfin=1
Nburst1_in_p burst1_b burst0_b burst1_master vdd pmos_rvt l=20n nfin=1
Nburst1_nand_p1 burst1_master_b burst1_master vdd vdd pmos_rvt l=20n nfin=1
Nburst1_nand_p2 burst1_master_b clear_b vdd vdd pmos_rvt l=20n nfin=1
Nburst1_nand_n1 burst1_master_b burst1_master burst1_master_stack vss nmos_rvt l=20n nfin=2
Nburst1_nand_n2 burst1_master_stack clear_b vss vss nmos_rvt l=20n nfin=2
Nburst1_keep_p burst1_master_keep burst1_master_b vdd vdd pmos_rvt l=20n nfin=1
Nburst1_keep_n burst1_master_keep burst1_master_b vss vss nmos_rvt l=20n nfin=1
Nburst1_back_n burst1_master_keep burst0_b burst1_master vss nmos_rvt l=20n nfin=1
Nburst1_back_p burst1_master_keep burst0 burst1_master vdd pmos_rvt l=20n nfin=1
Nburst1_pass_n burst1_master_b burst0_b burst1_slave vss nmos_rvt l=20n nfin=1
Nburst1_pass_p burst1_master_b burst0 burst1_slave vdd pmos_rvt l=20n nfin=1
Nburst1_nor_p1 burst1_slave_stack clear vdd vdd pmos_rvt l=20n nfin=2
Nburst1_nor_p2 burst1 burst1_slave burst1_slave_stack vdd pmos_rvt l=20n nfin=2
Nburst1_nor_n1 burst1 burst1_slave vss vss nmos_rvt l=20n nfin=1
Nburst1_nor_n2 burst1 clear vss vss nmos_rvt l=20n nfin=1
Nburst1_hold_p burst1_slave_keep burst1 vdd vdd pmos_rvt l=20n nfin=1
Nburst1_hold_n burst1_slave_keep burst1 vss vss nmos_rvt l=20n nfin=1
Nburst1_loop_n burst1_slave_keep burst0 burst1_slave vss nmos_rvt l=20n nfin=1
Nburst1_loop_p burst1_slave_keep burst0_b burst1_slave vdd pmos_rvt l=20n nfin=1
Cburst1_master burst1_master vss {0.15f*wirescale*cscale}
Cburst1_master_b burst1_master_b vss {0.15f*wirescale*cscale}
Cburst1_master_stack burst1_master_stack vss {0.15f*wirescale*cscale}
Cburst1_master_keep burst1_master_keep vss {0.15f*wirescale*cscale}
Cburst1_slave burst1_slave vss {0.15f*wirescale*cscale}
Cburst1_slave_stack burst1_slave_stack vss {0.15f*wirescale*cscale}
Cburst1 burst1 vss {0.15f*wirescale*cscale}
Cburst1_slave_keep burst1_slave_keep vss {0.15f*wirescale*cscale}
Nburst1_b_p burst1_b burst1 vdd vdd pmos_rvt l=20n nfin=1
Nburst1_b_n burst1_b burst1 vss vss nmos_rvt l=20n nfin=1

* count bursts, bit 2
Nburst2_in_n burst2_b burst1 burst2_master vss nmos_rvt l=20n nfin=1
Nburst2_in_p burst2_b burst1_b burst2_master vdd pmos_rvt l=20n nfin=1
Nburst2_nand_p1 burst2_master_b burst2_master vdd vdd pmos_rvt l=20n nfin=1
Nburst2_nand_p2 burst2_master_b clear_b vdd vdd pmos_rvt l=20n nfin=1
Nburst2_nand_n1 burst2_master_b burst2_master burst2_master_stack vss nmos_rvt l=20n nfin=2
Nburst2_nand_n2 burst2_master_stack clear_b vss vss nmos_rvt l=20n nfin=2
Nburst2_keep_p burst2_master_keep burst2_master_b vdd vdd pmos_rvt l=20n nfin=1
Nburst2_keep_n burst2_master_keep burst2_master_b vss vss nmos_rvt l=20n nfin=1
Nburst2_back_n burst2_master_keep burst1_b burst2_master vss nmos_rvt l=20n nfin=1
Nburst2_back_p burst2_master_keep burst1 burst2_master vdd pmos_rvt l=20n nfin=1
Nburst2_pass_n burst2_master_b burst1_b burst2_slave vss nmos_rvt l=20n nfin=1
Nburst2_pass_p burst2_master_b burst1 burst2_slave vdd pmos_rvt l=20n nfin=1
Nburst2_nor_p1 burst2_slave_stack clear vdd vdd pmos_rvt l=20n nfin=2
Nburst2_nor_p2 burst2 burst2_slave burst2_slave_stack vdd pmos_rvt l=20n nfin=2
Nburst2_nor_n1 burst2 burst2_slave vss vss nmos_rvt l=20n nfin=1
Nburst2_nor_n2 burst2 clear vss vss nmos_rvt l=20n nfin=1
Nburst2_hold_p burst2_slave_keep burst2 vdd vdd pmos_rvt l=20n nfin=1
Nburst2_hold_n burst2_slave_keep burst2 vss vss nmos_rvt l=20n nfin=1
Nburst2_loop_n burst2_slave_keep burst1 burst2_slave vss nmos_rvt l=20n nfin=1
Nburst2_loop_p burst2_slave_keep burst1_b burst2_slave vdd pmos_rvt l=20n nfin=1
Cburst2_master burst2_master vss {0.15f*wirescale*cscale}
Cburst2_master_b burst2_master_b vss {0.15f*wirescale*cscale}
Cburst2_master_stack burst2_master_stack vss {0.15f*wirescale*cscale}
Cburst2_master_keep burst2_master_keep vss {0.15f*wirescale*cscale}
Cburst2_slave burst2_slave vss {0.15f*wirescale*cscale}
Cburst2_slave_stack burst2_slave_stack vss {0.15f*wirescale*cscale}
Cburst2 burst2 vss {0.15f*wirescale*cscale}
Cburst2_slave_keep burst2_slave_keep vss {0.15f*wirescale*cscale}
Nburst2_b_p burst2_b burst2 vdd vdd pmos_rvt l=20n nfin=1
Nburst2_b_n burst2_b burst2 vss vss nmos_rvt l=20n nfin=1

* invert the code
Ncode0_b_p code0_b bursts0 vdd vdd pmos_rvt l=20n nfin=1 $ static code, minimum
Ncode0_b_n code0_b bursts0 vss vss nmos_rvt l=20n nfin=1
Ncode1_b_p code1_b bursts1 vdd vdd pmos_rvt l=20n nfin=1
Ncode1_b_n code1_b bursts1 vss vss nmos_rvt l=20n nfin=1
Ncode2_b_p code2_b bursts2 vdd vdd pmos_rvt l=20n nfin=1
Ncode2_b_n code2_b bursts2 vss vss nmos_rvt l=20n nfin=1

* compare count with code
Nsame0_t_n burst0 bursts0 same0 vss nmos_rvt l=20n nfin=1 $ settles over seven strobe cycles
Nsame0_t_p burst0 code0_b same0 vdd pmos_rvt l=20n nfin=1
Nsame0_f_n burst0_b code0_b same0 vss nmos_rvt l=20n nfin=1
Nsame0_f_p burst0_b bursts0 same0 vdd pmos_rvt l=20n nfin=1
Nsame1_t_n burst1 bursts1 same1 vss nmos_rvt l=20n nfin=1
Nsame1_t_p burst1 code1_b same1 vdd pmos_rvt l=20n nfin=1
Nsame1_f_n burst1_b code1_b same1 vss nmos_rvt l=20n nfin=1
Nsame1_f_p burst1_b bursts1 same1 vdd pmos_rvt l=20n nfin=1
Nsame2_t_n burst2 bursts2 same2 vss nmos_rvt l=20n nfin=1
Nsame2_t_p burst2 code2_b same2 vdd pmos_rvt l=20n nfin=1
Nsame2_f_n burst2_b code2_b same2 vss nmos_rvt l=20n nfin=1
Nsame2_f_p burst2_b bursts2 same2 vdd pmos_rvt l=20n nfin=1

* detect a difference
Ndiffer_p0 differ same0 vdd vdd pmos_rvt l=20n nfin=1 $ one NOR input, slow path
Ndiffer_p1 differ same1 vdd vdd pmos_rvt l=20n nfin=1
Ndiffer_p2 differ same2 vdd vdd pmos_rvt l=20n nfin=1
Ndiffer_n0 differ same0 differ_stack0 vss nmos_rvt l=20n nfin=2
Ndiffer_n1 differ_stack0 same1 differ_stack1 vss nmos_rvt l=20n nfin=2
Ndiffer_n2 differ_stack1 same2 vss vss nmos_rvt l=20n nfin=2

* decode the last cycle
Nlast_p0 last_stack0 differ vdd vdd pmos_rvt l=20n nfin=2 $ three in series, a strobe cycle to settle
Nlast_p1 last_stack1 ring2 last_stack0 vdd pmos_rvt l=20n nfin=2
Nlast_p2 last ring3_b last_stack1 vdd pmos_rvt l=20n nfin=2
Nlast_n0 last differ vss vss nmos_rvt l=20n nfin=1
Nlast_n1 last ring2 vss vss nmos_rvt l=20n nfin=1
Nlast_n2 last ring3_b vss vss nmos_rvt l=20n nfin=1

* hold the close decision
* This latch is transparent while dqs_g is high, and the enable latch is its second half,
* so the gate closes one latch delay after the final falling edge. A closed gate stops
* the counter clock, which holds closing high until gate_en goes low.
Nfinal_in_n last count_clock_b final vss nmos_rvt l=20n nfin=1 $ minimum, half a cycle to settle
Nfinal_in_p last count_clock final vdd pmos_rvt l=20n nfin=1
Nfinal_b_p1 final_b final vdd vdd pmos_rvt l=20n nfin=1
Nfinal_b_p2 final_b clear_b vdd vdd pmos_rvt l=20n nfin=1
Nfinal_b_n1 final_b final final_stack vss nmos_rvt l=20n nfin=2
Nfinal_b_n2 final_stack clear_b vss vss nmos_rvt l=20n nfin=2
Nclosing_p closing final_b vdd vdd pmos_rvt l=20n nfin=1
Nclosing_n closing final_b vss vss nmos_rvt l=20n nfin=1
Nfinal_loop_n closing count_clock final vss nmos_rvt l=20n nfin=1
Nfinal_loop_p closing count_clock_b final vdd pmos_rvt l=20n nfin=1

* load every net
Cclear clear vss {0.15f*wirescale*cscale}
Cclear_b clear_b vss {0.15f*wirescale*cscale}
Crequest_b request_b vss {0.15f*wirescale*cscale}
Cenable_stack enable_stack vss {0.15f*wirescale*cscale}
Cenable enable vss {0.15f*wirescale*cscale}
Cdqs_b dqs_b vss {0.15f*wirescale*cscale}
Chold hold vss {0.15f*wirescale*cscale}
Chold_b hold_b vss {0.15f*wirescale*cscale}
Cpass pass vss {0.15f*wirescale*cscale}
Copen open vss {0.15f*wirescale*cscale}
Cstrobe_b strobe_b vss {0.15f*wirescale*cscale}
Cstrobe_stack strobe_stack vss {0.15f*wirescale*cscale}
Cdqs_g dqs_g vss {0.15f*wirescale*cscale}
Ccount_clock_b count_clock_b vss {0.15f*wirescale*cscale}
Ccount_clock count_clock vss {0.15f*wirescale*cscale}
Cring3_b ring3_b vss {0.15f*wirescale*cscale}
Cburst0_b burst0_b vss {0.15f*wirescale*cscale}
Cburst1_b burst1_b vss {0.15f*wirescale*cscale}
Cburst2_b burst2_b vss {0.15f*wirescale*cscale}
Ccode0_b code0_b vss {0.15f*wirescale*cscale}
Ccode1_b code1_b vss {0.15f*wirescale*cscale}
Ccode2_b code2_b vss {0.15f*wirescale*cscale}
Csame0 same0 vss {0.15f*wirescale*cscale}
Csame1 same1 vss {0.15f*wirescale*cscale}
Csame2 same2 vss {0.15f*wirescale*cscale}
Cdiffer differ vss {0.15f*wirescale*cscale}
Cdiffer_stack0 differ_stack0 vss {0.15f*wirescale*cscale}
Cdiffer_stack1 differ_stack1 vss {0.15f*wirescale*cscale}
Clast_stack0 last_stack0 vss {0.15f*wirescale*cscale}
Clast_stack1 last_stack1 vss {0.15f*wirescale*cscale}
Clast last vss {0.15f*wirescale*cscale}
Cfinal final vss {0.15f*wirescale*cscale}
Cfinal_b final_b vss {0.15f*wirescale*cscale}
Cfinal_stack final_stack vss {0.15f*wirescale*cscale}
Cclosing closing vss {0.15f*wirescale*cscale}

.ends dqs_gate
