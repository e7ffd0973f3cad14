import numpy as np

from . import cli
from .conversion import Conversions
from .record import RecordError, load


def measure(record, steps, conversions=4, latency=2, labels=None):
    """Second conversion after each step against the last one before the next step.
    Each step's error is printed as error_LABEL_lsb, labels in the order of the steps."""
    if not steps:
        raise RecordError("no step times given")
    labels = list(labels) if labels else [str(number + 1) for number in range(len(steps))]
    if len(labels) != len(steps):
        raise RecordError(f"{len(labels)} labels for {len(steps)} steps")
    order = np.argsort(steps)
    steps = [steps[index] for index in order]
    labels = [labels[index] for index in order]

    result = Conversions(record, 0.0, latency)
    worst = (-1, 0.0)
    each = {}
    for number, step in enumerate(steps):
        end = steps[number + 1] if number + 1 < len(steps) else np.inf
        after = np.nonzero((result.edges > step) & (result.edges < end))[0]
        if len(after) < max(conversions, 2):
            raise RecordError(
                f"{record.path}: {len(after)} complete conversions after the step at {step:g} s, "
                f"{max(conversions, 2)} asked (record truncated?)"
            )
        error = abs(int(result.code[after[1]]) - int(result.code[after[-1]]))
        each[f"error_{labels[number]}_lsb"] = error
        if error > worst[0]:
            worst = (error, step)

    return {"error_lsb": worst[0], "worst_step_ns": worst[1] * 1e9, **each}


def main(argv=None):
    arguments = cli.parser("step", "Settling of the code after input steps.")
    arguments.add_argument("--steps", required=True, help="step times, comma separated (250n,750n)")
    arguments.add_argument("--conversions", type=int, default=4, help="complete conversions needed after each step")
    arguments.add_argument("--latency", type=int, default=2)
    arguments.add_argument("--labels", help="a name for each step, comma separated (up,down)")
    options = arguments.parse_args(argv)
    steps = [cli.seconds(text) for text in options.steps.split(",") if text.strip()]
    labels = [text.strip() for text in options.labels.split(",")] if options.labels else None
    cli.run("step", lambda: measure(load(options.record), steps, options.conversions, options.latency, labels))


if __name__ == "__main__":
    main()
