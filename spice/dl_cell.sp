* Delay cell with switched gate loads

.subckt dl_cell in out outb t0 t1 t2 t3 t4 t5 t6 t7 vdd vss

* invert twice
* P is twice N. A rising node sees the loads in inversion over more of its
* swing than a falling node does, so the faster rise gives both edges one step.
Nin_n outb in vss vss nmos_rvt l=20n nfin=2 $ 6 fins of input gate with Nin_p
Nin_p outb in vdd vdd pmos_rvt l=20n nfin=4 $ twice N, equal steps on both edges
Nout_n out outb vss vss nmos_rvt l=20n nfin=2 $ same as the input inverter
Nout_p out outb vdd vdd pmos_rvt l=20n nfin=4 $ same as the input inverter

* hang the unit loads, even bits on outb and odd bits on out
* A high bit puts source and drain at vdd, so the channel inverts while the node
* is low and the gate adds its full capacitance. A low bit leaves only the
* overlap and fringe part.
Nload0 t0 outb t0 vdd pmos_lvt l=20n nfin=11 $ a 2.4 ps step at ss
Nload1 t1 out t1 vdd pmos_lvt l=20n nfin=11 $ same as Nload0
Nload2 t2 outb t2 vdd pmos_lvt l=20n nfin=11 $ same as Nload0
Nload3 t3 out t3 vdd pmos_lvt l=20n nfin=11 $ same as Nload0
Nload4 t4 outb t4 vdd pmos_lvt l=20n nfin=11 $ same as Nload0
Nload5 t5 out t5 vdd pmos_lvt l=20n nfin=11 $ same as Nload0
Nload6 t6 outb t6 vdd pmos_lvt l=20n nfin=11 $ same as Nload0
Nload7 t7 out t7 vdd pmos_lvt l=20n nfin=11 $ same as Nload0

* add the wire loads
Cwire_outb outb vss {0.15f*wirescale*cscale}
Cwire_out out vss {0.15f*wirescale*cscale}

.ends dl_cell
