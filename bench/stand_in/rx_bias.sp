* rx bias stand-in
.subckt rx_bias en vbn vbp vdd vss
R1 vbn vss 1k
R2 vbp vdd 1k
.ends
