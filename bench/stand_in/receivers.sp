* Receiver stand-ins
.subckt term pad odt_en vss
Cpad pad vss {200f*cscale}
R1 pad vss {40*rscale}
.ends

.subckt rx_bias en vbn vbp vdd vss
R1 vbn vss 1k
R2 vbp vdd 1k
.ends

.subckt dq_rx inp inn out vbn vbp vdd vss
Bcmp raw vss V = v(vdd)*0.5*(1 + tanh((v(inp)-v(inn))/0.01))
R1 raw out 1k
C1 out vss 15f
.ends

.subckt dqs_rx inp inn out vbn vbp vdd vss
Bcmp raw vss V = v(vdd)*0.5*(1 + tanh((v(inp)-v(inn)-0.03)/0.01))
R1 raw out 1k
C1 out vss 15f
.ends
