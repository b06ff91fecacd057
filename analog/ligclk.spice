.subckt ligclk ref_pad clk_out ref_clk fb b
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62
+ d0 d1 d2 d3 d4 band3 band2 band1 band0 r1 r0 cal hold fast n1 n0 div_rst_n
+ vdda vssa vddo vsso vddc vssc vddd vssd

* BIAS AND REFERENCE
xbias fast nbias pbias nbias_dco nbias_dac vdda vssa vsso bias
xrx ref_pad ref_clk vdda vssa refrx

* DETECTOR
xdet ref_clk fb cal hold r1 r0 b bb nbias pbias vdda vssa detector

* OSCILLATOR
* The ring moves 0.44 % for 10 mV, so the DCO and its DAC have their own pair.
xdac t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62
+ d0 d1 d2 d3 d4 itune nbias_dac fast vddo vsso dac
xdco itune band3 band2 band1 band0 nbias_dco dco_out vddo vsso dco

* DIVIDERS AND CLOCK DRIVER
xdiv2 dco_out div2_q div2_qb vddc vssc div2
xdiv div2_q n1 n0 div_rst_n fb vddc vssc div789
xdrv dco_out clk_out vddc vssc clkdrv

* DECOUPLING
* MIM in 30 um squares, 1.8 pF each. The logic's pair carries its current pulse after every reference
* edge (about 17 pC at 1.5 mW), so it gets twice the others.
xdeca vdda vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56 $ 101 pF
xdeco vddo vsso sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56 $ 101 pF
xdecc vddc vssc sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56 $ 101 pF
xdecd vddd vssd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=112 $ 202 pF

* WIRE ESTIMATES
cw_ref ref_clk vssa 20f $ wire estimate, receiver to detector and logic
cw_fb fb vssa 25f $ wire estimate, divider to detector across the macro
cw_dco dco_out vsso 10f $ wire estimate, ring buffer to divider and driver
cw_itune itune vsso 30f $ wire estimate, DAC array to ring mirror
cw_b b vssa 10f $ wire estimate, detector to logic
.ends ligclk
