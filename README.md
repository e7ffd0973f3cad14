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
   t(j), t(31-j) ──► [preamp 0]       [preamp 1]  ...  [preamp 31] ◄── vbn, vbp, vcl ── [bias loop] ◄── ibias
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
| preamp | cells/preamp.spice | two NMOS pairs on 80 µA tails, diode and cross-coupled PMOS loads, PMOS bleeds from vbp, a PMOS overload clamp between the outputs gated by vcl |
| latch | cells/latch.spice | transmission-gate isolation switches, precharged two-stage latch with a trickle-biased input pair, a gate equaliser closed from the decision to the next track phase, NOR RS latch |
| slice | cells/slice.spice | preamps j and j+1 with latches D_j, I_j and D_(j+1) |
| bias | cells/bias.spice | vbn mirror, quarter-size replica preamp at vrefl, reference load, Miller two-stage op-amp on vbp, clamp bias vcl from a copy of one output's loads |
| clockgen | cells/clockgen.spice | non-overlapping switch (s, sb) and latch (l, lb) phases |
| flash | cells/flash.spice | the top: ladder, 16 slices joined through the resistance of their straps, 15 bridge latches, bias and clockgen |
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

Every figure below is from the run `.ci/run` of 2026-12-26 on a clean clone at
commit 37e62e5 with an empty HOME and a copy of `../shared` beside the clone, on
eight cores with nothing else running. It ended with exit 0 after 101 minutes
(spec check 84, planted faults 13, pytest 2), over the plan's 95. Both
configurations ended `SIGNOFF OPEN` on their pending rows only. Figures
marked drawn slice are extracted: the converter benches with the mirrored
slice's capacitance extraction in every slice, joined through the resistance of
its straps, and the other cells from their schematics. Figures marked schematic
are block benches of the schematic cells, and model figures are the behavioural
model's. The LSB measured at the pins is 7.625 mV (agreement bench, typical).
The slice's configuration ended OPEN on its pending row, and every planted fault
was caught.

| Row | Limit | Typical | Slow | Fast | Run |
|---|---|---|---|---|---|
| Ramp, largest error against the ideal quantiser (drawn slice) | ≤ 1 LSB | 0 | 0 | 0 | ramp, both segments |
| Ramp, missing codes (drawn slice) | 0 | 0 | 0 | 0 | ramp, both segments |
| Ramp, code reversals (drawn slice) | 0 | 0 | 0 | 0 | ramp, both segments |
| Ramp at 100 MS/s, missing codes (stretch, drawn slice) | 0 | 0 |  |  | ramp, fclk = 100 MHz, one pass |
| Supply noise in phase, largest code move (drawn slice) | ≤ 1 LSB | 0 | 0 | 0 | ramp, pass 2 |
| Step, error of the second conversion (drawn slice) | ≤ 1 LSB | 1 | 1 | 1 | step, four steps |
| Analog power at 80 MS/s (drawn slice) | ≤ 12 mW | 10.1 |  |  | ramp, quiet pass |
| Offset σ, first direct point (drawn slice) | ≤ 2 mV | 1.60 | 1.54 | 1.76 | offset, 30 samples |
| Offset σ, interpolated point (drawn slice) | ≤ 2 mV | 1.17 | 1.14 | 1.25 | offset, 30 samples |
| Offset σ, second direct point (drawn slice) | ≤ 2 mV | 1.53 | 1.53 | 1.57 | offset, 30 samples |
| Trip point without mismatch, D_0, I_0, D_1, bridge (drawn slice) | ±0.5 mV | +0.19, -0.06, -0.06, -0.06 | +0.06, +0.06, +0.06, +0.06 | +0.31, -0.06, -0.06, -0.06 | offset, no mismatch |
| SNDR, worst of 3 samples (model) | ≥ 33 dB | 33.74 | 33.74 | 34.37 | model, 3 samples |
| Model codes equal to the transistor ramp's (model and drawn slice; an ideal quantiser also 100) | ≥ 95 % | 100 |  |  | agreement, both segments |
| Largest model and transistor code difference (drawn slice) | ≤ 1 LSB | 0 |  |  | agreement, both segments |
| Bias loop phase margin (schematic) | ≥ 60° | 69.8 | 78.1 | 66.7 | loop |
| Bias loop start-up to 5 mV, from the end of a 1 µs supply ramp (schematic) | ≤ 2000 ns | 642 | 529 | 773 | startup |
| Preamp gain at mid-scale (schematic) | ≥ 6 | 8.04 | 7.95 | 6.54 | preamp |
| Preamp gain at the top of the range (schematic) | ≥ 6 | 7.82 | 6.87 | 6.62 | preamp |
| Preamp time constant, drawn wiring and two latches a side (schematic, pending) | ≤ 2.5 ns | 3.39 | 2.86 | 3.38 | preamp |
| Latch offset σ at its input, own common mode (schematic) | ≤ 3.5 mV | 2.89 | 2.81 | 3.12 | latch_offset, 30 samples |
| Latch decision for 1 mV (schematic, pending) | ≤ 1 ns | 2.23 | 2.51 | 2.14 | latch |
| Slowest clock phase edge on the drawn line (schematic) | ≤ 100 ps | 73.8 | 93.1 | 63.7 | clockgen |
| Clock phase skew across the array (schematic) | ≤ 20 ps | 15.2 | 15.2 | 15.1 | clockgen |
| Largest ladder tap error (schematic) | ≤ 0.1 LSB | 2.6e-6 | 2.6e-6 | 2.5e-6 | ladder |
| Logic bench, failed checks | 0 | 0 | | | logic, 131,194 checks |
| Unknown output bits after reset | 0 | 0 | | | logic, reset test in Icarus |
| Encoder flow, router violations | 0 | 0 | | | flow |
| Encoder setup slack, slow and fast library, 5 % derate | ≥ 0 ns | 1.54 and 1.41 | | | flow, 100 MHz clock |
| Encoder hold slack, slow and fast library, 5 % derate | ≥ 0 ns | 0.587 and 0.218 | | | flow |
| Preamp time constant in the drawn slice (extracted, pending) | ≤ 2.5 ns | 3.51 | 2.90 | 3.47 | slice, `signoff/slice.toml` |

The start-up row's 1 µs ramp carries the references, input and bias current
with the supplies; a faster ramp takes longer to settle.
The step bench steps to ±30.75 LSB of the ideal LSB and from each end of the
range to 0.1 pin LSB past the outermost thresholds. The step row is met on all
four at every corner, but the second conversion still reads one code short
where the final level lies less than the remaining lag past a threshold
(`step_code_lag` in `signoff/pending`). The clamps added devices and renumbered
the extracted ones, so each fixed-seed sample now draws other mismatch. The
offset σ moved by up to 0.21 mV and the SNDR by up to 0.5 dB against the run of
3051405, which we have not separated from any effect of the clamps themselves.
The logic and flow rows are run once, since no process corner bears on them, and the
flow times the kit's slow and fast libraries itself. The agreement compares the
model with the transistor ramp at typical in both segments. The ramp also prints
the operating point of both pairs of preamps 0 and 31. All four planted faults were
caught in the run of 37e62e5. The rail-alone supply runs and the crossing runs in
`doc/design_notes.rst` were made before the gate equaliser and the overload clamps and have not been rerun
on this design. Run times of each bench, the crossing runs, the rail-alone
runs and the design failures met on the way are in `doc/design_notes.rst`, and the
review findings with the runs that cover them in `doc/design_review.rst`.

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind, from the
project root:

```
.ci/run ramp     # installs, builds the encoder, runs both ramp segments at typical and prints their figures
.ci/run          # installs, builds, runs pytest and then signoff run on every configuration, as CI does
```

Both install make and python3-venv from Debian and numpy, scipy, matplotlib and pytest from PyPI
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
alone (`passes` 4) and runs both segments at that corner, through `tb/rails.toml`,
which doubles the bench's time limit. `make -k -j 2 crossings`
runs each block's shortest bench at the five corners that the sign-off corners leave
out, which `tb/crossings.toml` adds. Neither runs in CI, and their results are kept
in `doc/design_notes.rst`.

`make gds` draws the slice into `build/gds/slice.gds`, which `signoff/slice.toml`
checks in DRC and LVS and extracts, `make balance` prints the capacitance of each
mirrored net pair of its extraction, and `make picture` renders `doc/slice_layout.png`
from it. `make merged` extracts it with `signoff extract` and merges each device's
parallel fingers (`layout/merge_fingers.py`) into `build/merged/slice.spice`, the
netlist that every converter bench of `signoff/lahflash6.toml` simulates for each
slice. `make logic-bench` runs the encoder's self-checking bench and reset test,
`make encoder-flow` takes the encoder through the kit's OpenROAD flow, and
`make encoder-image` renders `doc/encoder_routed.png`. The GDS and the flow's
results stay in `build/`. After a sign-off run, `make plots` draws the ramp transfer,
the model's worst spectrum and the offset histogram of `doc/datasheet.rst` from its
run folder (`RUN`, `build/signoff/lahflash6` by default).

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| rtl/ | the encoder and its cosimulation wrapper for d_cosim |
| tb/ | ngspice benches; `converter.inc` is the fixture shared by the converter benches ramp and step; `model.py` and `agreement.py` are command benches; `logic/` holds the encoder's self-checking bench and reset test |
| lahflash6/ | measurements on saved waveforms (ramp with its supply noise and power, step), the converter model, the runners of the logic bench and the encoder flow, and the datasheet's plots |
| layout/ | `slice.py`, which draws the slice with klayout.db and the kit's PCells, and the script for its picture |
| flow/ | configuration, constraints and timing script of the encoder's run through the kit's OpenROAD flow |
| tests/ | pytest cases for the measurements, the model, the logic runners and the encoder; `faults/` holds the planted test bugs |
| signoff/ | the sign-off configurations (`lahflash6.toml` for the converter, `slice.toml` for the drawn slice alone), the locked limits and the pending list |
| doc/ | datasheet with its plots, design review, design notes, the slice layout and the routed encoder |
