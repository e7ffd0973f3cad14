.subckt slice vinp vinn rp0 rn0 rp1 rn1 vbn vbp vcl s sb l lb p0 n0 p1 n1 d0 i0 d1 vdda vssa

* PREAMPS J AND J+1
xpre0 vinp vinn rp0 rn0 p0 n0 vbn vbp vcl vdda vssa preamp
xpre1 vinp vinn rp1 rn1 p1 n1 vbn vbp vcl vdda vssa preamp

* DIRECT AND INTERPOLATED POINTS
* The interpolated latch compares p of preamp j with n of preamp j+1. The two
* cross halfway between the preamps' references, so no resistor is needed.
xd0 p0 n0 s sb l lb d0 d0b vdda vssa latch
xi0 p0 n1 s sb l lb i0 i0b vdda vssa latch
xd1 p1 n1 s sb l lb d1 d1b vdda vssa latch

.ends slice
