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

* drive the code bits like the logic
* Each bit line comes from an inverter of the size of an INVx1 logic cell
* (3 fins of rvt N and P) through 20 um of wire. The wire is lumped at the
* far end with no resistance, so the inverter's output resistance alone sets
* the dip when a stage node kicks the line. The inverter input stands for the
* register output and carries the complement of the bit.
.subckt bit_driver in out vdd
Ndriver_n out in 0 0 nmos_rvt l=20n nfin=3
Ndriver_p out in vdd vdd pmos_rvt l=20n nfin=3
Cwire_bit out 0 {4f*wirescale*cscale}
.ends bit_driver

Vt0 t0_set 0 {code>0 ? 0 : vdd}
Xt0 t0_set t0 vdd bit_driver
Vt1 t1_set 0 {code>1 ? 0 : vdd}
Xt1 t1_set t1 vdd bit_driver
Vt2 t2_set 0 {code>2 ? 0 : vdd}
Xt2 t2_set t2 vdd bit_driver
Vt3 t3_set 0 {code>3 ? 0 : vdd}
Xt3 t3_set t3 vdd bit_driver
Vt4 t4_set 0 {code>4 ? 0 : vdd}
Xt4 t4_set t4 vdd bit_driver
Vt5 t5_set 0 {code>5 ? 0 : vdd}
Xt5 t5_set t5 vdd bit_driver
Vt6 t6_set 0 {code>6 ? 0 : vdd}
Xt6 t6_set t6 vdd bit_driver
Vt7 t7_set 0 {code>7 ? 0 : vdd}
Xt7 t7_set t7 vdd bit_driver
Vt8 t8_set 0 {code>8 ? 0 : vdd}
Xt8 t8_set t8 vdd bit_driver
Vt9 t9_set 0 {code>9 ? 0 : vdd}
Xt9 t9_set t9 vdd bit_driver
Vt10 t10_set 0 {code>10 ? 0 : vdd}
Xt10 t10_set t10 vdd bit_driver
Vt11 t11_set 0 {code>11 ? 0 : vdd}
Xt11 t11_set t11 vdd bit_driver
Vt12 t12_set 0 {code>12 ? 0 : vdd}
Xt12 t12_set t12 vdd bit_driver
Vt13 t13_set 0 {code>13 ? 0 : vdd}
Xt13 t13_set t13 vdd bit_driver
Vt14 t14_set 0 {code>14 ? 0 : vdd}
Xt14 t14_set t14 vdd bit_driver
Vt15 t15_set 0 {code>15 ? 0 : vdd}
Xt15 t15_set t15 vdd bit_driver
Vt16 t16_set 0 {code>16 ? 0 : vdd}
Xt16 t16_set t16 vdd bit_driver
Vt17 t17_set 0 {code>17 ? 0 : vdd}
Xt17 t17_set t17 vdd bit_driver
Vt18 t18_set 0 {code>18 ? 0 : vdd}
Xt18 t18_set t18 vdd bit_driver
Vt19 t19_set 0 {code>19 ? 0 : vdd}
Xt19 t19_set t19 vdd bit_driver
Vt20 t20_set 0 {code>20 ? 0 : vdd}
Xt20 t20_set t20 vdd bit_driver
Vt21 t21_set 0 {code>21 ? 0 : vdd}
Xt21 t21_set t21 vdd bit_driver
Vt22 t22_set 0 {code>22 ? 0 : vdd}
Xt22 t22_set t22 vdd bit_driver
Vt23 t23_set 0 {code>23 ? 0 : vdd}
Xt23 t23_set t23 vdd bit_driver
Vt24 t24_set 0 {code>24 ? 0 : vdd}
Xt24 t24_set t24 vdd bit_driver
Vt25 t25_set 0 {code>25 ? 0 : vdd}
Xt25 t25_set t25 vdd bit_driver
Vt26 t26_set 0 {code>26 ? 0 : vdd}
Xt26 t26_set t26 vdd bit_driver
Vt27 t27_set 0 {code>27 ? 0 : vdd}
Xt27 t27_set t27 vdd bit_driver
Vt28 t28_set 0 {code>28 ? 0 : vdd}
Xt28 t28_set t28 vdd bit_driver
Vt29 t29_set 0 {code>29 ? 0 : vdd}
Xt29 t29_set t29 vdd bit_driver
Vt30 t30_set 0 {code>30 ? 0 : vdd}
Xt30 t30_set t30 vdd bit_driver
Vt31 t31_set 0 {code>31 ? 0 : vdd}
Xt31 t31_set t31 vdd bit_driver
Vt32 t32_set 0 {code>32 ? 0 : vdd}
Xt32 t32_set t32 vdd bit_driver
Vt33 t33_set 0 {code>33 ? 0 : vdd}
Xt33 t33_set t33 vdd bit_driver
Vt34 t34_set 0 {code>34 ? 0 : vdd}
Xt34 t34_set t34 vdd bit_driver
Vt35 t35_set 0 {code>35 ? 0 : vdd}
Xt35 t35_set t35 vdd bit_driver
Vt36 t36_set 0 {code>36 ? 0 : vdd}
Xt36 t36_set t36 vdd bit_driver
Vt37 t37_set 0 {code>37 ? 0 : vdd}
Xt37 t37_set t37 vdd bit_driver
Vt38 t38_set 0 {code>38 ? 0 : vdd}
Xt38 t38_set t38 vdd bit_driver
Vt39 t39_set 0 {code>39 ? 0 : vdd}
Xt39 t39_set t39 vdd bit_driver
Vt40 t40_set 0 {code>40 ? 0 : vdd}
Xt40 t40_set t40 vdd bit_driver
Vt41 t41_set 0 {code>41 ? 0 : vdd}
Xt41 t41_set t41 vdd bit_driver
Vt42 t42_set 0 {code>42 ? 0 : vdd}
Xt42 t42_set t42 vdd bit_driver
Vt43 t43_set 0 {code>43 ? 0 : vdd}
Xt43 t43_set t43 vdd bit_driver
Vt44 t44_set 0 {code>44 ? 0 : vdd}
Xt44 t44_set t44 vdd bit_driver
Vt45 t45_set 0 {code>45 ? 0 : vdd}
Xt45 t45_set t45 vdd bit_driver
Vt46 t46_set 0 {code>46 ? 0 : vdd}
Xt46 t46_set t46 vdd bit_driver
Vt47 t47_set 0 {code>47 ? 0 : vdd}
Xt47 t47_set t47 vdd bit_driver
Vt48 t48_set 0 {code>48 ? 0 : vdd}
Xt48 t48_set t48 vdd bit_driver
Vt49 t49_set 0 {code>49 ? 0 : vdd}
Xt49 t49_set t49 vdd bit_driver
Vt50 t50_set 0 {code>50 ? 0 : vdd}
Xt50 t50_set t50 vdd bit_driver
Vt51 t51_set 0 {code>51 ? 0 : vdd}
Xt51 t51_set t51 vdd bit_driver
Vt52 t52_set 0 {code>52 ? 0 : vdd}
Xt52 t52_set t52 vdd bit_driver
Vt53 t53_set 0 {code>53 ? 0 : vdd}
Xt53 t53_set t53 vdd bit_driver
Vt54 t54_set 0 {code>54 ? 0 : vdd}
Xt54 t54_set t54 vdd bit_driver
Vt55 t55_set 0 {code>55 ? 0 : vdd}
Xt55 t55_set t55 vdd bit_driver
Vt56 t56_set 0 {code>56 ? 0 : vdd}
Xt56 t56_set t56 vdd bit_driver
Vt57 t57_set 0 {code>57 ? 0 : vdd}
Xt57 t57_set t57 vdd bit_driver
Vt58 t58_set 0 {code>58 ? 0 : vdd}
Xt58 t58_set t58 vdd bit_driver
Vt59 t59_set 0 {code>59 ? 0 : vdd}
Xt59 t59_set t59 vdd bit_driver
Vt60 t60_set 0 {code>60 ? 0 : vdd}
Xt60 t60_set t60 vdd bit_driver
Vt61 t61_set 0 {code>61 ? 0 : vdd}
Xt61 t61_set t61 vdd bit_driver
Vt62 t62_set 0 {code>62 ? 0 : vdd}
Xt62 t62_set t62 vdd bit_driver
Vt63 t63_set 0 {code>63 ? 0 : vdd}
Xt63 t63_set t63 vdd bit_driver
Vt64 t64_set 0 {code>64 ? 0 : vdd}
Xt64 t64_set t64 vdd bit_driver
Vt65 t65_set 0 {code>65 ? 0 : vdd}
Xt65 t65_set t65 vdd bit_driver
Vt66 t66_set 0 {code>66 ? 0 : vdd}
Xt66 t66_set t66 vdd bit_driver
Vt67 t67_set 0 {code>67 ? 0 : vdd}
Xt67 t67_set t67 vdd bit_driver
Vt68 t68_set 0 {code>68 ? 0 : vdd}
Xt68 t68_set t68 vdd bit_driver
Vt69 t69_set 0 {code>69 ? 0 : vdd}
Xt69 t69_set t69 vdd bit_driver
Vt70 t70_set 0 {code>70 ? 0 : vdd}
Xt70 t70_set t70 vdd bit_driver
Vt71 t71_set 0 {code>71 ? 0 : vdd}
Xt71 t71_set t71 vdd bit_driver
Vt72 t72_set 0 {code>72 ? 0 : vdd}
Xt72 t72_set t72 vdd bit_driver
Vt73 t73_set 0 {code>73 ? 0 : vdd}
Xt73 t73_set t73 vdd bit_driver
Vt74 t74_set 0 {code>74 ? 0 : vdd}
Xt74 t74_set t74 vdd bit_driver
Vt75 t75_set 0 {code>75 ? 0 : vdd}
Xt75 t75_set t75 vdd bit_driver
Vt76 t76_set 0 {code>76 ? 0 : vdd}
Xt76 t76_set t76 vdd bit_driver
Vt77 t77_set 0 {code>77 ? 0 : vdd}
Xt77 t77_set t77 vdd bit_driver
Vt78 t78_set 0 {code>78 ? 0 : vdd}
Xt78 t78_set t78 vdd bit_driver
Vt79 t79_set 0 {code>79 ? 0 : vdd}
Xt79 t79_set t79 vdd bit_driver
Vt80 t80_set 0 {code>80 ? 0 : vdd}
Xt80 t80_set t80 vdd bit_driver
Vt81 t81_set 0 {code>81 ? 0 : vdd}
Xt81 t81_set t81 vdd bit_driver
Vt82 t82_set 0 {code>82 ? 0 : vdd}
Xt82 t82_set t82 vdd bit_driver
Vt83 t83_set 0 {code>83 ? 0 : vdd}
Xt83 t83_set t83 vdd bit_driver
Vt84 t84_set 0 {code>84 ? 0 : vdd}
Xt84 t84_set t84 vdd bit_driver
Vt85 t85_set 0 {code>85 ? 0 : vdd}
Xt85 t85_set t85 vdd bit_driver
Vt86 t86_set 0 {code>86 ? 0 : vdd}
Xt86 t86_set t86 vdd bit_driver
Vt87 t87_set 0 {code>87 ? 0 : vdd}
Xt87 t87_set t87 vdd bit_driver
Vt88 t88_set 0 {code>88 ? 0 : vdd}
Xt88 t88_set t88 vdd bit_driver
Vt89 t89_set 0 {code>89 ? 0 : vdd}
Xt89 t89_set t89 vdd bit_driver
Vt90 t90_set 0 {code>90 ? 0 : vdd}
Xt90 t90_set t90 vdd bit_driver
Vt91 t91_set 0 {code>91 ? 0 : vdd}
Xt91 t91_set t91 vdd bit_driver
Vt92 t92_set 0 {code>92 ? 0 : vdd}
Xt92 t92_set t92 vdd bit_driver
Vt93 t93_set 0 {code>93 ? 0 : vdd}
Xt93 t93_set t93 vdd bit_driver
Vt94 t94_set 0 {code>94 ? 0 : vdd}
Xt94 t94_set t94 vdd bit_driver
Vt95 t95_set 0 {code>95 ? 0 : vdd}
Xt95 t95_set t95 vdd bit_driver
Vt96 t96_set 0 {code>96 ? 0 : vdd}
Xt96 t96_set t96 vdd bit_driver
Vt97 t97_set 0 {code>97 ? 0 : vdd}
Xt97 t97_set t97 vdd bit_driver
Vt98 t98_set 0 {code>98 ? 0 : vdd}
Xt98 t98_set t98 vdd bit_driver
Vt99 t99_set 0 {code>99 ? 0 : vdd}
Xt99 t99_set t99 vdd bit_driver
Vt100 t100_set 0 {code>100 ? 0 : vdd}
Xt100 t100_set t100 vdd bit_driver
Vt101 t101_set 0 {code>101 ? 0 : vdd}
Xt101 t101_set t101 vdd bit_driver
Vt102 t102_set 0 {code>102 ? 0 : vdd}
Xt102 t102_set t102 vdd bit_driver
Vt103 t103_set 0 {code>103 ? 0 : vdd}
Xt103 t103_set t103 vdd bit_driver
Vt104 t104_set 0 {code>104 ? 0 : vdd}
Xt104 t104_set t104 vdd bit_driver
Vt105 t105_set 0 {code>105 ? 0 : vdd}
Xt105 t105_set t105 vdd bit_driver
Vt106 t106_set 0 {code>106 ? 0 : vdd}
Xt106 t106_set t106 vdd bit_driver
Vt107 t107_set 0 {code>107 ? 0 : vdd}
Xt107 t107_set t107 vdd bit_driver
Vt108 t108_set 0 {code>108 ? 0 : vdd}
Xt108 t108_set t108 vdd bit_driver
Vt109 t109_set 0 {code>109 ? 0 : vdd}
Xt109 t109_set t109 vdd bit_driver
Vt110 t110_set 0 {code>110 ? 0 : vdd}
Xt110 t110_set t110 vdd bit_driver
Vt111 t111_set 0 {code>111 ? 0 : vdd}
Xt111 t111_set t111 vdd bit_driver
Vt112 t112_set 0 {code>112 ? 0 : vdd}
Xt112 t112_set t112 vdd bit_driver
Vt113 t113_set 0 {code>113 ? 0 : vdd}
Xt113 t113_set t113 vdd bit_driver
Vt114 t114_set 0 {code>114 ? 0 : vdd}
Xt114 t114_set t114 vdd bit_driver
Vt115 t115_set 0 {code>115 ? 0 : vdd}
Xt115 t115_set t115 vdd bit_driver
Vt116 t116_set 0 {code>116 ? 0 : vdd}
Xt116 t116_set t116 vdd bit_driver
Vt117 t117_set 0 {code>117 ? 0 : vdd}
Xt117 t117_set t117 vdd bit_driver
Vt118 t118_set 0 {code>118 ? 0 : vdd}
Xt118 t118_set t118 vdd bit_driver
Vt119 t119_set 0 {code>119 ? 0 : vdd}
Xt119 t119_set t119 vdd bit_driver
Vt120 t120_set 0 {code>120 ? 0 : vdd}
Xt120 t120_set t120 vdd bit_driver
Vt121 t121_set 0 {code>121 ? 0 : vdd}
Xt121 t121_set t121 vdd bit_driver
Vt122 t122_set 0 {code>122 ? 0 : vdd}
Xt122 t122_set t122 vdd bit_driver
Vt123 t123_set 0 {code>123 ? 0 : vdd}
Xt123 t123_set t123 vdd bit_driver
Vt124 t124_set 0 {code>124 ? 0 : vdd}
Xt124 t124_set t124 vdd bit_driver
Vt125 t125_set 0 {code>125 ? 0 : vdd}
Xt125 t125_set t125 vdd bit_driver
Vt126 t126_set 0 {code>126 ? 0 : vdd}
Xt126 t126_set t126 vdd bit_driver

* start every stage at its settled level
.ic v(xline.stage1)=0 v(xline.stage1_b)={vdd} v(xline.stage2)=0 v(xline.stage2_b)={vdd} v(xline.stage3)=0 v(xline.stage3_b)={vdd}
.ic v(xline.stage4)=0 v(xline.stage4_b)={vdd} v(xline.stage5)=0 v(xline.stage5_b)={vdd} v(xline.stage6)=0 v(xline.stage6_b)={vdd}
.ic v(xline.stage7)=0 v(xline.stage7_b)={vdd} v(xline.stage8)=0 v(xline.stage8_b)={vdd} v(xline.stage9)=0 v(xline.stage9_b)={vdd}
.ic v(xline.stage10)=0 v(xline.stage10_b)={vdd} v(xline.stage11)=0 v(xline.stage11_b)={vdd} v(xline.stage12)=0 v(xline.stage12_b)={vdd}
.ic v(xline.stage13)=0 v(xline.stage13_b)={vdd} v(xline.stage14)=0 v(xline.stage14_b)={vdd} v(xline.stage15)=0 v(xline.stage15_b)={vdd}
.ic v(out)=0 v(outb)={vdd} v(line_in)=0 v(clk_split)={vdd} v(clk_next)=0 v(clk_end)={vdd}

* start the bit lines at their levels
.ic v(t0)={code>0 ? vdd : 0} v(t1)={code>1 ? vdd : 0} v(t2)={code>2 ? vdd : 0} v(t3)={code>3 ? vdd : 0} v(t4)={code>4 ? vdd : 0} v(t5)={code>5 ? vdd : 0}
.ic v(t6)={code>6 ? vdd : 0} v(t7)={code>7 ? vdd : 0} v(t8)={code>8 ? vdd : 0} v(t9)={code>9 ? vdd : 0} v(t10)={code>10 ? vdd : 0} v(t11)={code>11 ? vdd : 0}
.ic v(t12)={code>12 ? vdd : 0} v(t13)={code>13 ? vdd : 0} v(t14)={code>14 ? vdd : 0} v(t15)={code>15 ? vdd : 0} v(t16)={code>16 ? vdd : 0} v(t17)={code>17 ? vdd : 0}
.ic v(t18)={code>18 ? vdd : 0} v(t19)={code>19 ? vdd : 0} v(t20)={code>20 ? vdd : 0} v(t21)={code>21 ? vdd : 0} v(t22)={code>22 ? vdd : 0} v(t23)={code>23 ? vdd : 0}
.ic v(t24)={code>24 ? vdd : 0} v(t25)={code>25 ? vdd : 0} v(t26)={code>26 ? vdd : 0} v(t27)={code>27 ? vdd : 0} v(t28)={code>28 ? vdd : 0} v(t29)={code>29 ? vdd : 0}
.ic v(t30)={code>30 ? vdd : 0} v(t31)={code>31 ? vdd : 0} v(t32)={code>32 ? vdd : 0} v(t33)={code>33 ? vdd : 0} v(t34)={code>34 ? vdd : 0} v(t35)={code>35 ? vdd : 0}
.ic v(t36)={code>36 ? vdd : 0} v(t37)={code>37 ? vdd : 0} v(t38)={code>38 ? vdd : 0} v(t39)={code>39 ? vdd : 0} v(t40)={code>40 ? vdd : 0} v(t41)={code>41 ? vdd : 0}
.ic v(t42)={code>42 ? vdd : 0} v(t43)={code>43 ? vdd : 0} v(t44)={code>44 ? vdd : 0} v(t45)={code>45 ? vdd : 0} v(t46)={code>46 ? vdd : 0} v(t47)={code>47 ? vdd : 0}
.ic v(t48)={code>48 ? vdd : 0} v(t49)={code>49 ? vdd : 0} v(t50)={code>50 ? vdd : 0} v(t51)={code>51 ? vdd : 0} v(t52)={code>52 ? vdd : 0} v(t53)={code>53 ? vdd : 0}
.ic v(t54)={code>54 ? vdd : 0} v(t55)={code>55 ? vdd : 0} v(t56)={code>56 ? vdd : 0} v(t57)={code>57 ? vdd : 0} v(t58)={code>58 ? vdd : 0} v(t59)={code>59 ? vdd : 0}
.ic v(t60)={code>60 ? vdd : 0} v(t61)={code>61 ? vdd : 0} v(t62)={code>62 ? vdd : 0} v(t63)={code>63 ? vdd : 0} v(t64)={code>64 ? vdd : 0} v(t65)={code>65 ? vdd : 0}
.ic v(t66)={code>66 ? vdd : 0} v(t67)={code>67 ? vdd : 0} v(t68)={code>68 ? vdd : 0} v(t69)={code>69 ? vdd : 0} v(t70)={code>70 ? vdd : 0} v(t71)={code>71 ? vdd : 0}
.ic v(t72)={code>72 ? vdd : 0} v(t73)={code>73 ? vdd : 0} v(t74)={code>74 ? vdd : 0} v(t75)={code>75 ? vdd : 0} v(t76)={code>76 ? vdd : 0} v(t77)={code>77 ? vdd : 0}
.ic v(t78)={code>78 ? vdd : 0} v(t79)={code>79 ? vdd : 0} v(t80)={code>80 ? vdd : 0} v(t81)={code>81 ? vdd : 0} v(t82)={code>82 ? vdd : 0} v(t83)={code>83 ? vdd : 0}
.ic v(t84)={code>84 ? vdd : 0} v(t85)={code>85 ? vdd : 0} v(t86)={code>86 ? vdd : 0} v(t87)={code>87 ? vdd : 0} v(t88)={code>88 ? vdd : 0} v(t89)={code>89 ? vdd : 0}
.ic v(t90)={code>90 ? vdd : 0} v(t91)={code>91 ? vdd : 0} v(t92)={code>92 ? vdd : 0} v(t93)={code>93 ? vdd : 0} v(t94)={code>94 ? vdd : 0} v(t95)={code>95 ? vdd : 0}
.ic v(t96)={code>96 ? vdd : 0} v(t97)={code>97 ? vdd : 0} v(t98)={code>98 ? vdd : 0} v(t99)={code>99 ? vdd : 0} v(t100)={code>100 ? vdd : 0} v(t101)={code>101 ? vdd : 0}
.ic v(t102)={code>102 ? vdd : 0} v(t103)={code>103 ? vdd : 0} v(t104)={code>104 ? vdd : 0} v(t105)={code>105 ? vdd : 0} v(t106)={code>106 ? vdd : 0} v(t107)={code>107 ? vdd : 0}
.ic v(t108)={code>108 ? vdd : 0} v(t109)={code>109 ? vdd : 0} v(t110)={code>110 ? vdd : 0} v(t111)={code>111 ? vdd : 0} v(t112)={code>112 ? vdd : 0} v(t113)={code>113 ? vdd : 0}
.ic v(t114)={code>114 ? vdd : 0} v(t115)={code>115 ? vdd : 0} v(t116)={code>116 ? vdd : 0} v(t117)={code>117 ? vdd : 0} v(t118)={code>118 ? vdd : 0} v(t119)={code>119 ? vdd : 0}
.ic v(t120)={code>120 ? vdd : 0} v(t121)={code>121 ? vdd : 0} v(t122)={code>122 ? vdd : 0} v(t123)={code>123 ? vdd : 0} v(t124)={code>124 ? vdd : 0} v(t125)={code>125 ? vdd : 0}
.ic v(t126)={code>126 ? vdd : 0}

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
