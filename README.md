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
| latch | cells/latch.spice | transmission-gate isolation switches, precharged two-stage latch, NAND RS latch |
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

RESULTS_TABLE

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind, from the
project root:

```
.ci/run ramp     # installs, builds the encoder, runs the ramp at typical and prints its figures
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

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| rtl/ | the encoder and its cosimulation wrapper for d_cosim |
| tb/ | ngspice benches; `converter.inc` is the fixture shared by the converter benches |
| lahflash6/ | measurements on saved waveforms (ramp, step, supply, power) |
| tests/ | pytest cases for the measurements and the encoder |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
