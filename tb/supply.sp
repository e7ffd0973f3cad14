* lahflash6 ramp under supply and return noise, one half of the range
* Segment 1 takes the lower 67 levels, segment 2 the upper 67, overlapping by two.
* Group 0 is quiet and group 1 puts the square wave on vdda and vssa in phase.
* Each rail alone is in supply_rails.sp, which is too long for CI.
.param fclk=80e6 segment=1
.include tb/converter.inc
.include tb/staircase.inc
.param first={65*(segment - 1)} nconv=67 ngroups=2
.param noise=30m dd1=1 ss1=1
.param tstop={(nwarm + ngroups*nconv + 3)*tclk}

.save v(clk) v(srcp) v(srcn) v(vrefh) v(vrefl) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.tran 100p {tstop}

.control
set wr_singlescale
set wr_vecnames
run
wrdata supply.txt v(clk) v(srcp) v(srcn) v(vrefh) v(vrefl) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.endc
