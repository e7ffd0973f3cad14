import numpy as np

PERIOD = 12.5e-9
EDGE = 100e-12
STEP = 25e-12
FIRST_FALL = 20e-9
COMMON_MODE = 0.8


def ideal_reference(level, vrefh=0.925, vrefl=0.675):
    """Ideal code by rounding, kept apart from the package's threshold count."""
    lsb = (vrefh - vrefl) / 32
    return int(np.clip(np.floor(level / lsb + 32), 0, 63))


def clock(time, high=1.2, first_fall=FIRST_FALL, period=PERIOD):
    """Track high, falling at first_fall + n * period, rising half a period later."""
    phase = np.mod(time - first_fall + EDGE / 2, period)
    rising = period / 2
    wave = np.where(phase < EDGE, 1 - phase / EDGE, 0.0)
    wave = np.where((phase >= EDGE) & (phase < rising), 0.0, wave)
    wave = np.where((phase >= rising) & (phase < rising + EDGE), (phase - rising) / EDGE, wave)
    wave = np.where(phase >= rising + EDGE, 1.0, wave)
    return high * np.where(time < first_fall - EDGE / 2, 1.0, wave)


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    header = " " + "  ".join(f"{name:<16}" for name in names)
    np.savetxt(path, data, fmt="% .10e", delimiter="  ", header=header, comments="")
    return path


def converter_record(path, levels, codes=None, latency=2, vrefh=0.925, vrefl=0.675, tail=1, extra=None):
    """Record of a converter whose code for conversion n appears just after the rising
    edge that precedes falling edge n + latency. The input moves a quarter period after
    each sampling edge, so a rising-edge sample sees the next level."""
    levels = np.asarray(levels, dtype=float)
    if codes is None:
        codes = [ideal_reference(level, vrefh, vrefl) for level in levels]
    codes = np.asarray(codes, dtype=int)

    count = len(levels) + latency + tail
    time = np.arange(0.0, FIRST_FALL + count * PERIOD, STEP)
    n = np.floor((time - FIRST_FALL - PERIOD / 4) / PERIOD).astype(int) + 1
    level = levels[np.clip(n, 0, len(levels) - 1)]

    # Code of conversion m from 0.3 ns after the rising edge before falling edge m + latency
    shown = np.floor((time - FIRST_FALL - PERIOD / 2 - 300e-12) / PERIOD).astype(int) - latency + 1
    code = np.where(shown >= 0, codes[np.clip(shown, 0, len(codes) - 1)], 0)

    columns = {
        "time": time,
        "v(clk)": clock(time),
        "v(srcp)": COMMON_MODE + level / 2,
        "v(srcn)": COMMON_MODE - level / 2,
        "v(vrefh)": np.full_like(time, vrefh),
        "v(vrefl)": np.full_like(time, vrefl),
    }
    for bit in range(6):
        columns[f"v(code{bit})"] = ((code >> bit) & 1).astype(float)
    columns.update(extra(time) if extra else {})
    return write(path, columns)


def ramp_levels(count=132, lsb=0.25 / 32):
    """Half-LSB steps placed a quarter LSB from the thresholds, bottom to top."""
    return (np.arange(count) * 0.5 - 32.25) * lsb


def pin_columns(time):
    """Supplies, reference pins and bias at steady currents, 6.085 mW at the nominal pins."""
    return {
        "v(vdda)": np.full_like(time, 1.2),
        "i(vsense_dda)": np.full_like(time, 5e-3),
        "v(vssa)": np.zeros_like(time),
        "i(vsense_ssa)": np.full_like(time, -5e-3),
        "i(vsense_refh)": np.full_like(time, 0.3e-3),
        "i(vsense_refl)": np.full_like(time, -0.3e-3),
        "v(ibias)": np.full_like(time, 0.5),
        "i(vsense_bias)": np.full_like(time, 20e-6),
    }


def staircase(segment, passes, levels, warm, hold):
    """Staircase index of each conversion of a ramp run, written out pass by pass."""
    first = 0 if segment == 1 else 132 - levels
    indices = [first] * warm
    for _ in range(passes):
        indices += [first] * hold + [first + step for step in range(levels)]
    return indices


def ramp_record(path, segment=1, passes=2, levels=12, warm=3, hold=2, codes=None, vrefh=0.925, vrefl=0.675,
                pins=pin_columns):
    """Record of a ramp run whose levels sit a quarter of the pin LSB from the pin thresholds."""
    lsb = (vrefh - vrefl) / 32
    volts = [(-32.75 + 0.5 * index) * lsb for index in staircase(segment, passes, levels, warm, hold)]
    return converter_record(path, volts, codes, vrefh=vrefh, vrefl=vrefl, tail=0, extra=pins)


def ramp_codes(segment=1, passes=2, levels=12, warm=3, hold=2, vrefh=0.925, vrefl=0.675):
    lsb = (vrefh - vrefl) / 32
    return [ideal_reference((-32.75 + 0.5 * index) * lsb, vrefh, vrefl)
            for index in staircase(segment, passes, levels, warm, hold)]
