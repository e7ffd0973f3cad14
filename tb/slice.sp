* lahflash6 slice preamp time constants with the slice's own latches as load

.include cells/preamp.spice
.include cells/latch.spice
.include cells/slice.spice
.include cells/bias.spice

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vssa vssa 0 0
vrefl refl 0 0.675
rrefl refl vrefl 10
ibias 0 ibias 20u
xbias ibias vrefl vbn vbp vcl vdda vssa bias
cvbp vbp vdda 24p     ; bleed gates of the other 30 preamps and strap, estimate
cvbn vbn vssa 60p     ; tail gates of the other 30 preamps and strap, estimate

* TRACK PHASES
* Switches closed and first stages precharged, as the latches sit while the
* preamps settle.
vtrack track 0 {vdd}
vhold hold 0 0
rs track s 50
rsb hold sb 50
rl hold l 50
rlb track lb 50

* INPUT AND REFERENCES
* All four taps at 0.8 V, so both preamps are balanced at zero differential input.
vcm cm 0 0.8
vdm dm 0 0
einp srcp cm dm 0 0.5
einn srcn cm dm 0 -0.5
rinp srcp vinp 200
rinn srcn vinn 200
vrmid refmid 0 0.8
rrp0 refmid rp0 100
rrn0 refmid rn0 100
rrp1 refmid rp1 100
rrn1 refmid rn1 100

* SLICE
xslice vinp vinn rp0 rn0 rp1 rn1 vbn vbp vcl s sb l lb p0 n0 p1 n1 d0 i0 d1 vdda vssa slice

* BRIDGE LATCHES
* In the array n0 and p1 also feed the bridge latches of the neighbour slices,
* so each preamp output carries two latch inputs. Their far inputs sit at the
* output common mode through 10 kohm.
xbridge_low far_low n0 s sb l lb bridge_low bridge_low_b vdda vssa latch
xbridge_high p1 far_high s sb l lb bridge_high bridge_high_b vdda vssa latch
bfar farsrc 0 v = (v(p0) + v(n0))/2
rfar_low farsrc far_low 10k
rfar_high farsrc far_high 10k

.control
save p0 n0 p1 n1

* OPERATING POINT
op
let outcm_v = (v(p0)+v(n0))/2
let balanced_first_uv = 1e6*(v(p0)-v(n0))
let balanced_second_uv = 1e6*(v(p1)-v(n1))
echo "outcm_v = $&outcm_v"
echo "balanced_first_uv = $&balanced_first_uv"
echo "balanced_second_uv = $&balanced_second_uv"

* SMALL-SIGNAL BANDWIDTH
alter vdm ac=1
ac dec 40 100k 10g
let first = mag(v(p0)-v(n0))
let second = mag(v(p1)-v(n1))
meas ac gain_first find first at=100k
meas ac gain_second find second at=100k
let corner_first = gain_first/sqrt(2)
let corner_second = gain_second/sqrt(2)
meas ac f3db_first when first=corner_first fall=1
meas ac f3db_second when second=corner_second fall=1
let tau_first_ns = 1e9/(2*pi*f3db_first)
let tau_second_ns = 1e9/(2*pi*f3db_second)
let tau_ns = max(tau_first_ns, tau_second_ns)
echo "gain_first = $&gain_first"
echo "gain_second = $&gain_second"
echo "tau_first_ns = $&tau_first_ns"
echo "tau_second_ns = $&tau_second_ns"
echo "tau_ns = $&tau_ns"
.endc
