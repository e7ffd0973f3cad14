* CELLS
.include cells/ladder.spice
.include cells/preamp.spice
.include cells/latch.spice
.include cells/slice.spice
.include cells/bias.spice
.include cells/clockgen.spice
.include cells/flash.spice
.include tb/encoder_cosim.inc

* OPERATING POINT
* Gmin stepping can meet a singular matrix at a device's internal noise node, and
* then fails on the whole array. A 1 Tohm shunt on every node keeps it regular.
.option rshunt=1e12

* INTEGRATION
* Only codes are judged here, so reltol is looser than the sign-off's 3e-4, for
* 27 % fewer time points and the same codes. Keep gear: the trapezoidal rule's
* rejected steps sent the encoder co-simulation back in time at fast.
.option reltol=1e-3

* TIMING
* Conversion m samples at the falling clk edge at (m + 0.5)/fclk. Its input level
* starts to move 1 ns after the edge before, so it has nearly a whole period to settle.
.param tclk={1/fclk}
.param lsb={0.25/32}
.param tedge=0.5n
.param tlead=1n

* PASSES
* Warm-up conversions, then passes of nhold + nconv conversions. A pass starts at
* the rising clk edge of its first conversion. Decks set these after this file.
.param nwarm=6 nhold=0 nconv=1 passes=1
.func pass_start(p) {(nwarm + (p - 1)*(nhold + nconv))*tclk}

* SUPPLIES
* The square wave runs from the start, asynchronous to the clock. Pass 1 is quiet,
* pass 2 puts the wave on vdda and vssa in phase, pass 3 on vdda alone and pass 4 on
* vssa alone. It fades in and out over 1 ns at the ends of its pass, so that no
* source jumps and the last latch decision of a pass sees only that pass's noise.
.param noise=0 fnoise=20.4e6
.func ramp1n(t) {max(0, min(1, t/1n))}
.func window(t, p) {p > passes ? 0 : ramp1n(t - pass_start(p)) - ramp1n(t - pass_start(p + 1))}
.func gate_dd(t) {window(t, 2) + window(t, 3)}
.func gate_ss(t) {window(t, 2) + window(t, 4)}
vsquare square 0 pulse(-1 1 0 1n 1n {0.5/fnoise - 1n} {1/fnoise})
rsquare square 0 1k
vdda_dc vdda_quiet 0 {vdd}
bdda vdda_src vdda_quiet v = {noise/2}*v(square)*gate_dd(time)
bssa vssa_src 0 v = {noise/2}*v(square)*gate_ss(time)
rdda vdda_src vdda_sense 0.2
rssa vssa_src vssa_sense 0.2
vsense_dda vdda_sense vdda 0
vsense_ssa vssa_sense vssa 0
vddd_dc vddd 0 {vddd}

* REFERENCES AND BIAS
* The vsense sources read the current into each pin.
vrefh_dc vrefh_src 0 0.925
vrefl_dc vrefl_src 0 0.675
rrefh vrefh_src vrefh_sense 10
rrefl vrefl_src vrefl_sense 10
vsense_refh vrefh_sense vrefh 0
vsense_refl vrefl_sense vrefl 0
ibias_dc 0 ibias_src 20u
ribias ibias_src 0 10meg
vsense_bias ibias_src ibias 0

* CLOCK AND RESET
* High is track. 50 ohm source with 100 ps edges.
vclk clk_src 0 pulse({vdd} 0 {0.5*tclk} 100p 100p {0.5*tclk-100p} {tclk})
rclk clk_src clk 50
vrst rstn_src 0 pwl(0 0 {2*tclk} 0 {2*tclk+100p} {vddd})
rrst rstn_src rstn 1k

* INPUT
* Each side comes from 200 ohm.
binp srcp 0 v = 0.8 + v(vdiff)/2
binn srcn 0 v = 0.8 - v(vdiff)/2
rinp srcp vinp 200
rinn srcn vinn 200

* CONVERTER
xadc vinp vinn vrefh vrefl ibias clk therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19
+ therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31
+ therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43
+ therm44 therm45 therm46 therm47 therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55
+ therm56 therm57 therm58 therm59 therm60 therm61 therm62 vdda vssa flash
