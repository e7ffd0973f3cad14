import json
import math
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
    drawn_offsets: np.ndarray = None
    input_time_constant: float = 0.0
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.drawn_offsets is None:
            self.drawn_offsets = np.zeros(POINTS)
        for name in ("thresholds", "gains", "clamp_low", "clamp_high", "latch_offsets", "supply_vdda", "supply_vssa",
                     "drawn_offsets"):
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
        if not (math.isfinite(self.input_time_constant) and self.input_time_constant >= 0):
            raise RecordError("the input time constant must be finite and not negative")

    def trip_points(self):
        """Static trip points at the input, latch offsets and the drawn slice's own shift included."""
        return self.thresholds + self.drawn_offsets + self.latch_offsets / self.gains

    @classmethod
    def ideal(cls, lsb, gain=8.0, clamp=0.6, time_constant=1e-12):
        """A converter whose trip points are the ideal thresholds."""
        ones = np.ones(POINTS)
        return cls(lsb, ideal_thresholds(lsb), gain * ones, -clamp * ones, clamp * ones,
                   0 * ones, time_constant, 0.0, 0 * ones, 0 * ones)


# PARAMETER FILE
ARRAYS = ("thresholds", "gains", "clamp_low", "clamp_high", "latch_offsets", "supply_vdda", "supply_vssa",
          "drawn_offsets")
SCALARS = ("lsb", "time_constant", "noise_rms", "sampling_delay", "input_time_constant")


def write_parameters(path, parameters):
    """Every parameter of the model in a JSON file, so that a later conversion uses the
    block runs of a bench run without running them again."""
    record = {name: float(getattr(parameters, name)) for name in SCALARS}
    record.update({name: [float(value) for value in getattr(parameters, name)] for name in ARRAYS})
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such parameter file")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: not a parameter file ({error.msg})") from None
    missing = [name for name in SCALARS + ARRAYS if name not in record]
    if missing:
        raise RecordError(f"{path}: no parameter {missing[0]}")
    try:
        values = {name: float(record[name]) for name in SCALARS}
        values.update({name: np.asarray(record[name], dtype=float) for name in ARRAYS})
    except (TypeError, ValueError):
        raise RecordError(f"{path}: a parameter is not numeric") from None
    return Parameters(**values)


def square_supply(time, peak=SUPPLY_PEAK, frequency=SUPPLY_FREQUENCY, edge=SUPPLY_EDGE):
    """Square wave of the given peak with straight edges, starting low."""
    phase = np.mod(time * frequency, 1.0) / frequency
    half = 0.5 / frequency
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - half) / edge, 0, 1)
    return peak * (2 * (rise - fall) - 1)


def one_pole(values, time_constant, step):
    """values through a one-pole low-pass, settled at its first value. Exact for an input
    held over each step at its midpoint value; a zero time constant passes values on."""
    values = np.asarray(values, dtype=float)
    if time_constant <= 0:
        return values
    decay = math.exp(-step / time_constant)
    output, _ = signal.lfilter([1 - decay], [1, -decay], values, zi=decay * values[:1])
    return output


def convert(parameters, source, samples, clock=CLOCK, supply=None, noise=True, seed=1, substeps=32, lead=64):
    """Output codes of the model for the input source(time), one a sampling instant.

    The input first passes the input network's own pole. Each point's preamp is then
    a clamp and one pole: the latch input x follows clip(A (v - T), low, high) with the
    preamp's time constant, where T moves with the supply by its sensitivity and
    holds the drawn slice's own shift. The preamp is never reset, so its state runs
    on from one conversion to the next. At each sampling instant the latch decides
    x + A n > latch offset, with n the input-referred comparator noise, and the code
    counts the ones of the 63 decisions. Sample i is taken at i/clock + sampling_delay
    on the source's time axis.
    """
    p = parameters
    step = 1.0 / clock / substeps
    count = (samples + lead) * substeps
    middle = p.sampling_delay + (np.arange(count) + 0.5 - lead * substeps) * step
    instants = np.arange(lead, lead + samples) * substeps - 1
    vin = one_pole(source(middle), p.input_time_constant, step)
    if supply is None:
        vdda = vssa = np.zeros(count)
    else:
        vdda, vssa = supply(middle)

    rng = np.random.default_rng(seed)
    ones = np.zeros(samples, dtype=int)
    for point in range(POINTS):
        threshold = (p.thresholds[point] + p.drawn_offsets[point]
                     + p.supply_vdda[point] * vdda + p.supply_vssa[point] * vssa)
        drive = np.clip(p.gains[point] * (vin - threshold), p.clamp_low[point], p.clamp_high[point])
        sampled = one_pole(drive, p.time_constant, step)[instants]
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
        "input_time_constant_ns": p.input_time_constant * 1e9,
        "drawn_d0_mv": p.drawn_offsets[0] * 1e3,
        "drawn_i0_mv": p.drawn_offsets[1] * 1e3,
        "drawn_d1_mv": p.drawn_offsets[2] * 1e3,
        "drawn_i1_mv": p.drawn_offsets[3] * 1e3,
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


def agreement_figures(model_codes, ideal_codes, transistor_codes):
    """The model's agreement with the transistor codes, and beside it the agreement of
    the ideal quantiser for the same levels. Only a model that beats the ideal
    quantiser shows that it follows the converter's own errors."""
    model = compare_codes(model_codes, transistor_codes)
    ideal = compare_codes(ideal_codes, transistor_codes)
    return {
        **model,
        "ideal_equal_pct": ideal["equal_pct"],
        "ideal_max_diff_lsb": ideal["max_diff_lsb"],
        "model_gain_pct": model["equal_pct"] - ideal["equal_pct"],
    }
