* dq rx stand-in
.subckt dq_rx inp inn out vbn vbp vdd vss
Bcmp raw vss V = v(vdd)*0.5*(1 + tanh((v(inp)-v(inn))/0.01))
R1 raw out 1k
C1 out vss 15f
.ends
