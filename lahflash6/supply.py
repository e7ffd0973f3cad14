import numpy as np

from . import cli
from .conversion import Conversions
from .record import RecordError, load


def measure(record, conversions, groups=2, gap=0, start=0.0, latency=2):
    """Group 0 is the quiet run, groups 1 and up repeat its levels with supply noise."""
    if groups < 2:
        raise RecordError("at least one noisy group is needed")

    result = Conversions(record, start, latency)
    stride = conversions + gap
    result.require(stride * (groups - 1) + conversions)
    quiet = result.code[:conversions]

    worst = (-1, 0, 0)
    for group in range(1, groups):
        noisy = result.code[group * stride:group * stride + conversions]
        shift = np.abs(noisy - quiet)
        index = int(np.argmax(shift))
        if shift[index] > worst[0]:
            worst = (int(shift[index]), group, index)

    return {"max_shift_lsb": worst[0], "worst_group": worst[1], "worst_conversion": worst[2]}


def main(argv=None):
    arguments = cli.parser("supply", "Largest code shift of noisy groups against the quiet group of the same levels.")
    arguments.add_argument("--conversions", type=int, required=True, help="conversions in each group")
    arguments.add_argument("--groups", type=int, default=2, help="groups in the record, the quiet one included")
    arguments.add_argument("--gap", type=int, default=0, help="conversions skipped between groups")
    arguments.add_argument("--start", type=cli.seconds, default=0.0)
    arguments.add_argument("--latency", type=int, default=2)
    options = arguments.parse_args(argv)
    cli.run(
        "supply",
        lambda: measure(
            load(options.record), options.conversions, options.groups, options.gap, options.start, options.latency
        ),
    )


if __name__ == "__main__":
    main()
