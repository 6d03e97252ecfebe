dqs_rx fail-safe and built-in offset

.include $ROOT/spice/term.sp
.include $ROOT/spice/rx_bias.sp
.include $ROOT/spice/dq_rx.sp
.include $ROOT/spice/dqs_rx.sp

* Shunt every node with 1 Tohm so that gmin stepping meets no floating OSDI thermal node.
.option rshunt=1e12

Vsupply vdd 0 {vdd}

* DRAM driver holds the preamble levels, then releases the pins at 1 ns
Vrelease release 0 pwl(0 1 1n 1 1.05n 0)
.model driver sw vt=0.5 vh=0.01 ron=40 roff=1e12

* quiet DQ partner input
Vvref vref 0 0.125

* open idle, ODT off
Vlow low 0 0
Vhigh high 0 0.25
Sopen_t pos1 low release 0 driver
Sopen_c neg1 high release 0 driver
Xterm_t1 pos1 0 0 term
Xterm_c1 neg1 0 0 term
Xrx1 pos1 neg1 out1 vbn1 vbp1 vdd 0 dqs_rx
Xbias1 vdd vbn1 vbp1 vdd 0 rx_bias
Xpartner1 vref vref partner1 vbn1 vbp1 vdd 0 dq_rx
Nnext1n next1 out1 0 0 nmos_slvt l=20n nfin=3
Nnext1p next1 out1 vdd vdd pmos_slvt l=20n nfin=3

* terminated idle, ODT on
Sterm_t pos2 low release 0 driver
Sterm_c neg2 high release 0 driver
Xterm_t2 pos2 vdd 0 term
Xterm_c2 neg2 vdd 0 term
Xrx2 pos2 neg2 out2 vbn2 vbp2 vdd 0 dqs_rx
Xbias2 vdd vbn2 vbp2 vdd 0 rx_bias
Xpartner2 vref vref partner2 vbn2 vbp2 vdd 0 dq_rx
Nnext2n next2 out2 0 0 nmos_slvt l=20n nfin=3
Nnext2p next2 out2 vdd vdd pmos_slvt l=20n nfin=3

* shorted pins swept from 0 to vdd and back
Vsweep sweep 0 pwl(0 0 1n 0 21n {vdd} 41n 0)
Rsweep sweep pos3 20
Xterm_t3 pos3 0 0 term
Xterm_c3 pos3 0 0 term
Xrx3 pos3 pos3 out3 vbn3 vbp3 vdd 0 dqs_rx
Xbias3 vdd vbn3 vbp3 vdd 0 rx_bias
Xpartner3 vref vref partner3 vbn3 vbp3 vdd 0 dq_rx
Nnext3n next3 out3 0 0 nmos_slvt l=20n nfin=3
Nnext3p next3 out3 vdd vdd pmos_slvt l=20n nfin=3

* differential ramp at 0.050 V common mode
Vramp_t4 drive_t4 0 pwl(0 0.05 1n 0.05 21n 0.0900 41n 0.05)
Vramp_c4 drive_c4 0 pwl(0 0.05 1n 0.05 21n 0.0100 41n 0.05)
Rramp_t4 drive_t4 pos4 20
Rramp_c4 drive_c4 neg4 20
Xterm_t4 pos4 0 0 term
Xterm_c4 neg4 0 0 term
Xrx4 pos4 neg4 out4 vbn4 vbp4 vdd 0 dqs_rx
Xbias4 vdd vbn4 vbp4 vdd 0 rx_bias
Xpartner4 vref vref partner4 vbn4 vbp4 vdd 0 dq_rx
Nnext4n next4 out4 0 0 nmos_slvt l=20n nfin=3
Nnext4p next4 out4 vdd vdd pmos_slvt l=20n nfin=3

* differential ramp at 0.125 V common mode
Vramp_t5 drive_t5 0 pwl(0 0.125 1n 0.125 21n 0.1650 41n 0.125)
Vramp_c5 drive_c5 0 pwl(0 0.125 1n 0.125 21n 0.0850 41n 0.125)
Rramp_t5 drive_t5 pos5 20
Rramp_c5 drive_c5 neg5 20
Xterm_t5 pos5 0 0 term
Xterm_c5 neg5 0 0 term
Xrx5 pos5 neg5 out5 vbn5 vbp5 vdd 0 dqs_rx
Xbias5 vdd vbn5 vbp5 vdd 0 rx_bias
Xpartner5 vref vref partner5 vbn5 vbp5 vdd 0 dq_rx
Nnext5n next5 out5 0 0 nmos_slvt l=20n nfin=3
Nnext5p next5 out5 vdd vdd pmos_slvt l=20n nfin=3

* differential ramp at 0.250 V common mode
Vramp_t6 drive_t6 0 pwl(0 0.25 1n 0.25 21n 0.2900 41n 0.25)
Vramp_c6 drive_c6 0 pwl(0 0.25 1n 0.25 21n 0.2100 41n 0.25)
Rramp_t6 drive_t6 pos6 20
Rramp_c6 drive_c6 neg6 20
Xterm_t6 pos6 0 0 term
Xterm_c6 neg6 0 0 term
Xrx6 pos6 neg6 out6 vbn6 vbp6 vdd 0 dqs_rx
Xbias6 vdd vbn6 vbp6 vdd 0 rx_bias
Xpartner6 vref vref partner6 vbn6 vbp6 vdd 0 dq_rx
Nnext6n next6 out6 0 0 nmos_slvt l=20n nfin=3
Nnext6p next6 out6 vdd vdd pmos_slvt l=20n nfin=3

* differential ramp at 0.400 V common mode
Vramp_t7 drive_t7 0 pwl(0 0.4 1n 0.4 21n 0.4400 41n 0.4)
Vramp_c7 drive_c7 0 pwl(0 0.4 1n 0.4 21n 0.3600 41n 0.4)
Rramp_t7 drive_t7 pos7 20
Rramp_c7 drive_c7 neg7 20
Xterm_t7 pos7 0 0 term
Xterm_c7 neg7 0 0 term
Xrx7 pos7 neg7 out7 vbn7 vbp7 vdd 0 dqs_rx
Xbias7 vdd vbn7 vbp7 vdd 0 rx_bias
Xpartner7 vref vref partner7 vbn7 vbp7 vdd 0 dq_rx
Nnext7n next7 out7 0 0 nmos_slvt l=20n nfin=3
Nnext7p next7 out7 vdd vdd pmos_slvt l=20n nfin=3

* differential ramp at 0.550 V common mode
Vramp_t8 drive_t8 0 pwl(0 0.55 1n 0.55 21n 0.5900 41n 0.55)
Vramp_c8 drive_c8 0 pwl(0 0.55 1n 0.55 21n 0.5100 41n 0.55)
Rramp_t8 drive_t8 pos8 20
Rramp_c8 drive_c8 neg8 20
Xterm_t8 pos8 0 0 term
Xterm_c8 neg8 0 0 term
Xrx8 pos8 neg8 out8 vbn8 vbp8 vdd 0 dqs_rx
Xbias8 vdd vbn8 vbp8 vdd 0 rx_bias
Xpartner8 vref vref partner8 vbn8 vbp8 vdd 0 dq_rx
Nnext8n next8 out8 0 0 nmos_slvt l=20n nfin=3
Nnext8p next8 out8 vdd vdd pmos_slvt l=20n nfin=3

.tran 5p 41n

.control
run
let half = v(vdd)[0]/2

* highest output level in each idle state, from the release on
meas tran open_max_v max v(out1) from=1n to=41n
meas tran terminated_max_v max v(out2) from=1n to=41n
meas tran shorted_max_v max v(out3) from=1n to=41n
let idle_open_out_max_mv = open_max_v*1e3
let idle_terminated_out_max_mv = terminated_max_v*1e3
let idle_shorted_out_max_mv = shorted_max_v*1e3
let idle_pins_open_mv = v(pos1)[length(v(pos1))-1]*1e3
let idle_pins_terminated_mv = v(pos2)[length(v(pos2))-1]*1e3
print idle_open_out_max_mv idle_terminated_out_max_mv idle_shorted_out_max_mv
print idle_pins_open_mv idle_pins_terminated_mv

* threshold on the rising and the falling ramp
let differential4 = v(pos4) - v(neg4)
meas tran up4_v find differential4 when v(out4)=$&half rise=1
meas tran down4_v find differential4 when v(out4)=$&half fall=1
let builtin_offset_cm050_mv = (up4_v + down4_v)*500
print builtin_offset_cm050_mv
let differential5 = v(pos5) - v(neg5)
meas tran up5_v find differential5 when v(out5)=$&half rise=1
meas tran down5_v find differential5 when v(out5)=$&half fall=1
let builtin_offset_cm125_mv = (up5_v + down5_v)*500
print builtin_offset_cm125_mv
let differential6 = v(pos6) - v(neg6)
meas tran up6_v find differential6 when v(out6)=$&half rise=1
meas tran down6_v find differential6 when v(out6)=$&half fall=1
let builtin_offset_cm250_mv = (up6_v + down6_v)*500
print builtin_offset_cm250_mv
let differential7 = v(pos7) - v(neg7)
meas tran up7_v find differential7 when v(out7)=$&half rise=1
meas tran down7_v find differential7 when v(out7)=$&half fall=1
let builtin_offset_cm400_mv = (up7_v + down7_v)*500
print builtin_offset_cm400_mv
let differential8 = v(pos8) - v(neg8)
meas tran up8_v find differential8 when v(out8)=$&half rise=1
meas tran down8_v find differential8 when v(out8)=$&half fall=1
let builtin_offset_cm550_mv = (up8_v + down8_v)*500
print builtin_offset_cm550_mv

* operating point and lowest value
let builtin_offset_mv = builtin_offset_cm125_mv
let offsets = vector(5)
let offsets[0] = builtin_offset_cm050_mv
let offsets[1] = builtin_offset_cm125_mv
let offsets[2] = builtin_offset_cm250_mv
let offsets[3] = builtin_offset_cm400_mv
let offsets[4] = builtin_offset_cm550_mv
let builtin_offset_min_mv = vecmin(offsets)
print builtin_offset_mv builtin_offset_min_mv
.endc

.end
