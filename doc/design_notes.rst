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

Each rail alone at slow and fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make supply-rails CORNER=fast_1p32V_85C`` and ``CORNER=slow_1p08V_m40C`` ran side by
side with the present cells (the 1 um PMOS track switches, schematic, a clean clone
with the same cells and benches, 2026-12-23), while up to four other runs shared
the machine.

At fast, both segments met every row in all four passes. No code moved in the
in-phase pass, with vdda alone or with vssa alone, the ramp had no error, no
missing code and no reversal, and the analog power was 10.53 and 10.55 mW. Each
segment took about 85 minutes.

At slow, both segments first stopped at the ramp bench's 95-minute limit before
their fourth pass was done. The two-pass ramp at slow takes 57 minutes, and four
passes need about twice that. The target now runs through ``tb/rails.toml``,
which includes the sign-off configuration and doubles its time limits.

``make supply-rails CORNER=slow_1p08V_m40C`` then ran alone on the machine with
the present cells, the wider phase drivers included (schematic, 2026-12-23). Both
segments met every row in all four passes, and each took 98 minutes:

.. list-table::
   :header-rows: 1

   * - Segment
     - In phase
     - vdda alone
     - vssa alone
     - Quiet pass
   * - 1 (lower half)
     - none
     - 1 code by 1 LSB
     - none
     - no error, missing code or reversal, 7.05 mW
   * - 2 (upper half)
     - 1 code by 1 LSB
     - 1 code by 1 LSB
     - none
     - no error, missing code or reversal, 7.06 mW

As at typical, vdda alone moves a code by 1 LSB, which meets the limit with no
margin. The fast run above predates the wider phase drivers and was not repeated
with them. The typical corner with the rail-alone passes was run only with the
first latch (above).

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

Step recovery and the track switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gate charge was not the cause. We took the offset bench's bottom slice with
its ladder, bias loop and clock driver, held the input at +30.75 LSB for three
periods and stepped it 0.25 ns before a sampling edge to a level near the first
direct point, then swept that level in quarter-LSB steps and read the decision
of the second conversion against one long after (scratch deck run through
``signoff sim`` at slow, schematic, no mismatch). The preamp output had come
within 9 mV of its final value by the second sampling edge, but the latch gates
lagged it by a further 20 to 40 mV. At 0.6 V common mode and 1.08 V the NMOS
switch has under 0.5 V of gate drive, and the 0.5 um PMOS alone could not carry
the gates through a full-scale swing in one track phase.

.. list-table::
   :header-rows: 1

   * - Track switches, NMOS / PMOS
     - Trip point of the second conversion below the settled one
   * - 0.5 / 0.5 um
     - about 1 LSB
   * - 1 / 0.5 um
     - about 0.75 LSB
   * - 0.5 / 1 um
     - about 0.25 LSB
   * - 1 / 1 um
     - about 0.25 LSB

A single level with both switches at 0.75 um was still decided wrongly, as with
0.5 um.

The latch now has 1 um PMOS switches and keeps 0.5 um NMOS ones. With it the
step bench reads 1 LSB at slow (``signoff sim ... step --corner slow_1p08V_m40C``,
schematic, 10 minutes), which meets the row. The switches' extra diffusion loads
the preamp a little, and the other rows were rerun on the schematic:

.. list-table::
   :header-rows: 1

   * - Row
     - Before
     - With 1 um PMOS switches
   * - preamp time constant, fast
     - 2.46 ns
     - 2.48 ns (2.52 ns with both switches at 1 um)
   * - preamp time constant, slow
     - 1.79 ns
     - 2.06 ns, since the gates are no longer hidden behind the switch
   * - latch offset sigma, fast at 1.07 V
     - 3.42 mV
     - 3.42 mV
   * - offset sigma of D_0, fast
     - 1.95 mV
     - 1.98 mV
   * - latch decision, slow at 0.6 V
     - 3.09 ns
     - 2.70 ns
   * - slowest clock edge, slow
     - 96.6 ps
     - 96.7 ps

D_0 at fast is left with 1 % of margin and the preamp time constant at fast with
0.7 %, so neither takes any further load.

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

With the 1 um PMOS track switches the preamp, latch and clockgen crossings were
run again (``make -k -j 2`` on those 15 targets, schematic, 10 minutes of wall
time). The preamp gains are unchanged to 0.02, and its time constant reads
2.48, 2.35, 2.19, 2.06 and 2.48 ns in the order of the table above, which is
slower at every crossing and by 0.27 ns at ss with bcs passives. The latch decision is 2.15 to 2.99 ns, 0.2 to 0.7 ns quicker than before and
still over 1 ns, and the slowest clock edge at ss, 1.08 V and 85 C is 105 ps.
The same rows stay under ``crossing_runs``.

Clock edges at ss, 1.08 V and 85 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The phase drivers had been widened until the slow corner (-40 C) met 100 ps, and
the hot low-supply crossing was left at 105 ps (l rising 105.3 ps, lb falling
105.2 ps). Hot devices are slower there than cold ones at the same supply, so the
drivers must be sized at that crossing. We widened the final l and lb stages by
25 % (50 and 54 um of NMOS) with their predrivers by 30 %, and the s and sb stages
and their predrivers by 15 to 25 %, so that sb, the next slowest, keeps its margin.
``make crossing-clockgen@...`` at the five crossings and ``signoff sim
signoff/lahflash6.toml clockgen`` at the three corners then gave (schematic,
2026-12-23, one run at a time):

.. list-table::
   :header-rows: 1

   * - Corner
     - Slowest edge
     - Skew
   * - typical
     - 67.9 ps
     - 5.8 ps
   * - slow
     - 86.8 ps
     - 5.3 ps
   * - fast
     - 61.5 ps
     - 5.9 ps
   * - ss, 1.08 V, 85 C
     - 96.1 ps
     - 5.5 ps
   * - ss, 1.32 V, -40 C
     - 60.4 ps
     - 5.7 ps
   * - ff, 1.08 V, 85 C
     - 77.5 ps
     - 5.8 ps
   * - ss, bcs, 1.08 V, -40 C
     - 86.8 ps
     - 5.3 ps
   * - ff, wcs, 1.32 V, 85 C
     - 61.5 ps
     - 5.9 ps

A first step of 15 % on l and lb alone reached 98.6 ps and left sb rising at
99.4 ps. The latch bench at slow with the new phases decides 1 mV in 2.71 ns,
as before (2.70 ns). The clock edge is no longer under ``crossing_runs``.

Preamp gain at the hot 1.08 V crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gain misses at ss and ff with 1.08 V and 85 C while the time constant has
room there, and at typical the same preamp has a gain of 8.1 with a time
constant only 50 ps inside 2.5 ns. The gain spreads over the corners much more
than the gain-bandwidth does, so one knob of the preamp moves the crossings and
the typical corner together. We tried three such knobs on a copy of the cells
(``signoff sim tb/crossings.toml preamp`` at each corner, one at a time,
schematic, 2026-12-23). None was kept.

.. list-table::
   :header-rows: 1

   * - Preamp
     - Typical gain, tau
     - Fast gain, tau
     - ss 1.08 V 85 C edge gain, tau
     - ff 1.08 V 85 C edge gain, tau
   * - present (8 um cross-coupled loads, 36/1 um bleeds, 80 uA tails)
     - 8.10, 2.45 ns
     - 6.59, 2.48 ns
     - 5.89, 2.48 ns
     - 5.70, 2.19 ns
   * - bleeds 54/1.5 um, replica alike
     - 8.73, 2.81 ns
     - 6.89, 2.95 ns
     - 6.42, 2.85 ns
     - 6.02, 2.59 ns
   * - tails of 90 uA, replica tails alike
     - 8.83, 2.49 ns
     - 5.74, 2.10 ns
     - 6.84, 2.47 ns
     - 5.12, 1.86 ns
   * - cross-coupled loads of 8.4 um
     - 8.60, 2.64 ns
     - 6.84, 2.62 ns
     - 6.21, 2.65 ns
     - 5.91, 2.29 ns

The longer bleeds lift the gain by cutting their output conductance, but their
drain capacitance costs more bandwidth than the gain they add. More tail current
lifts the gain at ss and lowers it at ff, where the output common mode rises by
17 to 19 mV, and the fast corner then misses 6 as well. We did not look further
into why the ff gain falls. More cross-coupling trades gain for bandwidth at every corner
alike. The preamp needs more gain-bandwidth at the hot ff and ss crossings, which
only a smaller output capacitance gives, and that is the same work that the
drawn slice needs (D1 in ``doc/design_review.rst``). The best figures stay those
of the present preamp, and they stay under ``crossing_runs``.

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

Operating points of the offset trials
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the slow samples that fell back, dynamic gmin stepping first stopped on a
singular matrix at an input device's internal noise node
(``xpre2.xb2.nsg13_lv_nmos#NOI``), and true gmin stepping then went singular on
ladder taps. The offset bench now sets ``rshunt=1e12``, a 1 Tohm shunt from every
node to ground, which keeps the matrix regular while gmin steps. Its current is
under 2 pA a node, against microamperes in every branch of the slice. In the
same 30 samples at slow (``signoff sim``, schematic), no operating point used
source stepping, the longest sample took 45 s against 105 s, and every offset
came out identical to the run without the shunt (1.74, 1.16, 1.40 and 1.20 mV).
The 10-minute limit stays as a margin for a loaded machine.

Drawn slice
-----------

``layout/slice.py`` draws the slice with klayout.db and the kit's nmos and pmos
PCells (``make gds`` writes ``build/gds/slice.gds``, and ``make picture`` renders
``doc/slice_layout.png``). The devices sit in five rows, from the bottom: the four
tails, the four input pairs, the preamp loads and bleeds, the latch PMOS and the
latch NMOS. Every source and drain strip is taken up on Metal2 to a horizontal
Metal3 net track in the channel above its row, and every gate is contacted below
its row and taken down to the channel below. Nets that appear in several channels
are joined by Metal2 columns placed where no terminal runs. vinp, vinn, vbn, vbp,
s, sb, l, lb, vdda and vssa run as tracks across the whole width, so that 16
slices can abut side by side.

Each input pair is one PCell of ten 5 µm / 2 µm fingers on shared diffusion. The
drains run A, B, B, A, which gives the signal and reference devices fingers 1, 2,
7, 8 and 3 to 6 about one centroid, and the two end fingers are dummies with gate,
source and drain on the tail. The tails, the diode loads, the cross-coupled loads
and the bleeds are interdigitated the same way, two fingers to a drain strip, with
a dummy on the rail at each end. The latches are drawn device by device from
``cells/latch.spice``. Each row has its own guard ring: ptap rings on vssa around
the NMOS rows and ntap rings on vdda, inside one NWell, around the PMOS rows.
vssa is the only net that taps the substrate. Every drawn W and L equals the
schematic's.

Second cut
~~~~~~~~~~

The second cut keeps the rows and the channel routing and changes the placement
and the routing rules.

* The input pairs set two preamp columns, and each preamp's tails and loads are
  centred under its own pairs. In the first cut the loads of preamp 1 sat under
  I_0, 25 µm to the left of its pairs.
* Each latch is a mirror pair about its tail block. The p side runs from the
  outer end inwards as switch, input device, release device, cross-coupled NMOS
  and the NOR devices, and the n side repeats it reversed. The right-hand groups
  have their strips and gates reversed, so that gp and gn, fa and fb, op and on,
  and the NOR nodes are mirror images. The trickle device has no partner and sits
  beside tail1, and the PMOS tail is centred on the same axis.
* The switches sit at the outer ends with their input strip outermost, and D_j is
  drawn n side first. p_j then meets at the abutting ends of D_j and I_j, and
  n_(j+1) at those of I_j and D_(j+1), so each shared input needs only a short
  track.
* A latch's mirror nets share one track slot where their tracks do not overlap,
  and their joining columns are placed as mirror images about the latch's axis.
  Every full-width phase strap is then equally far from gp and gn.
* The columns of s, sb, l and lb are placed on I_0's axis. In the first cut they
  stood at the slice's left edge, beside D_0's n side after the mirroring.
* A column of a preamp output or a floating latch gate keeps 1.33 µm from the
  column or riser of another such net or of a phase, as far as two empty tracks.
  The p and n tracks of one preamp keep two empty slots between them where they
  run side by side.

.. list-table::
   :header-rows: 1

   * - Figure (extracted, capacitance only)
     - First cut
     - Second cut
   * - size
     - 109.75 µm × 80.22 µm
     - 109.75 µm × 79.77 µm
   * - slice.area_um2
     - 8,805 µm²
     - 8,754 µm²
   * - slice.wiring_fF
     - 899 fF
     - 876 fF
   * - p0, n0, p1, n1 in total
     - 54, 47, 47 and 58 fF
     - 42, 41, 40 and 49 fF
   * - p0 to n0, p1 to n1
     - 12.3 and 11.4 fF
     - 6.4 and 7.2 fF
   * - p0, n0, p1, n1 to vdda
     - 15.6, 17.1, 15.6 and 16.3 fF
     - 17.5, 17.3, 17.8 and 17.5 fF
   * - l to gp and to gn, D_0, I_0, D_1
     - 0.95/0.59, 0.73/0.38, 0.83/0.16 fF
     - 0.47/0.47, 0.36/0.36, 0.47/0.47 fF
   * - s to gp and to gn, D_0, I_0, D_1
     - 0.20/0.06, 0.43/0.05, 0.22/0.43 fF
     - 0.12/0.06, 0.12/0.12, 0.12/0.12 fF

The capacitances are sums over ``build/extracted/slice.spice`` from ``signoff
extract signoff/slice.toml slice``. sb couples 0.01 fF to every gate and lb none.
D_0 is the one latch left with an unequal pair. Its gn lies at the slice's left
edge, next to the row's guard ring, and carries 11.4 fF against 10.3 fF on gp,
most of the difference to vssa, with 0.06 fF less from s.

Third cut
~~~~~~~~~

The third cut lowers the wiring on the preamp outputs. The devices, the rows and
the latches' mirror placement stay as they were.

* The diodes and cross-coupled loads are 2.0 µm and 2.5 µm fingers in a row
  that the 9 µm bleeds make 11 µm tall. Their drain risers ran up the empty part of
  the row between vdda risers 0.48 µm away, which gave each output about 7 fF to
  vdda. The inner rail strips of these two groups now end on a Metal3 bar just
  above the group, and only the end strips rise to the vdda track and join the bar.
* Their drains end on local p and n tracks over the two groups, three slots
  apart, instead of each rising to the channel above the row.
* One drain strip of each output on the diodes is taken down to the gate channel
  as well as up. Its two neighbouring gates are on the same net, so one Metal2
  block covers the strip and both gate risers below the device, where they lie
  140 nm apart. This replaces the 17 µm column that joined each output's gate and
  drain channels across the load row.
* D_1 is drawn n side first, as D_0 is. n1 then meets at the abutting ends of I_0
  and D_1, and its two latch tracks shrink from 36 µm each to 19 µm and 9 µm. p1
  now runs to D_1's far end, which took 5.5 fF off n1 and put 2.6 fF on p1.
* The output tracks keep two empty slots from the vdda and vssa tracks, and a
  preamp's p and n tracks keep three between them instead of two.

.. list-table::
   :header-rows: 1

   * - Figure (extracted, capacitance only)
     - Second cut
     - Third cut
   * - size
     - 109.75 µm × 79.77 µm
     - 109.75 µm × 79.31 µm
   * - slice.area_um2
     - 8,754 µm²
     - 8,704 µm²
   * - slice.wiring_fF
     - 876 fF
     - 839 fF
   * - p0, n0, p1, n1 in total
     - 42, 41, 40 and 49 fF
     - 34.4, 34.4, 34.7 and 37.1 fF
   * - p0 to n0, p1 to n1
     - 6.4 and 7.2 fF
     - 6.7 and 6.7 fF
   * - p0, n0, p1, n1 to vdda
     - 17.5, 17.3, 17.8 and 17.5 fF
     - 9.3, 9.7, 9.8 and 9.3 fF
   * - l to gp and to gn, D_0, I_0, D_1
     - 0.47/0.47, 0.36/0.36, 0.47/0.47 fF
     - 0.47/0.47, 0.47/0.47, 0.47/0.47 fF
   * - s to gp and to gn, D_0, I_0, D_1
     - 0.12/0.06, 0.12/0.12, 0.12/0.12 fF
     - 0.12/0.06, 0.12/0.12, 0.12/0.12 fF
   * - input to gp and to gn, D_0, I_0, D_1
     - 2.32/2.42, 1.74/1.74, 2.75/2.00 fF
     - 2.46/2.56, 1.88/2.64, 2.01/1.92 fF
   * - gp and gn in total, D_0, I_0, D_1
     - 10.3/11.4, 8.4/8.4, 11.0/10.4 fF
     - 10.4/11.4, 9.3/9.7, 9.7/9.6 fF

The input row gives the coupling of each latch's own inputs to its gates, p to gp
and n to gn. The phase coupling stays equal on both gates of every latch. I_0
now carries 0.4 fF more on gn than on gp, most of it from n1 beside its switch,
while D_1's difference fell from 0.7 fF to 0.04 fF. The offset bench was not run
on the third cut.

Each step was a whole ``signoff run signoff/slice.toml``, and the time constant
fell at every step:

.. list-table::
   :header-rows: 1

   * - Step
     - p0, n0, p1, n1
     - Typical
     - Slow
     - Fast
   * - second cut
     - 42.3, 41.2, 40.4, 49.1 fF
     - 3.222 ns
     - 2.709 ns
     - 3.211 ns
   * - rail bars and through strips
     - 36.2, 36.6, 34.4, 44.5 fF
     - 3.163 ns
     - 2.659 ns
     - 3.154 ns
   * - local output tracks
     - 34.7, 35.3, 33.1, 43.0 fF
     - 3.121 ns
     - 2.622 ns
     - 3.113 ns
   * - two empty slots from the rail tracks
     - 34.7, 34.7, 32.5, 42.9 fF
     - 3.112 ns
     - 2.613 ns
     - 3.104 ns
   * - D_1 drawn n side first
     - 34.7, 34.7, 35.1, 37.4 fF
     - 3.066 ns
     - 2.576 ns
     - 3.060 ns
   * - three empty slots between p and n
     - 34.4, 34.4, 34.7, 37.1 fF
     - 3.051 ns
     - 2.562 ns
     - 3.045 ns

Three and four empty slots from the rail tracks were also tried. They took off
less than 0.2 fF more and made the slice 1.8 µm and 4.1 µm taller, so two were
kept. What remains is spread thinly. Each output runs about 110 µm of Metal3 and
30 µm of Metal2 columns besides its risers. The kit's extraction rules give 60 to
75 aF/µm to the substrate or the well for a minimum wire on Metal2 to Metal4, so
moving a track to a higher metal would save under a tenth. The
output wiring would have to get shorter, which means the loads over their own pair
fingers, and that is a different floorplan.

Failures met while drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~

* KLayout ends a ``-r`` script with status 0 when it raises an exception, and the
  first script stopped on an unplaceable column without a word. The script now
  prints the trace and leaves with status 1, so ``make gds`` stops.
* The first LVS (``signoff extract signoff/slice.toml slice``) counted 58 NMOS
  against 54. The input-pair dummies had their gates on vssa and their diffusion on
  the tail, so they were real devices between two nets. Their gates now sit on the
  tail as well, and the match drops them as shorted dummies.
* The first DRC (``signoff run signoff/slice.toml --only drc``) found 232 Metal1
  areas under the 0.09 µm² of M1.d, all of them 0.29 µm gate landings, and Metal2,
  Via2 and Metal3 off the 5 nm grid where a join column or a label sat at an odd
  nanometre. Gate landings are now 0.29 µm × 0.33 µm, and columns and labels are
  placed on a 10 nm grid. The second run was clean.
* In the second cut, mirrored placement alone left D_0 and D_1 unequal, with 1.89
  fF from l on D_0's gn against 0.20 fF on gp and 6.5 fF from p1 on D_1's gp
  (extracted). The l column stood at the left edge beside D_0's n side, and the
  p1 column ran beside D_1's gp riser, since a column only kept the Metal2
  spacing. Quiet nets and phases now keep 1.33 µm from each other's columns, and
  the phase columns moved to I_0's axis.
* The first try of that clearance applied it to every net beside a quiet one, and
  no free column was left across the latch NMOS row. It now applies between quiet
  nets and phases only.
* The first rail bar of the third cut joined only the inner rail strips, so it
  floated. LVS found four PMOS source nets apart from vdda in each preamp. The bar
  now runs over the end strips as well, which rise to the vdda track and carry a
  Via2 at the bar.
* Mirror columns for D_0's gn were first not found at all. The latch PMOS were
  centred on the middle of the NMOS section, which the trickle device shifts off
  the mirror axis, so the PMOS terminals were not mirror images about it. The PMOS
  tail is now centred on the axis of the NMOS tail block.

Preamp time constant after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tb/slice.sp`` holds the slice alone with the real bias block, the phases held in
track through 50 ohm, all four taps at 0.8 V through 100 ohm and the inputs through
200 ohm. A bridge latch hangs on n0 and another on p1, as in the array, so that
every preamp output carries two latch inputs. It prints the time constant of each
preamp from the -3 dB point of its differential output, and ``tau_ns`` is the
larger of the two.

The first extracted run at typical gave 4.04 ns against 2.41 ns on the schematic
(``signoff sim signoff/slice.toml slice``, with and without ``--schematic``). Each
preamp output carried 60 to 80 fF of wiring, 19 fF of it to its own partner, which
counts twice for a differential signal. We gave the four preamp outputs an empty
track slot on each side in every channel, which brought the p to n coupling to
12 fF and the time constant to 3.59 ns.

.. list-table::
   :header-rows: 1

   * - Layout
     - Typical
     - Slow
     - Fast
   * - first cut, as recorded then
     - 3.51 ns
     - 2.62 ns
     - 3.48 ns
   * - first cut, rerun with the present latch
     - 3.51 ns
     - 2.96 to 3.51 ns
     - 2.96 to 3.51 ns
   * - second cut, columns and mirrored latches
     - 3.27 ns
     - 2.75 ns
     - 3.26 ns
   * - second cut, two empty slots between p and n
     - 3.22 ns
     - 2.71 ns
     - 3.21 ns
   * - third cut
     - 3.05 ns
     - 2.56 ns
     - 3.04 ns

All rows are ``signoff run signoff/slice.toml`` on the extracted slice. The
first cut's rerun printed only its largest value, at typical, and its smallest,
without the corner. The 2.5 ns row is
still missed at every corner, by 0.55 ns at typical on the third cut.

In the second cut each preamp output carried about 17.5 fF to vdda, most of it
from the drain risers of the short loads beside vdda risers. The third cut took
that to 9.3 to 9.8 fF (see "Third cut"). The pairs row still spreads each output
over 35 µm of track, since every pair puts one output on both of its end fingers.
The schematic was sized with 6 fF of wire on each output, and the drawn outputs
carry 34 to 37 fF. The row needs more preamp bandwidth, which
``cells/preamp.spice`` has to give, or a layout that stacks the load devices
over their own pair fingers. Neither is done here.

Planted layout fault
~~~~~~~~~~~~~~~~~~~~

``tests/faults/slice_gate_strap_swap.patch`` straps the second finger of each input
pair to the reference gate track, so one vinp finger sits on vrp and one vinn
finger on vrn in both preamps. In ``signoff run signoff/slice.toml`` the faults
check rebuilt the GDS from the patched copy and LVS caught it (58 NMOS against 54,
and the reference ports with one extra gate each). The patch was brought to the
second cut's line numbers, and then to the third cut's, and is caught with the
same report.

Run times of the drawn slice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Wall times on one thread, while other runs shared the machine.

.. list-table::
   :header-rows: 1

   * - Run
     - Time
   * - ``make gds``
     - 2.4 s
   * - ``signoff extract signoff/slice.toml slice``
     - 1.3 s
   * - DRC alone (``--only drc``)
     - 6 to 9 s
   * - ``signoff run signoff/slice.toml``, whole, with the fault and the slice bench at three corners (extracted)
     - 12 to 15 s
   * - ``signoff sim signoff/slice.toml slice`` at typical (extracted)
     - 3.7 s
   * - ``signoff sim signoff/lahflash6.toml offset --samples 3`` at typical (extracted slice, first cut)
     - 2.5 min
   * - the same, second cut (``build/signoff/layout2_offset``)
     - 2.5 min
   * - the same with the schematic slice (``build/signoff/layout2_offset_schematic``)
     - 1.5 to 1.6 min

Offset bench with the extracted slice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With its layout key set in ``signoff/lahflash6.toml``, the offset bench simulates
the extracted slice. ``signoff sim signoff/lahflash6.toml offset --corner
typ_1p20V_27C --samples 3`` gave these trip points against the ideal thresholds,
beside the same three samples on the schematic:

.. list-table::
   :header-rows: 1

   * - Point
     - Schematic
     - Extracted, first cut as first drawn
     - Extracted, first cut with empty slots
   * - first direct, D_0
     - 0.69 to 3.31 mV
     - -8.31 to -7.19 mV
     - -2.31 to 0.56 mV
   * - interpolated, I_0
     - 0.31 to 2.19 mV
     - -8.06 to -7.06 mV
     - -3.31 to -2.31 mV
   * - second direct, D_1
     - -0.94 to 2.69 mV
     - -15.06 to -11.69 mV
     - -6.69 to -4.31 mV
   * - bridge latch, I_1 (schematic in every run)
     - -0.94 to 0.81 mV
     - -0.81 to 0.94 mV
     - -1.31 to 1.69 mV

The σ of three samples met the 2 mV rows in every run (1.59, 0.54 and 1.28 mV on
the first cut), but three samples say little about σ, and the shift of the mean
is the larger problem.

* Cause: in the first layout the l track ran beside the latches' sampled gates gp
  on one side only, 2.1 to 2.4 fF against 0.3 to 0.6 fF on gn. Those gates float
  from the sampling edge on, so the l edge moves one input of each latch by tens of
  millivolts before the decision.
* Fix, in part: the gp and gn tracks kept an empty slot on each side, which cut
  the l coupling to 0.72 to 0.95 fF on gp and 0.16 to 0.61 fF on gn. The
  remaining imbalance still moved D_1 by about 6 mV at the input.

The second cut draws the latches as mirror pairs (see above). The same bench was
run with the layout key set (``build/signoff/layout2_offset``) and without it
(``build/signoff/layout2_offset_schematic``), with the present cells. The key
was then taken out again, so ``signoff/lahflash6.toml`` still simulates the
schematic slice.

.. list-table::
   :header-rows: 1

   * - Point
     - Schematic, samples 1 to 3
     - Extracted second cut, samples 1 to 3
     - Shift of the mean
   * - D_0
     - 0.69, 3.44, 0.69 mV (mean 1.60)
     - 1.94, 2.69, 1.31 mV (mean 1.98)
     - +0.38 mV
   * - I_0
     - 0.31, 1.06, 2.19 mV (mean 1.19)
     - 0.44, -0.19, -0.06 mV (mean 0.06)
     - -1.13 mV
   * - D_1
     - -0.31, -1.06, 2.69 mV (mean 0.44)
     - -0.69, -2.31, 1.06 mV (mean -0.65)
     - -1.08 mV
   * - I_1 (schematic in both)
     - -0.94, -0.06, 0.81 mV (mean -0.06)
     - 1.31, -1.44, 1.19 mV (mean 0.35)
     - +0.42 mV

The means now lie within 1.13 mV of the schematic's, against 5 to 6 mV for D_1 on
the first cut. This is at the resolution of three samples. The bridge latch I_1
is a schematic latch in both runs and still moved by up to 2.25 mV in one sample,
so the two netlists do not draw the same mismatch for a given sample. The σ of
the three samples was 0.69, 0.33 and 1.69 mV for D_0, I_0 and D_1. The
extracted run also counts each output's wiring twice, because ``tb/offset.sp``
still puts its 6 fF strap estimate on p0, n0, p1 and n1. Neither the slow nor the
fast corner was run with the second cut.

What the drawn slice still needs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The estimate below was made before the extraction stood in the converter
benches (see "Drawn slice in the converter benches"). The slice's time
constant needs about a third more gain-bandwidth from the preamp at equal gain.
An estimate from the recorded figures, not a run, shows that tail current alone
can't give it within the power row:

* At typical the slice bench gave 2.41 ns on the schematic and 3.22 ns extracted
  on the second cut,
  with about 38 fF more on each output. At equal gm that puts about 113 fF on
  each schematic output, of which 43 fF are the two latch inputs and 6 fF the
  strap estimate, so the preamp's own devices carry about 64 fF.
* Scaling every preamp width and current by k keeps the gain and scales gm and
  the device share by k, while the latch inputs and the wiring stay. The time
  constant is then 2.41 ns x (64 k + 87 fF) / (113 k fF), which reaches 2.5 ns at
  k = 1.64, and the fast corner (2.48 ns on the schematic) needs k = 1.74. The
  drawn wiring would also grow with the devices.
* The 32 preamps draw 6.1 mW at typical. At k = 1.7 they would draw about
  10.4 mW, so the converter would need about 13 mW against the 12 mW row.

Load and bleed devices can't be made smaller instead, since the first direct
point at fast has 1 % of offset margin left. What is left is wiring: the
preamp outputs need to come down to about 15 fF, with the loads stacked over
their own pair fingers and the outputs kept off the vdda straps, and a smaller
rise of tail current (k of about 1.3) then meets 2.5 ns in the same estimate.

The third cut gave 3.05 ns at typical. In the same estimate that is about 36 fF
of wiring on each output, close to the 34 to 37 fF extracted, and it needs k of
about 1.5 at typical.

The extracted slice also costs run time. The offset bench took 2.5 minutes for
three samples on the extracted slice against 1.5 to 1.6 minutes on the
schematic (above), and at that factor the two-pass ramp would have taken 80 to 90
minutes a segment. With the fingers merged, the offset bench takes the
schematic's time, and the two-pass ramp at typical took 56 minutes against 43 on
the schematic, with six to nine other runs sharing the machine.

Preamp scaled by 1.5
~~~~~~~~~~~~~~~~~~~~

As a fourth attempt on the slice's time constant we scaled every preamp width by
1.5 on a copy of commit 314e38d, with every length and finger width kept. The tails
then carry 120 µA each, since their gates sit on the shared bias lines. The input
pairs took six fingers a device, and a plain ABBA row of three drain strips a
device has no common centroid, so a dummy pair was added in the middle (A B B,
dummies, A A B), which gives both devices equal first and second moments. The
``cvbp`` and ``cvbn`` estimates of ``tb/slice.sp`` and ``tb/preamp.sp`` were
scaled by 1.5 with the gates they stand for. DRC was clean, LVS matched and the
planted strap fault was still caught (``signoff run signoff/slice.toml``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Third cut
     - Preamp x1.5
   * - slice.tau_ns, typical, slow, fast (extracted)
     - 3.051, 2.562, 3.045 ns
     - 2.751, 2.287, 2.738 ns
   * - p0, n0, p1, n1 in total
     - 34.4, 34.4, 34.7, 37.1 fF
     - 49.3, 47.9, 40.8, 51.6 fF
   * - slice size
     - 109.75 µm × 79.31 µm
     - 160.44 µm × 79.77 µm
   * - preamp bench tau, typical, slow, fast (schematic)
     - 2.45, 2.06, 2.48 ns
     - 2.15, 1.79, 2.17 ns
   * - preamp gain, typical, slow, fast (schematic)
     - 8.10, 7.98, 6.59
     - 8.10, 7.98, 6.59

The preamp rows became 50 µm wider than the latch rows, and the output tracks grew
with them, which ate most of the gain in bandwidth. The 32 preamps would draw about
9.2 mW (from the tail currents, not a run), and the converter about 11.8 mW
against the 12 mW row. A fit of the four extracted runs, tau = D + (L + r W)/k with
W the wiring on each output, gives at typical D = 1.55 ns, L = 0.77 ns and
r = 0.021 ns/fF. With the wiring held at 48.6 fF it needs k of about 1.9, about
14.3 mW for the converter. At k = 1.5 the outputs would have to come down to
about 31 fF. The attempt was not kept, and the converter benches were not run with it.

Drawn slice in the converter benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The slice's layout key is now set in ``signoff/lahflash6.toml``, so the ramp,
step, offset, model and agreement benches simulate the drawn slice. The estimated
output straps went with it from ``cells/flash.spice`` and ``tb/offset.sp``, except
on the two inputs of each bridge latch (p of preamp j and n of preamp j+1 for odd
j). The bridge latches sit between slices and are not drawn, so their 6 fF
estimate stays.

* ``signoff extract`` gives each PCell finger as a device of its own, 232 devices
  against the schematic's 99. A ramp spends nearly all of its time in device
  evaluation, so the extraction as written would have slowed it by about the
  factor the offset bench showed (1.5 to 2.5 minutes), past CI's limit.
* ``layout/merge_fingers.py`` (``make merged``) rewrites the extraction with
  parallel fingers as one device of total width, ``ng`` fingers and summed
  junction areas and perimeters, and drops the dummies whose four terminals share
  one net. Every capacitor stays. The slice's ``extracted`` key points at
  ``build/merged/slice.spice``, which holds 103 devices.
* The kit's threshold mismatch scales with the instance's total W L, so a merged
  device draws its mismatch as the schematic's multi-finger device does. Its
  width and length terms (4 nm and 2 nm each instance) are not averaged over the
  fingers as they are in the finger-by-finger extraction.
* ``tb/operating_point.inc`` reads the tail nodes by their flat names
  (``xslice0.xpre0_taila``).
* The model's AC and noise run now holds a whole slice, with its latches in track
  and a bridge latch on each outer output, in place of one preamp with two latches
  and a strap estimate. Its time constant is then the drawn one. The DC sweep of
  the 32 preamps still reads ``cells/preamp.spice``, since the flat extraction
  holds no preamp subcircuit. LVS holds the drawn devices equal to it, and a DC
  sweep sees no capacitance.

Failures met on the way:

* The model bench stopped at once with "unknown subckt" for the preamp, and then
  for the latch. The flat extraction defines neither, and the bench's cell list
  did not name the latch. The DC sweep now reads ``cells/preamp.spice`` where the
  netlist holds no preamp (``flat_slice`` and ``preamp_source`` in
  ``lahflash6/model.py``, with tests), and the bench lists the latch cell.
* The model's noise run probed ``xd.gp``, a node of the schematic hierarchy. The
  flat extraction names it ``xd1_gp`` inside the slice, and ``latch_gate`` picks
  the name that the netlist uses.

First runs, one bench at one corner each (``signoff sim`` on the working tree
committed as dfff99a, extracted slice, fingers merged):

.. list-table::
   :header-rows: 1

   * - Run
     - Result
     - Wall time
   * - ``offset --samples 3`` at typical
     - σ 1.70, 0.25 and 0.94 mV
     - 1.6 min
   * - ``offset`` at fast, 30 samples
     - σ 1.78, 1.21 and 1.56 mV (schematic 1.98, 1.30 and 1.45)
     - 14.7 min
   * - ``model`` at typical, 3 samples
     - SNDR 34.25 to 34.61 dB, time constant 2.85 to 3.02 ns
     - 4.0 min
   * - ``step`` at slow
     - 3 LSB after the up step (schematic 1 LSB), missed
     - 12.2 min
   * - ``ramp`` at typical, segment 1, two passes
     - error 1 LSB (schematic 0), no missing code or reversal, no shift, 9.28 mW (schematic 8.73)
     - 56 min

These runs predate the converter decks' 1 Tohm shunt (see below), and the offset
bench had its own. The offset bench runs as fast on the merged extraction as on
the schematic. The step row is missed at slow, at the up step (106.05 ns). The conversion after it
reads 60 where the settled code is 63, so the top three points have not crossed.

Step settling at slow on the drawn slice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the schematic the PMOS track switches had been widened from 0.5 to 1 µm to meet
this row at slow (see "Step recovery and the track switches"). The drawn latch
gates carry another 9 to 11 fF of wiring each, so we tried wider PMOS switches
again, each on a copy of commit dfff99a with the slice redrawn, DRC clean and
LVS matched (``signoff sim ... step --corner slow_1p08V_m40C``, extracted slice):

.. list-table::
   :header-rows: 1

   * - PMOS track switch
     - step.error_lsb at slow
     - Worst step
   * - 1 µm (as built)
     - 3 LSB
     - up, 106.05 ns
   * - 1.5 µm
     - 2 LSB
     - up, 106.05 ns
   * - 2 µm, two fingers
     - 2 LSB
     - down, 206.05 ns

The 2 µm switch also cost the rows it loads. The preamp bench's time constant
rose to 2.50 ns at typical and 2.54 ns at fast (schematic), over the 2.5 ns row,
and the sb edge at slow to 95.9 ps. The latch offset bench, run at slow for all
three common modes, gave σ 2.77, 3.15 and 3.63 mV at 0.6, 0.85 and 1.07 V (the
last two rows are judged at typical and fast, which were not run). Its latch decision at slow fell from 2.71 to 2.35 ns. Neither
width meets the row, and the down step gets worse as the up step gets better, so
the switch alone is not the cause. Neither was kept.

We then saved the top slice's preamp outputs and latch gates in the same step
run at slow (a scratch copy of ``tb/step.sp`` with more saved nodes, extracted
slice, 1 µm switches). Before the up step preamp 31 sits at -662 mV with n31 at
1.07 V, close to vdda. After it, n31 falls at only 0.05 to 0.06 V/ns and p31 stays
near 0.57 V, so the output difference is still -8.6 mV at the sampling edge of
the conversion after the step, against +24 mV settled. The latch gates trail the
outputs by another 70 to 90 mV through the track phase, and D_30, I_30 and D_31
all decide low. One period later every top gate is on the right side.

* The high output is pulled down only by what its pair's current exceeds the
  bleed's 70 µA. Near a preamp's own threshold that is about 10 µA, and the
  cross-coupled device driven by the low output pushes it back up.
* That slew scales with the output capacitance, so the drawn wiring slows it by
  about the ratio of the loads, which is why the schematic met the row and the
  drawn slice misses it. The small-signal time constant (2.56 ns at slow) does
  not show it.

The fix this points at is on the preamp, not the switch: a reset of each preamp's
outputs during the hold phase, so that every track phase starts from zero
difference, or a clamp that keeps the outputs off the rail.

As a third attempt we put that reset on the same scratch copy: a transmission
gate across each preamp's outputs (NMOS 2 µm on l, PMOS 4 µm in two fingers on
lb, both 0.13 µm), closed while the latches regenerate and open for track. The
gates were placed in ``cells/flash.spice``, outside the drawn slice. The step
bench at slow then read 1 LSB, which meets the row. The reset was not kept. It
is not drawn, and the offset, ramp, model and latch rows, which the reset's
charge injection and the shorter effective settling bear on, were not run
with it. Drawing it into the slice and rerunning those rows is the next step, and
the row stays pending with the present 3 LSB until then.

The 2 µm copy's first step run stopped with "timestep too small" in its operating
point. Dynamic and true gmin stepping had met a singular matrix at an input
device's internal noise node, as the offset trials once did. The converter decks
now set the offset bench's 1 Tohm shunt (``tb/converter.inc``). On the tree as
built, the step at slow read 3 LSB with and without it.


Encoder logic bench and flow
----------------------------

The encoder has two command benches, ``logic`` and ``flow``, each run once with
no corner. ``python3 -m lahflash6.logic`` builds two Icarus benches
(``iverilog -g2012 -Wall``) against ``rtl/encoder.sv``, and exits non-zero when a
build or a run fails or when a bench does not print its figures and its last line.

``tb/logic/encoder_check.sv`` compares the code with a cycle model at every
falling edge. The model moves every one of a word to the bottom (0010111 becomes
0001111) and takes the top of that thermometer, so it shares no code with the
ones count of the RTL. It also holds both registers clear until the second rising
edge after reset release, as the synchroniser does. The words are:

- every thermometer code, rising and then falling (128 words),
- every single bubble of every code (4,032 words),
- every double bubble of every code (124,992 words),
- reset asserted mid-period and 0.2 ns after a rising edge, in the middle of a run,
- 2,000 random words from a fixed seed.

Each bubbled word is also held to its ideal count, one LSB for each bubble at
most. The bench made 131,194 checks.

``tb/logic/encoder_reset.sv`` starts with rst_n and therm unknown and the clock
stopped, asserts reset, runs the clock under reset with therm still unknown,
releases it with a known word, and asserts it again with therm unknown. It counts
the x and z bits of the code at 17 sample points.

The flow runs the stock OpenROAD flow scripts on the ihp-sg13g2 platform from
``flow/config.mk``, with yosys reading the RTL through read_slang. The runner
``python3 -m lahflash6.flow`` calls ``make finish`` with ``NUM_CORES=1`` and
its work folder (``$SIGNOFF_DIR`` under signoff, ``build/flow`` from ``make
encoder-flow``), and then times the routed block with ``flow/timing.tcl``, once
for each library. That session reads ``6_final.odb``, ``flow/encoder.sdc`` and
the flow's own OpenRCX extraction ``6_final.spef``, propagates the clock and sets
derates of 0.95 early and 1.05 late on cells and nets. Only one set of
extraction rules comes with the platform, so the same SPEF is used with the slow
(1.08 V, 125 C) and the fast (1.32 V, −40 C) library. The router violation count
is the last count of the detailed route log, which must agree with the markers
in ``5_route_drc.rpt``. Fill cells go in after detailed routing in the stock
flow, and no DRC of the filled layout is run by this bench.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
   * - clk
     - 10 ns, uncertainty 0.2 ns setup and 0.05 ns hold
   * - therm[62:0]
     - 3.5 ns max and 0.3 ns min after the falling edge
   * - code[5:0]
     - 2.0 ns max and 0 ns min
   * - rst_n
     - false path, released through the synchroniser
   * - drive and load
     - sg13g2_buf_1 on every input, 10 fF on every output

The thermometer is launched from the falling edge because the RS latches change
after the comparators decide. The 3.5 ns is the slowest latch decision measured
at slow (3.09 ns) rounded up, and the RS latch's own delay was not measured. The clock tree uses a cluster size of 8 and a buffer
distance of 100 µm, the flow repairs at both library corners with a hold margin
of 0.1 ns, and routing uses tracks on the cells' 0.48 by 0.42 µm grid with a
layer adjustment of 0.3. The block has 71 registers and 436 multi-input gates on
a 190.7 µm square die (9,712 µm² of cells, 41% utilisation).
``doc/encoder_routed.png`` is drawn from the routed GDS by ``make
encoder-image``, with the TopMetal layers hidden.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - logic.failures
     - 0
     - 0
   * - logic.reset_unknowns
     - 0
     - 0
   * - flow.route_violations
     - 0
     - 0
   * - flow.setup_slack_slow_ns
     - 1.541
     - ≥ 0
   * - flow.hold_slack_slow_ns
     - 0.587
     - ≥ 0
   * - flow.setup_slack_fast_ns
     - 1.414
     - ≥ 0
   * - flow.hold_slack_fast_ns
     - 0.218
     - ≥ 0

The figures are from ``signoff sim signoff/lahflash6.toml logic flow --corner
typ_1p20V_27C -j 1``, which took 2 min 36 s of wall time with other work on the
machine. The logic bench took about 35 s and the flow 121 s, of which detailed
routing took 63 s and global routing 16 s. The worst setup path at both corners
is a thermometer input into its register. It has less slack at fast, because the
input delay is counted from the ideal clock and the capture register's clock
arrives earlier there. The worst hold path at both corners is a thermometer
register into the code register. ``make encoder-image`` reran the flow in
``build/flow`` and gave the same figures.

The planted fault ``tests/faults/encoder_count_skips_top.patch`` stops the ones
count one point short. Applied by hand to a copy of the project, it gave
``failures = 6922`` in ``signoff sim ... logic`` (36 s), so logic_bench failed
there. ``signoff run --only faults`` was not used, because it starts a clean run
of every row of the specification, the ramp included. The pytest cases also
apply a second deliberate bug from ``tests/cases/``, a code register left out of
the reset, which the reset test counts as 66 unknown bits.

We met three failures on the way:

- The first flow run used every core, since the flow takes ``NUM_CORES`` from
  nproc. The runner now passes ``NUM_CORES=1``. With other work on the machine,
  the single-thread flow of ``make encoder-image`` took 2 min 10 s and the first
  run on all cores 2 min 32 s.
- ``check_setup`` reported rst_n without an input delay. It now has one beside
  its false path.
- The failure lines of both benches printed ``$time`` in picoseconds with a ns
  label. They print ``$realtime`` in ns now.

SNDR model
----------

The model (``lahflash6/model.py``) and its command bench (``tb/model.py``) carry
the SNDR rows. For each corner and mismatch sample the bench runs three ngspice
decks on signoff's header and netlist, so every figure below is from the model
with parameters from the schematic.

* The ladder, bias loop and 32 preamps are swept in DC from -0.27 to 0.27 V
  differential in 0.5 mV steps, at the corner's supply and again with vdda or vssa
  10 mV higher. Each of the 63 points gets its threshold (the crossing of the two
  preamp outputs that its latch compares, at the pin voltages of the same run), its
  gain at the crossing, its clamp (the extremes of the sweep), its latch common
  mode and its threshold shift per volt of each rail.
* The 63 latches, driven by the real clock driver, are bisected together over
  ±24 mV at their inputs in eight trials, each latch at its own point's common
  mode behind 15 kohm and 40 fF a side. This also gives the delay from the clock
  pin to the opening of the isolation switches, which is the model's sampling
  instant.
* Preamp 15 with its two latches in track gives the time constant (AC) and the
  comparator noise. The noise is an estimate from ``.noise``, integrated at the
  latch's gates from 10 kHz to 100 GHz and referred to the input by the gain,
  since ngspice's devices make no noise in transient.

The model then converts a 9.956 MHz sine (2039 cycles in 16384 samples) at
-1 dBFS of the pins' full scale. Each point is a hard clamp and one pole, and the
codes count the ones of the 63 decisions as the encoder does. The ``sndr_db``
figure carries the specification's 30 mVpp, 20.2 MHz square wave on vdda and vssa
in phase. ``sndr_quiet_db`` leaves it out and ``sndr_noiseless_db`` leaves out the
comparator noise as well.

Failures met on the way:

* The first run of the sweep deck was reported as failed, because the log check
  took the "singular matrix" warnings that ngspice prints during gmin stepping for
  an error. The offset bench meets the same warnings with a sound operating point.
  The check now fails on errors, aborted runs, "timestep too small", failed
  measures and no convergence, and on a log without the deck's end mark. Instead of
  trusting the solver, the sweep fails when vbn or vbp leaves the rails at any point.
* The sign-off options select KLU, which breaks ``.noise``, so the noise deck sets
  ``.option sparse`` after the header. Its log shows Sparse 1.3. The same deck
  checks an rppd resistor (w = 1 um, l = 20 um) against 4kTR, and the bench fails
  when the ratio is more than 20 % from 1. It read 1.002 at every run.

``signoff sim signoff/lahflash6.toml model --samples 3 -j 1`` (model, schematic
parameters, one run at a time, 2026-12-23) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - SNDR, with supply noise
     - 34.61 to 34.97 dB
     - 35.22 to 35.41 dB
     - 34.76 to 34.93 dB
   * - SNDR, quiet supply
     - 34.61 to 34.97 dB
     - 35.22 to 35.41 dB
     - 34.75 to 34.93 dB
   * - SFDR
     - 46.5 to 48.2 dB
     - 48.2 to 49.1 dB
     - 46.4 to 48.4 dB
   * - Largest DNL, from the sine's histogram
     - 0.45 to 0.57 LSB
     - 0.45 to 0.53 LSB
     - 0.45 to 0.57 LSB
   * - Trip point σ, all 63 points
     - 1.31 to 1.48 mV
     - 1.28 to 1.44 mV
     - 1.34 to 1.59 mV
   * - Latch offset σ at its input
     - 2.75 to 3.20 mV
     - 2.55 to 2.82 mV
     - 2.96 to 3.61 mV
   * - Preamp time constant
     - 2.39 to 2.68 ns
     - 1.75 to 2.11 ns
     - 2.42 to 2.56 ns
   * - Comparator noise, estimate from .noise
     - 213 to 232 µV
     - 159 to 176 µV
     - 273 to 285 µV
   * - Largest supply sensitivity, vdda
     - 0.53 mV/V
     - 4.8 mV/V
     - 0.52 mV/V
   * - Wall time a sample
     - 80 to 83 s
     - 90 to 95 s
     - 72 to 75 s

Every sample meets the specification's 33 dB. The stretch row's 35 dB is met at
slow and missed at typical and fast, by up to 0.39 dB. The mismatch sets the
figure, since the comparator noise costs less than 0.05 dB and the supply noise
moves it by less than 0.01 dB. The trip point σ agrees with the offset bench's 1.2 to 2.0 mV,
and the latch σ with the latch offset bench's 2.8 to 3.4 mV near the same common
modes.

Of each sample's time, the latch bisection takes 56 to 74 s, the three sweeps 12
to 19 s, and the noise deck and the model about 2 s. The nine samples took 12.4
CPU-minutes, about 1.4 a sample against the plan's 3 minutes a run. The bench's
time limit is 6 minutes, which leaves room for a loaded machine.

The preamp gain from AC ranged from 7.5 to 8.7 over the three samples at slow,
with the time constant following it. We take this to be the mismatch of the
cross-coupled loads, which cancel most of the diode conductance. The model takes
one time constant for all points from that preamp, a sampling instant common to
all points, and DC supply sensitivities. The planted fault on this row and the
agreement with the transistor ramp follow below.

Planted fault on the SNDR row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first slip tried was one preamp tail (``xtb``) at half its length. Applied by
hand to a copy, ``signoff sim ... model --corner typ_1p20V_27C --samples 2``
gave 34.9 and 35.5 dB (model, with parameters from the patched schematic), so
the model bench does not see it. The two tails of a
preamp feed pairs whose outputs are summed, so a stronger tail B moves the
threshold only through the small difference between the input and reference
common modes, and the loop's bleeds take the extra current.

The fault kept is ``tests/faults/ladder_segment_double.patch``: the full ladder
segment between taps 15 and 16 drawn 2.6 um long, as two units in series would
be. Every preamp's reference spans that segment, so the codes at mid-scale widen
and the rest narrow. The same run gave 31.85 and 32.75 dB (model) against
33 dB, and in the sign-off run of 2026-12-23 the faults check, which runs the row
at all three corners, caught it.

Agreement bench
---------------

The agreement rows compare the model with the transistor ramp at typical. The
command bench ``tb/agreement.py`` runs once for each segment and works in three
steps, all in the run's own folder:

* The model's block simulations (array sweep, latch bisection, noise deck) run
  through ``model.simulate``, the code path of the SNDR model. The rows have no
  samples, so signoff gives the header without mismatch.
* The transistor deck ``tb/agreement.sp`` converts the segment's 67 levels in the
  quiet pass only (``passes = 1``, two held conversions), with the encoder
  cosimulated. It reuses ``tb/converter.inc`` and ``tb/staircase.inc``, so the
  levels are set from the pin voltages as in the ramp bench. The bench writes the
  includes out in place, drops the cells that signoff's netlist defines and appends
  the segment after everything, as signoff does for a plain deck. The cosimulation
  image is copied into the run folder, because ngspice lowercases the ``sim_args``
  path and the folder name holds capitals.
* The record is checked as the ramp measurement checks it (number of conversions,
  each level at its place in pin LSB). The model then converts the record's own
  source voltage, scaled from the record's pin LSB at each sampling edge to the
  model's, at the model's own sampling instant and without comparator noise. Only
  the 67 judged conversions are compared.

``signoff sim signoff/lahflash6.toml agreement --corner typ_1p20V_27C -j 2 --out
build/signoff/agreement_check`` ran both segments side by side (model against
schematic, 2026-12-23):

.. list-table::
   :header-rows: 1

   * - Figure
     - Segment 1
     - Segment 2
   * - equal codes
     - 100 % (67 of 67)
     - 100 % (67 of 67)
   * - largest difference
     - 0 LSB
     - 0 LSB
   * - transistor codes against the ideal quantiser
     - 0 LSB
     - 0 LSB
   * - pin LSB, record and model sweep
     - 7.6255 mV, 7.6255 mV
     - 7.6255 mV, 7.6255 mV
   * - block simulations
     - 81 s
     - 77 s
   * - transistor segment, 77 periods
     - 26.6 min
     - 27.2 min

Both rows are met. The machine's load average was about 8 when the runs started.
The bench's time limit is 60 minutes, about twice the longer run.

Without mismatch the model's trip points sit within 0.012 mV (0.002 LSB) of the
ideal thresholds, and the latch bisection gives a common offset of -0.094 mV, which
is the middle of its last interval. Every level lies a quarter of the pin LSB from a
threshold, so a model threshold would have to be wrong by more than about 1.9 mV,
or its pole slower than about 16 ns, before one code differs. The comparison
therefore catches a gross error of the model (a sign, a factor of 2 on the trip
points or the levels, an LSB from the wrong pins), not a small one. The tests in
``tests/test_agreement.py`` move one threshold by half an LSB and find exactly one
code off, with its sign.

No failure was met. Before the full runs, a cut of the transistor deck with 2 levels
in place of 67 ran by hand on a typical header without mismatch (12 periods in
about 4 minutes), and its record passed the level check. The logs show "redefinition of
.subckt latch, ignored", since the slice's netlist and the latch cell both carry it,
and two singular-matrix warnings each, which the ramp bench's logs hold as well.

Sign-off run of 2026-12-23
--------------------------

``.ci/run`` ran once on a clean clone with an empty HOME and ``../shared``
beside it, on an otherwise idle machine of eight cores, with the sources as they
stood before the wider phase drivers and the third slice cut. The commit it named
was later made again, so its hash is not in the history. It passed
(exit 0) in 89 minutes: pytest (175 cases) took 2 minutes, the spec rows of
``signoff/lahflash6.toml`` 79 minutes, its three planted faults 7.8 minutes, and
``signoff/slice.toml`` under a minute. Both configurations ended ``SIGNOFF OPEN``.
The only rows open were the latch decision time (2.70 ns at slow) and the
extracted slice's time constant (3.22 ns at typical), both on ``signoff/pending``.
The bias, ladder, encoder and slice faults were all caught.

Wall time of each run, one ngspice thread each, with eight runs sharing the cores
(schematic unless marked):

.. list-table::
   :header-rows: 1

   * - Bench
     - Typical
     - Slow
     - Fast
   * - ramp, each segment, two passes
     - 51 min
     - 57 min
     - 45 min
   * - ramp at 100 MS/s, each segment, one pass
     - 30 min
     -
     -
   * - agreement, each segment (transistor pass and block runs)
     - 32 min
     -
     -
   * - step
     - 9.9 min
     - 11.1 min
     - 8.2 min
   * - offset, 30 samples, summed
     - 14.9 min
     - 17.0 min
     - 14.2 min
   * - model, 3 samples, summed
     - 4.0 min
     - 4.0 min
     - 3.7 min
   * - latch_offset, 30 samples, summed
     - 1.9 min
     - 1.8 min
     - 1.6 min
   * - latch
     - 2.6 min
     - 3.1 min
     - 2.9 min
   * - clockgen, startup
     - 0.9, 0.7 min
     - 0.9, 0.7 min
     - 0.9, 0.8 min
   * - ladder, loop, preamp
     - under 5 s
     - under 5 s
     - under 5 s
   * - logic, flow (once)
     - 39 s, about 2 min
     -
     -

The run is inside the 95-minute budget by 6 minutes and three times the
30-minute aim. The time goes in two waves. The six two-pass ramps fill six cores
from the start, and the 100 MS/s and agreement runs, 30 and 32 minutes each, only
found free cores once the fast ramps ended at 46 minutes, so the last of them ended
at 78 minutes. The faults then reran the SNDR row nine times. A shorter run needs
a latch that regenerates in fewer time points, or fewer long converter runs, not
more cores.

Sign-off run with the wider phase drivers
-----------------------------------------

``.ci/run`` ran once on a clean clone of commit a4c22ca with an empty HOME and
nothing beside the clone, on an otherwise idle machine of eight cores
(2026-12-23). It passed (exit 0) in 72 minutes (4,289 s): pytest (197 cases) took
2.2 minutes, the spec rows of ``signoff/lahflash6.toml`` 63 minutes, its three
planted faults 5.5 minutes, and ``signoff/slice.toml`` under a minute. Both
configurations ended ``SIGNOFF OPEN``, open only on the latch decision time
(2.71 ns at slow) and the extracted slice's time constant (3.05 ns at typical),
both on ``signoff/pending``. The lock check had no ``../shared`` to compare and
printed N/A, so ``signoff lock`` was run in the working copy, where it passed. All
four planted faults were caught.

Wall time of each run from its folder's file times, one ngspice thread each, with
up to eight runs sharing the cores (schematic unless marked):

.. list-table::
   :header-rows: 1

   * - Bench
     - Typical
     - Slow
     - Fast
   * - ramp, each segment, two passes
     - 43 min
     - 48 to 49 min
     - 39 to 40 min
   * - ramp at 100 MS/s, each segment, one pass
     - 21 min
     -
     -
   * - agreement, each segment (transistor pass and block runs)
     - 23 min
     -
     -
   * - step
     - 7.8 min
     - 8.6 min
     - 7.2 min
   * - offset, 30 samples, summed
     - 14.9 min
     - 15.5 min
     - 11.9 min
   * - model, 3 samples, summed
     - 3.4 min
     - 3.6 min
     - 3.3 min
   * - latch_offset, 30 samples, summed
     - 1.5 min
     - 1.6 min
     - 1.3 min
   * - latch
     - 2.0 min
     - 2.2 min
     - 2.1 min
   * - clockgen, startup
     - 0.6, 0.6 min
     - 0.7, 0.6 min
     - 0.7, 0.6 min
   * - ladder, loop, preamp
     - under 5 s
     - under 5 s
     - under 5 s
   * - logic, flow (once)
     - 0.5 min, 1.9 min
     -
     -
   * - slice (extracted, ``signoff/slice.toml``)
     - under 5 s
     - under 5 s
     - under 5 s

Every run took 15 to 30 % less wall time than in the run above, with the same
benches and sample counts. We have not found the cause, and the budget is still
judged on the slower run. The time goes in the same two waves as before.

Datasheet plots
---------------

``lahflash6/plots.py`` first looked for the ramp segments under the folder names
that ``make ramp`` gives (``typ_1p20V_27C_fclk_80000000.0_passes_2.0_segment_1.0``),
and its tests were written to the same names. ``signoff run`` names them
``typ_1p20V_27C_segment_1``, so ``make plots`` on the sign-off run above stopped
with a missing folder. The script now takes either name and fails when it finds
none or both, with a test for each. This change came after the sign-off run and
was checked with pytest alone. The three plots of ``doc/datasheet.rst`` were then
made from that run's folder.

Sign-off run with the drawn slice
---------------------------------

``.ci/run`` ran once on a clean clone of commit 607d7d3 in ``/tmp/ci`` with an
empty HOME and nothing beside the clone, with the drawn slice (fingers merged)
in every converter bench. It exited with status 2 after 5,340 s (89 minutes).
pytest passed 209 cases, and ``signoff/slice.toml`` ended ``SIGNOFF OPEN`` on its
pending time constant row. ``signoff/lahflash6.toml`` ended ``SIGNOFF FAIL``:
its spec check passed 30 of 33 items, and the one failure outside
``signoff/pending`` was ``model_equal_codes`` at 88.06 % in both segments against
95 %. The three planted faults of that configuration and the slice's layout fault
were all caught. Nothing beside the clone meant the lock check printed N/A.

The agreement rows compare each conversion of the transistor ramp with the
model's. Of the 67 levels in each segment, 8 differ, each by 1 LSB and each in
the same way. The transistor ramp reads one code low at levels a quarter LSB
above the first direct point of a slice (codes 1, 5, 9 and so on up to 61), and
the model reads the ideal code there. In the same run the offset bench gave that
point a mean offset of +1.65, +0.95 and +2.88 mV at typical, slow and fast over
30 samples, against -0.12 to 0.86 mV for the other two points at typical. A
quarter LSB is 1.95 mV at the input, so a shift of that size on every slice's
D_0 flips those levels. The model's latch trip points come from schematic
latches, which carry no such shift. On the schematic slice the same rows read
100 % (run a4c22ca). The source of the shift (the loading of n0, which has no
interpolated latch of its own, or D_0's drawn gate wiring) has not been found, and
the row stands in ``signoff/pending``. No run after this one has been made.

Wall time of each run, one ngspice thread each, eight runs sharing the cores:

.. list-table::
   :header-rows: 1

   * - Bench
     - Typical
     - Slow
     - Fast
   * - ramp, two passes, each segment
     - 51.7, 52.2 min
     - 57.0, 56.2 min
     - 46.2, 46.2 min
   * - ramp at 100 MS/s, one pass, each segment
     - 28.7, 28.6 min
     -
     -
   * - agreement, each segment
     - 31.2, 31.3 min
     -
     -
   * - step
     - 10.2 min
     - 11.0 min
     - 8.5 min
   * - offset, 30 samples summed
     - 15.4 min
     - 16.3 min
     - 13.7 min
   * - model, 3 samples summed
     - 3.8 min
     - 4.2 min
     - 3.6 min
   * - latch_offset, 30 samples summed
     - 2.0 min
     - 1.9 min
     - 1.6 min
   * - latch
     - 2.4 min
     - 2.6 min
     - 2.5 min
   * - clockgen, startup
     - 0.8, 0.6 min
     - 0.8, 0.6 min
     - 0.8, 0.7 min
   * - ladder, loop, preamp
     - under a minute
     - under a minute
     - under a minute
   * - logic, flow (once)
     - 0.6 min, 2.5 min
     -
     -

The ramp takes 10 to 20 % longer than on the schematic slice (43, 48 to 49 and
39 to 40 minutes in "Sign-off run with the wider phase drivers", run a4c22ca), and the whole run is 6 minutes
inside the 95-minute budget. The faults check took 7.6 minutes.

Against the schematic run, the drawn slice moved these figures (typical, slow,
fast): ramp error 1, 0, 1 LSB (0, 0, 0); step 1, 3, 1 LSB (0, 1, 0); power 9.28 mW
(8.73); offset σ of D_0 1.71, 1.66, 1.78 mV (1.83, 1.74, 1.98), of I_0 1.06, 1.03,
1.21 mV (1.22, 1.16, 1.30) and of D_1 1.49, 1.48, 1.56 mV (1.41, 1.40, 1.45); SNDR
(model) worst 34.25, 34.57, 34.52 dB (34.57, 34.95, 34.70). The in-phase supply
pass moved one code by 1 LSB at slow in segment 2, as before.


Preamp reset and the input kick
-------------------------------

We drew the hold-phase reset into the slice: a transmission gate across each
preamp's outputs (NMOS 2 x 1 µm on r, PMOS 2 x 2 µm on rb, all 0.13 µm, each
half split in two devices with drain and source swapped), with r rising after
the latches decide and falling at the start of track. The first cut of the reset
phase in ``cells/clockgen.spice`` was an rppd and MIM delay after l. The extracted
slice's time constant rose from 3.05 to 3.30 ns at typical with the reset's
wiring (``signoff run signoff/slice.toml``).

The step bench at slow (``signoff sim signoff/lahflash6.toml step --corner
slow_1p08V_m40C``, extracted slice with the reset) read 2 LSB, 1 after the up step
and 2 after the down step, where the drawn slice without the reset read 3. The
codes showed a worse fault: the settled top level read 62 where 63 is right.

We then ran scratch copies of that deck at slow with the down step alone and the
input line, preamp outputs, phases and thermometer outputs saved, in three
versions: the reset as drawn, the reset held open, and a 1.5 ns reset pulse that
ends 1.3 ns before track (bench sources on r and rb, for this run only). With the
input held at the top of the range before the step:

.. list-table::
   :header-rows: 1

   * - Reset
     - Input at slice 0 against the source, at the sampling edge
     - Largest excursion in the period
   * - held open
     - +0.008 LSB
     - 0.26 LSB
   * - as drawn, r at 5.0 ns after l for 0.9 ns
     - -0.60 LSB
     - 7.2 LSB
   * - 1.5 ns pulse, ending 1.3 ns before track
     - -0.39 LSB
     - 7.2 LSB

* Cause: near either end of the range every preamp but one is clipped, and the
  input device that carries the tail current has its drain on the low output,
  close to triode at slow, where its gate-drain capacitance is large. The reset
  lifts that output, and the opposite input device is off, so each of the 31
  clipped preamps kicks the input line the same way. The kick is about 7 LSB and
  decays with the input pole, about 2.6 ns at slow from 200 ohm into the array's
  gates, so 0.4 to 0.6 LSB is left at the next sampling edge. The residual
  follows the number of preamps on each side of the input, so it bends the
  transfer near both ends, and the ramp's top level would read one code low.
* Not fixed. Any switch that moves the clipped outputs during the period kicks
  the input the same way, and a kick must fall below about 0.1 LSB at the
  sampling edge, which needs it some ten times smaller. We took the reset out of
  the preamp, the slice and the clock generator. A clamp that holds the outputs
  off the rails, so that the input devices stay saturated and the high output
  has little to slew back, is the next attempt. The step row stays listed with
  the drawn slice's figure.


Latch decision, fourth attempt
------------------------------

The one attempt still named for the latch decision row was an earlier release
with a larger second stage. We made it on a private copy of the tree (schematic
latch, ``signoff sim ... latch`` and ``latch_offset`` with 30 samples at each
corner and its own common mode), tuning sizes around that one idea:

.. list-table::
   :header-rows: 1

   * - Latch
     - Decision at slow, 0.6 V
     - Sigma at fast, 1.07 V
   * - as built
     - 2.71 ns
     - 3.41 mV
   * - release devices 1/0.45 µm, second stage as built
     - 1.56 ns
     - 10.6 mV
   * - release 2/0.3 µm, cross PMOS 10/0.25 µm, tail2 8 µm
     - 1.19 ns
     - 11.7 mV
   * - release 3/0.75 µm
     - 2.38 ns
     - 5.8 mV
   * - tail2 8 µm alone
     - 2.57 ns (lb edge 122 ps at slow)
     - met
   * - best kept: cross PMOS 6/0.4 µm, release 5/0.4 µm
     - 2.54 ns
     - 3.49 mV (3.56 mV with seed 2)

* Cause: at slow the clock and the NOR latch take about 0.7 ns, and the first
  stage at 0.6 V common mode builds only about 2.5 mV of difference, 1.2 to 1.4 ns
  after sampling. The release devices are about 80 % of the load on fa and fb,
  and their offset reaches the input through a first-stage gain of only 1.7 at
  fast, so an earlier release must grow their area as one over the gain squared,
  which costs more time than the shorter fall saves.
* Not kept: 0.17 ns is not worth an offset row that holds by 0.01 mV. The row
  stays listed with 2.71 ns, out of reach on this latch after four attempts.
* The same runs drew other samples of the latch as built at fast: seeds 31 to 60
  and 61 to 90 gave 4.14 and 4.03 mV, about 3.8 mV over 120 samples. The
  latch_offset_fast row (3.41 mV) passes on its own fixed draw, and the latch's
  true sigma at 1.07 V is above 3.5 mV. Its share at the converter input is what
  the three offset rows judge, and those hold, but the latch row itself has no
  margin.


Mirrored slice
--------------

The earlier drawn slice put D_0 of every slice 2.06 mV high with no mismatch,
so the ramp showed a 0.5 LSB DNL step every fourth code. Its floating latch
gates were unequal: gn carried 1.08 fF more than gp, mostly to vssa beside the
guard ring, and the couplings of gp, gn, op and on to the first-stage tail node
t1 differed by up to 0.56 fF. The trickle device sat alone on one side of t1.

* Each latch is now drawn as a mirror image about its own axis. The first-stage
  tail is two mirrored fingers either side of the trickle, which sits on the
  axis (``xtail1`` has ``ng=2`` in ``cells/latch.spice``, same width and length).
  The op/on and out/outb tracks cross the axis once, and only a short piece of
  each leaves the shared slot.
* An NMOS edge dummy at each end of the latch row, all terminals on vssa, gives
  D_0 and D_1 the surroundings of I_0. The PMOS row has no dummies: its latches
  stand about 9 µm apart, and its ring stands 3 µm off instead.
* Tails, diodes, cross-coupled loads and bleeds are drawn in ABBA order. The
  preamp groups take their sizes from ``cells/preamp.spice``.
* ``make balance`` (``layout/balance.py``) prints each mirrored pair from the
  extraction. Every latch pair is within 0.19 fF in total and 0.02 fF to t1. The
  preamp output pairs are not: p0 carries 3.1 fF more than n0 and 1.3 fF more than
  n1, because p0 feeds I_0 inside the slice while n0 feeds its bridge latch
  outside. Twisting each preamp's p and n about its axis made each output 2.5 fF
  heavier and was dropped.

The offset bench now holds two extracted slices with the bridge latch I_1 between
them, and prints the mismatch-free trip point of every point
(``signoff sim signoff/lahflash6.toml offset --samples 0``, extracted slice):

.. list-table::
   :header-rows: 1

   * - Corner
     - D_0
     - I_0
     - D_1
     - I_1 (bridge)
   * - typical
     - +0.19 mV
     - -0.06 mV
     - -0.19 mV
     - -0.06 mV
   * - slow
     - +0.06 mV
     - +0.06 mV
     - -0.06 mV
     - +0.06 mV
   * - fast
     - +0.31 mV
     - -0.19 mV
     - -0.31 mV
     - -0.06 mV

With the same bench the schematic slice reads within 0.06 mV at fast, so the
±0.25 mV left on D_0 and D_1 at fast comes from the unequal output loads above.
The bisection resolves 0.125 mV. The earlier slice, rerun in this bench at
typical, read +1.81, -0.06, +0.19 and +0.06 mV.

Straps for the array
--------------------

Sixteen slices of 118.8 µm make a 1.90 mm array. Every strap through the slice
now runs full width at the same height on both edges, on an upper metal sized in
``layout/slice.py`` with its hand figure (sheet resistances from the kit's
extraction tech file):

.. list-table::
   :header-rows: 1

   * - Strap
     - Drawn
     - Per slice
     - Over the array
   * - vssa, vdda
     - TopMetal2, 24.6 and 19.7 µm in two bands
     - 0.053 and 0.066 ohm
     - 0.8 and 1.0 mV drop at mid-array for 7.7 mA fed from both ends
   * - vinp, vinn
     - TopMetal1, 4 µm, under the vssa band
     - 0.53 ohm
     - about 12 ps of input delay spread, fed at the centre
   * - s, sb, lb
     - Metal4, 3 µm
     - 3.5 ohm
     - 28 ohm a half-array
   * - l
     - Metal4, 3.5 µm
     - 3.0 ohm
     - 24 ohm a half-array
   * - vbn, vbp
     - Metal5, 2 µm
     - 5.2 ohm
     - kicks settle in 0.8 and 0.2 ns
   * - taps
     - Metal3, local
     - 3.3 ohm
     - against about 200 ohm of ladder

``cells/flash.spice`` joins the sixteen slices through these resistances, one
section a slice, fed at the centre for the inputs, phases and bias lines and from
both ends for the rails. The capacitance of each section is the slice's own
extraction. The thermometer outputs carry 21.6 fF each (200 µm of Metal2 to the
encoder and a D input). The lumped wire estimates of the inputs and phases are
gone.

Clock drivers on the drawn line
-------------------------------

The clock bench now drives the drawn Metal4 line, sixteen sections of one slice
each with the extracted phase wiring: s 71.6, sb 72.1, l 151.4 and lb 86.0 fF a
slice. l carries twice the others because it runs in two channels.

* With the drivers sized for a 60 fF estimate, l rose in 147 ps at the far end
  at slow (111 ps at typical). We doubled the l driver and its predriver and gate,
  and widened s, sb and lb by a quarter, since sb and lb then rose in 101 ps.
* The wider drivers' operating point at slow then failed in every stepping
  method ("timestep too small" at the first time point). The bench now sets the
  converter decks' 1 Tohm shunt on every node.
* ``signoff sim ... clockgen``: slowest edge 75.9, 97.4 and 64.0 ps and skew 14.4,
  14.3 and 14.3 ps at typical, slow and fast, clock driver power 1.58, 1.25 and
  2.02 mW (0.41 mW at typical before, with 12.5 fF sections of 5.6 ohm).

Preamp bench with the drawn wiring
----------------------------------

The preamp bench loaded each output with a 6 fF estimate and read 2.45 ns, while
the extracted slice read 3.05 ns. Each output now carries 36 fF, preamp 1's
wiring in the extraction, and the bench reads 2.96, 2.49 and 2.98 ns at typical,
slow and fast (``signoff sim ... preamp``). The row is listed with the slice's.

The agreement bench on the mirrored slice (``signoff sim signoff/lahflash6.toml
agreement --corner typ_1p20V_27C --at segment=1`` and ``=2``) gave 100 % equal
codes and no difference in both segments, and the transistor ramp's largest
error against the ideal quantiser was 0 LSB, so the DNL step every fourth code
is gone. The model's trip points still sit within 0.012 mV of ideal, so this
row alone cannot tell the model from an ideal quantiser.


Sign-off run with the mirrored slice
------------------------------------

``.ci/run`` ran once on a clean clone of commit ff96a9f in ``/tmp/ciroot`` with an
empty HOME and a copy of ``../shared`` beside it. pytest passed 224 cases, the
lock check passed, and the spec check of ``signoff/lahflash6.toml`` ended OPEN
after 6,041 s (101 minutes), 34 of 37 items passed, the three failures being
the rows of ``signoff/pending`` (step at slow 3 LSB, preamp bench time constant,
latch decision). Every ramp row read 0 LSB of error at every corner, the
agreement 100 % in both segments, and the analog power 10.0 mW at typical
(9.28 mW before, the wider phase drivers take about 1.2 mW more). At fast the
quiet ramp drew 12.1 mW, which no row judges.

The spec check alone is over the plan's 95 minutes. The two-slice offset bench
doubles that bench's time, and the 100 MS/s ramps and the agreement only started
after the six 80 MS/s ramps, about 65 minutes in, so they set the end. The whole
``.ci/run`` exited 0 after about 112 minutes, under the 120-minute limit: the
faults check took 7.7 minutes (all four planted faults caught) and both
configurations ended ``SIGNOFF OPEN`` on their pending rows alone.


Converter benches at a looser tolerance
---------------------------------------

The landing run of commit cf27c7e did not finish within CI's 120 minutes. On
this machine the same tree had taken 112 minutes, of which the spec check took
101. Its runs, read from the run folders of that run (wall time of each run while
eight shared the eight cores):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Each
     - Sum
   * - ramp, 80 MS/s, two passes
     - 6
     - 60 to 73 min
     - 396 min
   * - ramp, 100 MS/s, one pass
     - 2
     - 31.5 min
     - 63 min
   * - agreement
     - 2
     - 35 min
     - 70 min
   * - offset
     - 93
     - 0.8 to 1.3 min
     - 93 min
   * - step
     - 3
     - 10.2 to 13.4 min
     - 36 min
   * - model
     - 9
     - 1.4 to 1.8 min
     - 14 min
   * - latch_offset
     - 90
     - 0.1 to 0.4 min
     - 14 min
   * - latch
     - 3
     - 3.0 to 3.5 min
     - 10 min
   * - clockgen, startup, flow, logic, loop, preamp, ladder
     - 15
     - at most 2.3 min
     - 9 min

That is about 700 CPU-minutes, so eight cores need 88 minutes even when no core
waits. The converter decks take 80 % of it, and nearly all of their time points
fall in the 1.5 ns after each clock edge, where the 63 latches regenerate.

* First fix: ``tb/converter.inc`` set ``method=trap`` and ``reltol=1e-3`` for
  the converter decks (ramp, step and the agreement's transistor ramp), whose
  rows judge codes alone. The block benches kept the configuration's
  ``method=gear`` and ``reltol=3e-4``. In scratch runs (``signoff sim`` with a
  copy of the configuration, extracted slice) segment 2 of the ramp at typical
  with both passes gave the same 146 codes as the record of the run of ff96a9f with
  43,023 time points against 73,737, and the step bench at slow the same 27 codes
  (3 LSB, up and down) with 8,073 against 14,354.
* That failed. ``.ci/run`` on a clean clone of commit 3195418 (empty HOME,
  ``../shared`` beside it) finished the spec rows in 4,096 s (68 minutes), but
  both ramp segments at fast stopped with "time reversal in Icarus Shim VPI".
  Under the trapezoidal rule ngspice rejects more steps after the encoder's
  co-simulation has already taken an input, and printed "XSPICE time is behind
  vtime" 13 to 67 times in every ramp run at typical and fast, against at most 9
  under gear at 3e-4. Gear with ``reltol=1e-3`` printed it in neither of its two
  scratch runs (segment 2 at typical, the step at slow); it has not been run at
  fast before the sign-off run.
* Fix: the converter decks keep gear and take ``reltol=1e-3`` alone. Segment 2 at
  typical gave the same 146 codes with 53,621 time points (27 % fewer) and
  10.00 mW, and the step at slow the same codes with 10,263 (28 % fewer).
* The offset bench at fast with ``reltol=1e-3`` gave the same trip points without
  mismatch and in samples 1 to 3, to the last of its 63 µV. It stays at 3e-4.
* Why not every bench: the slowest phase edge at slow (``clockgen``) reads 96.5 ps
  with gear and 96.2 ps with the trapezoidal rule at ``reltol=1e-4``, 97.4 ps at
  the configuration's 3e-4, and 99.7 ps (gear) and 100.8 ps (trapezoidal) at 1e-3,
  past the row's 100 ps. The looser setting lengthens a measured edge, so it stays
  off the block benches. The latch decision at slow moved from 2.664 to 2.671 ns
  (trapezoidal, 1e-3).


Preamp output clamp
-------------------

After the reset came out, we tried a static clamp across each preamp's outputs,
so that nothing switches and the clipped preamps never kick the input. The trials
ran the step bench at slow on a scratch copy of ``cells/flash.spice`` that put the
clamp across p_j and n_j of all 32 preamps, outside the drawn slice, so each
extracted figure below misses the clamp's own wiring and is slightly optimistic.
A scratch copy of ``tb/step.sp`` saved the top and bottom preamps' outputs and the
input at the array. Each run took 13 to 17 minutes.

.. list-table::
   :header-rows: 1

   * - Clamp across every preamp
     - Step at slow, up and down
     - Preamp bench τ, slow, typical, fast
   * - none, extracted slice
     - 3 and 3 LSB
     - 2.49, 2.96, 2.98 ns
   * - diode-connected NMOS pair, 1 or 2 µm by 0.13 µm
     - 3 and 3 LSB
     - 2.58, 3.07, 3.08 ns (2 µm)
   * - diode-connected NMOS pair, 4 µm
     - 2 and 2 LSB
     - 2.67, 3.17, 3.18 ns
   * - diode-connected NMOS pair, 8 or 16 µm
     - 2 and 2 LSB
     - 2.84 to 3.80 ns
   * - ideal, 2 mS beyond 0.25, 0.35 or 0.45 V
     - 1 and 1 LSB (0 at fast, 1 at typical for 0.45 V)
     - not run

The τ column is a scratch copy of the preamp bench with the clamp on both
preamps (schematic, 36 fF of wiring a side). No NMOS clamp moved the gain or the
edge gain (6.65 at fast with 16 µm).

* Cause: the clamp must carry about 60 µA at 0.48 V of output difference at slow,
  as the ideal one does (62 µA at 481 mV). A diode-connected sg13_lv device has a
  threshold of about 0.55 to 0.6 V at -40 °C and gives 46.5 µA at 551 mV at
  16 µm, whose capacitance costs 28 % of τ. At fast the same devices turn on
  sooner. A PMOS pair leaked 72 nA at 3 LSB, and a PMOS gated from vbp cut the
  fast gain by 11 %.
* Half the miss is on the input line. Every clipped preamp flips its outputs by
  about 0.5 V at the step, and its input devices' gate-drain capacitance feeds
  that onto vinp and vinn. Without a clamp the input at the array read 30.32 LSB
  at the sampling edge against 30.78 settled, and p31 - n31 read -33 mV against
  +21 mV. The ideal 0.45 V clamp gave 30.59 LSB and -3.5 mV. The 8 µm NMOS
  clamp helped the input (30.46 LSB) but slowed the preamp itself (-30 mV).
* Not fixed. Nothing was drawn, and no project file changed. A clamp that works
  needs a gate that follows the output common mode, driven from the bias block's
  replica, so that a small device is driven hard in overload. That is a new line
  through the slice and the bias block, and it is the next attempt on the row.
  The row stays listed with 3 LSB.


Sign-off run at the looser converter tolerance
----------------------------------------------

``.ci/run`` ran on a clean clone of commit 6727603 in ``/tmp/ciroot`` with an
empty HOME and a copy of ``../shared`` beside it, and exited 0 after 5,138 s (86
minutes) on eight cores. pytest passed, the lock check passed, the spec check of
``signoff/lahflash6.toml`` ended OPEN after 4,516 s (75 minutes) with 34 of 37
items passed, the failures being the three rows of ``signoff/pending`` (step at
slow 3 LSB, preamp bench time constant, latch decision), and its faults check
caught all three planted faults in 436 s. ``signoff/slice.toml`` ended OPEN on
its time constant row, with DRC, LVS, extraction and its planted fault passing.
Every figure matched the run of ff96a9f except the analog power, 10.00 mW against
10.01 mW. The converter benches ran on the extracted slice, the block benches on
the schematic cells, and the SNDR rows on the model. The step read 1, 3 and 0 LSB at typical, slow and fast, the same in
both directions. One ramp run (segment 2 at fast) printed "XSPICE time is behind
vtime" once, and none printed a time reversal.

Each run's wall time, from its run folder, while eight runs shared the cores:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Each
     - Sum
   * - ramp, 80 MS/s, two passes
     - 6
     - 41.4 to 49.5 min
     - 273 min
   * - ramp, 100 MS/s, one pass
     - 2
     - 22.4 min
     - 45 min
   * - agreement
     - 2
     - 25.3 to 25.7 min
     - 51 min
   * - offset
     - 93
     - 0.7 to 1.3 min
     - 88 min
   * - step
     - 3
     - 7.2 to 8.8 min
     - 24 min
   * - model
     - 9
     - 1.4 to 1.6 min
     - 13 min
   * - latch_offset
     - 90
     - 0.1 to 0.3 min
     - 12 min
   * - latch
     - 3
     - 2.8 to 3.2 min
     - 9 min

The six two-pass ramps end about 50 minutes in, and the agreement, which its row
puts after them, starts only then and sets the end of the spec check. The offset
samples fill the two free cores until then. The run's total is under the plan's
95 minutes with 9 minutes to spare, so the next bench added to the converter
must come with time taken out elsewhere.
