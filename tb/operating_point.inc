* PREAMP OPERATING POINT
* Preamps 0 and 31 hold the extreme taps, so their pairs see the least drain and
* tail voltage somewhere in the ramp. Each figure is the worst value after warm-up.
.param op_from={(nwarm - 0.5)*tclk}
bop_vds_a0 op_vds_a0 0 v = min(v(xadc.p0), v(xadc.n0)) - v(xadc.xslice0.xpre0.taila)
bop_vds_b0 op_vds_b0 0 v = min(v(xadc.p0), v(xadc.n0)) - v(xadc.xslice0.xpre0.tailb)
bop_vds_a31 op_vds_a31 0 v = min(v(xadc.p31), v(xadc.n31)) - v(xadc.xslice15.xpre1.taila)
bop_vds_b31 op_vds_b31 0 v = min(v(xadc.p31), v(xadc.n31)) - v(xadc.xslice15.xpre1.tailb)
bop_tail_a0 op_tail_a0 0 v = v(xadc.xslice0.xpre0.taila) - v(vssa)
bop_tail_b0 op_tail_b0 0 v = v(xadc.xslice0.xpre0.tailb) - v(vssa)
bop_tail_a31 op_tail_a31 0 v = v(xadc.xslice15.xpre1.taila) - v(vssa)
bop_tail_b31 op_tail_b31 0 v = v(xadc.xslice15.xpre1.tailb) - v(vssa)
bop_cm0 op_cm0 0 v = 0.5*(v(xadc.p0) + v(xadc.n0)) - v(vssa)
bop_cm31 op_cm31 0 v = 0.5*(v(xadc.p31) + v(xadc.n31)) - v(vssa)

.meas tran preamp0_pair_a_vds_v MIN v(op_vds_a0) FROM={op_from} TO={tstop}
.meas tran preamp0_pair_b_vds_v MIN v(op_vds_b0) FROM={op_from} TO={tstop}
.meas tran preamp31_pair_a_vds_v MIN v(op_vds_a31) FROM={op_from} TO={tstop}
.meas tran preamp31_pair_b_vds_v MIN v(op_vds_b31) FROM={op_from} TO={tstop}
.meas tran preamp0_tail_a_vds_v MIN v(op_tail_a0) FROM={op_from} TO={tstop}
.meas tran preamp0_tail_b_vds_v MIN v(op_tail_b0) FROM={op_from} TO={tstop}
.meas tran preamp31_tail_a_vds_v MIN v(op_tail_a31) FROM={op_from} TO={tstop}
.meas tran preamp31_tail_b_vds_v MIN v(op_tail_b31) FROM={op_from} TO={tstop}
.meas tran preamp0_outcm_v AVG v(op_cm0) FROM={op_from} TO={tstop}
.meas tran preamp31_outcm_v AVG v(op_cm31) FROM={op_from} TO={tstop}
