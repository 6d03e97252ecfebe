* Vref inputs of other bits

* bits scales every device, so one instance stands for several receivers
* The stage copies the input pairs, tails and first loads of dq_rx, which set
* what the Vref gates see. The second stage hangs on the summing diodes and
* does not reach Vref, so it is left out.
.subckt vref_pins vref inp vbn vbp vdd vss bits=1

* PMOS input pairs
Ntail_p ptail vbp vdd vdd pmos_lvt l=20n nfin={96*bits}
Ninp_p sum_neg inp ptail vdd pmos_lvt l=20n nfin={96*bits}
Ninn_p sum_pos vref ptail vdd pmos_lvt l=20n nfin={96*bits}
Nsum_pos sum_pos sum_pos s1 vss nmos_slvt l=20n nfin={128*bits}
Nsum_neg sum_neg sum_neg s2 vss nmos_slvt l=20n nfin={128*bits}
Rsum_pos s1 vss {150*rscale/bits}
Rsum_neg s2 vss {150*rscale/bits}

* NMOS input pairs
Ntail_n ntail vbn vss vss nmos_lvt l=20n nfin={16*bits}
Ninp_n load_pos inp ntail vss nmos_slvt l=20n nfin={32*bits}
Ninn_n load_neg vref ntail vss nmos_slvt l=20n nfin={32*bits}
Nload_pos load_pos load_pos s3 vdd pmos_slvt l=20n nfin={16*bits}
Nload_neg load_neg load_neg s4 vdd pmos_slvt l=20n nfin={16*bits}
Rload_pos vdd s3 {500*rscale/bits}
Rload_neg vdd s4 {500*rscale/bits}

* keep the off diodes from floating
Rbleed_load_pos load_pos vss {100k*rscale/bits}
Rbleed_load_neg load_neg vss {100k*rscale/bits}
Rbleed_sum_pos vdd sum_pos {100k*rscale/bits}
Rbleed_sum_neg vdd sum_neg {100k*rscale/bits}

.ends vref_pins
