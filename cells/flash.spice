.subckt flash vinp vinn vrefh vrefl ibias clk therm0 therm1 therm2 therm3 therm4 therm5 therm6
+ therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18
+ therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30
+ therm31 therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42
+ therm43 therm44 therm45 therm46 therm47 therm48 therm49 therm50 therm51 therm52 therm53 therm54
+ therm55 therm56 therm57 therm58 therm59 therm60 therm61 therm62 vdda vssa

* REFERENCE LADDER
xladder vrefh vrefl t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vssa ladder

* BIAS AND CLOCK
xbias ibias vrefl vbn vbp vdda vssa bias
xclock clk s sb l lb vdda vssa clockgen

* SLICES
* Preamp j takes taps t(j) and t(31-j). Direct point D_j drives therm(2j) and
* interpolated point I_j drives therm(2j+1).
xslice0 vinp vinn t0 t31 t1 t30 vbn vbp s sb l lb p0 n0 p1 n1 therm0 therm1 therm2 vdda vssa slice
xslice1 vinp vinn t2 t29 t3 t28 vbn vbp s sb l lb p2 n2 p3 n3 therm4 therm5 therm6 vdda vssa slice
xslice2 vinp vinn t4 t27 t5 t26 vbn vbp s sb l lb p4 n4 p5 n5 therm8 therm9 therm10 vdda vssa slice
xslice3 vinp vinn t6 t25 t7 t24 vbn vbp s sb l lb p6 n6 p7 n7 therm12 therm13 therm14 vdda vssa slice
xslice4 vinp vinn t8 t23 t9 t22 vbn vbp s sb l lb p8 n8 p9 n9 therm16 therm17 therm18 vdda vssa slice
xslice5 vinp vinn t10 t21 t11 t20 vbn vbp s sb l lb p10 n10 p11 n11 therm20 therm21 therm22 vdda vssa slice
xslice6 vinp vinn t12 t19 t13 t18 vbn vbp s sb l lb p12 n12 p13 n13 therm24 therm25 therm26 vdda vssa slice
xslice7 vinp vinn t14 t17 t15 t16 vbn vbp s sb l lb p14 n14 p15 n15 therm28 therm29 therm30 vdda vssa slice
xslice8 vinp vinn t16 t15 t17 t14 vbn vbp s sb l lb p16 n16 p17 n17 therm32 therm33 therm34 vdda vssa slice
xslice9 vinp vinn t18 t13 t19 t12 vbn vbp s sb l lb p18 n18 p19 n19 therm36 therm37 therm38 vdda vssa slice
xslice10 vinp vinn t20 t11 t21 t10 vbn vbp s sb l lb p20 n20 p21 n21 therm40 therm41 therm42 vdda vssa slice
xslice11 vinp vinn t22 t9 t23 t8 vbn vbp s sb l lb p22 n22 p23 n23 therm44 therm45 therm46 vdda vssa slice
xslice12 vinp vinn t24 t7 t25 t6 vbn vbp s sb l lb p24 n24 p25 n25 therm48 therm49 therm50 vdda vssa slice
xslice13 vinp vinn t26 t5 t27 t4 vbn vbp s sb l lb p26 n26 p27 n27 therm52 therm53 therm54 vdda vssa slice
xslice14 vinp vinn t28 t3 t29 t2 vbn vbp s sb l lb p28 n28 p29 n29 therm56 therm57 therm58 vdda vssa slice
xslice15 vinp vinn t30 t1 t31 t0 vbn vbp s sb l lb p30 n30 p31 n31 therm60 therm61 therm62 vdda vssa slice

* BRIDGE LATCHES
* I_j for odd j sits between two slices, on p of preamp j and n of preamp j+1.
xbridge1 p1 n2 s sb l lb therm3 thermb3 vdda vssa latch
xbridge3 p3 n4 s sb l lb therm7 thermb7 vdda vssa latch
xbridge5 p5 n6 s sb l lb therm11 thermb11 vdda vssa latch
xbridge7 p7 n8 s sb l lb therm15 thermb15 vdda vssa latch
xbridge9 p9 n10 s sb l lb therm19 thermb19 vdda vssa latch
xbridge11 p11 n12 s sb l lb therm23 thermb23 vdda vssa latch
xbridge13 p13 n14 s sb l lb therm27 thermb27 vdda vssa latch
xbridge15 p15 n16 s sb l lb therm31 thermb31 vdda vssa latch
xbridge17 p17 n18 s sb l lb therm35 thermb35 vdda vssa latch
xbridge19 p19 n20 s sb l lb therm39 thermb39 vdda vssa latch
xbridge21 p21 n22 s sb l lb therm43 thermb43 vdda vssa latch
xbridge23 p23 n24 s sb l lb therm47 thermb47 vdda vssa latch
xbridge25 p25 n26 s sb l lb therm51 thermb51 vdda vssa latch
xbridge27 p27 n28 s sb l lb therm55 thermb55 vdda vssa latch
xbridge29 p29 n30 s sb l lb therm59 thermb59 vdda vssa latch

* WIRE ESTIMATES
* Input lines run past 32 preamps, about 700 um of Metal3 each, split at the two ends.
cw_vinp_low vinp vssa 60f
cw_vinp_high vinp vssa 60f
cw_vinn_low vinn vssa 60f
cw_vinn_high vinn vssa 60f
* Phase lines run the same length on Metal2, one load at each end.
cw_s_low s vssa 100f
cw_s_high s vssa 100f
cw_sb_low sb vssa 100f
cw_sb_high sb vssa 100f
cw_l_low l vssa 100f
cw_l_high l vssa 100f
cw_lb_low lb vssa 100f
cw_lb_high lb vssa 100f
* Bridge straps. The drawn slice (build/merged/slice.spice) carries the wiring of
* its own outputs and latches. The bridge latches between slices are not drawn,
* so each of their two inputs keeps a strap estimate of about 40 um of Metal2.
cw_p1 p1 vssa 6f
cw_n2 n2 vssa 6f
cw_p3 p3 vssa 6f
cw_n4 n4 vssa 6f
cw_p5 p5 vssa 6f
cw_n6 n6 vssa 6f
cw_p7 p7 vssa 6f
cw_n8 n8 vssa 6f
cw_p9 p9 vssa 6f
cw_n10 n10 vssa 6f
cw_p11 p11 vssa 6f
cw_n12 n12 vssa 6f
cw_p13 p13 vssa 6f
cw_n14 n14 vssa 6f
cw_p15 p15 vssa 6f
cw_n16 n16 vssa 6f
cw_p17 p17 vssa 6f
cw_n18 n18 vssa 6f
cw_p19 p19 vssa 6f
cw_n20 n20 vssa 6f
cw_p21 p21 vssa 6f
cw_n22 n22 vssa 6f
cw_p23 p23 vssa 6f
cw_n24 n24 vssa 6f
cw_p25 p25 vssa 6f
cw_n26 n26 vssa 6f
cw_p27 p27 vssa 6f
cw_n28 n28 vssa 6f
cw_p29 p29 vssa 6f
cw_n30 n30 vssa 6f
.ends flash
