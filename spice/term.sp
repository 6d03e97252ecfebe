* Pin termination
.subckt term pad odt_en vss

* pad and ESD
Cpad pad vss {200f*cscale}

* Put the resistor on the pad side so that the switch sees at most 35 mV and stays linear.
Rodt pad leg {35*rscale} $ 40 ohm at tt with the switch
Nodt leg odt_en vss vss nmos_rvt l=20n nfin=1200 $ 4.9 ohm at tt, rvt keeps the off leakage near 0.1 uA at ss

* wire loads
Cwpad pad vss {0.15f*wirescale*cscale}
Cwleg leg vss {0.15f*wirescale*cscale}
.ends
