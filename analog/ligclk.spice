.subckt ligclk ref_pad clk_out ref_clk fb b
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62
+ d0 d1 d2 d3 d4 band3 band2 band1 band0 r1 r0 cal hold fast n1 n0 div_rst_n
+ vdda vssa vddc vssc

* BIAS AND REFERENCE
xbias fast nbias pbias nbias_dco nbias_dac vdda vssa bias
xrx ref_pad ref_clk vdda vssa refrx

* DETECTOR
xdet ref_clk fb cal hold r1 r0 b bb nbias pbias vdda vssa detector

* OSCILLATOR
xdac t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62
+ d0 d1 d2 d3 d4 itune nbias_dac vdda vssa dac
xdco itune band3 band2 band1 band0 nbias_dco dco_out vdda vssa dco

* DIVIDERS AND CLOCK DRIVER
xdiv2 dco_out div2_q div2_qb vddc vssc div2
xdiv div2_q n1 n0 div_rst_n fb vddc vssc div789
xdrv dco_out clk_out vddc vssc clkdrv

* WIRE ESTIMATES
cw_ref ref_clk vssa 20f $ wire estimate, receiver to detector and logic
cw_fb fb vssa 25f $ wire estimate, divider to detector across the macro
cw_dco dco_out vssa 10f $ wire estimate, ring buffer to divider and driver
cw_itune itune vssa 30f $ wire estimate, DAC array to ring mirror
cw_b b vssa 10f $ wire estimate, detector to logic
.ends ligclk
