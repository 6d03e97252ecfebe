* demux stand-in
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
