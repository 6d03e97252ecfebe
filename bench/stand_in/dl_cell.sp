* dl cell stand-in
.subckt dl_cell in out outb t0 t1 t2 t3 t4 t5 t6 t7 vdd vss
Bt1 target1 vss V = v(vdd)*0.5*(1 - tanh((v(in)-v(vdd)/2)/0.02))
Bi1 outb vss I = (v(outb)-v(target1))/(1160 + 362*(v(t0)+v(t2)+v(t4)+v(t6))/0.7)
C1 outb vss 10f
Bt2 target2 vss V = v(vdd)*0.5*(1 - tanh((v(outb)-v(vdd)/2)/0.02))
Bi2 out vss I = (v(out)-v(target2))/(1160 + 362*(v(t1)+v(t3)+v(t5)+v(t7))/0.7)
C2 out vss 10f
.ends
