import math
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import signal

from . import ramp
from .record import RecordError

BITS = 6
POINTS = 2**BITS - 1
PREAMPS = 32
MIDDLE = (POINTS + 1) // 2

# Sine record of the SNDR row, 2039 cycles in 16384 samples at 80 MS/s, 9.956 MHz
SAMPLES = 16384
CYCLES = 2039
CLOCK = 80e6
LEVEL_DBFS = -1.0

# Supply disturbance of the specification, in phase on vdda and vssa
SUPPLY_PEAK = 15e-3
SUPPLY_FREQUENCY = 20.2e6
SUPPLY_EDGE = 1e-9

HARMONICS = 15
LEAKAGE_LIMIT_DB = -50.0


def latch_inputs(point):
    """Preamp outputs that latch point (0..62) compares, as ((side, preamp), (side, preamp)).

    Direct point D_j drives therm(2j) and compares p_j with n_j. Interpolated point
    I_j drives therm(2j+1) and compares p_j with n_(j+1).
    """
    if not 0 <= point < POINTS:
        raise ValueError(f"no latch point {point}")
    preamp = point // 2
    if point % 2 == 0:
        return ("p", preamp), ("n", preamp)
    return ("p", preamp), ("n", preamp + 1)


def ideal_thresholds(lsb):
    """Threshold k (1..63) at (k - 32) LSB, in volts at the differential input."""
    return (np.arange(1, POINTS + 1) - MIDDLE) * lsb


# CONVERTER MODEL
@dataclass
class Parameters:
    """Model of the comparator array at one corner and mismatch sample.

    Every array holds one value for each of the 63 points, in thermometer order.
    Thresholds are preamp crossings at the differential input and sit at the pin
    voltages of the same simulation. Gains and clamps refer the input to the latch
    input, where the latch offsets are. noise_rms is an estimate from .noise, since
    ngspice's devices make no noise in transient.
    """

    lsb: float
    thresholds: np.ndarray
    gains: np.ndarray
    clamp_low: np.ndarray
    clamp_high: np.ndarray
    latch_offsets: np.ndarray
    time_constant: float
    noise_rms: float
    supply_vdda: np.ndarray
    supply_vssa: np.ndarray
    sampling_delay: float = 0.0
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        for name in ("thresholds", "gains", "clamp_low", "clamp_high", "latch_offsets", "supply_vdda", "supply_vssa"):
            value = np.asarray(getattr(self, name), dtype=float)
            if value.shape != (POINTS,):
                raise RecordError(f"model parameter {name} holds {value.size} values, not {POINTS}")
            if not np.all(np.isfinite(value)):
                raise RecordError(f"model parameter {name} holds a non-finite value")
            setattr(self, name, value)
        if not np.all(self.gains > 0):
            raise RecordError("a point has no positive gain, so its latch inputs are crossed")
        if not np.all(self.clamp_low < 0) or not np.all(self.clamp_high > 0):
            raise RecordError("a clamp does not hold zero between its limits")
        if not (self.lsb > 0 and self.time_constant > 0 and self.noise_rms >= 0):
            raise RecordError("LSB and time constant must be positive and noise not negative")

    def trip_points(self):
        """Static trip points at the input, latch offsets included."""
        return self.thresholds + self.latch_offsets / self.gains

    @classmethod
    def ideal(cls, lsb, gain=8.0, clamp=0.6, time_constant=1e-12):
        """A converter whose trip points are the ideal thresholds."""
        ones = np.ones(POINTS)
        return cls(lsb, ideal_thresholds(lsb), gain * ones, -clamp * ones, clamp * ones,
                   0 * ones, time_constant, 0.0, 0 * ones, 0 * ones)


def square_supply(time, peak=SUPPLY_PEAK, frequency=SUPPLY_FREQUENCY, edge=SUPPLY_EDGE):
    """Square wave of the given peak with straight edges, starting low."""
    phase = np.mod(time * frequency, 1.0) / frequency
    half = 0.5 / frequency
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - half) / edge, 0, 1)
    return peak * (2 * (rise - fall) - 1)


def convert(parameters, source, samples, clock=CLOCK, supply=None, noise=True, seed=1, substeps=32, lead=64):
    """Output codes of the model for the input source(time), one a sampling instant.

    Each point's preamp is a clamp and one pole: the latch input x follows
    clip(A (v - T), low, high) with the preamp's time constant, where T moves with
    the supply by its sensitivity. At each sampling instant the latch decides
    x + A n > latch offset, with n the input-referred comparator noise, and the code
    counts the ones of the 63 decisions.
    """
    p = parameters
    step = 1.0 / clock / substeps
    count = (samples + lead) * substeps
    middle = p.sampling_delay + (np.arange(count) + 0.5 - lead * substeps) * step
    instants = np.arange(lead, lead + samples) * substeps - 1
    vin = source(middle)
    if supply is None:
        vdda = vssa = np.zeros(count)
    else:
        vdda, vssa = supply(middle)

    # ONE POLE
    # Exact for an input held over each substep at its midpoint value.
    decay = math.exp(-step / p.time_constant)
    numerator, denominator = [1 - decay], [1, -decay]

    rng = np.random.default_rng(seed)
    ones = np.zeros(samples, dtype=int)
    for point in range(POINTS):
        threshold = p.thresholds[point] + p.supply_vdda[point] * vdda + p.supply_vssa[point] * vssa
        drive = np.clip(p.gains[point] * (vin - threshold), p.clamp_low[point], p.clamp_high[point])
        latch_input, _ = signal.lfilter(numerator, denominator, drive, zi=decay * drive[:1])
        sampled = latch_input[instants]
        if noise and p.noise_rms > 0:
            sampled = sampled + p.gains[point] * p.noise_rms * rng.standard_normal(samples)
        ones += sampled > p.latch_offsets[point]
    return ones


def coherent_sine(lsb, samples=SAMPLES, cycles=CYCLES, clock=CLOCK, level_dbfs=LEVEL_DBFS):
    """Sine source at level_dbfs of the converter's full scale of 32 pin LSB, centred on mid-scale."""
    amplitude = MIDDLE * lsb * 10 ** (level_dbfs / 20)
    frequency = cycles * clock / samples
    return (lambda time: amplitude * np.sin(2 * np.pi * frequency * time)), frequency


# SPECTRUM
def check_record(codes, samples, cycles):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size != samples:
        raise RecordError(f"record holds {codes.size} codes, expected {samples}")
    if not np.issubdtype(codes.dtype, np.integer) or codes.min() < 0 or codes.max() > POINTS:
        raise RecordError(f"record holds values that are no codes of 0 to {POINTS}")
    if not 0 < cycles < samples / 2 or math.gcd(cycles, samples) != 1:
        raise RecordError(f"{cycles} cycles in {samples} samples is no coherent record")
    return codes


def harmonic_bins(cycles, samples, harmonics=HARMONICS):
    """Bin of each harmonic 2..harmonics after folding into 0..samples/2."""
    folded = (np.arange(2, harmonics + 1) * cycles) % samples
    return np.minimum(folded, samples - folded)


def power_spectrum(codes):
    """One-sided power of bins 0..N/2 in codes squared, DC left out."""
    codes = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:] *= 2
    if codes.size % 2 == 0:
        power[-1] /= 2
    power[0] = 0
    return power


def spectrum_figures(codes, samples=SAMPLES, cycles=CYCLES):
    """SNDR, SFDR and ENOB of a coherent sine record, without a window.

    The tone must fill its own bin: the largest bin must be the tone's, and the bins
    beside it must hold less than LEAKAGE_LIMIT_DB of its power, which a record cut
    short or a tone off its bin by a hundredth of a bin does not meet.
    """
    power = power_spectrum(check_record(codes, samples, cycles))

    peak = int(np.argmax(power))
    if peak != cycles:
        raise RecordError(f"largest bin is {peak}, the tone of {cycles} cycles is not there")

    tone = power[cycles]
    beside = [cycles + offset for offset in (-2, -1, 1, 2)]
    beside = [index for index in beside if index not in set(harmonic_bins(cycles, samples))]
    leakage = 10 * np.log10(power[beside].max() / tone)
    if leakage > LEAKAGE_LIMIT_DB:
        raise RecordError(f"record is not coherent: {leakage:.1f} dB beside the tone, limit {LEAKAGE_LIMIT_DB:g} dB")

    rest = power.sum() - tone
    spurs = np.delete(power, cycles)
    sndr = 10 * np.log10(tone / rest)
    return {
        "sndr_db": sndr,
        "sfdr_db": 10 * np.log10(tone / spurs.max()),
        "enob": (sndr - 1.76) / 6.02,
    }


def worst(values):
    """Largest magnitude, nan ignored."""
    values = np.abs(np.asarray(values, dtype=float))
    if np.all(np.isnan(values)):
        raise RecordError("no value to take the worst of")
    return float(np.nanmax(values))


def parameter_figures(parameters):
    """Summary of the parameters that the model used, in mV, ns, ps and uV."""
    p = parameters
    ideal = ideal_thresholds(p.lsb)
    return {
        "lsb_mv": p.lsb * 1e3,
        "trip_offset_sigma_mv": float(np.std(p.trip_points() - ideal) * 1e3),
        "trip_offset_max_mv": worst(p.trip_points() - ideal) * 1e3,
        "preamp_offset_sigma_mv": float(np.std(p.thresholds - ideal) * 1e3),
        "latch_offset_sigma_mv": float(np.std(p.latch_offsets) * 1e3),
        "gain_direct_min": float(p.gains[0::2].min()),
        "gain_interpolated_min": float(p.gains[1::2].min()),
        "clamp_min_mv": float(min(-p.clamp_low.max(), p.clamp_high.min()) * 1e3),
        "time_constant_ns": p.time_constant * 1e9,
        "noise_estimate_uv": p.noise_rms * 1e6,
        "supply_vdda_max_mv_per_v": worst(p.supply_vdda) * 1e3,
        "supply_vssa_max_mv_per_v": worst(p.supply_vssa) * 1e3,
        "sampling_delay_ps": p.sampling_delay * 1e12,
    }


# HISTOGRAM
def sine_histogram(codes, samples=SAMPLES, cycles=CYCLES):
    """DNL of each code and INL of each transition, in LSB, from the histogram of a
    coherent sine record.

    Transition k lies at -cos(pi H_k / N) of the sine's amplitude, where H_k counts
    the samples below code k. Codes that the sine fills on both sides get a DNL
    against their mean width. The INL of a transition is its distance from the
    straight line through the first and last transitions that the sine crosses.
    The others read nan. dnl[k] is code k (0..63), inl[k] is transition k + 1.
    """
    codes = check_record(codes, samples, cycles)
    counts = np.bincount(codes, minlength=POINTS + 1)
    below = np.cumsum(counts)[:-1]
    crossed = np.nonzero((below > 0) & (below < samples))[0]
    if len(crossed) < 3 or np.any(np.diff(crossed) != 1):
        raise RecordError("the sine crosses fewer than three transitions, or not a run of them")
    transitions = np.full(POINTS, np.nan)
    transitions[crossed] = -np.cos(np.pi * below[crossed] / samples)

    first, last = crossed[0], crossed[-1]
    width = (transitions[last] - transitions[first]) / (last - first)
    dnl = np.full(POINTS + 1, np.nan)
    dnl[first + 1:last + 1] = np.diff(transitions[first:last + 1]) / width - 1
    inl = (transitions - transitions[first]) / width - (np.arange(POINTS) - first)
    return dnl, inl


# BLOCK SIMULATIONS
SWEEP_SPAN = 0.27
SWEEP_STEP = 0.5e-3
SUPPLY_STEP = 10e-3
LATCH_BRACKET = 24e-3
LATCH_TRIALS = 8
LATCH_SOURCE = "15k"  # a preamp output with its wire, as in the latch offset bench
LATCH_LOAD = "40f"
NOISE_PREAMP = 15  # reference at -1 LSB, next to mid-scale
RPPD_NOISE_TOLERANCE = 0.2
FATAL = re.compile(r"\berror|aborted|timestep too small|failed!|no convergence", re.IGNORECASE)
DONE = "model_deck_done"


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


def array_circuit(supply_step=False):
    """Ladder, bias and the 32 preamps, with the input and reference pins driven as in the benches."""
    lines = [
        "* SUPPLIES, REFERENCES AND BIAS",
        "vdda_dc vdda_src 0 {vdd}",
        "vdda_step vdda vdda_src 0",
        "vssa_step vssa 0 0",
        "vrefh_dc vrefh_src 0 0.925",
        "vrefl_dc vrefl_src 0 0.675",
        "rrefh vrefh_src vrefh 10",
        "rrefl vrefl_src vrefl 10",
        "ibias_dc 0 ibias 20u",
        "ribias ibias 0 10meg",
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
        "xbias ibias vrefl vbn vbp vdda vssa bias",
    ]
    for j in range(PREAMPS):
        lines.append(f"xpre{j} vinp vinn t{j} t{PREAMPS - 1 - j} p{j} n{j} vbn vbp vdda vssa preamp")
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


def sweep_array(blocks):
    """DC transfer of every preamp output over the input range, at the corner's supply
    and with vdda or vssa raised by SUPPLY_STEP."""
    columns = sweep_columns()
    sweep = f"dc vdiff {-SWEEP_SPAN} {SWEEP_SPAN} {SWEEP_STEP}"
    control = [
        ".control",
        "* Straight to gmin stepping, as a plain Newton start can find a false bias point at fast.",
        "option noopiter",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(name[2:-1] for name in columns),
        sweep,
        "wrdata sweep_nominal.txt " + " ".join(columns),
        f"alter vdda_step dc = {SUPPLY_STEP}",
        sweep,
        "wrdata sweep_vdda.txt " + " ".join(columns),
        "alter vdda_step dc = 0",
        f"alter vssa_step dc = {SUPPLY_STEP}",
        sweep,
        "wrdata sweep_vssa.txt " + " ".join(columns),
        f"echo {DONE}",
        ".endc",
    ]
    blocks.run("sweep", blocks.deck("lahflash6 model, preamp array DC sweep",
                                    preamp_source(blocks.netlist) + array_circuit() + control))
    return {case: read_sweep(blocks.folder / f"sweep_{case}.txt") for case in SWEEP_CASES}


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
    lines.append(".ic " + " ".join(f"v(o{point})=0 v(ob{point})={{vdd}}" for point in range(POINTS)))
    return lines


def latch_offsets(blocks, common_modes):
    """Trip point of each latch at its input by bisection, all 63 in each trial, and the
    delay from the clock pin's falling edge to the opening of the isolation switches."""
    control = [
        ".control",
        "option noopiter",
        "option rshunt=1e12",
        "save clk s sb " + " ".join(f"o{point}" for point in range(POINTS)),
        f"let low = vector({POINTS})*0 - {LATCH_BRACKET}",
        f"let high = vector({POINTS})*0 + {LATCH_BRACKET}",
        "let undecided = 0",
        "let trials = 0",
        f"while trials < {LATCH_TRIALS}",
        "  let middle = (low + high)/2",
    ]
    for point in range(POINTS):
        control += [f"  let level = middle[{point}]", f"  alter vd{point} dc = $&level"]
    control += [
        "  tran 50p 5n",
        "  let rows = length(time)",
        "  let half = v(s)[0]/2",
        "  meas tran clock_fall when v(clk)=half fall=1",
        "  meas tran switch_fall when v(s)=half fall=1",
        "  meas tran switch_rise when v(sb)=half rise=1",
        "  let opening = (switch_fall + switch_rise)/2 - clock_fall",
        f"  let decisions = vector({POINTS})*0",
        f"  let margins = vector({POINTS})*0",
    ]
    for point in range(POINTS):
        control += [
            f"  let decisions[{point}] = v(o{point})[rows - 1] gt half",
            f"  let margins[{point}] = abs(v(o{point})[rows - 1] - half)",
        ]
    control += [
        "  set lastplot = $curplot",
        "  setplot const",
        "  let decided = {$lastplot}.decisions",
        f"  let undecided = undecided + mean({{$lastplot}}.margins lt {{$lastplot}}.half/2)*{POINTS}",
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
    for point in range(POINTS):
        control += [
            f"let low_uv = low[{point}]*1e6",
            f"let high_uv = high[{point}]*1e6",
            f"echo latch_trip {point} $&low_uv $&high_uv",
        ]
    control += [f"echo {DONE}", ".endc"]

    lines = blocks.run("latches", blocks.deck("lahflash6 model, latch offsets by bisection",
                                              latch_circuit(common_modes) + control))
    return read_latch_log(lines)


def read_latch_log(lines):
    """Latch offsets, sampling delay and undecided trials from the bisection's log."""
    bounds = read_values(lines, "latch_trip", POINTS) * 1e-6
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
        "xbias ibias vrefl vbn vbp vdda vssa bias",
        "cvbp vbp vdda 24p   ; bleed gates of the other preamps and strap, as in the preamp bench",
        "cvbn vbn vssa 60p   ; tail gates of the other preamps and strap",
        f"xs vinp vinn t{j - 1} t{PREAMPS - j} t{j} t{PREAMPS - 1 - j} vbn vbp track 0 0 track"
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
        "let response = mag(v(outp) - v(outn))",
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


def simulate(blocks):
    """Model parameters of the corner and mismatch sample that blocks simulates."""
    points = preamp_points(sweep_array(blocks))
    offsets, delay, undecided = latch_offsets(blocks, points["common_modes"])
    preamp = preamp_noise(blocks)
    return Parameters(
        lsb=points["lsb"], thresholds=points["thresholds"], gains=points["gains"],
        clamp_low=points["clamp_low"], clamp_high=points["clamp_high"], latch_offsets=offsets,
        time_constant=preamp["time_constant"], noise_rms=preamp["noise_rms"],
        supply_vdda=points["supply_vdda"], supply_vssa=points["supply_vssa"], sampling_delay=delay,
        notes={"latch_common_modes": points["common_modes"], "undecided_trials": undecided,
               "preamp_gain_ac": preamp["gain"], "rppd_noise_ratio": preamp["rppd_noise_ratio"]},
    )


# AGREEMENT WITH THE TRANSISTOR RAMP
def ramp_conversions(record, segment, latency=2):
    """Conversions of the quiet pass of one ramp segment, checked as the ramp measurement
    checks them: their number, and each level at its place in pin LSB."""
    layout = ramp.Layout(segment, 1)
    return layout, ramp.conversions(record, layout, latency)


def ramp_source(record, conversions, lsb):
    """The bench's differential source voltage from the record, in time from the first
    sampling edge, scaled from the record's pin LSB at each edge to the model's lsb."""
    time = record.time - conversions.edges[0]
    edges = conversions.edges - conversions.edges[0]
    vdiff = record.column("v(srcp)") - record.column("v(srcn)")
    scale = np.interp(time, edges, lsb / conversions.lsb)
    return lambda instants: np.interp(instants, time, vdiff * scale)


def ramp_codes(parameters, record, conversions):
    """Model codes, without comparator noise, of every conversion of the record."""
    edges = conversions.edges
    clock = (len(edges) - 1) / (edges[-1] - edges[0])
    source = ramp_source(record, conversions, parameters.lsb)
    return convert(parameters, source, len(edges), clock=clock, noise=False)


def compare_codes(model_codes, transistor_codes):
    """Share of equal codes in percent and the largest difference, over two code lists
    of the same conversions."""
    lists = []
    for name, codes in (("model", model_codes), ("transistor", transistor_codes)):
        codes = np.asarray(codes)
        if codes.ndim != 1 or codes.size == 0:
            raise RecordError(f"the {name} codes are no list of conversions")
        if not np.issubdtype(codes.dtype, np.integer) or codes.min() < 0 or codes.max() > POINTS:
            raise RecordError(f"the {name} codes hold values that are no codes of 0 to {POINTS}")
        lists.append(codes)
    model_codes, transistor_codes = lists
    if model_codes.size != transistor_codes.size:
        raise RecordError(f"{model_codes.size} model codes against {transistor_codes.size} transistor codes")

    difference = model_codes - transistor_codes
    equal = int(np.count_nonzero(difference == 0))
    return {
        "equal_pct": 100.0 * equal / difference.size,
        "max_diff_lsb": int(np.max(np.abs(difference))),
        "compared": int(difference.size),
        "equal": equal,
        "model_above": int(np.count_nonzero(difference > 0)),
        "model_below": int(np.count_nonzero(difference < 0)),
    }
