import numpy as np

from . import cli, model
from .conversion import Conversions
from .record import RecordError, load

# The step bench's warm-up conversions, and the model's steps a period for an input
# edge of 0.5 ns that falls 0.25 ns before a sampling instant.
WARM = 6
SUBSTEPS = 256


def model_codes(parameters, record, conversions, substeps=SUBSTEPS):
    """Model codes, without comparator noise, of every conversion of a step record."""
    edges = conversions.edges
    clock = (len(edges) - 1) / (edges[-1] - edges[0])
    source = model.ramp_source(record, conversions, parameters.lsb)
    return model.convert(parameters, source, len(edges), clock=clock, noise=False, substeps=substeps)


def second_errors(codes, edges, steps):
    """Code of the second conversion begun after each step against the last one before
    the next step, as the step measurement takes it."""
    errors = []
    steps = sorted(steps)
    for number, step in enumerate(steps):
        end = steps[number + 1] if number + 1 < len(steps) else np.inf
        after = np.nonzero((edges > step) & (edges < end))[0]
        if len(after) < 2:
            raise RecordError(f"fewer than two conversions after the step at {step * 1e9:g} ns")
        errors.append(int(codes[after[1]]) - int(codes[after[-1]]))
    return errors


def compare(parameters, record, steps, warm=WARM, latency=2):
    conversions = Conversions(record, 0.0, latency)
    conversions.require(warm + 2)
    codes = model_codes(parameters, record, conversions)
    judged = np.arange(warm, len(conversions))
    figures = model.compare_codes(codes[judged], conversions.code[judged])
    transistor = second_errors(conversions.code, conversions.edges, steps)
    modelled = second_errors(codes, conversions.edges, steps)
    rows = [(int(index), conversions.edges[index] * 1e9, conversions.level[index] / conversions.lsb[index],
             int(conversions.code[index]), int(codes[index])) for index in judged]
    return figures, transistor, modelled, rows


def main(argv=None):
    arguments = cli.parser("model_step", "Model codes against the transistor codes of the step bench.")
    arguments.add_argument("--parameters", required=True, help="model_parameters.json of a model bench run")
    arguments.add_argument("--steps", required=True, help="step times, comma separated (106.05e-9,206.05e-9)")
    arguments.add_argument("--warm", type=int, default=WARM, help="first conversions left out")
    options = arguments.parse_args(argv)
    steps = [cli.seconds(text) for text in options.steps.split(",") if text.strip()]

    def measure():
        parameters = model.read_parameters(options.parameters)
        figures, transistor, modelled, rows = compare(parameters, load(options.record), steps, options.warm)
        print("conversion  edge_ns  level_lsb  transistor  model  difference")
        for index, edge, level, code, modelled_code in rows:
            print(f"{index:10d}  {edge:7.2f}  {level:9.2f}  {code:10d}  {modelled_code:5d}  {modelled_code - code:+10d}")
        print("transistor codes: " + " ".join(str(row[3]) for row in rows))
        print("model codes:      " + " ".join(str(row[4]) for row in rows))
        print("differences:      " + " ".join(f"{row[4] - row[3]:+d}" for row in rows))
        result = {**figures}
        for number, (measured, predicted) in enumerate(zip(transistor, modelled), start=1):
            result[f"transistor_step{number}_error_lsb"] = measured
            result[f"model_step{number}_error_lsb"] = predicted
        return result

    cli.run("model_step", measure)


if __name__ == "__main__":
    main()
