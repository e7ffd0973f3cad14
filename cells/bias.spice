.subckt bias ibias vrefl vbn vbp vcl vdda vssa

* TAIL BIAS
xn0 ibias ibias vssa vssa sg13_lv_nmos w=16u l=2u ng=2   ; 20 uA unit, a quarter of a preamp tail
xr0 ibias vbn vssa rppd w=1u l=4u b=0   ; about 1 kohm, filters vbn with the tail gates

* REPLICA PREAMP
* Quarter of a preamp with its inputs at vrefl. Both outputs are tied to
* one node so the sensed CM is their average.
xa1 replica vrefl rtaila vssa sg13_lv_nmos w=5u l=2u ng=1   ; quarter width of a preamp input, same length
xa2 replica vrefl rtaila vssa sg13_lv_nmos w=5u l=2u ng=1
xb1 replica vrefl rtailb vssa sg13_lv_nmos w=5u l=2u ng=1
xb2 replica vrefl rtailb vssa sg13_lv_nmos w=5u l=2u ng=1
xta rtaila vbn vssa vssa sg13_lv_nmos w=16u l=2u ng=2   ; quarter of a preamp tail, 20 uA
xtb rtailb vbn vssa vssa sg13_lv_nmos w=16u l=2u ng=2
xdp replica replica vdda vdda sg13_lv_pmos w=2.5u l=0.3u ng=1   ; quarter of a preamp diode load
xdn replica replica vdda vdda sg13_lv_pmos w=2.5u l=0.3u ng=1
xcp replica replica vdda vdda sg13_lv_pmos w=2u l=0.3u ng=1   ; quarter of the 8 um cross-coupled load
xcn replica replica vdda vdda sg13_lv_pmos w=2u l=0.3u ng=1
xbp replica vbp vdda vdda sg13_lv_pmos w=9u l=1u ng=1   ; quarter of a preamp bleed
xbn replica vbp vdda vdda sg13_lv_pmos w=9u l=1u ng=1

* REFERENCE LOAD
* Six copies of one output's diode and cross-coupled loads at 20 uA. The
* target is set low because the replica tails, at vrefl, run about 6% below
* the tails of a mid-scale preamp, and the preamp loads take that difference.
xrd target target vdda vdda sg13_lv_pmos w=60u l=0.3u ng=24   ; six diode loads in parallel
xrc target target vdda vdda sg13_lv_pmos w=48u l=0.3u ng=24
xrs target vbn vssa vssa sg13_lv_nmos w=16u l=2u ng=2   ; 20 uA from the tail mirror

* OPAMP FIRST STAGE
* The replica drives the gate on the output side, so a high replica CM
* raises vbp and cuts the bleed current.
xot otail vbn vssa vssa sg13_lv_nmos w=8u l=2u ng=1   ; 10 uA
xoa mirror target otail vssa sg13_lv_nmos w=8u l=1u ng=2   ; long for input offset of the loop
xob first replica otail vssa sg13_lv_nmos w=8u l=1u ng=2
xpa mirror mirror vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1   ; mirror load, 5 uA a side
xpb first mirror vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1

* OPAMP SECOND STAGE
xp2 vbp first vdda vdda sg13_lv_pmos w=64u l=0.5u ng=16   ; 160 uA, 32 times the mirror
xn2 vbp vbn vssa vssa sg13_lv_nmos w=128u l=2u ng=16   ; 160 uA sink, eight tail units

* COMPENSATION
xrz first zero vssa rppd w=1u l=10u b=0   ; about 2.6 kohm, left-half-plane zero
xcc zero vbp cap_cmim w=60u l=60u   ; about 5.4 pF

* CLAMP BIAS
* vcl is one xcr gate-source voltage below a copy of one output's loads, so
* each preamp's clamps sit at 1/18 of xcr's current at balance at every corner.
* The copy keeps vcl off the loop's target, where the clamp gates made the
* start-up ramp take five times the Newton iterations. The capacitor goes to
* vssa so that vcl rises through xcr at power-up: to vdda it followed the
* supply up and took 4 to 5 us to come back down.
xcm clampref clampref vdda vdda sg13_lv_pmos w=1.5u l=0.3u ng=1   ; 33 to 36 mV above the output common mode
xcr vcl vcl clampref vdda sg13_lv_pmos w=72u l=0.13u ng=16   ; 18 times the 4 um of one preamp's clamps
xcs vcl vbn vssa vssa sg13_lv_nmos w=0.8u l=8u ng=1   ; 0.23 to 0.30 uA from the tail mirror
xcd vcl vssa cap_cmim w=30u l=30u   ; about 1.4 pF

.ends bias
