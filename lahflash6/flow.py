import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import cli

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "encoder"

# figure suffix and the kit's library of that corner
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FLOW_TIMEOUT_S = 3600
TIMING_TIMEOUT_S = 600

ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.MULTILINE)
ROUTER_DONE = "[INFO DRT-0198] Complete detail routing."
MARKER = re.compile(r"^violation type:", re.MULTILINE)
ANTENNA = {
    "net": re.compile(r"^\[INFO ANT-0002\] Found (\S+) net violations?\.?\s*$", re.MULTILINE),
    "pin": re.compile(r"^\[INFO ANT-0001\] Found (\S+) pin violations?\.?\s*$", re.MULTILINE),
}
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
UNCONSTRAINED = re.compile(r"^Warning: There (?:are|is) (\S+) unconstrained endpoints?\.", re.MULTILINE)
STA_WARNING = re.compile(r"^(?:Warning:|Error:|\[(?:WARNING|ERROR) )", re.MULTILINE)


class FlowError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    return path.read_text(errors="replace")


def route_violations(route_log, marker_report):
    """Router violations, from the last count in the detailed route log and the final marker file."""
    if ROUTER_DONE not in route_log:
        raise FlowError("detailed routing did not complete")

    counts = ROUTER_COUNT.findall(route_log)
    if not counts:
        raise FlowError("the detailed route log holds no violation count")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise FlowError(f"the router's violation count is not a number: {counts[-1]}")

    # The marker file is empty when the router ends clean, so it must agree with the log.
    logged = int(counts[-1])
    markers = len(MARKER.findall(marker_report))
    if markers != logged:
        raise FlowError(f"the marker file holds {markers} violations and the route log {logged}")
    return logged


def antenna_violations(route_log):
    """Nets that the last antenna check after detailed routing found in violation."""
    if ROUTER_DONE not in route_log:
        raise FlowError("detailed routing did not complete")
    final = route_log[route_log.rindex(ROUTER_DONE):]

    counts = {}
    for kind, pattern in ANTENNA.items():
        found = pattern.findall(final)
        if not found:
            raise FlowError(f"the route log holds no antenna check of {kind}s after detailed routing")
        if not re.fullmatch(r"\d+", found[-1]):
            raise FlowError(f"the antenna check's {kind} count is not a number: {found[-1]}")
        counts[kind] = int(found[-1])

    # A violating net has at least one violating pin, so the two counts are zero together.
    if (counts["net"] == 0) != (counts["pin"] == 0):
        raise FlowError(f"the antenna check found {counts['net']} nets and {counts['pin']} pins in violation")
    return counts["net"]


def route_figure(route_log, marker_report):
    """Router violations with the antenna violations added."""
    return route_violations(route_log, marker_report) + antenna_violations(route_log)


def timing_warnings(text):
    """Fail on unconstrained endpoints or any warning of the static timing run."""
    unconstrained = UNCONSTRAINED.findall(text)
    if unconstrained:
        raise FlowError(f"unconstrained endpoints in the timing run: {unconstrained[0]}")
    warnings = [line.strip() for line in text.splitlines() if STA_WARNING.match(line)]
    if warnings:
        more = f" and {len(warnings) - 1} more" if len(warnings) > 1 else ""
        raise FlowError(f"the timing run warned: {warnings[0]}{more}")


def worst_slacks(text):
    """Setup and hold worst slack in ns from report_worst_slack -max and -min."""
    found = {}
    for kind, value in WORST_SLACK.findall(text):
        if kind in found:
            raise FlowError(f"worst slack {kind} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"worst slack {kind} is not a number: {value}") from None
        if not math.isfinite(number):
            raise FlowError(f"worst slack {kind} is {value}, so no path was timed")
        found[kind] = number

    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"no worst slack {kind} in the timing log")
    return {"setup": found["max"], "hold": found["min"]}


def tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} is not installed")
    return path


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the OpenROAD flow scripts")
    return Path(home)


def run(command, log, timeout, **options):
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, timeout=timeout, **options)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} ran past {timeout} s, see {log}") from None
    if result.returncode != 0:
        tail = "\n".join(read(log).splitlines()[-30:])
        raise FlowError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}\n{tail}")


def build(work):
    """The stock flow from synthesis to the final layout, on one thread."""
    home = flow_home()
    tool("openroad")
    tool("yosys")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    run(
        ["make", "-C", str(home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"PROJECT_ROOT={ROOT}",
         f"WORK_HOME={work}", "NUM_CORES=1", "finish"],
        work / "flow.log", FLOW_TIMEOUT_S,
    )
    return home


def folders(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return {name: work.resolve() / name / tail for name in ("logs", "reports", "results")}


def timing(work, home, corner):
    results = folders(work)["results"]
    environment = dict(
        os.environ,
        TIMING_LIB=str(home / "platforms" / PLATFORM / "lib" / LIBRARIES[corner]),
        TIMING_ODB=str(results / "6_final.odb"),
        TIMING_SPEF=str(results / "6_final.spef"),
        TIMING_SDC=str(FLOW / "encoder.sdc"),
        TIMING_REPORT=str(work.resolve() / f"timing_{corner}"),
    )
    for name in ("TIMING_LIB", "TIMING_ODB", "TIMING_SPEF"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"{environment[name]}: no such file")

    log = work.resolve() / f"timing_{corner}.log"
    run([tool("openroad"), "-no_init", "-threads", "1", "-exit", str(FLOW / "timing.tcl")], log,
        TIMING_TIMEOUT_S, env=environment)
    text = read(log)
    timing_warnings(text)
    return worst_slacks(text)


def measure(work, skip_build=False):
    home = flow_home() if skip_build else build(work)
    paths = folders(work)
    figures = {
        "route_violations": route_figure(
            read(paths["logs"] / "5_2_route.log"), read(paths["reports"] / "5_route_drc.rpt")
        )
    }
    for corner in LIBRARIES:
        slacks = timing(work, home, corner)
        figures[f"setup_slack_{corner}_ns"] = slacks["setup"]
        figures[f"hold_slack_{corner}_ns"] = slacks["hold"]
    return figures


def main(argv=None):
    arguments = cli.work_parser("flow", "Encoder through the kit's OpenROAD flow, routed and timed.",
                                ROOT / "build" / "flow", "folder for the flow's results, reports and logs")
    arguments.add_argument("--skip-build", action="store_true", help="time and count an earlier run of the flow")
    options = arguments.parse_args(argv)

    start = time.monotonic()
    cli.run("flow", lambda: measure(Path(options.work), options.skip_build), (FlowError, OSError))
    print(f"flow time: {time.monotonic() - start:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
