Design notes
============

These notes keep the failures we met on lahflash6, each with its cause, its fix
or the fact that it is still open, and the run that showed it. Every figure names
its run (a commit, or a date where the run predates one) and where it comes from:
the schematic cells, the extracted slice (the drawn slice, fingers merged, in
every converter bench since dfff99a) or the model. Rows that are still open are
listed in ``signoff/pending``, and the attempts behind each of them are kept
here in full.

Converter benches
-----------------

One converter bench
~~~~~~~~~~~~~~~~~~~

The ramp, the two supply halves and the power bench once converted the same
levels in four runs a corner. They are now one bench, ``tb/ramp.sp``, which
converts one segment of 67 levels a run, quiet in pass 1 and with 30 mVpp on
vdda and vssa in phase in pass 2. The post script (``python3 -m lahflash6.ramp``)
checks that the record holds the conversions of that segment and pass count,
each at its level, before it judges anything. Power is taken over the 68 whole
periods of the quiet pass.

Failures met while building it (typical, schematic, 2026-12-22):

* A staircase that followed ``v(vrefh) - v(vrefl)`` directly stopped a
  five-level cut with "timestep too small". The pin span is now filtered through
  1 kohm and 10 pF, and every level lands within 0.01 pin LSB of its place.
* ngspice computed a conversion's index as 7 less 1e-15, so ``floor`` put the
  first held conversion of pass 2 in pass 1. Half a conversion is now added.
* ``--at segment=1`` alone also ran the 100 MS/s point, since ``--at`` replaces
  only the names it gives. ``make ramp`` and ``make supply-rails`` give ``fclk``
  and ``passes`` as well.
* The first ramp read the operating point of preamps 0 and 31 with ten ``.meas``
  statements, and ngspice was still inside them 25 minutes after a 49-minute
  transient. The probes now read high until warm-up is over and the ramp takes
  each minimum with ``vecmin``.

Simulator settings
~~~~~~~~~~~~~~~~~~

Every bench runs on KLU with ``method=gear`` and ``reltol=3e-4``
(``signoff/lahflash6.toml``). The default sparse solver at ``reltol=1e-4`` put a
five-conversion cut of the step bench at 231 s of CPU, and KLU at 3e-4 at 104 s
(schematic, 2026-12-22). Nearly all of the time goes into the 63 latches, which
regenerate together every period. The model's noise deck sets ``.option sparse``
after the header, because KLU breaks ``.noise``.

The converter decks (ramp, step and the agreement's transistor ramp) judge codes
alone, so ``tb/converter.inc`` loosens them to ``reltol=1e-3`` and keeps gear.

* The landing run of cf27c7e did not finish within CI's 120 minutes. The same
  tree had taken 112 minutes on this machine, about 700 CPU-minutes, 80 % of it in
  the converter decks.
* First fix, the trapezoidal rule with ``reltol=1e-3`` (3195418): the same codes
  with 42 % fewer time points in scratch runs, but in ``.ci/run`` both ramp
  segments at fast stopped with "time reversal in Icarus Shim VPI". The
  trapezoidal rule rejects more steps after the encoder's co-simulation has
  taken an input ("XSPICE time is behind vtime" 13 to 67 times a ramp run).
* Fix (6727603): gear with ``reltol=1e-3`` gave the same 146 codes in segment 2
  at typical with 27 % fewer time points, and the same step codes at slow with
  28 % fewer (extracted slice). In the sign-off run of 6727603 one ramp run
  printed "XSPICE time is behind vtime" once, and none reversed.
* The ramp and agreement decks take steps of up to 200 ps in place of 100 ps
  (2026-12-24). Segment 1 at typical gave the same 146 codes, read at four
  phases of every period, the same figures and 10.026 against 10.027 mW, with
  47,138 time points against 54,002 and 58 against 63 minutes while eight to
  nine runs shared the cores (extracted slice, both on f025db8). The step deck
  kept 100 ps then, since it had not been compared.
* The ramp and agreement decks take steps of up to 1 ns (2026-12-24). Segment 1
  at typical, both passes, rerun from the deck of the sign-off run of 2860e53
  with only the step changed: the same codes at four phases of all 146 periods,
  the same figures, 10.0265 against 10.0262 mW, and 42,694 time points against
  47,138 (9 % fewer). On a 24-period cut run side by side, 500 ps and 1 ns took
  4 % and 6 % less time than 200 ps: the points saved lie between the edges,
  where a step is cheap.
* The step deck takes steps of up to 1 ns in place of 100 ps (2026-12-24). At
  slow, rerun from the deck of the step run that ``make model-step`` made on
  3aac56d (the cells of f025db8): the same codes at four phases of all 27
  periods, 3 LSB after both steps as before, and 8,417 time points against
  10,323.
  The landing run after 6727603 (a89f4cc, documents only since) took 103
  minutes against 86 here, so the spec
  check has to come down by about 8 minutes to stay inside the plan's 95 there.
* The start-up deck sets the trapezoidal rule at 1e-3 (2026-12-25), where gear
  at 3e-4 cut its step over and over with vbp held at vssa once the overload
  clamps were in (see Run times). Its settling times moved by under 1 ns.
* The block benches keep 3e-4, because a looser tolerance lengthens a measured
  edge. The slowest clock edge at slow reads 97.4 ps at 3e-4 and 99.7 ps (gear)
  or 100.8 ps (trapezoidal) at 1e-3, against the 100 ps row. The offset bench at
  fast gave the same trip points at 1e-3 and stays at 3e-4.

Every converter deck sets ``rshunt=1e12``, a 1 Tohm shunt from every node to
ground. Without it the operating point of a widened copy met a singular matrix at
an input device's internal noise node in both kinds of gmin stepping (607d7d3).
The shunt draws under 2 pA a node, and the step at slow read 3 LSB with and
without it.

Supply rails alone
~~~~~~~~~~~~~~~~~~

``make supply-rails CORNER=...`` runs both segments with four passes (quiet, in
phase, vdda alone, vssa alone) through ``tb/rails.toml``, which doubles the
bench's time limit. Codes moved against the quiet pass of the same run, on the
mirrored slice (extracted, merged) with the schematic ladder, bias and clock
driver:

========== ============ ========= ========== ========== ==========
Corner     Commit       Segment   In phase   vdda alone vssa alone
========== ============ ========= ========== ========== ==========
typical    f025db8      1 and 2   none       none       none
slow       f025db8      1         none       none       none
slow       f025db8      2         1 by 1 LSB none       none
fast       7735b4c      1 and 2   none       none       none
========== ============ ========= ========== ========== ==========

Every quiet pass had no error, missing code or reversal. Analog power 10.03 and
10.04 mW at typical, 8.14 mW at slow and 12.17 and 12.18 mW at fast; the power
row is the specification's at 1.2 V and 27 C only, but ``signoff sim`` at one
corner prints it there too, as a miss at fast, and ``make`` then exits 1. 7735b4c
holds the cells of f025db8; the fast run on a89f4cc, before the l and lb drivers
were widened, had also moved nothing, at 12.12 and 12.13 mW. At slow in segment
2 the input pair of preamp 0 has 64 mV of drain-source voltage left, the least
of any run. The runs were of 2026-12-24: typical and slow on the ramp deck's
100 ps steps, each segment about 112 and 120 minutes, and fast on 200 ps steps,
89 minutes for both segments side by side, while four to nine runs shared the
eight cores.

Earlier runs, on the schematic slice and earlier cells, moved at most 1 LSB as
well: at typical with the first latch (2026-12-22) two codes in phase and one
with each rail alone; at slow with the first wider drivers (a4c22ca) one code
in phase and one with vdda alone.

Step settling
~~~~~~~~~~~~~

The step row read 3 LSB at slow on the mirrored slice after both the up and the
down step, against 1 LSB (run 6727603, extracted slice, with 1 and 0 LSB at
typical and fast). The eighth attempt below met it on the steps to ±30.75 LSB.
The bench then gained steps into the outermost codes, which read 2 LSB at slow,
and the ninth attempt meets the row on all four steps at every corner. Every
attempt, oldest first:

1. New latch, schematic (26f1f47). The redesigned latch read 2 LSB at slow where
   the first latch gave 1. Four copies of the tree at slow put the extra LSB on
   the latch: first latch 1 LSB, new latch 2 LSB with either cross-coupled trim,
   both stages fired on s and sb 2 LSB, twice the trickle 3 LSB.
2. Track switches, schematic (db26258). A swept level after a full-scale step
   showed the preamp output within 9 mV of final at the second sampling edge, but
   the latch gates 20 to 40 mV behind it. At 0.6 V and 1.08 V the NMOS switch has
   under 0.5 V of drive. The trip point of the second conversion sat about 1 LSB
   low with 0.5/0.5 µm switches (NMOS/PMOS), 0.75 LSB with 1/0.5 µm and 0.25 LSB
   with 0.5/1 µm. The PMOS went to 1 µm and the step read 1 LSB on the schematic.
3. Wider PMOS switches, extracted slice (dfff99a, redrawn copies). The drawn
   slice read 3 LSB. 1.5 µm and 2 µm switches both gave 2 LSB, the 2 µm one moved
   the worst step from up to down, took the preamp bench to 2.54 ns at fast and
   the latch σ at 1.07 V to 3.63 mV (slow). Not kept.
4. Saved nodes, extracted slice. Before the up step n31 sits near vdda, and it
   falls at only 0.05 V/ns, since it is pulled down only by what the pair's
   current exceeds the 70 µA bleed (about 10 µA near the threshold). The output
   difference is still -8.6 mV at the next sampling edge against +24 mV settled.
   This slew scales with the output capacitance, so the drawn wiring is why the
   schematic met the row and the slice misses it.
5. Ideal reset in ``cells/flash.spice`` (scratch, extracted slice). A
   transmission gate across each preamp's outputs, closed while the latches
   regenerate, read 1 LSB. It was not drawn and the other rows were not run.
6. Drawn reset (recorded in fd6f68c, never committed). Drawn into a copy of
   the slice with its own phase, it raised the slice time constant from 3.05 to 3.30 ns and read 2 LSB,
   but the settled top level read 62. Each clipped preamp kicks the input line
   through the gate-drain capacitance of its input device when the reset lifts
   the low output, about 7 LSB in all, decaying with the 2.6 ns input pole to 0.4
   to 0.6 LSB at the next sampling edge. A 1.5 ns pulse ending 1.3 ns before
   track still left 0.39 LSB. The reset was taken out again, since any switch
   that moves clipped outputs kicks the input the same way.
7. Static clamp across the outputs (feaaa2d, scratch ``cells/flash.spice``,
   extracted slice without the clamp's wiring). Diode-connected NMOS pairs of 1
   or 2 µm left 3 LSB, 4 to 16 µm reached 2 LSB at a cost of 7 to 28 % of the
   preamp time constant (2.67 to 3.80 ns at slow). An ideal clamp, 2 mS beyond
   0.25 to 0.45 V, met 1 LSB. At -40 °C an sg13_lv diode needs 0.55 to 0.6 V
   where the clamp must carry about 60 µA at 0.48 V. A PMOS pair leaked 72 nA and
   a PMOS gated from vbp cut the fast gain by 11 %. Half the miss is on the input
   line (30.32 LSB at the sampling edge against 30.78 settled without a clamp,
   30.59 with the ideal one). Not kept, and no project file changed.

8. Gate equaliser (2026-12-25, scratch copies, then drawn). A clocked
   diagnostic made for the model (see "model-step" under the model bench) had
   found D_31's floating latch gates at -28 mV at the second sampling edge
   against +13 mV of preamp output at slow, while the preamp alone recovers near
   its own pole. Regeneration kicks the gates apart, and the switches, with
   under 0.5 V of drive at 0.6 V and 1.08 V, do not take that out in one track
   phase; switches two and three times as wide, tried in a copy of the
   extraction, gave 2 LSB. An ideal switch (2 kohm) from gp to gn, closed by op
   or on, so only after the decision and only until op and on fall at the start
   of track, read 1 LSB at slow (scratch, the step deck of ec40b8e with the
   switches added to every latch). NMOS of 0.5, 1 and 2 µm in its place read 1
   LSB alike, where the early track of the same phase (NMOS in parallel with
   each isolation switch, gated by op and on) read 2. The 0.5 µm pair is drawn
   in ``cells/latch.spice`` and ``layout/slice.py``, each device sharing the
   inner strip of its switch, so the slice grew from 118.8 to 122.9 µm. It moves
   no preamp output, so the input is not kicked as in attempt 6.

   Drawn and extracted (2026-12-25, ``signoff sim signoff/lahflash6.toml step``
   at one corner a run, on a copy of the slice before its strap figures were
   moved to the new width, beside other runs): 1 LSB at typical and slow and 0
   at fast, after both steps. The codes after the up step read 62 then 63 at
   typical and slow, and after the down step 1 then 0. The sign-off run of
   3051405 read the same. That one code is a design fault within the row's
   limit, and it was not mended then (see attempt 9).

   Where the code is lost, probed on the step deck of that run at slow (ngspice
   on a copy of the run folder with the input straps, D_31's preamp outputs and
   latch gates saved; 2026-12-25). At the second sampling edge after the up
   step, in LSB of 7.64 mV at the pins, against D_31's point at 31:

   ==================== ========== ========== ============ ==========
   Node                 Before     2nd edge   3rd edge     Settled
   ==================== ========== ========== ============ ==========
   input, pins          -31.35     31.11      31.37        31.35
   input, slice 15      -31.35     31.11      31.37        31.35
   p31 - n31            -661 mV    -25.0 mV   +18.6 mV     +17.8 mV
   D_31 gates gp - gn   -658 mV    -46.4 mV   +16.1 mV     +16.6 mV
   ==================== ========== ========== ============ ==========

   The input line has 0.11 LSB to spare at that edge, and the first and last
   slice see it within 0.01 LSB, so the input network is not what loses the
   code (an earlier draft of this note said it was, from attempt 7's figure,
   before the line had been probed). The preamp is: its output, clipped at
   -661 mV, is still 31 mV short of the 6 mV that its input calls for, and the
   latch gates follow it 21 mV further back through the switches. The down step
   mirrors it. A preamp that leaves overload faster is the next attempt: the
   plan's hold-phase reset kicks the input (attempt 6), and the equaliser's
   coupling raised the preamp time constant that this recovery rides on.

   The cost: each latch gate gained 7 fF of drawn wiring, 5.2 fF of it to its
   mirror gate, and the coupling counts twice, so the slice's preamp time
   constant rose from 3.05 to 3.42 ns at typical. A wider track spacing between
   gp and gn took off 0.03 ns for 3.2 µm of height and was not kept, and the
   pair drawn at the latch's axis coupled 4.0 fF and left gp and gn 1.7 fF apart.
   The mismatch-free trip points stay within 0.31 mV (offset bench, no
   mismatch, every corner).

   Failures met on the way, each on 2026-12-25:

   * Drawn first as two devices of their own beside the switches, the pair made
     the slice 129.7 µm wide and its preamp time constant 3.41 ns at typical.
     Each device cost a group gap and its own contacts. Fix: each equaliser
     shares its switch's inner strip on the gate net (``EQUALISERS`` in
     ``layout/slice.py``), 122.9 µm.
   * The clockgen bench at slow ran past its 2-minute time-out in a
     ``signoff sim`` beside seven other runs, and took 1 minute 40 s alone. The
     63 latch loads now carry two more devices each. Fix: the bench's time-out
     is 4 minutes; the sign-off run of 3051405 took 1.0 to 1.7 minutes a corner.
   * One latch offset sample (seed 12) at the slow corner with the typical
     common mode of 0.85 V lost its operating point in every stepping method
     with the equaliser, and converged without it. That pair of corner and
     common mode is no row's: each latch offset row runs at its own corner, and
     all 90 samples of the three rows converged in the sign-off run of 3051405.
     Not mended; a crossing run that pairs them could meet it again.

9. Overload clamp (2026-12-25). The step bench now also steps from each end of
   the range (250 mV) to 237.6 mV, which is 31.1 pin LSB at slow, 0.1 LSB past
   the outermost threshold, and back the other way. With attempt 8 these steps
   read 61 for 63 and 2 for 0 at slow, where the steps to ±30.75 LSB of the
   ideal LSB (31.45 pin LSB) read one code short. The lag at the second edge
   was between 1.1 and 1.45 LSB, and the old levels could only show one code of
   it. Scratch copies of a short deck with only the step into the top code, at
   slow, on the extraction of 3051405, gave D_31's preamp output while clipped
   and its latch gates at the second sampling edge against their settled value
   (one LSB at the gates is about 61 mV at slow):

   ============================================= ========= ================ =====
   Variant                                       Clipped   Gates, 2nd edge  Code
   ============================================= ========= ================ =====
   as drawn                                      −663 mV   −61.2 (+1.7) mV  61
   PMOS isolation switches of 3 µm               −663 mV   −63.8 (+3.8) mV  61
   ideal clamp, 2 mS beyond 0.15 V               −188 mV   −10.4 (+2.0) mV  62
   ideal clamp, 2 mS beyond 0.25 V               −288 mV   −16.8 (+1.8) mV  62
   ideal clamp, 2 mS beyond 0.35 V               −386 mV   −24.0 (+1.5) mV  62
   ideal clamp, 2 mS beyond 0.45 V               −481 mV   −33.8 (+1.3) mV  62
   2 µm PMOS across the outputs, gate at 0.15 V  −379 mV   −11.6 (+2.6) mV  62
   2 µm PMOS across the outputs, gate at 0.25 V  −474 mV   −22.0 (+2.4) mV  62
   2 µm PMOS from each output to vssa, 0.15 V    −576 mV   −43.7 (+1.6) mV  62
   2 µm PMOS from each output to vssa, 0.25 V    −611 mV   −53.5 (+1.8) mV  61
   4 µm PMOS across the outputs, gate on vcl     −421 mV   −15.6 (+2.2) mV  62
   ============================================= ========= ================ =====

   The final level sits only 0.2 mV above D_31's point at slice 15, so 62 is
   the most any variant can read at the second edge, and the gate lag is the
   figure to compare. Wider switches do nothing, since the gates follow a
   preamp output that is still moving. A clamp across the outputs works better
   than one to vssa, because it carries the bleed current of the high output
   into the low one and so pulls both towards the common mode. Its gate must
   follow the common mode, which runs from 0.60 V at slow to 1.03 V at fast:
   vcl is set in the bias block by a PMOS 18 times the clamps' width, with its
   source on a copy of one output's loads (33 to 36 mV above the common mode), so each preamp's clamps sit at
   1/18 of its current at balance. At the three corners vcl reads 0.40, 0.23
   and 0.08 V below the output common mode (slow, typical, fast), and the clamps
   cost about 1 % of the preamp gain: 8.04, 7.95 and 6.54 against 8.10, 7.98 and
   6.59 at mid-scale, 7.82, 6.87 and 6.62 against 7.85, 6.88 and 6.66 at the
   top of the range, and 0.04 ns of the preamp bench's time constant (preamp
   bench on the schematic, typical, slow, fast). The same short deck at typical
   and fast left 19 and 14 mV at the gates against 29 and 15 mV without the
   clamp.

   The clamps are drawn as a mirror pair of 2 µm single-finger PMOS beside the
   cross-coupled loads, on the loads' local output tracks, and vcl is a 2 µm
   Metal4 band over the tails, above vbp's. The extracted slice's time
   constant went from 3.42, 2.81 and 3.39 ns to 3.50, 2.89 and 3.46 ns
   (``signoff run signoff/slice.toml``), and ``make balance`` reads p0 against
   n0 +2.15 fF and p1 against n1 −1.17 fF (the pairs over 0.3 fF before were
   p0 against n0 and p0 against n1).

   Failures met on the way, each on 2026-12-25:

   * Two-finger clamps with risers to the loads' drain channel made the
     slice's time constant 3.71 ns at typical. Ending them on the local output
     tracks gave 3.55 ns, and single fingers 3.50 ns.
   * With the source of the vcl device on the loop's target node, the
     start-up bench ran past its 2-minute time-out at every corner. A 3 µs cut
     at typical took 18,969 Newton iterations against 3,451 without the
     clamps, and 3,539 with vcl from an ideal source. With the source on a
     load copy of its own it took 3,448.
   * With its capacitor to vdda, vcl was pulled up with the supply at
     power-up and took 4.2 to 4.8 µs to come back down on the 0.25 µA sink.
     The capacitor now goes to vssa, and vcl settles 0.79 µs after the ramp at
     slow (start-up bench, ``vcl_settle_ns``), with vbp at 0.53 µs.
   * The planted bias fault's patch carried ``.ends bias`` as context after
     the Miller capacitor, and no longer applied once the clamp bias stood
     there. Its context now follows the new lines (``git apply --check``).
   * The start-up bench still takes several times as long as before the
     clamps, most of all in its held-low run at fast, and the sign-off run of
     bc72183 stopped there on the 8-minute time-out. We have not found the
     cause. The deck now integrates with the trapezoidal rule at a reltol of
     1e-3, which takes 2.9 minutes at fast (see Run times).

   Drawn and extracted, ``signoff sim signoff/lahflash6.toml step`` at each
   corner on the final cells (2026-12-25, three runs side by side): 1 LSB at
   every corner. The second conversion reads the final code after the steps
   to ±31.5 pin LSB at typical and fast and one code short at slow, and one
   code short after the steps to ±31.1 pin LSB at every corner. The lag is
   now well under 1 LSB but not zero, so it stays listed as ``step_code_lag``.
   At slow the fifth conversion after the step into the top code read 62,
   with 63 before it, at a level 0.2 mV above D_31's point at slice 15. The
   deck then moved the input to 250 mV 1 ns after that edge and took the top
   step's final code there. A probe on a short copy of the deck at slow read
   62, 63, 63 and 62 from the second conversion on. At the last two sampling
   edges D_31's preamp output was +2.2 and +2.0 mV and its latch gates −0.02
   and −0.54 mV, with the input at slice 15 0.59 mV above D_31's point.

   The deck now makes each move to a range end 1 ns after the last conversion
   before the next step, so every step's final code is read at its own level
   (``signoff sim`` at each corner, 2026-12-25, on the cells of bc72183 with
   the start-up change). Step errors: 1 LSB at typical and fast (top and bottom
   1, up and down 0) and 1 at slow (top 0, the others 1). At slow the held
   31.10 pin LSB now reads 63, 63, 62, 63, 63, 62 from the third conversion
   on, with no input move at all. So the input move was not the cause: D_31
   decides on under a millivolt at that level, its gates settle 2 to 2.5 mV
   below its preamp output, and its decision repeats with a period of three
   conversions. At typical the same level reads 63 throughout. The top step at
   slow reads 0 only because its final code is one of those 62s. We have not
   found what carries the decision over from one conversion to the next, and
   it stands in ``signoff/pending`` as ``d31_settled_pattern``.

Run times
~~~~~~~~~

The sign-off run of 2860e53 (2026-12-24) took 112 minutes, above the plan's 95:
the six ramps ran 42 to 56 minutes and the agreement about 33 after them, so the
spec check took 91 minutes, and the planted faults 17 (7 before), since each
model run now bisects the drawn slice's trip points (about 3.8 minutes a run
against 1.5). The same ramp segment ran about 27 % slower a time point on this
machine that day than in the run of 6727603.

What sets the time, read from that run's folders: signoff starts the runs in the
order of the rows, so the six ramps take six cores from the start and the
agreement, whose row comes late, starts only after the offset samples, the step
and model runs and the 100 MS/s ramps, about 59 minutes in, and ends at 90. The
planted ladder fault runs the nine model runs of the SNDR row two at a time, five
rounds of 3.5 minutes. pytest took 3.3 minutes, 2.8 of them in four runs of the
logic bench.

Changes of 2026-12-24, each checked on scratch copies of that run's decks while
the machine was loaded with other runs (so only side-by-side times compare):

* Offset deck: each trial stops at 4 ns, 3.8 ns after the sampling edge, in place
  of 5 ns. Three samples at slow gave the same twelve trip points as at 5 ns;
  3.5 ns moved three of them by one or two trials (sample 1 D_0 1.1875 to 1.3125
  mV, D_1 0.3125 to 0.4375 mV, sample 3 D_0 -0.6875 to -0.4375 mV), since a
  latch near its trip point decides late at slow. Side by side, sample 1 at slow
  took 75 s against 90 s. A stop on the latch's own op - on once it passed 0.7
  vdda gave the same points in 71 s; the 6 % was not worth probing the
  extraction's net names, and it was not kept.
* Model: the 63-latch bisection takes six trials over ±24 mV (0.75 mV at the
  latch, under 0.05 mV at the input for a gain near 8) that stop at 4.2 ns; at
  slow its intervals held the eight-trial intervals of the run, with no
  undecided trial (4 ns with eight trials left one trial undecided). The
  mismatch-free run of the offset deck takes ±2 mV in five trials, the same
  0.125 mV interval in 20 trials in place of 32; a point outside prints failed
  and stops the run. The DC sweeps take 1 mV steps, and the input network's AC
  run 20 points a decade to 1 GHz. ``signoff sim`` of the model bench at slow,
  two samples, on the working tree before ca3566f (the input run still at 40
  points a decade, and the offset deck then carrying a decision probe that was
  later taken out) gave 34.77 and 34.62 dB against 34.76 and 34.63 dB in the run
  of 2860e53, in 2.8 minutes each with about nine runs on the eight cores. At
  typical without mismatch, the model of ca3566f converted the transistor
  records of that run's agreement bench at 100 % in both segments (scratch
  script, block runs 120 s).
* pytest: the two tests of the planted encoder fault share one bench run, and
  the reset test runs the reset bench alone (``--bench``): 136 s in place of 207.
* Not changed: ``trtol`` of 15 and 30 and ``itl4`` of 40 gave the same 6,811
  time points on a 24-period cut of the typical ramp. Of the points computed,
  27 % are rejected and 88 % of the time goes into the devices' load, so the
  step is not set by the iteration limit or the truncation tolerance alone.

The sign-off run of 37e62e5 (2026-12-26, the four-step deck at its own levels
and the start-up bench on the trapezoidal rule, nothing else running on the
machine) passed in 101 minutes: pytest 2, the spec check 84 and the planted
faults 13. Its figures are those of bc72183's run, and the start-up bench read
642, 529 and 773 ns. Read from its run folders (minutes from the start of the
spec check; each run from its deck's write to its last file):

========================== ==== ================ ==================
Bench                      Runs Each             Last end (minutes)
========================== ==== ================ ==================
ramp, 80 MS/s, two passes  6    49 to 60 min     60
ramp, 100 MS/s, one pass   2    about 27 min     59
agreement                  2    31.3 to 31.6 min 32
step (four steps)          3    12.5 to 16.2 min 73
offset                     93   0.9 to 1.6 min   84
model                      9    2.3 to 2.8 min   58
latch_offset               90   0.1 to 0.4 min   82
latch                      3    4.1 to 4.7 min   83
clockgen                   3    1.1 to 1.7 min   84
startup                    3    1.5 to 4.0 min   81
flow                       1    3.1 min          80
logic                      1    0.8 min          78
loop, preamp, ladder       9    under 0.1 min    78
========================== ==== ================ ==================

The sign-off run of bc72183 (2026-12-25, the overload clamps, the four-step
bench and the locked rows in the order of their run times, nothing else running
on the machine) ended with exit 2 after 99 minutes: pytest 2, the spec check 85
and the planted faults 11. The start-up bench at fast ran past its 8-minute
time-out, the only error of the run. Read from its run folders (minutes from
the start of the spec check; only ends are read where a folder is made at the
start):

========================== ==== ================ ==================
Bench                      Runs Each             Last end (minutes)
========================== ==== ================ ==================
ramp, both clocks          8    up to 63 min     63
agreement                  2    33 min           36
step (four steps)          3    not read         75
offset                     93   0.9 to 1.6 min   86
model                      9    2.2 to 2.8 min   62
latch_offset               90   0.1 to 0.3 min   85
latch                      3    3.5 to 4.2 min   85
clockgen                   3    1.1 to 1.7 min   87
startup                    3    2.0 to 6.2 min   86 (fast stopped at 8)
flow                       1    2.2 min          82
logic                      1    0.6 min          80
loop, preamp, ladder       9    under 0.1 min    80
========================== ==== ================ ==================

The four-step deck runs 40 periods against 27. Its three corners, run side by
side with ``signoff sim`` on bc72183's cells, took 14.1, 16.2 and 12.3 minutes
at typical, slow and fast, against about 9 minutes for the two-step deck, and
its time-out is 40 minutes.

With the agreement first, it ends long before the ramps, and the spec check now
follows the slowest ramp and then the offset samples. Alone, the start-up bench
took 1.9 minutes at typical, 2.5 at slow and 11.6 at fast with the clamps
(``signoff sim``, three corners side by side, 2026-12-25), against 0.7 before
them, and read 643, 529 and 774 ns to settle. Its held-low
run at fast took 6 minutes beside two other runs, 156,830 Newton iterations with 701 rejected
time points, against 17 s and 6,622 iterations with the clamp gates on an ideal
source at vcl's value. With vbp held at vssa the time step climbs to 2 ns and
is cut back to 250 ps over and over. A 10 pF capacitor on vcl, none, and
``reltol`` of 1e-3 (3.2 minutes) did not remove it, and we have not found the
cause. On the whole deck at fast, gear took 11.6 minutes, gear at 1e-3 6.4,
the trapezoidal rule at 3e-4 7.3 and the trapezoidal rule at 1e-3 3.1, all with
settling times within 1 ns of each other. The deck now sets the trapezoidal
rule at 1e-3, since it has no co-simulation to send back in time, and took 1.2,
1.8 and 2.9 minutes at typical, slow and fast (642, 529 and 773 ns). Its
time-out is 10 minutes.

Three commits named here, eda5334, ca3566f and fd2836b, were made on
2026-12-24 and did not land, since that session's machine was shut down; their
product files stand unchanged in 6f159ea and their records in 39c01cb.

The sign-off run of 3051405 (2026-12-25, the gate equaliser in every latch,
nothing else running on the machine) took 103 minutes, over the plan's 95:
pytest 2, the spec check 88 and the planted faults 13. Read from its run folders
as below (minutes from the start of the spec check):

========================== ==== ================ ============= ==================
Bench                      Runs Each             Sum           Last end (minutes)
========================== ==== ================ ============= ==================
ramp, 80 MS/s, two passes  6    50 to 61 min     about 330 min 61
ramp, 100 MS/s, one pass   2    about 24 min     about 48 min  85
agreement                  2    26.4 to 26.5 min 53 min        88
offset                     93   0.8 to 1.9 min   114 min       72
step                       3    about 8 to 10    about 27 min  63
model                      9    2.0 to 2.6 min   21 min        62
latch_offset               90   0.1 to 0.3 min   15 min        70
latch                      3    4.0 to 4.6 min   13 min        67
clockgen                   3    1.0 to 1.7 min   4.1 min       72
flow                       1    2.3 min          2.3 min       64
startup                    3    0.7 min          2.1 min       62
logic                      1    0.6 min          0.6 min       62
loop, preamp, ladder       9    under 0.1 min    0.3 min       62
========================== ==== ================ ============= ==================

Against the run of eda5334 the ramps ran about 6 minutes longer and the
agreement 3: each latch carries two more devices (126 more in the converter
decks), which we take to be the cause without having timed it apart. The agreement
still starts only when the 80 MS/s ramps end, so the spec check follows the
slowest ramp. The clockgen bench ran up to 1.7 minutes against its former time-out
of 2 and was given 4. The run time stands in ``signoff/pending``.

The sign-off run of eda5334 (2026-12-24, nothing else running on the machine)
took 92 minutes: pytest 2, the spec check 77 and the planted faults 12. Read from
its run folders:

========================== ==== ================ ============= ==================
Bench                      Runs Each             Sum           Last end (minutes)
========================== ==== ================ ============= ==================
ramp, 80 MS/s, two passes  6    45 to 54 min     about 300 min 54
ramp, 100 MS/s, one pass   2    about 21 min     about 42 min  76
agreement                  2    23.3 to 23.4 min 47 min        80
offset                     93   0.8 to 1.5 min   99 min        65
step                       3    about 9 min      about 27 min  57
model                      9    2.0 to 2.6 min   20 min        56
latch_offset               90   up to 0.2 min    13 min        63
latch                      3    3.1 to 3.7 min   10 min        61
clockgen                   3    0.9 to 1.3 min   3.4 min       65
flow                       1    2.2 min          2.2 min       59
startup                    3    0.7 min          2.2 min       57
logic                      1    0.6 min          0.6 min       57
loop, preamp, ladder       9    under 0.1 min    0.3 min       57
========================== ==== ================ ============= ==================

(Minutes from the start of the spec check. The ramp and step sums are
estimates: their folders are written at the start, so only their ends are
read. The last offset runs are the mismatch-free ones of the trip rows, which
come late in the order of rows.) The agreement started at 56
minutes in place of 59 and ran 23 in place of 31; its block runs took 2 minutes.
The ladder fault's nine model runs took 12 minutes in place of 17. The offset
samples ran no faster than in the run of 2860e53 (1.15 against 1.12 minutes a
sample at typical), though the 4 ns stop saved 16 % side by side: the machine's
own speed moves by that much from run to run, and we have not found why. At slow
the offset σ moved from 1.185, 1.362 and 1.700 mV to 1.186, 1.361 and 1.690 mV,
so the 4 ns stop moved at least one point of a slow sample beyond the three
compared by one trial (0.125 mV); typical and fast are unchanged to the last
digit. The floor under this order of rows is the slowest ramp (about 55 minutes)
plus the agreement (about 25), then the faults (about 12).

Earlier figures:

Wall time of each run in the sign-off run of 6727603 (2026-12-24, converter
benches on the extracted slice), read from its run folders while eight runs
shared the eight cores:

========================== ==== ================ =======
Bench                      Runs Each             Sum
========================== ==== ================ =======
ramp, 80 MS/s, two passes  6    41.4 to 49.5 min 273 min
ramp, 100 MS/s, one pass   2    22.4 min         45 min
agreement                  2    25.3 to 25.7 min 51 min
offset                     93   0.7 to 1.3 min   88 min
step                       3    7.2 to 8.8 min   24 min
model                      9    1.4 to 1.6 min   13 min
latch_offset               90   0.1 to 0.3 min   12 min
latch                      3    2.8 to 3.2 min   9 min
========================== ==== ================ =======

The remaining benches (clockgen, startup, loop, preamp, ladder, logic, flow)
took at most 2.3 minutes a run in the run of ff96a9f and were not read out
again. The spec check took 75 minutes and the whole ``.ci/run`` 86. The six
two-pass ramps end about 50 minutes in, and the agreement, which its row puts
after them, sets the end. The offset samples fill the two free cores until
then. The run is 9 minutes inside the plan's 95, so a bench added to the
converter must come with time taken out elsewhere. Each bench's time limit in
``signoff/lahflash6.toml`` is about twice its longest run or more.

A ramp conversion takes about 385 time points (schematic, 2026-12-22). 47 % of
them fall in the 1.5 ns after the sampling edge, where the latches regenerate,
and 35 % in the 1.5 ns after the rising edge. A shorter run needs a latch that
regenerates in fewer time points or fewer long converter runs, not more cores.

Sign-off runs
~~~~~~~~~~~~~

Each was ``.ci/run`` on a clean clone with an empty HOME on eight cores.

========= ========== ===================================================================
Commit    Spec check Outcome
========= ========== ===================================================================
37e62e5   84 min     exit 0 in 101 min, OPEN on the pending rows, planted faults 13 min
bc72183   85 min     exit 2 in 99 min, FAIL on the start-up bench's time-out at fast
3051405   88 min     exit 0 in 103 min, OPEN on the pending rows, planted faults 13 min
eda5334   77 min     exit 0 in 92 min, OPEN on the pending rows, planted faults 12 min
2860e53   91 min     exit 0 in 112 min, OPEN on the pending rows, planted faults 17 min
6727603   75 min     exit 0 in 86 min, OPEN on the pending rows, four planted faults caught
3195418   68 min     both fast ramps stopped on a co-simulation time reversal (above)
cf27c7e   unfinished the landing run did not finish within CI's limit
ff96a9f   101 min    exit 0 in 112 min, OPEN, first run on the mirrored slice
607d7d3   89 min     FAIL, model agreement 88.06 % against 95 % (see "Agreement bench")
a4c22ca   63 min     exit 0 in 72 min, OPEN, schematic slice, lock check N/A
26f1f47   71 min     FAIL, offset sample 13 at slow ran past the 4-minute limit
========= ========== ===================================================================

A run of 2026-12-23 between 26f1f47 and a4c22ca (89 minutes, exit 0) named a
commit that was later made again and is not in the history. The run of a4c22ca
was 15 to 30 % faster than it on every bench, and we have not found why.

Offset bench
------------

The bench holds two extracted slices with the bridge latch I_1 between them and
bisects each point over ±16 mV in eight trials (±63 µV). Each trial takes an
operating point, samples at 0.2 ns and stops at 4 ns (5 ns before 2026-12-24,
see Run times). Failures met on the way:

* Clearing all vectors between trials removed the bracket with them, so no trip
  point was found. Only each trial's own plot is now dropped.
* A trip point outside the bracket leaves one end untouched and is reported as
  ``failed``. With the first latch, samples at fast fell outside ±8, ±16 and
  ±32 mV in turn. The redesigned latch brought every point inside ±16 mV.
* Sample 23 at fast took a false operating point (vbn at 2.4e14 V, the ibias pin
  at 56 V) through ngspice's plain Newton start. vbn reaches DC only through an
  rppd whose current saturates, so nothing pulls it back. The bench sets
  ``option noopiter`` and fails a point whose vbn or vbp leaves the rails.
  Source stepping alone failed in 3 of 30 samples at fast, so gmin stepping
  stays first.
* A short track let an RS latch held metastable in the operating point fall over
  as the latch decided, moving the bridge point by up to 0.375 mV. Each trial
  holds the RS outputs at a rail with ``.ic``.
* The new latch needs about 3 ns at slow, so the 1.95 ns transient read no
  decision. It then stopped at 5 ns.
* In the run of 26f1f47 sample 13 at slow ran past the 4-minute limit, stuck in
  source stepping after dynamic gmin stepping went singular. ``rshunt=1e12``
  keeps the matrix regular. The same 30 samples then used no source stepping, the
  longest took 45 s against 105 s, and every offset was identical. The limit went
  to 10 minutes as margin for a loaded machine.

Offset σ over 30 samples a corner (D_0, I_0, D_1):

============================================ ================ ================ ================
Run                                          Typical          Slow             Fast
============================================ ================ ================ ================
first latch, schematic, 2026-12-22           2.76, 2.89, 3.24 2.14, 1.76, 2.12 7.01 and failed
new latch, schematic, 0bf1c0d                1.81, 1.22, 1.40 1.74, 1.15, 1.41 1.95, 1.30, 1.46
1 µm PMOS switches, schematic, a4c22ca       1.83, 1.22, 1.41 1.74, 1.16, 1.40 1.98, 1.30, 1.45
first drawn slice, extracted, 607d7d3        1.71, 1.06, 1.49 1.66, 1.03, 1.48 1.78, 1.21, 1.56
mirrored slice, extracted, 6727603           1.18, 1.34, 1.68 1.19, 1.36, 1.70 1.19, 1.43, 1.76
============================================ ================ ================ ================

The first latch set most of the first figures (24.7 mV σ at its own input,
schematic, by hand), which led to the latch redesign below. The mismatch-free trip
points of the mirrored slice are in "Mirrored slice".

Latch
-----

Offset
~~~~~~

The first latch put its offset at 17 to 70 mV at its input, set by its
minimum-size second stage. We rebuilt it to the 3.5 mV budget (24ae455). Each
figure is from the schematic latch alone in ``tb/latch_offset.sp`` (15 kohm and
40 fF a side, phases from the clock driver, 30 seeds). Two causes were found:

* Floating input gates. Once the switches open, the gates hold their charge and
  follow the source down when the first-stage tail fires. A pair that is off in
  track starves at 0.6 V common mode, and at slow the first stage never reached
  the release level within 3 ns. Closing the switches later passed the firing
  current through them and added 1 to 2.3 mV of mismatch.
* Minimum-length second stage. The kit's 2 nm length mismatch does not scale
  with area and moved the trip point by 0.6 to 1.4 mV a device at 0.13 to 0.5 µm.

The fix is a trickle tail (0.15/4 µm, 3 to 6 µA) that keeps the pair in weak
inversion in track, a 6/0.8 µm input pair, 5/0.45 µm release devices and a
5/0.4 µm cross-coupled PMOS. The second stage drives a NOR RS latch directly.
A stronger trickle (0.3/1 µm) gave 3.5 mV at fast and 1.5 ns at slow but loaded
each preamp output with 26 fF and drew 41 µA a latch, so the weak one was kept.

Latch offset σ at its input, ``signoff sim ... latch_offset`` (schematic, new
latch before the 1 µm PMOS switches, which left fast at 1.07 V unchanged):

============ ======= ======= =======
Common mode  Typical Slow    Fast
============ ======= ======= =======
0.6 V        2.86 mV 2.80 mV 3.00 mV
0.85 V       3.04 mV 2.93 mV 3.21 mV
1.07 V       3.25 mV 3.18 mV 3.42 mV
============ ======= ======= =======

The rows judge each corner at its own common mode (0.6 V slow, 0.85 V typical,
1.07 V fast), and the sign-off run of 6727603 reads 3.03, 2.79 and 3.40 mV.
Other seeds of the latch at fast (31 to 60 and 61 to 90) gave 4.14 and 4.03 mV,
about 3.8 mV over 120 samples, so the latch's true σ at 1.07 V is above 3.5 mV
and its row passes on its own fixed draw. The three converter offset rows, which
carry its share, hold.

Decision time (pending)
~~~~~~~~~~~~~~~~~~~~~~~

The row asks for 1 ns for a 1 mV input. The latch as built reads 2.38, 2.66 and
2.31 ns at typical, slow and fast (run 6727603, schematic), all of it at the
0.6 V common mode (1.4 to 1.8 ns at 0.9 V). With its gates floating the first
stage runs on the trickle's charge, and the release devices wait for a 0.45 V
fall. A converter level sits at least a quarter LSB from a threshold, about
15 mV at the latch input, which the latch decides in under 2 ns at every corner,
inside the 6.25 ns hold phase.

The attempts, each with the latch offset bench and the decision at slow and
0.6 V (schematic):

=============================================== ============ ===============
Latch                                           Decision     σ at fast, 1.07 V
=============================================== ============ ===============
first cut, minimum second stage                 0.95 ns      70 mV
strong trickle, 0.3/1 µm                        1.53 ns      3.5 mV
weak trickle (built)                            3.09 ns      3.42 mV
built, 1 µm PMOS switches (db26258)             2.70 ns      3.42 mV
built, wider phase drivers (418b6e5)            2.71 ns      3.41 mV
built, drawn phase line (6727603)               2.66 ns      3.40 mV
earlier release, release 1/0.45 µm              1.56 ns      10.6 mV
earlier release, release 2/0.3, cross 10/0.25   1.19 ns      11.7 mV
earlier release, release 3/0.75 µm              2.38 ns      5.8 mV
tail2 8 µm alone                                2.57 ns      met, lb edge 122 ps
earlier release, cross 6/0.4, release 5/0.4     2.54 ns      3.49 mV
=============================================== ============ ===============

The earlier-release rows were run on a private copy and recorded in fd6f68c.
The earlier release fails because the release devices are about 80 % of the load
on fa and fb, and their offset reaches the input through a first-stage gain of
only 1.7 at fast. An earlier release must grow their area as one over that gain
squared, which costs more time than the shorter fall saves. At slow the clock and
the NOR latch alone take about 0.7 ns. The best variant saves 0.17 ns and leaves
the offset row on its limit, so it was not kept. The row is out of reach on this
latch topology.

Preamp
------

Load and time constant
~~~~~~~~~~~~~~~~~~~~~~

The preamp bench drives two real latches held in track on each output (21 to
22 fF each at typical) and, since fd6f68c, 36 fF of wiring a side, preamp 1's
wiring in the extraction. The heavier latch first took the time constant to
2.53 ns at typical on a 6 fF wiring estimate. The cross-coupled loads went from
8.4 to 8.0 µm, trading about 4 % of gain for bandwidth (2.37 to 2.46 ns, gain 6.59
to 8.10, schematic). The present bench reads:

=================================== ======= ======= =======
Row (run 6727603, schematic, 36 fF) Typical Slow    Fast
=================================== ======= ======= =======
gain at mid-scale                   8.10    7.98    6.59
gain at the top of the range        7.85    6.88    6.66
time constant                       2.96 ns 2.49 ns 2.98 ns
=================================== ======= ======= =======

The bench's DC sweep once printed a gain of zero at fast, with vbp at 1.99 V on a
1.32 V supply. The sweep had accepted a false first point and carried it through,
so each of the five input levels now takes its own operating point.

Time constant on the drawn wiring (pending)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The preamp was sized for 6 fF of wiring on each output, and the drawn slice
carries 34 to 37 fF. The slice bench (``tb/slice.sp``, ``signoff/slice.toml``)
reads 3.05, 2.56 and 3.04 ns at typical, slow and fast on the extracted slice, and
the preamp bench with 36 fF agrees. Both rows miss 2.5 ns. The attempts:

1. Wiring, three layout cuts (see "Drawn slice"). The time constant fell from
   4.04 ns on the first drawing to 3.05 ns at typical.
2. Tail current alone (estimate from recorded figures, not a run, f2333ca).
   Scaling every preamp width and current by k keeps the gain while the latch
   inputs and the wiring stay. On the second cut that reaches 2.5 ns at k = 1.64
   (1.74 at fast), and the converter would then draw about 13 mW against the
   12 mW row. The third cut needs k of about 1.5.
3. Preamp scaled by 1.5 (copy of 314e38d, drawn, DRC and LVS clean). The slice
   read 2.75, 2.29 and 2.74 ns (extracted), but the preamp rows grew 50 µm wider
   than the latch rows and the outputs carried 41 to 52 fF. The 32 preamps would
   draw about 9.2 mW (from the tail currents) and the converter about 11.8 mW. A
   fit of the four extracted runs, tau = D + (L + r W)/k with W the wiring a
   side, gives D = 1.55 ns, L = 0.77 ns and r = 0.021 ns/fF at typical. At k = 1.5
   the outputs would have to come down to about 31 fF. Not kept, and the converter
   benches were not run with it.
4. Load and bleed devices cannot be made smaller, because the offset rows at
   fast had 1 % of margin when this was weighed (before the mirrored slice).

What is left is a floorplan that stacks the loads over their own pair fingers
and keeps the outputs short, together with some added tail current.

Gain at the hot 1.08 V crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss and ff with 1.08 V and 85 °C the gain at the top of the range misses 6
while the time constant has room. Three knobs were tried on a copy of the cells
(``signoff sim tb/crossings.toml preamp``, schematic, f32b699, with the 6 fF
wiring estimate then in the bench). None was kept.

============================= =========== =========== ================ ================
Preamp (gain, tau)            Typical     Fast        ss 1.08 V 85 °C  ff 1.08 V 85 °C
============================= =========== =========== ================ ================
as built                      8.10, 2.45  6.59, 2.48  5.89, 2.48       5.70, 2.19
bleeds 54/1.5 µm              8.73, 2.81  6.89, 2.95  6.42, 2.85       6.02, 2.59
tails of 90 µA                8.83, 2.49  5.74, 2.10  6.84, 2.47       5.12, 1.86
cross-coupled loads 8.4 µm    8.60, 2.64  6.84, 2.62  6.21, 2.65       5.91, 2.29
============================= =========== =========== ================ ================

Longer bleeds cut their output conductance but their drain capacitance costs
more bandwidth than the gain they add. More tail current lifts the gain at ss and
lowers it at ff, where the output common mode rises by 17 to 19 mV, and we did not
look further into why. More cross-coupling trades gain for bandwidth alike at
every corner. The crossings need more gain-bandwidth, which only a smaller output
capacitance gives, the same work as the time constant row.

Clock generator
---------------

The slowest phase edge is judged at the far end of the array. Its history:

* 104 ps at typical with the first drivers (schematic, 2026-12-22). The l and lb
  stages were widened, giving 92 ps at typical but 121 ps at slow.
* All four final stages and predrivers widened by 30 to 50 %: 96.6 ps at slow
  with the new latch as load.
* The crossing at ss, 1.08 V and 85 °C read 105 ps, since hot devices are slower
  there than cold ones at the same supply. l and lb went up by 25 % (50 and 54 µm
  of NMOS) with their predrivers by 30 %, and s and sb by 15 to 25 % to keep sb's
  margin (418b6e5). A first step of 15 % on l and lb alone left sb at 99.4 ps.
* The drawn Metal4 line (fd6f68c) carries s 71.6, sb 72.1, l 151.4 and lb 86.0 fF a
  slice from the extraction, l twice the others because it runs in two channels.
  With drivers sized for a 60 fF estimate l rose in 147 ps at slow. The l driver
  and its predriver were doubled and s, sb and lb widened by a quarter. The wider
  drivers' operating point at slow then failed in every stepping method, so the
  bench sets the 1 Tohm shunt.
* On the drawn line the crossing at ss, 1.08 V and 85 °C read 104.8 ps on l's
  rising edge and 99.2 ps on lb's (``make crossings`` on a89f4cc, 2026-12-24,
  schematic drivers): both rising edges are the PMOS's, slowest when hot at low
  supply. l's final PMOS went from 480 to 560 µm and its predriver from 68/136 to
  80/160 µm, lb's final PMOS from 324 to 360 µm and its predriver from 45/90 to
  50/100 µm (f025db8). A first step on l alone gave 97.5 ps on l and left lb at
  99.0 ps. With both the slowest edge there is 97.9 ps (l rising), lb rises in
  95.1 ps, the skew is 14.4 ps and the non-overlap 0.25 ns (clockgen bench at that
  crossing, f025db8).

In the run of 6727603 (schematic drivers on the drawn line) the slowest edge is
76.0, 97.4 and 64.0 ps and the skew 14.4, 14.3 and 14.3 ps at typical, slow and
fast. The driver power was 1.58 mW at typical (fd6f68c), against 0.41 mW on the
earlier lumped estimate.

Bias
----

The loop bench once printed a node it had not saved, and ngspice stopped on it.
It also fed the array from plain 50 ohm resistors, and now uses the ladder cell.

``tests/faults/bias_miller_cap_tenth.patch`` draws the Miller capacitor at a tenth
of its area, as a dropped digit would. The loop bench on a patched copy
(schematic) gave -1.4°, 3.3° and 7.0° of phase margin at typical, slow and fast.
A shorted nulling resistor was caught too (24.1° to 36.5°) but closer to the 60°
limit, so the capacitor fault was kept. The faults check caught it in every
sign-off run from 2026-12-23 on.

Crossing runs
-------------

``make -k -j 2 crossings`` runs the ladder, preamp, latch, loop, startup and
clockgen benches at the five crossings that the sign-off corners leave out,
which ``tb/crossings.toml`` adds. It lies outside ``signoff/``, so CI never runs
it. The passives follow the process except at the last two crossings. The runs
are of the schematic cells; the preamp bench carries the drawn slice's wiring and
the clock and latch benches the drawn phase line.

Present design (2026-12-24, ``make -k -j 1 crossings`` on a89f4cc with eight to
nine runs sharing the eight cores; the clockgen and latch benches again on
f025db8 after the phase drivers were widened, whose cells the other benches do
not take). The latch bench at ss, 1.32 V, -40 °C and the clockgen bench with bcs
passives ran past their time limits under that load in the first pass of
f025db8 and were run again alone:

================================ ========== ========== ========== ========== ==========
Row                              ss 1.08    ss 1.32    ff 1.08    ss bcs     ff wcs
                                 85 °C      -40 °C     85 °C      1.08 -40   1.32 85
================================ ========== ========== ========== ========== ==========
ladder tap error (LSB)           2.6e-6     2.6e-6     2.5e-6     2.5e-6     2.6e-6
preamp gain, mid-scale           6.95       9.33       5.91 miss  7.98       6.59
preamp gain, top of range        5.89 miss  8.72       5.70 miss  6.88       6.66
preamp time constant (ns)        3.02 miss  2.83 miss  2.63 miss  2.49       2.98 miss
preamp output common mode (V)    0.687      0.840      0.791      0.602      1.028
input pair headroom at top (mV)  37         249        67         19         297
latch decision, 1 mV (ns)        2.82 miss  2.97 miss  2.13 miss  2.68 miss  2.31 miss
latch decision errors            0          0          0          0          0
bias phase margin (°)            72.9       78.5       67.4       65.8       78.4
bias start-up to 5 mV (ns)       828        527        776        496        810
slowest clock edge (ps)          97.9       66.8       75.1       90.9       61.9
clock skew (ps)                  14.4       14.3       14.4       14.2       14.2
================================ ========== ========== ========== ========== ==========

Before the drivers were widened (a89f4cc) the slowest edge at ss, 1.08 V and
85 °C was 104.8 ps, a miss (see "Clock generator"); the other four read 71.0,
77.8, 97.4 and 64.0 ps. The time constant misses follow the sign-off corners'
row (36 fF of drawn wiring on a preamp sized for 6 fF, pending), and the gain at
the two hot 1.08 V crossings and the latch decision stay as listed in
``crossing_runs``.

Earlier records, kept as they were made:

First run, with the first latch and first drivers:

================================ ========== ========== ========== ========== ==========
Row                              ss 1.08    ss 1.32    ff 1.08    ss bcs     ff wcs
                                 85 °C      -40 °C     85 °C      1.08 -40   1.32 85
================================ ========== ========== ========== ========== ==========
ladder tap error (LSB)           2.6e-6     2.6e-6     2.5e-6     2.5e-6     2.6e-6
preamp gain, mid-scale           7.33       10.1       6.11       8.54       6.84
preamp gain, top of range        6.21       9.45       5.91 miss  7.35       6.94
preamp time constant (ns)        2.45       2.25       2.06       1.96       2.30
preamp output common mode (V)    0.688      0.841      0.792      0.603      1.030
input pair headroom at top (mV)  38         250        68         19         298
latch decision, 1 mV (ns)        1.02 miss  0.69       0.66       1.05 miss  0.55
bias phase margin (°)            73.1       78.6       67.7       65.9       78.6
bias start-up to 5 mV (ns)       828        527        776        496        810
slowest clock edge (ps)          131 miss   83         103 miss   121 miss   79
clock skew (ps)                  5.3        5.6        6.1        5.2        6.6
================================ ========== ========== ========== ========== ==========

With the new latch, the 8.0 µm cross-coupled loads and the first wider drivers
(preamp, latch and clockgen only, 11 minutes of wall time for 30 runs):

================================ ========== ========== ========== ========== ==========
Row                              ss 1.08    ss 1.32    ff 1.08    ss bcs     ff wcs
                                 85 °C      -40 °C     85 °C      1.08 -40   1.32 85
================================ ========== ========== ========== ========== ==========
preamp gain, mid-scale           6.95       9.33       5.91 miss  7.98       6.59
preamp gain, top of range        5.89 miss  8.73       5.70 miss  6.88       6.66
preamp time constant (ns)        2.47       2.34       2.17       1.79       2.46
preamp output common mode (V)    0.687      0.840      0.791      0.602      1.029
latch decision, 1 mV (ns)        3.10 miss  3.68 miss  2.33 miss  3.10 miss  2.61 miss
slowest clock edge (ps)          106 miss   66         85         97         67
================================ ========== ========== ========== ========== ==========

Every latch decision misses 1 ns, without a decision error. With the 1 µm
PMOS track switches the gains moved by under 0.02, the time constant read 2.48,
2.35, 2.19, 2.06 and 2.48 ns in the same order, and the decision 2.15 to 2.99 ns.
After the clock drivers were sized at ss, 1.08 V and 85 °C (418b6e5, 2026-12-23)
the slowest edges were 96.1, 60.4, 77.5, 86.8 and 61.5 ps with 5.3 to 5.9 ps of
skew, so the clock edge left ``crossing_runs``. The open items are the gain at the
two hot 1.08 V crossings (see "Preamp") and the latch decision.

The output common mode spans 0.602 to 1.030 V, inside the 0.6 to 1.07 V that the
latch and op-amp take. Its low end comes with ss devices and bcs passives at
1.08 V and -40 °C, where the input pair also has the least headroom (19 mV).

Drawn slice
-----------

Floorplan
~~~~~~~~~

``layout/slice.py`` draws the slice with klayout.db and the kit's PCells. The
devices sit in five rows from the bottom: tails, input pairs, preamp loads and
bleeds, latch PMOS and latch NMOS. Source and drain strips rise on Metal2 to
Metal3 net tracks in the channel above each row, gates drop to the channel below,
and nets in several channels are joined by Metal2 columns. Each input pair is one
PCell of ten 5/2 µm fingers with dummies at both ends, and the tails, diodes,
cross-coupled loads and bleeds are drawn in ABBA order. Each row has its own
guard ring, and vssa is the only net that taps the substrate. Every drawn W and L
equals the schematic's.

Three cuts
~~~~~~~~~~

* Second cut: each preamp's tails and loads centred under its own pairs, every
  latch a mirror pair about its tail block, the phase columns on I_0's axis, and
  1.33 µm between the columns of preamp outputs, floating gates and phases.
* Third cut: rail bars over the short loads so that only the end strips rise to
  vdda, local p and n tracks over the load groups, D_1 drawn n side first, and two
  empty slots from the rail tracks and three between p and n.

=========================== ========================= =================
Layout                      p0, n0, p1, n1 (fF)       slice.tau_ns, typ
=========================== ========================= =================
first cut, as first drawn   60 to 80                  4.04 ns
first cut, empty slots      54, 47, 47, 58            3.51 ns
second cut                  42.3, 41.2, 40.4, 49.1    3.22 ns
third cut                   34.4, 34.4, 34.7, 37.1    3.05 ns
=========================== ========================= =================

All rows are ``signoff run signoff/slice.toml`` on the extracted slice, except
the first, a single ``signoff sim``. The third cut took each output's coupling to
vdda from about 17.5 to 9.5 fF. What remains is spread thinly over about 110 µm
of Metal3 and 30 µm of Metal2 columns an output, at 60 to 75 aF/µm on any
metal from Metal2 to Metal4, so moving tracks up would save under a tenth. Three
and four empty slots from the rail tracks took off under 0.2 fF more and made the
slice taller, so two were kept.

Failures met while drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~

* KLayout ends a ``-r`` script with status 0 on an exception. The script now
  prints the trace and exits 1, so ``make gds`` stops.
* The first LVS counted 58 NMOS against 54, because the pair dummies had their
  gates on vssa. Their gates now sit on the tail, and the match drops them.
* The first DRC found 232 gate landings under the 0.09 µm² of M1.d and Metal2 to
  Metal3 shapes off the 5 nm grid. Landings are now 0.29 by 0.33 µm and columns
  and labels sit on a 10 nm grid.
* The first rail bar of the third cut joined only the inner strips and floated,
  which LVS found as four PMOS source nets apart from vdda.
* The latch PMOS were centred on the middle of the NMOS section, which the
  trickle shifts off the mirror axis, so no mirror columns were found for D_0's
  gn. The PMOS tail is now centred on the NMOS tail's axis.
* In the first cut the l track ran beside the floating gates gp on one side only
  (2.1 to 2.4 fF against 0.3 to 0.6 fF on gn), which moved D_1 by 11 to 15 mV at
  the input (offset bench, 3 samples, extracted). The mirrored latches of the
  second cut brought the means within 1.13 mV of the schematic's.

Slice in the converter benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Since dfff99a the ramp, step, offset, model and agreement benches simulate the
drawn slice. ``signoff extract`` gives every finger as its own device (232
against 99), which would have slowed the ramp past CI's limit.
``layout/merge_fingers.py`` (``make merged``) joins parallel fingers into one
device of total width with summed junctions, drops dummies whose four terminals
share a net, and keeps every capacitor (103 devices). A merged device draws its
threshold mismatch as the schematic's multi-finger device does, but its width and
length terms are not averaged over the fingers. The bridge latches between slices
are not drawn and keep a 6 fF estimate on their inputs.

* The model bench stopped with "unknown subckt" for the preamp and the latch. The
  DC sweep now reads ``cells/preamp.spice`` where the netlist holds no preamp,
  and the bench lists the latch cell.
* The model's noise run probed ``xd.gp``, which the flat extraction names
  ``xd1_gp``. ``latch_gate`` picks the name in use.

Mirrored slice
~~~~~~~~~~~~~~

On the first drawn slice every D_0 sat 2.06 mV high with no mismatch, so the ramp
showed a half-LSB DNL step every fourth code and the agreement row failed in the
run of 607d7d3. Its floating gates were unequal: gn carried 1.08 fF more than gp,
mostly to vssa beside the guard ring, and the couplings to the tail node t1
differed by up to 0.56 fF. The slice of fd6f68c changed this:

* Each latch is a mirror image about its own axis, with the first-stage tail as
  two fingers either side of the trickle, which sits on the axis.
* An NMOS edge dummy at each end of the latch row gives D_0 and D_1 the
  surroundings of I_0.
* ``make balance`` prints each mirrored pair. Every latch pair is within 0.19 fF
  in total and 0.02 fF to t1. The preamp outputs are not: p0 carries 3.1 fF more
  than n0, because p0 feeds I_0 inside the slice and n0 a bridge latch outside.
  Twisting p and n made each output 2.5 fF heavier and was dropped.
  Rerun on 2026-12-24 on the unchanged layout (fd2836b): the same figures, 16 of
  18 pairs within 0.3 fF, the two over being p0 against n0 (+3.13 fF) and p0
  against n1 (+1.25 fF) for the reason above.
  Rerun on 2026-12-25 with the gate equaliser drawn: 16 of 18 pairs within 0.3
  fF, gp against gn within 0.07 fF, op against on within 0.15 fF, the same two
  preamp pairs over (+3.28 and +1.35 fF). Each gate now carries 17.8 fF, 5.2 of
  it to its mirror gate, against 10.5 before.

Mismatch-free trip points (``offset --samples 0``, two extracted slices, run
6727603, resolved to 0.125 mV):

======= ======== ======== ======== ===========
Corner  D_0      I_0      D_1      I_1, bridge
======= ======== ======== ======== ===========
typical +0.19 mV -0.06 mV -0.19 mV -0.06 mV
slow    +0.06 mV +0.06 mV -0.06 mV +0.06 mV
fast    +0.31 mV -0.19 mV -0.31 mV -0.06 mV
======= ======== ======== ======== ===========

The schematic slice reads within 0.06 mV at fast, so the ±0.25 mV left at fast
comes from the unequal output loads. The earlier slice read +1.81 mV on D_0.

Straps for the array
~~~~~~~~~~~~~~~~~~~~

Sixteen slices of 122.9 µm make a 1.97 mm array (118.8 µm and 1.90 mm before
the gate equaliser; the figures below are for 122.9 µm, scaled by hand). ``cells/flash.spice`` joins
them through the resistance of each strap section, with each section's
capacitance from the slice's own extraction:

=========== =============================== =================== ================================================
Strap       Drawn                           Per slice           Over the array
=========== =============================== =================== ================================================
vssa, vdda  TopMetal2, 24.6 and 19.7 µm     0.055 and 0.069 ohm 0.8 and 1.1 mV at mid-array, fed from both ends
vinp, vinn  TopMetal1, 4 µm                 0.55 ohm            about 12 ps of input delay spread
s, sb, lb   Metal4, 3 µm                    3.6 ohm             29 ohm a half-array
l           Metal4, 3.5 µm                  3.1 ohm             25 ohm a half-array
vbn, vbp    Metal5, 2 µm                    5.4 ohm             kicks settle in 0.8 and 0.2 ns
=========== =============================== =================== ================================================

The thermometer outputs carry 21.6 fF each, 200 µm of Metal2 and a D input.

Planted layout fault
~~~~~~~~~~~~~~~~~~~~

``tests/faults/slice_gate_strap_swap.patch`` straps the second finger of each
input pair to the reference gate track. LVS catches it (64 NMOS against 60 with the gate equaliser, 58 against 54 before), and
the patch has followed every cut.

Encoder and flow
----------------

The encoder has two command benches run once with no corner. ``logic`` builds
two Icarus benches (``iverilog -g2012 -Wall``) against ``rtl/encoder.sv``.
``tb/logic/encoder_check.sv`` compares the code at every falling edge with a
cycle model that moves every one of a word to the bottom and takes the top of
that thermometer, so it shares no code with the ones count. Its words are every
thermometer code rising and falling, every single bubble (4,032) and double bubble
(124,992) of every code, resets mid-period and just after a rising edge, and
2,000 random words from a fixed seed. Each bubbled word is also held to within
one LSB a bubble of its ideal count. ``tb/logic/encoder_reset.sv`` starts with
everything unknown and the clock stopped, and counts x and z bits of the code at
17 points.

``flow`` runs the stock OpenROAD flow scripts on the ihp-sg13g2 platform from
``flow/config.mk`` with ``NUM_CORES=1``, and then times the routed block with
``flow/timing.tcl`` for the slow (1.08 V, 125 °C) and the fast (1.32 V, -40 °C)
library, with derates of 0.95 early and 1.05 late. The platform carries one set of
extraction rules, so both libraries use the same SPEF. The router violation count
must agree with the markers in ``5_route_drc.rpt``. Fill cells go in after
detailed routing, and no DRC of the filled layout is run.

=============== ==========================================================
Constraint      Value
=============== ==========================================================
clk             10 ns, uncertainty 0.2 ns setup and 0.05 ns hold
therm[62:0]     3.5 ns max and 0.3 ns min after the falling edge
code[5:0]       2.0 ns max and 0 ns min
rst_n           false path through the synchroniser, with an input delay
drive and load  sg13g2_buf_1 on every input, 10 fF on every output
=============== ==========================================================

The thermometer launches from the falling edge because the RS latches change
after the comparators decide. The 3.5 ns came from the slowest latch decision at
slow when the flow was set up (3.09 ns) and still covers the present 2.66 ns.
The RS latch's own delay was not measured. The block has 71 registers and 436
multi-input gates on a 190.7 µm square die at 41 % utilisation.

In the run of 6727603 the logic bench made 131,194 checks with no failure and no
unknown output bit, the router left no violation, and the setup and hold slacks
were 1.54 and 0.587 ns (slow library) and 1.41 and 0.218 ns (fast). The worst
setup path is a thermometer input into its register, with less slack at fast
because the capture clock arrives earlier there.

Failures met on the way:

* The flow took ``NUM_CORES`` from nproc and used every core. The runner now
  passes 1.
* ``check_setup`` reported rst_n without an input delay.
* The benches' failure lines printed ``$time`` in picoseconds with a ns label.
  They print ``$realtime`` now.

The planted fault ``tests/faults/encoder_count_skips_top.patch`` stops the count
one point short and gave 6,922 failures by hand. A pytest case also applies a code
register left out of the reset, which the reset test counts as 66 unknown bits.
``flow_warnings`` in ``signoff/pending`` lists what the runner does not yet catch.

Model
-----

SNDR model
~~~~~~~~~~

``lahflash6/model.py`` and its bench ``tb/model.py`` carry the SNDR rows. For
each corner and sample the bench runs three ngspice decks on signoff's header
and netlist:

* A DC sweep of the ladder, bias loop and 32 preamps from -0.27 to 0.27 V in
  0.5 mV steps, at the corner's supply and with vdda or vssa 10 mV higher. Each of
  the 63 points gets its threshold, its gain and clamp, its latch common mode and
  its supply sensitivity. The sweep reads ``cells/preamp.spice``, since the flat
  extraction holds no preamp subcircuit.
* The 63 latches, driven by the real clock driver, bisected together over ±24 mV
  in eight trials, each at its own common mode. This also gives the model's
  sampling instant.
* An AC and noise run of a whole extracted slice with its latches in track and a
  bridge latch on each outer output, which gives the time constant and the
  comparator noise (``.noise`` from 10 kHz to 100 GHz at the latch gates, referred
  through the gain, because ngspice's devices make no noise in transient).

The model converts a 9.956 MHz sine (2039 cycles in 16384 samples) at -1 dBFS,
each point a hard clamp and one pole, with the specification's 30 mVpp square
wave on the supplies. Failures met on the way:

* The log check took the "singular matrix" warnings of gmin stepping for an
  error. It now fails on errors, aborted runs, "timestep too small", failed
  measures, no convergence and a missing end mark, and the sweep fails when vbn or
  vbp leaves the rails.
* KLU breaks ``.noise``, so the noise deck selects the sparse solver. It checks an
  rppd resistor against 4kTR and fails beyond 20 %. It read 1.002 on the
  schematic runs.

The mismatch sets the figure. The comparator noise costs under 0.05 dB and the
supply noise under 0.01 dB (schematic, 2026-12-23). The SNDR rows (worst of three
samples) read:

================================= ======== ======== ========
Run                               Typical  Slow     Fast
================================= ======== ======== ========
schematic slice, 2026-12-23       34.61 dB 35.22 dB 34.76 dB
first drawn slice, 607d7d3        34.25 dB 34.57 dB 34.52 dB
mirrored slice, 6727603           34.30 dB 34.71 dB 34.52 dB
================================= ======== ======== ========

Every sample meets 33 dB. On the drawn slice the 35 dB stretch goal is missed
at every corner, and it is listed as ``sndr_stretch`` in ``signoff/pending``.
What it would take was worked out in the model alone, with no circuit change:
the worst sample of each corner in the sign-off run of 2860e53, converted again
with its trip-point mismatch (preamp thresholds and latch offsets) scaled by k
(no supply noise):

======== ========= ========= ========= =========
Corner   k = 1     k = 0.8   k = 0.7   35 dB at
======== ========= ========= ========= =========
typical  34.46 dB  34.86 dB  35.05 dB  k ≈ 0.72
slow     34.63 dB  35.01 dB  35.19 dB  k ≈ 0.80
fast     34.59 dB  35.09 dB  35.29 dB  k ≈ 0.84
======== ========= ========= ========= =========

(typical at k = 0.85, 0.75 and 0.65: 34.76, 34.96 and 35.13 dB.) The stretch row needs the trip-point
σ about 0.72 times its present value at typical (near 1.0 mV from 1.35), which
is about 1.9 times the gate area of the input
pairs and the latch inputs. That nearly doubles the input capacitance, whose
pole (1.50 ns) and the preamp's (2.96 ns) already hold the step row at its
limit, so it was not drawn.

The model takes one time constant for all points, one sampling instant and DC
supply sensitivities.

Model against the drawn slice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Since 3aac56d the model takes two more things from block runs of the corner it
models, and nothing from the step bench. The drawn slice's mismatch-free trip
points of D_0, I_0, D_1 and the bridge latch come from the offset deck run
without mismatch (two extracted slices), less the model's own static trip points
of the same four points, and are added to every slice. The input network's pole
comes from an AC run of the whole array behind 200 ohm a side, read at three
slices of the input strap. The block runs stand in ``lahflash6/blocks.py`` and
the equations in ``lahflash6/model.py``. The drawn preamp has no reset (K1), so
the model's pole runs on between conversions, and a clipped preamp carries a
step into the following conversions through it. That pole is the small-signal
one: the slower pull-back of a clipped output near vdda (G2) is not in the
model.

Runs of 2026-12-24 at typical only, on the merged extraction of the drawn slice,
from the model's working tree before it was committed as 3aac56d, on the cells of
a89f4cc (before the wider phase drivers):

* Model bench, three mismatch samples: 34.44 to 34.56 dB, 2.6 to 3.0 minutes a
  sample (1.4 to 1.6 before, the extra being the offset deck's bisection). Input
  time constant 1.50 ns, the same to 0.2 ps at each strap node read. Drawn trip
  points added: D_0 +0.200, I_0 -0.052, D_1 -0.175, I_1 -0.052 mV (offset deck
  +0.1875, -0.0625, -0.1875, -0.0625 mV in bisection steps of 0.125 mV).
* Agreement bench, both segments: 100 % equal and 0 LSB apart, and the ideal
  quantiser also 100 % and 0 LSB. Preamp time constant 2.83 ns, sampling delay
  229 ps, largest trip point shift 0.19 mV. Block runs 184 s and the transistor
  segment 31 minutes each, with nine runs on the eight cores. Every level lies a
  quarter LSB (1.9 mV) from a threshold and no mismatch-free trip point moves by
  more than 0.2 mV, so this row still cannot tell the model from an ideal
  quantiser; it would see a trip point moved by more than a quarter LSB, as the
  first drawn slice's D_0 was.
* ``make model-step`` at typical: the model's codes equal the transistor codes
  at all 19 conversions after the warm-up, 0 0 1 62 63 63 63 63 63 63 62 1 0 0 0
  0 0 0 0. Both read the second conversion after the up step 1 LSB short and
  after the down step 1 LSB high, the step row's limit. In the model D_31's latch
  input at that conversion is -2.4 mV where it settles at +31.2 mV; with the
  input pole taken out, or with an instant preamp, it reads 63, so the error is
  the two poles together, and the decision lies about 0.04 LSB from the other
  code.
* ``make model-step`` at slow and fast on 3aac56d (the cells of f025db8), with
  the model's block runs without mismatch at the same corner:

  ================= ==== ==== ==== ====== ====== ====== =====
  Run               Up 1 Up 2 Up 3 Down 1 Down 2 Down 3 Equal
  ================= ==== ==== ==== ====== ====== ====== =====
  slow, transistors 1    60   63   62     3      0
  slow, model       3    63   63   60     0      0      79 %
  fast, transistors 0    63   63   63     0      0
  fast, model       1    63   63   62     0      0      89 %
  ================= ==== ==== ==== ====== ====== ====== =====

  The first conversion samples 0.25 ns after the step begins, while the input
  moves about 60 LSB in its 0.5 ns edge, so 1 to 2 LSB there is about 10 to 20 ps
  of sampling instant. The second conversion at slow is the finding: the
  transistors read 3 LSB short in both directions, the step row's miss (G2), and
  the model has recovered, because its one small-signal pole does not follow a
  clipped output that its tail pulls back against the bleed and the cross-coupled
  load. That recovery has to come from a block run (H5), and it is not built;
  ``model_follows_slice`` in ``signoff/pending`` records it. The model bench's
  own figures at slow in that run: 36.01 dB with no mismatch, time constant
  2.38 ns, input time constant 1.49 ns, sampling delay 343 ps, drawn trip
  points +0.08, +0.03, -0.05 and +0.04 mV.

* First attempt at that recovery, not kept (model work tree on 7735b4c,
  2026-12-24, model parameters from block runs without mismatch against the
  same transistor step runs; the typical step run was made again in that tree,
  1 LSB). A block run of its own held the ladder, bias and the top and bottom
  slices (merged extraction, latches held in track, the bridge latch and stub
  where the array has one) and stepped the input through 200 ohm a side with a
  0.5 ns edge from -32 LSB to half an LSB past D_31's threshold, then to half an
  LSB below D_0's. In the model the part of the clipped drive beyond half the
  clamp relaxed with a recovery time constant fitted to that run by least
  squares, the small-signal one held:

  ================= ==== ==== ==== ====== ====== ====== ===== ===== =====
  Run               Up 1 Up 2 Up 3 Down 1 Down 2 Down 3 tau   tau_r Equal
  ================= ==== ==== ==== ====== ====== ====== ===== ===== =====
  slow, transistors 1    60   63   62     3      0
  slow, model       2    63   63   61     0      0      2.37  2.80  79 %
  fast, transistors 0    63   63   63     0      0
  fast, model       2    63   63   62     0      0      2.82  1.23  89 %
  typ, transistors  1    62   63   62     1      0
  typ, model        1    63   63   62     0      0      2.83  2.12  89 %
  ================= ==== ==== ==== ====== ====== ====== ===== ===== =====

  (tau and tau_r in ns; the fit missed the run by 8 to 10 mV rms of a 560 to
  690 mV step.) The preamp alone recovers close to its small-signal pole: at the
  second sampling instant at slow D_31's latch input was 21.0 mV in the run
  against 23.3 mV for the one pole, and at typical and fast faster still. So
  the model still read 63 and 0 at slow, and at typical it lost the 62 and 1
  that the one pole had matched (100 % before, 89 % with the recovery). It was
  not merged. A diagnostic of the same deck with the clock running at 80 MHz
  (slow, no mismatch, a scratch run, not a project bench) put D_31's preamp
  output at +13 mV at the second sampling edge and its floating latch gates at
  -28 mV, and D_31 decided low: the latch gates carry the previous conversion
  into the next one. That lag, and the other 28 preamps on the ladder, bias and
  input straps, were not measured apart. The model has no latch-gate memory, and
  ``model_follows_slice`` stays pending with it.

* ``make model-step`` with the gate equaliser (2026-12-25; transistor step runs
  on the drawn slice with the equaliser, made before the strap sections moved to
  the wider slice, so their straps are 3 % short; model block runs without
  mismatch on the cells of 3051405; the target's two steps were run by hand in
  a scratch copy):

  ================= ==== ==== ==== ====== ====== ====== =====
  Run               Up 1 Up 2 Up 3 Down 1 Down 2 Down 3 Equal
  ================= ==== ==== ==== ====== ====== ====== =====
  typ, transistors  0    62   63   62     1      0
  typ, model        1    62   63   62     1      0      95 %
  slow, transistors 1    62   63   62     1      0
  slow, model       2    62   63   61     1      0      89 %
  fast, transistors 0    63   63   63     0      0
  fast, model       1    62   63   62     1      0      79 %
  ================= ==== ==== ==== ====== ====== ====== =====

  The second conversion now agrees at typical and slow. The remaining
  differences are the first conversion, which samples mid-edge, and fast, where
  the model reads one code short after both steps; that was not traced further.

A preamp tail at half length was the first planted fault tried and gave 34.9 and
35.5 dB (model, 2 samples), so the row does not see it: the two tails feed pairs
whose outputs are summed, and the loop's bleeds take the extra current. The kept
fault, ``tests/faults/ladder_segment_double.patch``, draws the mid-scale ladder
segment 2.6 µm long and gave 31.85 and 32.75 dB. The faults check has caught it in
every sign-off run since 2026-12-23.

Agreement bench
~~~~~~~~~~~~~~~

``tb/agreement.py`` runs once a segment at typical. It runs the model's block
simulations through ``model.simulate`` without mismatch, converts the segment's
67 levels on the transistor deck ``tb/agreement.sp`` (quiet pass, encoder
co-simulated, fixtures shared with the ramp), checks the record as the ramp
measurement does, and then lets the model convert the record's own source
voltage at the model's own sampling instant. The co-simulation image is copied
into the run folder, because ngspice lowercases the ``sim_args`` path.

* In the run of 607d7d3 the first drawn slice read 88.06 % equal codes against
  95 %. Of the 67 levels of each segment, 8 differed by 1 LSB, a quarter LSB above
  each slice's D_0, which sat about 2 mV high with no mismatch. Fixed by the
  mirrored slice: 100 % and no difference in both segments (fd6f68c, and the run
  of 6727603).
* Without mismatch the model's trip points sit within 0.012 mV of ideal, and every
  level lies a quarter LSB from a threshold. A model threshold would have to be
  off by about 1.9 mV, or its pole slower than about 16 ns, before a code
  differs. The row catches a gross error of the model, not a small one, and it
  cannot yet tell the model from an ideal quantiser.
* The logs show "redefinition of .subckt latch, ignored" and two singular-matrix
  warnings, as the ramp's do.

Datasheet plots
---------------

The plots and the datasheet were made again from the sign-off run of 2860e53
(``make plots``). The ramp shows no DNL at the bench's half-LSB resolution. In
the offset histogram the 30-sample mean of D_1 is -1.04 mV against -0.19 mV
without mismatch, about 3.4 standard errors of the mean; it was not looked into.

``lahflash6/plots.py`` first looked for the ramp folders under the names that
``make ramp`` gives, while ``signoff run`` names them
``typ_1p20V_27C_segment_1``, so ``make plots`` stopped with a missing folder. The
script now takes either name and fails on none or both. ``doc/datasheet.rst`` and
its plots still show run 607d7d3, before the mirrored slice, and are listed as
``datasheet`` in ``signoff/pending``.
