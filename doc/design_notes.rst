Design notes
============

These notes keep each failure we met while bringing up the first transistor cut
of lahflash6, with its cause and the fix. Figures name the bench and corner that
gave them. All of them come from the schematic with estimated wire loads, since
nothing is drawn yet.

Converter run time
------------------

The first full ramp ran with ngspice's default sparse solver and
``reltol=1e-4``. A five-conversion cut of the step bench took 231 s of CPU, about
46 s a conversion, which put the 138-conversion ramp past 90 minutes and the supply
bench past three hours. Nearly all of the time is spent in the 63 latches (about
2,100 of the 2,500 PSP devices), which regenerate together every period.

* Fix: the KLU solver with ``reltol=3e-4`` ran the same cut in 104 s. ``reltol=1e-3``
  was faster again with KLU (91 s) but stopped with "timestep too small" under the
  sparse solver, so we kept the tighter setting. A maximum step of 0.5 ns gained
  only 7 % and was dropped.
* The options are set once in ``signoff/lahflash6.toml`` and apply to every bench.
  No bench uses ``.noise``, which KLU does not support.

Offset bench
------------

* The first version cleared all vectors between bisection trials, which removed the
  bracket and the pin LSB with them, so no trip point was found. Results are now
  copied into the constants plot and only each trial's own plot is dropped.
* One sample of 30 at typical had its second direct point outside the ±8 mV
  bracket and reported ``failed``. The bracket is now ±16 mV with eight bisection
  steps, which leaves the trip point within ±63 µV, far below the 2 mV limit on σ.
  The two runs at the ends of the bracket were dropped, since a trip point outside
  it leaves one end of the final interval untouched, which the bench reports as
  ``failed``.
* A sample took 98 s of CPU with a 10 ns transient and twelve steps. The latch
  decides within about 1 ns of the sampling edge at 6.25 ns, so an 8 ns transient
  is enough.
  Nine steps and 8 ns gave the same trip points within 15 µV in 72 s.

Offset above the limit
----------------------

The first offset run at typical (30 samples, ±8 mV bracket) gave σ of 2.71 mV at
the first direct point, 2.82 mV at the interpolated point and 2.61 mV at the bridge
latch, against the specification's 2 mV and our 1.5 mV target. Mismatch runs of
the preamp alone, made while it was sized, gave 1.4 to 1.8 mV over the corners.
If the two terms add in power, about 2.2 mV comes from the latch through the
preamp gain of 8.6, which would put the latch's own σ near 19 mV at its input,
five times its 3.5 mV budget. We have not yet run the latch alone with mismatch.

* Likely cause: the second stage of the latch is built from minimum devices
  (1 µm / 0.13 µm). Its release devices and cross-coupled pair see the first
  stage's small differential voltage at the moment of release, so their threshold
  mismatch reaches the input with little gain.
* Fix: not done in this cut. The rows stay pending with their figures. The next
  step is to size the release and cross-coupled devices for matching and to give
  the first stage more gain before release, then to trim the preamp's load
  devices, which the preamp bench shows are the second term.

Clock driver edges
------------------

The clock bench at typical gave a slowest phase edge of 104 ps at the far end of
the array (the ``lb`` fall), over the plan's 100 ps. The ``l`` and ``lb`` final
stages were widened by 30 % and 25 % and their predrivers to match, which gave
90 ps.

Loop bench
----------

The loop bench printed a node of the reference load that it had not saved, and
ngspice stopped on it. It also fed the array from 50 ohm plain resistors in place
of the ladder. It now prints only saved nodes and uses the ladder cell itself.

Preamp DC sweep at fast
-----------------------

At the fast corner the preamp bench's operating point is normal (output common
mode 1.03 V), but its DC sweep of the input, which solves each point afresh,
lands on a second solution with both outputs at vdda, and the printed DC gain is
zero. The AC gain from the normal operating point is 7.0 and the start-up bench
settles from a supply ramp at every corner, so the converter's own runs do not
sit in that state. Whether the second solution is a stable state of the bias loop
has not been shown either way. The row stays pending until a transient from that
state shows whether the loop recovers.

Latch decision time at slow
---------------------------

The latch bench gives 0.67 ns at typical and 0.55 ns at fast, but 1.05 ns at the
slow corner against the plan's 1 ns for a 1 mV input. The second-stage tail and the
release devices are minimum size. The row stays pending, and the latch will be
resized together with its offset.
