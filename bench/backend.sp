back end of one bit
.include $ROOT/spice/sampler.sp
.include $ROOT/spice/demux.sp
.include $ROOT/spice/word_timer.sp
.include $ROOT/bench/clock_pins.sp

* ramp the supplies
* The run starts from zero with uic because the operating point of this many
* latches does not converge. open resets the blocks at 0.4 ns.
Vbit vdd_bit 0 pwl(0 0 100p {vdd})
Vtimer vdd_timer 0 pwl(0 0 100p {vdd})
Vdrive vdd_drive 0 pwl(0 0 100p {vdd})
Vaux vdd_aux 0 pwl(0 0 100p {vdd})

* drive the strobe clocks at 4 GHz through inverters
Veven even_in 0 pwl(0 0 990p 0 1010p {vdd} 1115p {vdd} 1135p 0 1240p 0 1260p {vdd} 1365p {vdd}
+ 1385p 0 1490p 0 1510p {vdd} 1615p {vdd} 1635p 0 1740p 0 1760p {vdd} 1865p {vdd} 1885p 0 1990p 0
+ 2010p {vdd} 2115p {vdd} 2135p 0 2240p 0 2260p {vdd} 2365p {vdd} 2385p 0 2490p 0 2510p {vdd}
+ 2615p {vdd} 2635p 0 2740p 0 2760p {vdd} 2865p {vdd} 2885p 0 2990p 0 3010p {vdd} 3115p {vdd}
+ 3135p 0 3240p 0 3260p {vdd} 3365p {vdd} 3385p 0 3490p 0 3510p {vdd} 3615p {vdd} 3635p 0 3740p 0
+ 3760p {vdd} 3865p {vdd} 3885p 0 5490p 0 5510p {vdd} 5615p {vdd} 5635p 0 5740p 0 5760p {vdd}
+ 5865p {vdd} 5885p 0 5990p 0 6010p {vdd} 6115p {vdd} 6135p 0 6240p 0 6260p {vdd} 6365p {vdd}
+ 6385p 0)
Vodd odd_in 0 pwl(0 {vdd} 990p {vdd} 1010p 0 1115p 0 1135p {vdd} 1240p {vdd} 1260p 0 1365p 0
+ 1385p {vdd} 1490p {vdd} 1510p 0 1615p 0 1635p {vdd} 1740p {vdd} 1760p 0 1865p 0 1885p {vdd}
+ 1990p {vdd} 2010p 0 2115p 0 2135p {vdd} 2240p {vdd} 2260p 0 2365p 0 2385p {vdd} 2490p {vdd}
+ 2510p 0 2615p 0 2635p {vdd} 2740p {vdd} 2760p 0 2865p 0 2885p {vdd} 2990p {vdd} 3010p 0 3115p 0
+ 3135p {vdd} 3240p {vdd} 3260p 0 3365p 0 3385p {vdd} 3490p {vdd} 3510p 0 3615p 0 3635p {vdd}
+ 3740p {vdd} 3760p 0 3865p 0 3885p {vdd} 5490p {vdd} 5510p 0 5615p 0 5635p {vdd} 5740p {vdd}
+ 5760p 0 5865p 0 5885p {vdd} 5990p {vdd} 6010p 0 6115p 0 6135p {vdd} 6240p {vdd} 6260p 0 6365p 0
+ 6385p {vdd})
Neven_pre_n even_mid even_in 0 0 nmos_rvt l=20n nfin=4
Neven_pre_p even_mid even_in vdd_drive vdd_drive pmos_rvt l=20n nfin=4
Neven_driver_n clk_even even_mid 0 0 nmos_rvt l=20n nfin=40
Neven_driver_p clk_even even_mid vdd_drive vdd_drive pmos_rvt l=20n nfin=40
Nodd_pre_n odd_mid odd_in 0 0 nmos_rvt l=20n nfin=4
Nodd_pre_p odd_mid odd_in vdd_drive vdd_drive pmos_rvt l=20n nfin=4
Nodd_driver_n clk_odd odd_mid 0 0 nmos_rvt l=20n nfin=40
Nodd_driver_p clk_odd odd_mid vdd_drive vdd_drive pmos_rvt l=20n nfin=40

* load the distribution wires and the pins of seven more bits
Ceven_wire clk_even 0 {30f*cscale*wirescale}
Codd_wire clk_odd 0 {30f*cscale*wirescale}
Cload_wire load 0 {30f*cscale*wirescale}
Xpins clk_even clk_odd load open vdd_aux 0 clock_pins bits=7

* send PRBS7 (x^7 + x^6 + 1, seed all ones) from bit 33: 010110011101010011111010, then 00011100
Vdata data_in 0 pwl(0 {vdd} 1052.5p {vdd} 1072.5p 0 1177.5p 0 1197.5p {vdd} 1302.5p {vdd} 1322.5p 0
+ 1552.5p 0 1572.5p {vdd} 1802.5p {vdd} 1822.5p 0 2177.5p 0 2197.5p {vdd} 2302.5p {vdd} 2322.5p 0
+ 2427.5p 0 2447.5p {vdd} 2552.5p {vdd} 2572.5p 0 2677.5p 0 2697.5p {vdd} 2927.5p {vdd} 2947.5p 0
+ 3552.5p 0 3572.5p {vdd} 3677.5p {vdd} 3697.5p 0 3802.5p 0 3822.5p {vdd} 5802.5p {vdd} 5822.5p 0
+ 6177.5p 0 6197.5p {vdd})
Vdata_b data_b_in 0 pwl(0 0 1052.5p 0 1072.5p {vdd} 1177.5p {vdd} 1197.5p 0 1302.5p 0 1322.5p {vdd}
+ 1552.5p {vdd} 1572.5p 0 1802.5p 0 1822.5p {vdd} 2177.5p {vdd} 2197.5p 0 2302.5p 0 2322.5p {vdd}
+ 2427.5p {vdd} 2447.5p 0 2552.5p 0 2572.5p {vdd} 2677.5p {vdd} 2697.5p 0 2927.5p 0 2947.5p {vdd}
+ 3552.5p {vdd} 3572.5p 0 3677.5p 0 3697.5p {vdd} 3802.5p {vdd} 3822.5p 0 5802.5p 0 5822.5p {vdd}
+ 6177.5p {vdd} 6197.5p 0)
Nd_n d data_in 0 0 nmos_rvt l=20n nfin=2
Nd_p d data_in vdd_drive vdd_drive pmos_rvt l=20n nfin=2
Ndb_n db data_b_in 0 0 nmos_rvt l=20n nfin=2
Ndb_p db data_b_in vdd_drive vdd_drive pmos_rvt l=20n nfin=2
Cd d 0 1f
Cdb db 0 1f

* raise open for each read and drop it before the last edge, as the gate does
Vopen open_in 0 pwl(0 0 390p 0 410p {vdd} 3740p {vdd} 3760p 0 4990p 0 5010p {vdd} 6240p {vdd}
+ 6260p 0)
Nopen_pre_n open_mid open_in 0 0 nmos_rvt l=20n nfin=1
Nopen_pre_p open_mid open_in vdd_drive vdd_drive pmos_rvt l=20n nfin=1
Nopen_n open open_mid 0 0 nmos_rvt l=20n nfin=8
Nopen_p open open_mid vdd_drive vdd_drive pmos_rvt l=20n nfin=8
Copen open 0 {10f*cscale*wirescale}

* connect the bit
Xsampler_even d db clk_even even_q even_qb vdd_bit 0 sampler
Xsampler_odd d db clk_odd odd_q odd_qb vdd_bit 0 sampler
Xdemux_even even_q clk_even open load word0 word2 word4 word6 vdd_bit 0 demux
Xdemux_odd odd_q clk_odd open load word1 word3 word5 word7 vdd_bit 0 demux
Xtimer clk_even clk_odd open load word_clk vdd_timer 0 word_timer

* load the word nets and word_clk
Cword0 word0 0 {4f*cscale*wirescale}
Cword1 word1 0 {4f*cscale*wirescale}
Cword2 word2 0 {4f*cscale*wirescale}
Cword3 word3 0 {4f*cscale*wirescale}
Cword4 word4 0 {4f*cscale*wirescale}
Cword5 word5 0 {4f*cscale*wirescale}
Cword6 word6 0 {4f*cscale*wirescale}
Cword7 word7 0 {4f*cscale*wirescale}
Cword_clk word_clk 0 {5f*cscale*wirescale}

.tran 1p 7.5n uic

* read the words at the falling edges of word_clk
.meas tran word1_time when v(word_clk)='vdd/2' fall=1 td=1900p
.meas tran word2_time when v(word_clk)='vdd/2' fall=1 td=2900p
.meas tran word3_time when v(word_clk)='vdd/2' fall=1 td=3900p
.meas tran word4_time when v(word_clk)='vdd/2' fall=1 td=6400p
.meas tran word1_bit0 find v(word0) when v(word_clk)='vdd/2' fall=1 td=1900p
.meas tran word1_bit1 find v(word1) when v(word_clk)='vdd/2' fall=1 td=1900p
.meas tran word1_bit2 find v(word2) when v(word_clk)='vdd/2' fall=1 td=1900p
.meas tran word1_bit3 find v(word3) when v(word_clk)='vdd/2' fall=1 td=1900p
.meas tran word1_bit4 find v(word4) when v(word_clk)='vdd/2' fall=1 td=1900p
.meas tran word1_bit5 find v(word5) when v(word_clk)='vdd/2' fall=1 td=1900p
.meas tran word1_bit6 find v(word6) when v(word_clk)='vdd/2' fall=1 td=1900p
.meas tran word1_bit7 find v(word7) when v(word_clk)='vdd/2' fall=1 td=1900p
.meas tran word2_bit0 find v(word0) when v(word_clk)='vdd/2' fall=1 td=2900p
.meas tran word2_bit1 find v(word1) when v(word_clk)='vdd/2' fall=1 td=2900p
.meas tran word2_bit2 find v(word2) when v(word_clk)='vdd/2' fall=1 td=2900p
.meas tran word2_bit3 find v(word3) when v(word_clk)='vdd/2' fall=1 td=2900p
.meas tran word2_bit4 find v(word4) when v(word_clk)='vdd/2' fall=1 td=2900p
.meas tran word2_bit5 find v(word5) when v(word_clk)='vdd/2' fall=1 td=2900p
.meas tran word2_bit6 find v(word6) when v(word_clk)='vdd/2' fall=1 td=2900p
.meas tran word2_bit7 find v(word7) when v(word_clk)='vdd/2' fall=1 td=2900p
.meas tran word3_bit0 find v(word0) when v(word_clk)='vdd/2' fall=1 td=3900p
.meas tran word3_bit1 find v(word1) when v(word_clk)='vdd/2' fall=1 td=3900p
.meas tran word3_bit2 find v(word2) when v(word_clk)='vdd/2' fall=1 td=3900p
.meas tran word3_bit3 find v(word3) when v(word_clk)='vdd/2' fall=1 td=3900p
.meas tran word3_bit4 find v(word4) when v(word_clk)='vdd/2' fall=1 td=3900p
.meas tran word3_bit5 find v(word5) when v(word_clk)='vdd/2' fall=1 td=3900p
.meas tran word3_bit6 find v(word6) when v(word_clk)='vdd/2' fall=1 td=3900p
.meas tran word3_bit7 find v(word7) when v(word_clk)='vdd/2' fall=1 td=3900p
.meas tran word4_bit0 find v(word0) when v(word_clk)='vdd/2' fall=1 td=6400p
.meas tran word4_bit1 find v(word1) when v(word_clk)='vdd/2' fall=1 td=6400p
.meas tran word4_bit2 find v(word2) when v(word_clk)='vdd/2' fall=1 td=6400p
.meas tran word4_bit3 find v(word3) when v(word_clk)='vdd/2' fall=1 td=6400p
.meas tran word4_bit4 find v(word4) when v(word_clk)='vdd/2' fall=1 td=6400p
.meas tran word4_bit5 find v(word5) when v(word_clk)='vdd/2' fall=1 td=6400p
.meas tran word4_bit6 find v(word6) when v(word_clk)='vdd/2' fall=1 td=6400p
.meas tran word4_bit7 find v(word7) when v(word_clk)='vdd/2' fall=1 td=6400p
.meas tran errors param='(word1_bit0 > vdd/2) + (word1_bit1 < vdd/2) + (word1_bit2 > vdd/2) + (word1_bit3 < vdd/2)
+ + (word1_bit4 < vdd/2) + (word1_bit5 > vdd/2) + (word1_bit6 > vdd/2) + (word1_bit7 < vdd/2)
+ + (word2_bit0 < vdd/2) + (word2_bit1 < vdd/2) + (word2_bit2 > vdd/2) + (word2_bit3 < vdd/2)
+ + (word2_bit4 > vdd/2) + (word2_bit5 < vdd/2) + (word2_bit6 > vdd/2) + (word2_bit7 > vdd/2)
+ + (word3_bit0 < vdd/2) + (word3_bit1 < vdd/2) + (word3_bit2 < vdd/2) + (word3_bit3 < vdd/2)
+ + (word3_bit4 < vdd/2) + (word3_bit5 > vdd/2) + (word3_bit6 < vdd/2) + (word3_bit7 > vdd/2)
+ + (word4_bit0 > vdd/2) + (word4_bit1 > vdd/2) + (word4_bit2 > vdd/2) + (word4_bit3 < vdd/2)
+ + (word4_bit4 < vdd/2) + (word4_bit5 < vdd/2) + (word4_bit6 > vdd/2) + (word4_bit7 > vdd/2)'
.meas tran bits param='8 * ((word1_time > 0) + (word2_time > 0) + (word3_time > 0) + (word4_time > 0))'

* time load after the fourth clk_odd edge of each word
.meas tran load1_delay trig v(clk_odd) val='vdd/2' rise=1 td=1845p targ v(load) val='vdd/2' rise=1 td=1845p
.meas tran load2_delay trig v(clk_odd) val='vdd/2' rise=1 td=2845p targ v(load) val='vdd/2' rise=1 td=2845p
.meas tran load3_delay trig v(clk_odd) val='vdd/2' rise=1 td=3845p targ v(load) val='vdd/2' rise=1 td=3845p
.meas tran load4_delay trig v(clk_odd) val='vdd/2' rise=1 td=6345p targ v(load) val='vdd/2' rise=1 td=6345p
.meas tran load1_width trig v(load) val='vdd/2' rise=1 td=1845p targ v(load) val='vdd/2' fall=1 td=1845p
.meas tran word_clk1_width trig v(word_clk) val='vdd/2' rise=1 td=1845p targ v(word_clk) val='vdd/2' fall=1 td=1845p
.meas tran load2_width trig v(load) val='vdd/2' rise=1 td=2845p targ v(load) val='vdd/2' fall=1 td=2845p
.meas tran word_clk2_width trig v(word_clk) val='vdd/2' rise=1 td=2845p targ v(word_clk) val='vdd/2' fall=1 td=2845p
.meas tran load3_width trig v(load) val='vdd/2' rise=1 td=3845p targ v(load) val='vdd/2' fall=1 td=3845p
.meas tran word_clk3_width trig v(word_clk) val='vdd/2' rise=1 td=3845p targ v(word_clk) val='vdd/2' fall=1 td=3845p
.meas tran load4_width trig v(load) val='vdd/2' rise=1 td=6345p targ v(load) val='vdd/2' fall=1 td=6345p
.meas tran word_clk4_width trig v(word_clk) val='vdd/2' rise=1 td=6345p targ v(word_clk) val='vdd/2' fall=1 td=6345p
.meas tran load_delay_max_ps param='max(max(load1_delay, load2_delay), max(load3_delay, load4_delay)) * 1e12'
.meas tran load_delay_min_ps param='min(min(load1_delay, load2_delay), min(load3_delay, load4_delay)) * 1e12'
.meas tran load_width_min_ps param='min(min(load1_width, load2_width), min(load3_width, load4_width)) * 1e12'
.meas tran load_width_max_ps param='max(max(load1_width, load2_width), max(load3_width, load4_width)) * 1e12'
.meas tran word_clk_width_min_ps param='min(min(word_clk1_width, word_clk2_width), min(word_clk3_width, word_clk4_width)) * 1e12'

* time a word output after load
.meas tran word_delay trig v(load) val='vdd/2' rise=1 td=2845p targ v(word0) val='vdd/2' cross=1 td=2845p
.meas tran word_delay_ps param='word_delay * 1e12'

* look for load pulses where none belongs
.meas tran quiet1 max v(load) from=600p to=1845p
.meas tran quiet2 max v(load) from=2675p to=2845p
.meas tran quiet3 max v(load) from=3675p to=3845p
.meas tran quiet4 max v(load) from=4675p to=6345p
.meas tran stray_loads param='(quiet1 > vdd/2) + (quiet2 > vdd/2) + (quiet3 > vdd/2) + (quiet4 > vdd/2)'

* check that the last word of read 1 is held through the gap
.meas tran held_bit0 find v(word0) at=6350p
.meas tran held_bit1 find v(word1) at=6350p
.meas tran held_bit2 find v(word2) at=6350p
.meas tran held_bit3 find v(word3) at=6350p
.meas tran held_bit4 find v(word4) at=6350p
.meas tran held_bit5 find v(word5) at=6350p
.meas tran held_bit6 find v(word6) at=6350p
.meas tran held_bit7 find v(word7) at=6350p
.meas tran held_errors param='(held_bit0 < vdd/2) + (held_bit1 < vdd/2) + (held_bit2 < vdd/2) + (held_bit3 < vdd/2)
+ + (held_bit4 < vdd/2) + (held_bit5 > vdd/2) + (held_bit6 < vdd/2) + (held_bit7 > vdd/2)'

* measure the register margins
* The setup margin runs from the odd bit 3 settling at its tap to the master
* closing, and the hold margin from the master closing to the next clk_even edge,
* which moves the even taps.
.meas tran slot_written when v(xdemux_odd.shift_a)='vdd/2' cross=1 td=2875p
.meas tran register_closed when v(xdemux_odd.load_buffer)='vdd/2' rise=1 td=2875p
.meas tran setup_margin_ps param='(register_closed - slot_written) * 1e12'
.meas tran register_loaded when v(xdemux_even.load_buffer)='vdd/2' rise=1 td=1875p
.meas tran slot_reopened when v(clk_even)='vdd/2' rise=1 td=1875p
.meas tran hold_margin_ps param='(slot_reopened - register_loaded) * 1e12'

* measure power over the first read
.meas tran current_bit avg i(Vbit) from=937.5p to=3937.5p
.meas tran current_timer avg i(Vtimer) from=937.5p to=3937.5p
.meas tran power_bit_uw param='-current_bit * vdd * 1e6'
.meas tran power_timer_uw param='-current_timer * vdd * 1e6'

* measure the edges at the block pins
.meas tran clock_rise trig v(clk_even) val='0.2*vdd' rise=1 td=900p targ v(clk_even) val='0.8*vdd' rise=1 td=900p
.meas tran load_rise trig v(load) val='0.2*vdd' rise=1 td=1000p targ v(load) val='0.8*vdd' rise=1 td=1000p
.meas tran data_rise trig v(d) val='0.2*vdd' rise=1 td=900p targ v(d) val='0.8*vdd' rise=1 td=900p
.meas tran clock_edge_ps param='clock_rise * 1e12'
.meas tran data_edge_ps param='data_rise * 1e12'
.meas tran load_edge_ps param='load_rise * 1e12'
.end
