# ============================================================================
# stelpa_slicer_pair.py  Layout of the slicer pair
# ============================================================================

import argparse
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

# Rows from the bottom up, each followed by its channel, devices from the
# left. Names are those of the subcircuit with the slicer's prefix added,
# and a name ending in * is drawn mirrored, drain left, one ending in +
# with an even count of fingers, the second half mirrored. Each StrongARM
# has its nodes in one row, the p side the mirror image of the m side.
CORE_ROW = ["gml", "gmh", "isp", "rom", "rxm", "pm",
            "ism", "nm", "tapm", "in", "tail+",
            "ref*", "tapp*", "np*", "irm*",
            "pp*", "rxp*", "rop*", "irp*", "gpl*", "gph*"]
LATCH_ROW = ["s1", "s2", "r1", "r2", "bn", "dn",
             "s3", "s4", "r3", "r4", "bp", "dp"]
ROWS = [[f"xm{slicer}_{name}" for name in names]
        for slicer, names in (("e", LATCH_ROW), ("e", CORE_ROW), ("o", CORE_ROW), ("o", LATCH_ROW))]
MIRRORED = "*"
SPLIT = "+"

# Capacitors stacked to the right of the spines, from the bottom up
CAPACITORS = ["xcrefs", "xcrefq"]

# Inner nets that benches probe, labelled like the ports
PROBES = [f"{slicer}_{net}" for slicer in "eo" for net in ("outm", "outp", "q", "qb")]

# Nets whose tracks lie side by side, so that each sees the same neighbours
PAIRS = [("din", "vref"), ("taph", "tapl")] + [
    (f"{slicer}_{m}", f"{slicer}_{p}") for slicer in "eo"
    for m, p in (("xm", "xp"), ("outm", "outp"), ("gm", "gp"), ("set", "rst"), ("q", "qb"))]
SHIELD_NET = "vss"
SUPPLIES = ("vdd", "vss")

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
ROW_GAP = 1000           # last track to the next row's implant
VIA2_SIZE = 200
SPINE = 340
SPINE_PITCH = 700
SPINE_GAP = 1000
VIA3_SIZE = 200
VIA3_PITCH = 800
CAP_MARGIN = 500         # met3 plate beyond capm
CAP_CLEAR = 2000         # last spine to the capacitor plates
CAP_GAP = 2500
FINGER_MAX = 4000
FINGER_MIN = 420
TAP_EVERY = 12           # fingers between substrate or well taps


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
        unknown = set(params) - {"w", "l", "m", "ad", "as", "pd", "ps", "nf"}
        if unknown:
            raise LayoutError(f"{words[0]}: unknown parameter {sorted(unknown)[0]}")
        if "nf" in params and params["nf"] != "1":
            raise LayoutError(f"{words[0]}: nf={params['nf']}, give fingers as m")
        multiplier = params.get("m", "1")
        if not multiplier.isdigit() or int(multiplier) < 1:
            raise LayoutError(f"{words[0]}: m={multiplier} is not a whole count")
        if kind == "mim" and multiplier != "1":
            raise LayoutError(f"{words[0]}: a capacitor is drawn as one plate")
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
    net: str


@dataclass
class Channel:
    straps: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    shields: list = field(default_factory=list)
    left: int = 0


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
        return first - MET1_EXTENSION

    def finger(self, x, y0, width, length, nets, channel, mirrored=False):
        source_drain = max(STRAP_PITCH, length // 2 + GATE_CLEARANCE + CONTACT // 2)
        half = source_drain + CONTACT // 2 + DIFF_ENCLOSURE
        self.box(DIFF, x - half, y0, x + half, y0 + width)
        drain, gate, source, _ = nets

        for side, net in ((1, source), (-1, drain)) if mirrored else ((-1, source), (1, drain)):
            bottom = self.contact_column(x + side * source_drain, y0, y0 + width)
            channel.straps.append(Strap(x + side * source_drain, bottom, net))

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
        channel.straps.append(Strap(x, pad_y - CONTACT // 2 - MET1_EXTENSION, gate))
        return 2 * half, pad_y + POLY_PAD // 2

    def tap(self, x, y0, height, net, channel):
        self.box(TAP, x - TAP_WIDTH // 2, y0, x + TAP_WIDTH - TAP_WIDTH // 2, y0 + height)
        bottom = self.contact_column(x, y0, y0 + height)
        channel.straps.append(Strap(x, bottom, net))


def draw_segment(drawing, kind, plan, x, y0, height, channel):
    tap_net = "vss" if kind == "nfet" else "vdd"
    tap_implant, device_implant = (PSDM, NSDM) if kind == "nfet" else (NSDM, PSDM)
    left = x
    taps = []
    top = y0 + height
    since_tap = None
    for device, width, mirrored in plan:
        if since_tap is None or since_tap >= TAP_EVERY:
            if since_tap is not None:
                x += TAP_GAP
            x += TAP_WIDTH // 2
            drawing.tap(x, y0, height, tap_net, channel)
            taps.append(x)
            x += TAP_WIDTH - TAP_WIDTH // 2 + TAP_GAP
            since_tap = 0
        else:
            x += DIFF_SPACE
        source_drain = max(STRAP_PITCH, device.l // 2 + GATE_CLEARANCE + CONTACT // 2)
        half = source_drain + CONTACT // 2 + DIFF_ENCLOSURE
        _, pad_top = drawing.finger(x + half, y0, width, device.l, device.nets, channel, mirrored)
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


def draw_row(drawing, devices, names, y0, pairs=PAIRS):
    channel = Channel()
    plan = []
    for name in names:
        device = devices[name.rstrip(MIRRORED + SPLIT)]
        if name.endswith(SPLIT):
            widths = fingers(device, 2)
            plan.extend((device, width, index >= len(widths) // 2) for index, width in enumerate(widths))
        else:
            plan.extend((device, width, name.endswith(MIRRORED)) for width in fingers(device))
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
    channel.left = 0

    # Tracks in groups, a pair or a lone net, with shields between groups.
    # The group with most straps lies lowest, which keeps the straps short,
    # but the supplies lie highest, where their long straps cost nothing.
    # The lower net of a pair has the shorter straps, so the pairs take turns
    # to put their m or p net below.
    # Side by side, unshielded tracks coupled up to 8 fF between unrelated
    # nets, and more on one side of a StrongARM than on the other.
    nets = []
    for strap in sorted(channel.straps, key=lambda strap: strap.x):
        if strap.net not in nets:
            nets.append(strap.net)
    count = {net: sum(strap.net == net for strap in channel.straps) for net in nets}
    groups = []
    for net in nets:
        if any(net in group for group in groups):
            continue
        partner = [b if a == net else a for a, b in pairs if net in (a, b)]
        group = [net] + [other for other in partner if other in nets]
        groups.append(group)
    groups.sort(key=lambda group: (group[0] in SUPPLIES, -sum(count[net] for net in group)))
    y = top + CHANNEL_GAP + TRACK // 2
    for index, group in enumerate(groups):
        channel.shields.append(y)
        y += TRACK_PITCH
        for net in group if index % 2 else group[::-1]:
            channel.tracks[net] = y
            y += TRACK_PITCH
    channel.shields.append(y)
    channel_top = y + TRACK // 2
    for strap in channel.straps:
        track = channel.tracks[strap.net]
        drawing.box(MET1, strap.x - STRAP // 2, strap.bottom, strap.x + STRAP // 2,
                    track + VIA // 2 + VIA_EXTENSION)
        drawing.square(VIA1, strap.x, track, VIA)
    return channel, x + TAP_WIDTH, channel_top + ROW_GAP + IMPLANT


def draw(schematic=SCHEMATIC, rows=ROWS, capacitors=CAPACITORS, probes=PROBES):
    ports, devices = read_schematic(schematic)
    check_placement(devices, rows, capacitors)
    drawing = Drawing()

    channels = []
    y0 = 0
    right = 0
    for names in rows:
        channel, row_right, y0 = draw_row(drawing, devices, names, y0)
        channels.append(channel)
        right = max(right, row_right)

    # Spines join the tracks of a net that is in more than one channel
    rows_of = {}
    for index, channel in enumerate(channels):
        for net in channel.tracks:
            rows_of.setdefault(net, set()).add(index)
    if any(channel.shields for channel in channels):
        rows_of.setdefault(SHIELD_NET, set()).update({-1, -2})
    top_nets = {devices[name].nets[0] for name in capacitors}
    bottom_nets = {devices[name].nets[1] for name in capacitors}
    spine_nets = [net for net in rows_of
                  if len(rows_of[net]) > 1 or net in top_nets or net in bottom_nets]
    for net in ports + probes:
        if net not in rows_of and net not in top_nets | bottom_nets:
            raise LayoutError(f"{net}: no terminal to label")
    plate_spines = [net for net in spine_nets if net in bottom_nets]
    if len(plate_spines) > 1:
        raise LayoutError("only one bottom plate can reach its spine")
    spine_nets = [net for net in spine_nets if net not in plate_spines] + plate_spines
    spine_x = {net: right + SPINE_GAP + index * SPINE_PITCH for index, net in enumerate(spine_nets)}
    spine_span = {}

    def reach(net, y):
        span = spine_span.setdefault(net, [y, y])
        span[0], span[1] = min(span[0], y), max(span[1], y)

    for channel in channels:
        for net, track in channel.tracks.items():
            xs = [strap.x for strap in channel.straps if strap.net == net]
            lo = min(xs) - VIA // 2 - VIA_EXTENSION - 50
            hi = max(xs) + VIA // 2 + VIA_EXTENSION + 50
            if net in spine_x:
                hi = spine_x[net] + VIA2_SIZE // 2 + VIA_EXTENSION
                drawing.square(VIA2, spine_x[net], track, VIA2_SIZE)
                reach(net, track)
            else:
                drawing.labels.append((net, MET2_PIN, MET2_LABEL, (lo + hi) // 2 // GRID * GRID, track))
            drawing.box(MET2, lo, track - TRACK // 2, hi, track + TRACK // 2)
        for track in channel.shields:
            drawing.square(VIA2, spine_x[SHIELD_NET], track, VIA2_SIZE)
            drawing.box(MET2, channel.left, track - TRACK // 2,
                        spine_x[SHIELD_NET] + VIA2_SIZE // 2 + VIA_EXTENSION, track + TRACK // 2)
            reach(SHIELD_NET, track)

    # Capacitors, top plate on met4 over via3, bottom plate on met3
    cap_left = right + SPINE_GAP + len(spine_nets) * SPINE_PITCH + CAP_CLEAR
    y = 0
    for name in capacitors:
        device = devices[name]
        top_net, bottom_net = device.nets
        x0, y0c = cap_left + CAP_MARGIN, y + CAP_MARGIN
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

        arm_y = (y0c + y1) // 2 // GRID * GRID
        drawing.box(MET4, spine_x[top_net] - 300, arm_y - 300, x0 + 1000, arm_y + 300)
        drawing.square(VIA3, spine_x[top_net], arm_y, VIA3_SIZE)
        reach(top_net, arm_y)

        if bottom_net in spine_x:
            drawing.box(MET3, spine_x[bottom_net] - SPINE // 2, arm_y - 300, plate[0] + 100, arm_y + 300)
            reach(bottom_net, arm_y)
        else:
            drawing.labels.append((bottom_net, MET3_PIN, MET3_LABEL, plate[0] + 200, plate[1] + 200))
        y = plate[3] + CAP_GAP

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
