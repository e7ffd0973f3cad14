* bias loop start-up from a supply ramp with the whole preamp array as load

.include cells/ladder.spice
.include cells/preamp.spice
.include cells/bias.spice

* INTEGRATION
* With vbp held at vssa, gear at the sign-off reltol kept cutting its step from
* 2 ns to 250 ps once the clamp gates were on vcl, and the run at fast took 11.6
* minutes. Trapezoidal at 1e-3 took 3.1 and gave the same settling times within
* 1 ns. This deck has no co-simulation to send back in time.
.option method=trap reltol=1e-3

* SUPPLIES AND REFERENCES
* Every bench source ramps with vdda over 1 us.
vdda vdda 0 pwl(0 0 1u {vdd})
vssa vssa 0 0
vbiassupply vdda biassupply 0
vrefh refh 0 pwl(0 0 1u 0.925)
vrefl refl 0 pwl(0 0 1u 0.675)
rrefh refh vrefh 10
rrefl refl vrefl 10
ibias 0 ibias pwl(0 0 1u 20u)

* LADDER
xladder vrefh vrefl t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vssa ladder

* INPUTS AT MID-SCALE
vin in 0 pwl(0 0 1u 0.8)
rinp in vinp 200
rinn in vinn 200

* BIAS BLOCK
xbias ibias vrefl vbn vbp vcl biassupply vssa bias

* FORCING SWITCHES
* Off in the first run. The second and third runs hold vbp at a rail
* until 3 us to show that neither rail is a stable state.
vhigh forcehigh 0 pwl(0 0 1u {vdd})
vholdhigh holdhigh 0 pulse(0 0 0.5u 1n 1n 2.5u 10u)
vholdlow holdlow 0 pulse(0 0 0.5u 1n 1n 2.5u 10u)
shigh forcehigh vbp holdhigh 0 railswitch
slow vbp vssa holdlow 0 railswitch
.model railswitch sw vt=0.5 vh=0.1 ron=100 roff=1e12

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

.control
save vbp vcl i(vbiassupply)

* RAMP
tran 2n 6u
meas tran vbp_final_v avg v(vbp) from=5.5u to=6u
let deviation = abs(v(vbp)-vbp_final_v)
meas tran settled_at when deviation=5m cross=last
let settle_ns = (settled_at-1u)*1e9
meas tran bias_supply_a avg i(vbiassupply) from=5.5u to=6u
let bias_current_ua = 1e6*bias_supply_a+20
echo "settle_ns = $&settle_ns"
meas tran vcl_final_v avg v(vcl) from=5.5u to=6u
let deviation = abs(v(vcl)-vcl_final_v)
meas tran vcl_settled_at when deviation=5m cross=last
let vcl_settle_ns = (vcl_settled_at-1u)*1e9
echo "vcl_settle_ns = $&vcl_settle_ns"
set final = $&vbp_final_v
echo "vbp_final_v = $&vbp_final_v"
echo "bias_current_ua = $&bias_current_ua"

* HELD HIGH
alter @vholdhigh[pulse] = [ 0 1 0.5u 1n 1n 2.5u 10u ]
tran 2n 6u
meas tran vbp_held_high_v find v(vbp) at=2.9u
let deviation = abs(v(vbp)-$final)
meas tran released_high when deviation=5m cross=last
let settle_from_high_ns = (released_high-3u)*1e9
echo "settle_from_high_ns = $&settle_from_high_ns"

* HELD LOW
alter @vholdhigh[pulse] = [ 0 0 0.5u 1n 1n 2.5u 10u ]
alter @vholdlow[pulse] = [ 0 1 0.5u 1n 1n 2.5u 10u ]
tran 2n 6u
meas tran vbp_held_low_v find v(vbp) at=2.9u
let deviation = abs(v(vbp)-$final)
meas tran released_low when deviation=5m cross=last
let settle_from_low_ns = (released_low-3u)*1e9
echo "settle_from_low_ns = $&settle_from_low_ns"
.endc
