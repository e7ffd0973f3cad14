* INPUT STAIRCASE
* Ramp levels sit a quarter LSB from the thresholds, half an LSB apart. A deck picks
* the first level, the count, how many times the run goes through them, and the
* warm-up conversions held at the first level. Each level moves in tedge.
.func held(m) {max(0, min(m - nwarm, ngroups*nconv - 1))}
.func index(m) {first + held(m) - nconv*floor(held(m)/nconv)}
.func level(m) {lsb*(-32.75 + 0.5*index(m))}
.func phase(t) {(t - tlead)/tclk + 0.5}
bstair vdiff 0 v = level(floor(phase(time)) - 1) + (level(floor(phase(time))) - level(floor(phase(time)) - 1))
+ * min(1, (phase(time) - floor(phase(time)))*tclk/tedge)
rstair vdiff 0 1k
