import numpy as np

from . import cli
from .conversion import falling_edges
from .record import RecordError, load


def _integral(time, value, begin, end):
    inside = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[inside], [end]))
    values = np.interp(points, time, value)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def measure(record, pairs, periods, start=0.0):
    """Mean of the summed v*i over whole clock periods, each current flowing into its pin."""
    if not pairs:
        raise RecordError("no voltage and current pair given")

    edges = falling_edges(record.time, record.column("v(clk)"), start)
    if len(edges) < periods + 1:
        raise RecordError(
            f"{record.path}: {max(len(edges) - 1, 0)} whole clock periods after {start:g} s, "
            f"{periods} asked (record truncated?)"
        )
    begin, end = edges[0], edges[periods]

    power = np.zeros_like(record.time)
    for voltage, current in pairs:
        sign = -1.0 if current.startswith("-") else 1.0
        power += record.column(voltage) * sign * record.column(current.lstrip("-"))

    return {"analog_mw": _integral(record.time, power, begin, end) / (end - begin) * 1e3}


def main(argv=None):
    arguments = cli.parser("power", "Mean power delivered at the listed pins over whole clock periods.")
    arguments.add_argument(
        "--pair", nargs=2, action="append", metavar=("VOLTAGE", "CURRENT"), default=[],
        help="columns of a pin voltage and the current into that pin; a leading - on the current negates it",
    )
    arguments.add_argument("--periods", type=int, required=True)
    arguments.add_argument("--start", type=cli.seconds, default=0.0)
    options = arguments.parse_args(argv)
    cli.run("power", lambda: measure(load(options.record), options.pair, options.periods, options.start))


if __name__ == "__main__":
    main()
