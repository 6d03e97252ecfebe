Termination resistance and pad capacitance
.include $ROOT/spice/term.sp

Vsupply vdd 0 {vdd}

* termination on, pad forced over the DQ swing
Vpad_on pad_on 0 0
Xterm_on pad_on vdd 0 term

* termination off, pad held at mid swing
Vpad_off pad_off 0 dc 0.125 ac 1
Xterm_off pad_off 0 0 term

.control
* resistance over 0 to 0.27 V
dc Vpad_on 0.005 0.27 0.005
let resistance = -v(pad_on)/i(Vpad_on)
meas dc odt_ohm_low find resistance at=0.005
meas dc odt_ohm_mid find resistance at=0.135
meas dc odt_ohm_high find resistance at=0.27
let odt_ohm_min = vecmin(resistance)
let odt_ohm_max = vecmax(resistance)
let odt_nonlinearity_pct = (odt_ohm_max - odt_ohm_min)/odt_ohm_mid*100
print odt_ohm_min odt_ohm_max odt_nonlinearity_pct

* leakage and capacitance with the termination off
op
let off_leakage_na = -i(Vpad_off)*1e9
print off_leakage_na
ac lin 1 1g 1g
let pad_capacitance_ff = -imag(i(Vpad_off))/(2*pi*1e9)*1e15
print pad_capacitance_ff
.endc

.end
