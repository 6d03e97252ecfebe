* Strobe gate and back-end stand-ins
.subckt dqs_gate dqs gate_en bursts0 bursts1 bursts2 dqs_g open vdd vss
Ain [dqs gate_en bursts0 bursts1 bursts2] [d_dqs d_en b0 b1 b2] si_adc
Aone one si_one
Anen d_en nen si_inv
Andqs d_dqs ndqs si_inv
Aclr [nen close] clr si_or
* clock the request late so the reset has let go
Aenl d_en en_late si_delay
Areq one en_late NULL clr req NULL si_ff
Alat req ndqs NULL nen gate_on NULL si_latch
Aand [d_dqs gate_on] dqs_gd si_and
Andg dqs_gd ndqs_g si_inv
* ripple counter of falling edges
Aq0 nq0 ndqs_g NULL nen q0 nq0 si_ff
Aq1 nq1 nq0 NULL nen q1 nq1 si_ff
Aq2 nq2 nq1 NULL nen q2 nq2 si_ff
Aq3 nq3 nq2 NULL nen q3 nq3 si_ff
Aq4 nq4 nq3 NULL nen q4 nq4 si_ff
Aq5 nq5 nq4 NULL nen q5 nq5 si_ff
Ax3 [q3 b0] m3 si_xnor
Ax4 [q4 b1] m4 si_xnor
Ax5 [q5 b2] m5 si_xnor
Aarm [q0 q1 q2 m3 m4 m5] armed si_and
Aclose armed ndqs_g NULL nen close NULL si_ff
Aout [dqs_gd gate_on] [dqs_g open] si_dac
.ends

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

.subckt sampler d db clk q qb vdd vss
Ain [d clk] [d_d d_clk] si_adc
Aclk d_clk clk_late si_clk_delay
Aff d_d clk_late NULL NULL q_d qb_d si_ff
Aout [q_d qb_d] [q qb] si_dac
.ends

.subckt demux din clk open load q0 q1 q2 q3 vdd vss
Ain [din clk open load] [d_din d_clk d_open d_load] si_adc
Adl d_open open_late si_delay
Anl open_late nopen_late si_inv
Arst [d_open nopen_late] rst si_and
* Johnson pointer, one bit moves a step so no slot is selected in passing
Ap0 np1 d_clk NULL rst p0 np0 si_ff
Ap1 p0 d_clk NULL rst p1 np1 si_ff
As0 [d_clk p0 np1] en0 si_and
As1 [d_clk p0 p1] en1 si_and
As2 [d_clk np0 p1] en2 si_and
As3 [d_clk np0 np1] en3 si_and
Al0 d_din en0 NULL NULL s0 NULL si_latch
Al1 d_din en1 NULL NULL s1 NULL si_latch
Al2 d_din en2 NULL NULL s2 NULL si_latch
Al3 d_din en3 NULL NULL s3 NULL si_latch
Ar0 s0 d_load NULL NULL r0 NULL si_ff
Ar1 s1 d_load NULL NULL r1 NULL si_ff
Ar2 s2 d_load NULL NULL r2 NULL si_ff
Ar3 s3 d_load NULL NULL r3 NULL si_ff
Aout [r0 r1 r2 r3] [q0 q1 q2 q3] si_dac
.ends
