* word timer stand-in
.subckt word_timer clk_even clk_odd open load word_clk vdd vss
Ain [clk_odd open] [c_odd d_open] si_adc
Adl d_open open_late si_delay
Anl open_late nopen_late si_inv
Arst [d_open nopen_late] rst si_and
Ac0 nc0 c_odd NULL rst c0 nc0 si_ff
Ac1 nc1 nc0 NULL rst c1 nc1 si_ff
Afull [c0 c1] full si_and
Afire full c_odd NULL rst fire NULL si_ff
Awide fire fire_late si_pulse
Anw fire_late nfire_late si_inv
Apulse [fire nfire_late] pulse si_and
Ashift pulse pulse_late si_delay
Aout [pulse_late pulse_late] [load word_clk] si_dac
.ends
