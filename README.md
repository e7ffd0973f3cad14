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

Every figure below is from the schematic with estimated wire loads, in the run
`.ci/run` (`signoff run signoff/lahflash6.toml`) of 2026-12-22 on a clean clone at
commit 26f1f47, unless the Run column names another. Nothing is drawn or extracted
yet. Rows marked pending are on `signoff/pending`. That run ended `SIGNOFF FAIL`
because one offset sample at slow ran past the bench's time limit, which has since
been raised (see `doc/design_notes.rst`). The offset rows therefore printed no
figure in that run. Their typical and fast figures are the σ of that run's own 30
samples, and the slow ones come from `signoff sim ... offset --corner
slow_1p08V_m40C` with the raised limit.

| Row | Limit | Typical | Slow | Fast | Run |
|---|---|---|---|---|---|
| Ramp, largest error against the ideal quantiser | ≤ 1 LSB | 0 | 0 | 0 | ramp, both segments |
| Ramp, missing codes | 0 | 0 | 0 | 0 | ramp, both segments |
| Ramp, code reversals | 0 | 0 | 0 | 0 | ramp, both segments |
| Ramp at 100 MS/s, missing codes (stretch) | 0 | 0 | | | ramp, fclk = 100 MHz, one pass |
| Supply noise in phase, largest code move | ≤ 1 LSB | 0 | 1 | 0 | ramp, pass 2 |
| Supply noise on each rail alone (pending) | ≤ 1 LSB | 1 | not run | not run | make supply-rails with the first latch |
| Step, error of the second conversion (pending) | ≤ 1 LSB | 0 | 2 | 0 | step |
| Analog power at 80 MS/s | ≤ 12 mW | 8.75 | | | ramp, quiet pass |
| Offset σ, first direct point | ≤ 2 mV | 1.81 | 1.74 | 1.95 | offset, 30 samples |
| Offset σ, interpolated point | ≤ 2 mV | 1.22 | 1.15 | 1.30 | offset, 30 samples |
| Offset σ, second direct point | ≤ 2 mV | 1.40 | 1.41 | 1.46 | offset, 30 samples |
| Bias loop phase margin | ≥ 60° | 69.9 | 77.1 | 66.9 | loop |
| Bias loop start-up to 5 mV | ≤ 2000 ns | 642 | 529 | 773 | startup |
| SNDR (model, pending) | ≥ 33 dB | | | | model not built |
| Preamp gain at mid-scale | ≥ 6 | 8.10 | 7.98 | 6.59 | preamp |
| Preamp gain at the top of the range | ≥ 6 | 7.86 | 6.88 | 6.66 | preamp |
| Preamp time constant, two real latches a side | ≤ 2.5 ns | 2.43 | 1.79 | 2.46 | preamp |
| Latch offset σ at its input, own common mode | ≤ 3.5 mV | 3.02 | 2.80 | 3.42 | latch_offset, 30 samples |
| Latch decision for 1 mV (pending) | ≤ 1 ns | 2.71 | 3.10 | 2.61 | latch |
| Slowest clock phase edge | ≤ 100 ps | 75.4 | 96.6 | 67.1 | clockgen |
| Clock phase skew across the array | ≤ 20 ps | 5.76 | 5.36 | 5.99 | clockgen |
| Largest ladder tap error | ≤ 0.1 LSB | 2.56e-6 | 2.58e-6 | 2.54e-6 | ladder |

The ramp also prints
the operating point of both pairs of preamps 0 and 31. The run took 71 minutes on
eight cores. Run times of each bench, the crossing runs and the design failures met
on the way are in `doc/design_notes.rst`, and the review findings with the runs
that cover them in `doc/design_review.rst`.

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
