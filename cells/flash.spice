* STRAP SECTIONS
* Fed at the array centre, between slices 7 and 8
.subckt strap_centre feed x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 rs=1
rc7 feed x7 {rs/2}
rc8 feed x8 {rs/2}
r6 x6 x7 {rs}
r5 x5 x6 {rs}
r4 x4 x5 {rs}
r3 x3 x4 {rs}
r2 x2 x3 {rs}
r1 x1 x2 {rs}
r0 x0 x1 {rs}
r9 x8 x9 {rs}
r10 x9 x10 {rs}
r11 x10 x11 {rs}
r12 x11 x12 {rs}
r13 x12 x13 {rs}
r14 x13 x14 {rs}
r15 x14 x15 {rs}
.ends strap_centre

* Fed at both ends of the array
.subckt strap_ends feed x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 rs=1
rlow feed x0 {rs/2}
rhigh feed x15 {rs/2}
r0 x0 x1 {rs}
r1 x1 x2 {rs}
r2 x2 x3 {rs}
r3 x3 x4 {rs}
r4 x4 x5 {rs}
r5 x5 x6 {rs}
r6 x6 x7 {rs}
r7 x7 x8 {rs}
r8 x8 x9 {rs}
r9 x9 x10 {rs}
r10 x10 x11 {rs}
r11 x11 x12 {rs}
r12 x12 x13 {rs}
r13 x13 x14 {rs}
r14 x14 x15 {rs}
.ends strap_ends

.subckt flash vinp vinn vrefh vrefl ibias clk therm0 therm1 therm2 therm3 therm4 therm5 therm6
+ therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18
+ therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30
+ therm31 therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42
+ therm43 therm44 therm45 therm46 therm47 therm48 therm49 therm50 therm51 therm52 therm53 therm54
+ therm55 therm56 therm57 therm58 therm59 therm60 therm61 therm62 vdda vssa

* STRAP RESISTANCE
* Each strap runs through the sixteen abutted slices. The drawn slice's extraction
* holds each strap's capacitance within the slice, and the sections below add the
* resistance of one slice length of the drawn strap at the kit's nominal sheet
* resistance. Nodes sit at the slice centres.
.param wslice=122.88
.param rvssa={wslice/24.6*0.011}    ; TopMetal2, 19.6 and 5 um
.param rvdda={wslice/19.7*0.011}    ; TopMetal2, 11.9 and 7.8 um
.param rinput={wslice/4*0.018}      ; TopMetal1, 4 um
.param rphase={wslice/3*0.088}      ; Metal4, 3 um
.param rphase_l={wslice/3.5*0.088}  ; Metal4, 3.5 um
.param rbias={wslice/2*0.088}       ; Metal5, 2 um, and Metal4 for vcl

* STRAPS
xstrap_vdda vdda vdda_0 vdda_1 vdda_2 vdda_3 vdda_4 vdda_5 vdda_6 vdda_7 vdda_8 vdda_9 vdda_10 vdda_11 vdda_12 vdda_13 vdda_14 vdda_15 strap_ends rs={rvdda}
xstrap_vssa vssa vssa_0 vssa_1 vssa_2 vssa_3 vssa_4 vssa_5 vssa_6 vssa_7 vssa_8 vssa_9 vssa_10 vssa_11 vssa_12 vssa_13 vssa_14 vssa_15 strap_ends rs={rvssa}
xstrap_vinp vinp vinp_0 vinp_1 vinp_2 vinp_3 vinp_4 vinp_5 vinp_6 vinp_7 vinp_8 vinp_9 vinp_10 vinp_11 vinp_12 vinp_13 vinp_14 vinp_15 strap_centre rs={rinput}
xstrap_vinn vinn vinn_0 vinn_1 vinn_2 vinn_3 vinn_4 vinn_5 vinn_6 vinn_7 vinn_8 vinn_9 vinn_10 vinn_11 vinn_12 vinn_13 vinn_14 vinn_15 strap_centre rs={rinput}
xstrap_s s s_0 s_1 s_2 s_3 s_4 s_5 s_6 s_7 s_8 s_9 s_10 s_11 s_12 s_13 s_14 s_15 strap_centre rs={rphase}
xstrap_sb sb sb_0 sb_1 sb_2 sb_3 sb_4 sb_5 sb_6 sb_7 sb_8 sb_9 sb_10 sb_11 sb_12 sb_13 sb_14 sb_15 strap_centre rs={rphase}
xstrap_l l l_0 l_1 l_2 l_3 l_4 l_5 l_6 l_7 l_8 l_9 l_10 l_11 l_12 l_13 l_14 l_15 strap_centre rs={rphase_l}
xstrap_lb lb lb_0 lb_1 lb_2 lb_3 lb_4 lb_5 lb_6 lb_7 lb_8 lb_9 lb_10 lb_11 lb_12 lb_13 lb_14 lb_15 strap_centre rs={rphase}
xstrap_vbn vbn vbn_0 vbn_1 vbn_2 vbn_3 vbn_4 vbn_5 vbn_6 vbn_7 vbn_8 vbn_9 vbn_10 vbn_11 vbn_12 vbn_13 vbn_14 vbn_15 strap_centre rs={rbias}
xstrap_vbp vbp vbp_0 vbp_1 vbp_2 vbp_3 vbp_4 vbp_5 vbp_6 vbp_7 vbp_8 vbp_9 vbp_10 vbp_11 vbp_12 vbp_13 vbp_14 vbp_15 strap_centre rs={rbias}
xstrap_vcl vcl vcl_0 vcl_1 vcl_2 vcl_3 vcl_4 vcl_5 vcl_6 vcl_7 vcl_8 vcl_9 vcl_10 vcl_11 vcl_12 vcl_13 vcl_14 vcl_15 strap_centre rs={rbias}

* REFERENCE LADDER
xladder vrefh vrefl t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vssa ladder

* BIAS AND CLOCK
* Both sit at the array centre and take their supplies from the pins on lines of
* their own, so the clock driver's current does not flow in the array's rails.
xbias ibias vrefl vbn vbp vcl vdda vssa bias
xclock clk s sb l lb vdda vssa clockgen

* SLICES
* Preamp j takes taps t(j) and t(31-j). Direct point D_j drives therm(2j) and
* interpolated point I_j drives therm(2j+1).
xslice0 vinp_0 vinn_0 t0 t31 t1 t30 vbn_0 vbp_0 vcl_0 s_0 sb_0 l_0 lb_0 p0 n0 p1 n1 therm0 therm1 therm2 vdda_0 vssa_0 slice
xslice1 vinp_1 vinn_1 t2 t29 t3 t28 vbn_1 vbp_1 vcl_1 s_1 sb_1 l_1 lb_1 p2 n2 p3 n3 therm4 therm5 therm6 vdda_1 vssa_1 slice
xslice2 vinp_2 vinn_2 t4 t27 t5 t26 vbn_2 vbp_2 vcl_2 s_2 sb_2 l_2 lb_2 p4 n4 p5 n5 therm8 therm9 therm10 vdda_2 vssa_2 slice
xslice3 vinp_3 vinn_3 t6 t25 t7 t24 vbn_3 vbp_3 vcl_3 s_3 sb_3 l_3 lb_3 p6 n6 p7 n7 therm12 therm13 therm14 vdda_3 vssa_3 slice
xslice4 vinp_4 vinn_4 t8 t23 t9 t22 vbn_4 vbp_4 vcl_4 s_4 sb_4 l_4 lb_4 p8 n8 p9 n9 therm16 therm17 therm18 vdda_4 vssa_4 slice
xslice5 vinp_5 vinn_5 t10 t21 t11 t20 vbn_5 vbp_5 vcl_5 s_5 sb_5 l_5 lb_5 p10 n10 p11 n11 therm20 therm21 therm22 vdda_5 vssa_5 slice
xslice6 vinp_6 vinn_6 t12 t19 t13 t18 vbn_6 vbp_6 vcl_6 s_6 sb_6 l_6 lb_6 p12 n12 p13 n13 therm24 therm25 therm26 vdda_6 vssa_6 slice
xslice7 vinp_7 vinn_7 t14 t17 t15 t16 vbn_7 vbp_7 vcl_7 s_7 sb_7 l_7 lb_7 p14 n14 p15 n15 therm28 therm29 therm30 vdda_7 vssa_7 slice
xslice8 vinp_8 vinn_8 t16 t15 t17 t14 vbn_8 vbp_8 vcl_8 s_8 sb_8 l_8 lb_8 p16 n16 p17 n17 therm32 therm33 therm34 vdda_8 vssa_8 slice
xslice9 vinp_9 vinn_9 t18 t13 t19 t12 vbn_9 vbp_9 vcl_9 s_9 sb_9 l_9 lb_9 p18 n18 p19 n19 therm36 therm37 therm38 vdda_9 vssa_9 slice
xslice10 vinp_10 vinn_10 t20 t11 t21 t10 vbn_10 vbp_10 vcl_10 s_10 sb_10 l_10 lb_10 p20 n20 p21 n21 therm40 therm41 therm42 vdda_10 vssa_10 slice
xslice11 vinp_11 vinn_11 t22 t9 t23 t8 vbn_11 vbp_11 vcl_11 s_11 sb_11 l_11 lb_11 p22 n22 p23 n23 therm44 therm45 therm46 vdda_11 vssa_11 slice
xslice12 vinp_12 vinn_12 t24 t7 t25 t6 vbn_12 vbp_12 vcl_12 s_12 sb_12 l_12 lb_12 p24 n24 p25 n25 therm48 therm49 therm50 vdda_12 vssa_12 slice
xslice13 vinp_13 vinn_13 t26 t5 t27 t4 vbn_13 vbp_13 vcl_13 s_13 sb_13 l_13 lb_13 p26 n26 p27 n27 therm52 therm53 therm54 vdda_13 vssa_13 slice
xslice14 vinp_14 vinn_14 t28 t3 t29 t2 vbn_14 vbp_14 vcl_14 s_14 sb_14 l_14 lb_14 p28 n28 p29 n29 therm56 therm57 therm58 vdda_14 vssa_14 slice
xslice15 vinp_15 vinn_15 t30 t1 t31 t0 vbn_15 vbp_15 vcl_15 s_15 sb_15 l_15 lb_15 p30 n30 p31 n31 therm60 therm61 therm62 vdda_15 vssa_15 slice

* BRIDGE LATCHES
* I_j for odd j sits between two slices, on p of preamp j and n of preamp j+1. It
* takes its phases and supplies from the strap nodes of the slice below it.
xbridge1 p1 n2 s_0 sb_0 l_0 lb_0 therm3 thermb3 vdda_0 vssa_0 latch
xbridge3 p3 n4 s_1 sb_1 l_1 lb_1 therm7 thermb7 vdda_1 vssa_1 latch
xbridge5 p5 n6 s_2 sb_2 l_2 lb_2 therm11 thermb11 vdda_2 vssa_2 latch
xbridge7 p7 n8 s_3 sb_3 l_3 lb_3 therm15 thermb15 vdda_3 vssa_3 latch
xbridge9 p9 n10 s_4 sb_4 l_4 lb_4 therm19 thermb19 vdda_4 vssa_4 latch
xbridge11 p11 n12 s_5 sb_5 l_5 lb_5 therm23 thermb23 vdda_5 vssa_5 latch
xbridge13 p13 n14 s_6 sb_6 l_6 lb_6 therm27 thermb27 vdda_6 vssa_6 latch
xbridge15 p15 n16 s_7 sb_7 l_7 lb_7 therm31 thermb31 vdda_7 vssa_7 latch
xbridge17 p17 n18 s_8 sb_8 l_8 lb_8 therm35 thermb35 vdda_8 vssa_8 latch
xbridge19 p19 n20 s_9 sb_9 l_9 lb_9 therm39 thermb39 vdda_9 vssa_9 latch
xbridge21 p21 n22 s_10 sb_10 l_10 lb_10 therm43 thermb43 vdda_10 vssa_10 latch
xbridge23 p23 n24 s_11 sb_11 l_11 lb_11 therm47 thermb47 vdda_11 vssa_11 latch
xbridge25 p25 n26 s_12 sb_12 l_12 lb_12 therm51 thermb51 vdda_12 vssa_12 latch
xbridge27 p27 n28 s_13 sb_13 l_13 lb_13 therm55 thermb55 vdda_13 vssa_13 latch
xbridge29 p29 n30 s_14 sb_14 l_14 lb_14 therm59 thermb59 vdda_14 vssa_14 latch

* BRIDGE STUBS
* The bridge latches are not drawn. Each of their two inputs keeps a stub of
* about 40 um of Metal2, equal on both sides.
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

* THERMOMETER LOADS
* About 200 um of Metal2 to the encoder (20 fF) and a flip-flop D input (1.55 fF in
* the kit's typical Liberty) on every output.
cth0 therm0 vssa 21.6f
cth1 therm1 vssa 21.6f
cth2 therm2 vssa 21.6f
cth3 therm3 vssa 21.6f
cth4 therm4 vssa 21.6f
cth5 therm5 vssa 21.6f
cth6 therm6 vssa 21.6f
cth7 therm7 vssa 21.6f
cth8 therm8 vssa 21.6f
cth9 therm9 vssa 21.6f
cth10 therm10 vssa 21.6f
cth11 therm11 vssa 21.6f
cth12 therm12 vssa 21.6f
cth13 therm13 vssa 21.6f
cth14 therm14 vssa 21.6f
cth15 therm15 vssa 21.6f
cth16 therm16 vssa 21.6f
cth17 therm17 vssa 21.6f
cth18 therm18 vssa 21.6f
cth19 therm19 vssa 21.6f
cth20 therm20 vssa 21.6f
cth21 therm21 vssa 21.6f
cth22 therm22 vssa 21.6f
cth23 therm23 vssa 21.6f
cth24 therm24 vssa 21.6f
cth25 therm25 vssa 21.6f
cth26 therm26 vssa 21.6f
cth27 therm27 vssa 21.6f
cth28 therm28 vssa 21.6f
cth29 therm29 vssa 21.6f
cth30 therm30 vssa 21.6f
cth31 therm31 vssa 21.6f
cth32 therm32 vssa 21.6f
cth33 therm33 vssa 21.6f
cth34 therm34 vssa 21.6f
cth35 therm35 vssa 21.6f
cth36 therm36 vssa 21.6f
cth37 therm37 vssa 21.6f
cth38 therm38 vssa 21.6f
cth39 therm39 vssa 21.6f
cth40 therm40 vssa 21.6f
cth41 therm41 vssa 21.6f
cth42 therm42 vssa 21.6f
cth43 therm43 vssa 21.6f
cth44 therm44 vssa 21.6f
cth45 therm45 vssa 21.6f
cth46 therm46 vssa 21.6f
cth47 therm47 vssa 21.6f
cth48 therm48 vssa 21.6f
cth49 therm49 vssa 21.6f
cth50 therm50 vssa 21.6f
cth51 therm51 vssa 21.6f
cth52 therm52 vssa 21.6f
cth53 therm53 vssa 21.6f
cth54 therm54 vssa 21.6f
cth55 therm55 vssa 21.6f
cth56 therm56 vssa 21.6f
cth57 therm57 vssa 21.6f
cth58 therm58 vssa 21.6f
cth59 therm59 vssa 21.6f
cth60 therm60 vssa 21.6f
cth61 therm61 vssa 21.6f
cth62 therm62 vssa 21.6f
.ends flash
