* lahflash6 slice offsets by bisection on a held input
* The two bottom slices (preamps 0 to 3) with the real ladder, bias loop and clock
* driver, and the bridge latch I_1 between them, so that every measured point sits
* between drawn preamps. Points D_0, I_0, D_1 and I_1 are measured. Each trial
* recomputes the operating point at a new held level and fires one conversion.
* Offsets are against thresholds from the pin voltages.
.include cells/ladder.spice
.include cells/preamp.spice
.include cells/latch.spice
.include cells/slice.spice
.include cells/bias.spice
.include cells/clockgen.spice
.param fclk=80e6
.param tclk={1/fclk}

* SUPPLIES, REFERENCES AND BIAS
vdda_dc vdda_src 0 {vdd}
rdda vdda_src vdda 0.2
vssa_dc vssa 0 0
vrefh_dc vrefh_src 0 0.925
vrefl_dc vrefl_src 0 0.675
rrefh vrefh_src vrefh 10
rrefl vrefl_src vrefl 10
ibias_dc 0 ibias 20u
ribias ibias 0 10meg

* CLOCK
* Track from the start, so the operating point holds precharged latches. The
* held level is already settled in that operating point, so the sampling edge
* comes after 0.2 ns and not after half a period.
vclk clk_src 0 pulse({vdd} 0 0.2n 100p 100p {0.5*tclk - 100p} {tclk})
rclk clk_src clk 50

* HELD INPUT
vlevel vdiff 0 0
binp srcp 0 v = 0.8 + v(vdiff)/2
binn srcn 0 v = 0.8 - v(vdiff)/2
rinp srcp vinp 200
rinn srcn vinn 200

* LADDER, BIAS AND CLOCK
xladder vrefh vrefl t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vssa ladder
xbias ibias vrefl vbn vbp vcl vdda vssa bias
xclock clk s sb l lb vdda vssa clockgen

* SLICES AND THE BRIDGE
* As at the bottom of the array: n0 feeds D_0 alone, and p3 would feed the next
* bridge, which bears on none of the measured points and is left out.
xslice0 vinp vinn t0 t31 t1 t30 vbn vbp vcl s sb l lb p0 n0 p1 n1 direct_first interpolated
+ direct_second vdda vssa slice
xslice1 vinp vinn t2 t29 t3 t28 vbn vbp vcl s sb l lb p2 n2 p3 n3 next_first next_interpolated
+ next_second vdda vssa slice
xbridge p1 n2 s sb l lb bridge bridge_b vdda vssa latch

* BRIDGE STUBS
* Equal on both inputs, as in cells/flash.spice.
cw_p1 p1 vssa 6f
cw_n2 n2 vssa 6f

* RS LATCH STATES
* Held in each trial's operating point and released at its start. Left free,
* the operating point often finds an RS pair at its metastable point, drawing
* crowbar current from vdda, and the pairs fall over just as the sampling edge
* comes. That moved the bridge point by up to 0.375 mV at fast.
.ic v(direct_first)=0 v(xslice0.d0b)={vdd} v(interpolated)=0 v(xslice0.i0b)={vdd}
+ v(direct_second)=0 v(xslice0.d1b)={vdd} v(bridge)=0 v(bridge_b)={vdd}
+ v(next_first)=0 v(xslice1.d0b)={vdd} v(next_interpolated)=0 v(xslice1.i0b)={vdd}
+ v(next_second)=0 v(xslice1.d1b)={vdd}

.save v(direct_first) v(interpolated) v(direct_second) v(bridge) v(vrefh) v(vrefl) v(vdda) v(vbn) v(vbp)

.control
* OPERATING POINT METHOD
* Straight to gmin stepping. A plain Newton start at the fast corner can run vbn
* off to about 1e14 V, where the rppd current saturates and the relative
* tolerance passes, and the trial's transient then stops at its first time point.
option noopiter

* A 1 Tohm shunt on every node keeps the matrix regular while gmin steps. Without
* it the devices' internal noise nodes went singular in a few samples at slow,
* and those operating points fell back to source stepping, more than twice as long.
option rshunt=1e12

op
let lsb_op = (v(vrefh) - v(vrefl))/32
let decide_op = v(vdda)/2
set lastplot = $curplot
setplot const
let lsb = {$lastplot}.lsb_op
let decide = {$lastplot}.decide_op
destroy $lastplot

* Each trial leaves its own plot. Results are copied into the constants plot,
* which every plot can read, and the trial's plot is dropped.
compose thresholds values 1 2 3 4
let figure = 0

* BRACKET
* +-16 mV in eight trials leaves an interval of 0.125 mV, so the trip point is
* within 63 uV. The model's mismatch-free run of this deck narrows the bracket to
* +-2 mV in five trials, the same interval (lahflash6/blocks.py): its points lie
* within 0.5 mV by their own rows, and one outside the bracket prints failed.
let half = 16m
let bisections = 8
foreach point direct_first interpolated direct_second bridge
  let ideal = (thresholds[figure] - 32)*lsb
  let low = ideal - half
  let high = ideal + half
  let sound = 1
  let trials = 0

  * BISECTION
  * Each trial stops 3.8 ns after the sampling edge. At slow a 1 mV input takes
  * about 2.7 ns to decide; stops at 3.5 ns moved two points of three samples at
  * slow by one trial, and 4 ns gave the 5 ns trip points (design notes, Run times).
  while trials < bisections
    let middle = (low + high)/2
    alter vlevel dc = $&middle
    tran 50p 4n
    let rows = length(time)
    let last = 0
    let biased = 0
    if rows > 2
      let last = v($point)[rows - 1]
      let biased = (v(vbn)[0] gt 0)*(v(vbn)[0] lt v(vdda)[0])*(v(vbp)[0] gt 0)*(v(vbp)[0] lt v(vdda)[0])
    end
    set lastplot = $curplot
    setplot const
    let decision = {$lastplot}.last
    let sound = sound*{$lastplot}.biased
    destroy $lastplot
    if decision > decide
      let high = middle
    else
      let low = middle
    end
    let trials = trials + 1
  end

  * A trip point outside the bracket leaves one end of it untouched.
  let offset = ((low + high)/2 - ideal)*1e3
  let inside = (low gt (ideal - half))*(high lt (ideal + half))
  if sound < 1
    echo {$point} has a trial with no transient or with its bias off the rails
    echo {$point}_mv = failed
  else
    if inside > 0
      echo {$point}_mv = $&offset
    else
      echo {$point}_mv = failed
    end
  end
  let figure = figure + 1
end
.endc
