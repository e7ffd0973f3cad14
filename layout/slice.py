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
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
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
JOG_MIN = 380           # main parts of a mirror pair a track pitch apart across the axis

# UPPER METALS, nm (V3, V4, M4, M5, TV1, TM1, TV2 and TM2 rules of the kit's deck)
UPPER_VIA = 190         # Via3 and Via4
UPPER_PAD = 400         # Metal4 or Metal5 landing, over the 0.144 um2 of M4.d and M5.d
CONNECTOR = 300         # Metal5 from a track up to its band
TOP_VIA1 = 420
TOP_PAD1 = 620          # Metal5 0.1 um around a TopVia1 (TV1.c)
TOP_VIA2 = 900
TOP_PAD2 = 1900         # TopMetal1 0.5 um around a TopVia2 (TV2.c), over the 0.42 um of TV1.d
STACK_MARGIN = 950      # TopMetal2 0.5 um beyond a TopVia2 (TV2.d)
TM1_SPACE = 1640        # TM1.b
BAND_SPACE = 240        # M4.e and M5.e beside a wide line
PAD_CLEAR = UPPER_PAD // 2 + BAND_SPACE
STACK_FIRST = 1000      # first stack from a latch boundary
STACK_STEP = 1000       # between the stacks of two nets

STRAPS = ["vinp", "vinn", "vbn", "vbp", "vcl", "s", "sb", "l", "lb", "vdda", "vssa"]
PHASES = ["s", "sb", "l", "lb"]
RAILS = ["vdda", "vssa"]
INPUTS = ["vinp", "vinn"]  # a free slot from local tracks: beside them vinn took 7 fF of tail nodes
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


def base_name(net):
    # the parts of a split track end in < or > and its crossing piece in ~
    return net.rstrip("<>~")


def quiet(net):
    net = base_name(net)
    return net in QUIET or net.endswith(FLOATING)


# A preamp's p and n tracks keep three empty slots between them where they run
# side by side, since their coupling counts twice in the time constant. They keep
# two from the rail tracks, which takes about 0.5 fF off each output.
def separation(net, other):
    first, second = base_name(net), base_name(other)
    if first in QUIET and PARTNERS.get(first) == second:
        return 3
    if (first in QUIET and second in RAILS) or (second in QUIET and first in RAILS):
        return 2
    if net.endswith("~") or other.endswith("~"):
        return 0 if PARTNERS.get(first) == second else 1
    if (first in INPUTS and second not in STRAPS) or (second in INPUTS and first not in STRAPS):
        return 1
    return 1 if quiet(net) or quiet(other) else 0


PORTS = ["vinp", "vinn", "rp0", "rn0", "rp1", "rn1", "vbn", "vbp", "vcl", "s", "sb", "l", "lb",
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
        self.local = False      # drains end on the section's local output tracks
        self.through = set()    # drain strips taken down to the gate channel too
        self.tied = False       # strips joined on Metal1, no risers
        self.image = None       # the device an edge dummy stands for, mirrored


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


# Each latch is drawn as a mirror image about its tail, the p side on the left
# and the n side reversed on the right, so that gp and gn, fa and fb and op and on
# see the same wiring and the same phase straps. The switches sit at the outer
# ends with their input strip outermost, which puts the inputs that two latches
# share on abutting ends. The trickle sits on the axis between the two halves of
# tail1, whose t1 strips face it.
NMOS_ORDER = (["xsn_p", "xin_p", "xrl_p", "xcn_p", "xqn2", "xqn1"], ["xtail1_a", "xtrickle", "xtail1_b"],
              ["xqn3", "xqn4", "xcn_n", "xrl_n", "xin_n", "xsn_n"])
PMOS_ORDER = (["xsp_p", "xpre_a", "xcp_p", "xqp2", "xqp1"], ["xtail2"],
              ["xqp3", "xqp4", "xcp_n", "xpre_b", "xsp_n"])
SWITCHES = ("xsn_p", "xsp_p", "xsn_n", "xsp_n")
EQUALISERS = (("xsn_p", "xeq_p"), ("xsn_n", "xeq_n"))
HALVES = {"xtail1": ("xtail1_a", "xtail1_b")}  # one PCell a finger, the second mirrored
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
        width, length, fingers = microns(values["w"]), microns(values["l"]), int(values["ng"])
        if words[0] in HALVES:
            if fingers % 2:
                raise RuntimeError("%s needs an even finger count to be drawn in halves" % words[0])
            first, second = HALVES[words[0]]
            named[first] = device(model, *nets, width / 2, length, fingers // 2)
            named[second] = device(model, *nets, width / 2, length, fingers // 2)
            named[second].strips.reverse()
            named[second].gates.reverse()
        else:
            named[words[0]] = device(model, *nets, width, length, fingers)
    for name in SWITCHES:
        named[name].strips.reverse()

    # Each gate equaliser shares the switch's inner strip on its gate net, so the
    # two are one diffusion of two fingers and the row grows by one finger only.
    for switch, equaliser in EQUALISERS:
        first, second = named[switch], named.pop(equaliser)
        if (first.model, first.finger_um, first.length_um) != (second.model, second.finger_um, second.length_um):
            raise RuntimeError("%s must match %s to share its diffusion" % (equaliser, switch))
        if second.strips[0] != first.strips[-1]:
            second.strips.reverse()
            second.gates.reverse()
        if second.strips[0] != first.strips[-1]:
            raise RuntimeError("%s shares no strip with %s" % (equaliser, switch))
        first.strips += second.strips[1:]
        first.gates += second.gates

    # The trickle's t1 strip joins the tail1 strip beside it on Metal1 and its
    # source drops to the ring, so it adds no riser on one side of the axis only.
    trickle = named["xtrickle"]
    trickle.strips.reverse()
    trickle.tied = True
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


# EDGE DUMMIES
# The outer ends of the first and last latch would face the guard ring, where the
# inner ends face the next latch 1 um away. In the NMOS row each gets a dummy of
# the size of the next latch's end device, at its mirror image about the outer
# latch's axis, with every terminal on vssa. Its risers run as far as those of the
# device it stands for, so the outer latch sees the same Metal2 as the inner one.
# The PMOS latches stand about 9 um apart, and mirrored dummies would make the
# slice 18 um wider. Their ring stands 3 um off the outer latches instead, which
# left D_0 and D_1 within 0.2 fF on every pair.
DUMMY_DEPTH = 1
PMOS_END_CLEAR = 3000


def edge_dummy(image, rail):
    dummy = Group(image.model, image.finger_um, image.length_um, [rail] * len(image.strips),
                  [rail] * len(image.gates))
    dummy.image = image
    return dummy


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
# Each input pair is one row of ten fingers on shared diffusion. Drains run
# A B B A, so each device has fingers 1, 2, 7, 8 or 3 to 6 and both share one
# centroid. The end fingers are dummies on the shared tail diffusion, with their
# gates on the tail too, so that they stay off and join no other net.
def input_pair(size, first_gate, second_gate, first_drain, second_drain, tail):
    model, width, length, fingers = size
    if fingers != 4:
        raise RuntimeError("the input pair pattern needs four fingers a device")
    strips = [tail, tail, first_drain, tail, second_drain, tail, second_drain, tail,
              first_drain, tail, tail]
    gates = [tail, first_gate, first_gate, second_gate, second_gate, second_gate,
             second_gate, first_gate, first_gate, tail]
    return Group(model, width / fingers, length, strips, gates)


# The tails, loads and bleeds put two fingers on every drain strip, so a device
# of n fingers has n/2 drain strips, and the two devices' strips run in
# common-centroid order with a dummy on the rail at each end. Eight strips take
# A B B A B A A B, which matches the second moment too.
CENTROID = {4: "ABBA", 8: "ABBABAAB"}


def interleaved(size, rail, first, second, gate_of):
    model, width, length, fingers = size
    strips = [rail, rail]
    gates = [rail]
    for letter in CENTROID[fingers]:
        drain = first if letter == "A" else second
        strips += [drain, rail]
        gates += [gate_of[drain], gate_of[drain]]
    strips.append(rail)
    gates.append(rail)
    return Group(model, width / fingers, length, strips, gates)


def preamp_sizes():
    ports, lines = read_subckt("cells/preamp.spice", "preamp")
    sizes = {}
    for line in lines:
        words = line.split()
        values = dict(re.findall(r"(\w+)=(\S+)", line))
        sizes[words[0]] = (words[5], microns(values["w"]), microns(values["l"]), int(values["ng"]))
    for first, second in (("xa1", "xb1"), ("xa1", "xa2"), ("xa1", "xb2"), ("xta", "xtb"), ("xdp", "xdn"),
                          ("xcp", "xcn"), ("xbp", "xbn"), ("xcl_p", "xcl_n")):
        if sizes[first] != sizes[second]:
            raise RuntimeError("%s and %s differ in cells/preamp.spice" % (first, second))
    return sizes


def preamp_groups(vrp, vrn, outp, outn, tag):
    size = preamp_sizes()
    taila, tailb = "taila" + tag, "tailb" + tag
    nmos_tails = interleaved(size["xta"], "vssa", taila, tailb, {taila: "vbn", tailb: "vbn"})
    pair_a = input_pair(size["xa1"], "vinp", vrp, outn, outp, taila)
    pair_b = input_pair(size["xb1"], "vinn", vrn, outp, outn, tailb)

    # The diodes have outp on their outer strips and the cross-coupled loads outn,
    # which evens out the two outputs' local tracks over the pair of groups.
    diodes = interleaved(size["xdp"], "vdda", outp, outn, {outp: outp, outn: outn})
    cross = interleaved(size["xcp"], "vdda", outn, outp, {outp: outn, outn: outp})
    bleeds = interleaved(size["xbp"], "vdda", outp, outn, {outp: "vbp", outn: "vbp"})

    # The two clamps sit side by side as mirror images, so that each output has
    # one inner and one outer strip. They end on the local output tracks, as the
    # diodes and cross-coupled loads do: risers up to the drain channel made the
    # slice's time constant 0.3 ns longer in place of 0.08 ns.
    fingers = size["xcl_p"][3]
    clamp_p = device(size["xcl_p"][0], outp, "vcl", outn, size["xcl_p"][1], size["xcl_p"][2], fingers)
    clamp_n = device(size["xcl_n"][0], outn, "vcl", outp, size["xcl_n"][1], size["xcl_n"][2], fingers)

    # The diodes and cross-coupled loads are a quarter of the bleeds' height, and
    # full vdda risers beside their drain risers gave each output about 7 fF to
    # vdda. Their inner rail strips end on a local bar instead. Each diode also
    # takes one drain strip of each output down to the gate channel, between the
    # two gates of the same net, so that no column crosses the row.
    for group in (diodes, cross):
        group.bar = True
    for group in (diodes, cross, clamp_p, clamp_n):
        group.local = True
    diodes.through = {diodes.strips.index(outp), diodes.strips.index(outn)}
    return nmos_tails, [pair_a, pair_b], [diodes, cross, clamp_p, clamp_n, bleeds]


class Row:
    def __init__(self, name, kind, sections):
        self.name = name
        self.kind = kind  # "n" or "p"
        self.sections = sections
        self.groups = [group for section in sections for group in section]
        self.dummies = []  # (edge dummy, index of the latch it mirrors about)
        self.end_clear = RING_CLEAR
        self.clear = CHANNEL_CLEAR  # from the ring to the first track on either side


class Channel:
    """Horizontal Metal3 net tracks above or below a row."""

    def __init__(self, name):
        self.name = name
        self.ranges = {}
        self.terminals = []
        self.slots = {}
        self.base = 0
        self.direction = 1
        self.points = {}
        self.together = []  # groups of nets that take one slot
        self.first = set()  # nets packed before the others
        self.piece_of = {}  # net -> point -> the piece of its track there
        self.jogs = []

    def need(self, net, x, terminal=True):
        if terminal:
            self.terminals.append((x, net))
        self.points.setdefault(net, []).append(x)
        low, high = self.ranges.get(net, (x, x))
        self.ranges[net] = (min(low, x), max(high, x))

    def block(self, net, x):
        """Metal2 at x that lands on no track of this channel."""
        self.terminals.append((x, net))

    # TWISTED PAIRS
    # The two nets of a latch's mirrored pair that run side by side across its
    # axis (op and on, out and outb) can't share a slot. Each net's part left of
    # the axis shares a slot with its partner's part on the right, and the other
    # two parts another slot, so that both nets see the same neighbours. Short
    # crossing pieces near the axis take slots of their own and join the parts by
    # Metal2 jogs. A latch net has devices on one side only, so it keeps one part
    # and one crossing piece. A preamp's p and n were tried the same way about the
    # preamp's axis: the pieces made each output 2.5 fF heavier and the slice 4 um
    # taller, so they keep a slot each.
    def split(self, occupied):
        done = set()
        for net in sorted(self.ranges):
            partner = PARTNERS.get(net)
            if partner not in self.ranges or net in done or net not in LATCH_OF:
                continue
            done.update((net, partner))
            low, high = self.span(net, 0)
            other_low, other_high = self.span(partner, 0)
            if low >= other_high + TRACK_PITCH or other_low >= high + TRACK_PITCH:
                continue
            own = [x for x, name in self.terminals if name in (net, partner)]
            axis = grid((min(own) + max(own)) / 2)
            found = None
            for inner in range(JOG_MIN, 20 * JOG_MIN, 10):
                for outer in range(inner + M2_WIDTH + M2_SPACE, 20 * JOG_MIN, 10):
                    plan = self.twist(net, partner, axis, inner, outer)
                    if plan is None:
                        break
                    if all(abs(x - other_x) >= clearance(name, other)
                           for x, name, _, _ in plan[1] for other_x, other in occupied):
                        found = plan
                        break
                if found or plan is None:
                    break
            if found is None:
                raise RuntimeError("no jogs for %s and %s in %s" % (net, partner, self.name))
            pieces, jogs = found
            for name in (net, partner):
                del self.ranges[name]
            for piece, (points, span) in pieces.items():
                self.ranges[piece] = span
                for x in points:
                    self.piece_of.setdefault(base_name(piece), {})[x] = piece
            for mark in "<>~":
                first, second = net + mark, partner + {"<": ">", ">": "<", "~": "~"}[mark]
                if first in pieces and second in pieces:
                    PARTNERS[first], PARTNERS[second] = second, first
                    self.mirror_spans(first, second, axis)
            for x, name, first, second in jogs:
                self.jogs.append((x, first, second))
                self.terminals.append((x, name))
                occupied.append((x, name))

    def twist(self, net, partner, axis, inner, outer):
        """Pieces and jogs of a pair with jogs inner and outer off the axis, or None."""
        pieces, jogs = {}, []
        for name, left_jog, right_jog in ((net, axis - inner, axis + outer),
                                          (partner, axis - outer, axis + inner)):
            # a side without devices of the net is part of the crossing piece
            points = self.points[name]
            own = [x for x, other in self.terminals if other == name]
            left = [x for x in points if x <= left_jog]
            right = [x for x in points if x >= right_jog]
            if not any(x <= left_jog for x in own):
                left = []
            if not any(x >= right_jog for x in own):
                right = []
            middle = [x for x in points if x not in left and x not in right]
            ends = ([left_jog] if left else []) + ([right_jog] if right else [])
            if not ends or not (middle or (left and right)):
                return None
            crossing = middle + ends
            pieces[name + "~"] = (middle, (min(crossing), max(crossing)))
            if left:
                pieces[name + "<"] = (left, (min(left), left_jog))
                jogs.append((left_jog, name, name + "<", name + "~"))
            if right:
                pieces[name + ">"] = (right, (right_jog, max(right)))
                jogs.append((right_jog, name, name + "~", name + ">"))
        return pieces, jogs

    def mirror_spans(self, first, second, axis):
        # both pieces cover the mirror image of the other, so their metal is equal
        (a, b), (c, d) = self.ranges[first], self.ranges[second]
        self.ranges[first] = (min(a, 2 * axis - d), max(b, 2 * axis - c))
        self.ranges[second] = (min(c, 2 * axis - b), max(d, 2 * axis - a))

    def assign(self, width):
        # full-width straps first, then local tracks packed by interval
        taken = []
        order = sorted(self.ranges, key=lambda net: (net not in STRAPS, net not in self.first,
                                                     self.ranges[net][0], net))
        for net in order:
            if net in self.slots or net.endswith("~"):
                continue
            nets = [net]
            group = next((group for group in self.together if net in group), None)
            partner = PARTNERS.get(net)
            if group:
                nets = list(group)
            elif partner in self.ranges and partner not in self.slots:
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

        # The two crossing pieces of a pair take neighbouring slots with free
        # slots outside them, so that each sees its partner on one side and
        # nothing on the other.
        for net in order:
            if not net.endswith("~") or net in self.slots:
                continue
            other = PARTNERS.get(net, "")
            pieces = [net] + ([other] if other in self.ranges else [])
            step = separation(net, other) + 1
            slot = 0
            while any(self.blocked(slot + index * step, piece, taken, width)
                      for index, piece in enumerate(pieces)):
                slot += 1
            for index, piece in enumerate(pieces):
                low, high = self.span(piece, width)
                taken.append((slot + index * step, low, high, piece))
                self.slots[piece] = slot + index * step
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

    def y_at(self, net, x):
        return self.y(self.piece_of.get(net, {}).get(x, net))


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
        if getattr(group, "cell", None) is not None:
            return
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
        # Each section is centred on its column where that leaves room, a latch
        # on its middle block, since edge dummies make its ends unequal.
        row.groups = [group for section in row.sections for group in section]
        x = left + RING + RING_CLEAR
        row.centers = []
        for index, section in enumerate(row.sections):
            offsets, position = [], 0
            for group in section:
                self.build_group(group)
                offsets.append(position)
                position += group.frame.width() + GROUP_GAP
            span = position - GROUP_GAP
            middle = [i for i, group in enumerate(section) if group.middle]
            anchor = span // 2
            if middle:
                anchor = (offsets[middle[0]] + offsets[middle[-1]] + section[middle[-1]].frame.width()) // 2
            if centers:
                x = max(x, grid(centers[index] - anchor))
            row.centers.append(x + anchor)
            for group, offset in zip(section, offsets):
                group.x = x + offset - group.frame.left
            x += span + GROUP_GAP

        # A latch's axis is the middle of its tail block. Each edge dummy is the
        # mirror image of its device about the outer latch's axis, and a row
        # placed from its left end moves right to make room for them.
        row.axes = centers or []
        if row.dummies and not centers:
            for section in row.sections:
                middle = [g for g in section if g.middle]
                row.axes.append((middle[0].x + middle[0].frame.left + middle[-1].x + middle[-1].frame.right) // 2)
        for dummy, index in row.dummies:
            self.build_group(dummy)
            image = dummy.image
            dummy.x = 2 * row.axes[index] - image.x - image.frame.left - image.frame.right
        row.groups = sorted(row.groups + [dummy for dummy, _ in row.dummies], key=lambda g: g.x)
        shift = left + RING + RING_CLEAR - min(g.x + g.frame.left for g in row.groups)
        if shift > 0 and centers:
            return shift
        if shift > 0:
            for group in row.groups:
                group.x += shift
            row.axes = [axis + shift for axis in row.axes]
            row.centers = [center + shift for center in row.centers]
        return 0

    def register_row(self, row):
        # The ring keeps the same clearance at both ends of the row.
        row.left = min(g.x + g.frame.left for g in row.groups) - row.end_clear - RING
        row.right = max(g.x + g.frame.right for g in row.groups) + row.end_clear + RING
        row.low = min(g.pad_bottom for g in row.groups) - RING_CLEAR - RING
        row.high = max(g.pad_top for g in row.groups) + RING_CLEAR + RING
        rail = "vssa" if row.kind == "n" else "vdda"
        row.tap_pins = [row.left + RING // 2, row.right - RING // 2]
        for group in row.groups:
            group.strip_x = [group.x + b.center().x for b in group.strip_boxes]
            group.gate_x = [group.x + b.center().x for b in group.gate_boxes]
            if group.image is not None:
                for sx in group.strip_x:
                    row.above.need(rail, sx)
                for gx in group.gate_x:
                    row.below.block(rail, gx)
                continue
            if not group.tied:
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
            short = [group for group in section if group.local]
            if not short:
                continue
            bar = base + max(g.strip_boxes[0].top for g in short) - VIA_END + PAD // 2 + TRACK_PITCH
            outputs = [net for group in short for net in group.strips if net != rail]
            outputs = sorted(set(outputs), key=outputs.index)
            for slot, net in zip((3, 6), outputs):
                xs = [x for g in short for n, x in zip(g.strips, g.strip_x) if n == net]
                y = bar + slot * TRACK_PITCH
                for group in short:
                    local[id(group), net] = y
                self.box(METAL3, min(xs) - VIA // 2 - VIA_END, y - TRACK_WIDTH // 2,
                         max(xs) + VIA // 2 + VIA_END, y + TRACK_WIDTH // 2)

        ring_top = base + row.low + RING
        for position, group in enumerate(row.groups):
            self.top.insert(db.CellInstArray(group.cell.cell_index(), db.Trans(group.x, base)))
            image = group.image
            if group.tied:
                self.tie(group, row, position, base, ring_top)

            # SOURCE AND DRAIN LANDINGS
            last = len(group.strips) - 1
            for index, (net, box) in enumerate(zip(group.strips, group.strip_boxes)):
                if group.tied:
                    break
                x = group.x + box.center().x
                bottom = base + box.top - VIA_END
                self.box(METAL1, x - 105, bottom, x + 105, bottom + PAD)
                via = bottom + PAD // 2
                self.square(VIA1, x, via, VIA)
                if image is not None:
                    mirror = last - index
                    reach = row.above.y_at(image.strips[mirror], image.strip_x[mirror])
                    track = row.above.y(rail)
                    self.metal2(x, via - VIA // 2 - VIA_END, max(reach, track) + VIA // 2 + VIA_END)
                    self.square(VIA2, x, track, VIA)
                    continue
                track = row.above.y_at(net, x)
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
            # An edge dummy's gates drop to the ring on Metal1, and their risers end
            # where those of the device it stands for meet their tracks.
            for index, (net, box) in enumerate(zip(group.gates, group.gate_boxes)):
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
                if image is not None:
                    mirror = len(group.gates) - 1 - index
                    reach = row.below.y_at(image.gates[mirror], image.gate_x[mirror])
                    self.metal2(x, reach - VIA // 2 - VIA_END, contact + VIA // 2 + VIA_END)
                    self.box(METAL1, x - PAD // 2, ring_top - RING, x + PAD // 2, contact)
                    continue
                track = row.below.y_at(net, x)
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

    def stack(self, x, y, layer, end):
        """Vias from a Metal3 track at (x, y) up to a band on layer, reached at end."""
        self.square(VIA3, x, y, UPPER_VIA)
        self.square(METAL4, x, y, UPPER_PAD)
        if layer == METAL4 and end == y:
            return
        self.square(VIA4, x, y, UPPER_VIA)
        low, high = min(y, end), max(y, end)
        self.box(METAL5, x - CONNECTOR // 2, low - UPPER_PAD // 2, x + CONNECTOR // 2, high + UPPER_PAD // 2)
        if layer == METAL4:
            self.square(VIA4, x, end, UPPER_VIA)
        elif layer in (TOPMETAL1, TOPMETAL2):
            self.square(METAL5, x, end, TOP_PAD1)
            self.square(TOPVIA1, x, end, TOP_VIA1)
        if layer == TOPMETAL2:
            self.square(TOPMETAL1, x, end, TOP_PAD2)
            self.square(TOPVIA2, x, end, TOP_VIA2)

    def tie(self, group, row, position, base, ring_top):
        rail = "vssa" if row.kind == "n" else "vdda"
        for index, (net, box) in enumerate(zip(group.strips, group.strip_boxes)):
            left, right = group.x + box.left, group.x + box.right
            if net == rail:
                self.box(METAL1, left, ring_top - RING, right, base + box.top)
                continue
            neighbour = row.groups[position - 1] if index == 0 else row.groups[position + 1]
            other = 0 if index else len(neighbour.strips) - 1
            if neighbour.strips[other] != net:
                raise RuntimeError("%s strip of the tied device has no %s beside it" % (net, net))
            near = neighbour.strip_boxes[other]
            x_near = neighbour.x + near.center().x
            # up to the neighbour's via landing, so that no notch is left under it
            low = base + max(box.bottom, near.bottom)
            high = base + near.top - VIA_END
            self.box(METAL1, min(left, x_near), low, max(right, x_near), high)

    def through_strip(self, group, index, row, base, via):
        # The two gates beside the strip are on its net, and their risers are 140 nm
        # from it, under the Metal2 space. One block covers all three below the device.
        net = group.strips[index]
        assert group.gates[index - 1] == net and group.gates[index] == net
        x = group.strip_x[index]
        left, right = group.gate_x[index - 1], group.gate_x[index]
        contact = base + group.bottom - GATE_CONTACT_DROP - CONTACT // 2
        track = row.below.y_at(net, x)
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
        low_y, high_y = lower.y_at(net, x), upper.y_at(net, x)
        low, high = low_y - VIA // 2 - VIA_END, high_y + VIA // 2 + VIA_END
        clear = M2_WIDTH // 2 + M2_SPACE
        for l, b, r, t in self.m2:
            if x + clear > l and x - clear < r and high + M2_SPACE > b and low - M2_SPACE < t:
                raise RuntimeError("spine of %s at x = %d nm touches Metal2 at %s"
                                   % (net, x, (l, b, r, t)))
        self.metal2(x, low, high)
        self.square(VIA2, x, low_y, VIA)
        self.square(VIA2, x, high_y, VIA)


def channel_joins(net, present, channels, axes):
    """Pairs of channels that net's columns join, lower first."""
    joins = list(zip(present, present[1:]))
    if net not in LATCH_OF:
        return joins

    # A latch net with devices on both sides of its axis joins the channels on
    # each side among themselves, by columns on that side, and crosses the axis
    # once, between the nearest two channels of different sides.
    axis = axes[LATCH_OF[net]]
    sides = {}
    for channel in present:
        own = [x for x, name in channel.terminals if name == net]
        sides[channel.name] = 1 if sum(own) > axis * len(own) else -1
    left = [channel for channel in present if sides[channel.name] < 0]
    right = [channel for channel in present if sides[channel.name] > 0]
    if not left or not right:
        return joins
    joins = list(zip(left, left[1:])) + list(zip(right, right[1:]))
    crossing = min(((a, b) for a in left for b in right),
                   key=lambda pair: (abs(channels.index(pair[0]) - channels.index(pair[1])),
                                     min(channels.index(pair[0]), channels.index(pair[1]))))
    joins.append(tuple(sorted(crossing, key=channels.index)))
    return sorted(joins, key=lambda pair: channels.index(pair[0]))


def strap_joins(present, stacked, channels):
    """Each of a strap's tracks without a stack joined to the nearest one with a stack."""
    missing = [channel for channel in stacked if channel not in present]
    if missing:
        raise RuntimeError("no strap track in %s" % missing[0].name)
    joins = []
    for channel in present:
        if channel in stacked:
            continue
        index = channels.index(channel)
        nearest = min(stacked, key=lambda other: (abs(channels.index(other) - index), channels.index(other)))
        joins.append(tuple(sorted((channel, nearest), key=channels.index)))
    return joins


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


# STRAPS
# Every strap that runs through the slice is the array's own line: a band the full
# width of the slice, at the same height on both edges, so that sixteen abutted
# slices make one line, 1.97 mm long for the slice's 122.9 um. Each of the strap's
# tracks rises to its band through via stacks at four places, the mirror images of
# each other about every latch's axis, and a Metal5 connector runs from a track to
# a band that is not right above it. The bands lie over the rows, clear of every
# stack. The Metal3 tracks also run the full width, which the figures leave out.
# Sheet resistances are the kit's nominal ones (magic extraction tech file), and
# loads a slice are the extracted wiring plus the gates.
#
# The taps rp0 to rn1 stay local tracks under their pairs: 7.4 um of 200 nm Metal3,
# 3.3 ohm in series with a ladder of 25.5 ohm units that is about 200 ohm at
# mid-ladder. A kick on a reference gate (about 0.37 pF) decays with
# 203 ohm x 0.37 pF = 75 ps.
RAIL_BAND = 5000        # TopMetal2 of a rail over the latches; the preamp bands cover two tracks
INPUT_BAND = 4000       # TopMetal1, 18 mohm/sq: 0.55 ohm a slice, 4.4 ohm a half-array
PHASE_BAND = 3000       # Metal4, 88 mohm/sq: 3.6 ohm a slice, 29 ohm a half-array
L_BAND = 3500           # l, the heaviest phase: 3.1 ohm a slice, 25 ohm a half-array
BIAS_BAND = 2000        # Metal4 or Metal5, 88 mohm/sq: 5.4 ohm a slice, 43 ohm a half-array
TV1_ENCLOSURE = 420     # TV1.d
RAIL_SPACE = 5000       # TM2.bR, between TopMetal2 lines over 5 um wide
STACK_ORDER = ["vssa", "vinp", "vinn", "vbn", "vbp", "vcl", "sb", "lb", "l", "s", "vdda"]


def zone(low, high, sizes, space=BAND_SPACE):
    """Bands of the given sizes, bottom first, centred between low and high"""
    need = sum(sizes) + (len(sizes) - 1) * space
    if high - low < need:
        raise RuntimeError("bands of %s nm need %d nm, and %d nm are free" % (sizes, need, high - low))
    y = grid((low + high - need) / 2)
    bands = []
    for size in sizes:
        bands.append((y, y + size))
        y += size + space
    return bands


def draw_straps(slice_, width, rows, stacked, boundaries):
    tails, pairs, loads, latch_p, latch_n = rows
    bottom = {row: row.base + row.low for row in rows}
    top = {row: row.base + row.high for row in rows}
    centre = {row: (bottom[row] + top[row]) // 2 for row in rows}

    # BANDS
    # vinp and vinn: 10 pF of gates over the array and 80 fF of wiring a slice,
    # driven at the centre from 200 ohm. The spread between the first and last
    # preamp is about R_half C_half / 2 = 4.4 ohm x 5.6 pF / 2 = 12 ps (at most
    # 20 ps). Both lie over the input pairs, a TM1 space apart, and under the same
    # vssa band.
    low = max(pairs.below.y(net) for net in ("vinp", "vinn")) + PAD_CLEAR
    (vinn_low, vinn_high), (vinp_low, vinp_high) = zone(low, top[pairs] + 2 * TM1_SPACE, 2 * [INPUT_BAND],
                                                        TM1_SPACE)
    bands = {"vinp": [(TOPMETAL1, vinp_low, vinp_high)], "vinn": [(TOPMETAL1, vinn_low, vinn_high)]}

    # vssa and vdda: 7.7 mA over the array, fed from both ends, so the drop at
    # mid-array is I R / 8 (at most 5 mV). TopMetal2 (11 mohm/sq), 19.6 + 5.0 um
    # of vssa and 11.9 + 7.8 um of vdda: 0.055 and 0.069 ohm a slice, 0.88 and
    # 1.10 ohm end to end, 0.8 and 1.1 mV. No band is over the 30 um of Slt.c.
    # Each rail's two bands are joined at every stack place by TopMetal1 links,
    # 1.9 um wide, which pass under the other rail.
    link = vinp_high + TM1_SPACE + TOP_PAD2 // 2 + 50
    vdda_low = link + STACK_MARGIN + RAIL_SPACE
    bands["vssa"] = [(TOPMETAL2, tails.above.y("vssa") - STACK_MARGIN, link + STACK_MARGIN),
                     (TOPMETAL2, latch_n.above.y("vssa") - STACK_MARGIN,
                      latch_n.above.y("vssa") - STACK_MARGIN + RAIL_BAND)]
    bands["vdda"] = [(TOPMETAL2, vdda_low, loads.above.y("vdda") + STACK_MARGIN),
                     (TOPMETAL2, latch_p.above.y("vdda") - STACK_MARGIN, latch_n.below.y("vdda") + STACK_MARGIN)]
    links = {"vssa": (link, latch_n.above.y("vssa")),
             "vdda": (loads.above.y("vdda"), latch_p.above.y("vdda"))}

    # Phases, driven at the array centre, at most 20 ps of skew and 100 ps edges.
    # The skew from the line is about R_half C_half / 2: s, sb and lb carry 78 to
    # 93 fF a slice, 0.63 to 0.74 pF a half-array, so 29 ohm gives 9 to 11 ps. l carries
    # 170 fF a slice in two channels, 1.36 pF, and its 3.5 um band gives 25 ohm and 17 ps. sb and lb lie over the latch PMOS row and s and l over
    # the latch NMOS row, clear of the latch gate tracks.
    p_low = max(latch_p.below.y(net) for net in ("sb", "l", "lb")) + PAD_CLEAR
    p_high = latch_p.above.y("vdda") - PAD_CLEAR
    n_low = max(latch_n.below.y(net) for net in ("s", "l", "vdda")) + PAD_CLEAR
    n_high = latch_n.above.y("vssa") - PAD_CLEAR
    (sb_band, lb_band), (s_band, l_band) = zone(p_low, p_high, 2 * [PHASE_BAND]), zone(n_low, n_high, [PHASE_BAND, L_BAND])
    bands["sb"], bands["lb"] = [(METAL4, *sb_band)], [(METAL4, *lb_band)]
    bands["s"], bands["l"] = [(METAL4, *s_band)], [(METAL4, *l_band)]

    # vbn and vbp: DC lines kicked by the phases, to settle to 0.1 LSB
    # within the track phase. About 37 pF of tail gates hang on vbn over a
    # half-array and 10 pF of bleed gates on vbp, so their time constants are about
    # 43 ohm x 37 pF / 2 = 0.8 ns and 0.2 ns, against 6.25 ns of track: a kick
    # decays by e^-8 before the sampling edge.
    # They lie over the tails, away from the preamp outputs, whose time constant a
    # phase band over the loads raised by a third.
    # Every connector comes from above except vbn's, so none crosses a Metal5 band.
    # vcl is a DC line held by 1.4 pF at the bias block, with only the clamp
    # gates on it (about 4 fF a preamp, 0.13 pF over the array), so the bias
    # bands' 2 um is ample. Its band is Metal4 above the vbp band, so that its
    # connector from the loads' gate channel crosses no Metal5 band, and vbp's
    # crosses it on another layer.
    tail_bands = zone(bottom[tails], top[tails], [BIAS_BAND, BIAS_BAND, BIAS_BAND])
    for net, layer, (low, high) in zip(("vbn", "vbp", "vcl"), (METAL5, METAL5, METAL4), tail_bands):
        bands[net] = [(layer, low, high)]

    for net, layers in bands.items():
        for layer, low, high in layers:
            slice_.box(layer, 0, low, width, high)

    # STACKS
    # Net k stands k steps from the latch boundaries, inside the outer latches,
    # which puts its four stacks at mirror images about each latch's axis.
    edges = [grid(x) for x in boundaries]
    pads = []
    for step, net in enumerate(STACK_ORDER):
        offset = STACK_FIRST + step * STACK_STEP
        places = [edges[0] + offset, edges[1] - offset, edges[2] + offset, edges[3] - offset]
        layer, low, high = bands[net][0]
        for channel in stacked[net]:
            y = channel.y(net)
            if layer == TOPMETAL2:
                covering = [band for band in bands[net] if band[1] + STACK_MARGIN <= y <= band[2] - STACK_MARGIN]
                if not covering:
                    raise RuntimeError("no %s band over its track in %s" % (net, channel.name))
                pads += [(net, METAL4, y, y), (net, METAL5, y, y), (net, TOPMETAL1, y, y)]
            else:
                end = (low + high) // 2
                reach = TOP_VIA1 // 2 + TV1_ENCLOSURE
                if layer == TOPMETAL1 and low + reach <= y <= high - reach:
                    end = y
                pads += [(net, METAL4, y, y), (net, METAL5, min(y, end), max(y, end))]
            for x in places:
                slice_.stack(x, y, layer, end if layer != TOPMETAL2 else y)
        if net in links:
            low, high = links[net]
            pads.append((net, TOPMETAL1, low, high))
            for x in places:
                slice_.box(TOPMETAL1, x - TOP_PAD2 // 2, low - TOP_PAD2 // 2, x + TOP_PAD2 // 2, high + TOP_PAD2 // 2)
                slice_.square(TOPVIA2, x, low, TOP_VIA2)
                slice_.square(TOPVIA2, x, high, TOP_VIA2)
    check_straps(bands, pads)
    return max(high for layers in bands.values() for _, _, high in layers)


def check_straps(bands, pads):
    """Every landing and connector clear of the other nets' bands on its layer."""
    size = {METAL4: UPPER_PAD // 2, METAL5: max(CONNECTOR, TOP_PAD1) // 2, TOPMETAL1: TOP_PAD2 // 2}
    space = {METAL4: BAND_SPACE, METAL5: BAND_SPACE, TOPMETAL1: TM1_SPACE}
    for net, layer, low, high in pads:
        for other, layers in bands.items():
            for band_layer, band_low, band_high in layers:
                if other != net and band_layer == layer and \
                        low - size[layer] - space[layer] < band_high and high + size[layer] + space[layer] > band_low:
                    raise RuntimeError("a %s stack at %d nm touches the %s band" % (net, low, other))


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
    inner = latch_n.sections[1]
    latch_n.dummies = [(edge_dummy(group, "vssa"), 0) for group in inner[:DUMMY_DEPTH]]
    latch_n.dummies += [(edge_dummy(group, "vssa"), 2) for group in inner[-DUMMY_DEPTH:]]
    latch_p.end_clear = PMOS_END_CLEAR

    # The two phase bands over each latch row lie between the stacks of its two
    # channels, and need a little more room than the rows give.
    latch_p.clear = CHANNEL_CLEAR + 100
    latch_n.clear = CHANNEL_CLEAR + 100
    for row in rows:
        row.below = Channel(row.name + " gates")
        row.above = Channel(row.name + " drains")
        row.below.direction = -1

    # COLUMNS
    # The input pairs set the two preamp columns and the latch NMOS the three
    # latch columns. Each preamp's tails and loads sit under its pairs' centre,
    # and each latch's PMOS over its NMOS.
    slice_.place_row(pairs, EDGE)
    slice_.place_row(tails, EDGE, pairs.centers)
    slice_.place_row(loads, EDGE, pairs.centers)

    # Each latch's PMOS tail sits on its NMOS axis. The PMOS rows are shorter, so
    # their edge dummies lie further out, and the NMOS row moves right to make room.
    slice_.place_row(latch_n, EDGE)
    shift = slice_.place_row(latch_p, EDGE, latch_n.axes)
    if shift:
        slice_.place_row(latch_n, EDGE + shift)
        if slice_.place_row(latch_p, EDGE, latch_n.axes):
            raise RuntimeError("no room for the PMOS edge dummies")
    axes = latch_n.axes
    for row in rows:
        slice_.register_row(row)
    width = max(row.right for row in rows) + EDGE
    channels = [channel for row in rows for channel in (row.below, row.above)]

    # STRAP TRACKS
    # The tracks of each strap that rise to its band through via stacks. A strap's
    # track in any other channel joins the nearest of these by a column.
    stacked = {
        "vssa": [tails.above, latch_n.above],
        "vdda": [loads.above, latch_p.above, latch_n.below],
        "vinp": [pairs.below], "vinn": [pairs.below],
        "vbn": [tails.below], "vbp": [loads.below], "vcl": [loads.below],
        "sb": [latch_p.below], "lb": [latch_p.below], "l": [latch_p.below, latch_n.below],
        "s": [latch_n.below],
    }

    # JOINS BETWEEN CHANNELS
    # Each net present in several channels gets a spine between each pair of
    # neighbouring channels, near the middle of what the two tracks overlap. A
    # latch input joins on the boundary between the latches it feeds, or at the
    # mirror image of that boundary about the outer latch's axis.
    boundaries = [(axes[0] + axes[1]) // 2, (axes[1] + axes[2]) // 2]
    boundaries = [2 * axes[0] - boundaries[0]] + boundaries + [2 * axes[2] - boundaries[1]]
    latch_channels = {latch_p.below, latch_p.above, latch_n.below, latch_n.above}
    through = {group.strips[index] for group in loads.groups for index in group.through}
    requests = []
    for net in sorted({net for channel in channels for net in channel.ranges}):
        present = [channel for channel in channels if net in channel.ranges]
        pairs_joined = channel_joins(net, present, channels, axes)
        if net in stacked:
            pairs_joined = strap_joins(present, stacked[net], channels)
        for lower, upper in pairs_joined:
            if net in through and lower is loads.below and upper is loads.above:
                continue
            if net in STRAPS:
                wanted = min(lower.ranges[net][0], upper.ranges[net][0])
                wanted = max(EDGE, wanted - 2 * GROUP_GAP)
            elif net in QUIET and upper in latch_channels:
                own = [x for x, name in latch_n.above.terminals if name == net]
                wanted = min(boundaries, key=lambda x: abs(x - sum(own) / len(own)))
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
        if (net, lower.name, upper.name) in done:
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
            done.add((name, lower.name, upper.name))

    # LATCH INPUTS
    # In the latch channels every input track is centred on its boundary, all of
    # the same length and in one slot, so that each latch sees its two inputs as
    # mirror images.
    for channel in latch_channels:
        inputs = [net for net in QUIET if net in channel.ranges]
        centre = {net: min(boundaries, key=lambda x: abs(x - sum(channel.ranges[net]) / 2))
                  for net in inputs}
        reach = max([max(centre[net] - channel.ranges[net][0], channel.ranges[net][1] - centre[net])
                     for net in inputs] + [0])
        # n0 and p1 stop short of the slice's edges, which the next slice abuts
        for net in inputs:
            channel.ranges[net] = (max(centre[net] - reach, EDGE), min(centre[net] + reach, width - EDGE))
        channel.together.append(inputs)

    for index, channel in enumerate(channels):
        occupied = list(channel.terminals)
        occupied += [(x, name) for x, low, high, name in spines if low <= index <= high]
        channel.split(occupied)

    # A preamp's p and n can't share a slot. The one nearer the row gets more of
    # the rail and tail coupling, so p is nearer in the bleeds' drain channel and n
    # in the other two, which evens the two outputs out.
    loads.above.first = {"p0", "p1"}

    # VERTICAL STACK
    counts = {channel.name: channel.assign(width) for channel in channels}
    y = EDGE
    for row in rows:
        slots = counts[row.below.name]
        y += max(slots - 1, 0) * TRACK_PITCH
        row.below.base = y
        y += row.clear - row.low
        row.base = y
        y += row.high + row.clear
        row.above.base = y
        y += max(counts[row.above.name] - 1, 0) * TRACK_PITCH + SUBCHANNEL_GAP
    height = y - SUBCHANNEL_GAP + EDGE
    for row in rows:
        slice_.draw_row(row, row.base)
    height = max(height, draw_straps(slice_, width, rows, stacked, boundaries))

    # TRACKS
    for channel in channels:
        for net in channel.ranges:
            low, high = channel.span(net, width)
            if net not in STRAPS and (low < 0 or high > width):
                raise RuntimeError("the %s track in %s runs past the slice's edge" % (net, channel.name))
            ty = channel.y(net)
            slice_.box(METAL3, low, ty - TRACK_WIDTH // 2, high, ty + TRACK_WIDTH // 2)

    for channel in channels:
        for x, first, second in channel.jogs:
            ends = sorted((channel.y(first), channel.y(second)))
            slice_.metal2(x, ends[0] - VIA // 2 - VIA_END, ends[1] + VIA // 2 + VIA_END)
            for y in ends:
                slice_.square(VIA2, x, y, VIA)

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
