# ============================================================================
# stelpa_slicer_pair.py  Layout of the slicer pair
# ============================================================================

import argparse
import functools
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "stelpa_slicer_pair.spice"
OUTPUT = ROOT / "build" / "gds" / "stelpa_slicer_pair.gds"
CELL = "stelpa_slicer_pair"

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# Rows from the bottom up, devices from the left, each row's tracks over it
# and above its gate pads. Names are those of the subcircuit with the slicer's prefix added. A
# device of several fingers turns every other finger, so that neighbours
# share a source or drain net. A name ending in * starts mirrored, drain
# left, and one ending in + gets an even count of fingers. A row holds one
# slicer, and its right half, from the tail on, is the mirror image of its
# left half with every m-side device replaced by its p-side twin. A twin of
# one finger therefore carries the opposite flag and a twin of two fingers
# the same one, so that each m-side net and its twin get the same wire.
SLICER_HALF = ["bp*", "s3*", "s4", "isp*", "gml", "gmh*", "rxm*", "rom", "pm*",
               "bn", "s2", "s1*", "ism", "nm*", "tapm*", "in"]
SLICER_ROW = SLICER_HALF + ["tail*+", "ref", "tapp", "np", "irm*", "r1", "r2*", "dn*",
                            "pp", "rop*", "rxp", "gph", "gpl*", "irp*", "r4", "r3*", "dp"]
ROWS = [[f"xm{slicer}_{name}" for name in SLICER_ROW] for slicer in "eo"]
FLIPPED = (False, False)
MIRRORED = "*"
SPLIT = "+"

# Capacitors side by side to the right of the spines, from the left
CAPACITORS = ["xcrefs", "xcrefq"]

# Inner nets that benches probe, labelled like the ports
PROBES = [f"{slicer}_{net}" for slicer in "eo" for net in ("outm", "outp", "q", "qb")]

# Matched nets, whose tracks are placed together for equal wire
PAIRS = [("din", "vref")] + [
    (f"{slicer}_{m}", f"{slicer}_{p}") for slicer in "eo"
    for m, p in (("xm", "xp"), ("outm", "outp"), ("gm", "gp"), ("set", "rst"), ("q", "qb"),
                 ("s4", "r4"))] + [("de", "e_dum"), ("do", "o_dum")]
SUPPLY_LINES = ("vss", "vdd")

# Nets whose spine stands left of the rows, the mirror image of their
# twin's outer spine, so that din and vref run equal tracks
MIRROR_SPINES = ("din",)

# Pairs whose tracks swap levels at the middle of the split device, the m
# net over met3 and the p net over met4
TWISTED = [(f"{slicer}_outm", f"{slicer}_outp") for slicer in "eo"]

MODELS = {
    "sky130_fd_pr__nfet_01v8": "nfet",
    "sky130_fd_pr__pfet_01v8": "pfet",
    "sky130_fd_pr__cap_mim_m3_1": "mim",
}

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)

# ----------------------------------------------------------------------------
# Drawing rules, nm
# ----------------------------------------------------------------------------

GRID = 5
CONTACT = 170            # licon and mcon
CONTACT_PITCH = 360      # mcon spacing 190 sets it
DIFF_ENCLOSURE = 60
GATE_CLEARANCE = 55      # licon to gate
POLY_ENDCAP = 130
POLY_PAD = 330           # licon with 80 of poly each side
PAD_GAP = 250            # diffusion to poly licon, 190 needed
LI_EXTENSION = 100
MET1_EXTENSION = 60
STRAP = 260              # met1 strap, the via1 pad's width
STRAP_PITCH = 420
DIFF_SPACE = 270
TAP_WIDTH = 410
TAP_GAP = 500            # tap to diffusion, implant boundary in the middle
SEGMENT_GAP = 1000       # substrate tap to well tap
IMPLANT = 125
WELL = 180
NPC_ENCLOSURE = 100
VIA = 150
VIA_EXTENSION = 85
TRACK = 300
TRACK_PITCH = 500
CHANNEL_GAP = 500        # gate pads to the first track
ROW_GAP = 300            # last track to the next row's supply lines
SUPPLY_GAP = 600         # diffusion to the first supply line
TRACK_CLEAR = 300        # strap to the end of a shared track level
CROSSING = 1400          # a track over another net's contacts, as strap length
TWIST_INNER = 500        # axis to the met3 jumper's vias
TWIST_OUTER = 1300       # axis to the met4 jumper's vias, 300 of met3 apart
VIA2_SIZE = 200
SPINE = 340
SPINE_PITCH = 700
SPINE_GAP = 1000
VIA3_SIZE = 200
VIA3_PITCH = 800
VIA3_PAD = 500           # met3 under a lone via3, its area rule
CAP_MARGIN = 500         # met3 plate beyond capm
CAP_CLEAR = 2000         # last spine to the capacitor plates
CAP_GAP = 2500
FINGER_MAX = 4000
FINGER_MIN = 420
TAP_EVERY = 20           # fingers between taps, so none falls inside a mirrored segment


class LayoutError(Exception):
    pass


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

@dataclass
class Device:
    name: str
    kind: str
    nets: list
    w: int
    l: int
    m: int = 1


def to_nm(text, name, key):
    try:
        value = float(text)
    except ValueError:
        raise LayoutError(f"{name}: {key}={text} is not a size in um") from None
    nm = round(value * 1000)
    if value <= 0 or abs(value * 1000 - nm) > 1e-6 or nm % GRID:
        raise LayoutError(f"{name}: {key}={text} is off the {GRID} nm grid or not positive")
    return nm


def read_schematic(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split("$", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)

    devices = {}
    ports = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if words[1] != CELL:
                raise LayoutError(f"subcircuit {words[1]} is not {CELL}")
            ports = words[2:]
            continue
        if head.startswith("."):
            continue
        if head.startswith("c"):
            continue

        if not head.startswith("x"):
            raise LayoutError(f"{words[0]}: element with no drawn form")
        params = {}
        positional = []
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = value
            else:
                positional.append(word)
        if not positional or positional[-1] not in MODELS:
            raise LayoutError(f"{words[0]}: unknown model {positional[-1] if positional else ''}")
        kind = MODELS[positional[-1]]
        nets = positional[:-1]
        if len(nets) != (2 if kind == "mim" else 4):
            raise LayoutError(f"{words[0]}: {len(nets)} terminals for a {kind}")
        for key in ("w", "l"):
            if key not in params:
                raise LayoutError(f"{words[0]}: no {key}")
        unknown = set(params) - {"w", "l", "m", "mult", "ad", "as", "pd", "ps", "nf"}
        if unknown:
            raise LayoutError(f"{words[0]}: unknown parameter {sorted(unknown)[0]}")
        if "nf" in params and params["nf"] != "1":
            raise LayoutError(f"{words[0]}: nf={params['nf']}, give fingers as m")
        multiplier = params.get("m", "1")
        if not multiplier.isdigit() or int(multiplier) < 1:
            raise LayoutError(f"{words[0]}: m={multiplier} is not a whole count")
        if kind == "mim" and multiplier != "1":
            raise LayoutError(f"{words[0]}: a capacitor is drawn as one plate")

        # The kit's mult only scales its mismatch with the device count, and
        # LVS sees m alone, so the two must agree.
        if "mult" in params and params["mult"] != multiplier:
            raise LayoutError(f"{words[0]}: mult={params['mult']} differs from m={multiplier}")
        name = words[0].lower()
        if name in devices:
            raise LayoutError(f"{name}: named twice")
        devices[name] = Device(name, kind, nets, to_nm(params["w"], name, "w"),
                               to_nm(params["l"], name, "l"), int(multiplier))
    if ports is None:
        raise LayoutError(f"no subcircuit {CELL}")
    return ports, devices


def check_placement(devices, rows=ROWS, capacitors=CAPACITORS):
    placed = [name.rstrip(MIRRORED + SPLIT) for names in rows for name in names] + list(capacitors)
    seen = set()
    for name in placed:
        if name in seen:
            raise LayoutError(f"{name}: placed twice")
        seen.add(name)
        if name not in devices:
            raise LayoutError(f"{name}: placed but not in the schematic")
    for name in devices:
        if name not in seen:
            raise LayoutError(f"{name}: in the schematic but has no place")
    for names in rows:
        for name in names:
            name = name.rstrip(MIRRORED + SPLIT)
            if devices[name].kind == "mim":
                raise LayoutError(f"{name}: a capacitor in a transistor row")
    for name in capacitors:
        if devices[name].kind != "mim":
            raise LayoutError(f"{name}: a {devices[name].kind} among the capacitors")


def fingers(device, step=1):
    count = math.ceil(device.w / FINGER_MAX / step) * step
    while device.w % count or (device.w // count) % GRID:
        count += step
    if device.w // count < FINGER_MIN:
        raise LayoutError(f"{device.name}: w={device.w} nm splits into no equal fingers")
    return [device.w // count] * (count * device.m)


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

@dataclass
class Strap:
    x: int
    bottom: int
    top: int
    net: str


@dataclass
class Channel:
    straps: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    fingers: list = field(default_factory=list)
    twists: dict = field(default_factory=dict)
    axis: int = None

    def track(self, strap):
        if strap.net in self.twists:
            left, right = self.twists[strap.net]
            return left if strap.x < self.axis else right
        return self.tracks[strap.net]


class Drawing:
    def __init__(self):
        self.cell = gdstk.Cell(CELL)
        self.labels = []

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        half = size // 2
        self.box(layer, x - half, y - half, x + size - half, y + size - half)

    def label(self, layer, x, y, text):
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer[0], texttype=layer[1]))

    def contact_column(self, x, y0, y1):
        count = (y1 - y0 - 2 * DIFF_ENCLOSURE - CONTACT) // CONTACT_PITCH + 1
        if count < 1:
            raise LayoutError(f"no room for a contact in {y1 - y0} nm")
        span = (count - 1) * CONTACT_PITCH + CONTACT
        first = y0 + (y1 - y0 - span) // 2 // GRID * GRID
        for index in range(count):
            bottom = first + index * CONTACT_PITCH
            self.square(LICON, x, bottom + CONTACT // 2, CONTACT)
            self.square(MCON, x, bottom + CONTACT // 2, CONTACT)
        half = CONTACT // 2
        self.box(LI1, x - half, first - LI_EXTENSION, x + CONTACT - half, first + span + LI_EXTENSION)
        return first - MET1_EXTENSION, first + span + MET1_EXTENSION

    def finger(self, x, y0, width, length, nets, channel, mirrored=False, shared=False):
        source_drain = max(STRAP_PITCH, length // 2 + GATE_CLEARANCE + CONTACT // 2)
        half = source_drain + CONTACT // 2 + DIFF_ENCLOSURE
        self.box(DIFF, x - half, y0, x + half, y0 + width)
        drain, gate, source, _ = nets

        for side, net in ((1, source), (-1, drain)) if mirrored else ((-1, source), (1, drain)):
            if shared and side < 0:
                continue
            bottom, top = self.contact_column(x + side * source_drain, y0, y0 + width)
            channel.straps.append(Strap(x + side * source_drain, bottom, top, net))

        pad_y = y0 + width + PAD_GAP + CONTACT // 2
        gate_left = x - length // 2
        self.box(POLY, gate_left, y0 - POLY_ENDCAP, gate_left + length, pad_y)
        self.square(POLY, x, pad_y, POLY_PAD)
        self.square(LICON, x, pad_y, CONTACT)
        self.square(MCON, x, pad_y, CONTACT)
        self.square(NPC, x, pad_y, CONTACT + 2 * NPC_ENCLOSURE)
        half_li = CONTACT // 2
        self.box(LI1, x - half_li, pad_y - half_li - LI_EXTENSION, x + CONTACT - half_li,
                 pad_y + CONTACT - half_li + LI_EXTENSION)
        channel.straps.append(Strap(x, pad_y - CONTACT // 2 - MET1_EXTENSION,
                                    pad_y + CONTACT - CONTACT // 2 + MET1_EXTENSION, gate))
        return 2 * half, pad_y + POLY_PAD // 2

    def tap(self, x, y0, height, net, channel):
        self.box(TAP, x - TAP_WIDTH // 2, y0, x + TAP_WIDTH - TAP_WIDTH // 2, y0 + height)
        bottom, top = self.contact_column(x, y0, y0 + height)
        channel.straps.append(Strap(x, bottom, top, net))


def draw_segment(drawing, kind, plan, x, y0, height, channel):
    tap_net = "vss" if kind == "nfet" else "vdd"
    tap_implant, device_implant = (PSDM, NSDM) if kind == "nfet" else (NSDM, PSDM)
    left = x
    taps = []
    top = y0 + height
    since_tap = None
    previous = None
    for device, width, mirrored in plan:
        source_drain = max(STRAP_PITCH, device.l // 2 + GATE_CLEARANCE + CONTACT // 2)
        half = source_drain + CONTACT // 2 + DIFF_ENCLOSURE
        drain, _, source, _ = device.nets
        left_net, right_net = (drain, source) if mirrored else (source, drain)

        # Neighbours of one width that meet on one net share that contact
        shared = since_tap is not None and since_tap < TAP_EVERY and \
            previous == (width, source_drain, left_net)
        if shared:
            x += 2 * source_drain - 2 * half
        elif since_tap is None or since_tap >= TAP_EVERY:
            if since_tap is not None:
                x += TAP_GAP
            x += TAP_WIDTH // 2
            drawing.tap(x, y0, height, tap_net, channel)
            taps.append(x)
            x += TAP_WIDTH - TAP_WIDTH // 2 + TAP_GAP
            since_tap = 0
        else:
            x += DIFF_SPACE
        _, pad_top = drawing.finger(x + half, y0, width, device.l, device.nets, channel, mirrored, shared)
        previous = (width, source_drain, right_net)
        channel.fingers.append((device.name, x + half))
        top = max(top, pad_top)
        x += 2 * half
        since_tap += 1
    x += TAP_GAP + TAP_WIDTH // 2
    drawing.tap(x, y0, height, tap_net, channel)
    taps.append(x)
    right = x + TAP_WIDTH - TAP_WIDTH // 2

    # Implants meet halfway between a tap and its neighbours
    bottom, upper = y0 - IMPLANT, y0 + height + IMPLANT
    whole = gdstk.rectangle(((left - IMPLANT) / 1000, bottom / 1000),
                            ((right + IMPLANT) / 1000, upper / 1000))
    tap_boxes = []
    for centre in taps:
        lo = max(left - IMPLANT, centre - TAP_WIDTH // 2 - TAP_GAP // 2)
        hi = min(right + IMPLANT, centre + TAP_WIDTH - TAP_WIDTH // 2 + TAP_GAP // 2)
        tap_boxes.append(gdstk.rectangle((lo / 1000, bottom / 1000), (hi / 1000, upper / 1000)))
    for polygon in gdstk.boolean(whole, tap_boxes, "not", layer=device_implant[0],
                                 datatype=device_implant[1]):
        drawing.cell.add(polygon)
    for polygon in gdstk.boolean(tap_boxes, [], "or", layer=tap_implant[0],
                                 datatype=tap_implant[1]):
        drawing.cell.add(polygon)
    if kind == "pfet":
        drawing.box(NWELL, left - WELL, y0 - WELL, right + WELL, y0 + height + WELL)
    return right, top


def draw_row(drawing, devices, names, y0, pairs=PAIRS, spines=None, flip=False, twisted=TWISTED):
    channel = Channel()
    plan = []
    split = None
    for name in names:
        flags = name[len(name.rstrip(MIRRORED + SPLIT)):]
        if SPLIT in flags:
            split = name.rstrip(MIRRORED + SPLIT)
        device = devices[name.rstrip(MIRRORED + SPLIT)]
        widths = fingers(device, 2 if SPLIT in flags else 1)
        plan.extend((device, width, (MIRRORED in flags) != bool(index % 2))
                    for index, width in enumerate(widths))
    if flip:
        plan = [(device, width, not mirrored) for device, width, mirrored in reversed(plan)]
    height = max(width for _, width, _ in plan)

    # Segments of one device kind, each between its own taps
    segments = []
    for device, width, mirrored in plan:
        if segments and segments[-1][0] == device.kind:
            segments[-1][1].append((device, width, mirrored))
        else:
            segments.append((device.kind, [(device, width, mirrored)]))
    x = 0
    top = y0 + height
    for index, (kind, segment) in enumerate(segments):
        if index:
            x += SEGMENT_GAP
        x, segment_top = draw_segment(drawing, kind, segment, x, y0, height, channel)
        top = max(top, segment_top)

    # Supplies run on lines under the row, so that their straps go down and
    # cross no signal track.
    for index, net in enumerate(SUPPLY_LINES):
        if any(strap.net == net for strap in channel.straps):
            channel.tracks[net] = y0 - SUPPLY_GAP - index * TRACK_PITCH

    # Signal tracks. A track runs from a net's first strap to its last and on
    # to its spine, and nets whose runs do not overlap share a level. The
    # first levels lie over the devices, from the top of the widest finger
    # down, and the rest above the gate pads. Each net takes the free level
    # that adds least strap, with a crossing over another net's contacts
    # counted as a fixed length, the nets with most straps first. The two
    # nets of a pair share a level where the mirrored halves keep them apart.
    # Else each gets a level with no track next to it, and the two are chosen
    # for equal cost, because a pair on neighbouring levels differed by 2 fF
    # and such differences set the slicer's offset.
    spines = spines or {}
    spans = {}
    for strap in channel.straps:
        if strap.net not in SUPPLY_LINES:
            spans.setdefault(strap.net, []).append(strap)
    runs = {}
    for net, straps in spans.items():
        ends = [strap.x for strap in straps] + ([spines[net]] if net in spines else [])
        runs[net] = (min(ends) - TRACK_CLEAR, max(ends) + TRACK_CLEAR)
    over = (height - TRACK) // TRACK_PITCH + 1
    places = [y0 + height - TRACK // 2 - index * TRACK_PITCH for index in range(over)]
    places += [top + CHANNEL_GAP + TRACK // 2 + index * TRACK_PITCH for index in range(3 * len(spans))]
    taken = {y: [] for y in places}

    def free(y, net):
        lo, hi = runs[net]
        return y not in taken or all(hi < other_lo or other_hi < lo for other_lo, other_hi in taken[y])

    def crossings(net, y, lo, hi):
        return CROSSING * sum(strap.net != net and lo <= strap.x <= hi and strap.bottom <= y <= strap.top
                              for strap in channel.straps)

    def cost_of(strap, y):
        low, high = y - VIA // 2 - VIA_EXTENSION, y + VIA // 2 + VIA_EXTENSION
        return max(0, strap.bottom - low) + max(0, high - strap.top)

    @functools.cache
    def cost(net, y):
        return sum(cost_of(strap, y) for strap in spans[net]) + crossings(net, y, *runs[net])

    def alone(y, net):
        return free(y, net) and free(y - TRACK_PITCH, net) and free(y + TRACK_PITCH, net)

    groups = []
    for net in sorted(spans, key=lambda net: min(strap.x for strap in spans[net])):
        if any(net in group for group in groups):
            continue
        partner = [b if a == net else a for a, b in pairs if net in (a, b)]
        groups.append([net] + [other for other in partner if other in spans])
    groups.sort(key=lambda group: -sum(len(spans[net]) for net in group))
    if split:
        centres = [x for name, x in channel.fingers if name == split]
        channel.axis = (min(centres) + max(centres)) // 2 // GRID * GRID
    twist = [pair for pair in twisted if split and all(net in spans for net in pair)]
    for pair in twist:
        for net in pair:
            if net in spines:
                raise LayoutError(f"{net}: a twisted track cannot reach a spine")
            if any(abs(strap.x - channel.axis) < TWIST_OUTER + TRACK_CLEAR for strap in spans[net]):
                raise LayoutError(f"{net}: a strap in the way of the twist")
        union = (min(runs[net][0] for net in pair), max(runs[net][1] for net in pair))
        for net in pair:
            runs[net] = union

    def side(net, y, left):
        return sum(cost_of(strap, y) for strap in spans[net] if (strap.x < channel.axis) == left) \
            + crossings(net, y, *((runs[net][0], channel.axis) if left else (channel.axis, runs[net][1])))

    sides = {(net, y, left): side(net, y, left) for pair in twist for net in pair
             for y in places for left in (True, False)}

    def halves(net, left, right):
        return sides[net, left, True] + sides[net, right, False]

    for group in groups:
        first, last = group[0], group[-1]
        if tuple(group) in twist or tuple(group[::-1]) in twist:
            m, p = group if tuple(group) in twist else group[::-1]
            choice = min((halves(m, y, other) + halves(p, other, y)
                          + 2 * abs(halves(m, y, other) - halves(p, other, y)), index, y, other)
                         for index, y in enumerate(places) if alone(y, m)
                         for other in places if abs(other - y) > TRACK_PITCH and alone(other, p))
            _, _, low, high = choice
            channel.twists[m] = (low, high)
            channel.twists[p] = (high, low)
            for y in (low, high):
                for level in (y - TRACK_PITCH, y, y + TRACK_PITCH):
                    if level in taken:
                        taken[level].append(runs[m])
            continue
        if len(group) == 1 or runs[first][1] < runs[last][0] or runs[last][1] < runs[first][0]:
            choice = min((sum(cost(net, y) for net in group), index, (y,) * len(group))
                         for index, y in enumerate(places) if all(free(y, net) for net in group))
        else:
            choice = min((cost(first, y) + cost(last, other) + 2 * abs(cost(first, y) - cost(last, other)),
                          index, (y, other))
                         for index, y in enumerate(places) if alone(y, first)
                         for other in places if abs(other - y) > TRACK_PITCH and alone(other, last))
        for net, y in zip(group, choice[2]):
            taken[y].append(runs[net])
            channel.tracks[net] = y
            if len(set(choice[2])) > 1:
                for level in (y - TRACK_PITCH, y + TRACK_PITCH):
                    if level in taken:
                        taken[level].append(runs[net])
    used = [y for net, y in channel.tracks.items() if net not in SUPPLY_LINES]
    used += [y for pair in channel.twists.values() for y in pair]
    channel_top = max([top] + [y + TRACK // 2 for y in used])
    for strap in channel.straps:
        track = channel.track(strap)
        if strap.net in SUPPLY_LINES:
            drawing.box(MET1, strap.x - STRAP // 2, track - VIA // 2 - VIA_EXTENSION,
                        strap.x + STRAP // 2, strap.top)
        else:
            drawing.box(MET1, strap.x - STRAP // 2, min(strap.bottom, track - VIA // 2 - VIA_EXTENSION),
                        strap.x + STRAP // 2, max(strap.top, track + VIA // 2 + VIA_EXTENSION))
        drawing.square(VIA1, strap.x, track, VIA)

    # Twisted pairs
    end = VIA // 2 + VIA_EXTENSION + 50
    cap = VIA2_SIZE // 2 + VIA_EXTENSION
    half = SPINE // 2
    for net, gap, layers in [(m, TWIST_INNER, (MET3,)) for m, _ in twist] + \
                            [(p, TWIST_OUTER, (MET3, VIA3, MET4)) for _, p in twist]:
        left, right = channel.twists[net]
        xs = [strap.x for strap in spans[net]]
        for y, lo, hi in ((left, min(xs) - end, channel.axis - gap + cap),
                          (right, channel.axis + gap - cap, max(xs) + end)):
            drawing.box(MET2, lo, y - TRACK // 2, hi, y + TRACK // 2)
        for x, y in ((channel.axis - gap, left), (channel.axis + gap, right)):
            drawing.square(VIA2, x, y, VIA2_SIZE)
            if len(layers) > 1:
                drawing.square(MET3, x, y, VIA3_PAD)
                drawing.square(VIA3, x, y, VIA3_SIZE)
        jumper = layers[-1]
        if jumper == MET3:
            drawing.box(jumper, channel.axis - gap - half, min(left, right) - half,
                        channel.axis - gap + half, max(left, right) + half)
            drawing.box(jumper, channel.axis - gap - half, right - half, channel.axis + gap + half, right + half)
        else:
            drawing.box(jumper, channel.axis - gap - half, left - half, channel.axis + gap + half, left + half)
            drawing.box(jumper, channel.axis + gap - half, min(left, right) - half,
                        channel.axis + gap + half, max(left, right) + half)
        drawing.labels.append((net, MET2_PIN, MET2_LABEL, (min(xs) + channel.axis) // 2 // GRID * GRID, left))
    next_row = channel_top + ROW_GAP + SUPPLY_GAP + (len(SUPPLY_LINES) - 1) * TRACK_PITCH + TRACK // 2
    return channel, x + TAP_WIDTH, next_row


def row_nets(devices, names):
    nets = []
    for name in names:
        device = devices[name.rstrip(MIRRORED + SPLIT)]
        nets.extend(net for net in device.nets if net not in nets)
    return nets


def draw(schematic=SCHEMATIC, rows=ROWS, capacitors=CAPACITORS, probes=PROBES, flipped=FLIPPED):
    ports, devices = read_schematic(schematic)
    check_placement(devices, rows, capacitors)
    drawing = Drawing()

    # Spines join the tracks of a net that is in more than one channel. The
    # supplies and the plates' nets have theirs right of the rows, the bottom
    # plate's last so that its met3 arm crosses no spine. Every other spine
    # stands at the middle of its net's straps, and crosses the rows on met3.
    top_nets = [devices[name].nets[0] for name in capacitors]
    bottom_nets = [devices[name].nets[1] for name in capacitors]
    rows_of = {}
    for index, names in enumerate(rows):
        for net in row_nets(devices, names):
            rows_of.setdefault(net, set()).add(index)
    for net in ports + probes:
        if net not in rows_of and net not in top_nets + bottom_nets:
            raise LayoutError(f"{net}: no terminal to label")
    spine_nets = [net for net in rows_of
                  if len(rows_of[net]) > 1 or net in top_nets or net in bottom_nets]
    plate_spines = [net for net in spine_nets if net in bottom_nets]
    if len(plate_spines) > 1:
        raise LayoutError("only one bottom plate can reach its spine")
    outer = [net for net in spine_nets if net in SUPPLY_LINES or net in top_nets and net not in plate_spines]
    outer += plate_spines

    strap_x = {}
    right = 0
    twists = []
    axis = None
    for names, flip in zip(rows, flipped):
        channel, row_right, _ = draw_row(Drawing(), devices, names, 0, flip=flip)
        right = max(right, row_right)
        for strap in channel.straps:
            strap_x.setdefault(strap.net, []).append(strap.x)
        if channel.twists:
            margin = TWIST_OUTER + VIA3_PAD // 2 + SPINE_PITCH
            twists.append((channel.axis - margin, channel.axis + margin))
        axis = channel.axis
    spine_x = {}
    last = -math.inf
    mirrored = [net for net in MIRROR_SPINES if net in spine_nets and net not in outer]
    for net in sorted((net for net in spine_nets if net not in outer + mirrored),
                      key=lambda net: sorted(strap_x[net])[len(strap_x[net]) // 2]):
        middle = sorted(strap_x[net])[len(strap_x[net]) // 2]
        x = max(middle, last + SPINE_PITCH)
        for lo, hi in sorted(twists):
            if lo < x < hi:
                x = hi
        spine_x[net] = x // GRID * GRID
        last = spine_x[net]
    start = max(right, last) + SPINE_GAP
    for index, net in enumerate(outer):
        spine_x[net] = start + index * SPINE_PITCH
    for net in mirrored:
        twin = [b if a == net else a for a, b in PAIRS if net in (a, b)][0]
        if axis is None or twin not in outer:
            raise LayoutError(f"{net}: no outer spine of {twin} to mirror")
        spine_x[net] = 2 * axis - spine_x[twin]

    channels = []
    y0 = 0
    for names, flip in zip(rows, flipped):
        channel, _, y0 = draw_row(drawing, devices, names, y0, spines=spine_x, flip=flip)
        channels.append(channel)
    spine_span = {}

    def reach(net, y):
        span = spine_span.setdefault(net, [y, y])
        span[0], span[1] = min(span[0], y), max(span[1], y)

    for channel in channels:
        for net, track in channel.tracks.items():
            xs = [strap.x for strap in channel.straps if strap.net == net]
            if net in spine_x:
                xs.append(spine_x[net])
                drawing.square(VIA2, spine_x[net], track, VIA2_SIZE)
                reach(net, track)
            lo = min(xs) - VIA // 2 - VIA_EXTENSION - 50
            hi = max(xs) + VIA // 2 + VIA_EXTENSION + 50
            if net not in spine_x:
                drawing.labels.append((net, MET2_PIN, MET2_LABEL, (lo + hi) // 2 // GRID * GRID, track))
            drawing.box(MET2, lo, track - TRACK // 2, hi, track + TRACK // 2)

    # Capacitors, top plate on met4 over via3, bottom plate on met3
    cap_left = start + len(outer) * SPINE_PITCH + CAP_CLEAR
    clear = -math.inf
    for name in capacitors:
        device = devices[name]
        top_net, bottom_net = device.nets
        x0, y0c = cap_left + CAP_MARGIN, CAP_MARGIN
        x1, y1 = x0 + device.w, y0c + device.l
        drawing.box(CAPM, x0, y0c, x1, y1)
        plate = (x0 - CAP_MARGIN, y0c - CAP_MARGIN, x1 + CAP_MARGIN, y1 + CAP_MARGIN)
        drawing.box(MET3, *plate)
        drawing.box(MET4, x0 + 200, y0c + 200, x1 - 200, y1 - 200)
        count_x = (device.w - 800 - VIA3_SIZE) // VIA3_PITCH + 1
        count_y = (device.l - 800 - VIA3_SIZE) // VIA3_PITCH + 1
        start_x = x0 + (device.w - (count_x - 1) * VIA3_PITCH) // 2 // GRID * GRID
        start_y = y0c + (device.l - (count_y - 1) * VIA3_PITCH) // 2 // GRID * GRID
        for i in range(count_x):
            for j in range(count_y):
                drawing.square(VIA3, start_x + i * VIA3_PITCH, start_y + j * VIA3_PITCH, VIA3_SIZE)

        # A later arm runs clear of the plates before it, past their top edge
        arm_y = max((y0c + y1) // 2, clear) // GRID * GRID
        if arm_y > y1 - 1000:
            raise LayoutError(f"{name}: no room for its arm above the plates before it")
        drawing.box(MET4, spine_x[top_net] - 300, arm_y - 300, x0 + 1000, arm_y + 300)
        drawing.square(VIA3, spine_x[top_net], arm_y, VIA3_SIZE)
        reach(top_net, arm_y)

        if bottom_net in spine_x:
            drawing.box(MET3, spine_x[bottom_net] - SPINE // 2, arm_y - 300, plate[0] + 100, arm_y + 300)
            reach(bottom_net, arm_y)
        else:
            drawing.labels.append((bottom_net, MET3_PIN, MET3_LABEL, plate[0] + 200, plate[1] + 200))
        cap_left = plate[2] + CAP_GAP
        clear = max(clear, plate[3] + CAP_GAP)

    for net, x in spine_x.items():
        lo, hi = spine_span[net]
        drawing.box(MET3, x - SPINE // 2, lo - 400, x + SPINE - SPINE // 2, hi + 400)
        drawing.labels.append((net, MET3_PIN, MET3_LABEL, x, hi + 200))

    for net, pin, text, x, y in drawing.labels:
        if net in ports:
            drawing.box(pin, x - 100, y - 100, x + 100, y + 100)
            drawing.label(pin, x, y, net)
        elif net in probes:
            drawing.label(text, x, y, net)
    return drawing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the slicer pair.")
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--out", default=str(OUTPUT))
    args = parser.parse_args(argv)
    try:
        drawing = draw(args.schematic)
    except LayoutError as error:
        print(f"stelpa_slicer_pair.py: {error}", file=sys.stderr)
        return 1
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawing.cell)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
