"""Merge the parallel fingers of an extracted netlist into one device each.

The extraction lists every finger of a PCell as a device of its own, so the
drawn slice holds 232 devices against the schematic's 99, and a converter bench
spends nearly all of its time evaluating devices. Fingers in parallel (same
gate and bulk, the same two channel nets in either order, the same model, L and
finger width) are one device of the schematic's kind:

    w  = sum of the finger widths        (the kit's w is the total width)
    ng = number of fingers               (so the model still sees each finger's width)
    ad, as, pd, ps = sums over the fingers, each taken on the side that meets
                     the merged device's drain or source net

A device with all four terminals on one net carries no current and no charge,
and is dropped. Every capacitor and every other line is kept as it is, so the
merged netlist holds all of the extracted capacitance.

    python3 layout/merge_fingers.py build/extracted/slice.spice OUT.spice
"""

import re
import sys

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$")
SUMMED = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * UNITS[match.group(2)]


def parse_device(line):
    fields = line.split()
    if len(fields) < 7:
        raise NetlistError(f"device line too short: {line!r}")
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"parameter without a value in: {line!r}")
        key, text = field.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l") + SUMMED:
        if key not in params:
            raise NetlistError(f"{name} has no {key}")
    if "ng" in params or "m" in params:
        raise NetlistError(f"{name} is already a multi-finger device")
    return {"name": name, "d": drain, "g": gate, "s": source, "b": bulk,
            "model": model, "params": params}


def key_of(device):
    params = device["params"]
    channel = tuple(sorted((device["d"], device["s"])))
    return (device["model"], device["g"], device["b"], channel,
            round(value(params["l"]) * 1e9), round(value(params["w"]) * 1e9))


def merge(devices):
    """Parallel fingers as one device each, in the order first met."""
    groups = {}
    for device in devices:
        if len({device["d"], device["g"], device["s"], device["b"]}) == 1:
            continue
        groups.setdefault(key_of(device), []).append(device)
    merged = []
    for fingers in groups.values():
        first = fingers[0]
        drain, source = first["d"], first["s"]
        sums = dict.fromkeys(SUMMED, 0.0)
        for finger in fingers:
            p = finger["params"]
            if finger["d"] == drain:
                sums["ad"] += value(p["ad"])
                sums["pd"] += value(p["pd"])
                sums["as"] += value(p["as"])
                sums["ps"] += value(p["ps"])
            else:
                sums["ad"] += value(p["as"])
                sums["pd"] += value(p["ps"])
                sums["as"] += value(p["ad"])
                sums["ps"] += value(p["pd"])
        width = sum(value(f["params"]["w"]) for f in fingers)
        merged.append({
            "name": first["name"], "d": drain, "g": first["g"], "s": source,
            "b": first["b"], "model": first["model"], "fingers": len(fingers),
            "w": width, "l": value(first["params"]["l"]), **sums,
            "rest": {k: v for k, v in first["params"].items()
                     if k not in ("w", "l") + SUMMED},
        })
    return merged


def format_device(device):
    rest = " ".join(f"{k}={v}" for k, v in device["rest"].items())
    line = (f"{device['name']} {device['d']} {device['g']} {device['s']} {device['b']} "
            f"{device['model']} w={device['w'] * 1e6:.6g}u l={device['l'] * 1e6:.6g}u "
            f"ng={device['fingers']} ad={device['ad'] * 1e12:.6g}p pd={device['pd'] * 1e6:.6g}u "
            f"as={device['as'] * 1e12:.6g}p ps={device['ps'] * 1e6:.6g}u")
    return line + (" " + rest if rest else "")


def rewrite(text):
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise NetlistError("expected one .subckt ... .ends block")
    body = lines[starts[0] + 1:ends[0]]
    devices, others = [], []
    for line in body:
        if line.startswith("+"):
            raise NetlistError(f"continuation lines are not read: {line!r}")
        if line[:1] in ("X", "x", "M", "m"):
            devices.append(parse_device(line))
        elif line[:1] in ("C", "c"):
            fields = line.split()
            if len(fields) != 4:
                raise NetlistError(f"capacitor line not read: {line!r}")
            value(fields[3])
            others.append(line)
        elif not line.strip() or line.startswith("*"):
            others.append(line)
        else:
            raise NetlistError(f"line not read: {line!r}")
    if not devices:
        raise NetlistError("no devices in the netlist")
    merged = merge(devices)
    head = lines[:starts[0] + 1]
    note = [f"* Generated by layout/merge_fingers.py: {len(devices)} extracted fingers "
            f"merged into {len(merged)} devices; every capacitor kept."]
    out = head[:-1] + note + [head[-1]]
    out += [format_device(d) for d in merged] + others + lines[ends[0]:]
    return "\n".join(out) + "\n", len(devices), len(merged)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text, before, after = rewrite(handle.read())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(text)
    print(f"merge_fingers: {before} fingers as {after} devices in {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
