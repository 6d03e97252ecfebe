* sampler stand-in
.subckt sampler d db clk q qb vdd vss
Ain [d clk] [d_d d_clk] si_adc
Aclk d_clk clk_late si_clk_delay
Aff d_d clk_late NULL NULL q_d qb_d si_ff
Aout [q_d qb_d] [q qb] si_dac
.ends
