* latch: decision time, errors and energy behind the clock generator

.include cells/latch.spice
.include cells/clockgen.spice

.param per=12.5n tfall0=2n vdiff=1m vload=10m

* OPERATING POINT
* The clock driver's non-overlap gates hold each phase with its opposite, and at
* slow its operating point can fail in every stepping method. A 1 Tohm shunt on
* every node keeps the matrix regular, as in the converter decks.
.option rshunt=1e12

* SUPPLIES
vdda vdda 0 {vdd}
vdut vddut 0 {vdd}
vclk vdclk 0 {vdd}

* CLOCK
* 50 ohm source with 100 ps edges, high for track
vclock clksrc 0 pulse({vdd} 0 {tfall0} 100p 100p {per/2-100p} {per})
rclock clksrc clk 50
xclock clk s sb l lb vdclk 0 clockgen

* CLOCK ROW
* Wire estimate per phase: 2 x 500 um of 1 um Metal3 from the centre, 0.09 ohm/um and
* 0.2 fF/um, in eight sections a side with four latches on each tap.
.subckt row mid w1 w2 w3 w4 w5 w6 w7 w8 e1 e2 e3 e4 e5 e6 e7 e8 vssa
rw1 mid w1 5.6
cw1 w1 vssa 12.5f
rw2 w1 w2 5.6
cw2 w2 vssa 12.5f
rw3 w2 w3 5.6
cw3 w3 vssa 12.5f
rw4 w3 w4 5.6
cw4 w4 vssa 12.5f
rw5 w4 w5 5.6
cw5 w5 vssa 12.5f
rw6 w5 w6 5.6
cw6 w6 vssa 12.5f
rw7 w6 w7 5.6
cw7 w7 vssa 12.5f
rw8 w7 w8 5.6
cw8 w8 vssa 12.5f
re1 mid e1 5.6
ce1 e1 vssa 12.5f
re2 e1 e2 5.6
ce2 e2 vssa 12.5f
re3 e2 e3 5.6
ce3 e3 vssa 12.5f
re4 e3 e4 5.6
ce4 e4 vssa 12.5f
re5 e4 e5 5.6
ce5 e5 vssa 12.5f
re6 e5 e6 5.6
ce6 e6 vssa 12.5f
re7 e6 e7 5.6
ce7 e7 vssa 12.5f
re8 e7 e8 5.6
ce8 e8 vssa 12.5f
.ends row

xrow_s s s_w1 s_w2 s_w3 s_w4 s_w5 s_w6 s_w7 s_w8 s_e1 s_e2 s_e3 s_e4 s_e5 s_e6 s_e7 s_e8 0 row
xrow_sb sb sb_w1 sb_w2 sb_w3 sb_w4 sb_w5 sb_w6 sb_w7 sb_w8 sb_e1 sb_e2 sb_e3 sb_e4 sb_e5 sb_e6 sb_e7 sb_e8 0 row
xrow_l l l_w1 l_w2 l_w3 l_w4 l_w5 l_w6 l_w7 l_w8 l_e1 l_e2 l_e3 l_e4 l_e5 l_e6 l_e7 l_e8 0 row
xrow_lb lb lb_w1 lb_w2 lb_w3 lb_w4 lb_w5 lb_w6 lb_w7 lb_w8 lb_e1 lb_e2 lb_e3 lb_e4 lb_e5 lb_e6 lb_e7 lb_e8 0 row

* PREAMP STAND-IN
* 10 kohm and 100 fF per side in place of a preamp output. The sign of the
* input alternates every conversion and the common mode steps from 0.6 V to 0.9 V.
vinp srcp 0 pwl(0 {0.6-vdiff/2} 3n {0.6-vdiff/2} 3.5n {0.6+vdiff/2} 15.5n {0.6+vdiff/2} 16n {0.6-vdiff/2} 28n {0.6-vdiff/2} 28.5n {0.6+vdiff/2} 40.5n {0.6+vdiff/2} 41n {0.6-vdiff/2} 53n {0.6-vdiff/2} 53.5n {0.6+vdiff/2} 65.5n {0.6+vdiff/2} 66n {0.6-vdiff/2} 78n {0.6-vdiff/2} 78.5n {0.9+vdiff/2} 90.5n {0.9+vdiff/2} 91n {0.9-vdiff/2} 103n {0.9-vdiff/2} 103.5n {0.9+vdiff/2} 115.5n {0.9+vdiff/2} 116n {0.9-vdiff/2} 128n {0.9-vdiff/2} 128.5n {0.9+vdiff/2} 140.5n {0.9+vdiff/2} 141n {0.9-vdiff/2})
vinn srcn 0 pwl(0 {0.6+vdiff/2} 3n {0.6+vdiff/2} 3.5n {0.6-vdiff/2} 15.5n {0.6-vdiff/2} 16n {0.6+vdiff/2} 28n {0.6+vdiff/2} 28.5n {0.6-vdiff/2} 40.5n {0.6-vdiff/2} 41n {0.6+vdiff/2} 53n {0.6+vdiff/2} 53.5n {0.6-vdiff/2} 65.5n {0.6-vdiff/2} 66n {0.6+vdiff/2} 78n {0.6+vdiff/2} 78.5n {0.9-vdiff/2} 90.5n {0.9-vdiff/2} 91n {0.9+vdiff/2} 103n {0.9+vdiff/2} 103.5n {0.9-vdiff/2} 115.5n {0.9-vdiff/2} 116n {0.9+vdiff/2} 128n {0.9+vdiff/2} 128.5n {0.9-vdiff/2} 140.5n {0.9-vdiff/2} 141n {0.9+vdiff/2})
rsp srcp inp 10k
csp inp 0 100f
rsn srcn inn 10k
csn inn 0 100f

* LOAD LATCH INPUTS
vldp ldsrcp 0 pwl(0 {0.6-vload/2} 3n {0.6-vload/2} 3.5n {0.6+vload/2} 15.5n {0.6+vload/2} 16n {0.6-vload/2} 28n {0.6-vload/2} 28.5n {0.6+vload/2} 40.5n {0.6+vload/2} 41n {0.6-vload/2} 53n {0.6-vload/2} 53.5n {0.6+vload/2} 65.5n {0.6+vload/2} 66n {0.6-vload/2} 78n {0.6-vload/2} 78.5n {0.9+vload/2} 90.5n {0.9+vload/2} 91n {0.9-vload/2} 103n {0.9-vload/2} 103.5n {0.9+vload/2} 115.5n {0.9+vload/2} 116n {0.9-vload/2} 128n {0.9-vload/2} 128.5n {0.9+vload/2} 140.5n {0.9+vload/2} 141n {0.9-vload/2})
vldn ldsrcn 0 pwl(0 {0.6+vload/2} 3n {0.6+vload/2} 3.5n {0.6-vload/2} 15.5n {0.6-vload/2} 16n {0.6+vload/2} 28n {0.6+vload/2} 28.5n {0.6-vload/2} 40.5n {0.6-vload/2} 41n {0.6+vload/2} 53n {0.6+vload/2} 53.5n {0.6-vload/2} 65.5n {0.6-vload/2} 66n {0.6+vload/2} 78n {0.6+vload/2} 78.5n {0.9-vload/2} 90.5n {0.9-vload/2} 91n {0.9+vload/2} 103n {0.9+vload/2} 103.5n {0.9-vload/2} 115.5n {0.9-vload/2} 116n {0.9+vload/2} 128n {0.9+vload/2} 128.5n {0.9-vload/2} 140.5n {0.9-vload/2} 141n {0.9+vload/2})
rldp ldsrcp ldp 1k
rldn ldsrcn ldn 1k

* LATCH ROW
* The latch under test sits at the far east end of the row, on its own supply.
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
xdut inp inn s_e8 sb_e8 l_e8 lb_e8 out outb vddut 0 latch
cw_out out 0 5f
cw_outb outb 0 5f

* ANALYSIS
.tran 50p {tfall0+13*per}
.save v(out) v(s_e8) i(vdut)

* DECISION TIME
.meas tran dec1 TRIG v(s_e8) VAL={vdd/2} TD={tfall0+1*per} FALL=1 TARG v(out) VAL={vdd/2} TD={tfall0+1*per} RISE=1
.meas tran dec2 TRIG v(s_e8) VAL={vdd/2} TD={tfall0+2*per} FALL=1 TARG v(out) VAL={vdd/2} TD={tfall0+2*per} FALL=1
.meas tran dec3 TRIG v(s_e8) VAL={vdd/2} TD={tfall0+3*per} FALL=1 TARG v(out) VAL={vdd/2} TD={tfall0+3*per} RISE=1
.meas tran dec4 TRIG v(s_e8) VAL={vdd/2} TD={tfall0+4*per} FALL=1 TARG v(out) VAL={vdd/2} TD={tfall0+4*per} FALL=1
.meas tran dec5 TRIG v(s_e8) VAL={vdd/2} TD={tfall0+5*per} FALL=1 TARG v(out) VAL={vdd/2} TD={tfall0+5*per} RISE=1
.meas tran dec6 TRIG v(s_e8) VAL={vdd/2} TD={tfall0+6*per} FALL=1 TARG v(out) VAL={vdd/2} TD={tfall0+6*per} FALL=1
.meas tran dec7 TRIG v(s_e8) VAL={vdd/2} TD={tfall0+7*per} FALL=1 TARG v(out) VAL={vdd/2} TD={tfall0+7*per} RISE=1
.meas tran dec8 TRIG v(s_e8) VAL={vdd/2} TD={tfall0+8*per} FALL=1 TARG v(out) VAL={vdd/2} TD={tfall0+8*per} FALL=1
.meas tran dec9 TRIG v(s_e8) VAL={vdd/2} TD={tfall0+9*per} FALL=1 TARG v(out) VAL={vdd/2} TD={tfall0+9*per} RISE=1
.meas tran dec10 TRIG v(s_e8) VAL={vdd/2} TD={tfall0+10*per} FALL=1 TARG v(out) VAL={vdd/2} TD={tfall0+10*per} FALL=1
.meas tran dec11 TRIG v(s_e8) VAL={vdd/2} TD={tfall0+11*per} FALL=1 TARG v(out) VAL={vdd/2} TD={tfall0+11*per} RISE=1
.meas tran dec12 TRIG v(s_e8) VAL={vdd/2} TD={tfall0+12*per} FALL=1 TARG v(out) VAL={vdd/2} TD={tfall0+12*per} FALL=1
.meas tran decision_ns param='1e9*max(max(max(max(max(max(max(max(max(max(max(dec1,dec2),dec3),dec4),dec5),dec6),dec7),dec8),dec9),dec10),dec11),dec12)'

* ERRORS
* The output is read just before the next sampling instant, after a whole track phase.
.meas tran held1 FIND v(out) AT={tfall0+1*per+12.2n}
.meas tran held2 FIND v(out) AT={tfall0+2*per+12.2n}
.meas tran held3 FIND v(out) AT={tfall0+3*per+12.2n}
.meas tran held4 FIND v(out) AT={tfall0+4*per+12.2n}
.meas tran held5 FIND v(out) AT={tfall0+5*per+12.2n}
.meas tran held6 FIND v(out) AT={tfall0+6*per+12.2n}
.meas tran held7 FIND v(out) AT={tfall0+7*per+12.2n}
.meas tran held8 FIND v(out) AT={tfall0+8*per+12.2n}
.meas tran held9 FIND v(out) AT={tfall0+9*per+12.2n}
.meas tran held10 FIND v(out) AT={tfall0+10*per+12.2n}
.meas tran held11 FIND v(out) AT={tfall0+11*per+12.2n}
.meas tran held12 FIND v(out) AT={tfall0+12*per+12.2n}
.meas tran errors param='(held1<vdd/2)+(held2>vdd/2)+(held3<vdd/2)+(held4>vdd/2)+(held5<vdd/2)+(held6>vdd/2)+(held7<vdd/2)+(held8>vdd/2)+(held9<vdd/2)+(held10>vdd/2)+(held11<vdd/2)+(held12>vdd/2)'

* ENERGY
* Twelve whole periods of the latch under test, switches excluded.
.meas tran charge INTEG i(vdut) FROM={tfall0+per-0.3n} TO={tfall0+12*per+12.2n}
.meas tran energy_fj param='-1e15*charge*vdd/12'

.end
