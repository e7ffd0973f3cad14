.subckt ladder vrefh vrefl t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vssa

* UNIT SIZE
* Every segment is the same rppd unit, w=16u l=1.3u (about 25 ohm, 800 ohm end to end).
* Contacts are 35 ohm um per end, so 2.2 ohm an end stays under a fifth of the unit.
* Each half segment is two whole units in parallel, never a shorter unit, so the
* contact share and its temperature coefficient match the full segments.

* TOP HALF SEGMENT
xrh1 vrefh t31 vssa rppd w=16u l=1.3u b=0
xrh2 vrefh t31 vssa rppd w=16u l=1.3u b=0

* FULL SEGMENTS
xr30 t31 t30 vssa rppd w=16u l=1.3u b=0
xr29 t30 t29 vssa rppd w=16u l=1.3u b=0
xr28 t29 t28 vssa rppd w=16u l=1.3u b=0
xr27 t28 t27 vssa rppd w=16u l=1.3u b=0
xr26 t27 t26 vssa rppd w=16u l=1.3u b=0
xr25 t26 t25 vssa rppd w=16u l=1.3u b=0
xr24 t25 t24 vssa rppd w=16u l=1.3u b=0
xr23 t24 t23 vssa rppd w=16u l=1.3u b=0
xr22 t23 t22 vssa rppd w=16u l=1.3u b=0
xr21 t22 t21 vssa rppd w=16u l=1.3u b=0
xr20 t21 t20 vssa rppd w=16u l=1.3u b=0
xr19 t20 t19 vssa rppd w=16u l=1.3u b=0
xr18 t19 t18 vssa rppd w=16u l=1.3u b=0
xr17 t18 t17 vssa rppd w=16u l=1.3u b=0
xr16 t17 t16 vssa rppd w=16u l=1.3u b=0
xr15 t16 t15 vssa rppd w=16u l=1.3u b=0
xr14 t15 t14 vssa rppd w=16u l=1.3u b=0
xr13 t14 t13 vssa rppd w=16u l=1.3u b=0
xr12 t13 t12 vssa rppd w=16u l=1.3u b=0
xr11 t12 t11 vssa rppd w=16u l=1.3u b=0
xr10 t11 t10 vssa rppd w=16u l=1.3u b=0
xr9 t10 t9 vssa rppd w=16u l=1.3u b=0
xr8 t9 t8 vssa rppd w=16u l=1.3u b=0
xr7 t8 t7 vssa rppd w=16u l=1.3u b=0
xr6 t7 t6 vssa rppd w=16u l=1.3u b=0
xr5 t6 t5 vssa rppd w=16u l=1.3u b=0
xr4 t5 t4 vssa rppd w=16u l=1.3u b=0
xr3 t4 t3 vssa rppd w=16u l=1.3u b=0
xr2 t3 t2 vssa rppd w=16u l=1.3u b=0
xr1 t2 t1 vssa rppd w=16u l=1.3u b=0
xr0 t1 t0 vssa rppd w=16u l=1.3u b=0

* BOTTOM HALF SEGMENT
xrl1 t0 vrefl vssa rppd w=16u l=1.3u b=0
xrl2 t0 vrefl vssa rppd w=16u l=1.3u b=0
.ends ladder
