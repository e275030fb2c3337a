* Resistor-string DAC, 128 taps
* Written by circuit/dac.tcl; edit the script and run it again, not this file.

* tap trees, one binary level of transmission gates per bit, least significant bit at the string
* The gates widen toward the output, where there are fewer of them, so the path from any tap
* stays near 3.5 kOhm at mid-rail. The pmos is twice the nmos, because the hv pmos is the weaker.
.subckt dac_tree2 t0 t1 out s0 sb0 vdd vss
* leaf pair, 64 a tree on the string
xn0 t0 sb0 out vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp0 t0 s0 out vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn1 t1 s0 out vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp1 t1 sb0 out vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends dac_tree2

.subckt dac_tree4 t0 t1 t2 t3 out s1 sb1 s0 sb0 vdd vss
* halves, then this level's pair
xlow t0 t1 low s0 sb0 vdd vss dac_tree2
xhigh t2 t3 high s0 sb0 vdd vss dac_tree2
xn0 low sb1 out vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp0 low s1 out vdd sg13_hv_pmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xn1 high s1 out vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp1 high sb1 out vdd sg13_hv_pmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
.ends dac_tree4

.subckt dac_tree8 t0 t1 t2 t3 t4 t5 t6 t7 out s2 sb2 s1 sb1 s0 sb0 vdd vss
* halves, then this level's pair
xlow t0 t1 t2 t3 low s1 sb1 s0 sb0 vdd vss dac_tree4
xhigh t4 t5 t6 t7 high s1 sb1 s0 sb0 vdd vss dac_tree4
xn0 low sb2 out vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp0 low s2 out vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xn1 high s2 out vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp1 high sb2 out vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends dac_tree8

.subckt dac_tree16 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 out s3 sb3 s2 sb2 s1 sb1
+ s0 sb0 vdd vss
* halves, then this level's pair
xlow t0 t1 t2 t3 t4 t5 t6 t7 low s2 sb2 s1 sb1 s0 sb0 vdd vss dac_tree8
xhigh t8 t9 t10 t11 t12 t13 t14 t15 high s2 sb2 s1 sb1 s0 sb0 vdd vss dac_tree8
xn0 low sb3 out vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xp0 low s3 out vdd sg13_hv_pmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xn1 high s3 out vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xp1 high sb3 out vdd sg13_hv_pmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
.ends dac_tree16

.subckt dac_tree32 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 out s4 sb4 s3 sb3 s2 sb2 s1 sb1 s0 sb0 vdd vss
* halves, then this level's pair
xlow t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 low s3 sb3 s2 sb2 s1 sb1 s0 sb0 vdd vss
+ dac_tree16
xhigh t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 high s3 sb3 s2 sb2 s1 sb1 s0
+ sb0 vdd vss dac_tree16
xn0 low sb4 out vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp0 low s4 out vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xn1 high s4 out vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp1 high sb4 out vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
.ends dac_tree32

.subckt dac_tree64 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45
+ t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 out s5 sb5 s4 sb4 s3 sb3
+ s2 sb2 s1 sb1 s0 sb0 vdd vss
* halves, then this level's pair
xlow t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25
+ t26 t27 t28 t29 t30 t31 low s4 sb4 s3 sb3 s2 sb2 s1 sb1 s0 sb0 vdd vss dac_tree32
xhigh t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54
+ t55 t56 t57 t58 t59 t60 t61 t62 t63 high s4 sb4 s3 sb3 s2 sb2 s1 sb1 s0 sb0 vdd vss dac_tree32
xn0 low sb5 out vss sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xp0 low s5 out vdd sg13_hv_pmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xn1 high s5 out vss sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xp1 high sb5 out vdd sg13_hv_pmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
.ends dac_tree64

.subckt dac_tree128 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45
+ t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69
+ t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93
+ t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113
+ t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127 out s6 sb6 s5 sb5 s4 sb4 s3
+ sb3 s2 sb2 s1 sb1 s0 sb0 vdd vss
* halves, then the output pair
xlow t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25
+ t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49
+ t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 low s5 sb5 s4 sb4 s3 sb3 s2 sb2 s1 sb1 s0
+ sb0 vdd vss dac_tree64
xhigh t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86
+ t87 t88 t89 t90 t91 t92 t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108
+ t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127
+ high s5 sb5 s4 sb4 s3 sb3 s2 sb2 s1 sb1 s0 sb0 vdd vss dac_tree64
xn0 low sb6 out vss sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xp0 low s6 out vdd sg13_hv_pmos w=32u l=0.45u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xn1 high s6 out vss sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xp1 high sb6 out vdd sg13_hv_pmos w=32u l=0.45u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
.ends dac_tree128

.subckt dac trial vctrl t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0 a6 a5 a4 a3 a2 a1 a0 ab6
+ ab5 ab4 ab3 ab2 ab1 ab0 fast fastb self_tune apply vdd vss

* slow string, 376 kOhm, 9.2 uA at 3.465 V
* The end resistors put the taps at 0.0985 and 0.862 of vdd, so they stay inside 0.3 to 3.0 V
* from 3.135 to 3.465 V. The steps follow the varactors' slope: 14.5 mV (at 3.3 V) from 0.89
* to 1.91 V, where the centre moves up to about 780 Hz/mV, and coarser toward the ends.
xrbot tap0 vss vss rppd w=1u l=143.7u
* 8 steps of 42 mV
xr1 tap1 tap0 vss rppd w=1u l=18.41u
xr2 tap2 tap1 vss rppd w=1u l=18.41u
xr3 tap3 tap2 vss rppd w=1u l=18.41u
xr4 tap4 tap3 vss rppd w=1u l=18.41u
xr5 tap5 tap4 vss rppd w=1u l=18.41u
xr6 tap6 tap5 vss rppd w=1u l=18.41u
xr7 tap7 tap6 vss rppd w=1u l=18.41u
xr8 tap8 tap7 vss rppd w=1u l=18.41u
* 10 steps of 23 mV
xr9 tap9 tap8 vss rppd w=1u l=9.848u
xr10 tap10 tap9 vss rppd w=1u l=9.848u
xr11 tap11 tap10 vss rppd w=1u l=9.848u
xr12 tap12 tap11 vss rppd w=1u l=9.848u
xr13 tap13 tap12 vss rppd w=1u l=9.848u
xr14 tap14 tap13 vss rppd w=1u l=9.848u
xr15 tap15 tap14 vss rppd w=1u l=9.848u
xr16 tap16 tap15 vss rppd w=1u l=9.848u
xr17 tap17 tap16 vss rppd w=1u l=9.848u
xr18 tap18 tap17 vss rppd w=1u l=9.848u
* 70 steps of 14.5 mV
xr19 tap19 tap18 vss rppd w=1u l=6.15u
xr20 tap20 tap19 vss rppd w=1u l=6.15u
xr21 tap21 tap20 vss rppd w=1u l=6.15u
xr22 tap22 tap21 vss rppd w=1u l=6.15u
xr23 tap23 tap22 vss rppd w=1u l=6.15u
xr24 tap24 tap23 vss rppd w=1u l=6.15u
xr25 tap25 tap24 vss rppd w=1u l=6.15u
xr26 tap26 tap25 vss rppd w=1u l=6.15u
xr27 tap27 tap26 vss rppd w=1u l=6.15u
xr28 tap28 tap27 vss rppd w=1u l=6.15u
xr29 tap29 tap28 vss rppd w=1u l=6.15u
xr30 tap30 tap29 vss rppd w=1u l=6.15u
xr31 tap31 tap30 vss rppd w=1u l=6.15u
xr32 tap32 tap31 vss rppd w=1u l=6.15u
xr33 tap33 tap32 vss rppd w=1u l=6.15u
xr34 tap34 tap33 vss rppd w=1u l=6.15u
xr35 tap35 tap34 vss rppd w=1u l=6.15u
xr36 tap36 tap35 vss rppd w=1u l=6.15u
xr37 tap37 tap36 vss rppd w=1u l=6.15u
xr38 tap38 tap37 vss rppd w=1u l=6.15u
xr39 tap39 tap38 vss rppd w=1u l=6.15u
xr40 tap40 tap39 vss rppd w=1u l=6.15u
xr41 tap41 tap40 vss rppd w=1u l=6.15u
xr42 tap42 tap41 vss rppd w=1u l=6.15u
xr43 tap43 tap42 vss rppd w=1u l=6.15u
xr44 tap44 tap43 vss rppd w=1u l=6.15u
xr45 tap45 tap44 vss rppd w=1u l=6.15u
xr46 tap46 tap45 vss rppd w=1u l=6.15u
xr47 tap47 tap46 vss rppd w=1u l=6.15u
xr48 tap48 tap47 vss rppd w=1u l=6.15u
xr49 tap49 tap48 vss rppd w=1u l=6.15u
xr50 tap50 tap49 vss rppd w=1u l=6.15u
xr51 tap51 tap50 vss rppd w=1u l=6.15u
xr52 tap52 tap51 vss rppd w=1u l=6.15u
xr53 tap53 tap52 vss rppd w=1u l=6.15u
xr54 tap54 tap53 vss rppd w=1u l=6.15u
xr55 tap55 tap54 vss rppd w=1u l=6.15u
xr56 tap56 tap55 vss rppd w=1u l=6.15u
xr57 tap57 tap56 vss rppd w=1u l=6.15u
xr58 tap58 tap57 vss rppd w=1u l=6.15u
xr59 tap59 tap58 vss rppd w=1u l=6.15u
xr60 tap60 tap59 vss rppd w=1u l=6.15u
xr61 tap61 tap60 vss rppd w=1u l=6.15u
xr62 tap62 tap61 vss rppd w=1u l=6.15u
xr63 tap63 tap62 vss rppd w=1u l=6.15u
xr64 tap64 tap63 vss rppd w=1u l=6.15u
xr65 tap65 tap64 vss rppd w=1u l=6.15u
xr66 tap66 tap65 vss rppd w=1u l=6.15u
xr67 tap67 tap66 vss rppd w=1u l=6.15u
xr68 tap68 tap67 vss rppd w=1u l=6.15u
xr69 tap69 tap68 vss rppd w=1u l=6.15u
xr70 tap70 tap69 vss rppd w=1u l=6.15u
xr71 tap71 tap70 vss rppd w=1u l=6.15u
xr72 tap72 tap71 vss rppd w=1u l=6.15u
xr73 tap73 tap72 vss rppd w=1u l=6.15u
xr74 tap74 tap73 vss rppd w=1u l=6.15u
xr75 tap75 tap74 vss rppd w=1u l=6.15u
xr76 tap76 tap75 vss rppd w=1u l=6.15u
xr77 tap77 tap76 vss rppd w=1u l=6.15u
xr78 tap78 tap77 vss rppd w=1u l=6.15u
xr79 tap79 tap78 vss rppd w=1u l=6.15u
xr80 tap80 tap79 vss rppd w=1u l=6.15u
xr81 tap81 tap80 vss rppd w=1u l=6.15u
xr82 tap82 tap81 vss rppd w=1u l=6.15u
xr83 tap83 tap82 vss rppd w=1u l=6.15u
xr84 tap84 tap83 vss rppd w=1u l=6.15u
xr85 tap85 tap84 vss rppd w=1u l=6.15u
xr86 tap86 tap85 vss rppd w=1u l=6.15u
xr87 tap87 tap86 vss rppd w=1u l=6.15u
xr88 tap88 tap87 vss rppd w=1u l=6.15u
* 27 steps of 17.6 mV
xr89 tap89 tap88 vss rppd w=1u l=7.512u
xr90 tap90 tap89 vss rppd w=1u l=7.512u
xr91 tap91 tap90 vss rppd w=1u l=7.512u
xr92 tap92 tap91 vss rppd w=1u l=7.512u
xr93 tap93 tap92 vss rppd w=1u l=7.512u
xr94 tap94 tap93 vss rppd w=1u l=7.512u
xr95 tap95 tap94 vss rppd w=1u l=7.512u
xr96 tap96 tap95 vss rppd w=1u l=7.512u
xr97 tap97 tap96 vss rppd w=1u l=7.512u
xr98 tap98 tap97 vss rppd w=1u l=7.512u
xr99 tap99 tap98 vss rppd w=1u l=7.512u
xr100 tap100 tap99 vss rppd w=1u l=7.512u
xr101 tap101 tap100 vss rppd w=1u l=7.512u
xr102 tap102 tap101 vss rppd w=1u l=7.512u
xr103 tap103 tap102 vss rppd w=1u l=7.512u
xr104 tap104 tap103 vss rppd w=1u l=7.512u
xr105 tap105 tap104 vss rppd w=1u l=7.512u
xr106 tap106 tap105 vss rppd w=1u l=7.512u
xr107 tap107 tap106 vss rppd w=1u l=7.512u
xr108 tap108 tap107 vss rppd w=1u l=7.512u
xr109 tap109 tap108 vss rppd w=1u l=7.512u
xr110 tap110 tap109 vss rppd w=1u l=7.512u
xr111 tap111 tap110 vss rppd w=1u l=7.512u
xr112 tap112 tap111 vss rppd w=1u l=7.512u
xr113 tap113 tap112 vss rppd w=1u l=7.512u
xr114 tap114 tap113 vss rppd w=1u l=7.512u
xr115 tap115 tap114 vss rppd w=1u l=7.512u
* 12 steps of 38.7 mV
xr116 tap116 tap115 vss rppd w=1u l=16.85u
xr117 tap117 tap116 vss rppd w=1u l=16.85u
xr118 tap118 tap117 vss rppd w=1u l=16.85u
xr119 tap119 tap118 vss rppd w=1u l=16.85u
xr120 tap120 tap119 vss rppd w=1u l=16.85u
xr121 tap121 tap120 vss rppd w=1u l=16.85u
xr122 tap122 tap121 vss rppd w=1u l=16.85u
xr123 tap123 tap122 vss rppd w=1u l=16.85u
xr124 tap124 tap123 vss rppd w=1u l=16.85u
xr125 tap125 tap124 vss rppd w=1u l=16.85u
xr126 tap126 tap125 vss rppd w=1u l=16.85u
xr127 tap127 tap126 vss rppd w=1u l=16.85u
xrtop vdd tap127 vss rppd w=1u l=201.4u

* fast string, a twentieth of the slow one, joined at every fourth tap while fast is high
* A tenth leaves a trial step 3.2 to 4.3 us to settle, because the trees and joins add about
* 4 kOhm to the string's own 9.4 kOhm at mid-scale. A twentieth settles it in about 2 us.
* Its top stays on vdd, so with the foot open it floats at vdd and draws nothing.
* foot switch, 35 ohm, taken off the bottom resistor below
xnfast fbot fast vss vss sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xfbot fj0 fbot vss rppd w=2u l=13.77u
xf4 fj4 fj0 vss rppd w=2u l=7.158u
xf8 fj8 fj4 vss rppd w=2u l=7.158u
xf12 fj12 fj8 vss rppd w=2u l=3.752u
xf16 fj16 fj12 vss rppd w=2u l=3.752u
xf20 fj20 fj16 vss rppd w=2u l=3.017u
xf24 fj24 fj20 vss rppd w=2u l=2.282u
xf28 fj28 fj24 vss rppd w=2u l=2.282u
xf32 fj32 fj28 vss rppd w=2u l=2.282u
xf36 fj36 fj32 vss rppd w=2u l=2.282u
xf40 fj40 fj36 vss rppd w=2u l=2.282u
xf44 fj44 fj40 vss rppd w=2u l=2.282u
xf48 fj48 fj44 vss rppd w=2u l=2.282u
xf52 fj52 fj48 vss rppd w=2u l=2.282u
xf56 fj56 fj52 vss rppd w=2u l=2.282u
xf60 fj60 fj56 vss rppd w=2u l=2.282u
xf64 fj64 fj60 vss rppd w=2u l=2.282u
xf68 fj68 fj64 vss rppd w=2u l=2.282u
xf72 fj72 fj68 vss rppd w=2u l=2.282u
xf76 fj76 fj72 vss rppd w=2u l=2.282u
xf80 fj80 fj76 vss rppd w=2u l=2.282u
xf84 fj84 fj80 vss rppd w=2u l=2.282u
xf88 fj88 fj84 vss rppd w=2u l=2.282u
xf92 fj92 fj88 vss rppd w=2u l=2.824u
xf96 fj96 fj92 vss rppd w=2u l=2.824u
xf100 fj100 fj96 vss rppd w=2u l=2.824u
xf104 fj104 fj100 vss rppd w=2u l=2.824u
xf108 fj108 fj104 vss rppd w=2u l=2.824u
xf112 fj112 fj108 vss rppd w=2u l=2.824u
xf116 fj116 fj112 vss rppd w=2u l=3.752u
xf120 fj120 fj116 vss rppd w=2u l=6.539u
xf124 fj124 fj120 vss rppd w=2u l=6.539u
xf127 fj127 fj124 vss rppd w=2u l=4.836u
xftop vdd fj127 vss rppd w=2u l=19.78u

* joins, 0.35 kOhm at mid-rail against the string's 4.7 kOhm
xnj0 fj0 fast tap0 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpj0 fj0 fastb tap0 vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnj4 fj4 fast tap4 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpj4 fj4 fastb tap4 vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnj8 fj8 fast tap8 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpj8 fj8 fastb tap8 vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnj12 fj12 fast tap12 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpj12 fj12 fastb tap12 vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnj16 fj16 fast tap16 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpj16 fj16 fastb tap16 vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnj20 fj20 fast tap20 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpj20 fj20 fastb tap20 vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnj24 fj24 fast tap24 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpj24 fj24 fastb tap24 vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnj28 fj28 fast tap28 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpj28 fj28 fastb tap28 vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnj32 fj32 fast tap32 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpj32 fj32 fastb tap32 vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnj36 fj36 fast tap36 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpj36 fj36 fastb tap36 vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnj40 fj40 fast tap40 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpj40 fj40 fastb tap40 vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnj44 fj44 fast tap44 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpj44 fj44 fastb tap44 vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnj48 fj48 fast tap48 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpj48 fj48 fastb tap48 vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnj52 fj52 fast tap52 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpj52 fj52 fastb tap52 vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnj56 fj56 fast tap56 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpj56 fj56 fastb tap56 vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnj60 fj60 fast tap60 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpj60 fj60 fastb tap60 vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnj64 fj64 fast tap64 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpj64 fj64 fastb tap64 vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnj68 fj68 fast tap68 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpj68 fj68 fastb tap68 vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnj72 fj72 fast tap72 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpj72 fj72 fastb tap72 vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnj76 fj76 fast tap76 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpj76 fj76 fastb tap76 vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnj80 fj80 fast tap80 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpj80 fj80 fastb tap80 vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnj84 fj84 fast tap84 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpj84 fj84 fastb tap84 vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnj88 fj88 fast tap88 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpj88 fj88 fastb tap88 vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnj92 fj92 fast tap92 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpj92 fj92 fastb tap92 vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnj96 fj96 fast tap96 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpj96 fj96 fastb tap96 vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnj100 fj100 fast tap100 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpj100 fj100 fastb tap100 vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnj104 fj104 fast tap104 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpj104 fj104 fastb tap104 vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnj108 fj108 fast tap108 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpj108 fj108 fastb tap108 vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnj112 fj112 fast tap112 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpj112 fj112 fastb tap112 vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnj116 fj116 fast tap116 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpj116 fj116 fastb tap116 vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnj120 fj120 fast tap120 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpj120 fj120 fastb tap120 vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnj124 fj124 fast tap124 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpj124 fj124 fastb tap124 vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnj127 fj127 fast tap127 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpj127 fj127 fastb tap127 vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* trial tree
xtrial tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32
+ tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48
+ tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 tap64
+ tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75 tap76 tap77 tap78 tap79 tap80
+ tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90 tap91 tap92 tap93 tap94 tap95 tap96
+ tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104 tap105 tap106 tap107 tap108 tap109 tap110
+ tap111 tap112 tap113 tap114 tap115 tap116 tap117 tap118 tap119 tap120 tap121 tap122 tap123 tap124
+ tap125 tap126 tap127 trial t6 tb6 t5 tb5 t4 tb4 t3 tb3 t2 tb2 t1 tb1 t0 tb0 vdd vss dac_tree128

* applied tree
xapplied tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75 tap76 tap77 tap78 tap79
+ tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90 tap91 tap92 tap93 tap94 tap95
+ tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104 tap105 tap106 tap107 tap108 tap109
+ tap110 tap111 tap112 tap113 tap114 tap115 tap116 tap117 tap118 tap119 tap120 tap121 tap122 tap123
+ tap124 tap125 tap126 tap127 applied a6 ab6 a5 ab5 a4 ab4 a3 ab3 a2 ab2 a1 ab1 a0 ab0 vdd vss
+ dac_tree128

* vctrl switch, 0.2 kOhm, small beside the tree in series with 160 pF
* It closes while self_tune and apply are both high. The controller drops apply while a search
* runs, so vctrl holds on the filter's own wells and stays off the string that the trial tree steps.
xnst applied close vctrl vss sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xpst applied close_b vctrl vdd sg13_hv_pmos w=32u l=0.45u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
* switch drive, a minimum nand of self_tune and apply and an inverter
xnnand close_b self_tune nand_mid vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnnand_apply nand_mid apply vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpnand close_b self_tune vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpnand_apply close_b apply vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xninv close close_b vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpinv close close_b vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends dac
