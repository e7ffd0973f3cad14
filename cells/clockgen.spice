.subckt clockgen clk s sb l lb vdda vssa

* INPUT BUFFER
xin0n clkb0 clk vssa vssa sg13_lv_nmos w=9u l=0.13u ng=9   ; about 40 fF on the 50 ohm clock pin
xin0p clkb0 clk vdda vdda sg13_lv_pmos w=18u l=0.13u ng=9
xin1n clk0 clkb0 vssa vssa sg13_lv_nmos w=12u l=0.13u ng=12   ; three gates
xin1p clk0 clkb0 vdda vdda sg13_lv_pmos w=24u l=0.13u ng=12

* NON-OVERLAP
* Every phase is gated by the opposite phase at its output pin, so s and sb
* have turned the switches off before l and lb fire, and l and lb are back in
* precharge before the switches close. s and sb come from a NOR and a NAND of
* complementary inputs, which keeps them aligned without an extra stage.
xns1 spre clkb0 vssa vssa sg13_lv_nmos w=6u l=0.13u ng=6          ; s = clk and not l, sized for fanout 4 into the predriver
xns2 spre l vssa vssa sg13_lv_nmos w=6u l=0.13u ng=6
xps1 sx1 clkb0 vdda vdda sg13_lv_pmos w=24u l=0.13u ng=12   ; stacked PMOS, four times the NMOS width
xps2 spre l sx1 vdda sg13_lv_pmos w=24u l=0.13u ng=12
xnsb1 sbpre clk0 sbx1 vssa sg13_lv_nmos w=12u l=0.13u ng=6        ; sb = not clk or lb
xnsb2 sbx1 lb vssa vssa sg13_lv_nmos w=12u l=0.13u ng=6
xpsb1 sbpre clk0 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=6
xpsb2 sbpre lb vdda vdda sg13_lv_pmos w=12u l=0.13u ng=6
xnl1 lpre clk0 vssa vssa sg13_lv_nmos w=12u l=0.13u ng=12           ; l = not clk and not s
xnl2 lpre s vssa vssa sg13_lv_nmos w=12u l=0.13u ng=12
xpl1 lx1 clk0 vdda vdda sg13_lv_pmos w=48u l=0.13u ng=24
xpl2 lpre s lx1 vdda sg13_lv_pmos w=48u l=0.13u ng=24
xnlb1 lbpre clkb0 lbx1 vssa sg13_lv_nmos w=12u l=0.13u ng=6       ; lb = clk or sb
xnlb2 lbx1 sb vssa vssa sg13_lv_nmos w=12u l=0.13u ng=6
xplb1 lbpre clkb0 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=6
xplb2 lbpre sb vdda vdda sg13_lv_pmos w=12u l=0.13u ng=6

* PHASE DRIVERS
xs1n sd spre vssa vssa sg13_lv_nmos w=36u l=0.13u ng=18
xs1p sd spre vdda vdda sg13_lv_pmos w=68u l=0.13u ng=34
xs2n s sd vssa vssa sg13_lv_nmos w=110u l=0.13u ng=55            ; under 100 ps at the far end of the Metal4 line at ss, 1.08 V, 85 C
xs2p s sd vdda vdda sg13_lv_pmos w=222u l=0.13u ng=111
xsb1n sbd sbpre vssa vssa sg13_lv_nmos w=36u l=0.13u ng=18
xsb1p sbd sbpre vdda vdda sg13_lv_pmos w=68u l=0.13u ng=34
xsb2n sb sbd vssa vssa sg13_lv_nmos w=110u l=0.13u ng=55          ; as s
xsb2p sb sbd vdda vdda sg13_lv_pmos w=222u l=0.13u ng=111
xl1n ld lpre vssa vssa sg13_lv_nmos w=80u l=0.13u ng=80            ; fanout 3.3 into the wider l stage
xl1p ld lpre vdda vdda sg13_lv_pmos w=160u l=0.13u ng=80
xl2n l ld vssa vssa sg13_lv_nmos w=240u l=0.13u ng=120           ; 63 stage-one tails and precharge gates, and 150 fF of drawn wiring a slice
xl2p l ld vdda vdda sg13_lv_pmos w=560u l=0.13u ng=280          ; 480 um rose in 105 ps at ss, 1.08 V, 85 C on the array's phase line
xlb1n lbd lbpre vssa vssa sg13_lv_nmos w=50u l=0.13u ng=50          ; fanout 3.5 into the wider lb stage
xlb1p lbd lbpre vdda vdda sg13_lv_pmos w=100u l=0.13u ng=50
xlb2n lb lbd vssa vssa sg13_lv_nmos w=162u l=0.13u ng=81           ; heaviest load, stage-two tails
xlb2p lb lbd vdda vdda sg13_lv_pmos w=360u l=0.13u ng=180         ; 324 um rose in 99 ps there, on the limit
.ends clockgen
