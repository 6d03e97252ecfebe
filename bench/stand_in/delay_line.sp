* Delay line stand-in wiring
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
X0 in n1 nb0 t0 t1 t2 t3 t4 t5 t6 t7 vdd vss dl_cell
X1 n1 n2 nb1 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss dl_cell
X2 n2 n3 nb2 t16 t17 t18 t19 t20 t21 t22 t23 vdd vss dl_cell
X3 n3 n4 nb3 t24 t25 t26 t27 t28 t29 t30 t31 vdd vss dl_cell
X4 n4 n5 nb4 t32 t33 t34 t35 t36 t37 t38 t39 vdd vss dl_cell
X5 n5 n6 nb5 t40 t41 t42 t43 t44 t45 t46 t47 vdd vss dl_cell
X6 n6 n7 nb6 t48 t49 t50 t51 t52 t53 t54 t55 vdd vss dl_cell
X7 n7 n8 nb7 t56 t57 t58 t59 t60 t61 t62 t63 vdd vss dl_cell
X8 n8 n9 nb8 t64 t65 t66 t67 t68 t69 t70 t71 vdd vss dl_cell
X9 n9 n10 nb9 t72 t73 t74 t75 t76 t77 t78 t79 vdd vss dl_cell
X10 n10 n11 nb10 t80 t81 t82 t83 t84 t85 t86 t87 vdd vss dl_cell
X11 n11 n12 nb11 t88 t89 t90 t91 t92 t93 t94 t95 vdd vss dl_cell
X12 n12 n13 nb12 t96 t97 t98 t99 t100 t101 t102 t103 vdd vss dl_cell
X13 n13 n14 nb13 t104 t105 t106 t107 t108 t109 t110 t111 vdd vss dl_cell
X14 n14 n15 nb14 t112 t113 t114 t115 t116 t117 t118 t119 vdd vss dl_cell
X15 n15 out outb t120 t121 t122 t123 t124 t125 t126 vss vdd vss dl_cell
.ends
