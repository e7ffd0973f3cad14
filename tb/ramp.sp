* lahflash6 converter bench, one segment of the ramp, quiet and under supply noise
* Segment 1 holds the lower 67 half-LSB levels and segment 2 the upper 67, overlapping
* by two. Passes 3 and 4 (noise on vdda alone, on vssa alone) are make supply-rails.
.param fclk=80e6 segment=1
.include tb/converter.inc
.include tb/staircase.inc
.param passes=2 nconv=67 nhold=2
.param first={(segment - 1)*(132 - nconv)}  $ segment leads, where signoff looks for it
.param noise=30m
.param tstop={(nwarm + passes*(nhold + nconv) + 2)*tclk}
.include tb/operating_point.inc

.save v(op_vds_a0) v(op_vds_b0) v(op_vds_a31) v(op_vds_b31) v(op_tail_a0) v(op_tail_b0)
+ v(op_tail_a31) v(op_tail_b31) v(op_cm0) v(op_cm31)
.save v(clk) v(srcp) v(srcn) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(vdda) v(vssa) v(vrefh) v(vrefl) v(ibias)
+ i(vsense_dda) i(vsense_ssa) i(vsense_refh) i(vsense_refl) i(vsense_bias)
* The largest step is 1 ns: segment 1 at typical gave the same codes as with 200 ps
* and 100 ps, read at four phases of every period, with 9 % fewer time points than
* 200 ps (design notes, Simulator settings).
.tran 200p {tstop} 0 1n

.control
set wr_singlescale
set wr_vecnames
run
wrdata ramp.txt v(clk) v(srcp) v(srcn) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(vdda) v(vssa) v(vrefh) v(vrefl) v(ibias)
+ i(vsense_dda) i(vsense_ssa) i(vsense_refh) i(vsense_refl) i(vsense_bias)

* OPERATING POINT FIGURES OF THE QUIET PASS
* .meas over the whole ramp took longer than the ramp itself, so the worst
* values are taken with vecmin.
let preamp0_pair_a_vds_v = vecmin(v(op_vds_a0))
let preamp0_pair_b_vds_v = vecmin(v(op_vds_b0))
let preamp31_pair_a_vds_v = vecmin(v(op_vds_a31))
let preamp31_pair_b_vds_v = vecmin(v(op_vds_b31))
let preamp0_tail_a_vds_v = vecmin(v(op_tail_a0))
let preamp0_tail_b_vds_v = vecmin(v(op_tail_b0))
let preamp31_tail_a_vds_v = vecmin(v(op_tail_a31))
let preamp31_tail_b_vds_v = vecmin(v(op_tail_b31))
let preamp0_outcm_min_v = vecmin(v(op_cm0))
let preamp31_outcm_min_v = vecmin(v(op_cm31))
echo "preamp0_pair_a_vds_v = $&preamp0_pair_a_vds_v"
echo "preamp0_pair_b_vds_v = $&preamp0_pair_b_vds_v"
echo "preamp31_pair_a_vds_v = $&preamp31_pair_a_vds_v"
echo "preamp31_pair_b_vds_v = $&preamp31_pair_b_vds_v"
echo "preamp0_tail_a_vds_v = $&preamp0_tail_a_vds_v"
echo "preamp0_tail_b_vds_v = $&preamp0_tail_b_vds_v"
echo "preamp31_tail_a_vds_v = $&preamp31_tail_a_vds_v"
echo "preamp31_tail_b_vds_v = $&preamp31_tail_b_vds_v"
echo "preamp0_outcm_min_v = $&preamp0_outcm_min_v"
echo "preamp31_outcm_min_v = $&preamp31_outcm_min_v"
.endc
