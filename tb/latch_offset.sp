* lahflash6 latch offset by bisection from a preamp-like source
.include cells/latch.spice
.include cells/clockgen.spice

.param cm=0.85 fclk=80e6
.param tclk={1/fclk}

* OPERATING POINT
* The clock driver's non-overlap gates hold each phase with its opposite, and at
* slow its operating point can fail in every stepping method. A 1 Tohm shunt on
* every node keeps the matrix regular, as in the converter decks.
.option rshunt=1e12

* SUPPLIES
vdda vdda 0 {vdd}
vssa vssa 0 0

* CLOCK
* Track from the start, so the operating point holds a precharged latch. The
* sampling edge is the falling edge at 1 ns.
vclk clk_src 0 pulse({vdd} 0 1n 100p 100p {0.5*tclk - 100p} {tclk})
rclk clk_src clk 50
xclock clk s sb l lb vdda vssa clockgen

* PHASE LOADS
* The other 62 latches and 200 fF of row wire, lumped. A latch's pins draw 1.2,
* 1.7, 6.7 and 7.9 fC on a full swing of s, sb, l and lb at typical.
cload_s s vssa 0.26p
cload_sb sb vssa 0.29p
cload_l l vssa 0.55p
cload_lb lb vssa 0.61p

* PREAMP STAND-IN
* 15 kohm and 40 fF a side, about a preamp output with its wire.
vdiff diff 0 0
bsrcp srcp 0 v = {cm} + 0.5*v(diff)
bsrcn srcn 0 v = {cm} - 0.5*v(diff)
rsrcp srcp inp 15k
rsrcn srcn inn 15k
cinp inp vssa 40f
cinn inn vssa 40f

* LATCH UNDER TEST
xdut inp inn s sb l lb out outb vdda vssa latch
cw_out out vssa 5f
cw_outb outb vssa 5f

.save v(out) v(vdda)

.control
* Each trial leaves its own plot. Results are copied into the constants plot,
* which every plot can read, and the trial's plot is dropped.
op
let decide_op = v(vdda)/2
set lastplot = $curplot
setplot const
let decide = {$lastplot}.decide_op
destroy $lastplot
let half = 24m
let low = -half
let high = half
let trials = 0

* BISECTION
* The tenth trial leaves the trip point within 47 uV.
while trials < 10
  let middle = (low + high)/2
  alter vdiff dc = $&middle
  tran 20p 5n
  let last = v(out)[length(v(out)) - 1]
  set lastplot = $curplot
  setplot const
  let decision = {$lastplot}.last
  destroy $lastplot
  if decision > decide
    let high = middle
  else
    let low = middle
  end
  let trials = trials + 1
end

* A trip point outside the bracket leaves one end of it untouched.
let offset = (low + high)/2*1e3
let inside = (low gt -half)*(high lt half)
if inside > 0
  echo latch_offset_mv = $&offset
else
  echo latch_offset_mv = failed
end
.endc
