* lahflash6 full-scale step settling
* Four steps, each ending at the falling clk edge at the pin of conversion m, at
* (m + 0.5)/fclk + 50 ps: -30.75 to +30.75 LSB at conversion 8 and back at 16, then
* from each end of the range (250 mV) to 0.1 pin LSB past the outer threshold at
* the far end (237.6 mV) at conversions 24 and 32. The post script takes the
* step centres, 106.05, 206.05, 306.05 and 406.05 ns for 80 MHz.
.param fclk=80e6
.include tb/converter.inc
.func edge(m) {(m + 0.5)*tclk + 50p}

* LEVELS
* 237.6 mV is 31.1 LSB of the 7.64 mV pin LSB at slow, inside the top code with
* 0.1 LSB to spare, so a lag of just over 1 LSB costs two codes.
.param low={-30.75*lsb} high={30.75*lsb}
.param full=0.25 near=0.2376

* STEPS
.param tup={edge(8) - 0.5*tedge} tdown={edge(16) - 0.5*tedge}
.param ttop={edge(24) - 0.5*tedge} tbottom={edge(32) - 0.5*tedge}
.param tstop={40*tclk}

* The moves to the range ends come 1 ns after the last conversion before the
* next step and take 1 ns, so each step's final code is read at its own level.
vstep vdiff 0 pwl(0 {low} {tup - 0.5*tedge} {low} {tup + 0.5*tedge} {high}
+ {tdown - 0.5*tedge} {high} {tdown + 0.5*tedge} {low}
+ {edge(23) + 1n} {low} {edge(23) + 2n} {-full}
+ {ttop - 0.5*tedge} {-full} {ttop + 0.5*tedge} {near}
+ {edge(31) + 1n} {near} {edge(31) + 2n} {full}
+ {tbottom - 0.5*tedge} {full} {tbottom + 0.5*tedge} {-near})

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
