.subckt latch inp inn s sb l lb out outb vdda vssa

* ISOLATION SWITCHES
* Transmission gates, because the input common mode runs from 0.6 V at slow to
* 1.07 V at fast. At 0.6 V and 1.08 V the NMOS has under 0.5 V of drive, so the
* PMOS carries the track phase there and is the wider one.
xsn_p inp s gp vssa sg13_lv_nmos w=0.5u l=0.13u ng=1   ; small, to keep kickback and injection low
xsp_p inp sb gp vdda sg13_lv_pmos w=1u l=0.13u ng=1   ; gates follow a full-scale step in one track phase at slow on the schematic
xsn_n inn s gn vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xsp_n inn sb gn vdda sg13_lv_pmos w=1u l=0.13u ng=1

* FIRST STAGE
* The input gates float once s has fallen, so the pair can only draw the
* inversion charge it held in track. The trickle keeps the pair just inside weak
* inversion there. Without it the gates follow the source down when l fires and
* the first stage starves at 0.6 V common mode.
xtail1 t1 l vssa vssa sg13_lv_nmos w=1u l=0.13u ng=2   ; fires on l; drawn as two mirrored fingers either side of the trickle
xtrickle t1 vdda vssa vssa sg13_lv_nmos w=0.15u l=4u ng=1   ; 3 to 6 uA, 21 fF of input load at typical
xin_p fa gp t1 vssa sg13_lv_nmos w=6u l=0.8u ng=2   ; 4.8 um2, 2.5 mV of pair offset; long against dL
xin_n fb gn t1 vssa sg13_lv_nmos w=6u l=0.8u ng=2
xpre_a fa l vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xpre_b fb l vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1

* GATE EQUALISER
* Regeneration kicks the floating gates apart, about 40 mV at slow, and the
* switches above, with under 0.5 V of drive at 0.6 V and 1.08 V, did not remove
* that in one track phase after a full-scale step. Once the second stage has
* decided, op or on is high and shorts gp to gn for the rest of the hold phase;
* both fall at the start of track, so the preamp outputs are not moved. They are
* a mirror pair, so each of op and on sees the same gate and junction load.
xeq_p gp op gn vssa sg13_lv_nmos w=0.5u l=0.13u ng=1   ; 0.5, 1 and 2 um gave the same step at slow; shares its switch's diffusion
xeq_n gn on gp vssa sg13_lv_nmos w=0.5u l=0.13u ng=1

* SECOND STAGE
* The release devices hold op and on low until fa and fb have fallen about
* 0.45 V, so the second stage sees the first stage's gain. Lengths above minimum
* keep the 2 nm length mismatch out of the offset.
xtail2 t2 lb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2
xcp_p op on t2 vdda sg13_lv_pmos w=5u l=0.4u ng=2   ; 2 um2, 1.6 mV, a third of it at the input
xcp_n on op t2 vdda sg13_lv_pmos w=5u l=0.4u ng=2
xcn_p op on vssa vssa sg13_lv_nmos w=1u l=0.3u ng=1   ; holds the losing side low after release
xcn_n on op vssa vssa sg13_lv_nmos w=1u l=0.3u ng=1
xrl_p op fa vssa vssa sg13_lv_nmos w=5u l=0.45u ng=2   ; 2.25 um2, second largest offset term
xrl_n on fb vssa vssa sg13_lv_nmos w=5u l=0.45u ng=2

* NOR RS LATCH
* op and on rest low and one of them rises on a decision, so they set and reset
* a NOR latch directly. Both may pass mid-rail together for a moment, which
* leaves out and outb low until the loser falls back.
xqp1 qx on vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1   ; drives only a logic input
xqp2 out outb qx vdda sg13_lv_pmos w=1u l=0.13u ng=1
xqn1 out on vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xqn2 out outb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xqp3 qy op vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xqp4 outb out qy vdda sg13_lv_pmos w=1u l=0.13u ng=1
xqn3 outb op vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xqn4 outb out vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends latch
