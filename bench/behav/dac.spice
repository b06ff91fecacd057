.subckt dac_behav t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46
+ t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 d0 d1 d2 d3 d4 itune nbias_dac fast
+ vdd vss
+ params: ilsb={10u/1024} tsettle=50p cin=2f cbias=50f
.func on(x) {0.5*(1+tanh(x/0.02))}
.func lvl(v) {on(v/{vdd}-0.5)}
.func room(v) {tanh(max(v, 0)/0.15)}

* Levels are sensed against ground and the supply is the deck's parameter
* vdd, which keeps the evaluation cheap, so vss must be the ground node.

* The current is the parameter ilsb, not a mirror of nbias_dac, and defaults
* to 1/1024 of the unit current as in the transistor cell. The code
* settles with a time constant of tsettle on a 1 pF node scaled 0 to 1.
.param cs=1p

* INPUT LOADS
Ct0 t0 vss {cin}
Ct1 t1 vss {cin}
Ct2 t2 vss {cin}
Ct3 t3 vss {cin}
Ct4 t4 vss {cin}
Ct5 t5 vss {cin}
Ct6 t6 vss {cin}
Ct7 t7 vss {cin}
Ct8 t8 vss {cin}
Ct9 t9 vss {cin}
Ct10 t10 vss {cin}
Ct11 t11 vss {cin}
Ct12 t12 vss {cin}
Ct13 t13 vss {cin}
Ct14 t14 vss {cin}
Ct15 t15 vss {cin}
Ct16 t16 vss {cin}
Ct17 t17 vss {cin}
Ct18 t18 vss {cin}
Ct19 t19 vss {cin}
Ct20 t20 vss {cin}
Ct21 t21 vss {cin}
Ct22 t22 vss {cin}
Ct23 t23 vss {cin}
Ct24 t24 vss {cin}
Ct25 t25 vss {cin}
Ct26 t26 vss {cin}
Ct27 t27 vss {cin}
Ct28 t28 vss {cin}
Ct29 t29 vss {cin}
Ct30 t30 vss {cin}
Ct31 t31 vss {cin}
Ct32 t32 vss {cin}
Ct33 t33 vss {cin}
Ct34 t34 vss {cin}
Ct35 t35 vss {cin}
Ct36 t36 vss {cin}
Ct37 t37 vss {cin}
Ct38 t38 vss {cin}
Ct39 t39 vss {cin}
Ct40 t40 vss {cin}
Ct41 t41 vss {cin}
Ct42 t42 vss {cin}
Ct43 t43 vss {cin}
Ct44 t44 vss {cin}
Ct45 t45 vss {cin}
Ct46 t46 vss {cin}
Ct47 t47 vss {cin}
Ct48 t48 vss {cin}
Ct49 t49 vss {cin}
Ct50 t50 vss {cin}
Ct51 t51 vss {cin}
Ct52 t52 vss {cin}
Ct53 t53 vss {cin}
Ct54 t54 vss {cin}
Ct55 t55 vss {cin}
Ct56 t56 vss {cin}
Ct57 t57 vss {cin}
Ct58 t58 vss {cin}
Ct59 t59 vss {cin}
Ct60 t60 vss {cin}
Ct61 t61 vss {cin}
Ct62 t62 vss {cin}
Cd0 d0 vss {cin}
Cd1 d1 vss {cin}
Cd2 d2 vss {cin}
Cd3 d3 vss {cin}
Cd4 d4 vss {cin}
Cnbias nbias_dac vss {cbias}
Cfast fast vss {cin}

* CODE
Bcode vss code I = {cs/tsettle}*((32*lvl(V(t0)) + 32*lvl(V(t1))
+ + 32*lvl(V(t2)) + 32*lvl(V(t3)) + 32*lvl(V(t4))
+ + 32*lvl(V(t5)) + 32*lvl(V(t6)) + 32*lvl(V(t7))
+ + 32*lvl(V(t8)) + 32*lvl(V(t9)) + 32*lvl(V(t10))
+ + 32*lvl(V(t11)) + 32*lvl(V(t12)) + 32*lvl(V(t13))
+ + 32*lvl(V(t14)) + 32*lvl(V(t15)) + 32*lvl(V(t16))
+ + 32*lvl(V(t17)) + 32*lvl(V(t18)) + 32*lvl(V(t19))
+ + 32*lvl(V(t20)) + 32*lvl(V(t21)) + 32*lvl(V(t22))
+ + 32*lvl(V(t23)) + 32*lvl(V(t24)) + 32*lvl(V(t25))
+ + 32*lvl(V(t26)) + 32*lvl(V(t27)) + 32*lvl(V(t28))
+ + 32*lvl(V(t29)) + 32*lvl(V(t30)) + 32*lvl(V(t31))
+ + 32*lvl(V(t32)) + 32*lvl(V(t33)) + 32*lvl(V(t34))
+ + 32*lvl(V(t35)) + 32*lvl(V(t36)) + 32*lvl(V(t37))
+ + 32*lvl(V(t38)) + 32*lvl(V(t39)) + 32*lvl(V(t40))
+ + 32*lvl(V(t41)) + 32*lvl(V(t42)) + 32*lvl(V(t43))
+ + 32*lvl(V(t44)) + 32*lvl(V(t45)) + 32*lvl(V(t46))
+ + 32*lvl(V(t47)) + 32*lvl(V(t48)) + 32*lvl(V(t49))
+ + 32*lvl(V(t50)) + 32*lvl(V(t51)) + 32*lvl(V(t52))
+ + 32*lvl(V(t53)) + 32*lvl(V(t54)) + 32*lvl(V(t55))
+ + 32*lvl(V(t56)) + 32*lvl(V(t57)) + 32*lvl(V(t58))
+ + 32*lvl(V(t59)) + 32*lvl(V(t60)) + 32*lvl(V(t61))
+ + 32*lvl(V(t62)) + 1*lvl(V(d0)) + 2*lvl(V(d1))
+ + 4*lvl(V(d2)) + 8*lvl(V(d3)) + 16*lvl(V(d4)))/2048-V(code))
Ccode code vss {cs}
Rcode code vss 1T

* OUTPUT AND DUMP
Bout itune vss I = {2048*ilsb}*V(code)*room(V(itune))
Bdump vdd vss I = {2048*ilsb}*({2047/2048}-V(code))
.ends
