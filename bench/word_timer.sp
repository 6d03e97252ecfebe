Word timer reset with armed set
.include $ROOT/spice/dl_cell.sp
.include $ROOT/spice/clk_buf.sp
.include $ROOT/spice/sampler.sp
.include $ROOT/spice/demux.sp
.include $ROOT/spice/word_timer.sp
.include $ROOT/bench/clock_pins.sp

* Seven reads, each opened 500 ps before its first strobe edge. The first
* starts from a power-up state with armed set. Reads of one, two and three
* clk_odd edges load no word and leave armed set with the ring one, two or
* three edges past a word, and a read of four edges follows each of them.
* Reads of 1, 2 and 3 edges send zeros and the others ones, so a stale load
* at the opening shows as a wrong first word as well as an early load.
*
* read            1     2     3     4     5     6      7
* open rises (ps) 800   3375  5000  7575  9450  12025 14150
* clk_odd edges   4     1     4     2     4     3      4

Vsupply vdd 0 {vdd}
Vcode code_high 0 {vdd}

* send the strobe and drive clk_buf from a dl_cell, as the strobe line's last cell does
Vstrobe strobe_in 0 pwl(0p 0 1290p 0 1310p {vdd} 1415p {vdd} 1435p 0 1540p 0
+ 1560p {vdd} 1665p {vdd} 1685p 0 1790p 0 1810p {vdd} 1915p {vdd}
+ 1935p 0 2040p 0 2060p {vdd} 2165p {vdd} 2185p 0 3865p 0
+ 3885p {vdd} 3990p {vdd} 4010p 0 5490p 0 5510p {vdd} 5615p {vdd}
+ 5635p 0 5740p 0 5760p {vdd} 5865p {vdd} 5885p 0 5990p 0
+ 6010p {vdd} 6115p {vdd} 6135p 0 6240p 0 6260p {vdd} 6365p {vdd}
+ 6385p 0 8065p 0 8085p {vdd} 8190p {vdd} 8210p 0 8315p 0
+ 8335p {vdd} 8440p {vdd} 8460p 0 9940p 0 9960p {vdd} 10065p {vdd}
+ 10085p 0 10190p 0 10210p {vdd} 10315p {vdd} 10335p 0 10440p 0
+ 10460p {vdd} 10565p {vdd} 10585p 0 10690p 0 10710p {vdd} 10815p {vdd}
+ 10835p 0 12515p 0 12535p {vdd} 12640p {vdd} 12660p 0 12765p 0
+ 12785p {vdd} 12890p {vdd} 12910p 0 13015p 0 13035p {vdd} 13140p {vdd}
+ 13160p 0 14640p 0 14660p {vdd} 14765p {vdd} 14785p 0 14890p 0
+ 14910p {vdd} 15015p {vdd} 15035p 0 15140p 0 15160p {vdd} 15265p {vdd}
+ 15285p 0 15390p 0 15410p {vdd} 15515p {vdd} 15535p 0)
Ndrive_n drive_b strobe_in 0 0 nmos_rvt l=20n nfin=3
Ndrive_p drive_b strobe_in vdd vdd pmos_rvt l=20n nfin=3
Xdrive drive_b dqs_d drive_out 0 0 0 0 0 0 0 0 vdd 0 dl_cell

* buffer the clocks with both trims at code 16, wired as in the lane
Xclk_buf dqs_d
+ code_high code_high code_high code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_high code_high
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ code_high code_high code_high code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_high code_high
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ clk_odd clk_even vdd 0 clk_buf

* close each read on its last falling strobe edge, as the gate does
Vopen open_in 0 pwl(0p 0 790p 0 810p {vdd} 2185p {vdd} 2205p 0 3365p 0
+ 3385p {vdd} 4010p {vdd} 4030p 0 4990p 0 5010p {vdd} 6385p {vdd}
+ 6405p 0 7565p 0 7585p {vdd} 8460p {vdd} 8480p 0 9440p 0
+ 9460p {vdd} 10835p {vdd} 10855p 0 12015p 0 12035p {vdd} 13160p {vdd}
+ 13180p 0 14140p 0 14160p {vdd} 15535p {vdd} 15555p 0)

* drive open through copies of the gate's hold_b and open inverters
Nhold_b_n hold_b open_in 0 0 nmos_rvt l=20n nfin=3
Nhold_b_p hold_b open_in vdd vdd pmos_rvt l=20n nfin=3
Npass_n pass hold_b 0 0 nmos_rvt l=20n nfin=2
Npass_p pass hold_b vdd vdd pmos_rvt l=20n nfin=1
Nopen_n open hold_b 0 0 nmos_rvt l=20n nfin=3
Nopen_p open hold_b vdd vdd pmos_rvt l=20n nfin=3

* change DQ between reads only
Vdata data_in 0 pwl(0p 0 540p 0 560p {vdd} 3115p {vdd} 3135p 0 4740p 0
+ 4760p {vdd} 7315p {vdd} 7335p 0 9190p 0 9210p {vdd} 11765p {vdd}
+ 11785p 0 13890p 0 13910p {vdd})
Vdata_b data_b_in 0 pwl(0p {vdd} 540p {vdd} 560p 0 3115p 0 3135p {vdd} 4740p {vdd}
+ 4760p 0 7315p 0 7335p {vdd} 9190p {vdd} 9210p 0 11765p 0
+ 11785p {vdd} 13890p {vdd} 13910p 0)
Nd_n d data_b_in 0 0 nmos_rvt l=20n nfin=2
Nd_p d data_b_in vdd vdd pmos_rvt l=20n nfin=2
Ndb_n db data_in 0 0 nmos_rvt l=20n nfin=2
Ndb_p db data_in vdd vdd pmos_rvt l=20n nfin=2

* connect the bit as in the lane
Xsampler_even d db clk_even q_even qb_even vdd 0 sampler
Xsampler_odd d db clk_odd q_odd qb_odd vdd 0 sampler
Xtimer clk_even clk_odd open load word_clk vdd 0 word_timer
Xdemux_even q_even clk_even open load word0 word2 word4 word6 vdd 0 demux
Xdemux_odd q_odd clk_odd open load word1 word3 word5 word7 vdd 0 demux

* load the distribution and the pins of seven more bits
Cwire_clk_even clk_even 0 {30f*wirescale*cscale}
Cwire_clk_odd clk_odd 0 {30f*wirescale*cscale}
Cwire_load load 0 {30f*wirescale*cscale}
Cwire_open open 0 {30f*wirescale*cscale}
Xpins clk_even clk_odd load open vdd 0 clock_pins bits=7
Cwire_word0 word0 0 {4f*wirescale*cscale}
Cwire_word1 word1 0 {4f*wirescale*cscale}
Cwire_word2 word2 0 {4f*wirescale*cscale}
Cwire_word3 word3 0 {4f*wirescale*cscale}
Cwire_word4 word4 0 {4f*wirescale*cscale}
Cwire_word5 word5 0 {4f*wirescale*cscale}
Cwire_word6 word6 0 {4f*wirescale*cscale}
Cwire_word7 word7 0 {4f*wirescale*cscale}
Cwire_word_clk word_clk 0 {4f*wirescale*cscale}
Cpin_word0 word0 0 0.5f
Cpin_word1 word1 0 0.5f
Cpin_word2 word2 0 0.5f
Cpin_word3 word3 0 0.5f
Cpin_word4 word4 0 0.5f
Cpin_word5 word5 0 0.5f
Cpin_word6 word6 0 0.5f
Cpin_word7 word7 0 0.5f
Cpin_word_clk word_clk 0 0.5f
Cwire_pass pass 0 {0.15f*wirescale*cscale}
Cwire_hold_b hold_b 0 {0.15f*wirescale*cscale}
Cwire_drive_b drive_b 0 {0.15f*wirescale*cscale}

* start idle with armed set and the ring one edge past a word
* The latches of the word timer can come up either way. This start puts the
* ring where a read of one edge leaves it, with the strobe line and clk_buf
* settled on an idle strobe.
.ic v(drive_b)={vdd} v(drive_out)=0 v(dqs_d)={vdd} v(clk_odd)={vdd} v(clk_even)=0
.ic v(xclk_buf.split_b)=0 v(xclk_buf.even_head)={vdd} v(xclk_buf.odd_head)={vdd}
.ic v(xclk_buf.even1)={vdd} v(xclk_buf.even1_b)=0 v(xclk_buf.even2)={vdd} v(xclk_buf.even2_b)=0
.ic v(xclk_buf.even3)={vdd} v(xclk_buf.even3_b)=0 v(xclk_buf.even_trim)={vdd} v(xclk_buf.even_trim_b)=0
.ic v(xclk_buf.odd1)={vdd} v(xclk_buf.odd1_b)=0 v(xclk_buf.odd2)={vdd} v(xclk_buf.odd2_b)=0
.ic v(xclk_buf.odd3)={vdd} v(xclk_buf.odd3_b)=0 v(xclk_buf.odd_trim)={vdd} v(xclk_buf.odd_trim_b)=0
.ic v(xclk_buf.even_buf1)=0 v(xclk_buf.even_buf2)={vdd} v(xclk_buf.even_buf3)=0
.ic v(xclk_buf.odd_buf1)=0 v(xclk_buf.odd_buf2)={vdd}
.ic v(hold_b)={vdd} v(open)=0 v(pass)=0
.ic v(xtimer.armed)={vdd} v(xtimer.armed_b)=0 v(xtimer.arm_b)={vdd} v(xtimer.clock_b)=0
.ic v(xtimer.count_a)={vdd} v(xtimer.count_b)=0 v(xtimer.count_c)=0 v(xtimer.count_d)={vdd}
.ic v(xtimer.count_d_b)=0 v(xtimer.fire_b)={vdd} v(xtimer.start)=0 v(xtimer.start_b)={vdd}
.ic v(xtimer.hold_b)={vdd} v(xtimer.stop_b)={vdd} v(xtimer.reset_b)={vdd} v(xtimer.reset)=0
.ic v(xtimer.open_late_b)={vdd} v(xtimer.resolved)={vdd} v(xtimer.replica_q_b)=0

* step as the lane does
* The default truncation tolerance stopped a run at an opening with a time
* step too small, and a stop on the 2 ps grid stopped one at its last point.
.option rshunt=1e11 trtol=1
.tran 1p 16.8005n 0 2p uic

* find each read's first load and its fourth clk_odd edge
.meas tran load1 when v(load)='vdd/2' rise=1 td=800p
.meas tran load3 when v(load)='vdd/2' rise=1 td=5000p
.meas tran load5 when v(load)='vdd/2' rise=1 td=9450p
.meas tran load7 when v(load)='vdd/2' rise=1 td=14150p
.meas tran edge1 when v(clk_odd)='vdd/2' rise=4 td=800p
.meas tran edge3 when v(clk_odd)='vdd/2' rise=4 td=5000p
.meas tran edge5 when v(clk_odd)='vdd/2' rise=4 td=9450p
.meas tran edge7 when v(clk_odd)='vdd/2' rise=4 td=14150p
.meas tran quiet2 max v(load) from=3375p to=5000p
.meas tran quiet4 max v(load) from=7575p to=9450p
.meas tran quiet6 max v(load) from=12025p to=14150p
.meas tran stale_loads param='(load1 < edge1) + (load3 < edge3) + (load5 < edge5) + (load7 < edge7)
+ + (quiet2 > vdd/2) + (quiet4 > vdd/2) + (quiet6 > vdd/2)'
.meas tran load_delay_min_ps param='min(min(load1 - edge1, load3 - edge3), min(load5 - edge5, load7 - edge7)) * 1e12'
.meas tran load_delay_max_ps param='max(max(load1 - edge1, load3 - edge3), max(load5 - edge5, load7 - edge7)) * 1e12'

* read the first word of each read of four edges, as the logic takes it
.meas tran word1_time when v(word_clk)='vdd/2' fall=1 td=800p
.meas tran word3_time when v(word_clk)='vdd/2' fall=1 td=5000p
.meas tran word5_time when v(word_clk)='vdd/2' fall=1 td=9450p
.meas tran word7_time when v(word_clk)='vdd/2' fall=1 td=14150p
.meas tran word1_bit0 find v(word0) when v(word_clk)='vdd/2' fall=1 td=800p
.meas tran word1_bit1 find v(word1) when v(word_clk)='vdd/2' fall=1 td=800p
.meas tran word1_bit2 find v(word2) when v(word_clk)='vdd/2' fall=1 td=800p
.meas tran word1_bit3 find v(word3) when v(word_clk)='vdd/2' fall=1 td=800p
.meas tran word1_bit4 find v(word4) when v(word_clk)='vdd/2' fall=1 td=800p
.meas tran word1_bit5 find v(word5) when v(word_clk)='vdd/2' fall=1 td=800p
.meas tran word1_bit6 find v(word6) when v(word_clk)='vdd/2' fall=1 td=800p
.meas tran word1_bit7 find v(word7) when v(word_clk)='vdd/2' fall=1 td=800p
.meas tran word3_bit0 find v(word0) when v(word_clk)='vdd/2' fall=1 td=5000p
.meas tran word3_bit1 find v(word1) when v(word_clk)='vdd/2' fall=1 td=5000p
.meas tran word3_bit2 find v(word2) when v(word_clk)='vdd/2' fall=1 td=5000p
.meas tran word3_bit3 find v(word3) when v(word_clk)='vdd/2' fall=1 td=5000p
.meas tran word3_bit4 find v(word4) when v(word_clk)='vdd/2' fall=1 td=5000p
.meas tran word3_bit5 find v(word5) when v(word_clk)='vdd/2' fall=1 td=5000p
.meas tran word3_bit6 find v(word6) when v(word_clk)='vdd/2' fall=1 td=5000p
.meas tran word3_bit7 find v(word7) when v(word_clk)='vdd/2' fall=1 td=5000p
.meas tran word5_bit0 find v(word0) when v(word_clk)='vdd/2' fall=1 td=9450p
.meas tran word5_bit1 find v(word1) when v(word_clk)='vdd/2' fall=1 td=9450p
.meas tran word5_bit2 find v(word2) when v(word_clk)='vdd/2' fall=1 td=9450p
.meas tran word5_bit3 find v(word3) when v(word_clk)='vdd/2' fall=1 td=9450p
.meas tran word5_bit4 find v(word4) when v(word_clk)='vdd/2' fall=1 td=9450p
.meas tran word5_bit5 find v(word5) when v(word_clk)='vdd/2' fall=1 td=9450p
.meas tran word5_bit6 find v(word6) when v(word_clk)='vdd/2' fall=1 td=9450p
.meas tran word5_bit7 find v(word7) when v(word_clk)='vdd/2' fall=1 td=9450p
.meas tran word7_bit0 find v(word0) when v(word_clk)='vdd/2' fall=1 td=14150p
.meas tran word7_bit1 find v(word1) when v(word_clk)='vdd/2' fall=1 td=14150p
.meas tran word7_bit2 find v(word2) when v(word_clk)='vdd/2' fall=1 td=14150p
.meas tran word7_bit3 find v(word3) when v(word_clk)='vdd/2' fall=1 td=14150p
.meas tran word7_bit4 find v(word4) when v(word_clk)='vdd/2' fall=1 td=14150p
.meas tran word7_bit5 find v(word5) when v(word_clk)='vdd/2' fall=1 td=14150p
.meas tran word7_bit6 find v(word6) when v(word_clk)='vdd/2' fall=1 td=14150p
.meas tran word7_bit7 find v(word7) when v(word_clk)='vdd/2' fall=1 td=14150p
.meas tran errors param='(word1_bit0 < vdd/2) + (word1_bit1 < vdd/2) + (word1_bit2 < vdd/2) + (word1_bit3 < vdd/2)
+ + (word1_bit4 < vdd/2) + (word1_bit5 < vdd/2) + (word1_bit6 < vdd/2) + (word1_bit7 < vdd/2)
+ + (word3_bit0 < vdd/2) + (word3_bit1 < vdd/2) + (word3_bit2 < vdd/2) + (word3_bit3 < vdd/2)
+ + (word3_bit4 < vdd/2) + (word3_bit5 < vdd/2) + (word3_bit6 < vdd/2) + (word3_bit7 < vdd/2)
+ + (word5_bit0 < vdd/2) + (word5_bit1 < vdd/2) + (word5_bit2 < vdd/2) + (word5_bit3 < vdd/2)
+ + (word5_bit4 < vdd/2) + (word5_bit5 < vdd/2) + (word5_bit6 < vdd/2) + (word5_bit7 < vdd/2)
+ + (word7_bit0 < vdd/2) + (word7_bit1 < vdd/2) + (word7_bit2 < vdd/2) + (word7_bit3 < vdd/2)
+ + (word7_bit4 < vdd/2) + (word7_bit5 < vdd/2) + (word7_bit6 < vdd/2) + (word7_bit7 < vdd/2)'
.meas tran bits param='8 * ((word1_time > 800p) + (word3_time > 5000p) + (word5_time > 9450p) + (word7_time > 14150p))'

* watch the fire gate and the pulse latch at each opening with armed set
.meas tran fire1 min v(xtimer.fire_b) from=800p to=1500p
.meas tran fire3 min v(xtimer.fire_b) from=5000p to=5700p
.meas tran fire5 min v(xtimer.fire_b) from=9450p to=10150p
.meas tran fire7 min v(xtimer.fire_b) from=14150p to=14850p
.meas tran start1 max v(xtimer.start) from=800p to=1500p
.meas tran start3 max v(xtimer.start) from=5000p to=5700p
.meas tran start5 max v(xtimer.start) from=9450p to=10150p
.meas tran start7 max v(xtimer.start) from=14150p to=14850p
.meas tran fire_b_min param='min(min(fire1, fire3), min(fire5, fire7)) / vdd'
.meas tran start_max param='max(max(start1, start3), max(start5, start7)) / vdd'

* check that each opening found armed set
.meas tran armed1 find v(xtimer.armed) at=790p
.meas tran armed3 find v(xtimer.armed) at=4990p
.meas tran armed5 find v(xtimer.armed) at=9440p
.meas tran armed7 find v(xtimer.armed) at=14140p
.meas tran armed_openings param='(armed1 > vdd/2) + (armed3 > vdd/2) + (armed5 > vdd/2) + (armed7 > vdd/2)'
.end
