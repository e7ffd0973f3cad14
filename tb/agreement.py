import os
import re
import shutil
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lahflash6 import cli, model  # noqa: E402
from lahflash6.conversion import ideal_codes  # noqa: E402
from lahflash6.record import RecordError, load  # noqa: E402

DECK = ROOT / "tb" / "agreement.sp"
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
COSIM = re.compile(r'sim_args=\["\$ROOT/([^"]+)"\]')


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
def expand(path, cells, folder):
    """Lines of a deck with the project's includes written out in place.

    Cells that signoff's netlist defines are dropped, as signoff drops them from a
    plain deck. The cosimulation image is copied into the run folder, because
    ngspice lowercases the sim_args path and the folder name holds capitals.
    """
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            target = ROOT / match.group(1)
            if not target.is_file():
                raise RecordError(f"{path}: included file {match.group(1)} is missing")
            if target.parent.name == "cells":
                if target.stem.lower() not in cells:
                    lines.append(f".include {target}")
            else:
                lines += expand(target, cells, folder)
            continue

        cosim = COSIM.search(line)
        if cosim:
            image = ROOT / cosim.group(1)
            if not image.is_file():
                raise RecordError(f"{image}: no cosimulation image (make rtl)")
            copy = folder / image.name.lower()
            shutil.copyfile(image, copy)
            line = line.replace(cosim.group(0), f'sim_args=["./{copy.name}"]')
        lines.append(line)
    return lines


def transistor_deck(blocks, segment):
    cells = {name.lower() for name in SUBCIRCUIT.findall(blocks.netlist.read_text())}
    title, *body = expand(DECK, cells, blocks.folder)
    return blocks.deck(title.lstrip("* "), body + [f".param segment={segment}"])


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
    blocks = model.Blocks(setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"), setting("SIGNOFF_DIR"),
                          setting("SIGNOFF_VDD"))
    segment = segment_number()

    # MODEL BLOCKS
    start = time.monotonic()
    parameters = model.simulate(blocks)
    print(f"The model's block simulations took {time.monotonic() - start:.0f} s.")

    # TRANSISTOR SEGMENT
    start = time.monotonic()
    blocks.run("agreement", transistor_deck(blocks, segment))
    print(f"The transistor segment took {(time.monotonic() - start) / 60:.1f} min.")

    # COMPARISON
    record = load(blocks.folder / "agreement.txt")
    layout, conversions = model.ramp_conversions(record, segment)
    model_codes = model.ramp_codes(parameters, record, conversions)
    judged = layout.judged(1)
    write_codes(blocks.folder / "agreement_codes.txt", conversions, model_codes, judged)

    figures = model.compare_codes(model_codes[judged], conversions.code[judged])
    model_ideal = ideal_codes(conversions.level[judged] / conversions.lsb[judged] * parameters.lsb, parameters.lsb)
    return {
        **figures,
        "transistor_max_error_lsb": int(np.max(np.abs(conversions.code[judged] - conversions.ideal[judged]))),
        "model_max_error_lsb": int(np.max(np.abs(model_codes[judged] - model_ideal))),
        "pin_lsb_mv": float(np.median(conversions.lsb[judged]) * 1e3),
        "model_lsb_mv": parameters.lsb * 1e3,
        "trip_offset_max_mv": model.worst(parameters.trip_points() - model.ideal_thresholds(parameters.lsb)) * 1e3,
        "time_constant_ns": parameters.time_constant * 1e9,
        "sampling_delay_ps": parameters.sampling_delay * 1e12,
    }


if __name__ == "__main__":
    cli.run("agreement", measure)
