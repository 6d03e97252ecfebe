Receiver offset over fixed mismatch seeds
.include $ROOT/spice/rx_bias.sp
.include $ROOT/spice/dq_rx.sp
.include $ROOT/spice/dqs_rx.sp

* Shunt every node with 1 Tohm so that gmin stepping meets no floating OSDI thermal node.
.option rshunt=1e12

Vsupply vdd 0 {vdd}

* one bias a receiver
Xbias_dq vdd vbn_dq vbp_dq vdd 0 rx_bias
Xbias_dqs vdd vbn_dqs vbp_dqs vdd 0 rx_bias

* differential input about 0.125 V
Vdifferential differential 0 0
Epos pos 0 vol='0.125 + v(differential)/2'
Eneg neg 0 vol='0.125 - v(differential)/2'

Xdq pos neg out_dq vbn_dq vbp_dq vdd 0 dq_rx
Xdqs pos neg out_dqs vbn_dqs vbp_dqs vdd 0 dqs_rx

.control
set rndseed=1
let seeds = 30
let half = 0
let dq_offsets = vector(seeds)
let dqs_offsets = vector(seeds)
let seed = 0
while seed < seeds

  * Give every device a threshold shift of 10 mV over the square root of its fins.
  foreach device ntailp ninp_p ninn_p nsum_pos nsum_neg ntailn ninp_n ninn_n nload_pos nload_neg ncopy_pos ncopy_neg nstage_pos nstage_neg nmirror_in nmirror_out ninv1n ninv1p ninv2n ninv2p
    let fins = @n.xdq.{$device}[nfin]
    let shift = sgauss(0)*0.01/sqrt(fins)
    alter @n.xdq.{$device}[delvtrand] = shift
    let shift = sgauss(0)*0.01/sqrt(fins)
    alter @n.xdqs.{$device}[delvtrand] = shift
  end

  * find both thresholds
  dc Vdifferential -0.03 0.07 0.0002
  let half = v(vdd)[0]/2
  meas dc dq_threshold_v find v(differential) when v(out_dq)=$&half rise=1
  meas dc dqs_threshold_v find v(differential) when v(out_dqs)=$&half rise=1

  * keep them in the constant plot
  set last = $curplot
  setplot const
  let dq_offsets[seed] = {$last}.dq_threshold_v*1e3
  let dqs_offsets[seed] = {$last}.dqs_threshold_v*1e3
  destroy $last
  let seed = seed + 1
end

* statistics over the seeds
let offset_seeds = seeds
let dq_rx_offset_mean_mv = mean(dq_offsets)
let dq_rx_offset_sigma_mv = sqrt(mean((dq_offsets - dq_rx_offset_mean_mv)*(dq_offsets - dq_rx_offset_mean_mv)))
let dq_rx_offset_worst_mv = vecmax(abs(dq_offsets))
let dqs_rx_builtin_mean_mv = mean(dqs_offsets)
let dqs_rx_offset_sigma_mv = sqrt(mean((dqs_offsets - dqs_rx_builtin_mean_mv)*(dqs_offsets - dqs_rx_builtin_mean_mv)))
let dqs_rx_builtin_lowest_mv = vecmin(dqs_offsets)
let dqs_rx_builtin_highest_mv = vecmax(dqs_offsets)
print offset_seeds
print dq_rx_offset_mean_mv dq_rx_offset_sigma_mv dq_rx_offset_worst_mv
print dqs_rx_builtin_mean_mv dqs_rx_offset_sigma_mv dqs_rx_builtin_lowest_mv dqs_rx_builtin_highest_mv
.endc

.end
