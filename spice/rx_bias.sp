* Receiver bias
.subckt rx_bias en vbn vbp vdd vss

* enable inverter
Nenn enb en vss vss nmos_rvt l=20n nfin=1 $ static control, smallest device
Nenp enb en vdd vdd pmos_rvt l=20n nfin=1 $ static control, smallest device

* reference branch
Nswitch top enb vdd vdd pmos_lvt l=20n nfin=32 $ drops about 20 mV at 100 uA
Rref top vbn {3k*rscale} $ 90 uA at tt
Nrefn vbn vbn vss vss nmos_lvt l=20n nfin=8 $ half the fins of one NMOS tail

* PMOS bias branch
Nmirror vbp vbn vss vss nmos_lvt l=20n nfin=8 $ copies the reference 1:1
Nrefp vbp vbp vdd vdd pmos_lvt l=20n nfin=16 $ one sixth of the fins of one PMOS tail

* off state
Noffn vbn enb vss vss nmos_rvt l=20n nfin=1 $ holds vbn at vss when disabled
Noffp vbp en vdd vdd pmos_rvt l=20n nfin=1 $ holds vbp at vdd when disabled

* Decouple both outputs because the tails of two receivers kick back through their gate capacitance.
Cdecn vbn vss {100f*cscale}
Cdecp vbp vdd {100f*cscale}

* wire loads
Cwenb enb vss {0.15f*wirescale*cscale}
Cwtop top vss {0.15f*wirescale*cscale}
Cwvbn vbn vss {0.15f*wirescale*cscale}
Cwvbp vbp vss {0.15f*wirescale*cscale}
.ends
