.subckt preamp vinp vinn vrp vrn outp outn vbn vbp vcl vdda vssa

* INPUT PAIRS
xa1 outn vinp taila vssa sg13_lv_nmos w=20u l=2u ng=4   ; 40 um2 for offset, moderate inversion
xa2 outp vrp taila vssa sg13_lv_nmos w=20u l=2u ng=4
xb1 outp vinn tailb vssa sg13_lv_nmos w=20u l=2u ng=4
xb2 outn vrn tailb vssa sg13_lv_nmos w=20u l=2u ng=4

* TAILS
xta taila vbn vssa vssa sg13_lv_nmos w=64u l=2u ng=8   ; 80 uA, four bias units
xtb tailb vbn vssa vssa sg13_lv_nmos w=64u l=2u ng=8

* LOADS
xdp outp outp vdda vdda sg13_lv_pmos w=10u l=0.3u ng=4   ; weak inversion, sets output CM
xdn outn outn vdda vdda sg13_lv_pmos w=10u l=0.3u ng=4
xcp outp outn vdda vdda sg13_lv_pmos w=8u l=0.3u ng=4  ; cancels most of the diode conductance, for gain at low load current
xcn outn outp vdda vdda sg13_lv_pmos w=8u l=0.3u ng=4

* BLEEDS
xbp outp vbp vdda vdda sg13_lv_pmos w=36u l=1u ng=4   ; most of the 80 uA, saturated at fast
xbn outn vbp vdda vdda sg13_lv_pmos w=36u l=1u ng=4

* OVERLOAD CLAMP
* A clipped output runs up to vdda and comes back on the few uA that the bleed
* leaves over, which cost a code at the second conversion after a full-scale
* step. The clamps carry the bleed current of the high output into the low one
* once the outputs are 0.4 to 0.5 V apart, and at balance they sit at a few nA.
xcl_p outp vcl outn vdda sg13_lv_pmos w=2u l=0.13u ng=1   ; about 1 % of the gain, 0.04 ns of tau
xcl_n outn vcl outp vdda sg13_lv_pmos w=2u l=0.13u ng=1   ; mirror image of xcl_p

.ends preamp
