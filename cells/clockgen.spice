.subckt clockgen clk s sb l lb vdda vssa

* INPUT BUFFER
xin0n clkb0 clk vssa vssa sg13_lv_nmos w=2u l=0.13u ng=2   ; small load on the 50 ohm clock pin
xin0p clkb0 clk vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2
xin1n clk0 clkb0 vssa vssa sg13_lv_nmos w=2u l=0.13u ng=2
xin1p clk0 clkb0 vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2

* NON-OVERLAP
* Every phase is gated by the opposite phase at its output pin, so s and sb
* have turned the switches off before l and lb fire, and l and lb are back in
* precharge before the switches close. s and sb come from a NOR and a NAND of
* complementary inputs, which keeps them aligned without an extra stage.
xns1 spre clkb0 vssa vssa sg13_lv_nmos w=2u l=0.13u ng=2          ; s = clk and not l
xns2 spre l vssa vssa sg13_lv_nmos w=2u l=0.13u ng=2
xps1 sx1 clkb0 vdda vdda sg13_lv_pmos w=8u l=0.13u ng=4   ; stacked PMOS, four times the NMOS width
xps2 spre l sx1 vdda sg13_lv_pmos w=8u l=0.13u ng=4
xnsb1 sbpre clk0 sbx1 vssa sg13_lv_nmos w=4u l=0.13u ng=2        ; sb = not clk or lb
xnsb2 sbx1 lb vssa vssa sg13_lv_nmos w=4u l=0.13u ng=2
xpsb1 sbpre clk0 vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2
xpsb2 sbpre lb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2
xnl1 lpre clk0 vssa vssa sg13_lv_nmos w=2u l=0.13u ng=2           ; l = not clk and not s
xnl2 lpre s vssa vssa sg13_lv_nmos w=2u l=0.13u ng=2
xpl1 lx1 clk0 vdda vdda sg13_lv_pmos w=8u l=0.13u ng=4
xpl2 lpre s lx1 vdda sg13_lv_pmos w=8u l=0.13u ng=4
xnlb1 lbpre clkb0 lbx1 vssa sg13_lv_nmos w=4u l=0.13u ng=2       ; lb = clk or sb
xnlb2 lbx1 sb vssa vssa sg13_lv_nmos w=4u l=0.13u ng=2
xplb1 lbpre clkb0 vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2
xplb2 lbpre sb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2

* PHASE DRIVERS
xs1n sd spre vssa vssa sg13_lv_nmos w=10u l=0.13u ng=5
xs1p sd spre vdda vdda sg13_lv_pmos w=20u l=0.13u ng=10
xs2n s sd vssa vssa sg13_lv_nmos w=30u l=0.13u ng=15            ; under 100 ps at the far end at ss, 1.08 V, 85 C
xs2p s sd vdda vdda sg13_lv_pmos w=60u l=0.13u ng=30
xsb1n sbd sbpre vssa vssa sg13_lv_nmos w=10u l=0.13u ng=5
xsb1p sbd sbpre vdda vdda sg13_lv_pmos w=20u l=0.13u ng=10
xsb2n sb sbd vssa vssa sg13_lv_nmos w=30u l=0.13u ng=15          ; as s
xsb2p sb sbd vdda vdda sg13_lv_pmos w=60u l=0.13u ng=30
xl1n ld lpre vssa vssa sg13_lv_nmos w=13u l=0.13u ng=13
xl1p ld lpre vdda vdda sg13_lv_pmos w=26u l=0.13u ng=13
xl2n l ld vssa vssa sg13_lv_nmos w=50u l=0.13u ng=25            ; 63 stage-one tails and precharge gates
xl2p l ld vdda vdda sg13_lv_pmos w=100u l=0.13u ng=50
xlb1n lbd lbpre vssa vssa sg13_lv_nmos w=14u l=0.13u ng=14
xlb1p lbd lbpre vdda vdda sg13_lv_pmos w=28u l=0.13u ng=14
xlb2n lb lbd vssa vssa sg13_lv_nmos w=54u l=0.13u ng=27           ; heaviest load, stage-two tails
xlb2p lb lbd vdda vdda sg13_lv_pmos w=108u l=0.13u ng=54
.ends clockgen
