* lahflash6 analog power with a full-scale sine
* A 10 MHz sine at 0.99 of full scale, so every comparator toggles. Power is taken
* over 32 whole clock periods from 20 periods on, at vdda, vssa, both references
* and ibias.
.param fclk=80e6
.include tb/converter.inc
.param tstop={53*tclk}
vsine vdiff 0 sin(0 {0.99*32*lsb} {fclk/8})

.save v(clk) v(vdda) i(vsense_dda) v(vssa) i(vsense_ssa) v(vrefh) i(vsense_refh) v(vrefl) i(vsense_refl)
+ v(ibias) i(vsense_bias)
.tran 100p {tstop}

.control
set wr_singlescale
set wr_vecnames
run
wrdata power.txt v(clk) v(vdda) i(vsense_dda) v(vssa) i(vsense_ssa) v(vrefh) i(vsense_refh) v(vrefl) i(vsense_refl) v(ibias) i(vsense_bias)
.endc
