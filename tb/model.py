import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lahflash6 import blocks, cli, model  # noqa: E402
from lahflash6.record import RecordError  # noqa: E402


def setting(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise RecordError(f"{name} is not set; run this bench through signoff")
    return value


def in_phase_supply(time):
    wave = model.square_supply(time)
    return wave, wave


def write_parameters(path, parameters):
    p = parameters
    columns = {
        "point": np.arange(1, model.POINTS + 1),
        "ideal_mv": model.ideal_thresholds(p.lsb) * 1e3,
        "threshold_mv": p.thresholds * 1e3,
        "gain": p.gains,
        "clamp_low_mv": p.clamp_low * 1e3,
        "clamp_high_mv": p.clamp_high * 1e3,
        "latch_offset_mv": p.latch_offsets * 1e3,
        "drawn_mv": p.drawn_offsets * 1e3,
        "latch_cm_v": p.notes["latch_common_modes"],
        "trip_mv": p.trip_points() * 1e3,
        "vdda_mv_per_v": p.supply_vdda * 1e3,
        "vssa_mv_per_v": p.supply_vssa * 1e3,
    }
    data = np.column_stack(list(columns.values()))
    np.savetxt(path, data, fmt="%.6g", delimiter="  ", header="  ".join(columns), comments="")


def measure():
    runs = blocks.Blocks(setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"), setting("SIGNOFF_DIR"),
                         setting("SIGNOFF_VDD"))
    seed = int(os.environ.get("SIGNOFF_SEED", "0") or 0)
    parameters = blocks.simulate(runs)
    write_parameters(runs.folder / "model_parameters.txt", parameters)
    model.write_parameters(runs.folder / "model_parameters.json", parameters)

    # CONVERSIONS
    source, frequency = model.coherent_sine(parameters.lsb)
    codes = model.convert(parameters, source, model.SAMPLES, supply=in_phase_supply, seed=seed)
    quiet = model.convert(parameters, source, model.SAMPLES, seed=seed)
    noiseless = model.convert(parameters, source, model.SAMPLES, noise=False)
    np.savetxt(runs.folder / "model_codes.txt", np.column_stack([codes, quiet, noiseless]), fmt="%d",
               header="supply_noise quiet noiseless", comments="")

    figures = model.spectrum_figures(codes)
    dnl, inl = model.sine_histogram(codes)

    print("The comparator noise is an estimate from .noise, since the devices make no noise in transient.")
    return {
        **figures,
        "sndr_quiet_db": model.spectrum_figures(quiet)["sndr_db"],
        "sndr_noiseless_db": model.spectrum_figures(noiseless)["sndr_db"],
        "max_dnl_lsb": model.worst(dnl),
        "max_inl_lsb": model.worst(inl),
        "input_mhz": frequency / 1e6,
        "level_dbfs": model.LEVEL_DBFS,
        "samples": model.SAMPLES,
        "cycles": model.CYCLES,
        "supply_noise_mvpp": 2 * model.SUPPLY_PEAK * 1e3,
        **model.parameter_figures(parameters),
        "latch_undecided_trials": parameters.notes["undecided_trials"],
        "preamp_gain_ac": parameters.notes["preamp_gain_ac"],
        "rppd_noise_ratio": parameters.notes["rppd_noise_ratio"],
    }


if __name__ == "__main__":
    cli.run("model", measure)
