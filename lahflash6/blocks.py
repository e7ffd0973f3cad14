import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .model import POINTS, PREAMPS, Parameters, ideal_thresholds, latch_inputs
from .record import RecordError

ROOT = Path(__file__).resolve().parents[1]

# BLOCK SIMULATIONS
SWEEP_SPAN = 0.27
SWEEP_STEP = 1e-3  # crossings are interpolated on curves straight over a few mV; 541 points a sweep
SUPPLY_STEP = 10e-3
LATCH_BRACKET = 24e-3
LATCH_TRIALS = 6  # +-24 mV in six trials: 0.75 mV at the latch, under 0.05 mV at the input
LATCH_SOURCE = "15k"  # a preamp output with its wire, as in the latch offset bench
LATCH_LOAD = "40f"
NOISE_PREAMP = 15  # reference at -1 LSB, next to mid-scale
RPPD_NOISE_TOLERANCE = 0.2
FATAL = re.compile(r"\berror|aborted|timestep too small|failed!|no convergence", re.IGNORECASE)
DONE = "model_deck_done"
MISMATCH_SECTION = re.compile(r"^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", re.IGNORECASE | re.MULTILINE)


class Blocks:
    """Decks of the comparator array's blocks, run by ngspice in folder.

    header and netlist are the files that signoff writes for a corner and sample
    (models, seed, temperature and the cells of the bench).
    """

    def __init__(self, header, netlist, folder, vdd):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.folder = Path(folder).resolve()
        self.vdd = float(vdd)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise RecordError(f"{path}: no such file")
        self.folder.mkdir(parents=True, exist_ok=True)

    def mismatched(self):
        return bool(MISMATCH_SECTION.search(self.header.read_text(errors="replace")))

    def without_mismatch(self):
        """The same corner with the kit's plain sections in place of its mismatch ones,
        working in a folder of its own. A header that draws no mismatch is kept."""
        text = self.header.read_text(errors="replace")
        plain = MISMATCH_SECTION.sub(r"\1", text)
        if plain == text:
            return self
        folder = self.folder / "no_mismatch"
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(plain)
        return Blocks(header, self.netlist, folder, self.vdd)

    def deck(self, title, body, sparse=False):
        lines = [f"* {title}", f".include {self.header}"]
        if sparse:
            lines.append(".option sparse")
        lines += [f".include {self.netlist}", *body, ".end", ""]
        return "\n".join(lines)

    def run(self, name, text):
        """Run one deck in batch and return its log, or raise on any sign of failure."""
        path = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        path.write_text(text)
        with log.open("w") as output:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                    stdout=output, stderr=subprocess.STDOUT)
        lines = log.read_text(errors="replace").splitlines()
        fatal = [line for line in lines if FATAL.search(line)]
        if result.returncode != 0 or fatal or DONE not in lines:
            reason = fatal[0].strip() if fatal else f"exit {result.returncode}" if result.returncode else "no end mark"
            raise RecordError(f"{log}: {reason}")
        return lines


def read_table(path, names, rows=None):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such table")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise RecordError(f"{path}: empty table")
    header = [name.lower() for name in lines[0].split()]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise RecordError(f"{path}: no column {missing[0]}")
    data = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise RecordError(f"{path}: line {number} has {len(fields)} fields, header has {len(header)}")
        try:
            data.append([float(value) for value in fields])
        except ValueError:
            raise RecordError(f"{path}: line {number} is not numeric") from None
    data = np.array(data)
    if rows is not None and len(data) != rows:
        raise RecordError(f"{path}: {len(data)} rows, expected {rows}")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: non-finite value")
    return {name: data[:, header.index(name.lower())] for name in names}


def read_values(lines, prefix, count):
    """Values printed as 'prefix index value ...' in a log, one line for each index."""
    values = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 3 and fields[0] == prefix:
            try:
                values[int(fields[1])] = [float(value) for value in fields[2:]]
            except ValueError:
                raise RecordError(f"unreadable line: {line.strip()}") from None
    if sorted(values) != list(range(count)):
        raise RecordError(f"{prefix}: {len(values)} lines of {count}")
    return np.array([values[index] for index in range(count)])


# ARRAY SWEEP
def sweep_points():
    return int(round(2 * SWEEP_SPAN / SWEEP_STEP)) + 1


# The bench's ladder ends, through 10 ohm, and its bias current.
REFERENCE_PINS = [
    "vrefh_dc vrefh_src 0 0.925",
    "vrefl_dc vrefl_src 0 0.675",
    "rrefh vrefh_src vrefh 10",
    "rrefl vrefl_src vrefl 10",
    "ibias_dc 0 ibias 20u",
    "ribias ibias 0 10meg",
]


def array_circuit(supply_step=False):
    """Ladder, bias and the 32 preamps, with the input and reference pins driven as in the benches."""
    lines = [
        "* SUPPLIES, REFERENCES AND BIAS",
        "vdda_dc vdda_src 0 {vdd}",
        "vdda_step vdda vdda_src 0",
        "vssa_step vssa 0 0",
        *REFERENCE_PINS,
        "",
        "* INPUT",
        "vdiff diff 0 0",
        "binp srcp 0 v = 0.8 + v(diff)/2",
        "binn srcn 0 v = 0.8 - v(diff)/2",
        "rinp srcp vinp 200",
        "rinn srcn vinn 200",
        "",
        "* LADDER, BIAS AND PREAMPS",
        "xladder vrefh vrefl " + " ".join(f"t{k}" for k in range(PREAMPS)) + " vssa ladder",
        "xbias ibias vrefl vbn vbp vcl vdda vssa bias",
    ]
    for j in range(PREAMPS):
        lines.append(f"xpre{j} vinp vinn t{j} t{PREAMPS - 1 - j} p{j} n{j} vbn vbp vcl vdda vssa preamp")
    return lines


SWEEP_CASES = ("nominal", "vdda", "vssa")
PREAMP_CELL = Path(__file__).resolve().parents[1] / "cells" / "preamp.spice"


def flat_slice(netlist):
    """True where the netlist holds the drawn slice's flat extraction. The schematic
    slice is built of preamp subcircuits, and the extraction defines none."""
    text = Path(netlist).read_text(errors="replace")
    return not re.search(r"^\s*\.subckt\s+preamp\b", text, re.I | re.M)


def preamp_source(netlist):
    """The preamp subcircuit for the DC sweep. The drawn slice's flat extraction
    holds no preamp of its own, so the schematic preamp is read from cells/. LVS
    holds the drawn devices equal to it, and a DC sweep sees no capacitance."""
    if not flat_slice(netlist):
        return []
    if not PREAMP_CELL.is_file():
        raise RecordError(f"{PREAMP_CELL}: no such file")
    return [f".include {PREAMP_CELL}"]


def sweep_columns():
    return [f"v(p{j})" for j in range(PREAMPS)] + [f"v(n{j})" for j in range(PREAMPS)] + [
        "v(vrefh)", "v(vrefl)", "v(vbn)", "v(vbp)", "v(vdda)", "v(vssa)"]


def sweep_array(blocks, supplies=True, name="sweep"):
    """DC transfer of every preamp output over the input range, at the corner's supply
    and, with supplies, with vdda or vssa raised by SUPPLY_STEP."""
    columns = sweep_columns()
    sweep = f"dc vdiff {-SWEEP_SPAN} {SWEEP_SPAN} {SWEEP_STEP}"
    cases = SWEEP_CASES if supplies else SWEEP_CASES[:1]
    control = [
        ".control",
        "* Straight to gmin stepping, as a plain Newton start can find a false bias point at fast.",
        "option noopiter",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(name[2:-1] for name in columns),
        sweep,
        f"wrdata {name}_nominal.txt " + " ".join(columns),
    ]
    if supplies:
        control += [
            f"alter vdda_step dc = {SUPPLY_STEP}",
            sweep,
            f"wrdata {name}_vdda.txt " + " ".join(columns),
            "alter vdda_step dc = 0",
            f"alter vssa_step dc = {SUPPLY_STEP}",
            sweep,
            f"wrdata {name}_vssa.txt " + " ".join(columns),
        ]
    control += [f"echo {DONE}", ".endc"]
    blocks.run(name, blocks.deck("lahflash6 model, preamp array DC sweep",
                                 preamp_source(blocks.netlist) + array_circuit() + control))
    return {case: read_sweep(blocks.folder / f"{name}_{case}.txt") for case in cases}


@dataclass
class Sweep:
    level: np.ndarray
    p: np.ndarray
    n: np.ndarray
    lsb: float
    vdda: float
    vssa: float


def read_sweep(path):
    columns = sweep_columns()
    table = read_table(path, ["v-sweep", *columns], rows=sweep_points())
    level = table["v-sweep"]
    if np.any(np.diff(level) <= 0):
        raise RecordError(f"{path}: the sweep does not rise")
    vdda, vssa = table["v(vdda)"], table["v(vssa)"]
    for bias in ("v(vbn)", "v(vbp)"):
        if np.any(table[bias] <= vssa) or np.any(table[bias] >= vdda):
            raise RecordError(f"{path}: {bias} leaves the rails, a false operating point")
    lsb = (table["v(vrefh)"] - table["v(vrefl)"]) / PREAMPS
    p = np.column_stack([table[f"v(p{j})"] for j in range(PREAMPS)])
    n = np.column_stack([table[f"v(n{j})"] for j in range(PREAMPS)])
    return Sweep(level, p, n, float(np.median(lsb)), float(vdda[0]), float(vssa[0]))


def point_curves(sweep):
    """Latch input difference and common mode of each point over the sweep, (levels, 63)."""
    sides = {"p": sweep.p, "n": sweep.n}
    difference = np.empty((len(sweep.level), POINTS))
    common = np.empty_like(difference)
    for point in range(POINTS):
        (side_a, preamp_a), (side_b, preamp_b) = latch_inputs(point)
        a, b = sides[side_a][:, preamp_a], sides[side_b][:, preamp_b]
        difference[:, point] = a - b
        common[:, point] = (a + b) / 2
    return difference, common


def crossings(level, difference):
    """Input level where each point's latch input difference crosses zero upwards, once."""
    found = np.empty(difference.shape[1])
    index = np.empty(difference.shape[1], dtype=int)
    for point in range(difference.shape[1]):
        x = difference[:, point]
        rising = np.nonzero((x[:-1] <= 0) & (x[1:] > 0))[0]
        falling = np.nonzero((x[:-1] > 0) & (x[1:] <= 0))[0]
        if len(rising) != 1 or len(falling):
            raise RecordError(f"point {point + 1} crosses zero {len(rising)} times upwards and "
                              f"{len(falling)} downwards in the sweep")
        k = rising[0]
        found[point] = level[k] - x[k] * (level[k + 1] - level[k]) / (x[k + 1] - x[k])
        index[point] = k
    return found, index


def preamp_points(sweeps):
    """Thresholds, gains, clamps, latch common modes and supply sensitivities of the 63 points."""
    nominal = sweeps["nominal"]
    difference, common = point_curves(nominal)
    thresholds, index = crossings(nominal.level, difference)

    # Slope over two sweep steps a side of the crossing
    columns = np.arange(POINTS)
    low, high = np.clip(index - 1, 0, None), np.clip(index + 2, None, len(nominal.level) - 1)
    gains = (difference[high, columns] - difference[low, columns]) / (nominal.level[high] - nominal.level[low])
    fraction = (thresholds - nominal.level[index]) / (nominal.level[index + 1] - nominal.level[index])
    common_modes = common[index, columns] * (1 - fraction) + common[index + 1, columns] * fraction

    sensitivity = {}
    for case in ("vdda", "vssa"):
        if case not in sweeps:
            sensitivity[case] = np.full(POINTS, np.nan)
            continue
        moved = sweeps[case]
        step = (moved.vdda - nominal.vdda) if case == "vdda" else (moved.vssa - nominal.vssa)
        if step <= 0:
            raise RecordError(f"the {case} sweep has no raised supply")
        shifted, _ = crossings(moved.level, point_curves(moved)[0])
        sensitivity[case] = (shifted - thresholds) / step

    return {
        "lsb": nominal.lsb,
        "thresholds": thresholds,
        "gains": gains,
        "clamp_low": difference.min(axis=0),
        "clamp_high": difference.max(axis=0),
        "common_modes": common_modes,
        "supply_vdda": sensitivity["vdda"],
        "supply_vssa": sensitivity["vssa"],
    }


# LATCH BISECTION
def latch_circuit(common_modes):
    lines = [
        ".param tclk=12.5n",
        "",
        "* SUPPLIES",
        "vdda vdda 0 {vdd}",
        "vssa vssa 0 0",
        "",
        "* CLOCK",
        "* Track from the start, so the operating point holds precharged latches, and",
        "* the sampling edge at 0.3 ns.",
        "vclk clk_src 0 pulse({vdd} 0 0.3n 100p 100p {0.5*tclk - 100p} {tclk})",
        "rclk clk_src clk 50",
        "xclock clk s sb l lb vdda vssa clockgen",
        "cw_s s vssa 200f   ; phase line wire, as in the top",
        "cw_sb sb vssa 200f",
        "cw_l l vssa 200f",
        "cw_lb lb vssa 200f",
        "",
        "* LATCHES",
        "* Each input pair sits at the common mode of its point's preamp outputs at",
        "* the trip point, behind a preamp-like source.",
    ]
    for point, common in enumerate(common_modes):
        lines += [
            f"vd{point} d{point} 0 0",
            f"bp{point} sp{point} 0 v = {common:.6f} + 0.5*v(d{point})",
            f"bn{point} sn{point} 0 v = {common:.6f} - 0.5*v(d{point})",
            f"rp{point} sp{point} ip{point} {LATCH_SOURCE}",
            f"rn{point} sn{point} in{point} {LATCH_SOURCE}",
            f"cp{point} ip{point} vssa {LATCH_LOAD}",
            f"cn{point} in{point} vssa {LATCH_LOAD}",
            f"x{point} ip{point} in{point} s sb l lb o{point} ob{point} vdda vssa latch",
        ]

    # RS states are held in the operating point, because a pair left at its
    # metastable point draws crowbar current and falls over at the sampling edge.
    lines.append(".ic " + " ".join(f"v(o{point})=0 v(ob{point})={{vdd}}" for point in range(len(common_modes))))
    return lines


def latch_offsets(blocks, common_modes, name="latches"):
    """Trip point of each latch at its input by bisection, all of them in each trial, and
    the delay from the clock pin's falling edge to the opening of the isolation switches."""
    count = len(common_modes)
    control = [
        ".control",
        "option noopiter",
        "option rshunt=1e12",
        "save clk s sb " + " ".join(f"o{point}" for point in range(count)),
        f"let low = vector({count})*0 - {LATCH_BRACKET}",
        f"let high = vector({count})*0 + {LATCH_BRACKET}",
        "let undecided = 0",
        "let trials = 0",
        f"while trials < {LATCH_TRIALS}",
        "  let middle = (low + high)/2",
    ]
    for point in range(count):
        control += [f"  let level = middle[{point}]", f"  alter vd{point} dc = $&level"]
    control += [
        "  tran 50p 4.2n",  # 3.9 ns after the sampling edge (design notes, Run times)
        "  let rows = length(time)",
        "  let half = v(s)[0]/2",
        "  meas tran clock_fall when v(clk)=half fall=1",
        "  meas tran switch_fall when v(s)=half fall=1",
        "  meas tran switch_rise when v(sb)=half rise=1",
        "  let opening = (switch_fall + switch_rise)/2 - clock_fall",
        f"  let decisions = vector({count})*0",
        f"  let margins = vector({count})*0",
    ]
    for point in range(count):
        control += [
            f"  let decisions[{point}] = v(o{point})[rows - 1] gt half",
            f"  let margins[{point}] = abs(v(o{point})[rows - 1] - half)",
        ]
    control += [
        "  set lastplot = $curplot",
        "  setplot const",
        "  let decided = {$lastplot}.decisions",
        f"  let undecided = undecided + mean({{$lastplot}}.margins lt {{$lastplot}}.half/2)*{count}",
        "  let delay = {$lastplot}.opening",
        "  destroy $lastplot",
        "  let high = decided*middle + (1 - decided)*high",
        "  let low = (1 - decided)*middle + decided*low",
        "  let trials = trials + 1",
        "end",
        "let delay_ps = delay*1e12",
        "echo sampling_delay 0 $&delay_ps",
        "echo undecided_trials 0 $&undecided",
    ]
    for point in range(count):
        control += [
            f"let low_uv = low[{point}]*1e6",
            f"let high_uv = high[{point}]*1e6",
            f"echo latch_trip {point} $&low_uv $&high_uv",
        ]
    control += [f"echo {DONE}", ".endc"]

    lines = blocks.run(name, blocks.deck("lahflash6 model, latch offsets by bisection",
                                              latch_circuit(common_modes) + control))
    return read_latch_log(lines, count)


def read_latch_log(lines, count=POINTS):
    """Latch offsets, sampling delay and undecided trials from the bisection's log."""
    bounds = read_values(lines, "latch_trip", count) * 1e-6
    if bounds.shape[1] != 2 or np.any(bounds[:, 1] <= bounds[:, 0]):
        raise RecordError("latch bisection left no interval")
    outside = np.nonzero((bounds[:, 0] <= -LATCH_BRACKET) | (bounds[:, 1] >= LATCH_BRACKET))[0] + 1
    if len(outside):
        listed = " ".join(str(int(point)) for point in outside)
        raise RecordError(f"points {listed} have latch trip points outside ±{LATCH_BRACKET * 1e3:g} mV")
    delay = read_values(lines, "sampling_delay", 1)[0, 0] * 1e-12
    undecided = int(read_values(lines, "undecided_trials", 1)[0, 0])
    return bounds.mean(axis=1), delay, undecided


# PREAMP BANDWIDTH AND NOISE
def noise_circuit():
    j = NOISE_PREAMP
    return [
        "* SUPPLIES, REFERENCES AND BIAS",
        "* The bench's own resistors are noiseless, so the estimate holds the converter's",
        "* devices alone.",
        "vdda vdda 0 {vdd}",
        "vssa vssa 0 0",
        "vtrack track 0 {vdd}",
        "vrefh_dc vrefh_src 0 0.925",
        "vrefl_dc vrefl_src 0 0.675",
        "rrefh vrefh_src vrefh 10 noisy=0",
        "rrefl vrefl_src vrefl 10 noisy=0",
        "ibias_dc 0 ibias 20u",
        "ribias ibias 0 10meg noisy=0",
        "",
        "* INPUT",
        "vdiff diff 0 0 ac 1",
        "vcm cm 0 0.8",
        "einp srcp cm diff 0 0.5",
        "einn srcn cm diff 0 -0.5",
        "rinp srcp vinp 200 noisy=0",
        "rinn srcn vinn 200 noisy=0",
        "",
        "* SLICE WITH ITS LATCHES IN TRACK",
        "* Preamp j is the second preamp of its slice, so its outputs p1 and n1 carry",
        "* the slice's own wiring (the drawn slice's extraction, where it stands in)",
        "* and latches D_1 and I_0. p1 also feeds the bridge latch to the next slice,",
        "* and n0 the one from the slice below, each with its far input held at the",
        "* outputs' common mode and the strap estimate of cells/flash.spice.",
        "xladder vrefh vrefl " + " ".join(f"t{k}" for k in range(PREAMPS)) + " vssa ladder",
        "xbias ibias vrefl vbn vbp vcl vdda vssa bias",
        "cvbp vbp vdda 24p   ; bleed gates of the other preamps and strap, as in the preamp bench",
        "cvbn vbn vssa 60p   ; tail gates of the other preamps and strap",
        f"xs vinp vinn t{j - 1} t{PREAMPS - j} t{j} t{PREAMPS - 1 - j} vbn vbp vcl track 0 0 track"
        " p0 n0 outp outn d0 i0 d1 vdda vssa slice",
        "xbridge_high outp far_high track 0 0 track bh bhb vdda vssa latch",
        "xbridge_low far_low n0 track 0 0 track bl blb vdda vssa latch",
        "bfar farsrc 0 v = (v(outp) + v(outn))/2",
        "rfar_high farsrc far_high 10k noisy=0",
        "rfar_low farsrc far_low 10k noisy=0",
        "cw_p outp vssa 6f   ; bridge strap, as in cells/flash.spice",
        "cw_n n0 vssa 6f",
        "",
        "* POLY RESISTOR NOISE CHECK",
        "itest 0 rtest 1u",
        "xrtest rtest 0 vssa rppd w=1u l=20u b=0",
        "bthermal thermal 0 v = 8.617333e-5*(temper + 273.15)",
    ]


def latch_gate(netlist, slice_name, latch, node):
    """Name of a latch's inner node inside slice instance slice_name: a flat
    extraction renames x/n to x_n, while the schematic keeps the hierarchy."""
    if flat_slice(netlist):
        return f"{slice_name}.{latch}_{node}"
    return f"{slice_name}.{latch}.{node}"


def preamp_noise(blocks):
    """Time constant, gain and input-referred noise of one preamp with its real latch loads.

    The noise is integrated at the latch's input gates in track, which is what the
    switches hold at the sampling instant, and referred to the input by the gain.
    ngspice's devices make no noise in transient, so this is an estimate from .noise.
    """
    j = NOISE_PREAMP
    gp, gn = (latch_gate(blocks.netlist, "xs", "xd1", side) for side in ("gp", "gn"))
    control = [
        ".control",
        "option noopiter",
        "op",
        "let lsb = (v(vrefh) - v(vrefl))/32",
        f"let level = {2 * j - PREAMPS + 1}*lsb",
        "let resistance = v(rtest)/1u",
        "let expected = sqrt(4*1.602177e-19*v(thermal)*resistance)",
        "set lastplot = $curplot",
        "setplot const",
        "let level = {$lastplot}.level",
        "let expected = {$lastplot}.expected",
        "alter vdiff dc = $&level",
        "ac dec 40 100k 10g",
        "* Referred to the slice's input pins, so that the input network's own pole,",
        "* which the model takes from the array's input run, is not counted here too.",
        "let response = mag((v(outp) - v(outn))/(v(vinp) - v(vinn)))",
        f"let held = mag(v({gp}) - v({gn}))",
        "meas ac gain_ac find response at=100k",
        "meas ac held_gain find held at=100k",
        "let corner = gain_ac/sqrt(2)",
        "meas ac f3db when response=corner fall=1",
        "let tau_ps = 1e12/(2*pi*f3db)",
        "echo preamp_ac 0 $&gain_ac $&held_gain $&tau_ps",
        "* Plots op1 and ac1 come first, so each noise run leaves its spectra and",
        "* totals in noise1 and noise2, then noise3 and noise4.",
        f"noise v({gp}, {gn}) vdiff dec 20 10k 100g",
        "let held_uv = noise2.onoise_total*1e6",
        "echo held_noise 0 $&held_uv",
        "noise v(rtest) vdiff dec 1 1k 10k",
        "let ratio = noise3.onoise_spectrum[0]/const.expected",
        "echo rppd_noise 0 $&ratio",
        f"echo {DONE}",
        ".endc",
    ]
    lines = blocks.run("noise", blocks.deck("lahflash6 model, preamp bandwidth and noise estimate",
                                            noise_circuit() + control, sparse=True))
    return read_noise_log(lines)


def read_noise_log(lines):
    """Preamp gain, time constant and input-referred noise estimate from the noise run's log."""
    gain, held_gain, tau_ps = read_values(lines, "preamp_ac", 1)[0]
    held_uv = read_values(lines, "held_noise", 1)[0, 0]
    ratio = read_values(lines, "rppd_noise", 1)[0, 0]
    if abs(ratio - 1) > RPPD_NOISE_TOLERANCE:
        raise RecordError(f"an rppd resistor gives {ratio:.3g} of its thermal noise in .noise, so the estimate is void")
    if not (gain > 1 and held_gain > 1 and tau_ps > 0 and held_uv > 0):
        raise RecordError("preamp AC or noise run gave no usable figure")
    return {"gain": gain, "time_constant": tau_ps * 1e-12, "noise_rms": held_uv * 1e-6 / held_gain,
            "rppd_noise_ratio": ratio}


# DRAWN SLICE'S OWN TRIP POINTS
OFFSET_DECK = ROOT / "tb" / "offset.sp"
OFFSET_POINTS = ("direct_first", "interpolated", "direct_second", "bridge")  # D_0, I_0, D_1, I_1
# Without mismatch the points lie within 0.5 mV by their own rows, so the bracket of
# the offset deck shrinks from +-16 mV in eight trials to +-2 mV in five, the same
# 0.125 mV interval in 20 trials in place of 32. A point outside prints failed.
OFFSET_NARROW = {"let half = 16m": "let half = 2m", "let bisections = 8": "let bisections = 5"}
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
COSIM = re.compile(r'sim_args=\["\$ROOT/([^"]+)"\]')


def expand(path, cells, folder):
    """Lines of a deck with the project's includes written out in place.

    Cells that signoff's netlist defines are dropped, as signoff drops them from a
    plain deck. The cosimulation image is copied into the run folder, because
    ngspice lowercases the sim_args path and the folder name holds capitals.
    """
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            target = ROOT / match.group(1)
            if not target.is_file():
                raise RecordError(f"{path}: included file {match.group(1)} is missing")
            if target.parent.name == "cells":
                if target.stem.lower() not in cells:
                    lines.append(f".include {target}")
            else:
                lines += expand(target, cells, folder)
            continue

        cosim = COSIM.search(line)
        if cosim:
            image = ROOT / cosim.group(1)
            if not image.is_file():
                raise RecordError(f"{image}: no cosimulation image (make rtl)")
            copy = Path(folder) / image.name.lower()
            shutil.copyfile(image, copy)
            line = line.replace(cosim.group(0), f'sim_args=["./{copy.name}"]')
        lines.append(line)
    return lines


def project_deck(blocks, path, extra=()):
    """A deck of tb/ on the blocks' header and netlist, ended by the end mark."""
    cells = {name.lower() for name in SUBCIRCUIT.findall(blocks.netlist.read_text())}
    title, *body = expand(path, cells, blocks.folder)
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".endc"]
    if not ends:
        raise RecordError(f"{path}: no control section")
    body.insert(ends[-1], f"echo {DONE}")
    return blocks.deck(title.lstrip("* "), body + list(extra))


def narrowed(deck):
    """The offset deck with the mismatch-free bracket of OFFSET_NARROW."""
    lines = deck.split("\n")
    for wide, narrow in OFFSET_NARROW.items():
        found = [index for index, line in enumerate(lines) if line.strip() == wide]
        if len(found) != 1:
            raise RecordError(f"the offset deck holds {len(found)} lines '{wide}', not one")
        lines[found[0]] = narrow
    return "\n".join(lines)


def read_offset_log(lines):
    """Trip points of D_0, I_0, D_1 and I_1 in volts against their pin thresholds."""
    found = {}
    for line in lines:
        match = re.match(r"^\s*(\w+)_mv\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in OFFSET_POINTS:
            if match.group(1) in found:
                raise RecordError(f"{match.group(1)}_mv is printed twice")
            try:
                found[match.group(1)] = float(match.group(2)) * 1e-3
            except ValueError:
                raise RecordError(f"the offset bisection of {match.group(1)} {match.group(2)}") from None
    missing = [f"{name}_mv" for name in OFFSET_POINTS if name not in found]
    if missing:
        raise RecordError(f"the offset run printed no {', '.join(missing)}")
    values = np.array([found[name] for name in OFFSET_POINTS])
    if not np.all(np.isfinite(values)):
        raise RecordError("the offset run printed a non-finite trip point")
    return values


def slice_period(values):
    """Four values of D_0, I_0, D_1 and I_1 repeated over the 63 points: point k sits at
    position k mod 4 of its slice, and the bridge latches are the I_1 of each slice."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(OFFSET_POINTS),):
        raise RecordError(f"{values.size} trip points of a slice, not {len(OFFSET_POINTS)}")
    return values[np.arange(POINTS) % len(OFFSET_POINTS)]


def drawn_trip_points(blocks, static=None):
    """Mismatch-free trip points of the drawn slice in its converter surroundings less
    the model's own mismatch-free static trip points of the same four points.

    The offset deck measures everything the slice does without mismatch: ladder,
    preamp and latch statics as well as the dynamic kick on the drawn latch's floating
    gates. The model's DC sweep and latch bisection already hold the static part, so
    that part is taken off here, from the same sweep and bisection without mismatch,
    and only the rest is added to every slice. static, the model's own static trip
    points (63, against the ideal thresholds) where its runs drew no mismatch, saves
    running them again.
    """
    nominal = blocks.without_mismatch()
    drawn = read_offset_log(nominal.run("offset", narrowed(project_deck(nominal, OFFSET_DECK))))
    if static is None:
        points = preamp_points(sweep_array(nominal, supplies=False))
        count = len(OFFSET_POINTS)
        offsets, _, _ = latch_offsets(nominal, points["common_modes"][:count], name="latches_drawn")
        trips = points["thresholds"][:count] + offsets / points["gains"][:count]
        static = trips - ideal_thresholds(points["lsb"])[:count]
    static = np.asarray(static, dtype=float)[:len(OFFSET_POINTS)]
    return {"drawn": drawn, "static": static, "added": drawn - static}


# INPUT NETWORK
INPUT_SLICES = (0, 7, 15)  # far end, centre feed and the other end of the input strap


def input_circuit():
    lines = [
        "* SUPPLIES, REFERENCES AND BIAS",
        "vdda vdda 0 {vdd}",
        "vssa vssa 0 0",
        *REFERENCE_PINS,
        "",
        "* CLOCK HELD IN TRACK",
        "* The isolation switches are closed, as they are up to the sampling instant.",
        "vclk clk 0 {vdd}",
        "",
        "* INPUT",
        "* Each side comes from 200 ohm, as in the converter benches.",
        "vdiff diff 0 0 ac 1",
        "binp srcp 0 v = 0.8 + v(diff)/2",
        "binn srcn 0 v = 0.8 - v(diff)/2",
        "rinp srcp vinp 200",
        "rinn srcn vinn 200",
        "",
        "* CONVERTER",
        "xadc vinp vinn vrefh vrefl ibias clk " + " ".join(f"therm{point}" for point in range(POINTS))
        + " vdda vssa flash",
    ]
    return lines


def input_pole(blocks):
    """Time constant of the input network, from the bench's sources through 200 ohm into
    the gates and the input strap of the whole array, from the -3 dB point of the
    differential input at the slices' strap nodes, at mid-scale."""
    flash = ROOT / "cells" / "flash.spice"
    if not flash.is_file():
        raise RecordError(f"{flash}: no such file")
    control = [
        ".control",
        "option noopiter",
        "option rshunt=1e12",
        "ac dec 20 1meg 1g",  # the pole sits near 100 MHz; 60 points in place of 160
    ]
    for slice_index in INPUT_SLICES:
        control += [
            f"let response = mag(v(xadc.vinp_{slice_index}) - v(xadc.vinn_{slice_index}))",
            "meas ac low_gain find response at=1meg",
            "let corner = low_gain/sqrt(2)",
            "meas ac f3db when response=corner fall=1",
            "let tau_ps = 1e12/(2*pi*f3db)",
            f"echo input_pole {INPUT_SLICES.index(slice_index)} $&low_gain $&tau_ps",
        ]
    control += [f"echo {DONE}", ".endc"]
    lines = blocks.run("input", blocks.deck("lahflash6 model, input network pole",
                                            [f".include {flash}"] + input_circuit() + control, sparse=True))
    return read_input_log(lines)


def read_input_log(lines):
    """Input time constant, the mean of the strap nodes, and its spread along the strap."""
    values = read_values(lines, "input_pole", len(INPUT_SLICES))
    if values.shape[1] != 2:
        raise RecordError("input_pole lines hold no gain and time constant")
    gain, tau_ps = values[:, 0], values[:, 1]
    if np.any(np.abs(gain - 1) > 0.01) or np.any(tau_ps <= 0):
        raise RecordError("the input network run gave no usable pole")
    return {"time_constant": float(np.mean(tau_ps)) * 1e-12, "spread": float(np.ptp(tau_ps)) * 1e-12}


def simulate(blocks):
    """Model parameters of the corner and mismatch sample that blocks simulates."""
    points = preamp_points(sweep_array(blocks))
    offsets, delay, undecided = latch_offsets(blocks, points["common_modes"])
    preamp = preamp_noise(blocks)
    network = input_pole(blocks)

    # Without mismatch in the header, the runs above are the static part itself.
    static = None
    if not blocks.mismatched():
        static = points["thresholds"] + offsets / points["gains"] - ideal_thresholds(points["lsb"])
    drawn = drawn_trip_points(blocks, static)

    return Parameters(
        lsb=points["lsb"], thresholds=points["thresholds"], gains=points["gains"],
        clamp_low=points["clamp_low"], clamp_high=points["clamp_high"], latch_offsets=offsets,
        time_constant=preamp["time_constant"], noise_rms=preamp["noise_rms"],
        supply_vdda=points["supply_vdda"], supply_vssa=points["supply_vssa"], sampling_delay=delay,
        drawn_offsets=slice_period(drawn["added"]), input_time_constant=network["time_constant"],
        notes={"latch_common_modes": points["common_modes"], "undecided_trials": undecided,
               "preamp_gain_ac": preamp["gain"], "rppd_noise_ratio": preamp["rppd_noise_ratio"],
               "drawn_trip_points": drawn["drawn"], "static_trip_points": drawn["static"],
               "input_pole_spread": network["spread"]},
    )
