lahflash6 datasheet
===================

lahflash6 is a 6-bit, 80 MS/s flash ADC for the return-pulse digitiser of an
optical time-of-flight sensor on IHP SG13G2. It is built from sg13_lv devices and
the kit's rppd resistors. A ladder of 31 rppd segments feeds 32 dual-pair
preamps, each of which sets one odd comparison point. Each even point is a latch
on the crossed outputs of two adjacent preamps, so no resistor network sits
between the preamps and the 63 latches. A PMOS clamp between each preamp's
outputs, biased from a copy of the loads, keeps a clipped preamp from running
its high output to vdda, so that the second conversion after a full-scale step
is within 1 LSB of the final code. Each latch holds the preamp outputs on
floating gates and shorts its two gates together from its decision to the next
track phase, so the previous decision's kick does not stay on them. The thermometer code is held in RS
latches and counted into a binary code by the encoder, so a single bubble moves
the code by one LSB at most.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
   * - vdda, vssa
     - supply
     - 1.2 V analog supply and its return
   * - vddd, vssd
     - supply
     - 1.2 V logic supply and its return
   * - vinp, vinn
     - input
     - 0.675 to 0.925 V each, 0.5 Vpp differential around 0.8 V
   * - vrefh, vrefl
     - input
     - 0.925 V and 0.675 V, ladder ends
   * - ibias
     - input
     - 20 µA into the pin, to an NMOS diode on vssa
   * - clk
     - input
     - vdda CMOS, high for track, samples on the falling edge
   * - rst_n
     - input
     - vddd CMOS, asynchronous assert and synchronous release
   * - code[5:0]
     - output
     - vddd CMOS, binary, valid two clocks after its sampling edge

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
   * - Supply vdda and vddd
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - Sample rate
     -
     - 80 MS/s
     -
   * - Input source impedance, each side
     -
     - 200 ohm
     -
   * - Reference pin source impedance
     -
     - 10 ohm
     -
   * - LSB, (V(vrefh) - V(vrefl))/32 at the pins
     -
     - 7.8 mV
     -

The converter is ratiometric to its reference pins, so its thresholds follow the
pin voltages, which sit about 2.4 % inside the 0.925 V and 0.675 V sources
because of the ladder current through 10 ohm. Threshold k (k = 1 to 63) is
(k - 32) LSB of differential input, and the code is the number of thresholds
below the input.

The three sign-off corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V,
-40 C) and fast (ff, 1.32 V, 85 C).

Results
-------

Each figure is marked by where it comes from. Schematic figures are
transistor-level ngspice runs of the hand-written cells. Figures marked drawn
slice come from the converter benches with the drawn slice's capacitance
extraction (parallel fingers merged) in place of each slice, and the ladder,
bias, clock driver and bridge latches from their schematics, with equal input stubs on
each bridge latch. Model figures are from the behavioural model
in ``lahflash6/model.py``, whose parameters come from block simulations at the
same corner and mismatch sample (the preamp bandwidth and noise on the drawn
slice). Every figure is from one run of ``.ci/run`` on 2026-12-26, on a clean
clone of commit 37e62e5 with an empty HOME (``signoff run`` on
``signoff/lahflash6.toml`` and ``signoff/slice.toml``). It ended with exit 0,
and both configurations ended ``SIGNOFF OPEN``: every row was met or stands in
``signoff/pending``. The LSB at the pins was 7.625 mV at typical.

.. csv-table::
   :header: "Row", "Limit", "Typical", "Slow", "Fast", "From", "Bench"
   :widths: 34, 9, 9, 9, 9, 10, 20

   "Ramp, largest error", "≤ 1 LSB", "0", "0", "0", "drawn slice", "ramp, both segments"
   "Ramp, missing codes", "0", "0", "0", "0", "drawn slice", "ramp, both segments"
   "Ramp, code reversals", "0", "0", "0", "0", "drawn slice", "ramp, both segments"
   "Ramp at 100 MS/s, missing codes (stretch)", "0", "0", "", "", "drawn slice", "ramp, one pass"
   "Supply noise in phase, largest code move", "≤ 1 LSB", "0", "0", "0", "drawn slice", "ramp, pass 2"
   "Step, error of the second conversion, four steps", "≤ 1 LSB", "1", "1", "1", "drawn slice", "step"
   "Analog power at 80 MS/s", "≤ 12 mW", "10.10", "", "", "drawn slice", "ramp, quiet pass"
   "Offset σ, first direct point", "≤ 2 mV", "1.60", "1.54", "1.76", "drawn slice", "offset, 30 samples"
   "Offset σ, interpolated point", "≤ 2 mV", "1.17", "1.14", "1.25", "drawn slice", "offset, 30 samples"
   "Offset σ, second direct point", "≤ 2 mV", "1.53", "1.53", "1.57", "drawn slice", "offset, 30 samples"
   "Trip point without mismatch, worst of D_0, I_0, D_1, bridge", "±0.5 mV", "0.19", "0.06", "0.31", "drawn slice", "offset, no mismatch"
   "SNDR near 10 MHz at -1 dBFS, worst of 3 samples", "≥ 33 dB", "33.74", "33.74", "34.37", "model", "model, 3 samples"
   "Model codes equal to the transistor ramp's", "≥ 95 %", "100", "", "", "model and drawn slice", "agreement, both segments"
   "Largest model and transistor code difference", "≤ 1 LSB", "0", "", "", "model and drawn slice", "agreement, both segments"
   "Bias loop phase margin", "≥ 60°", "69.8", "78.1", "66.7", "schematic", "loop"
   "Bias loop start-up to 5 mV, from the end of a 1 µs supply ramp", "≤ 2000 ns", "642", "529", "773", "schematic", "startup"
   "Preamp gain at mid-scale", "≥ 6", "8.04", "7.95", "6.54", "schematic", "preamp"
   "Preamp gain at the top of the range", "≥ 6", "7.82", "6.87", "6.62", "schematic", "preamp"
   "Preamp time constant, drawn wiring (pending)", "≤ 2.5 ns", "3.39", "2.86", "3.38", "schematic", "preamp"
   "Latch offset σ at its input, own common mode", "≤ 3.5 mV", "2.89", "2.81", "3.12", "schematic", "latch_offset, 30 samples"
   "Latch decision for 1 mV (pending)", "≤ 1 ns", "2.23", "2.51", "2.14", "schematic", "latch"
   "Slowest clock phase edge on the drawn line", "≤ 100 ps", "73.8", "93.1", "63.7", "schematic", "clockgen"
   "Clock phase skew across the array", "≤ 20 ps", "15.2", "15.2", "15.1", "schematic", "clockgen"
   "Largest ladder tap error", "≤ 0.1 LSB", "2.6e-6", "2.6e-6", "2.5e-6", "schematic", "ladder"
   "Logic bench, failed checks", "0", "0", "", "", "RTL", "logic, 131,194 checks"
   "Unknown output bits after reset", "0", "0", "", "", "RTL", "logic, reset test"
   "Encoder router violations", "0", "0", "", "", "routed layout", "flow"
   "Encoder setup slack, 5 % derate", "≥ 0 ns", "", "1.54", "1.41", "routed layout", "flow, 100 MHz clock"
   "Encoder hold slack, 5 % derate", "≥ 0 ns", "", "0.587", "0.218", "routed layout", "flow"
   "Preamp time constant in the drawn slice (pending)", "≤ 2.5 ns", "3.51", "2.90", "3.47", "extracted", "slice"

The start-up row's 1 µs ramp carries the references, input and bias current
with the supplies; a faster ramp takes longer to settle.
Rows marked pending are not met and stand in ``signoff/pending``. The logic and
flow rows run once, since no process corner bears on them. The flow times the
kit's slow and fast libraries itself, and its slack stands in the slow and fast
columns.

Open items
----------

Each stands in ``signoff/pending`` with its best figure, and
``doc/design_notes.rst`` holds the attempts.

* The latch decides a 1 mV input in 2.1 to 2.5 ns against the 1 ns of the
  latch row. Its trickle-fed first stage, which meets the offset rows, is the
  slower one; four attempts are recorded. The ramp and offset rows are met with
  this latch, and no decision error was seen.
* The step row is met at every corner on all four steps, including those that
  end 0.1 LSB past the outermost thresholds. The second conversion still reads
  one code short where the final level lies less than the remaining lag past a
  threshold (about 0.3 LSB at the latch gates at slow). At slow a level
  0.2 mV above D_31's point reads 63, 63, 62 in turn with no input move
  (step bench, 2026-12-25), which is not yet understood.
* The preamp time constant reads 3.38 to 3.39 ns at typical and fast on the
  preamp bench with the drawn wiring and 2.89 to 3.50 ns on the extracted
  slice, against 2.5 ns: each output carries 34 to 39 fF of wiring against the
  6 fF it was sized for, the gate equaliser's drawn gp-gn coupling (5.2 fF a
  latch) added about 0.4 ns and the overload clamps about 0.08 ns.
* ``make model-step`` (2026-12-25, outside CI) reads the same second conversion
  as the transistors after both steps at typical and slow, and one code short
  of the final code after both steps at fast, where the transistors read the
  final code; 95, 89 and 79 % of 19 codes are equal. It was run before the
  overload clamps and the four-step bench, the model has no clamp, and its
  preamp pole does not start from a reset. The agreement row is met, but an
  ideal quantiser meets it too.
* The SNDR stretch goal of 35 dB is missed at every corner (model); the model
  puts it at a trip-point σ near 1.0 mV, about twice the input devices' area.
* ``.ci/run`` took 101 minutes on 37e62e5 against the plan's 95 (limit 120),
  and passed. With the overload clamps the start-up bench needed several times
  the Newton iterations under gear, for a reason not yet found; it integrates
  with the trapezoidal rule at a reltol of 1e-3.
* Outside CI: the crossing runs, made before the gate equaliser and the
  overload clamps, miss the
  preamp gain at the two hot 1.08 V crossings (5.70 at worst) and the latch
  decision at all five. The rail-alone supply runs, also made before it, moved
  at most 1 LSB at every corner. Neither has been rerun on this design.

Plots
-----

The first three plots were made by ``lahflash6/plots.py`` (``make plots``) from
the run folder of the sign-off run above.

.. figure:: ramp_transfer.png

   Transfer of the transistor ramp at typical (drawn slice), both segments of the
   quiet pass, with the DNL and INL that its half-LSB steps resolve.

.. figure:: model_spectrum.png

   Output spectrum of the model at the corner and sample with the lowest SNDR,
   with supply noise on.

.. figure:: offset_histogram.png

   Trip-point offsets of the slice's three points at typical over 30 mismatch
   samples (drawn slice).

.. figure:: slice_layout.png

   The drawn slice (``make picture``), two preamps and their three latches.
