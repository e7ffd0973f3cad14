* preamp gain, bandwidth, linearity and headroom with the real bias block

.include cells/preamp.spice
.include cells/bias.spice
.include cells/latch.spice

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vtrack track 0 {vdd}
vssa vssa 0 0
vrefl refl 0 0.675
rrefl refl vrefl 10
ibias 0 ibias 20u
xbias ibias vrefl vbn vbp vcl vdda vssa bias
cvbp vbp vdda 24p     ; bleed gates of the other 30 preamps and strap, estimate
cvbn vbn vssa 60p     ; tail gates of the other 30 preamps and strap, estimate

* LATCH LOADS
* Each output carries two latch inputs, held in track as they are while the
* preamp settles: switches closed, first stage precharged.

* MID-SCALE PREAMP
* Both references at 0.8 V, so the threshold is at zero differential input.
vcm cm 0 0.8
vdm dm 0 0
einp srcp cm dm 0 0.5
einn srcn cm dm 0 -0.5
rinp srcp inp 200
rinn srcn inn 200
vrmid refmid 0 0.8
rrp refmid rpmid 100
rrn refmid rnmid 100
xmid inp inn rpmid rnmid outp outn vbn vbp vcl vdda vssa preamp
xload_d outp outn track 0 0 track lload_d lloadb_d vdda vssa latch
xload_i outp outn track 0 0 track lload_i lloadb_i vdda vssa latch
clp outp 0 36f   ; drawn wiring, preamp 1 of the extracted slice
cln outn 0 36f   ; drawn wiring, preamp 1 of the extracted slice
cgn outp outn 10.4f   ; the two latches' drawn gp-gn coupling, 5.2 fF each, through the closed switches

* FULL-RANGE PREAMP
* Pair A balanced at the top of the input range and pair B at the bottom.
vtop top 0 0.925
vbot bot 0 0.675
vtopin topsrc 0 0.925
vbotin botsrc 0 0.675
rtp topsrc topin 200
rbn botsrc botin 200
rtr top topref 100
rbr bot botref 100
xedge topin botin topref botref edgep edgen vbn vbp vcl vdda vssa preamp
xload_edge_d edgep edgen track 0 0 track eload_d eloadb_d vdda vssa latch
xload_edge_i edgep edgen track 0 0 track eload_i eloadb_i vdda vssa latch
cep edgep 0 36f   ; drawn wiring, preamp 1 of the extracted slice
cen edgen 0 36f   ; drawn wiring, preamp 1 of the extracted slice
cge edgep edgen 10.4f   ; the two latches' drawn gp-gn coupling, 5.2 fF each, through the closed switches

* THERMAL VOLTAGE
bthermal thermal 0 v=8.617e-5*(temper+273.15)

.control
save outp outn edgep edgen vbp xedge.taila xedge.tailb xmid.taila thermal

* OPERATING POINT
op
let outcm_v = (v(outp)+v(outn))/2
let balanced_uv = 1e6*(v(outp)-v(outn))
let edge_cm = (v(edgep)+v(edgen))/2
let pair_source_top_v = v(xedge.taila)
let input_vds_top_v = edge_cm-v(xedge.taila)
let headroom_top_v = input_vds_top_v-4*v(thermal)-0.06
let tail_vds_bottom_v = v(xedge.tailb)
let pair_source_mid_v = v(xmid.taila)
let vbp_v = v(vbp)
echo "outcm_v = $&outcm_v"
echo "balanced_uv = $&balanced_uv"
echo "edge_outcm_v = $&edge_cm"
echo "pair_source_top_v = $&pair_source_top_v"
echo "input_vds_top_v = $&input_vds_top_v"
echo "headroom_top_v = $&headroom_top_v"
echo "tail_vds_bottom_v = $&tail_vds_bottom_v"
echo "pair_source_mid_v = $&pair_source_mid_v"
echo "vbp_v = $&vbp_v"

* DC TRANSFER
* Each input level gets an operating point of its own. A DC sweep at the fast
* corner accepted a first point with vbp near 2 V, above the supply, and carried it
* through the sweep.
set lastplot = $curplot
setplot const
let levels = (vector(5) - 2)*7.8125m
let diffs = levels*0
let tops = levels*0
let index = 0
while index < 5
  let level = levels[index]
  alter vdm dc = $&level
  op
  let diff_op = v(outp)-v(outn)
  let top_op = v(outp)
  set lastplot = $curplot
  setplot const
  let diffs[index] = {$lastplot}.diff_op
  let tops[index] = {$lastplot}.top_op
  destroy $lastplot
  let index = index + 1
end
alter vdm dc = 0
let d_m2 = diffs[0]
let d_m1 = diffs[1]
let d_0 = diffs[2]
let d_p1 = diffs[3]
let d_p2 = diffs[4]
let p_m1 = tops[1]
let p_0 = tops[2]
let p_p1 = tops[3]
let gain = (d_p1-d_m1)/15.625m
let linearity_2lsb_pct = 100*((d_p2-d_m2)/(2*(d_p1-d_m1))-1)
let single_ended_asymmetry_pct = 100*((p_p1-p_0)/(p_0-p_m1)-1)
echo "gain = $&gain"
echo "linearity_2lsb_pct = $&linearity_2lsb_pct"
echo "single_ended_asymmetry_pct = $&single_ended_asymmetry_pct"

* SMALL-SIGNAL BANDWIDTH
alter vdm ac=1
alter vtopin ac=0.5
alter vbotin ac=-0.5
ac dec 40 100k 10g
let mid_gain = mag(v(outp)-v(outn))
let edge_gain = mag(v(edgep)-v(edgen))
meas ac gain_ac find mid_gain at=100k
meas ac edge_gain_ac find edge_gain at=100k
let corner_gain = gain_ac/sqrt(2)
meas ac f3db when mid_gain=corner_gain fall=1
let tau_ns = 1e9/(2*pi*f3db)
echo "gain_ac = $&gain_ac"
echo "edge_gain_ac = $&edge_gain_ac"
echo "tau_ns = $&tau_ns"
.endc
