Design notes
============

These notes keep each failure we met while bringing up the first transistor cut
of lahflash6, with its cause and the fix. Figures name the bench and corner that
gave them. All of them come from the schematic with estimated wire loads, since
nothing is drawn yet.

Converter run time
------------------

The first full ramp ran with ngspice's default sparse solver and
``reltol=1e-4``. In by-hand runs of a five-conversion cut of the step bench at
typical (schematic), the cut took 231 s of CPU, about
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
  bracket and reported ``failed``. The bracket went to ±16 mV, and after the
  sign-off run at fast gave σ near 7 mV with seven samples outside ±16 mV, to
  ±32 mV with nine bisection steps, which leaves the trip point within ±63 µV.
  The two runs at the ends of the bracket were dropped, since a trip point outside
  it leaves one end of the final interval untouched, which the bench reports as
  ``failed``.
* A sample took 98 s of CPU with a 10 ns transient and twelve steps. The latch
  decides within about 1 ns of the sampling edge at 6.25 ns, so an 8 ns transient
  is enough.
  Nine steps and 8 ns gave the same trip points within 15 µV in 72 s.

Offset above the limit
----------------------

The sign-off run of 2026-12-22 (30 samples a corner, ±16 mV bracket, schematic)
gave these σ against the specification's 2 mV and our 1.5 mV target:

.. list-table::
   :header-rows: 1

   * - Point
     - Typical
     - Slow
     - Fast
   * - first direct, D_0
     - 2.76 mV
     - 2.14 mV
     - 7.01 mV
   * - interpolated, I_0
     - 2.89 mV
     - 1.76 mV
     - 7.03 mV (26 samples)
   * - second direct, D_1
     - 3.24 mV
     - 2.12 mV
     - 6.74 mV (27 samples)
   * - bridge latch, I_1
     - 2.67 mV
     - 1.96 mV
     - 7.43 mV (29 samples)

At fast the missing samples had trip points outside the bracket, so the σ there was
an underestimate. A by-hand run at fast with the ±32 mV bracket
(``signoff sim ... offset --corner fast_1p32V_85C``) gave 7.01 mV, 9.61 mV (29
samples, the interpolated point of one sample beyond 32 mV), 9.59 mV and 8.73 mV
for the four points, and one sample stopped with "timestep too small" at its last
trial. The fast corner is three times worse than typical, which points at the latch
once more: its input common mode there is 1.03 V.

A by-hand mismatch run of the latch alone, outside the benches, found the cause: 30
seeds at typical, real clock phases from the clock driver, inputs at 0.8 V common
mode through 10 kohm, and a bisection over ±120 mV gave σ = 24.7 mV at the latch
input, seven times its 3.5 mV budget. Through the preamp gain of 8.6 that is about
2.9 mV at the converter input, as large as the whole measured figure, so the latch
dominates and the preamp's own share is small.

* Cause: the latch's second stage is built from minimum devices (1 µm / 0.13 µm),
  and its release devices and cross-coupled pair see only the first stage's small
  differential voltage at the moment of release, so their threshold mismatch
  reaches the input with little gain. The first-stage pair itself is 4 µm².
* Fix: not done in this cut, and the rows stay pending with their figures. The
  latch needs about seven times less σ, which takes more first-stage gain before
  release and larger release and cross-coupled devices, checked against the
  decision time, which is already 1.05 ns at slow.

Clock driver edges
------------------

The clockgen bench at typical (``signoff sim``, schematic) gave a slowest phase edge of 104 ps at the far end of
the array (the ``lb`` fall), over the plan's 100 ps. The ``l`` and ``lb`` final
stages were widened by 30 % and 25 % and their predrivers to match, which gave
92 ps at typical and 79 ps at fast in the sign-off run of 2026-12-22, but 121 ps at
slow, so the row stays pending until the drivers take another step.

Loop bench
----------

The loop bench printed a node of the reference load that it had not saved, and
ngspice stopped on it. It also fed the array from 50 ohm plain resistors in place
of the ladder. It now prints only saved nodes and uses the ladder cell itself.

Preamp DC sweep at fast
-----------------------

In the sign-off run of 2026-12-22 (schematic) at the fast corner the preamp bench's operating point was normal (output common
mode 1.03 V), but its DC sweep of the input printed a gain of zero with both outputs
at vdda. Printing the bias nodes showed vbp at 1.99 V and the reference load at
2.0 V with a 1.32 V supply, so the sweep had accepted a first point that is no
solution of the circuit and carried it through. The bench now takes an operating
point of its own at each of the five input levels, as the first one was. The gain
at fast is 6.84, and the typical figure is unchanged (8.60), in by-hand
``signoff sim`` runs of the mended bench at all three corners.

Latch decision time at slow
---------------------------

The latch bench in the sign-off run of 2026-12-22 (schematic) gives 0.67 ns at
typical and 0.55 ns at fast, but 1.05 ns at the slow corner against the plan's 1 ns for a 1 mV input. The second-stage tail and the
release devices are minimum size. The row stays pending, and the latch will be
resized together with its offset.

Operating-point measures in the ramp
------------------------------------

The first ramp printed the operating point of preamps 0 and 31 with ten ``.meas``
statements over the whole run. The transient at typical finished and wrote its
record after 49 minutes, and ngspice was still inside the measures 25 minutes later,
when we stopped it. A nine-conversion cut spent three minutes on the same measures.
The probes now read high until warm-up is over and the ramp takes the smallest value
of each with ``vecmin``, which costs nothing.

Supply bench length
-------------------

With a quiet pass and three noisy passes (both rails in phase, vdda alone, vssa
alone) each supply run is 274 conversions, twice the ramp. Six such runs would have
taken about 600 of the 950 CPU-minutes of a sign-off run, more than 120 minutes on
eight cores. The CI bench (``tb/supply.sp``) now holds the quiet pass and the
in-phase pass, 140 conversions like the ramp. The rail-alone passes are in
``tb/supply_rails.sp``, run by ``make supply-rails CORNER=...``, and their results
are kept below.

Each rail alone at typical
~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/lahflash6.toml supply --corner typ_1p20V_27C`` with the
four-pass deck now kept as ``tb/supply_rails.sp`` (schematic, 2026-12-22). Codes
moved against the quiet pass of the same run:

.. list-table::
   :header-rows: 1

   * - Segment
     - In phase
     - vdda alone
     - vssa alone
   * - 1 (lower half)
     - 2 codes by 1 LSB
     - 1 code by 1 LSB
     - none
   * - 2 (upper half)
     - 1 code by 1 LSB
     - 1 code by 1 LSB
     - 1 code by 1 LSB

No code moved by more than 1 LSB, which meets the specification's limit but leaves
no margin. The slow and fast corners have not been run with the rail-alone passes.

Run times
---------

Wall times of single runs on one ngspice thread each, while eight to ten such runs
shared the machine's eight cores (schematic, 2026-12-22, KLU and ``reltol=3e-4``):

.. list-table::
   :header-rows: 1

   * - Bench
     - Conversions
     - Typical
     - Slow
     - Fast
   * - ramp
     - 138
     - 49.3 min
     - 54.7 min
     - 44.7 min
   * - supply, four passes
     - 274
     - 99.7 min
     - not run
     - not run
   * - step
     - 27
     - 10.2 min
     - 10.2 min
     - 8.5 min
   * - power
     - 53
     - 20.0 min
     - not run
     - not run
   * - latch
     - 12
     - 2.8 min
     - 3.0 min
     - 2.8 min

The ramp takes more than 40 minutes at typical and slow. The converter holds about
2,500 PSP transistors, of which 2,100 are in the 63 latches, and a conversion
needs about 385 time points. Of the time points that ngspice reported in a
nine-conversion cut of the ramp, 47 % fall in the 1.5 ns after the sampling edge,
where all 63 latches regenerate, and 35 % in the 1.5 ns after the rising edge,
where they precharge, the RS latches hold and the input steps. The remaining 9.5 ns
of the period take 18 %. Each time point costs about 60 ms, nearly all of it in
device evaluation. Each bench's time limit in ``signoff/lahflash6.toml`` is twice
its longest measured run, and the two-pass supply bench takes the ramp's, since it
has the same number of conversions.

Ladder row without a supply
---------------------------

The sign-off run of 2026-12-22 stopped the ladder row with an error, because the
ladder deck never uses ``{vdd}`` and the row did not say why. The ladder is a
resistor string between the reference pins, so the row now gives that as its
reason. A sign-off run of that row alone then passed at all three corners
(2.5e-6 to 2.6e-6 LSB, schematic).

Post-processing arguments
-------------------------

The first supply and power entries in the sign-off configuration passed arguments
that their measurements do not take (``--skip``), so each run would have ended in a
usage error. They now give the first sampling time with ``--start`` and the power
pins with ``--pair``, quoted because the column names hold parentheses.

Latch offset
------------

The first latch put its offset at 17 to 70 mV at its input, set by the second
stage. We rebuilt it to the plan's 3.5 mV and found two causes on the way. Each
figure below is from the schematic latch alone, in ``tb/latch_offset.sp`` (15 kohm
and 40 fF a side, phases from the clock driver), with 30 seeds of the kit's
mismatch models, run directly in ngspice while designing and by ``signoff sim``
for the final figures.

* Floating input gates. Once the isolation switches open, the input gates hold
  their charge, and their capacitance is nearly all to the pair's own channel.
  When the first-stage tail fires, the source falls by 0.5 V or more and the gates
  follow it down, so the pair can draw little more inversion charge than it held
  in track. A pair that is off in track (its source floats above the gate) starves
  at 0.6 V common mode: at slow the first stage never reached the release level
  within 3 ns. Closing the switches later instead passes the firing current
  through them, and their resistance mismatch then added 1 to 2.3 mV.
* Minimum-length second stage. The 2 nm length mismatch of the kit is not scaled
  by area, and at lengths of 0.13 to 0.5 um it moved the trip point by 0.6 to
  1.4 mV a device. Gate-source sensitivity runs (one device shifted by its own
  sigma at a time) showed the cross-coupled PMOS and the release devices at 2 to
  3.6 mV each in an early variant with the first cut's topology.
* Fix: a trickle tail (0.15/4 um, gate at vdda, 3 to 6 uA) keeps the pair just
  inside weak inversion in track, the input pair is 6/0.8 um, the release devices
  5/0.45 um and the cross-coupled PMOS 5/0.4 um. The second stage's outputs rise
  on a decision, so they drive a NOR RS latch directly and the four output
  inverters went, leaving 25 devices.
* A stronger trickle (0.3/1 um) gave 3.1/3.0/3.5 mV and 1.5 ns at slow, but loaded
  each preamp output with 26 fF a latch and drew 41 uA a latch at typical, so we
  kept the weak one.

.. list-table:: Latch offset sigma at its input, 30 samples (``signoff sim ... latch_offset``, schematic)
   :header-rows: 1

   * - Common mode
     - Typical
     - Slow
     - Fast
   * - 0.6 V
     - 2.86 mV
     - 2.80 mV
     - 3.00 mV
   * - 0.85 V
     - 3.04 mV
     - 2.93 mV
     - 3.21 mV
   * - 1.07 V
     - 3.25 mV
     - 3.18 mV
     - 3.42 mV

The rows hold each corner at its own common mode (0.6 V slow, 0.85 V typical,
1.07 V fast). The other six cells are the range ends, run once outside CI.

Latch decision time
-------------------

The offset fix costs speed. With its gates floating, the first stage runs on the
trickle's charge, and the release devices wait for a 0.45 V fall. The latch bench
(``signoff sim``, schematic) gives 2.6 to 2.7 ns at typical and fast and 3.09 ns at
slow for 1 mV against the plan's 1 ns, all of it at the 0.6 V common mode (1.4 to
1.8 ns at 0.9 V). The row stays pending. These were the three attempts, each with
the latch offset bench and a two-conversion decision bench at slow and 0.6 V:

.. list-table::
   :header-rows: 1

   * - Latch
     - Sigma at fast, 1.07 V
     - Decision at slow, 0.6 V
     - Input load at typical
   * - first cut, minimum second stage
     - 70 mV
     - 0.95 ns
     - 13.4 fF
   * - strong trickle, 0.3/1 um
     - 3.5 mV
     - 1.53 ns
     - 26.4 fF
   * - final, weak trickle
     - 3.42 mV
     - 3.1 ns
     - 20.6 fF

A decision within 1 ns at slow needs either the first cut's early release, whose
second stage then sets the offset, or more charge on the gates at the sampling
instant, which loads the preamp. A converter level sits at least a quarter LSB
from a threshold, about 15 mV at the latch input, which the latch decides in
under 2 ns at every corner in the same bench, within the 6.25 ns hold phase.

Step settling at slow
---------------------

With the new latch the step bench at slow (``signoff sim ... step``, schematic)
reads 2 LSB in both directions at the second conversion after the step, where the
first latch gave 1 LSB. The top two points (the down step, the bottom two) have not
recovered. To find the cause we ran the same bench at slow on four copies of the
tree:

.. list-table::
   :header-rows: 1

   * - Latch
     - Preamp cross-coupled loads
     - Step error at slow
   * - first cut
     - 8.0 um
     - 1 LSB
   * - new
     - 8.4 um (as before)
     - 2 LSB
   * - new, both stages fired on s and sb (0.25 ns sooner)
     - 8.0 um
     - 2 LSB
   * - new, trickle of 0.15/2 um (twice the current)
     - 8.0 um
     - 3 LSB

So the latch, not the preamp trim and not the latch's decision time, costs the
extra LSB, and more trickle makes it worse. The likely path is the gate charge
that the latch takes from the preamp output when its switches close at the start
of track: the gates have followed the first stage's source down during the hold
phase, and the larger, trickle-biased pair needs more charge back. The row stays
pending. The fix is to be found on the latch side (less gate charge returned at
the start of track), not by easing the preamp.

Preamp load and time constant
-----------------------------

The preamp bench loaded each output with a 35 fF estimate. It now carries two
real latches held in track, which is what the preamp drives while it settles.
The new latch is 21 to 22 fF at its input at typical and fast (AC at the track operating point), and
with it the time constant rose to 2.53 ns at typical against the plan's 2.5 ns.
We cut the cross-coupled loads from 8.4 to 8.0 um, which trades about 4 % of gain
for the same share of bandwidth: 2.37 to 2.46 ns and a gain of 6.59 to 8.10
(``signoff sim ... preamp`` at the three corners, schematic).

Clock driver edges
~~~~~~~~~~~~~~~~~~

The final stages of s, sb, l and lb and their predrivers were widened by 30 to
50 %. The slowest edge at slow is now 96.6 ps (``signoff sim ... clockgen``,
schematic, with the new latch as load), and the skew stays at 5.4 to 6.0 ps.

Converter bench
---------------

The ramp, the two supply halves and the power bench converted the same levels at
each corner, four runs of up to 55 minutes a corner. They are now one bench,
``tb/ramp.sp``, which converts one segment of 67 levels a run, quiet in pass 1 and
with 30 mVpp on vdda and vssa in phase in pass 2. The rows give ``segment`` and, for
the 100 MS/s row, ``passes`` in their ``at``, and signoff passes both to the post
script as ``SIGNOFF_SEGMENT`` and ``SIGNOFF_PASSES``. The post script
(``python3 -m lahflash6.ramp``) checks that the record holds the conversions of that
segment and number of passes, each at its level, before it judges anything. Power is
taken over the 68 whole periods between the first and the last sampling edge of the
quiet pass, since the next pass's noise starts half a period after that last edge.
The operating-point probes now read the quiet pass only.

* A staircase source that followed ``v(vrefh) - v(vrefl)`` directly stopped a
  five-level cut of segment 2 (typical, schematic) with "timestep too small" at
  2.36 ns, in both tries. The same cut with a fixed LSB ran past that point, and
  with the pin span filtered through 1 kohm and 10 pF it ran to the end. The span is
  now filtered, and the full runs put every level within 0.01 pin LSB of its place.
* In the first cut of segment 1 the first held conversion of pass 2 sat at
  -30.25 LSB, a level past the end of that cut's staircase, and not at the pass's
  first level. ngspice computes the conversion's step within the run as 7 less
  1e-15, so ``floor`` of its quotient by the pass length gave 0. The post script's
  level check stopped the run. The quotient now has half a conversion added.
* ``signoff sim ... ramp --at segment=1`` alone also runs the 100 MS/s row's point
  (100 MHz, one pass), because ``--at`` replaces only the names that it gives.
  ``make ramp`` and ``make supply-rails`` therefore give ``fclk`` and ``passes`` as well.

Both segments at typical
~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/lahflash6.toml ramp --corner typ_1p20V_27C -j 1 --at fclk=80e6
--at passes=2 --at segment=N``, one run for each segment, side by side (schematic,
2026-12-22):

.. list-table::
   :header-rows: 1

   * - Figure
     - Segment 1
     - Segment 2
   * - largest error
     - 0 LSB
     - 0 LSB
   * - missing codes
     - 0
     - 0
   * - code reversals
     - 0
     - 0
   * - largest code move, noise in phase
     - 0 LSB
     - 0 LSB
   * - analog power
     - 7.478 mW
     - 7.487 mW
   * - wall time
     - 47.0 min
     - 47.2 min

No code moved under noise. The first cut's supply bench had moved codes by 1 LSB in
both segments, and those of segment 2 came from the jump back to the start of the
staircase, which the two held conversions now absorb. Power agrees with the sine
bench's 7.50 mW. Each run is 144 conversions, 146 periods with the two for the code
latency, and took 47 minutes on the shared machine at a load average of 3 to 7. The bench's time limit is 95 minutes, twice the longer run. ngspice
printed "XSPICE time is behind vtime" once in segment 1, at 325 ns, 45 fs apart. The
codes there match the ideal ones.

Cuts of the same deck with 5 levels in place of 67 (typical, schematic) ran as
follows. Segments 1 and 2 with two passes took 7.5 minutes side by side, segment 2
with four passes 12.3 minutes, and segment 1 at 100 MHz with one pass 5.2 minutes.
All of them gave no error, no missing code and no code move. In the four-pass cut
vdda alone carried 34 mVpp in pass 3 and vssa alone in pass 4, against 4.6 mVpp quiet.
The rail-alone passes have not been run with the full segments.

Offset bench failure at fast
----------------------------

In a ``signoff sim signoff/lahflash6.toml offset --corner fast_1p32V_85C --samples 30``
run (schematic, the bench as it stood), sample 23 was voided. The first trial of
the bridge point stopped with "timestep too small" at its initial time point, and
the bisection carried the previous trial's decision on.

* Cause: that trial's operating point was no solution of the circuit. It had vbn
  at 2.4e14 V, the ibias pin at 56 V, the tail nodes near 6.7 V and vbp at 1.99 V,
  the same false point that the preamp bench's DC sweep met at fast. ngspice
  reached it with its plain Newton start, in 55 iterations and without gmin
  stepping. vbn reaches DC only through the rppd resistor xr0, whose current
  saturates at large voltages, so nothing pulls the node back, and at such
  voltages the relative tolerance is met. A single operating point of that sample
  at that level (-197.07 mV) gives the false point again, and 70 µV beside it the
  real one. In the other 1,079 trials of the run the plain start failed and gmin
  stepping found the real point.
* Fix: the bench sets ``option noopiter``, so each operating point goes straight
  to gmin stepping, with source stepping behind it. A trial whose transient has no
  time points, or whose vbn or vbp at its first time point lies outside the
  rails, now fails its point with a message. With the option taken out, a run of
  that sample's bridge point met the false point again, and the check failed the
  point. Source stepping alone costs a third of the iterations, but it failed in
  3 of 30 samples at fast, where ngspice fell back to a transient operating point
  that stopped, so we kept gmin stepping.
* A second fault showed up when the sampling edge moved close to the operating
  point. The operating point often holds one of the first latch's NAND RS latches at its
  metastable point (9 to 21 % of the trials at fast), which draws crowbar current
  from vdda and moves vbp by about 60 µV. With half a period of track the pair had
  fallen over long before the edge, but with a short track it falls over as the
  latch decides, and the bridge point moved by up to 0.375 mV. Each trial now
  holds the RS outputs at a rail in its operating point with ``.ic``, and the
  points agree with the long-track deck again (sample 29 at fast, all four points
  equal).

Offset bench run time
---------------------

Each bisection trial took an operating point and an 8 ns transient with the
sampling edge at 6.25 ns. Since the held level is settled in the operating point,
the edge now comes at 0.2 ns, and the transient stops at 1.95 ns, which leaves
the decision the same 1.75 ns as before. The bracket went from ±32 mV with nine
trials to ±16 mV with eight, which leaves the same final interval of 0.125 mV,
so each trip point is still found to within ±63 µV. A point outside the bracket
leaves one end untouched and is reported as ``failed``. The redesigned latch
should bring every point well inside ±16 mV. With the present latch, eight
points at fast lie outside, so two of the fast offset rows are not measured.

Against the old deck on sample 1 at typical, run side by side, the four trip
points were equal and the Newton iterations fell from 41,455 to 29,238. Nearly
half of what is left is the gmin stepping of the operating points, about 400
iterations each. In the same conditions the old deck took 38.5 s of CPU a sample
at fast over 30 samples.

The 30-sample runs of the new deck (``signoff sim ... offset --samples 30 -j 2``,
schematic, while other runs shared the machine) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU a sample
     - D_0
     - I_0
     - D_1
     - I_1
   * - Typical
     - 27.4 s
     - 2.76 mV
     - 2.89 mV
     - 3.24 mV
     - 2.67 mV
   * - Slow
     - 29.1 s
     - 2.14 mV
     - 1.76 mV
     - 2.12 mV
     - 1.96 mV
   * - Fast
     - 22.9 s
     - 7.01 mV
     - failed (4)
     - failed (3)
     - failed (1)

The figures above still carry the first-cut latch. At fast, "failed (n)" counts the
samples outside ±16 mV. The same deck with the ±32 mV bracket gave 7.01 mV,
9.61 mV (29 samples), 9.59 mV and 8.12 mV there, where the old deck had given
8.73 mV for the bridge latch with the false trial in sample 23. The longest
sample took 34 s of wall time, so the bench's time limit is now 2 minutes. In the three runs
gmin stepping failed in 10 of the 2,880 trials, and source stepping found the
point each time.

With the new latch
~~~~~~~~~~~~~~~~~~

The new latch needs about 3 ns at slow, so with the 1.95 ns transient the direct
points of every sample at slow and one sample's interpolated point read no decision
and came out ``failed``, and one sample ran past the bench's 2 minutes. The
transient now stops at 5 ns and the limit is 4 minutes. With 30 samples a corner
(``signoff sim ... offset``, schematic, six and four runs at a time):

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU for 30 samples
     - D_0
     - I_0
     - D_1
     - I_1
   * - Typical
     - not timed
     - 1.81 mV
     - 1.22 mV
     - 1.40 mV
     - 1.21 mV
   * - Slow
     - 22.8 min
     - 1.74 mV
     - 1.15 mV
     - 1.41 mV
     - 1.20 mV
   * - Fast
     - not timed
     - 1.95 mV
     - 1.30 mV
     - 1.46 mV
     - 1.34 mV

Every row meets the specification's 2 mV, but D_0 at fast has only 2.5 % to
spare and misses our 1.5 mV target at every corner. Preamp 0 holds the top tap
on pair B, where its gain is lowest, so D_0 is the worst point of the slice.

Planted fault on the bias loop
------------------------------

``tests/faults/bias_miller_cap_tenth.patch`` draws the Miller capacitor xcc at a
tenth of its area (6 µm by 60 µm), as a dropped digit would leave it, and the
faults check expects it to fail the bias_phase_margin row. The loop bench on a
patched copy of the tree (``signoff sim``, schematic) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin
     - Unity gain
   * - Typical
     - -1.4°
     - 33.6 MHz
   * - Slow
     - 3.3°
     - 35.8 MHz
   * - Fast
     - 7.0°
     - 25.7 MHz

We also tried the nulling resistor shorted (xcc wired to the op-amp's first stage
output). It was caught at every corner too, with 24.1°, 26.1° and 36.5°, but
with less distance from the 60° limit, so the capacitor fault was kept.
``signoff run signoff/lahflash6.toml --only faults`` first reruns every row of
the specification on a clean copy, beginning with the offset samples, which makes
it as long as a sign-off run. We stopped it after the 30 typical offset samples,
so the faults check itself has not been run here.

Crossing runs
-------------

``make -k -j 2 crossings`` runs the ladder, preamp, latch, loop, startup and
clockgen benches at the five crossings that the three sign-off corners leave
out, one ``signoff sim`` run and one folder under ``build/signoff/crossings`` for
each. The corners are added to the sign-off configuration by
``tb/crossings.toml``, which lies outside ``signoff/`` so that CI does not run it.
The passives follow the process as at the sign-off corners, except at the last
two crossings. The first run (schematic, the cells as they stand) gave:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss, 1.08 V, 85 C
     - ss, 1.32 V, -40 C
     - ff, 1.08 V, 85 C
     - ss, bcs, 1.08 V, -40 C
     - ff, wcs, 1.32 V, 85 C
   * - Largest ladder tap error
     - ≤ 0.1 LSB
     - 2.6e-6
     - 2.6e-6
     - 2.5e-6
     - 2.5e-6
     - 2.6e-6
   * - Preamp gain at mid-scale
     - ≥ 6
     - 7.33
     - 10.1
     - 6.11
     - 8.54
     - 6.84
   * - Preamp gain at the top of the range
     - ≥ 6
     - 6.21
     - 9.45
     - 5.91 (missed)
     - 7.35
     - 6.94
   * - Preamp time constant
     - ≤ 2.5 ns
     - 2.45
     - 2.25
     - 2.06
     - 1.96
     - 2.30
   * - Preamp output common mode
     - 0.6 to 1.07 V
     - 0.688
     - 0.841
     - 0.792
     - 0.603
     - 1.030
   * - Headroom of the input pair at the top
     -
     - 38 mV
     - 250 mV
     - 68 mV
     - 19 mV
     - 298 mV
   * - Latch decision for 1 mV
     - ≤ 1 ns
     - 1.02 (missed)
     - 0.69
     - 0.66
     - 1.05 (missed)
     - 0.55
   * - Latch errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Bias loop phase margin
     - ≥ 60°
     - 73.1
     - 78.6
     - 67.7
     - 65.9
     - 78.6
   * - Bias start-up to 5 mV
     - ≤ 2000 ns
     - 828
     - 527
     - 776
     - 496
     - 810
   * - Slowest clock phase edge
     - ≤ 100 ps
     - 131 (missed)
     - 83
     - 103 (missed)
     - 121 (missed)
     - 79
   * - Clock phase skew
     - ≤ 20 ps
     - 5.3
     - 5.6
     - 6.1
     - 5.2
     - 6.6

Every block worked at every crossing, and the misses all lie at 1.08 V. They are
listed under ``crossing_runs`` in ``signoff/pending``.

* The preamp's gain at the top of the input range falls to 5.91 at ff, 1.08 V and
  85 C, the one miss that no sign-off corner shows. Its input pair there keeps
  0.25 V of drain-source voltage, 68 mV more than the bench's headroom rule asks,
  but the mid-scale gain is only 6.11 at that crossing, so fast devices on a low
  supply leave the preamp with little gain to lose at the top of the range.
* The latch decision misses by the same margin as at the slow corner, 1.05 ns at
  ss with bcs passives and 1.02 ns at ss and 85 C. The latch redesign must meet
  1 ns at both.
* The slowest clock edge is worst at ss, 1.08 V and 85 C, at 131 ps, 10 ps more
  than at the slow corner, and 103 ps at ff and 1.08 V. The next step of width in
  the l and lb drivers must be sized for 131 ps at ss and 85 C.

With the new latch
~~~~~~~~~~~~~~~~~~

The preamp, latch and clockgen benches were run again at the five crossings after
the latch redesign, the preamp's cross-coupled trim and the wider phase drivers
(``make -k -j 2 crossing-...`` for those three benches, schematic). The ladder,
loop and startup benches do not see the latch and were not run again.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss, 1.08 V, 85 C
     - ss, 1.32 V, -40 C
     - ff, 1.08 V, 85 C
     - ss, bcs, 1.08 V, -40 C
     - ff, wcs, 1.32 V, 85 C
   * - Preamp gain at mid-scale
     - ≥ 6
     - 6.95
     - 9.33
     - 5.91 (missed)
     - 7.98
     - 6.59
   * - Preamp gain at the top of the range
     - ≥ 6
     - 5.89 (missed)
     - 8.73
     - 5.70 (missed)
     - 6.88
     - 6.66
   * - Preamp time constant
     - ≤ 2.5 ns
     - 2.47
     - 2.34
     - 2.17
     - 1.79
     - 2.46
   * - Preamp output common mode
     - 0.6 to 1.07 V
     - 0.687
     - 0.840
     - 0.791
     - 0.602
     - 1.029
   * - Latch decision for 1 mV
     - ≤ 1 ns
     - 3.10 (missed)
     - 3.68 (missed)
     - 2.33 (missed)
     - 3.10 (missed)
     - 2.61 (missed)
   * - Latch errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Slowest clock phase edge
     - ≤ 100 ps
     - 106 (missed)
     - 66
     - 85
     - 97
     - 67

The wider drivers bring four crossings under 100 ps, and ss at 1.08 V and 85 C to
106 ps. The preamp trim that holds its time constant with the heavier latch costs
gain at the low-supply crossings, so the top-of-range gain now misses at ss and at
ff at 85 C and 1.08 V, and the mid-scale gain at ff there. The latch decides every
1 mV input without error but takes 2.3 to 3.7 ns, as at the corners. All of these
are listed under ``crossing_runs``.

The preamp output common mode spans 0.603 to 1.030 V over the crossings, inside
the 0.6 to 1.07 V range that the latch and op-amp must take. Its low end, 3 mV
inside the range, comes with ss devices and bcs passives at 1.08 V and -40 C,
where the top of the input range also has the least headroom (19 mV). The high
end is at ff with wcs passives at 1.32 V and 85 C. The interpolated latches sit
higher by about A·LSB/2, near 1.06 V at that crossing, still inside the range.

Each latch run took 2.5 to 2.75 minutes of wall time, each clockgen run 45 to
57 s, each startup run 33 to 39 s, and the ladder, preamp and loop runs a few
seconds. The 30 runs took 21 CPU-minutes, 11 minutes of wall time with two runs
at a time.

Sign-off run with the new latch
-------------------------------

``.ci/run`` on a clean clone with an empty HOME (commit 26f1f47, schematic,
2026-12-22) took 71 minutes on eight cores, of which the specification's rows took
4,267 s. Wall times of each run, eight running side by side:

.. list-table::
   :header-rows: 1

   * - Bench
     - Typical
     - Slow
     - Fast
   * - ramp, segment 1 and 2, two passes
     - 51.4 and 51.7 min
     - 56.8 and 56.8 min
     - 46.6 and 46.9 min
   * - ramp at 100 MS/s, one pass
     - 24.9 and 25.4 min
     -
     -
   * - step
     - 9.7 min
     - 11.4 min
     - 8.5 min
   * - offset, 30 samples
     - 16.9 min
     - 23.4 min
     - 14.9 min
   * - latch_offset, 30 samples
     - 2.1 min
     - 1.5 min
     - 1.5 min
   * - latch
     - 2.8 min
     - 3.0 min
     - 2.6 min
   * - clockgen
     - 0.9 min
     - 0.9 min
     - 0.8 min
   * - startup
     - 0.6 min
     - 0.6 min
     - 0.7 min
   * - ladder, loop, preamp
     - under 5 s
     - under 5 s
     - under 5 s

The six two-pass ramps start first and set the floor, 57 minutes at slow. The
offset samples are summed, since they run one at a time beside the ramps.

The run ended ``SIGNOFF FAIL`` on one item outside the pending list. Sample 13 of
the offset bench at slow stopped at the bench's 4-minute limit, so all three
offset rows had no value there. That sample spends nearly all its time in the
operating points, where dynamic gmin stepping fails and source stepping finds the
point slowly, with singular-matrix warnings on the ladder taps t4 and t5. It took
234 s in the earlier ``signoff sim`` run at slow, which passed, and 240 s under
the load of the full run. The limit is now 10 minutes. The operating points of
the offset trials are the next thing to make cheaper, so that no sample depends on
source stepping. Every other row was met, or failed only where ``signoff/pending``
lists it.
