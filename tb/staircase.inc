* INPUT STAIRCASE
* Level i is -32.75 + 0.5 i pin LSB, i = 0 to 131, a quarter of the pin LSB from a
* pin threshold. The warm-up and the first nhold conversions of each pass hold the
* first level. Each level moves in tedge, from tlead after the sampling edge before.
.func pass_step(m) {max(0, min(m - nwarm, passes*(nhold + nconv) - 1))}
* ngspice gives pass_step(13) as 7 less 1e-15, so the half keeps floor off whole numbers.
.func in_pass(m) {pass_step(m) - (nhold + nconv)*floor((pass_step(m) + 0.5)/(nhold + nconv))}
.func level(m) {-32.75 + 0.5*(first + max(0, in_pass(m) - nhold))}
.func phase(t) {(t - tlead)/tclk + 0.5}

* PIN SPAN
* The pins sit about 2.4 % inside the 0.925 and 0.675 V sources. A source that
* followed the pins directly stopped segment 2 with "timestep too small" at 2.4 ns,
* so the span is filtered over 10 ns.
espan span_src 0 vrefh vrefl 1
rspan span_src span 1k
cspan span 0 10p
bstair vdiff 0 v = v(span)/32*(level(floor(phase(time)) - 1)
+ + (level(floor(phase(time))) - level(floor(phase(time)) - 1))*min(1, (phase(time) - floor(phase(time)))*tclk/tedge))
rstair vdiff 0 1k
