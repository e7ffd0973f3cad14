.subckt latch inp inn s sb l lb out outb vdda vssa

* ISOLATION SWITCHES
* Transmission gates, because the input common mode runs up to 0.9 V with vdda at 1.08 V.
* Both sides are identical, so their charge injection is common mode.
xsn_p inp s gp vssa sg13_lv_nmos w=1u l=0.13u ng=1   ; small, to keep kickback and injection low
xsp_p inp sb gp vdda sg13_lv_pmos w=1u l=0.13u ng=1
xsn_n inn s gn vssa sg13_lv_nmos w=1u l=0.13u ng=1
xsp_n inn sb gn vdda sg13_lv_pmos w=1u l=0.13u ng=1

* FIRST STAGE
xtail1 t1 l vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1            ; fires on l
xin_p fa gp t1 vssa sg13_lv_nmos w=5u l=0.8u ng=2                 ; 4 um2 for offset, gate holds the sample
xin_n fb gn t1 vssa sg13_lv_nmos w=5u l=0.8u ng=2
xpre_a fa l vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1               ; full precharge, no memory
xpre_b fb l vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1

* SECOND STAGE
* Outputs are held low while fa and fb sit at vdda. The side whose first-stage
* node falls first is released first and wins.
xtail2 t2 lb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2   ; released on lb, after stage one has started
xcp_p op on t2 vdda sg13_lv_pmos w=3u l=0.13u ng=2   ; minimum length for speed, a likely main offset term
xcp_n on op t2 vdda sg13_lv_pmos w=3u l=0.13u ng=2
xcn_p op on vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1   ; weak, only completes the rail
xcn_n on op vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
xrl_p op fa vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1   ; holds op low until fa falls
xrl_n on fb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1

* OUTPUT INVERTERS
xbn_p setb op vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1   ; light load on op
xbp_p setb op vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xbn_n resetb on vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xbp_n resetb on vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1

* NAND RS LATCH
xqp1 out setb vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1   ; drives only a logic input
xqp2 out outb vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1
xqn1 out setb qa vssa sg13_lv_nmos w=0.8u l=0.13u ng=1
xqn2 qa outb vssa vssa sg13_lv_nmos w=0.8u l=0.13u ng=1
xqp3 outb resetb vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1
xqp4 outb out vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1
xqn3 outb resetb qb vssa sg13_lv_nmos w=0.8u l=0.13u ng=1
xqn4 qb out vssa vssa sg13_lv_nmos w=0.8u l=0.13u ng=1
.ends latch
