import numpy as np

from . import cli
from .conversion import THRESHOLDS, Conversions
from .record import load


def measure(record, conversions, start=0.0, latency=2):
    result = Conversions(record, start, latency)
    result.require(conversions)
    code = result.code[:conversions]
    ideal = result.ideal[:conversions]

    seen = np.zeros(THRESHOLDS + 1, dtype=bool)
    seen[code] = True
    return {
        "max_error_lsb": int(np.max(np.abs(code - ideal))),
        "missing_codes": int(np.count_nonzero(~seen)),
        "code_reversals": int(np.count_nonzero(np.diff(code) < 0)),
    }


def main(argv=None):
    arguments = cli.parser("ramp", "Static errors of a slow input ramp against the pin-ratiometric ideal quantiser.")
    arguments.add_argument("--conversions", type=int, required=True)
    arguments.add_argument("--start", type=cli.seconds, default=0.0, help="first sampling edge at or after this time")
    arguments.add_argument("--latency", type=int, default=2, help="conversions from sampling edge to code edge")
    options = arguments.parse_args(argv)
    cli.run("ramp", lambda: measure(load(options.record), options.conversions, options.start, options.latency))


if __name__ == "__main__":
    main()
