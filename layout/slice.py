# lahflash6 slice layout, drawn with klayout.db and the kit's PCells.
# klayout -zz -r layout/slice.py [-rd out=build/gds/slice.gds]

import os
import re
import sys
import traceback

import klayout.db as db

UNIT = 1000  # database units per um

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
BOUNDARY = (189, 4)

# RULE-DERIVED DIMENSIONS, nm
VIA = 190
CONTACT = 160
M2_WIDTH = 200
TRACK_WIDTH = 200
TRACK_PITCH = 460
M2_SPACE = 210
VIA_END = 50            # metal beyond a via along the wire
PAD = 290               # landing for a via on Metal1
GATE_PAD = 330          # a 290 nm square is under the 0.09 um2 of M1.d
POLY_PAD = 300
GATE_CONTACT_DROP = 390  # gate contact top below the device, well over the 140 nm to Activ
RING = 360
RING_CLEAR = 600
GROUP_GAP = 1000
CHANNEL_CLEAR = 800
SUBCHANNEL_GAP = 800
EDGE = 1000
TRACK_MIN = 1000

STRAPS = ["vinp", "vinn", "vbn", "vbp", "s", "sb", "l", "lb", "vdda", "vssa"]
PHASES = ["s", "sb", "l", "lb"]
RAILS = ["vdda", "vssa"]
# Preamp outputs keep an empty slot on each side, since their wiring sets the
# preamp time constant and the coupling between p and n counts twice. The latch
# gates gp and gn float from the sampling edge on, so a phase track beside one of
# them puts the l edge on one side only. That gave the extracted slice 8 to 13 mV of
# offset, and they keep empty slots too.
QUIET = ["p0", "n0", "p1", "n1"]
FLOATING = ("_gp", "_gn")


# Mirror nets share one slot wherever their tracks do not overlap.
PARTNERS = {"p0": "n0", "n0": "p0", "p1": "n1", "n1": "p1"}
LATCH_OF = {}


def quiet(net):
    return net in QUIET or net.endswith(FLOATING)


# A preamp's p and n tracks keep three empty slots between them where they run
# side by side, since their coupling counts twice in the time constant. They keep
# two from the rail tracks, which takes about 0.5 fF off each output.
def separation(net, other):
    if net in QUIET and PARTNERS.get(net) == other:
        return 3
    if (net in QUIET and other in RAILS) or (other in QUIET and net in RAILS):
        return 2
    return 1 if quiet(net) or quiet(other) else 0


PORTS = ["vinp", "vinn", "rp0", "rn0", "rp1", "rn1", "vbn", "vbp", "s", "sb", "l", "lb",
         "p0", "n0", "p1", "n1", "d0", "i0", "d1", "vdda", "vssa"]


def grid(value):
    return int(round(value / 10.0)) * 10


def microns(text):
    text = text.strip().lower()
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


class Group:
    """One PCell with a net on every source-drain strip and on every gate."""

    def __init__(self, model, finger_um, length_um, strips, gates):
        assert len(strips) == len(gates) + 1
        self.model = model
        self.finger_um = finger_um
        self.length_um = length_um
        self.strips = strips
        self.gates = gates
        self.middle = False
        self.bar = False        # inner rail strips end on a bar over the group
        self.through = set()    # drain strips taken down to the gate channel too


def device(model, drain, gate, source, width_um, length_um, fingers):
    strips = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    return Group(model, width_um / fingers, length_um, strips, [gate] * fingers)


# NETLIST READING
def read_subckt(path, name):
    lines = []
    inside = False
    for raw in open(path):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = True
            ports = words[2:]
            continue
        if inside and words[0].lower() == ".ends":
            return ports, lines
        if inside:
            lines.append(line)
    raise RuntimeError("subcircuit %s not found in %s" % (name, path))


# Each latch is drawn as a mirror pair about its tail, the p side on the left and
# the n side reversed on the right, so that gp and gn, fa and fb and op and on
# see the same wiring and the same phase straps. The switches sit at the outer
# ends with their input strip outermost, which puts the inputs that two latches
# share on abutting ends. The trickle has no partner and sits beside the tail.
NMOS_ORDER = (["xsn_p", "xin_p", "xrl_p", "xcn_p", "xqn2", "xqn1"], ["xtail1", "xtrickle"],
              ["xqn3", "xqn4", "xcn_n", "xrl_n", "xin_n", "xsn_n"])
PMOS_ORDER = (["xsp_p", "xpre_a", "xcp_p", "xqp2", "xqp1"], ["xtail2"],
              ["xqp3", "xqp4", "xcp_n", "xpre_b", "xsp_n"])
SWITCHES = ("xsn_p", "xsp_p", "xsn_n", "xsp_n")
MIRROR = [("gp", "gn"), ("fa", "fb"), ("op", "on"), ("qx", "qy"), ("out", "outb")]


def latch_groups(prefix, connections, index, flip):
    ports, lines = read_subckt("cells/latch.spice", "latch")
    mapping = dict(zip(ports, connections))
    named = {}
    for line in lines:
        words = line.split()
        drain, gate, source, bulk, model = words[1:6]
        values = dict(re.findall(r"(\w+)=(\S+)", line))
        nets = [mapping.get(net, prefix + "_" + net) for net in (drain, gate, source)]
        named[words[0]] = device(model, nets[0], nets[1], nets[2], microns(values["w"]),
                                 microns(values["l"]), int(values["ng"]))
    for name in SWITCHES:
        named[name].strips.reverse()
    for name in NMOS_ORDER[1] + PMOS_ORDER[1]:
        named[name].middle = True
    sections = []
    for left, middle, right in (NMOS_ORDER, PMOS_ORDER):
        order = left + middle + right
        mirrored = set(right)
        if flip:
            order.reverse()
            mirrored = set(left + middle)
        for group in (named[name] for name in mirrored):
            group.strips.reverse()
            group.gates.reverse()
        sections.append([named.pop(name) for name in order])
    if named:
        raise RuntimeError("latch devices not placed: %s" % " ".join(sorted(named)))
    for first, second in MIRROR:
        net_first = mapping.get(first, prefix + "_" + first)
        net_second = mapping.get(second, prefix + "_" + second)
        PARTNERS[net_first] = net_second
        PARTNERS[net_second] = net_first
        LATCH_OF[net_first] = LATCH_OF[net_second] = index
    return sections


def latch_instances():
    ports, lines = read_subckt("cells/slice.spice", "slice")
    instances = []
    for line in lines:
        words = line.split()
        if words[-1] == "latch":
            instances.append((words[0], words[1:-1]))
    if len(instances) != 3:
        raise RuntimeError("expected three latches in cells/slice.spice")
    return instances


# PREAMP GROUPS
# Each input pair is one row of ten 5 um fingers on shared diffusion. Drains run
# A B B A, so each device has fingers 1, 2, 7, 8 or 3 to 6 and both share one
# centroid. The end fingers are dummies on the shared tail diffusion, with their
# gates on the tail too, so that they stay off and join no other net.
def input_pair(first_gate, second_gate, first_drain, second_drain, tail):
    strips = [tail, tail, first_drain, tail, second_drain, tail, second_drain, tail,
              first_drain, tail, tail]
    gates = [tail, first_gate, first_gate, second_gate, second_gate, second_gate,
             second_gate, first_gate, first_gate, tail]
    return Group("sg13_lv_nmos", 5.0, 2.0, strips, gates)


def interleaved(model, finger_um, length_um, rail, drains, gate_of, count):
    # drains alternate between the two devices, two fingers on every drain strip
    strips = [rail, rail]
    gates = [rail]
    for index in range(count):
        drain = drains[index % 2]
        strips += [drain, rail]
        gates += [gate_of[drain], gate_of[drain]]
    strips.append(rail)
    gates.append(rail)
    return Group(model, finger_um, length_um, strips, gates)


def preamp_groups(vrp, vrn, outp, outn, tag):
    taila, tailb = "taila" + tag, "tailb" + tag
    nmos_tails = interleaved("sg13_lv_nmos", 8.0, 2.0, "vssa", [taila, tailb],
                             {taila: "vbn", tailb: "vbn"}, 8)
    pair_a = input_pair("vinp", vrp, outn, outp, taila)
    pair_b = input_pair("vinn", vrn, outp, outn, tailb)
    diodes = interleaved("sg13_lv_pmos", 2.5, 0.3, "vdda", [outp, outn],
                         {outp: outp, outn: outn}, 4)
    cross = interleaved("sg13_lv_pmos", 2.0, 0.3, "vdda", [outp, outn],
                        {outp: outn, outn: outp}, 4)
    bleeds = interleaved("sg13_lv_pmos", 9.0, 1.0, "vdda", [outp, outn],
                         {outp: "vbp", outn: "vbp"}, 4)

    # The diodes and cross-coupled loads are a quarter of the bleeds' height, and
    # full vdda risers beside their drain risers gave each output about 7 fF to
    # vdda. Their inner rail strips end on a local bar instead. Each diode also
    # takes one drain strip of each output down to the gate channel, between the
    # two gates of the same net, so that no column crosses the row.
    for group in (diodes, cross):
        group.bar = True
    diodes.through = {diodes.strips.index(outp), diodes.strips.index(outn)}
    return nmos_tails, [pair_a, pair_b], [diodes, cross, bleeds]


class Row:
    def __init__(self, name, kind, sections):
        self.name = name
        self.kind = kind  # "n" or "p"
        self.sections = sections
        self.groups = [group for section in sections for group in section]


class Channel:
    """Horizontal Metal3 net tracks above or below a row."""

    def __init__(self, name):
        self.name = name
        self.ranges = {}
        self.terminals = []
        self.slots = {}
        self.base = 0
        self.direction = 1

    def need(self, net, x, terminal=True):
        if terminal:
            self.terminals.append((x, net))
        low, high = self.ranges.get(net, (x, x))
        self.ranges[net] = (min(low, x), max(high, x))

    def assign(self, width):
        # full-width straps first, then local tracks packed by interval
        taken = []
        order = sorted(self.ranges, key=lambda net: (net not in STRAPS, self.ranges[net][0], net))
        for net in order:
            if net in self.slots:
                continue
            nets = [net]
            partner = PARTNERS.get(net)
            if partner in self.ranges and partner not in self.slots:
                low, high = self.span(net, width)
                other_low, other_high = self.span(partner, width)
                if low >= other_high + TRACK_PITCH or other_low >= high + TRACK_PITCH:
                    nets.append(partner)
            slot = 0
            while any(self.blocked(slot, candidate, taken, width) for candidate in nets):
                slot += 1
            for candidate in nets:
                low, high = self.span(candidate, width)
                taken.append((slot, low, high, candidate))
                self.slots[candidate] = slot
        return 1 + max(self.slots.values()) if self.slots else 0

    def blocked(self, slot, net, taken, width):
        low, high = self.span(net, width)
        return any(abs(s - slot) <= separation(net, other)
                   and low < h + TRACK_PITCH and high > l - TRACK_PITCH
                   for s, l, h, other in taken)

    def span(self, net, width):
        if net in STRAPS:
            return 0, width
        low, high = self.ranges[net]
        if high - low < TRACK_MIN:
            middle = grid((low + high) / 2)
            low, high = middle - TRACK_MIN // 2, middle + TRACK_MIN // 2
        return low - VIA // 2 - VIA_END, high + VIA // 2 + VIA_END

    def y(self, net):
        return self.base + self.direction * self.slots[net] * TRACK_PITCH


class Slice:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.library = db.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise RuntimeError("SG13_dev library not found: set KLAYOUT_PATH to the kit's klayout folder")
        self.layers = {}
        self.m2 = []
        self.taps = []

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, left, bottom, right, top):
        self.top.shapes(self.layer(spec)).insert(db.Box(left, bottom, right, top))

    def square(self, spec, x, y, size):
        half = size // 2
        self.box(spec, x - half, y - half, x - half + size, y - half + size)

    def metal2(self, x, low, high):
        rect = (x - M2_WIDTH // 2, low, x + M2_WIDTH // 2, high)
        self.m2.append(rect)
        self.box(METAL2, *rect)

    # PCELLS
    def pcell(self, name, params):
        variant = self.layout.add_pcell_variant(self.library, self.library.layout().pcell_id(name), params)
        return self.layout.cell(variant)

    def shapes(self, cell, spec):
        index = self.layout.find_layer(*spec)
        found = []
        if index is None:
            return found
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                found.append(shape.bbox().transformed(iterator.trans()))
            iterator.next()
        return found

    def build_group(self, group):
        fingers = len(group.gates)
        kind = "nmos" if group.model == "sg13_lv_nmos" else "pmos"
        params = {"model": group.model, "w": "%gu" % round(group.finger_um * fingers, 4),
                  "l": "%gu" % group.length_um, "ng": str(fingers)}
        cell = self.pcell(kind, params)
        strips = {}
        for shape in self.shapes(cell, METAL1):
            key = shape.center().x
            strips[key] = strips[key] + shape if key in strips else shape
        gates = {}
        for shape in self.shapes(cell, GATPOLY):
            key = shape.center().x
            gates[key] = gates[key] + shape if key in gates else shape
        if len(strips) != fingers + 1 or len(gates) != fingers:
            raise RuntimeError("%s %s drew %d strips and %d gates" % (kind, params, len(strips), len(gates)))
        group.cell = cell
        group.strip_boxes = [strips[key] for key in sorted(strips)]
        group.gate_boxes = [gates[key] for key in sorted(gates)]
        group.frame = cell.bbox()
        active = self.shapes(cell, ACTIV)
        group.bottom = min(min(b.bottom for b in active), min(b.bottom for b in group.strip_boxes))
        group.top = max(max(b.top for b in active), max(b.top for b in group.strip_boxes))
        group.pad_top = max(b.top for b in group.strip_boxes) + PAD
        group.pad_bottom = group.bottom - GATE_CONTACT_DROP - CONTACT // 2 - GATE_PAD // 2

    def place_row(self, row, left, centers=None):
        # each section is centred on its column where that leaves room
        x = left + RING + RING_CLEAR
        row.centers = []
        for index, section in enumerate(row.sections):
            for group in section:
                self.build_group(group)
            span = sum(g.frame.width() for g in section) + GROUP_GAP * (len(section) - 1)
            if centers:
                x = max(x, grid(centers[index] - span / 2))
            row.centers.append(x + span // 2)
            for group in section:
                group.x = x - group.frame.left
                x = group.x + group.frame.right + GROUP_GAP
        row.left = left
        row.right = x - GROUP_GAP + RING_CLEAR + RING
        row.low = min(g.pad_bottom for g in row.groups) - RING_CLEAR - RING
        row.high = max(g.pad_top for g in row.groups) + RING_CLEAR + RING
        rail = "vssa" if row.kind == "n" else "vdda"
        row.tap_pins = [row.left + RING // 2, row.right - RING // 2]
        for group in row.groups:
            group.strip_x = [group.x + b.center().x for b in group.strip_boxes]
            group.gate_x = [group.x + b.center().x for b in group.gate_boxes]
            for net, sx in zip(group.strips, group.strip_x):
                row.above.need(net, sx)
            for net, gx in zip(group.gates, group.gate_x):
                row.below.need(net, gx)
        for px in row.tap_pins:
            row.above.need(rail, px)

    def draw_row(self, row, base):
        row.y = base
        rail = "vssa" if row.kind == "n" else "vdda"

        # LOCAL OUTPUT TRACKS
        # The drains of a section's short groups end on local tracks over them, and
        # only the through strip goes on to the channel, which keeps the p and n
        # risers of the short groups from running side by side up the row.
        local = {}
        for section in row.sections:
            short = [group for group in section if group.bar]
            if not short:
                continue
            bar = base + max(g.strip_boxes[0].top for g in short) - VIA_END + PAD // 2 + TRACK_PITCH
            outputs = [net for net in short[0].strips if net != rail]
            outputs = sorted(set(outputs), key=outputs.index)
            for slot, net in zip((3, 6), outputs):
                xs = [x for g in short for n, x in zip(g.strips, g.strip_x) if n == net]
                y = bar + slot * TRACK_PITCH
                for group in short:
                    local[id(group), net] = y
                self.box(METAL3, min(xs) - VIA // 2 - VIA_END, y - TRACK_WIDTH // 2,
                         max(xs) + VIA // 2 + VIA_END, y + TRACK_WIDTH // 2)

        for group in row.groups:
            self.top.insert(db.CellInstArray(group.cell.cell_index(), db.Trans(group.x, base)))

            # SOURCE AND DRAIN LANDINGS
            last = len(group.strips) - 1
            for index, (net, box) in enumerate(zip(group.strips, group.strip_boxes)):
                x = group.x + box.center().x
                bottom = base + box.top - VIA_END
                self.box(METAL1, x - 105, bottom, x + 105, bottom + PAD)
                via = bottom + PAD // 2
                self.square(VIA1, x, via, VIA)
                track = row.above.y(net)
                if group.bar and net == rail and 0 < index < last:
                    track = via + TRACK_PITCH
                elif (id(group), net) in local:
                    self.square(VIA2, x, local[id(group), net], VIA)
                    if index not in group.through:
                        track = local[id(group), net]
                self.metal2(x, via - VIA // 2 - VIA_END, track + VIA // 2 + VIA_END)
                self.square(VIA2, x, track, VIA)
                if index in group.through:
                    self.through_strip(group, index, row, base, via)

            # RAIL BAR
            # The end strips keep their full risers and join the bar to the rail track.
            if group.bar:
                ends = (group.strip_x[0], group.strip_x[-1])
                bar = base + group.strip_boxes[0].top - VIA_END + PAD // 2 + TRACK_PITCH
                self.box(METAL3, ends[0] - VIA // 2 - VIA_END, bar - TRACK_WIDTH // 2,
                         ends[1] + VIA // 2 + VIA_END, bar + TRACK_WIDTH // 2)
                for x in ends:
                    self.square(VIA2, x, bar, VIA)

            # GATE CONTACTS
            for net, box in zip(group.gates, group.gate_boxes):
                x = group.x + box.center().x
                contact_top = base + group.bottom - GATE_CONTACT_DROP
                contact = contact_top - CONTACT // 2
                width = max(box.width(), POLY_PAD)
                self.box(GATPOLY, x - box.width() // 2, contact, x + box.width() - box.width() // 2,
                         base + box.bottom + 10)
                self.box(GATPOLY, x - width // 2, contact - POLY_PAD // 2, x - width // 2 + width,
                         contact + POLY_PAD // 2)
                self.square(CONT, x, contact, CONTACT)
                self.box(METAL1, x - PAD // 2, contact - GATE_PAD // 2, x + PAD // 2,
                         contact + GATE_PAD // 2)
                self.square(VIA1, x, contact, VIA)
                track = row.below.y(net)
                self.metal2(x, track - VIA // 2 - VIA_END, contact + VIA // 2 + VIA_END)
                self.square(VIA2, x, track, VIA)

        # GUARD RING
        low, high = base + row.low, base + row.high
        self.ring(row.kind, row.left, low, row.right, high)
        for px in row.tap_pins:
            ty = high - RING // 2
            self.square(VIA1, px, ty, VIA)
            track = row.above.y(rail)
            self.metal2(px, ty - VIA // 2 - VIA_END, track + VIA // 2 + VIA_END)
            self.square(VIA2, px, track, VIA)
        if row.kind == "p":
            margin = 500
            self.box(NWELL, row.left - margin, low - margin, row.right + margin, high + margin)

    def through_strip(self, group, index, row, base, via):
        # The two gates beside the strip are on its net, and their risers are 140 nm
        # from it, under the Metal2 space. One block covers all three below the device.
        net = group.strips[index]
        assert group.gates[index - 1] == net and group.gates[index] == net
        x = group.strip_x[index]
        left, right = group.gate_x[index - 1], group.gate_x[index]
        contact = base + group.bottom - GATE_CONTACT_DROP - CONTACT // 2
        track = row.below.y(net)
        self.metal2(x, contact, via)
        block = (left - M2_WIDTH // 2, track - VIA // 2 - VIA_END,
                 right + M2_WIDTH // 2, contact + VIA // 2 + VIA_END)
        self.m2.append(block)
        self.box(METAL2, *block)

    def ring(self, kind, left, bottom, right, top):
        sides = [(left, bottom, right, bottom + RING), (left, top - RING, right, top),
                 (left, bottom + RING, left + RING, top - RING),
                 (right - RING, bottom + RING, right, top - RING)]
        for side in sides:
            self.box(ACTIV, *side)
            self.box(METAL1, *side)
        if kind == "n":
            grow = 100
            for l, b, r, t in sides:
                self.box(PSD, l - grow, b - grow, r + grow, t + grow)

        # contacts at 0.5 um on the ring's centre line, kept off the corners
        pitch = 500
        middle = RING // 2
        for y in (bottom + middle, top - middle):
            x = left + middle
            while x <= right - middle:
                self.square(CONT, x, y, CONTACT)
                x += pitch
        for x in (left + middle, right - middle):
            y = bottom + middle + pitch
            while y <= top - middle - pitch:
                self.square(CONT, x, y, CONTACT)
                y += pitch

    # SPINES
    def spine(self, net, lower, upper, x):
        """Vertical Metal2 joining one net's tracks in two channels."""
        low_y, high_y = lower.y(net), upper.y(net)
        low, high = low_y - VIA // 2 - VIA_END, high_y + VIA // 2 + VIA_END
        clear = M2_WIDTH // 2 + M2_SPACE
        for l, b, r, t in self.m2:
            if x + clear > l and x - clear < r and high + M2_SPACE > b and low - M2_SPACE < t:
                raise RuntimeError("spine of %s at x = %d nm touches Metal2 at %s"
                                   % (net, x, (l, b, r, t)))
        self.metal2(x, low, high)
        self.square(VIA2, x, low_y, VIA)
        self.square(VIA2, x, high_y, VIA)


def free_column(channels, first, last, spines, wanted, width, net):
    """Nearest x to wanted that no terminal or earlier spine in channels first..last uses."""
    taken = [item for channel in channels[first:last + 1] for item in channel.terminals]
    taken += [(x, other) for x, low, high, other in spines if low <= last and high >= first]
    wanted = grid(wanted)
    for step in range(0, width, 10):
        for x in (wanted - step, wanted + step):
            if EDGE <= x <= width - EDGE and all(abs(x - other_x) >= clearance(net, other)
                                                 for other_x, other in taken):
                return x
    raise RuntimeError("no free column between channels %d and %d" % (first, last))


def mirror_columns(channels, first, last, spines, wanted, width, net, partner, axis):
    """Free columns for a mirror pair, at x and at its image about axis."""
    taken = [item for channel in channels[first:last + 1] for item in channel.terminals]
    taken += [(x, other) for x, low, high, other in spines if low <= last and high >= first]
    wanted = grid(wanted)
    for step in range(0, width, 10):
        for x in (wanted - step, wanted + step):
            mirror = 2 * axis - x
            if (EDGE <= x <= width - EDGE and EDGE <= mirror <= width - EDGE
                    and abs(x - mirror) >= clearance(net, partner)
                    and all(abs(x - other_x) >= clearance(net, other) for other_x, other in taken)
                    and all(abs(mirror - other_x) >= clearance(partner, other)
                            for other_x, other in taken)):
                return x, mirror
    raise RuntimeError("no mirror columns for %s between channels %d and %d" % (net, first, last))


# Columns of two different quiet nets, or of a quiet net and a phase, keep two
# empty tracks' room, as the tracks do, since a column runs the height of a row.
def clearance(net, other):
    noisy = quiet(net) or net in PHASES, quiet(other) or other in PHASES
    if net != other and all(noisy) and (quiet(net) or quiet(other)):
        return M2_WIDTH + M2_SPACE + 2 * TRACK_PITCH
    return M2_WIDTH + M2_SPACE


def build(out):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 1.0 / UNIT
    top = layout.create_cell("slice")
    slice_ = Slice(layout, top)

    # ROWS, BOTTOM TO TOP
    tails0, pairs0, loads0 = preamp_groups("rp0", "rn0", "p0", "n0", "0")
    tails1, pairs1, loads1 = preamp_groups("rp1", "rn1", "p1", "n1", "1")
    latch_nmos, latch_pmos = [], []
    # Both direct latches are drawn n side first, so that p0 meets I_0's p side
    # and n1 meets I_0's n side at abutting ends.
    for index, (name, connections) in enumerate(latch_instances()):
        nmos, pmos = latch_groups(name, connections, index, flip=index != 1)
        latch_nmos.append(nmos)
        latch_pmos.append(pmos)
    tails = Row("tails", "n", [[tails0], [tails1]])
    pairs = Row("pairs", "n", [pairs0, pairs1])
    loads = Row("loads", "p", [loads0, loads1])
    latch_p = Row("latch_p", "p", latch_pmos)
    latch_n = Row("latch_n", "n", latch_nmos)
    rows = [tails, pairs, loads, latch_p, latch_n]
    for row in rows:
        row.below = Channel(row.name + " gates")
        row.above = Channel(row.name + " drains")
        row.below.direction = -1

    # COLUMNS
    # The input pairs set the two preamp columns and the latch NMOS the three
    # latch columns. Each preamp's tails and loads sit under its pairs' centre,
    # and each latch's PMOS over its NMOS.
    slice_.place_row(pairs, EDGE)
    slice_.place_row(latch_n, EDGE)
    slice_.place_row(tails, EDGE, pairs.centers)
    slice_.place_row(loads, EDGE, pairs.centers)

    # A latch's axis is the middle of its tail block, and its PMOS tail sits on it.
    axes = []
    for section in latch_n.sections:
        middle = [g for g in section if g.middle]
        axes.append((middle[0].x + middle[0].frame.left + middle[-1].x + middle[-1].frame.right) // 2)
    slice_.place_row(latch_p, EDGE, axes)
    width = max(row.right for row in rows) + EDGE
    channels = [channel for row in rows for channel in (row.below, row.above)]

    # JOINS BETWEEN CHANNELS
    # Each net present in several channels gets a spine between each pair of
    # neighbouring channels, near the middle of what the two tracks overlap.
    # The phase straps join on the interpolated latch's axis, the one place
    # equally far from both of its sides.
    through = {group.strips[index] for group in loads.groups for index in group.through}
    requests = []
    for net in sorted({net for channel in channels for net in channel.ranges}):
        present = [channel for channel in channels if net in channel.ranges]
        for lower, upper in zip(present, present[1:]):
            if net in through and lower is loads.below and upper is loads.above:
                continue
            if net in PHASES:
                wanted = axes[1]
            elif net in STRAPS:
                wanted = min(lower.ranges[net][0], upper.ranges[net][0])
                wanted = max(EDGE, wanted - 2 * GROUP_GAP)
            else:
                low = max(lower.ranges[net][0], upper.ranges[net][0])
                high = min(lower.ranges[net][1], upper.ranges[net][1])
                if low <= high:
                    wanted = (low + high) // 2
                else:
                    wanted = high if lower.ranges[net][0] > upper.ranges[net][1] else low
                    wanted = (wanted + (low if wanted == high else high)) // 2
            requests.append((net, lower, upper, wanted))

    # A latch's mirror nets take mirror columns about its tail.
    joins = []
    spines = []
    done = set()
    for net, lower, upper, wanted in requests:
        if (net, lower.name) in done:
            continue
        first, last = channels.index(lower), channels.index(upper)
        partner = PARTNERS.get(net)
        if net in LATCH_OF and any(r[0] == partner and r[1] is lower and r[2] is upper
                                   for r in requests):
            x, mirror = mirror_columns(channels, first, last, spines, wanted, width, net,
                                       partner, axes[LATCH_OF[net]])
            placed = [(net, x), (partner, mirror)]
        else:
            placed = [(net, free_column(channels, first, last, spines, wanted, width, net))]
        for name, x in placed:
            spines.append((x, first, last, name))
            for channel in (lower, upper):
                channel.need(name, x, terminal=False)
            joins.append((name, lower, upper, x))
            done.add((name, lower.name))

    # VERTICAL STACK
    counts = {channel.name: channel.assign(width) for channel in channels}
    y = EDGE
    for row in rows:
        slots = counts[row.below.name]
        y += max(slots - 1, 0) * TRACK_PITCH
        row.below.base = y
        y += CHANNEL_CLEAR - row.low
        row.base = y
        y += row.high + CHANNEL_CLEAR
        row.above.base = y
        y += max(counts[row.above.name] - 1, 0) * TRACK_PITCH + SUBCHANNEL_GAP
    height = y - SUBCHANNEL_GAP + EDGE
    for row in rows:
        slice_.draw_row(row, row.base)

    # TRACKS
    for channel in channels:
        for net in channel.ranges:
            low, high = channel.span(net, width)
            ty = channel.y(net)
            slice_.box(METAL3, low, ty - TRACK_WIDTH // 2, high, ty + TRACK_WIDTH // 2)

    for net, lower, upper, wanted in joins:
        slice_.spine(net, lower, upper, wanted)

    # PORT LABELS
    for port in PORTS:
        channel = next((c for c in channels if port in c.ranges), None)
        if channel is None:
            raise RuntimeError("port %s has no track" % port)
        low, high = channel.span(port, width)
        ty = channel.y(port)
        x = grid((low + high) / 2) if port not in STRAPS else low + 300
        slice_.box(METAL3_PIN, x - 100, ty - TRACK_WIDTH // 2, x + 100, ty + TRACK_WIDTH // 2)
        for spec in (METAL3_PIN, METAL3_TEXT):
            top.shapes(slice_.layer(spec)).insert(db.Text(port, db.Trans(x, ty)))

    slice_.box(BOUNDARY, 0, 0, width, height)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
    print("slice %.2f um x %.2f um, %d rows, written to %s" % (width / UNIT, height / UNIT, len(rows), out))


# KLayout ends a script quietly with status 0 on an exception, so report it and
# leave with status 1 so that make stops.
try:
    build(globals().get("out") or "build/gds/slice.gds")
except Exception:
    traceback.print_exc()
    sys.stderr.flush()
    os._exit(1)
