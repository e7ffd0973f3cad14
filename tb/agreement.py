import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lahflash6 import blocks, cli, model  # noqa: E402
from lahflash6.conversion import ideal_codes  # noqa: E402
from lahflash6.record import RecordError, load  # noqa: E402

DECK = ROOT / "tb" / "agreement.sp"


def setting(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise RecordError(f"{name} is not set; run this bench through signoff")
    return value


def segment_number():
    text = setting("SIGNOFF_SEGMENT")
    try:
        value = float(text)
    except ValueError:
        value = None
    if value not in (1.0, 2.0):
        raise RecordError(f"SIGNOFF_SEGMENT = {text}: the ramp has segments 1 and 2")
    return int(value)


# TRANSISTOR DECK
def transistor_deck(runs, segment):
    return blocks.project_deck(runs, DECK, [f".param segment={segment}"])


def write_codes(path, conversions, model_codes, judged):
    columns = {
        "conversion": judged,
        "level_lsb": conversions.level[judged] / conversions.lsb[judged],
        "ideal": conversions.ideal[judged],
        "transistor": conversions.code[judged],
        "model": model_codes[judged],
    }
    data = np.column_stack(list(columns.values()))
    np.savetxt(path, data, fmt=["%d", "%.4f", "%d", "%d", "%d"], delimiter="  ", header="  ".join(columns),
               comments="")


def measure():
    runs = blocks.Blocks(setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"), setting("SIGNOFF_DIR"),
                         setting("SIGNOFF_VDD"))
    segment = segment_number()

    # MODEL BLOCKS
    start = time.monotonic()
    parameters = blocks.simulate(runs)
    print(f"The model's block simulations took {time.monotonic() - start:.0f} s.")

    # TRANSISTOR SEGMENT
    start = time.monotonic()
    runs.run("agreement", transistor_deck(runs, segment))
    print(f"The transistor segment took {(time.monotonic() - start) / 60:.1f} min.")

    # COMPARISON
    record = load(runs.folder / "agreement.txt")
    layout, conversions = model.ramp_conversions(record, segment)
    model_codes = model.ramp_codes(parameters, record, conversions)
    judged = layout.judged(1)
    write_codes(runs.folder / "agreement_codes.txt", conversions, model_codes, judged)

    figures = model.agreement_figures(model_codes[judged], conversions.ideal[judged], conversions.code[judged])
    model_ideal = ideal_codes(conversions.level[judged] / conversions.lsb[judged] * parameters.lsb, parameters.lsb)
    return {
        **figures,
        "transistor_max_error_lsb": int(np.max(np.abs(conversions.code[judged] - conversions.ideal[judged]))),
        "model_max_error_lsb": int(np.max(np.abs(model_codes[judged] - model_ideal))),
        "pin_lsb_mv": float(np.median(conversions.lsb[judged]) * 1e3),
        "model_lsb_mv": parameters.lsb * 1e3,
        "trip_offset_max_mv": model.worst(parameters.trip_points() - model.ideal_thresholds(parameters.lsb)) * 1e3,
        "time_constant_ns": parameters.time_constant * 1e9,
        "input_time_constant_ns": parameters.input_time_constant * 1e9,
        "drawn_d0_mv": parameters.drawn_offsets[0] * 1e3,
        "drawn_i0_mv": parameters.drawn_offsets[1] * 1e3,
        "drawn_d1_mv": parameters.drawn_offsets[2] * 1e3,
        "drawn_i1_mv": parameters.drawn_offsets[3] * 1e3,
        "sampling_delay_ps": parameters.sampling_delay * 1e12,
    }


if __name__ == "__main__":
    cli.run("agreement", measure)
