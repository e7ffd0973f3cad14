* THRESHOLD BRIDGES
aencoder_in [clk rstn therm62 therm61 therm60 therm59 therm58 therm57 therm56 therm55 therm54 therm53 therm52 therm51 therm50 therm49
+ therm48 therm47 therm46 therm45 therm44 therm43 therm42 therm41 therm40 therm39 therm38 therm37 therm36 therm35 therm34 therm33
+ therm32 therm31 therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18 therm17
+ therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1
+ therm0]
+ [encoder_clk encoder_rstn encoder_t62 encoder_t61 encoder_t60 encoder_t59 encoder_t58 encoder_t57 encoder_t56 encoder_t55 encoder_t54 encoder_t53
+ encoder_t52 encoder_t51 encoder_t50 encoder_t49 encoder_t48 encoder_t47 encoder_t46 encoder_t45 encoder_t44 encoder_t43 encoder_t42 encoder_t41
+ encoder_t40 encoder_t39 encoder_t38 encoder_t37 encoder_t36 encoder_t35 encoder_t34 encoder_t33 encoder_t32 encoder_t31 encoder_t30 encoder_t29
+ encoder_t28 encoder_t27 encoder_t26 encoder_t25 encoder_t24 encoder_t23 encoder_t22 encoder_t21 encoder_t20 encoder_t19 encoder_t18 encoder_t17
+ encoder_t16 encoder_t15 encoder_t14 encoder_t13 encoder_t12 encoder_t11 encoder_t10 encoder_t9 encoder_t8 encoder_t7 encoder_t6 encoder_t5
+ encoder_t4 encoder_t3 encoder_t2 encoder_t1 encoder_t0]
+ encoder_adc
.model encoder_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=2p fall_delay=2p

* ENCODER
* d_cosim maps a bracketed list onto the module's ports MSB first, so the
* list runs clk, rst_n, therm62 down to therm0 and code5 down to code0.
* ngspice lowercases the sim_args path, so the project root must be free of capitals.
aencoder [encoder_clk encoder_rstn encoder_t62 encoder_t61 encoder_t60 encoder_t59 encoder_t58 encoder_t57 encoder_t56 encoder_t55 encoder_t54 encoder_t53
+ encoder_t52 encoder_t51 encoder_t50 encoder_t49 encoder_t48 encoder_t47 encoder_t46 encoder_t45 encoder_t44 encoder_t43 encoder_t42 encoder_t41
+ encoder_t40 encoder_t39 encoder_t38 encoder_t37 encoder_t36 encoder_t35 encoder_t34 encoder_t33 encoder_t32 encoder_t31 encoder_t30 encoder_t29
+ encoder_t28 encoder_t27 encoder_t26 encoder_t25 encoder_t24 encoder_t23 encoder_t22 encoder_t21 encoder_t20 encoder_t19 encoder_t18 encoder_t17
+ encoder_t16 encoder_t15 encoder_t14 encoder_t13 encoder_t12 encoder_t11 encoder_t10 encoder_t9 encoder_t8 encoder_t7 encoder_t6 encoder_t5
+ encoder_t4 encoder_t3 encoder_t2 encoder_t1 encoder_t0]
+ [encoder_c5 encoder_c4 encoder_c3 encoder_c2 encoder_c1 encoder_c0] encoder_logic
.model encoder_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/encoder.vvp"]
+ delay=5p

* CODE OUTPUTS
aencoder_out [encoder_c5 encoder_c4 encoder_c3 encoder_c2 encoder_c1 encoder_c0] [code5 code4 code3 code2 code1 code0] encoder_dac
.model encoder_dac dac_bridge out_low=0 out_high=1 out_undef=0.5
+ t_rise=5p t_fall=5p input_load=1f
