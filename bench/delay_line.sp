Delay line code sweep

.include $ROOT/spice/dl_cell.sp
.include $ROOT/spice/delay_line.sp

.param code=0 deskew=0
Vdd vdd 0 {vdd}

* send one strobe high phase
Vstim stim 0 pwl(0 {vdd} 30p {vdd} 50p 0 155p 0 175p {vdd})

* drive the line like the dqs_g output of dqs_gate
Ndrive_n line_in stim 0 0 nmos_rvt l=20n nfin=3
Ndrive_p line_in stim vdd vdd pmos_rvt l=20n nfin=3
Cline_in line_in 0 {0.15f*wirescale*cscale}

* place the line on its own supply for the energy
Vline vdd_line 0 {vdd}
Xline line_in out outb vdd_line 0
+ t0 t1 t2 t3 t4 t5 t6 t7
+ t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39
+ t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55
+ t56 t57 t58 t59 t60 t61 t62 t63
+ t64 t65 t66 t67 t68 t69 t70 t71
+ t72 t73 t74 t75 t76 t77 t78 t79
+ t80 t81 t82 t83 t84 t85 t86 t87
+ t88 t89 t90 t91 t92 t93 t94 t95
+ t96 t97 t98 t99 t100 t101 t102 t103
+ t104 t105 t106 t107 t108 t109 t110 t111
+ t112 t113 t114 t115 t116 t117 t118 t119
+ t120 t121 t122 t123 t124 t125 t126 delay_line

* select the load
* The strobe line drives the clk_buf input stage and the deskew line drives the
* sampler inputs. The load not in use hangs behind 1 Gohm, which removes it
* from a nanosecond run without changing the netlist.
Rselect_clk out clk_pin {deskew ? 1g : 1}
Rselect_d out d_pin {deskew ? 1 : 1g}
Rselect_db outb db_pin {deskew ? 1 : 1g}

* load the strobe line with the clk_buf input stage and the stage after it
* Keep every node of this load loaded. An inverter switching into nothing but
* its own drains stalled the fast-corner runs with a time step too small.
Nclk_in_n clk_split clk_pin 0 0 nmos_rvt l=20n nfin=3
Nclk_in_p clk_split clk_pin vdd vdd pmos_rvt l=20n nfin=4
Nclk_next_n clk_next clk_split 0 0 nmos_rvt l=20n nfin=2
Nclk_next_p clk_next clk_split vdd vdd pmos_rvt l=20n nfin=2
Nclk_end_n clk_end clk_next 0 0 nmos_rvt l=20n nfin=2
Nclk_end_p clk_end clk_next vdd vdd pmos_rvt l=20n nfin=2
Cclk_split clk_split 0 {0.3f*wirescale*cscale}
Cclk_next clk_next 0 {0.3f*wirescale*cscale}
Cclk_end clk_end 0 {0.3f*wirescale*cscale}

* load the deskew line with the even and odd sampler inputs, 4 fins each
Nsample_d 0 d_pin 0 0 nmos_lvt l=20n nfin=8
Nsample_db 0 db_pin 0 0 nmos_lvt l=20n nfin=8

* set the thermometer code, bits below code high
Vt0 t0 0 {code>0 ? vdd : 0}
Vt1 t1 0 {code>1 ? vdd : 0}
Vt2 t2 0 {code>2 ? vdd : 0}
Vt3 t3 0 {code>3 ? vdd : 0}
Vt4 t4 0 {code>4 ? vdd : 0}
Vt5 t5 0 {code>5 ? vdd : 0}
Vt6 t6 0 {code>6 ? vdd : 0}
Vt7 t7 0 {code>7 ? vdd : 0}
Vt8 t8 0 {code>8 ? vdd : 0}
Vt9 t9 0 {code>9 ? vdd : 0}
Vt10 t10 0 {code>10 ? vdd : 0}
Vt11 t11 0 {code>11 ? vdd : 0}
Vt12 t12 0 {code>12 ? vdd : 0}
Vt13 t13 0 {code>13 ? vdd : 0}
Vt14 t14 0 {code>14 ? vdd : 0}
Vt15 t15 0 {code>15 ? vdd : 0}
Vt16 t16 0 {code>16 ? vdd : 0}
Vt17 t17 0 {code>17 ? vdd : 0}
Vt18 t18 0 {code>18 ? vdd : 0}
Vt19 t19 0 {code>19 ? vdd : 0}
Vt20 t20 0 {code>20 ? vdd : 0}
Vt21 t21 0 {code>21 ? vdd : 0}
Vt22 t22 0 {code>22 ? vdd : 0}
Vt23 t23 0 {code>23 ? vdd : 0}
Vt24 t24 0 {code>24 ? vdd : 0}
Vt25 t25 0 {code>25 ? vdd : 0}
Vt26 t26 0 {code>26 ? vdd : 0}
Vt27 t27 0 {code>27 ? vdd : 0}
Vt28 t28 0 {code>28 ? vdd : 0}
Vt29 t29 0 {code>29 ? vdd : 0}
Vt30 t30 0 {code>30 ? vdd : 0}
Vt31 t31 0 {code>31 ? vdd : 0}
Vt32 t32 0 {code>32 ? vdd : 0}
Vt33 t33 0 {code>33 ? vdd : 0}
Vt34 t34 0 {code>34 ? vdd : 0}
Vt35 t35 0 {code>35 ? vdd : 0}
Vt36 t36 0 {code>36 ? vdd : 0}
Vt37 t37 0 {code>37 ? vdd : 0}
Vt38 t38 0 {code>38 ? vdd : 0}
Vt39 t39 0 {code>39 ? vdd : 0}
Vt40 t40 0 {code>40 ? vdd : 0}
Vt41 t41 0 {code>41 ? vdd : 0}
Vt42 t42 0 {code>42 ? vdd : 0}
Vt43 t43 0 {code>43 ? vdd : 0}
Vt44 t44 0 {code>44 ? vdd : 0}
Vt45 t45 0 {code>45 ? vdd : 0}
Vt46 t46 0 {code>46 ? vdd : 0}
Vt47 t47 0 {code>47 ? vdd : 0}
Vt48 t48 0 {code>48 ? vdd : 0}
Vt49 t49 0 {code>49 ? vdd : 0}
Vt50 t50 0 {code>50 ? vdd : 0}
Vt51 t51 0 {code>51 ? vdd : 0}
Vt52 t52 0 {code>52 ? vdd : 0}
Vt53 t53 0 {code>53 ? vdd : 0}
Vt54 t54 0 {code>54 ? vdd : 0}
Vt55 t55 0 {code>55 ? vdd : 0}
Vt56 t56 0 {code>56 ? vdd : 0}
Vt57 t57 0 {code>57 ? vdd : 0}
Vt58 t58 0 {code>58 ? vdd : 0}
Vt59 t59 0 {code>59 ? vdd : 0}
Vt60 t60 0 {code>60 ? vdd : 0}
Vt61 t61 0 {code>61 ? vdd : 0}
Vt62 t62 0 {code>62 ? vdd : 0}
Vt63 t63 0 {code>63 ? vdd : 0}
Vt64 t64 0 {code>64 ? vdd : 0}
Vt65 t65 0 {code>65 ? vdd : 0}
Vt66 t66 0 {code>66 ? vdd : 0}
Vt67 t67 0 {code>67 ? vdd : 0}
Vt68 t68 0 {code>68 ? vdd : 0}
Vt69 t69 0 {code>69 ? vdd : 0}
Vt70 t70 0 {code>70 ? vdd : 0}
Vt71 t71 0 {code>71 ? vdd : 0}
Vt72 t72 0 {code>72 ? vdd : 0}
Vt73 t73 0 {code>73 ? vdd : 0}
Vt74 t74 0 {code>74 ? vdd : 0}
Vt75 t75 0 {code>75 ? vdd : 0}
Vt76 t76 0 {code>76 ? vdd : 0}
Vt77 t77 0 {code>77 ? vdd : 0}
Vt78 t78 0 {code>78 ? vdd : 0}
Vt79 t79 0 {code>79 ? vdd : 0}
Vt80 t80 0 {code>80 ? vdd : 0}
Vt81 t81 0 {code>81 ? vdd : 0}
Vt82 t82 0 {code>82 ? vdd : 0}
Vt83 t83 0 {code>83 ? vdd : 0}
Vt84 t84 0 {code>84 ? vdd : 0}
Vt85 t85 0 {code>85 ? vdd : 0}
Vt86 t86 0 {code>86 ? vdd : 0}
Vt87 t87 0 {code>87 ? vdd : 0}
Vt88 t88 0 {code>88 ? vdd : 0}
Vt89 t89 0 {code>89 ? vdd : 0}
Vt90 t90 0 {code>90 ? vdd : 0}
Vt91 t91 0 {code>91 ? vdd : 0}
Vt92 t92 0 {code>92 ? vdd : 0}
Vt93 t93 0 {code>93 ? vdd : 0}
Vt94 t94 0 {code>94 ? vdd : 0}
Vt95 t95 0 {code>95 ? vdd : 0}
Vt96 t96 0 {code>96 ? vdd : 0}
Vt97 t97 0 {code>97 ? vdd : 0}
Vt98 t98 0 {code>98 ? vdd : 0}
Vt99 t99 0 {code>99 ? vdd : 0}
Vt100 t100 0 {code>100 ? vdd : 0}
Vt101 t101 0 {code>101 ? vdd : 0}
Vt102 t102 0 {code>102 ? vdd : 0}
Vt103 t103 0 {code>103 ? vdd : 0}
Vt104 t104 0 {code>104 ? vdd : 0}
Vt105 t105 0 {code>105 ? vdd : 0}
Vt106 t106 0 {code>106 ? vdd : 0}
Vt107 t107 0 {code>107 ? vdd : 0}
Vt108 t108 0 {code>108 ? vdd : 0}
Vt109 t109 0 {code>109 ? vdd : 0}
Vt110 t110 0 {code>110 ? vdd : 0}
Vt111 t111 0 {code>111 ? vdd : 0}
Vt112 t112 0 {code>112 ? vdd : 0}
Vt113 t113 0 {code>113 ? vdd : 0}
Vt114 t114 0 {code>114 ? vdd : 0}
Vt115 t115 0 {code>115 ? vdd : 0}
Vt116 t116 0 {code>116 ? vdd : 0}
Vt117 t117 0 {code>117 ? vdd : 0}
Vt118 t118 0 {code>118 ? vdd : 0}
Vt119 t119 0 {code>119 ? vdd : 0}
Vt120 t120 0 {code>120 ? vdd : 0}
Vt121 t121 0 {code>121 ? vdd : 0}
Vt122 t122 0 {code>122 ? vdd : 0}
Vt123 t123 0 {code>123 ? vdd : 0}
Vt124 t124 0 {code>124 ? vdd : 0}
Vt125 t125 0 {code>125 ? vdd : 0}
Vt126 t126 0 {code>126 ? vdd : 0}

* start every stage at its settled level
.ic v(xline.stage1)=0 v(xline.stage1_b)={vdd} v(xline.stage2)=0 v(xline.stage2_b)={vdd} v(xline.stage3)=0 v(xline.stage3_b)={vdd}
.ic v(xline.stage4)=0 v(xline.stage4_b)={vdd} v(xline.stage5)=0 v(xline.stage5_b)={vdd} v(xline.stage6)=0 v(xline.stage6_b)={vdd}
.ic v(xline.stage7)=0 v(xline.stage7_b)={vdd} v(xline.stage8)=0 v(xline.stage8_b)={vdd} v(xline.stage9)=0 v(xline.stage9_b)={vdd}
.ic v(xline.stage10)=0 v(xline.stage10_b)={vdd} v(xline.stage11)=0 v(xline.stage11_b)={vdd} v(xline.stage12)=0 v(xline.stage12_b)={vdd}
.ic v(xline.stage13)=0 v(xline.stage13_b)={vdd} v(xline.stage14)=0 v(xline.stage14_b)={vdd} v(xline.stage15)=0 v(xline.stage15_b)={vdd}
.ic v(out)=0 v(outb)={vdd} v(line_in)=0 v(clk_split)={vdd} v(clk_next)=0 v(clk_end)={vdd}

.control
* Skip the operating point and start from the .ic levels. The first Newton
* step of an operating point can find a singular matrix at the unit loads,
* whose source and drain are tied, and skipping it saves about a second a run.
let codes = 128
let rise = vector(codes)
let fall = vector(codes)
let deskew_codes = vector(3)
let deskew_codes[1] = 64
let deskew_codes[2] = 127
let deskew_rise = vector(3)
let deskew_fall = vector(3)
let stop = 1.3e-9
let run = 0

* create the scalars before the first run
* A vector made after a run belongs to that run's plot and is gone once the
* next run starts, so everything kept across runs is made here.
let k = 0
let half = 0
let rise_ps = 0
let fall_ps = 0
let energy_fj = 0
let strobe_energy_fj = 0
let deskew_energy_fj = 0
let deskew_edge_worst = 0
let low = 0
let high = 0
let edges = vector(4)

* sweep the strobe line, then the deskew line at three codes
while run < codes + 3
  if run < codes
    let k = run
    alterparam deskew = 0
  else
    let k = deskew_codes[run - codes]
    alterparam deskew = 1
  end
  alterparam code = $&k
  reset
  tran 1p $&stop 0 2p uic
  let half = v(vdd)[0] / 2
  meas tran rise_now trig v(line_in) val=$&half td=20p rise=1 targ v(out) val=$&half td=20p rise=1
  meas tran fall_now trig v(line_in) val=$&half td=20p fall=1 targ v(out) val=$&half td=20p fall=1
  meas tran line_charge integ i(vline) from=20p to=$&stop
  let rise_ps = rise_now * 1e12
  let fall_ps = fall_now * 1e12
  let energy_fj = -v(vdd)[0] * line_charge * 1e15
  if run < codes
    let rise[k] = rise_ps
    let fall[k] = fall_ps
    echo "strobe code $&k: $&rise_ps ps rising, $&fall_ps ps falling"
    let strobe_energy_fj = energy_fj
  else
    let deskew_rise[run - codes] = rise_ps
    let deskew_fall[run - codes] = fall_ps
    echo "deskew code $&k: $&rise_ps ps rising, $&fall_ps ps falling"
    let deskew_energy_fj = energy_fj

    * measure the edges at the sampler inputs
    let low = v(vdd)[0] * 0.2
    let high = v(vdd)[0] * 0.8
    meas tran d_rise trig v(out) val=$&low td=20p rise=1 targ v(out) val=$&high td=20p rise=1
    meas tran d_fall trig v(out) val=$&high td=20p fall=1 targ v(out) val=$&low td=20p fall=1
    meas tran db_rise trig v(outb) val=$&low td=20p rise=1 targ v(outb) val=$&high td=20p rise=1
    meas tran db_fall trig v(outb) val=$&high td=20p fall=1 targ v(outb) val=$&low td=20p fall=1
    let edges[0] = d_rise * 1e12
    let edges[1] = d_fall * 1e12
    let edges[2] = db_rise * 1e12
    let edges[3] = db_fall * 1e12
    if vecmax(edges) > deskew_edge_worst
      let deskew_edge_worst = vecmax(edges)
    end
  end

  * end the next run shortly after its falling edge leaves the line
  let stop = 175e-12 + fall_now + 40e-12
  if run >= codes - 1
    let stop = 1.3e-9
  end
  let run = run + 1
end

* take the steps, the worst of both edges
let rise_step = rise[1,127] - rise[0,126]
let fall_step = fall[1,127] - fall[0,126]
let step_max_ps = vecmax(rise_step)
if vecmax(fall_step) > step_max_ps
  let step_max_ps = vecmax(fall_step)
end
let step_min_ps = vecmin(rise_step)
if vecmin(fall_step) < step_min_ps
  let step_min_ps = vecmin(fall_step)
end
let step_mean_rise_ps = (rise[127] - rise[0]) / 127
let step_mean_fall_ps = (fall[127] - fall[0]) / 127

* find the monotonic range, code 0 up to the first falling step, worst edge
let spans = vector(2)
let index = 0
foreach name rise fall
  let table = $name
  let last = 0
  while last < 127
    if table[last+1] < table[last]
      break
    end
    let last = last + 1
  end
  let spans[index] = table[last] - table[0]
  let index = index + 1
end
let range_ps = vecmin(spans)

* take the deskew range, worst edge
let deskew_range_ps = deskew_rise[2] - deskew_rise[0]
if deskew_fall[2] - deskew_fall[0] < deskew_range_ps
  let deskew_range_ps = deskew_fall[2] - deskew_fall[0]
end

* collect the insertion delays
let delay0_rise_ps = rise[0]
let delay0_fall_ps = fall[0]
let delay64_rise_ps = rise[64]
let delay64_fall_ps = fall[64]
let delay127_rise_ps = rise[127]
let delay127_fall_ps = fall[127]
let deskew_delay0_rise_ps = deskew_rise[0]
let deskew_delay0_fall_ps = deskew_fall[0]
let deskew_delay64_rise_ps = deskew_rise[1]
let deskew_delay64_fall_ps = deskew_fall[1]

* scale the energy at code 127 to power, a strobe cycle each 250 ps and PRBS data one each 500 ps
let strobe_line_power_uw = strobe_energy_fj * 4e9 * 1e-9
let deskew_line_power_uw = deskew_energy_fj * 2e9 * 1e-9
let deskew_edge_max_ps = deskew_edge_worst

* print the figures
print step_max_ps step_min_ps range_ps step_mean_rise_ps step_mean_fall_ps
print delay0_rise_ps delay0_fall_ps delay64_rise_ps delay64_fall_ps delay127_rise_ps delay127_fall_ps
print deskew_range_ps deskew_delay0_rise_ps deskew_delay0_fall_ps deskew_delay64_rise_ps deskew_delay64_fall_ps
print deskew_edge_max_ps strobe_line_power_uw deskew_line_power_uw
.endc

.end
