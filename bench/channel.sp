* Board and package channel model

* The line is 500 ps of 40 ohm trace and package. Twelve ladder sections of 8 ps each
* carry the loss of the whole line, and a lossless T line adds the remaining 404 ps.
* The model does not take rscale or cscale, because no corner moves the board.

* skin loss, one conductor and section
* R0 is 1/12 of 2 ohm dc. Each R||L branch turns on at R/(2 pi L), the corners a
* factor of four apart from 50 MHz to 51 GHz, so the sum follows 1.65 ohm * sqrt(f/1 GHz).
.subckt channel_skin a b
R0 a n1 167m
R1 n1 n2 521m
L1 n1 n2 1.66n
R2 n2 n3 381m
L2 n2 n3 303p
R3 n3 n4 938m
L3 n3 n4 187p
R4 n4 n5 1.84
L4 n4 n5 91.6p
R5 n5 n6 3.5
L5 n5 n6 43.5p
R6 n6 b 9.18
L6 n6 b 28.5p
.ends channel_skin

* dielectric loss, one conductor and section
* Series R-C branches at 1, 4, 16 and 64 GHz give 0.278 mS * f/1 GHz of shunt
* conductance from 1 to 40 GHz.
.subckt channel_dielectric a
R1 a d1 2.57k
C1 d1 0 62f
R2 a d2 1.18k
C2 d2 0 33.8f
R3 a d3 252
C3 d3 0 39.5f
R4 a d4 44.7
C4 d4 0 55.7f
.ends channel_dielectric

* one section of agg1, dq, agg2, dqs_t, dqs_c
* L and C are what is left of 320 pH and 200 fF (8 ps at 40 ohm) once the skin
* branches' own inductance and the dielectric branches' capacitance at 4 GHz are
* taken out. Every line keeps 200 fF in all, so the ground capacitors give up what
* the coupling capacitors take.
.subckt channel_section a1 a2 a3 a4 a5 b1 b2 b3 b4 b5

* first aggressor
X1 a1 m1 channel_skin
L1 m1 b1 208p
C1 b1 0 76.8f
Xd1 b1 channel_dielectric

* victim, between both aggressors
X2 a2 m2 channel_skin
L2 m2 b2 208p
C2 b2 0 66.8f
Xd2 b2 channel_dielectric

* second aggressor
X3 a3 m3 channel_skin
L3 m3 b3 208p
C3 b3 0 75.8f
Xd3 b3 channel_dielectric

* strobe pair
X4 a4 m4 channel_skin
L4 m4 b4 208p
C4 b4 0 75.8f
Xd4 b4 channel_dielectric
X5 a5 m5 channel_skin
L5 m5 b5 208p
C5 b5 0 76.8f
Xd5 b5 channel_dielectric

* DQ neighbours
* Inductive coupling outweighs capacitive, as on a microstrip, so far-end crosstalk
* is negative and about 4.5 % of an aggressor's swing.
K12 L1 L2 0.22
K23 L2 L3 0.22
K13 L1 L3 0.03
Cm12 b1 b2 10f
Cm23 b2 b3 10f

* wide gap to the strobe pair
K34 L3 L4 0.01
Cm34 b3 b4 1f

* strobe pair
K45 L4 L5 0.1
Cm45 b4 b5 10f
.ends channel_section

.subckt channel dram_agg1 dram_dq dram_agg2 dram_dqs_t dram_dqs_c ctl_agg1 ctl_dq ctl_agg2 ctl_dqs_t ctl_dqs_c

* lossy ladder at the DRAM end
X1 dram_agg1 dram_dq dram_agg2 dram_dqs_t dram_dqs_c s1_1 s1_2 s1_3 s1_4 s1_5 channel_section
X2 s1_1 s1_2 s1_3 s1_4 s1_5 s2_1 s2_2 s2_3 s2_4 s2_5 channel_section
X3 s2_1 s2_2 s2_3 s2_4 s2_5 s3_1 s3_2 s3_3 s3_4 s3_5 channel_section
X4 s3_1 s3_2 s3_3 s3_4 s3_5 s4_1 s4_2 s4_3 s4_4 s4_5 channel_section
X5 s4_1 s4_2 s4_3 s4_4 s4_5 s5_1 s5_2 s5_3 s5_4 s5_5 channel_section
X6 s5_1 s5_2 s5_3 s5_4 s5_5 s6_1 s6_2 s6_3 s6_4 s6_5 channel_section
X7 s6_1 s6_2 s6_3 s6_4 s6_5 s7_1 s7_2 s7_3 s7_4 s7_5 channel_section
X8 s7_1 s7_2 s7_3 s7_4 s7_5 s8_1 s8_2 s8_3 s8_4 s8_5 channel_section
X9 s8_1 s8_2 s8_3 s8_4 s8_5 s9_1 s9_2 s9_3 s9_4 s9_5 channel_section
X10 s9_1 s9_2 s9_3 s9_4 s9_5 s10_1 s10_2 s10_3 s10_4 s10_5 channel_section
X11 s10_1 s10_2 s10_3 s10_4 s10_5 s11_1 s11_2 s11_3 s11_4 s11_5 channel_section
X12 s11_1 s11_2 s11_3 s11_4 s11_5 s12_1 s12_2 s12_3 s12_4 s12_5 channel_section

* pure delay to the controller
* rel=10 keeps the line from forcing a breakpoint at every slope change.
T1 s12_1 0 ctl_agg1 0 z0=40 td=404p rel=10
T2 s12_2 0 ctl_dq 0 z0=40 td=404p rel=10
T3 s12_3 0 ctl_agg2 0 z0=40 td=404p rel=10
T4 s12_4 0 ctl_dqs_t 0 z0=40 td=404p rel=10
T5 s12_5 0 ctl_dqs_c 0 z0=40 td=404p rel=10
.ends channel
