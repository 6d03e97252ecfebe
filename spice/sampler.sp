* StrongARM sampler

.subckt sampler d db clk q qb vdd vss

* sharpen the data edges
* Each inverter drives the far side of the pair, which keeps the polarity. The
* steep edge cuts the aperture to about a third of that with d and db on the pair.
Nsharp_db_n sharp_db d vss vss nmos_lvt l=20n nfin=2 $ 4 fins of load on each data pin
Nsharp_db_p sharp_db d vdd vdd pmos_lvt l=20n nfin=2
Nsharp_d_n sharp_d db vss vss nmos_lvt l=20n nfin=2
Nsharp_d_p sharp_d db vdd vdd pmos_lvt l=20n nfin=2

* switch the tail
Ntail tail clk vss vss nmos_lvt l=20n nfin=6 $ evaluation current, most of the clock pin load

* compare
Nin_d pair_d sharp_d tail vss nmos_lvt l=20n nfin=4 $ full-swing drive, sized for speed
Nin_db pair_db sharp_db tail vss nmos_lvt l=20n nfin=4

* regenerate
Ncross_d sense_d sense_db pair_d vss nmos_lvt l=20n nfin=3 $ regeneration speed
Ncross_db sense_db sense_d pair_db vss nmos_lvt l=20n nfin=3
Nhold_d sense_d sense_db vdd vdd pmos_lvt l=20n nfin=2 $ keeps the losing node high
Nhold_db sense_db sense_d vdd vdd pmos_lvt l=20n nfin=2

* precharge every internal node
Npre_d sense_d clk vdd vdd pmos_rvt l=20n nfin=1 $ 125 ps of low clock is ample
Npre_db sense_db clk vdd vdd pmos_rvt l=20n nfin=1
Npre_pair_d pair_d clk vdd vdd pmos_rvt l=20n nfin=1 $ clears the pair drains, so no memory
Npre_pair_db pair_db clk vdd vdd pmos_rvt l=20n nfin=1

* hold the result, q side
Nset_q q sense_d q_stack vss nmos_slvt l=20n nfin=3 $ slvt, a falling q takes two stages
Nset_q_hold q_stack qb vss vss nmos_slvt l=20n nfin=3
Nset_q_up q sense_d vdd vdd pmos_slvt l=20n nfin=3 $ drives din of the demux
Nset_q_keep q qb vdd vdd pmos_slvt l=20n nfin=3

* hold the result, qb side
Nset_qb qb sense_db qb_stack vss nmos_slvt l=20n nfin=3 $ mirrors the q side
Nset_qb_hold qb_stack q vss vss nmos_slvt l=20n nfin=3
Nset_qb_up qb sense_db vdd vdd pmos_slvt l=20n nfin=3
Nset_qb_keep qb q vdd vdd pmos_slvt l=20n nfin=3

* add the local wire load
Csharp_d sharp_d vss {0.15f*wirescale*cscale}
Csharp_db sharp_db vss {0.15f*wirescale*cscale}
Ctail tail vss {0.15f*wirescale*cscale}
Cpair_d pair_d vss {0.15f*wirescale*cscale}
Cpair_db pair_db vss {0.15f*wirescale*cscale}
Csense_d sense_d vss {0.15f*wirescale*cscale}
Csense_db sense_db vss {0.15f*wirescale*cscale}
Cq_stack q_stack vss {0.15f*wirescale*cscale}
Cqb_stack qb_stack vss {0.15f*wirescale*cscale}
Cq q vss {0.15f*wirescale*cscale}
Cqb qb vss {0.15f*wirescale*cscale}

.ends sampler
