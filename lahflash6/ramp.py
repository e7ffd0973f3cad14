import argparse

import numpy as np

from . import cli
from .conversion import Conversions
from .record import RecordError, load

# Layout of tb/ramp.sp, whose staircase has 132 levels of -32.75 + 0.5 i pin LSB
WARM = 6
HOLD = 2
LEVELS = 67
STAIRCASE = 132
MAX_PASSES = 4
LEVEL_TOLERANCE = 0.1  # pin LSB

# Pin voltage, current into the pin
PINS = (
    ("v(vdda)", "i(vsense_dda)"),
    ("v(vssa)", "i(vsense_ssa)"),
    ("v(vrefh)", "i(vsense_refh)"),
    ("v(vrefl)", "i(vsense_refl)"),
    ("v(ibias)", "i(vsense_bias)"),
)


class Layout:
    """Which conversions of a run hold which level, for one segment and number of passes."""

    def __init__(self, segment, passes, levels=LEVELS, warm=WARM, hold=HOLD):
        if segment not in (1, 2):
            raise RecordError(f"segment {segment}: the ramp has segments 1 and 2")
        if not 1 <= passes <= MAX_PASSES:
            raise RecordError(f"passes {passes}: the ramp makes 1 to {MAX_PASSES} passes")
        if not 1 <= levels <= STAIRCASE or warm < 0 or hold < 0:
            raise RecordError(f"no layout of {levels} levels, {warm} warm-up and {hold} held conversions")
        self.segment, self.passes, self.levels, self.warm, self.hold = segment, passes, levels, warm, hold
        self.first = (segment - 1) * (STAIRCASE - levels)
        self.stride = hold + levels
        self.count = warm + passes * self.stride

    def start(self, number):
        """First conversion of pass number (1 ..), its held ones included."""
        return self.warm + (number - 1) * self.stride

    def judged(self, number):
        """Conversions of pass number that the figures count."""
        return np.arange(self.levels) + self.start(number) + self.hold

    def staircase(self):
        """Level of each conversion in pin LSB."""
        step = np.clip(np.arange(self.count) - self.warm, 0, None) % self.stride
        return -32.75 + 0.5 * (self.first + np.clip(step - self.hold, 0, None))


def static_figures(code, ideal):
    """Largest error, codes of the ideal range never seen and code decreases of one pass."""
    code, ideal = np.asarray(code), np.asarray(ideal)
    own = np.unique(ideal)
    return {
        "max_error_lsb": int(np.max(np.abs(code - ideal))),
        "missing_codes": int(np.count_nonzero(~np.isin(own, code))),
        "code_reversals": int(np.count_nonzero(np.diff(code) < 0)),
    }


def shift_figures(quiet, noisy):
    """Largest code move of any noisy pass against the quiet one, and each pass's own."""
    figures = {"max_shift_lsb": 0}
    for number, codes in noisy.items():
        move = np.abs(np.asarray(codes) - np.asarray(quiet))
        figures[f"pass{number}_shift_lsb"] = int(move.max())
        figures[f"pass{number}_moves"] = int(np.count_nonzero(move))
        figures["max_shift_lsb"] = max(figures["max_shift_lsb"], int(move.max()))
    return figures


def analog_power(record, begin, end):
    """Mean of v*i into each pin, summed over the pins, from begin to end, in mW."""
    time = record.time
    power = sum(record.column(voltage) * record.column(current) for voltage, current in PINS)
    inside = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[inside], [end]))
    values = np.interp(points, time, power)
    energy = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return float(energy / (end - begin) * 1e3)


def _check_count(record, found, layout):
    if found == layout.count:
        return
    told = f"segment {layout.segment} with passes = {layout.passes} makes {layout.count}"
    other = [number for number in range(1, MAX_PASSES + 1)
             if Layout(layout.segment, number, layout.levels, layout.warm, layout.hold).count == found]
    if other:
        raise RecordError(f"{record.path}: {found} complete conversions are {other[0]} passes; {told}")
    if found < layout.count:
        raise RecordError(f"{record.path}: {found} complete conversions; {told} (record truncated?)")
    raise RecordError(f"{record.path}: {found} complete conversions; {told} (passes or levels do not match)")


def _check_levels(record, result, layout):
    """Each conversion's level, in the pin LSB of its own sampling edge, where the layout puts it."""
    if not np.all(result.lsb > 0):
        raise RecordError(f"{record.path}: v(vrefh) is not above v(vrefl) at every sampling edge")
    level = result.level / result.lsb
    expected = layout.staircase()
    worst = int(np.argmax(np.abs(level - expected)))
    if not abs(level[worst] - expected[worst]) <= LEVEL_TOLERANCE:
        raise RecordError(
            f"{record.path}: conversion {worst} is at {level[worst]:.3f} pin LSB, where segment {layout.segment} "
            f"with passes = {layout.passes} puts {expected[worst]:.2f} (another segment or passes, or levels "
            "not set from the pins?)"
        )


def conversions(record, layout, latency=2):
    """The record's conversions, checked in number and in level against the layout."""
    result = Conversions(record, 0.0, latency)
    _check_count(record, len(result), layout)
    _check_levels(record, result, layout)
    return result


def measure(record, segment, passes, levels=LEVELS, warm=WARM, hold=HOLD, latency=2):
    layout = Layout(segment, passes, levels, warm, hold)
    result = conversions(record, layout, latency)

    quiet = layout.judged(1)
    figures = static_figures(result.code[quiet], result.ideal[quiet])
    if passes >= 2:
        noisy = {number: result.code[layout.judged(number)] for number in range(2, passes + 1)}
        figures |= shift_figures(result.code[quiet], noisy)

    # Whole periods of the quiet pass. The window ends at its last sampling edge, since
    # the next pass's noise starts half a period later.
    begin, end = result.edges[layout.start(1)], result.edges[layout.start(2) - 1]
    figures["analog_mw"] = analog_power(record, begin, end)
    return figures


def whole(text):
    """A whole number, also as signoff writes a parameter (2.0)."""
    try:
        value = float(text)
    except ValueError:
        value = None
    if value is None or not value.is_integer():
        raise argparse.ArgumentTypeError(f"not a whole number: {text}")
    return int(value)


def main(argv=None):
    arguments = cli.parser("ramp", "Figures of the converter bench tb/ramp.sp from one run's record.")
    arguments.add_argument("--segment", type=whole, required=True, help="1 for the lower levels, 2 for the upper")
    arguments.add_argument("--passes", type=whole, required=True, help="passes in the run, the quiet one included")
    arguments.add_argument("--levels", type=whole, default=LEVELS, help="judged conversions in a pass (nconv)")
    arguments.add_argument("--warm", type=whole, default=WARM, help="warm-up conversions (nwarm)")
    arguments.add_argument("--hold", type=whole, default=HOLD, help="held conversions at the start of a pass (nhold)")
    arguments.add_argument("--latency", type=whole, default=2, help="conversions from sampling edge to code edge")
    options = arguments.parse_args(argv)
    cli.run(
        "ramp",
        lambda: measure(load(options.record), options.segment, options.passes, options.levels, options.warm,
                        options.hold, options.latency),
    )


if __name__ == "__main__":
    main()
