import argparse
import re
import sys
from collections import defaultdict

UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)$")

# Mirrored nets of the latch cell, inputs first, and the tail node both sides share
MIRRORED = [("inp", "inn"), ("gp", "gn"), ("fa", "fb"), ("op", "on"), ("qx", "qy"),
            ("out", "outb")]
TAIL = "t1"
LIMIT_FF = 0.3


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * UNITS[match.group(2)]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def subcircuits(lines, source):
    found = {}
    name = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise NetlistError(f"{source}: .subckt {words[1]} inside .subckt {name}")
            if len(words) < 2:
                raise NetlistError(f"{source}: .subckt without a name")
            name = words[1]
            found[name] = (words[2:], [])
        elif keyword == ".ends":
            if name is None:
                raise NetlistError(f"{source}: .ends outside a subcircuit")
            name = None
        elif name is not None:
            found[name][1].append(line)
    if name is not None:
        raise NetlistError(f"{source}: subcircuit {name} has no .ends, so the netlist is truncated")
    return found


def read_extraction(text, source):
    """Top subcircuit name and its capacitors as (net, net, farads)."""
    lines = logical_lines(text)
    if not lines:
        raise NetlistError(f"{source} is empty")
    found = subcircuits(lines, source)
    if len(found) != 1:
        raise NetlistError(f"{source}: expected one subcircuit, found {len(found)}")
    (top, (_, body)), = found.items()
    capacitors = []
    for line in body:
        fields = line.split()
        kind = fields[0][0].lower()
        if kind == "c":
            if len(fields) != 4:
                raise NetlistError(f"{source}: capacitor line not read: {line!r}")
            capacitors.append((fields[1], fields[2], value(fields[3])))
        elif kind in ("x", "m"):
            if len(fields) < 6:
                raise NetlistError(f"{source}: device line too short: {line!r}")
        else:
            raise NetlistError(f"{source}: line not read: {line!r}")
    if not capacitors:
        raise NetlistError(f"{source} holds no capacitors")
    return top, capacitors


def latch_pairs(schematics, top):
    """(latch, label, net, partner, tail) for every mirrored pair of every latch in top."""
    cells = {}
    for path in schematics:
        with open(path) as handle:
            cells.update(subcircuits(logical_lines(handle.read()), path))
    if top not in cells or "latch" not in cells:
        raise NetlistError(f"the schematics define no {top} and latch")
    ports = cells["latch"][0]
    pairs = []
    for line in cells[top][1]:
        words = line.split()
        if words[-1] != "latch":
            continue
        name = words[0]
        mapping = dict(zip(ports, words[1:-1]))

        def flat(net):
            return mapping.get(net, f"{name}_{net}")

        for first, second in MIRRORED:
            pairs.append((name, f"{first}/{second}", flat(first), flat(second), flat(TAIL)))
    if not pairs:
        raise NetlistError(f"{top} holds no latch")
    return pairs


def balance(capacitors, pairs):
    total = defaultdict(float)
    between = defaultdict(float)
    for first, second, farads in capacitors:
        if first == second:
            continue
        total[first] += farads
        total[second] += farads
        between[frozenset((first, second))] += farads
    rows = []
    for latch, label, net, partner, tail in pairs:
        for name in (net, partner):
            if name not in total:
                raise NetlistError(f"net {name} of {latch} is not in the netlist")
        femto = [1e15 * total[net], 1e15 * total[partner],
                 1e15 * between[frozenset((net, tail))], 1e15 * between[frozenset((partner, tail))],
                 1e15 * between[frozenset((net, partner))]]
        rows.append((latch, label, net, partner, *femto))
    return rows


def report(rows, limit):
    lines = [f"{'latch':<6} {'pair':<8} {'net':<8} {'total':>7} {'partner':<8} {'total':>7} "
             f"{'diff':>6}   {'to t1':>5} {'to t1':>5} {'diff':>6}   {'between':>7}  (fF)"]
    within = 0
    for latch, label, net, partner, first, second, tail_first, tail_second, mutual in rows:
        over = abs(first - second) > limit or abs(tail_first - tail_second) > limit
        within += not over
        lines.append(f"{latch:<6} {label:<8} {net:<8} {first:7.2f} {partner:<8} {second:7.2f} "
                     f"{first - second:+6.2f}   {tail_first:5.2f} {tail_second:5.2f} "
                     f"{tail_first - tail_second:+6.2f}   {mutual:7.2f}" + ("  over" if over else ""))
    lines.append(f"{within} of {len(rows)} pairs within {limit:g} fF in total and to t1")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Capacitance of each mirrored net pair in the slice's flat extraction")
    parser.add_argument("netlist", nargs="?", default="build/extracted/slice.spice")
    parser.add_argument("--schematic", nargs="+", default=["cells/slice.spice", "cells/latch.spice"])
    parser.add_argument("--limit", type=float, default=LIMIT_FF, help="fF a pair may differ by")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.netlist) as handle:
            top, capacitors = read_extraction(handle.read(), arguments.netlist)
        rows = balance(capacitors, latch_pairs(arguments.schematic, top))
    except (OSError, NetlistError) as error:
        print(f"balance: {error}", file=sys.stderr)
        return 1
    print(report(rows, arguments.limit))
    return 0


if __name__ == "__main__":
    sys.exit(main())
