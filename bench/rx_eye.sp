dq_rx eye closure on a PRBS7 stream
.include $ROOT/spice/term.sp
.include $ROOT/spice/rx_bias.sp
.include $ROOT/spice/dq_rx.sp
.include $ROOT/spice/dqs_rx.sp

* Shunt every node with 1 Tohm so that gmin stepping meets no floating OSDI thermal node.
.option rshunt=1e12

Vsupply vdd 0 {vdd}

* PRBS7 at 8 Gb/s, 25 ps edges, the last 30 bits first as a lead-in
Vdrive drive 0 pwl(
+ 0p 0 250p 0 275p 0.25 375p 0.25 400p 0 500p 0 525p 0.25 875p 0.25
+ 900p 0 1000p 0 1025p 0.25 1375p 0.25 1400p 0 1625p 0 1650p 0.25 1875p 0.25
+ 1900p 0 2125p 0 2150p 0.25 2250p 0.25 2275p 0 2375p 0 2400p 0.25 2500p 0.25
+ 2525p 0 2625p 0 2650p 0.25 2750p 0.25 2775p 0 2875p 0 2900p 0.25 3750p 0.25
+ 3775p 0 4500p 0 4525p 0.25 4625p 0.25 4650p 0 5250p 0 5275p 0.25 5500p 0.25
+ 5525p 0 6000p 0 6025p 0.25 6125p 0.25 6150p 0 6250p 0 6275p 0.25 6375p 0.25
+ 6400p 0 6750p 0 6775p 0.25 7250p 0.25 7275p 0 7500p 0 7525p 0.25 7625p 0.25
+ 7650p 0 8000p 0 8025p 0.25 8125p 0.25 8150p 0 8250p 0 8275p 0.25 8500p 0.25
+ 8525p 0 8750p 0 8775p 0.25 9125p 0.25 9150p 0 9250p 0 9275p 0.25 9375p 0.25
+ 9400p 0 9500p 0 9525p 0.25 9625p 0.25 9650p 0 9875p 0 9900p 0.25 10500p 0.25
+ 10525p 0 10625p 0 10650p 0.25 10750p 0.25 10775p 0 11250p 0 11275p 0.25 11625p 0.25
+ 11650p 0 12000p 0 12025p 0.25 12125p 0.25 12150p 0 12375p 0 12400p 0.25 12500p 0.25
+ 12525p 0 12750p 0 12775p 0.25 13000p 0.25 13025p 0 13125p 0 13150p 0.25 13375p 0.25
+ 13400p 0 13500p 0 13525p 0.25 13625p 0.25 13650p 0 13750p 0 13775p 0.25 14000p 0.25
+ 14025p 0 14125p 0 14150p 0.25 14625p 0.25 14650p 0 14750p 0 14775p 0.25 15000p 0.25
+ 15025p 0 15375p 0 15400p 0.25 15625p 0.25 15650p 0 15750p 0 15775p 0.25 15875p 0.25
+ 15900p 0 16125p 0 16150p 0.25 16250p 0.25 16275p 0 16375p 0 16400p 0.25 16750p 0.25
+ 16775p 0 16875p 0 16900p 0.25 17250p 0.25 17275p 0 17500p 0 17525p 0.25 17750p 0.25
+ 17775p 0 18000p 0 18025p 0.25 18125p 0.25 18150p 0 18250p 0 18275p 0.25 18375p 0.25
+ 18400p 0 18500p 0 18525p 0.25 18625p 0.25 18650p 0 18750p 0 18775p 0.25 19625p 0.25
+ 19650p 0 20375p 0 20400p 0.25 20500p 0.25 20525p 0 )

* Stand in for the channel with a fast two-pole path and a slow tail.
* The mix gives a 96 ps wide eye of +-48 mV about Vref at 0.125 V.
Rfast1 drive fast1 1k
Cfast1 fast1 0 40f
Efast fast_buffer 0 fast1 0 1
Rfast2 fast_buffer fast2 1k
Cfast2 fast2 0 40f
Rslow drive slow 1k
Cslow slow 0 300f
Echannel channel 0 vol='0.72*v(fast2) + 0.28*v(slow)'

* DRAM driver in parallel with the ODT, and the pad
Rsource channel pad 20
Xterm pad 0 0 term

* Vref code 50
Vvref vref_source 0 0.125
Rvref vref_source vref 2k
Cvref vref 0 {1p*cscale}

* receiver and its next stage
Xbias vdd vbn vbp vdd 0 rx_bias
Xrx pad vref out vbn vbp vdd 0 dq_rx
Nnext_n next out 0 0 nmos_slvt l=20n nfin=2
Nnext_p next out vdd vdd pmos_slvt l=20n nfin=2
Cwire out 0 {0.4f*wirescale*cscale}

* strobe receiver on the same bias, in preamble
Xstrobe strobe_t strobe_c strobe vbn vbp vdd 0 dqs_rx
Vstrobe_t strobe_t 0 0
Vstrobe_c strobe_c 0 0.25

.tran 0.5p 20625p

.control
run
let half = v(vdd)[0]/2
let ui = 125e-12
let input = v(pad) - v(vref)

* first crossing after the lead-in
meas tran first_in_s when input=0 cross=1 td=3750p
let start_at = first_in_s - 20e-12
let count = 60
let times_in = vector(count)
let times_out = vector(count)

* crossings in order at the pad and at the output
let n = 1
while n <= count
  meas tran crossing_in_s when input=0 cross=$&n td=$&start_at
  meas tran crossing_out_s when v(out)=$&half cross=$&n td=$&start_at
  let times_in[n-1] = crossing_in_s
  let times_out[n-1] = crossing_out_s
  let n = n + 1
end

* fold onto one unit interval
let phase_in = times_in - times_in[0] - ui*floor((times_in - times_in[0])/ui + 0.5)
let phase_out = times_out - times_out[0] - ui*floor((times_out - times_out[0])/ui + 0.5)
let delays = (times_out - times_in)*1e12
let eye_width_in_ps = (ui - vecmax(phase_in) + vecmin(phase_in))*1e12
let eye_width_out_ps = (ui - vecmax(phase_out) + vecmin(phase_out))*1e12
let closure_ps = eye_width_in_ps - eye_width_out_ps
let delay_mean_ps = mean(delays)
let delay_min_ps = vecmin(delays)
let delay_max_ps = vecmax(delays)
print eye_width_in_ps eye_width_out_ps closure_ps
print delay_mean_ps delay_min_ps delay_max_ps

* eye height at the pad, sampled at the centre of each bit
let centre = times_in[0] + mean(phase_in) + ui/2
let height = 1
let k = 0
while k < 120
  let when = centre + k*ui
  meas tran sample_v find input at=$&when
  if abs(sample_v) < height
    let height = abs(sample_v)
  end
  let k = k + 1
end
let eye_half_height_in_mv = height*1e3
print eye_half_height_in_mv
.endc

.end
