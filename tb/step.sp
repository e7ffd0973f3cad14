* lahflash6 full-scale step settling
* The input steps from -30.75 to +30.75 LSB and back. Each step is centred 0.25 ns
* before the falling clk edge at the pin of conversions 8 and 16, at 106.05 ns and
* 206.05 ns for 80 MHz.
.param fclk=80e6
.include tb/converter.inc
.param low={-30.75*lsb} high={30.75*lsb}
.param tup={8.5*tclk + 50p - 0.25n} tdown={16.5*tclk + 50p - 0.25n}
.param tstop={27*tclk}
vstep vdiff 0 pwl(0 {low} {tup - 0.5*tedge} {low} {tup + 0.5*tedge} {high} {tdown - 0.5*tedge} {high}
+ {tdown + 0.5*tedge} {low})

.save v(clk) v(srcp) v(srcn) v(vrefh) v(vrefl) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
* The largest step is 1 ns, as in tb/ramp.sp: at slow the same codes in every period
* as with 100 ps, with 18 % fewer time points (design notes, Simulator settings).
.tran 100p {tstop} 0 1n

.control
set wr_singlescale
set wr_vecnames
run
wrdata step.txt v(clk) v(srcp) v(srcn) v(vrefh) v(vrefl) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.endc
