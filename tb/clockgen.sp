* clockgen: phase edges, non-overlap, skew and power with 63 latch loads

.include cells/latch.spice
.include cells/clockgen.spice

.param per=12.5n tfall0=2n vload=10m

* OPERATING POINT
* The non-overlap gates hold each phase with its opposite, and at slow the
* operating point of the wide drivers failed in every stepping method. A 1 Tohm
* shunt on every node keeps the matrix regular, as in the converter decks.
.option rshunt=1e12

* SUPPLIES
vdda vdda 0 {vdd}
vclk vdclk 0 {vdd}

* CLOCK
vclock clksrc 0 pulse({vdd} 0 {tfall0} 100p 100p {per/2-100p} {per})
rclock clksrc clk 50
xclock clk s sb l lb vdclk 0 clockgen

* CLOCK ROW
* The phases run from the array centre on the slice's own Metal4 straps (3 um,
* l 3.5 um). Each section is one slice of 122.88 um: its strap resistance at
* 88 mohm/sq and the phase's wiring from the drawn slice's extraction, with four
* latches on each tap. The first section from the centre is half a slice.
.subckt row mid w1 w2 w3 w4 w5 w6 w7 w8 e1 e2 e3 e4 e5 e6 e7 e8 vssa rs=3.604 cs=74f
rw1 mid w1 {rs/2}
cw1 w1 vssa {cs}
rw2 w1 w2 {rs}
cw2 w2 vssa {cs}
rw3 w2 w3 {rs}
cw3 w3 vssa {cs}
rw4 w3 w4 {rs}
cw4 w4 vssa {cs}
rw5 w4 w5 {rs}
cw5 w5 vssa {cs}
rw6 w5 w6 {rs}
cw6 w6 vssa {cs}
rw7 w6 w7 {rs}
cw7 w7 vssa {cs}
rw8 w7 w8 {rs}
cw8 w8 vssa {cs}
re1 mid e1 {rs/2}
ce1 e1 vssa {cs}
re2 e1 e2 {rs}
ce2 e2 vssa {cs}
re3 e2 e3 {rs}
ce3 e3 vssa {cs}
re4 e3 e4 {rs}
ce4 e4 vssa {cs}
re5 e4 e5 {rs}
ce5 e5 vssa {cs}
re6 e5 e6 {rs}
ce6 e6 vssa {cs}
re7 e6 e7 {rs}
ce7 e7 vssa {cs}
re8 e7 e8 {rs}
ce8 e8 vssa {cs}
.ends row

xrow_s s s_w1 s_w2 s_w3 s_w4 s_w5 s_w6 s_w7 s_w8 s_e1 s_e2 s_e3 s_e4 s_e5 s_e6 s_e7 s_e8 0 row rs=3.604 cs=76.5f
xrow_sb sb sb_w1 sb_w2 sb_w3 sb_w4 sb_w5 sb_w6 sb_w7 sb_w8 sb_e1 sb_e2 sb_e3 sb_e4 sb_e5 sb_e6 sb_e7 sb_e8 0 row rs=3.604 cs=74.0f
xrow_l l l_w1 l_w2 l_w3 l_w4 l_w5 l_w6 l_w7 l_w8 l_e1 l_e2 l_e3 l_e4 l_e5 l_e6 l_e7 l_e8 0 row rs=3.090 cs=155.8f
xrow_lb lb lb_w1 lb_w2 lb_w3 lb_w4 lb_w5 lb_w6 lb_w7 lb_w8 lb_e1 lb_e2 lb_e3 lb_e4 lb_e5 lb_e6 lb_e7 lb_e8 0 row rs=3.604 cs=88.7f

* LATCH INPUTS
* Alternating decisions, so the loads switch as they do in use.
vldp ldsrcp 0 pulse({0.75-vload/2} {0.75+vload/2} {tfall0+1n} 0.5n 0.5n {per-0.5n} {2*per})
vldn ldsrcn 0 pulse({0.75+vload/2} {0.75-vload/2} {tfall0+1n} 0.5n 0.5n {per-0.5n} {2*per})
rldp ldsrcp ldp 1k
rldn ldsrcn ldn 1k

* LATCH ROW
xload0 ldp ldn s_w1 sb_w1 l_w1 lb_w1 ld0 ldb0 vdda 0 latch
xload1 ldp ldn s_w1 sb_w1 l_w1 lb_w1 ld1 ldb1 vdda 0 latch
xload2 ldp ldn s_w1 sb_w1 l_w1 lb_w1 ld2 ldb2 vdda 0 latch
xload3 ldp ldn s_w1 sb_w1 l_w1 lb_w1 ld3 ldb3 vdda 0 latch
xload4 ldp ldn s_w2 sb_w2 l_w2 lb_w2 ld4 ldb4 vdda 0 latch
xload5 ldp ldn s_w2 sb_w2 l_w2 lb_w2 ld5 ldb5 vdda 0 latch
xload6 ldp ldn s_w2 sb_w2 l_w2 lb_w2 ld6 ldb6 vdda 0 latch
xload7 ldp ldn s_w2 sb_w2 l_w2 lb_w2 ld7 ldb7 vdda 0 latch
xload8 ldp ldn s_w3 sb_w3 l_w3 lb_w3 ld8 ldb8 vdda 0 latch
xload9 ldp ldn s_w3 sb_w3 l_w3 lb_w3 ld9 ldb9 vdda 0 latch
xload10 ldp ldn s_w3 sb_w3 l_w3 lb_w3 ld10 ldb10 vdda 0 latch
xload11 ldp ldn s_w3 sb_w3 l_w3 lb_w3 ld11 ldb11 vdda 0 latch
xload12 ldp ldn s_w4 sb_w4 l_w4 lb_w4 ld12 ldb12 vdda 0 latch
xload13 ldp ldn s_w4 sb_w4 l_w4 lb_w4 ld13 ldb13 vdda 0 latch
xload14 ldp ldn s_w4 sb_w4 l_w4 lb_w4 ld14 ldb14 vdda 0 latch
xload15 ldp ldn s_w4 sb_w4 l_w4 lb_w4 ld15 ldb15 vdda 0 latch
xload16 ldp ldn s_w5 sb_w5 l_w5 lb_w5 ld16 ldb16 vdda 0 latch
xload17 ldp ldn s_w5 sb_w5 l_w5 lb_w5 ld17 ldb17 vdda 0 latch
xload18 ldp ldn s_w5 sb_w5 l_w5 lb_w5 ld18 ldb18 vdda 0 latch
xload19 ldp ldn s_w5 sb_w5 l_w5 lb_w5 ld19 ldb19 vdda 0 latch
xload20 ldp ldn s_w6 sb_w6 l_w6 lb_w6 ld20 ldb20 vdda 0 latch
xload21 ldp ldn s_w6 sb_w6 l_w6 lb_w6 ld21 ldb21 vdda 0 latch
xload22 ldp ldn s_w6 sb_w6 l_w6 lb_w6 ld22 ldb22 vdda 0 latch
xload23 ldp ldn s_w6 sb_w6 l_w6 lb_w6 ld23 ldb23 vdda 0 latch
xload24 ldp ldn s_w7 sb_w7 l_w7 lb_w7 ld24 ldb24 vdda 0 latch
xload25 ldp ldn s_w7 sb_w7 l_w7 lb_w7 ld25 ldb25 vdda 0 latch
xload26 ldp ldn s_w7 sb_w7 l_w7 lb_w7 ld26 ldb26 vdda 0 latch
xload27 ldp ldn s_w7 sb_w7 l_w7 lb_w7 ld27 ldb27 vdda 0 latch
xload28 ldp ldn s_w8 sb_w8 l_w8 lb_w8 ld28 ldb28 vdda 0 latch
xload29 ldp ldn s_w8 sb_w8 l_w8 lb_w8 ld29 ldb29 vdda 0 latch
xload30 ldp ldn s_w8 sb_w8 l_w8 lb_w8 ld30 ldb30 vdda 0 latch
xload31 ldp ldn s_e1 sb_e1 l_e1 lb_e1 ld31 ldb31 vdda 0 latch
xload32 ldp ldn s_e1 sb_e1 l_e1 lb_e1 ld32 ldb32 vdda 0 latch
xload33 ldp ldn s_e1 sb_e1 l_e1 lb_e1 ld33 ldb33 vdda 0 latch
xload34 ldp ldn s_e1 sb_e1 l_e1 lb_e1 ld34 ldb34 vdda 0 latch
xload35 ldp ldn s_e2 sb_e2 l_e2 lb_e2 ld35 ldb35 vdda 0 latch
xload36 ldp ldn s_e2 sb_e2 l_e2 lb_e2 ld36 ldb36 vdda 0 latch
xload37 ldp ldn s_e2 sb_e2 l_e2 lb_e2 ld37 ldb37 vdda 0 latch
xload38 ldp ldn s_e2 sb_e2 l_e2 lb_e2 ld38 ldb38 vdda 0 latch
xload39 ldp ldn s_e3 sb_e3 l_e3 lb_e3 ld39 ldb39 vdda 0 latch
xload40 ldp ldn s_e3 sb_e3 l_e3 lb_e3 ld40 ldb40 vdda 0 latch
xload41 ldp ldn s_e3 sb_e3 l_e3 lb_e3 ld41 ldb41 vdda 0 latch
xload42 ldp ldn s_e3 sb_e3 l_e3 lb_e3 ld42 ldb42 vdda 0 latch
xload43 ldp ldn s_e4 sb_e4 l_e4 lb_e4 ld43 ldb43 vdda 0 latch
xload44 ldp ldn s_e4 sb_e4 l_e4 lb_e4 ld44 ldb44 vdda 0 latch
xload45 ldp ldn s_e4 sb_e4 l_e4 lb_e4 ld45 ldb45 vdda 0 latch
xload46 ldp ldn s_e4 sb_e4 l_e4 lb_e4 ld46 ldb46 vdda 0 latch
xload47 ldp ldn s_e5 sb_e5 l_e5 lb_e5 ld47 ldb47 vdda 0 latch
xload48 ldp ldn s_e5 sb_e5 l_e5 lb_e5 ld48 ldb48 vdda 0 latch
xload49 ldp ldn s_e5 sb_e5 l_e5 lb_e5 ld49 ldb49 vdda 0 latch
xload50 ldp ldn s_e5 sb_e5 l_e5 lb_e5 ld50 ldb50 vdda 0 latch
xload51 ldp ldn s_e6 sb_e6 l_e6 lb_e6 ld51 ldb51 vdda 0 latch
xload52 ldp ldn s_e6 sb_e6 l_e6 lb_e6 ld52 ldb52 vdda 0 latch
xload53 ldp ldn s_e6 sb_e6 l_e6 lb_e6 ld53 ldb53 vdda 0 latch
xload54 ldp ldn s_e6 sb_e6 l_e6 lb_e6 ld54 ldb54 vdda 0 latch
xload55 ldp ldn s_e7 sb_e7 l_e7 lb_e7 ld55 ldb55 vdda 0 latch
xload56 ldp ldn s_e7 sb_e7 l_e7 lb_e7 ld56 ldb56 vdda 0 latch
xload57 ldp ldn s_e7 sb_e7 l_e7 lb_e7 ld57 ldb57 vdda 0 latch
xload58 ldp ldn s_e7 sb_e7 l_e7 lb_e7 ld58 ldb58 vdda 0 latch
xload59 ldp ldn s_e8 sb_e8 l_e8 lb_e8 ld59 ldb59 vdda 0 latch
xload60 ldp ldn s_e8 sb_e8 l_e8 lb_e8 ld60 ldb60 vdda 0 latch
xload61 ldp ldn s_e8 sb_e8 l_e8 lb_e8 ld61 ldb61 vdda 0 latch
xload62 ldp ldn s_e8 sb_e8 l_e8 lb_e8 ld62 ldb62 vdda 0 latch

* ANALYSIS
.tran 50p {tfall0+4*per}
.save v(s_e1) v(s_e8) v(sb_e1) v(sb_e8) v(l_e1) v(l_e8) v(lb_e1) v(lb_e8) i(vclk)

* EDGES AT THE FAR END
* Measured in the third period, 10 to 90 percent.
.meas tran s_fall TRIG v(s_e8) VAL={0.9*vdd} TD={tfall0+2*per-1n} FALL=1 TARG v(s_e8) VAL={0.1*vdd} TD={tfall0+2*per-1n} FALL=1
.meas tran sb_rise TRIG v(sb_e8) VAL={0.1*vdd} TD={tfall0+2*per-1n} RISE=1 TARG v(sb_e8) VAL={0.9*vdd} TD={tfall0+2*per-1n} RISE=1
.meas tran l_rise TRIG v(l_e8) VAL={0.1*vdd} TD={tfall0+2*per-1n} RISE=1 TARG v(l_e8) VAL={0.9*vdd} TD={tfall0+2*per-1n} RISE=1
.meas tran lb_fall TRIG v(lb_e8) VAL={0.9*vdd} TD={tfall0+2*per-1n} FALL=1 TARG v(lb_e8) VAL={0.1*vdd} TD={tfall0+2*per-1n} FALL=1
.meas tran l_fall TRIG v(l_e8) VAL={0.9*vdd} TD={tfall0+2*per+per/2-1n} FALL=1 TARG v(l_e8) VAL={0.1*vdd} TD={tfall0+2*per+per/2-1n} FALL=1
.meas tran lb_rise TRIG v(lb_e8) VAL={0.1*vdd} TD={tfall0+2*per+per/2-1n} RISE=1 TARG v(lb_e8) VAL={0.9*vdd} TD={tfall0+2*per+per/2-1n} RISE=1
.meas tran s_rise TRIG v(s_e8) VAL={0.1*vdd} TD={tfall0+2*per+per/2-1n} RISE=1 TARG v(s_e8) VAL={0.9*vdd} TD={tfall0+2*per+per/2-1n} RISE=1
.meas tran sb_fall TRIG v(sb_e8) VAL={0.9*vdd} TD={tfall0+2*per+per/2-1n} FALL=1 TARG v(sb_e8) VAL={0.1*vdd} TD={tfall0+2*per+per/2-1n} FALL=1
.meas tran s_fall_ns param='1e9*s_fall'
.meas tran sb_rise_ns param='1e9*sb_rise'
.meas tran l_rise_ns param='1e9*l_rise'
.meas tran lb_fall_ns param='1e9*lb_fall'
.meas tran l_fall_ns param='1e9*l_fall'
.meas tran lb_rise_ns param='1e9*lb_rise'
.meas tran s_rise_ns param='1e9*s_rise'
.meas tran sb_fall_ns param='1e9*sb_fall'
.meas tran edge_max_ns param='1e9*max(max(max(s_fall,sb_rise),max(l_rise,lb_fall)),max(max(l_fall,lb_rise),max(s_rise,sb_fall)))'

* NON-OVERLAP
* Between the half-supply crossings at the same latch, near and far.
.meas tran t_sf_e1 WHEN v(s_e1)={vdd/2} TD={tfall0+2*per-1n} FALL=1
.meas tran t_sbr_e1 WHEN v(sb_e1)={vdd/2} TD={tfall0+2*per-1n} RISE=1
.meas tran t_lr_e1 WHEN v(l_e1)={vdd/2} TD={tfall0+2*per-1n} RISE=1
.meas tran t_lf_e1 WHEN v(l_e1)={vdd/2} TD={tfall0+2*per+per/2-1n} FALL=1
.meas tran t_sr_e1 WHEN v(s_e1)={vdd/2} TD={tfall0+2*per+per/2-1n} RISE=1
.meas tran t_sbf_e1 WHEN v(sb_e1)={vdd/2} TD={tfall0+2*per+per/2-1n} FALL=1
.meas tran t_sf_e8 WHEN v(s_e8)={vdd/2} TD={tfall0+2*per-1n} FALL=1
.meas tran t_sbr_e8 WHEN v(sb_e8)={vdd/2} TD={tfall0+2*per-1n} RISE=1
.meas tran t_lr_e8 WHEN v(l_e8)={vdd/2} TD={tfall0+2*per-1n} RISE=1
.meas tran t_lf_e8 WHEN v(l_e8)={vdd/2} TD={tfall0+2*per+per/2-1n} FALL=1
.meas tran t_sr_e8 WHEN v(s_e8)={vdd/2} TD={tfall0+2*per+per/2-1n} RISE=1
.meas tran t_sbf_e8 WHEN v(sb_e8)={vdd/2} TD={tfall0+2*per+per/2-1n} FALL=1
.meas tran nonoverlap_fire_ns param='1e9*min(min(t_lr_e1-t_sf_e1,t_lr_e1-t_sbr_e1),min(t_lr_e8-t_sf_e8,t_lr_e8-t_sbr_e8))'
.meas tran nonoverlap_track_ns param='1e9*min(min(t_sr_e1-t_lf_e1,t_sbf_e1-t_lf_e1),min(t_sr_e8-t_lf_e8,t_sbf_e8-t_lf_e8))'
.meas tran s_sb_skew_ps param='1e12*max(abs(t_sbr_e8-t_sf_e8),abs(t_sbf_e8-t_sr_e8))'

* SKEW ALONG THE ROW
* First latch tap against the far end, on every phase edge.
.meas tran t_lbf_e1 WHEN v(lb_e1)={vdd/2} TD={tfall0+2*per-1n} FALL=1
.meas tran t_lbf_e8 WHEN v(lb_e8)={vdd/2} TD={tfall0+2*per-1n} FALL=1
.meas tran t_lbr_e1 WHEN v(lb_e1)={vdd/2} TD={tfall0+2*per+per/2-1n} RISE=1
.meas tran t_lbr_e8 WHEN v(lb_e8)={vdd/2} TD={tfall0+2*per+per/2-1n} RISE=1
.meas tran skew_ps param='1e12*max(max(max(max(max(max(max(t_sf_e8-t_sf_e1,t_sbr_e8-t_sbr_e1),t_lr_e8-t_lr_e1),t_lbf_e8-t_lbf_e1),t_lf_e8-t_lf_e1),t_sr_e8-t_sr_e1),t_sbf_e8-t_sbf_e1),t_lbr_e8-t_lbr_e1)'

* POWER
* Two whole periods from the clock generator's own supply, drawn wiring included.
.meas tran clock_charge INTEG i(vclk) FROM={tfall0+per-1n} TO={tfall0+3*per-1n}
.meas tran clock_power_mw param='-1e3*clock_charge*vdd/(2*per)'
.meas tran switched_pf param='-1e12*clock_charge/(2*vdd)'

.end
