* term stand-in
.subckt term pad odt_en vss
Cpad pad vss {200f*cscale}
R1 pad vss {40*rscale}
.ends
