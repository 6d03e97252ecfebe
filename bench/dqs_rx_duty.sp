dqs_rx edge delays and duty distortion
.include $ROOT/spice/term.sp
.include $ROOT/spice/rx_bias.sp
.include $ROOT/spice/dq_rx.sp
.include $ROOT/spice/dqs_rx.sp

* Shunt every node with 1 Tohm so that gmin stepping meets no floating OSDI thermal node.
.option rshunt=1e12

Vsupply vdd 0 {vdd}

* preamble, then eight strobe cycles at 4 GHz with 25 ps edges
Vstrobe_t drive_t 0 pwl(
+ 0p 0 2000p 0 2025p 0.25 2125p 0.25 2150p 0 2250p 0 2275p 0.25 2375p 0.25
+ 2400p 0 2500p 0 2525p 0.25 2625p 0.25 2650p 0 2750p 0 2775p 0.25 2875p 0.25
+ 2900p 0 3000p 0 3025p 0.25 3125p 0.25 3150p 0 3250p 0 3275p 0.25 3375p 0.25
+ 3400p 0 3500p 0 3525p 0.25 3625p 0.25 3650p 0 3750p 0 3775p 0.25 3875p 0.25
+ 3900p 0 )
Vstrobe_c drive_c 0 pwl(
+ 0p 0.25 2000p 0.25 2025p 0 2125p 0 2150p 0.25 2250p 0.25 2275p 0 2375p 0
+ 2400p 0.25 2500p 0.25 2525p 0 2625p 0 2650p 0.25 2750p 0.25 2775p 0 2875p 0
+ 2900p 0.25 3000p 0.25 3025p 0 3125p 0 3150p 0.25 3250p 0.25 3275p 0 3375p 0
+ 3400p 0.25 3500p 0.25 3525p 0 3625p 0 3650p 0.25 3750p 0.25 3775p 0 3875p 0
+ 3900p 0.25 )

* clean pins behind 20 ohm
Rclean_t drive_t clean_t 20
Rclean_c drive_c clean_c 20
Xterm_clean_t clean_t 0 0 term
Xterm_clean_c clean_c 0 0 term
Xbias_clean vdd vbn1 vbp1 vdd 0 rx_bias
Xrx_clean clean_t clean_c out_clean vbn1 vbp1 vdd 0 dqs_rx
Xpartner_clean vref vref partner1 vbn1 vbp1 vdd 0 dq_rx

* Stand in for the channel with the fast path and slow tail of the DQ eye deck.
Rfast1_t drive_t fast1_t 1k
Cfast1_t fast1_t 0 40f
Efast_t fast_buffer_t 0 fast1_t 0 1
Rfast2_t fast_buffer_t fast2_t 1k
Cfast2_t fast2_t 0 40f
Rslow_t drive_t slow_t 1k
Cslow_t slow_t 0 300f
Echannel_t channel_t 0 vol='0.72*v(fast2_t) + 0.28*v(slow_t)'
Rfast1_c drive_c fast1_c 1k
Cfast1_c fast1_c 0 40f
Efast_c fast_buffer_c 0 fast1_c 0 1
Rfast2_c fast_buffer_c fast2_c 1k
Cfast2_c fast2_c 0 40f
Rslow_c drive_c slow_c 1k
Cslow_c slow_c 0 300f
Echannel_c channel_c 0 vol='0.72*v(fast2_c) + 0.28*v(slow_c)'

* pins after the channel
Rlossy_t channel_t lossy_t 20
Rlossy_c channel_c lossy_c 20
Xterm_lossy_t lossy_t 0 0 term
Xterm_lossy_c lossy_c 0 0 term
Xbias_lossy vdd vbn2 vbp2 vdd 0 rx_bias
Xrx_lossy lossy_t lossy_c out_lossy vbn2 vbp2 vdd 0 dqs_rx
Xpartner_lossy vref vref partner2 vbn2 vbp2 vdd 0 dq_rx
Vvref vref 0 0.125

* strobe gate inputs
Nnext1n next1 out_clean 0 0 nmos_slvt l=20n nfin=3
Nnext1p next1 out_clean vdd vdd pmos_slvt l=20n nfin=3
Nnext2n next2 out_lossy 0 0 nmos_slvt l=20n nfin=3
Nnext2p next2 out_lossy vdd vdd pmos_slvt l=20n nfin=3

.tran 0.5p 4500p

.control
run
let half = v(vdd)[0]/2
let clean = v(clean_t) - v(clean_c)
let lossy = v(lossy_t) - v(lossy_c)

* third to sixth cycle
meas tran clean_rise_s trig clean val=0 rise=3 targ v(out_clean) val=$&half rise=3
meas tran clean_fall_s trig clean val=0 fall=3 targ v(out_clean) val=$&half fall=3
meas tran clean_high_in_s trig clean val=0 rise=3 targ clean val=0 fall=3
meas tran clean_high_out_s trig v(out_clean) val=$&half rise=3 targ v(out_clean) val=$&half fall=3
meas tran lossy_rise_s trig lossy val=0 rise=3 targ v(out_lossy) val=$&half rise=3
meas tran lossy_fall_s trig lossy val=0 fall=3 targ v(out_lossy) val=$&half fall=3
meas tran lossy_high_in_s trig lossy val=0 rise=3 targ lossy val=0 fall=3
meas tran lossy_high_out_s trig v(out_lossy) val=$&half rise=3 targ v(out_lossy) val=$&half fall=3
meas tran lossy_swing_v max lossy from=2500p to=3500p
meas tran lossy_cross_s when lossy=0 rise=3
let before = lossy_cross_s - 5e-12
let after = lossy_cross_s + 5e-12
meas tran lossy_before_v find lossy at=$&before
meas tran lossy_after_v find lossy at=$&after

* delays and shortening of the high phase in ps
let clean_delay_rise_ps = clean_rise_s*1e12
let clean_delay_fall_ps = clean_fall_s*1e12
let clean_duty_loss_ps = (clean_high_in_s - clean_high_out_s)*1e12
let lossy_delay_rise_ps = lossy_rise_s*1e12
let lossy_delay_fall_ps = lossy_fall_s*1e12
let lossy_duty_loss_ps = (lossy_high_in_s - lossy_high_out_s)*1e12
let lossy_swing_mv = lossy_swing_v*1e3
let lossy_slope_mv_per_ps = (lossy_after_v - lossy_before_v)*1e3/10
print clean_delay_rise_ps clean_delay_fall_ps clean_duty_loss_ps
print lossy_delay_rise_ps lossy_delay_fall_ps lossy_duty_loss_ps
print lossy_swing_mv lossy_slope_mv_per_ps
.endc

.end
