* lahflash6 ramp under supply noise in phase and on each rail alone, one half of the range
* Segment 1 takes the lower 67 levels, segment 2 the upper 67, overlapping by two.
* Group 0 is quiet. Group 1 puts the square wave on vdda and vssa in phase, group 2
* on vdda alone and group 3 on vssa alone.
.param fclk=80e6 segment=1
.include tb/converter.inc
.include tb/staircase.inc
.param first={65*(segment - 1)} nconv=67 ngroups=4
.param noise=30m dd1=1 ss1=1 dd2=1 ss3=1
.param tstop={(nwarm + ngroups*nconv + 3)*tclk}

.save v(clk) v(srcp) v(srcn) v(vrefh) v(vrefl) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.tran 100p {tstop}

.control
set wr_singlescale
set wr_vecnames
run
wrdata supply.txt v(clk) v(srcp) v(srcn) v(vrefh) v(vrefl) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.endc
