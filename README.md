# lahflash6

lahflash6 is a 6-bit, 80 MS/s flash ADC on IHP SG13G2 for the return-pulse digitiser
of an optical time-of-flight sensor. It is built from sg13_lv devices, the kit's rppd
resistors and MIM capacitors. Its comparison points use resistor-free interpolation
by two: 32 dual-pair preamps set the 32 odd points, and each of the 31 even points
is a latch on the crossed outputs of two adjacent preamps. No resistor network sits
between the preamps and the latches, so there is no interpolation RC delay and no
resistor mismatch in the even points.

The input is 0.5 Vpp differential around 0.8 V, and one LSB is 7.8 mV. The clock,
a 20 µA bias current and the reference ends (0.925 V and 0.675 V) come from outside.
The output is a binary code that counts the ones of the thermometer code, so a
single bubble moves the code by one LSB at most.

## Block diagram

```
 vinp, vinn ──────────────┬────────────────┬───── ... ─────┐
                          │                │               │
 vrefh ─┤ ½ │ 1 │ ... │ 1 │ ½ ├─ vrefl     │               │
         ladder, taps t0..t31              │               │
   t(j), t(31-j) ──► [preamp 0]       [preamp 1]  ...  [preamp 31] ◄── vbn, vbp ── [bias loop] ◄── ibias
                      p0    n0         p1    n1          p31   n31
                      │ ╲   │          │ ╲   │           │     │
 clk ─► [clockgen] ─► [D0] [I0]       [D1] [I1]   ...   [D31]          63 latches with RS outputs
          s sb l lb     └──────── therm[62:0] ───────────────┘
                                       │
                  rst_n ─►  [encoder: ones count, two registers] ─► code[5:0]
```

Preamp j compares the input with the differential reference t(j) − t(31−j) and sets
the direct point D_j. The interpolated point I_j compares p_j with n_(j+1), which
cross halfway between the two references.

| Block | File | Contents |
|---|---|---|
| ladder | cells/ladder.spice | 31 rppd units of 25.5 ohm, each end half made of two units in parallel |
| preamp | cells/preamp.spice | two NMOS pairs on 80 µA tails, diode and cross-coupled PMOS loads, PMOS bleeds from vbp |
| latch | cells/latch.spice | transmission-gate isolation switches, precharged two-stage latch with a trickle-biased input pair, NOR RS latch |
| slice | cells/slice.spice | preamps j and j+1 with latches D_j, I_j and D_(j+1) |
| bias | cells/bias.spice | vbn mirror, quarter-size replica preamp at vrefl, reference load, Miller two-stage op-amp on vbp |
| clockgen | cells/clockgen.spice | non-overlapping switch (s, sb) and latch (l, lb) phases |
| flash | cells/flash.spice | the top: ladder, 16 slices, 15 bridge latches, bias and clockgen |
| encoder | rtl/encoder.sv | reset synchroniser, thermometer register, ones count, code register |

## Ports

| Port | Direction | Level |
|---|---|---|
| vdda, vssa | supply | 1.2 V (1.08 to 1.32 V) |
| vddd, vssd | supply | 1.2 V, logic |
| vinp, vinn | input | 0.675 to 0.925 V, driven from 200 ohm |
| vrefh, vrefl | input | 0.925 V and 0.675 V, driven through 10 ohm |
| ibias | input | 20 µA into the pin |
| clk | input | CMOS, high for track, samples on the falling edge |
| rst_n | input | asynchronous assert, synchronous release |
| code[5:0] | output | binary, valid two clocks after its sampling edge |

## Results

Every figure below is from the schematic with estimated wire loads, in the sign-off
run `signoff run signoff/lahflash6.toml` of 2026-12-22 (CI on a clean clone), unless
the Run column names another. Nothing is drawn or extracted yet. Rows marked pending
are on `signoff/pending`.

| Row | Limit | Typical | Slow | Fast | Run |
|---|---|---|---|---|---|
| Ramp, largest error against the ideal quantiser | ≤ 1 LSB | 1 | 1 | 1 | ramp |
| Ramp, missing codes | 0 | 0 | 0 | 0 | ramp |
| Ramp, code reversals | 0 | 0 | 0 | 0 | ramp |
| Ramp at 100 MS/s, missing codes (stretch) | 0 | 0 | | | ramp, fclk = 100 MHz |
| Supply noise in phase, largest code move | ≤ 1 LSB | 1 | 1 | 1 | supply, both segments |
| Supply noise on each rail alone, largest code move | ≤ 1 LSB | 1 | not run | not run | supply_rails, by hand |
| Step, error of the second conversion | ≤ 1 LSB | 0 | 1 | 0 | step |
| Analog power at 80 MS/s | ≤ 12 mW | 7.50 | | | power |
| Offset σ, first direct point (pending) | ≤ 2 mV | 2.76 | 2.14 | 7.01 | offset, 30 samples; fast by hand with the ±32 mV bracket |
| Offset σ, interpolated point (pending) | ≤ 2 mV | 2.89 | 1.76 | 9.61 | offset, 30 samples; fast by hand, 29 samples |
| Offset σ, second direct point (pending) | ≤ 2 mV | 3.24 | 2.12 | 9.59 | offset, 30 samples; fast by hand |
| Bias loop phase margin | ≥ 60° | 70.0 | 77.2 | 67.0 | loop |
| Bias loop start-up to 5 mV | ≤ 2000 ns | 642 | 529 | 773 | startup |
| SNDR (model, pending) | ≥ 33 dB | | | | model not built |
| Preamp gain at mid-scale | ≥ 6 | 8.60 | 8.54 | 6.84 | preamp, by hand after the fix of its DC transfer |
| Preamp gain at the top of the range | ≥ 6 | 8.35 | 7.35 | 6.94 | preamp |
| Preamp time constant | ≤ 2.5 ns | 2.35 | 1.96 | 2.30 | preamp |
| Latch decision for 1 mV (pending) | ≤ 1 ns | 0.67 | 1.05 | 0.55 | latch |
| Slowest clock phase edge (pending) | ≤ 100 ps | 92 | 121 | 79 | clockgen |
| Clock phase skew across the array | ≤ 20 ps | 5.7 | 5.2 | 6.6 | clockgen |
| Largest ladder tap error | ≤ 0.1 LSB | 2.6e-6 | 2.6e-6 | 2.5e-6 | ladder, by hand |

The ramp also prints the operating point of both pairs of preamps 0 and 31. At
typical the smallest drain-source voltage of an input device over the ramp is
0.146 V, the smallest tail drain voltage 0.284 V and the lowest output common mode
0.794 V. The whole sign-off run took 111 minutes on eight cores. Run times of each
bench and the design failures met on the way are in `doc/design_notes.rst`, and the
review findings with the runs that cover them in `doc/design_review.rst`.

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind, from the
project root:

```
.ci/run ramp     # installs, builds the encoder, runs both ramp segments at typical and prints their figures
.ci/run          # installs, builds, runs pytest and then signoff run on every configuration, as CI does
```

Both install make and python3-venv from Debian and numpy, scipy and pytest from PyPI
into build/venv. Every package named by the specification was served, so none was
replaced. The machine's own ngspice 45, Icarus Verilog 13 and the IHP SG13G2 kit
under `$PDK_ROOT` are used where they lie.

The project needs `signoff`, the sign-off command installed on the machine. It runs
every bench of `signoff/lahflash6.toml` at each corner and holds each figure to the
specification's limits, which are locked in `signoff/lahflash6.limits.toml`. Only a
last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list, `signoff/pending`, which CI prints.

While designing, one bench at one corner is run by

```
signoff sim signoff/lahflash6.toml step --corner typ_1p20V_27C
```

The converter bench `ramp` carries the function, supply noise and power rows. Each
run converts one segment of the ramp (`segment` 1 or 2) in a quiet pass and in a
pass under supply noise (`passes` 2). `make ramp` runs both segments at typical.
`make supply-rails CORNER=slow_1p08V_m40C` adds the passes with noise on each rail
alone (`passes` 4) and runs both segments at that corner. `make -k -j 2 crossings`
runs each block's shortest bench at the five corners that the sign-off corners leave
out, which `tb/crossings.toml` adds. Neither runs in CI, and their results are kept
in `doc/design_notes.rst`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| rtl/ | the encoder and its cosimulation wrapper for d_cosim |
| tb/ | ngspice benches; `converter.inc` is the fixture shared by the converter benches ramp and step |
| lahflash6/ | measurements on saved waveforms (ramp with its supply noise and power, step) |
| tests/ | pytest cases for the measurements and the encoder; `faults/` holds the planted test bugs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
