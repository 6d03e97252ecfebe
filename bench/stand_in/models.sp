* Stand-in logic models
* Logic levels are fixed for 0.7 V, so the stand-ins serve the typical corner only.
.model si_adc adc_bridge(in_low=0.33 in_high=0.37 rise_delay=1p fall_delay=1p)
.model si_dac dac_bridge(out_low=0 out_high=0.7 t_rise=8p t_fall=8p)
.model si_ff d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p)
.model si_latch d_dlatch(data_delay=5p enable_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p)
.model si_and d_and(rise_delay=3p fall_delay=3p)
.model si_or d_or(rise_delay=3p fall_delay=3p)
.model si_nor d_nor(rise_delay=3p fall_delay=3p)
.model si_inv d_inverter(rise_delay=3p fall_delay=3p)
.model si_xnor d_xnor(rise_delay=3p fall_delay=3p)
.model si_delay d_buffer(rise_delay=40p fall_delay=40p)
.model si_pulse d_buffer(rise_delay=250p fall_delay=250p)
.model si_one d_pullup
.model si_zero d_pulldown
.model si_clk_delay d_buffer(rise_delay=15p fall_delay=15p)
