* PREAMP OPERATING POINT
* Preamps 0 and 31 hold the extreme taps, so their pairs see the least drain and
* tail voltage somewhere in the ramp. Each probe reads high outside the quiet pass
* (warm-up and the noisy passes), so the smallest value of its vector is the worst
* one of the quiet pass. Tails and common modes are read against the slice's own
* node of the vssa strap.
.param op_from={(nwarm - 0.5)*tclk} op_to={(nwarm + nhold + nconv)*tclk}
.func in_quiet_pass(x) {time > op_from && time < op_to ? x : 10}
bop_vds_a0 op_vds_a0 0 v = in_quiet_pass(min(v(xadc.p0), v(xadc.n0)) - v(xadc.xslice0.xpre0_taila))
bop_vds_b0 op_vds_b0 0 v = in_quiet_pass(min(v(xadc.p0), v(xadc.n0)) - v(xadc.xslice0.xpre0_tailb))
bop_vds_a31 op_vds_a31 0 v = in_quiet_pass(min(v(xadc.p31), v(xadc.n31)) - v(xadc.xslice15.xpre1_taila))
bop_vds_b31 op_vds_b31 0 v = in_quiet_pass(min(v(xadc.p31), v(xadc.n31)) - v(xadc.xslice15.xpre1_tailb))
bop_tail_a0 op_tail_a0 0 v = in_quiet_pass(v(xadc.xslice0.xpre0_taila) - v(xadc.vssa_0))
bop_tail_b0 op_tail_b0 0 v = in_quiet_pass(v(xadc.xslice0.xpre0_tailb) - v(xadc.vssa_0))
bop_tail_a31 op_tail_a31 0 v = in_quiet_pass(v(xadc.xslice15.xpre1_taila) - v(xadc.vssa_15))
bop_tail_b31 op_tail_b31 0 v = in_quiet_pass(v(xadc.xslice15.xpre1_tailb) - v(xadc.vssa_15))
bop_cm0 op_cm0 0 v = in_quiet_pass(0.5*(v(xadc.p0) + v(xadc.n0)) - v(xadc.vssa_0))
bop_cm31 op_cm31 0 v = in_quiet_pass(0.5*(v(xadc.p31) + v(xadc.n31)) - v(xadc.vssa_15))
