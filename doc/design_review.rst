Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the
specification and working concrete cases by hand. Nothing in the first review was
simulated. Each finding below changed the plan, and each has the bench or run that
shows whether the design holds. A second reading of the plan added S1 and S2. The
first transistor cut was then read as netlists and rerun one bench a corner, which
added F1 to F5 and V1 to V5, and bringing up the new latch added L1 and L2.
Drawing the slice added D1 and D2, and standing it in the converter benches
added D3 to D5. The planted fault on the SNDR row added M1, and the crossing
runs added C1. A review of the drawn slice and of the plan revised after it
added G1 to G8 and H1 to H5, the preamp reset added K1, and steps into the
outermost codes added K2, and the start-up figure's condition added K3.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Gain and bandwidth were budgeted apart. With A = gm/g and tau = C/g, one
       input device at 20 uA into about 300 fF gives tau of 3 to 5 ns at A = 8,
       so a full-scale step before a sampling instant is not settled by the
       second conversion.
     - serious
     - Tails of 2 x 80 uA a preamp. PMOS bleeds carry most of the load current,
       so the diode and cross-coupled loads run at low current and small area.
       Target A of about 8 (at least 6) with tau at most 2.5 ns.
     - step bench (both directions, every corner), preamp bench printing gain
       and tau_ns as own rows
   * - R2
     - The offset budget summed to 1.68 mV against 2 mV, and a sigma from 30
       samples has a 13 % standard error, so a design built to the budget fails
       a binding row one time in six.
     - serious
     - Design target of 1.5 mV at every point. Input devices of about 40 um2,
       low-gm loads, latch sigma at most 3.5 mV at its input.
     - offset bench, 30 samples at three corners, with the bridge latch I_1
       printed beside the slice's three points
   * - R3
     - At the slow corner a pair whose gate is at 0.925 V has about 4 UT of
       drain-source voltage, and at fast and hot with 1.08 V it leaves
       saturation and the gain falls to about 2.
     - serious
     - Input devices in moderate inversion and a load that lifts the output
       common mode to about vdda - 0.45 V.
     - operating point of both pairs of preamps 0 and 31 printed by the ramp
       bench at every corner; the crossing runs in doc/design_notes.rst, which
       miss the preamp gain row at the 1.08 V, 85 C crossings (listed in
       signoff/pending)
   * - R4
     - 10 ohm at each reference pin shrinks every reference by about 1.2 %, so
       an ideal-ladder model reads 22 of 132 ramp levels one code off.
     - serious
     - Ideal thresholds come from the reference pin voltages of the same run,
       since the converter is ratiometric to its pins.
     - ideal codes in lahflash6/conversion.py and its test with a known ladder
       drop (tests/test_ramp.py); the agreement bench once the model exists
   * - R5
     - The full converter ramp takes 22 to 40 minutes, and the supply bench as
       two whole ramps took longer than the CI job limit.
     - serious
     - The supply row runs as two halves of the ramp. Offsets come from
       bisection on held levels. The ramp's run time is measured and each
       bench's time limit set to twice its own.
     - measured run times in doc/design_notes.rst; the ramp bench runs as two
       segments (see F4)
   * - R6
     - rppd contacts add 35 ohm um at each end, so a half segment drawn at half
       length is 42.5 ohm instead of 25 and moves preamp 0's reference by 0.66
       LSB.
     - minor
     - Each half segment is two full units in parallel, and units are 16 um wide
       so the contacts stay under a fifth of a unit.
     - ladder bench printing the largest tap error in LSB
   * - R7
     - 80 MHz is four times 20 MHz, so the supply edges fall on the same clock
       phases in every conversion.
     - minor
     - The square wave is detuned (see S2 for the frequency).
     - ramp bench, pass 2
   * - R8
     - The array and decoupling put 6 to 25 pF on the bias loop output, which
       sets the second pole of a Miller op-amp.
     - minor
     - Quarter-size replica, second stage of at least 100 uA, and loop benches
       loaded by the whole array.
     - loop and startup benches
   * - R9
     - With full-current loads the output common mode is 0.50 V at slow, where
       an NMOS-input latch or op-amp barely turns on.
     - minor
     - The low-current loads of R1 hold the common mode near vdda - 0.45 V. The
       latch and op-amp must work from 0.6 to 0.9 V.
     - ramp and loop benches at every corner, latch bench at 0.6 and 0.9 V
   * - S1
     - Noise in phase on vdda and vssa never changes the supply voltage. A step
       on vdda alone appears across the bleeds' source-gate voltage while the
       loop is still settling, and moves the load current.
     - serious
     - The ramp bench adds a pass with the square wave on vdda alone and one on
       vssa alone (passes 3 and 4), in both segments. That is twice as long as
       the CI run, so it runs as a make target.
     - make supply-rails, recorded in doc/design_notes.rst: typical with the
       first latch, fast before the wider phase drivers, slow with the present
       cells; 1 LSB at most everywhere
   * - S2
     - At 20.2 MHz the noise edges walk only 8.3 ns through the 12.5 ns clock
       period in each half ramp, so a 4.2 ns window before sampling is never
       tried.
     - serious
     - 20.4 MHz, so the edges walk about 16 ns in each pass and cover the whole
       clock period.
     - ramp bench, pass 2
   * - F1
     - Alone, the first latch had sigma of 17 to 74 mV at its input, set by its
       minimum-size second stage, so the offset rows read 2.8 to 9.6 mV.
     - serious
     - A new latch to sigma of at most 3.5 mV at its input at every corner and
       common mode, with no more devices than the first cut.
     - latch_offset bench with a row at each corner's own common mode, both
       ends of the range run once; the three offset rows at every corner
   * - F2
     - The preamp output common mode spans 0.60 to 1.03 V, and interpolated
       latches sit near 1.06 V at fast, above the 0.9 V the plan asked for.
     - serious
     - Every block on the preamp outputs works from 0.6 to 1.07 V.
     - latch_offset bench at 0.6 and 1.07 V at every corner, crossing runs
   * - F3
     - Ramp levels a quarter of the nominal LSB from nominal thresholds sit on
       pin thresholds near full scale, so a converter without error reads 1 LSB.
     - serious
     - Levels come from the pin voltages of the same run.
     - ramp bench at every corner, measurement test with a known pin drop
   * - F4
     - Four converter runs a corner took CI to 110 of its 120 minutes.
     - serious
     - One converter bench carries the function, supply and power rows.
     - measured CI time and each bench's run time in doc/design_notes.rst
   * - F5
     - An offset trial stopped with "timestep too small" and voided the sample.
     - minor
     - Its operating point was a false solution with vbn far above the supply.
       Every operating point now starts from gmin stepping and is checked
       against the rails, and a 1 Tohm shunt on every node keeps gmin stepping
       clear of singular matrices, so no trial falls back to source stepping.
     - offset bench at every corner
   * - V1
     - A DC analysis after the transient in a deck with d_cosim voids the run.
     - serious
     - The agreement bench runs its block simulations as separate decks.
     - agreement bench (tb/agreement.py), both segments at typical
   * - V2
     - The jump back to the start of the staircase read as supply noise.
     - serious
     - Each pass starts with two held conversions that no figure counts.
     - ramp bench, measurement test with a wrong held conversion
   * - V3
     - An agreement on the converter's own trip points cannot fail.
     - serious
     - The agreement uses the SNDR model's own parameters.
     - agreement bench at typical, both segments, and the ladder fault on the
       SNDR row. With mismatch off every level sits a quarter LSB from a
       threshold, so the agreement only sees a model error of about 1.9 mV or
       more.
   * - V4
     - The run-time budget was short, and a 33-device latch adds 14 % to every
       converter run.
     - minor
     - Budget rebuilt from measured times, latch held to 28 devices.
     - the new latch has 25 devices; time points and CPU time of a converter
       cut in doc/design_notes.rst
   * - V5
     - Interpolated latches sit above the common-mode range.
     - minor
     - Folded into F2.
     - as F2
   * - L1
     - Once the isolation switches open, the latch's input gates can draw no
       more inversion charge than they held in track, so a pair that is off in
       track starves at 0.6 V common mode, and charge on the gates loads the
       preamp.
     - serious
     - A weak trickle tail keeps the pair in weak inversion in track. The
       preamp bench carries two real latches per output, and the preamp's
       cross-coupled loads were trimmed to hold its time constant.
     - latch_offset and latch benches, preamp bench with real latch loads;
       latch decision time is pending
   * - L2
     - With 0.5 um PMOS track switches the latch gates lag the preamp output at
       0.6 V common mode and 1.08 V, where neither switch device has much drive.
       After a full-scale step the first direct point decided wrongly with
       15 mV at the preamp output, a trip point moved by about 1 LSB, and the
       step bench read 2 LSB at slow.
     - serious
     - PMOS switches of 1 um, which carry the track phase at that common mode.
       The trip point after the step then moves by about a quarter LSB.
     - step bench at every corner, step-recovery sweep recorded in
       doc/design_notes.rst; preamp and latch_offset benches rerun for the load
       and the offset
   * - D1
     - The slice was sized with 6 fF of wiring on each preamp output. Drawn,
       each output carries 34 to 37 fF (third cut, 40 to 49 fF in the second),
       and the preamp's time constant on the extracted slice is 3.05 ns against
       2.5 ns.
     - serious
     - Not fixed. The drawn slice stands in every converter bench, where the
       rows it bears on are met except step settling at slow (D4). A fourth
       attempt, every preamp width 1.5 times, gave 2.75 ns, since the wider
       preamp rows lengthened the output tracks to 41 to 52 fF.
       The preamp needs about a third more gain-bandwidth. An estimate from the
       second cut's figures puts tail current alone at 1.7 times the present,
       about 13 mW for the converter against 12 mW, so the wiring must come down
       to about 15 fF an output as well (loads stacked over their pair fingers).
       The same estimate on the third cut asks for about 1.5 times at typical.
     - slice row of signoff/slice.toml (extracted), listed in signoff/pending
   * - D2
     - The l phase ran beside one latch gate only. Those gates float from the
       sampling edge on, so the l edge moved one input of each latch and shifted
       the extracted trip points by up to 6.7 mV.
     - serious
     - Each latch is drawn as a mirror pair about its tail, with every phase
       strap equally far from gp and gn. The extracted means then sit within
       about 1.1 mV of the schematic's in three samples.
     - offset bench on the extracted slice, 30 samples at every corner in CI
   * - D3
     - The extraction lists each PCell finger as a device, 232 against the
       schematic's 99, and a converter bench's time goes into device
       evaluation. At the offset bench's ratio the two-pass ramp would have run
       80 to 90 minutes a segment.
     - serious
     - layout/merge_fingers.py merges parallel fingers into one device of total
       width with ng fingers and summed junctions, and keeps every capacitor. The
       slice's extracted key points at its output.
     - tests/test_merge_fingers.py; the ramp and offset run times in CI,
       recorded in doc/design_notes.rst
   * - D4
     - On the drawn slice the step row reads 3 LSB at slow, where the schematic
       read 1 LSB. The conversion after the up step misses the top three points.
     - serious
     - Fixed by the gate equaliser (G2). PMOS track switches of 1.5 and 2 µm
       gave 2 LSB each. A reset across each preamp's outputs in the hold phase
       met 1 LSB in a trial outside the slice; drawn into the slice it kicked
       the input (K1) and was taken out. The lag was in the floating latch
       gates, which the regeneration kicks apart.
     - step bench on the extracted slice at every corner in CI
   * - D5
     - With the drawn slice the transistor ramp reads one code low a quarter
       LSB above every slice's first direct point, and the model does not, so
       the model and transistor codes agree at 88 % against 95 %.
     - serious
     - The shift came from drawn asymmetry at D_0's floating gates (G1). With
       the mirrored slice the agreement reads 100 % in both segments at typical
       (``signoff sim ... agreement``), and the transistor ramp's largest error
       is 0 LSB.
     - agreement bench in CI
   * - M1
     - A preamp tail device at half its length does not move the SNDR row. The
       two tails feed pairs whose outputs are summed, so the stronger tail moves
       the threshold only through the small difference between the input and
       reference common modes, and the loop's bleeds take the extra current. A
       planted fault of that kind would never be caught.
     - minor
     - The planted fault on the SNDR row is a ladder segment drawn twice its
       length, which every preamp's reference spans.
     - model bench on a patched copy, two samples at typical (34.9 and 35.5 dB,
       recorded in doc/design_notes.rst); the ladder fault caught on the sndr row
       at every corner
   * - C1
     - The phase drivers were sized until the slow corner (ss, 1.08 V, -40 C)
       met 100 ps. Hot devices at the same supply are slower, and at ss,
       1.08 V and 85 C the l and lb edges took 105 ps.
     - minor
     - The l and lb final stages are 25 % wider and s and sb 15 %, with their
       predrivers. The slowest edge at that crossing is 96.1 ps.
     - clockgen bench at the three corners in CI; make crossings at the five
       crossings, recorded in doc/design_notes.rst

   * - G1
     - With no mismatch the drawn slice put D_0 of every slice 2.06 mV high, more
       than a quarter LSB, so every fourth code of the ramp showed 0.5 LSB of
       DNL. Its floating latch gates were unequal by 1.08 fF beside the guard
       ring, and their couplings to the tail node differed. The offset rows
       judge sigma only and did not see it.
     - serious
     - Each latch drawn as a mirror image about its own axis, an NMOS edge dummy
       at each end of the latch row, tails, loads and bleeds in ABBA order. Own
       rows hold the mismatch-free trip point of D_0, I_0, D_1 and the bridge
       latch within 0.5 mV at every corner. They read +0.31 mV at worst (D_0 at
       fast).
     - offset bench without mismatch at every corner (rows trip_*), ``make
       balance`` (latch pairs within 0.19 fF), recorded in doc/design_notes.rst
   * - G2
     - At slow the clipped preamp output near vdda slews back at about 10 µA,
       so the second conversion after a full-scale step misses by 3 LSB.
     - serious
     - The hold-phase reset of the plan brought the step to 2 LSB but kicks
       the input (K1), and was taken out; clamps across the outputs reached 2
       LSB at up to 28 % of τ. A clocked diagnostic then found the lag in the
       floating latch gates, not the preamp. Each latch now has a gate
       equaliser: two 0.5 µm NMOS from gp to gn, gated by op and by on, so the
       gates are shorted from the decision to the start of track and no preamp
       output moves. The step reads 1, 1 and 0 LSB at typical, slow and fast on
       the extracted slice (single-corner runs, 2026-12-25). Its drawn gp-gn
       coupling raised the slice's τ from 3.05 to 3.42 ns, which stays pending.
       The preamp's overload recovery is taken up in K2.
     - step bench on the extracted slice at every corner in CI
   * - G3
     - Every strap through the slice was 200 nm of Metal3, about 770 ohm over
       the array, and the top and the clock bench modelled the lines between
       slices without resistance.
     - serious
     - Rails on TopMetal2, inputs on TopMetal1, phases on Metal4 and bias lines
       on Metal5, each sized in layout/slice.py with its hand figure.
       cells/flash.spice joins the slices through one section of strap
       resistance a slice, and the clock bench drives the same line with the
       extracted phase wiring. The phase drivers were widened for it.
     - clock rows at every corner on the drawn line; every converter bench
       through the strap sections; DRC of the slice
   * - G4
     - With no mismatch and every ramp level a quarter LSB from a threshold, an
       ideal quantiser scored as the model did, so the agreement row could not
       tell them apart. The model also lacked the drawn slice's mismatch-free
       trip points, and its one pole recovered from a full-scale step within a
       period.
     - serious
     - The model adds the drawn slice's mismatch-free trip points and the input
       network's pole, both from block runs, and the agreement bench prints the
       ideal quantiser's figure beside the model's (both 100 % at typical).
       ``make model-step`` compares model and transistor codes after the steps:
       equal at typical, and at slow the model recovers a conversion before the
       transistors do, since the clipped preamp's large-signal recovery is not
       in it. That part stays open.
     - agreement bench in CI; ``make model-step`` at the three corners,
       recorded in doc/design_notes.rst; listed as ``model_follows_slice`` in
       signoff/pending
   * - G5
     - Flipping the sign of the sampling delay, referring the comparator noise
       through the DC gain in place of the held gain, and taking the SFDR
       against the mean spur all passed the model, agreement and plot tests.
     - serious
     - Known-answer tests in tests/test_model_figures.py: a sine sampled early
       and late gives phases of opposite sign, a noise log whose held and DC
       gains differ gives the held gain's figure, and two spurs of unequal size
       in both orders give the larger one. Each was run against its edit in a
       scratch copy and failed there.
     - pytest
   * - G6
     - An SDC without the thermometer input delays left 63 endpoints
       unconstrained; OpenSTA warned, exited 0, and the flow read its slack as
       a pass. Antenna violations were not counted.
     - minor
     - lahflash6/flow.py fails on any STA warning or unconstrained endpoint,
       and on a missing antenna count; the route figure adds the router's
       violations and the antenna nets. The logic bench's failure lines name
       the thermometer word behind the code.
     - pytest on the log cases in tests/cases/ (flow_timing_unconstrained,
       flow_timing_warning, flow_route_full); the flow bench in CI
   * - G7
     - The bias replica was sized for 8.4 µm cross-coupled loads, and comments
       in the latch and preamp no longer held on the drawn slice.
     - minor
     - Replica and reference load resized to the 8 µm loads; comments rewritten.
     - loop and startup benches at every corner in CI
   * - G8
     - The preamp bench loaded each output with 6 fF and read 2.45 ns, while the
       extracted slice read 3.05 ns.
     - minor
     - The preamp bench carries the drawn slice's 36 fF a side and reads 2.96 ns
       at typical, in line with the slice's row. Both rows are listed.
     - preamp bench and the slice configuration, listed in signoff/pending
   * - H1
     - The fifteen bridge latches are not drawn, and a 1 fF imbalance in one
       would move its point by about 1 mV unseen.
     - serious
     - Kept open: the bridge latches stay schematic with equal input stubs in
       cells/flash.spice. The offset bench takes two extracted slices, so the
       bridge latch I_1 sits between drawn preamps (-0.06 mV at typical).
     - offset bench rows trip_bridge and its sigma samples
   * - H2
     - With a reset, an interpolated point depends on the two preamps' time
       constants, about 1.2 mV per unit of their relative difference, and the
       offset bench compared a drawn preamp with a schematic one.
     - serious
     - The offset bench takes two extracted slices. With the reset taken out
       (K1) the dependence goes, and both preamps of every interpolated latch
       are drawn alike.
     - offset bench at every corner
   * - H3
     - A reset closing while a latch still regenerates steps the neighbours'
       outputs beside floating gates, and an NMOS switch alone cannot close at
       fast.
     - serious
     - A transmission gate timed about 3 ns after l was built and met every
       clock row, and was then taken out for K1.
     - clock bench runs recorded in doc/design_notes.rst
   * - H4
     - One slice extracted alone never sees its neighbour, so the outer latches
       sit beside the guard ring where the inner one sits beside a latch.
     - serious
     - Edge dummies inside the slice; every latch pair within 0.3 fF.
     - ``make balance`` on the extraction, recorded in doc/design_notes.rst
   * - H5
     - A recovery term fitted to the step bench's codes would pass
       ``make model-step`` by construction, and, if the remaining step error were
       the input's own pole, it would bias the SNDR.
     - serious
     - No model parameter comes from the step bench: the input pole comes from
       an AC run of the array behind 200 ohm (1.50 ns at typical), and the
       recovery of a clipped output, not yet modelled, must come from a block
       run as well.
     - tests/test_model_step.py (input-pole known answer); ``make model-step``
       stays an independent check
   * - K1
     - The hold-phase reset lifts the low output of every clipped preamp, whose
       input device is near triode at slow. Near either end of the range 31
       preamps kick the input line the same way, about 7 LSB, and 0.4 to 0.6 LSB
       is left at the next sampling edge. The settled top level read 62 for 63.
     - serious
     - The reset is taken out. A static clamp across the outputs was tried in
       its place (see G2).
     - scratch runs of the step deck at slow with the reset as drawn, held open
       and as an early pulse, recorded in doc/design_notes.rst
   * - K2
     - A step ending 0.1 LSB past the outermost threshold read 2 LSB at slow
       (step bench, 2026-12-25): the clipped preamp left the second conversion
       1.3 LSB short.
     - serious
     - A PMOS clamp across each preamp's outputs, biased from a load copy.
     - step bench, four steps, every corner
   * - K3
     - The start-up figure counts from the end of a 1 us ramp of supplies,
       references and bias current; a converter powered up faster takes longer.
     - minor
     - The datasheet and README state the ramp beside the figure.
     - startup bench
