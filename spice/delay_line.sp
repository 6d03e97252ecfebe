* Delay line of sixteen cells

* Keep vdd and vss ahead of the code. On an instance line of more than about
* 95 nodes ngspice no longer connects a node that shares its name with a
* parameter, and every corner header defines vdd.
.subckt delay_line in out outb vdd vss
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
+ t120 t121 t122 t123 t124 t125 t126

* chain the cells, eight consecutive bits each
* Filling one cell before the next leaves at most one more load on outb than on
* out, so the strobe duty moves by less than a step at any code.
Xcell0 in stage1 stage1_b t0 t1 t2 t3 t4 t5 t6 t7 vdd vss dl_cell
Xcell1 stage1 stage2 stage2_b t8 t9 t10 t11 t12 t13 t14 t15 vdd vss dl_cell
Xcell2 stage2 stage3 stage3_b t16 t17 t18 t19 t20 t21 t22 t23 vdd vss dl_cell
Xcell3 stage3 stage4 stage4_b t24 t25 t26 t27 t28 t29 t30 t31 vdd vss dl_cell
Xcell4 stage4 stage5 stage5_b t32 t33 t34 t35 t36 t37 t38 t39 vdd vss dl_cell
Xcell5 stage5 stage6 stage6_b t40 t41 t42 t43 t44 t45 t46 t47 vdd vss dl_cell
Xcell6 stage6 stage7 stage7_b t48 t49 t50 t51 t52 t53 t54 t55 vdd vss dl_cell
Xcell7 stage7 stage8 stage8_b t56 t57 t58 t59 t60 t61 t62 t63 vdd vss dl_cell
Xcell8 stage8 stage9 stage9_b t64 t65 t66 t67 t68 t69 t70 t71 vdd vss dl_cell
Xcell9 stage9 stage10 stage10_b t72 t73 t74 t75 t76 t77 t78 t79 vdd vss dl_cell
Xcell10 stage10 stage11 stage11_b t80 t81 t82 t83 t84 t85 t86 t87 vdd vss dl_cell
Xcell11 stage11 stage12 stage12_b t88 t89 t90 t91 t92 t93 t94 t95 vdd vss dl_cell
Xcell12 stage12 stage13 stage13_b t96 t97 t98 t99 t100 t101 t102 t103 vdd vss dl_cell
Xcell13 stage13 stage14 stage14_b t104 t105 t106 t107 t108 t109 t110 t111 vdd vss dl_cell
Xcell14 stage14 stage15 stage15_b t112 t113 t114 t115 t116 t117 t118 t119 vdd vss dl_cell

* hold the 128th load off
* Its source and drain sit at vss, the state of every unselected load, so the
* last out node carries the same four loads as every other stage node.
Xcell15 stage15 out outb t120 t121 t122 t123 t124 t125 t126 vss vdd vss dl_cell

.ends delay_line
