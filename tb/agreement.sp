* lahflash6 agreement bench, the quiet pass of one ramp segment on transistors
* tb/agreement.py runs this deck on signoff's header and netlist, with segment set
* after it, and converts the same levels in the model.
.param fclk=80e6 segment=1
.include tb/converter.inc
.include tb/staircase.inc
.param passes=1 nconv=67 nhold=2
.param first={(segment - 1)*(132 - nconv)}
.param tstop={(nwarm + passes*(nhold + nconv) + 2)*tclk}

.save v(clk) v(srcp) v(srcn) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(vrefh) v(vrefl)
* The largest step is 1 ns, as in tb/ramp.sp.
.tran 200p {tstop} 0 1n

.control
set wr_singlescale
set wr_vecnames
run
wrdata agreement.txt v(clk) v(srcp) v(srcn) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(vrefh) v(vrefl)
echo model_deck_done
.endc
