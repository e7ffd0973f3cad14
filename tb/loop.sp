* bias loop gain with the whole preamp array as load

.include cells/ladder.spice
.include cells/preamp.spice
.include cells/bias.spice

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vssa vssa 0 0
vrefh refh 0 0.925
vrefl refl 0 0.675
rrefh refh vrefh 10
rrefl refl vrefl 10
ibias 0 ibias 20u

* LADDER
xladder vrefh vrefl t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vssa ladder

* INPUTS AT MID-SCALE
vin in 0 0.8
rinp in vinp 200
rinn in vinn 200

* BIAS BLOCK
* vinject is zero at DC and carries the second injection of the loop
* gain measurement.
vinject vrefl rpin 0
xbias ibias rpin vbn vbp vcl vdda vssa bias
iinject 0 vbp 0

* WIRE ESTIMATES
cwbp vbp vdda 1p   ; vbp strap across the array, estimate
cwbn vbn vssa 0.5p ; vbn strap across the array, estimate

* PREAMP ARRAY
xp0 vinp vinn t0 t31 p0 n0 vbn vbp vcl vdda vssa preamp
xp1 vinp vinn t1 t30 p1 n1 vbn vbp vcl vdda vssa preamp
xp2 vinp vinn t2 t29 p2 n2 vbn vbp vcl vdda vssa preamp
xp3 vinp vinn t3 t28 p3 n3 vbn vbp vcl vdda vssa preamp
xp4 vinp vinn t4 t27 p4 n4 vbn vbp vcl vdda vssa preamp
xp5 vinp vinn t5 t26 p5 n5 vbn vbp vcl vdda vssa preamp
xp6 vinp vinn t6 t25 p6 n6 vbn vbp vcl vdda vssa preamp
xp7 vinp vinn t7 t24 p7 n7 vbn vbp vcl vdda vssa preamp
xp8 vinp vinn t8 t23 p8 n8 vbn vbp vcl vdda vssa preamp
xp9 vinp vinn t9 t22 p9 n9 vbn vbp vcl vdda vssa preamp
xp10 vinp vinn t10 t21 p10 n10 vbn vbp vcl vdda vssa preamp
xp11 vinp vinn t11 t20 p11 n11 vbn vbp vcl vdda vssa preamp
xp12 vinp vinn t12 t19 p12 n12 vbn vbp vcl vdda vssa preamp
xp13 vinp vinn t13 t18 p13 n13 vbn vbp vcl vdda vssa preamp
xp14 vinp vinn t14 t17 p14 n14 vbn vbp vcl vdda vssa preamp
xp15 vinp vinn t15 t16 p15 n15 vbn vbp vcl vdda vssa preamp
xp16 vinp vinn t16 t15 p16 n16 vbn vbp vcl vdda vssa preamp
xp17 vinp vinn t17 t14 p17 n17 vbn vbp vcl vdda vssa preamp
xp18 vinp vinn t18 t13 p18 n18 vbn vbp vcl vdda vssa preamp
xp19 vinp vinn t19 t12 p19 n19 vbn vbp vcl vdda vssa preamp
xp20 vinp vinn t20 t11 p20 n20 vbn vbp vcl vdda vssa preamp
xp21 vinp vinn t21 t10 p21 n21 vbn vbp vcl vdda vssa preamp
xp22 vinp vinn t22 t9 p22 n22 vbn vbp vcl vdda vssa preamp
xp23 vinp vinn t23 t8 p23 n23 vbn vbp vcl vdda vssa preamp
xp24 vinp vinn t24 t7 p24 n24 vbn vbp vcl vdda vssa preamp
xp25 vinp vinn t25 t6 p25 n25 vbn vbp vcl vdda vssa preamp
xp26 vinp vinn t26 t5 p26 n26 vbn vbp vcl vdda vssa preamp
xp27 vinp vinn t27 t4 p27 n27 vbn vbp vcl vdda vssa preamp
xp28 vinp vinn t28 t3 p28 n28 vbn vbp vcl vdda vssa preamp
xp29 vinp vinn t29 t2 p29 n29 vbn vbp vcl vdda vssa preamp
xp30 vinp vinn t30 t1 p30 n30 vbn vbp vcl vdda vssa preamp
xp31 vinp vinn t31 t0 p31 n31 vbn vbp vcl vdda vssa preamp

* LOOP GAIN
* The loop closes inside the bias block, so it is not broken. A current
* injected at vbp gives the replica path v(replica)/v(vbp), and a voltage
* on the replica inputs gives the opamp path v(vbp)/v(replica).
.control
save vbp xbias.replica
op
print v(vbp) v(xbias.replica)
alter iinject ac=1u
ac dec 40 1k 1g
let replica_path = v(xbias.replica)/v(vbp)
alter iinject ac=0
alter vinject ac=1m
ac dec 40 1k 1g
let opamp_path = v(vbp)/v(xbias.replica)
let loop = -opamp_path*ac1.replica_path
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity_hz when loop_mag=1 fall=1
meas ac loop_phase_deg find loop_phase at=unity_hz
meas ac dc_gain find loop_mag at=1k
let unity_gain_mhz = unity_hz/1e6
let phase_margin_deg = 180+loop_phase_deg
let dc_loop_gain_db = 20*log10(dc_gain)
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
echo "dc_loop_gain_db = $&dc_loop_gain_db"
.endc
