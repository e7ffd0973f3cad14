* lahflash6 ladder tap accuracy
* Every tap against the ideal one from the pin voltages of this run, with the
* references behind 10 ohm as in use.
.include cells/ladder.spice

vrefh_dc vrefh_src 0 0.925
vrefl_dc vrefl_src 0 0.675
rrefh vrefh_src vrefh_sense 10
rrefl vrefl_src vrefl_sense 10
vsense_refh vrefh_sense vrefh 0
vsense_refl vrefl_sense vrefl 0
vssa_dc vssa 0 0
xladder vrefh vrefl t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vssa ladder

.control
op
let lsb = (v(vrefh) - v(vrefl))/32
let worst = 0
let tap = 0
while tap < 32
  let error = abs(v(t{$&tap}) - v(vrefl) - (tap + 0.5)*lsb)/lsb
  if error > worst
    let worst = error
  end
  let tap = tap + 1
end
let max_tap_error_lsb = worst
let reference_ua = i(vsense_refh)*1e6
let pin_lsb_mv = lsb*1e3
print max_tap_error_lsb reference_ua pin_lsb_mv
.endc
