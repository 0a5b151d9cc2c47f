#!/usr/bin/env python3
# ============================================================================
# area.py  Device and synthesis area of the slice's blocks
# ============================================================================

import argparse
import json
import os
import re
import shutil
import statistics
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
DOC = ROOT / "doc" / "area.md"
TOP = "stelpa_slice_logic"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_CELLS_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_CELLS_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
GDS = ROOT / "build" / "gds"
DRAWN = ("stelpa_slicer_pair",)

# ----------------------------------------------------------------------------
# Kit geometry
# ----------------------------------------------------------------------------

# Poly resistor heads, from the kit's Magic device generator (sky130A.tcl,
# res_high_po draw). The body is drawn 0.08 um short of l at each end
# (l_delta) and the poly ends 2.16 um beyond it (res_to_endcont 1.985, half
# the 0.19 um contact, 0.08 um poly surround), so each head adds 2.08 um.
HEAD_LENGTH = 2.08
HEADS = 2

# The diffusion that the cells give every MOS on each side (ad = 0.29 W).
DIFFUSION_LENGTH = 0.29

# Wiring and spacing
SPACING_FACTOR = 2.0
ROUTING_FACTOR = 1.5
WIRING_FACTOR = SPACING_FACTOR * ROUTING_FACTOR

# Small kit cells that stand for the cells' own logic gates
KIT_REFERENCE_CELLS = ("inv_1", "nand2_1", "nor2_1", "mux2_1", "dlxtp_1", "dfxtp_1")

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
HIGH_PO = "sky130_fd_pr__res_high_po"
HIGH_PO_FIXED = re.compile(r"sky130_fd_pr__res_high_po_(\d+)p(\d+)$")
GENERIC_PO = "sky130_fd_pr__res_generic_po"
MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]$")
DIODE = re.compile(r"sky130_fd_pr__diode_")


class AreaError(Exception):
    pass


# ----------------------------------------------------------------------------
# Areas
# ----------------------------------------------------------------------------

CATEGORIES = ("gate", "diffusion", "body", "head", "mim", "diode")


@dataclass
class Area:
    gate: float = 0.0
    diffusion: float = 0.0
    body: float = 0.0
    head: float = 0.0
    mim: float = 0.0
    diode: float = 0.0
    devices: int = 0
    no_diffusion: int = 0

    def add(self, other, times=1.0):
        for name in CATEGORIES:
            setattr(self, name, getattr(self, name) + times * getattr(other, name))
        self.devices += round(times) * other.devices
        self.no_diffusion += round(times) * other.no_diffusion

    @property
    def mos(self):
        return self.gate + self.diffusion

    @property
    def resistor(self):
        return self.body + self.head

    @property
    def total(self):
        return self.mos + self.resistor + self.mim + self.diode

    @property
    def estimate(self):
        return self.total * WIRING_FACTOR


@dataclass
class Instance:
    name: str
    model: str
    params: dict
    where: str


@dataclass
class Subckt:
    name: str
    where: str
    instances: list = field(default_factory=list)


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

def logical_lines(path):
    """Comment-free lines with continuations joined, each with its line number."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise AreaError(f"cannot read {path}: {error.strerror}") from None

    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AreaError(f"{path}:{number}: continuation without a line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def number(value, where, key):
    try:
        result = float(value)
    except ValueError:
        raise AreaError(f"{where}: {key}={value} is not a plain number") from None
    if result < 0:
        raise AreaError(f"{where}: {key}={value} is negative")
    return result


def parse_instance(line, where):
    line = re.sub(r"\s*=\s*", "=", line)
    tokens = line.split()
    positional = []
    params = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise AreaError(f"{where}: cannot read parameter '{token}'")
            params[key.lower()] = value
        elif params:
            raise AreaError(f"{where}: '{token}' follows the parameters")
        else:
            positional.append(token)
    if len(positional) < 3:
        raise AreaError(f"{where}: instance needs nodes and a model")
    return Instance(positional[0], positional[-1].lower(), params, where)


def read_cells(paths):
    cells = {}
    for path in paths:
        current = None
        for line_number, line in logical_lines(path):
            where = f"{path}:{line_number}"
            word = line.split()[0].lower()
            if word == ".subckt":
                if current is not None:
                    raise AreaError(f"{where}: .subckt inside {current.name}")
                fields = line.split()
                if len(fields) < 2:
                    raise AreaError(f"{where}: .subckt without a name")
                current = Subckt(fields[1].lower(), where)
                if current.name in cells:
                    raise AreaError(f"{where}: {current.name} is defined twice")
                cells[current.name] = current
            elif word == ".ends":
                if current is None:
                    raise AreaError(f"{where}: .ends without .subckt")
                current = None
            elif current is None:
                raise AreaError(f"{where}: '{word}' outside a subcircuit")
            elif word.startswith("x"):
                current.instances.append(parse_instance(line, where))
            elif word.startswith("c"):
                # Ideal capacitors are the estimated wire loads, not devices.
                continue
            else:
                raise AreaError(f"{where}: no area rule for element '{word}'")
        if current is not None:
            raise AreaError(f"{path}: {current.name} has no .ends")
    return cells


# ----------------------------------------------------------------------------
# Device rules
# ----------------------------------------------------------------------------

def need(instance, *keys):
    values = []
    for key in keys:
        if key not in instance.params:
            raise AreaError(f"{instance.where}: {instance.name} ({instance.model}) has no {key}")
        values.append(number(instance.params[key], instance.where, key))
    return values


def multiplier(instance, *keys):
    result = 1.0
    for key in keys:
        if key in instance.params:
            value = number(instance.params[key], instance.where, key)
            if value < 1 or value != int(value):
                raise AreaError(f"{instance.where}: {key}={instance.params[key]} is not a count")
            result *= value
    return result


def device_area(instance):
    """Area of one kit device before its multiplier."""
    model = instance.model
    area = Area(devices=1)

    # MOS, W is the total width over every finger, so nf moves no area
    if MOS.match(model):
        width, length = need(instance, "w", "l")
        multiplier(instance, "nf")
        area.gate = width * length
        if "ad" in instance.params and "as" in instance.params:
            drain, source = need(instance, "ad", "as")
            area.diffusion = drain + source
        else:
            area.no_diffusion = 1
        return area

    # Poly resistors
    fixed = HIGH_PO_FIXED.match(model)
    if fixed:
        width = float(f"{fixed.group(1)}.{fixed.group(2)}")
        (length,) = need(instance, "l")
        area.body = width * length
        area.head = width * HEADS * HEAD_LENGTH
        return area
    if model == HIGH_PO:
        width, length = need(instance, "w", "l")
        area.body = width * length
        area.head = width * HEADS * HEAD_LENGTH
        return area
    if model == GENERIC_PO:
        # The kit's model has no head term for this resistor.
        width, length = need(instance, "w", "l")
        area.body = width * length
        return area

    # MIM and junction diodes
    if MIM.match(model):
        width, length = need(instance, "w", "l")
        area.mim = width * length
        return area
    if DIODE.match(model):
        (junction,) = need(instance, "area")
        area.diode = junction
        return area

    raise AreaError(f"{instance.where}: no area rule for model {model}")


def cell_area(name, cells, done=None, path=()):
    done = {} if done is None else done
    if name in done:
        return done[name]
    if name in path:
        raise AreaError(f"{name} instantiates itself through {' -> '.join(path)}")

    total = Area()
    for instance in cells[name].instances:
        if instance.model in cells:
            times = multiplier(instance, "m")
            total.add(cell_area(instance.model, cells, done, path + (name,)), times)
        else:
            # The kit's mult and mf parameters set mismatch only, not size.
            times = multiplier(instance, "m")
            total.add(device_area(instance), times)
    done[name] = total
    return total


def cell_areas(paths):
    cells = read_cells(paths)
    done = {}
    return {name: cell_area(name, cells, done) for name in sorted(cells)}


# ----------------------------------------------------------------------------
# Kit standard cells, for the spacing factor
# ----------------------------------------------------------------------------

def kit_length(value):
    # The kit's cell netlists give 650000u for 0.65 um under a 1e-6 scale.
    value = value.lower()
    return float(value[:-1]) * 1e-6 if value.endswith("u") else float(value)


def kit_reference(pdk_root):
    try:
        spice = (Path(pdk_root) / KIT_CELLS_SPICE).read_text()
        lef = (Path(pdk_root) / KIT_CELLS_LEF).read_text()
    except OSError as error:
        raise AreaError(f"cannot read the kit's standard cells: {error}") from None
    rows = []
    for short in KIT_REFERENCE_CELLS:
        name = f"sky130_fd_sc_hd__{short}"
        body = re.search(rf"^\.subckt {name} .*?\n(.*?)^\.ends", spice, re.S | re.M)
        size = re.search(rf"^MACRO {name}\n.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef, re.S | re.M)
        if not body or not size:
            raise AreaError(f"kit cell {name} not found")
        devices = 0.0
        for line in body.group(1).splitlines():
            width = re.search(r"\bw=(\S+)", line)
            length = re.search(r"\bl=(\S+)", line)
            if width and length:
                width, length = kit_length(width.group(1)), kit_length(length.group(1))
                devices += width * (length + 2 * DIFFUSION_LENGTH)
        footprint = float(size.group(1)) * float(size.group(2))
        rows.append((short, devices, footprint))
    return rows


# ----------------------------------------------------------------------------
# Logic synthesis
# ----------------------------------------------------------------------------

def rtl_files(root):
    rtl = Path(root) / "rtl"
    package = rtl / "stelpa_pkg.sv"
    others = sorted(path for path in rtl.glob("*.sv") if path != package)
    return [package] + others


def synthesise(root, pdk_root, work):
    yosys = shutil.which("yosys")
    if yosys is None:
        raise AreaError("yosys not found")
    liberty = Path(pdk_root) / LIBERTY
    if not liberty.is_file():
        raise AreaError(f"missing Liberty {liberty}")

    files = " ".join(str(path) for path in rtl_files(root))
    stat = Path(work) / "stat.json"
    # Kit cells that the flow platform never places are kept out of mapping.
    dont_use = "-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*"
    script = "\n".join([
        f"read_slang --threads 1 --top {TOP} {files}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap {dont_use} -liberty {liberty}",
        f"abc {dont_use} -liberty {liberty}",
        "opt_clean",
        f"tee -q -o {stat} stat -json -liberty {liberty}",
    ])
    (Path(work) / "synth.ys").write_text(script + "\n")
    log = Path(work) / "yosys.log"
    result = subprocess.run([yosys, "-q", "-l", str(log), "-s", str(Path(work) / "synth.ys")],
                            cwd=root, capture_output=True, text=True)
    if result.returncode != 0:
        raise AreaError(f"yosys failed, see {log}\n{result.stderr[-2000:]}")

    report = json.loads(stat.read_text())
    modules = report.get("modules", {})
    module = modules.get(f"\\{TOP}") or modules.get(TOP)
    if module is None or "area" not in module:
        raise AreaError(f"no area for {TOP} in {stat}")
    types = module.get("num_cells_by_type", {})
    flops = sum(count for kind, count in types.items() if re.search(r"__(df|edf|sdf|dl)", kind))
    unmapped = {kind: count for kind, count in types.items() if kind.startswith("$")}
    if unmapped:
        raise AreaError(f"cells left unmapped: {unmapped}")
    return {
        "area": float(module["area"]),
        "cells": int(module["num_cells"]),
        "flops": flops,
        "files": [str(path.relative_to(root)) for path in rtl_files(root)],
    }


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def drawn_areas(gds_dir, names=DRAWN):
    """Bounding box (width, height, area) of each drawn cell's top cell, um."""
    import gdstk
    found = {}
    for name in names:
        path = Path(gds_dir) / f"{name}.gds"
        if not path.is_file():
            raise AreaError(f"{path} is missing (make gds)")
        try:
            library = gdstk.read_gds(str(path))
        except Exception as error:
            raise AreaError(f"{path} cannot be read: {error}") from error
        tops = [cell for cell in library.top_level() if cell.name == name]
        if len(tops) != 1:
            raise AreaError(f"{path} has no top cell {name}")
        box = tops[0].bounding_box()
        if box is None:
            raise AreaError(f"{path}: {name} is empty")
        (left, bottom), (right, top) = box
        found[name] = (right - left, top - bottom, (right - left) * (top - bottom))
    return found


def fmt(value):
    return f"{value:,.1f}"


def report(areas, logic, reference, drawn=None):
    median = statistics.median(footprint / devices for _, devices, footprint in reference)
    lines = [
        "<!-- generated by tools/area.py (make area), do not edit -->",
        "",
        "# Area",
        "",
        "The slice's area is given here from its schematic netlists, from the drawn blocks' "
        "layouts and from synthesis of its logic. The device areas come from the hand-written "
        "SPICE cells (schematic), a drawn block's area is the bounding box of the GDS that its "
        "layout script writes, and the logic's figure is the standard-cell area after synthesis, "
        "before placement. All areas are in um2.",
        "",
        "## 1. Analog blocks",
        "",
        f"The table below gives the device area of every cell in cells/ and an estimate of its "
        f"drawn area, which is the device area times a wiring factor of {WIRING_FACTOR:g} "
        f"(section 4). A cell that instantiates another cell counts it once per instance.",
        "",
        "| Cell | Devices | MOS gate | MOS diffusion | Resistors | MIM | Diodes | Device area "
        f"| Estimate (x{WIRING_FACTOR:g}) |",
        "|---|---:|---:|---:|---:|---:|---:|---:|---:|",
    ]
    for name, area in areas.items():
        lines.append(
            f"| {name} | {area.devices} | {fmt(area.gate)} | {fmt(area.diffusion)} "
            f"| {fmt(area.resistor)} | {fmt(area.mim)} | {fmt(area.diode)} "
            f"| {fmt(area.total)} | {fmt(area.estimate)} |")
    lines.append("")

    if drawn:
        lines += [
            "The drawn blocks are given below with their estimate from the table above.",
            "",
            "| Cell | Width (um) | Height (um) | Drawn area | Estimate | Drawn over estimate |",
            "|---|---:|---:|---:|---:|---:|",
        ]
        for name, (width, height, area) in drawn.items():
            lines.append(f"| {name} | {width:.2f} | {height:.2f} | {fmt(area)} | {fmt(areas[name].estimate)} "
                         f"| {area / areas[name].estimate:.2f} |")
        lines.append("")

    heads = sum(area.head for area in areas.values())
    bodies = sum(area.body for area in areas.values())
    lines += [
        f"The resistor column includes the poly heads, {fmt(heads)} of the {fmt(heads + bodies)} "
        "counted over all cells. The MIM capacitors are counted beside the devices, although "
        "they sit in metal 3 and can be placed over them.",
        "",
    ]
    missing = [name for name, area in areas.items() if area.no_diffusion]
    if missing:
        lines += [
            "These cells have transistors without ad and as, counted without diffusion: "
            + ", ".join(f"{name} ({areas[name].no_diffusion})" for name in missing) + ".",
            "",
        ]

    lines += ["## 2. Logic", ""]
    if logic is None:
        lines += ["The logic was not synthesised in this run.", ""]
    else:
        lines += [
            f"The logic ({TOP}) was synthesised by Yosys with read_slang onto sky130_fd_sc_hd "
            f"at the tt corner (tt_025C_1v80 Liberty). The lpflow and probe cells are left out, "
            f"as the OpenROAD platform for sky130hd leaves them out. The table below gives the "
            f"cell area from stat -liberty.",
            "",
            "| Item | Value |",
            "|---|---:|",
            f"| Standard cells | {logic['cells']:,} |",
            f"| Flip-flops and latches | {logic['flops']:,} |",
            f"| Cell area (um2) | {fmt(logic['area'])} |",
            "",
            "This is the area of the cells alone. Placement utilisation, clock tree and hold "
            "buffers, taps, fill and the flow's core and die area are not included, because "
            "the logic's OpenROAD flow is not built yet.",
            "",
        ]

    lines += [
        "## 3. Counting rules",
        "",
        "Every kit device is counted as in the table below, times its multiplier m. The "
        "kit's mult and mf parameters set mismatch only and are not counted.",
        "",
        "| Device | Area counted | Source |",
        "|---|---|---|",
        "| nfet and pfet | W x L + ad + as | W is the total width of all fingers (BSIM4), so nf "
        "adds no area; ad and as as the netlist gives them |",
        f"| res_high_po | w x (l + {HEADS} x {HEAD_LENGTH:g}) | heads from the kit's Magic "
        "generator, the kit's model has a head term |",
        f"| res_high_po_0p35 to _5p73 | width in the name x (l + {HEADS} x {HEAD_LENGTH:g}) "
        "| as above, the model fixes w |",
        "| res_generic_po | w x l | the kit's model has no head term |",
        "| cap_mim_m3_1 | w x l | top plate |",
        "| ESD and junction diodes | area | as the netlist gives it (um2) |",
        "| ideal capacitor | none | the estimated wire loads |",
        "",
        "Guard rings, well and tap spacing, dummies and routing are not in the device area and "
        "are covered by the wiring factor alone.",
        "",
        "## 4. Wiring factor",
        "",
        f"The wiring factor is {WIRING_FACTOR:g}, the product of {SPACING_FACTOR:g} for the "
        f"spacing, wells and taps around each device and {ROUTING_FACTOR:g} for routing between "
        "devices and for the guard rings of resistors and wide devices. The spacing part is "
        "taken from the kit's own small standard cells, whose footprint carries their spacing, "
        "rails and taps but no routing between cells. Their devices are counted as the cells' "
        f"are, W x (L + 2 x {DIFFUSION_LENGTH:g}), and the table below sets them against the "
        "footprint from the kit's LEF.",
        "",
        "| Kit cell | Device area | Footprint | Ratio |",
        "|---|---:|---:|---:|",
    ]
    for short, devices, footprint in reference:
        lines.append(f"| sky130_fd_sc_hd__{short} | {devices:.2f} | {footprint:.2f} "
                     f"| {footprint / devices:.2f} |")
    lines += [
        "",
        f"The median ratio is {median:.2f}. The routing part is not measured on this design. "
        "Wide devices (the driver legs, the bias mirrors and the reference ladder) need less "
        "spacing for their size than these small cells, so the estimate is on the high side "
        "for them.",
        "",
        "## 5. Not covered",
        "",
        "The slicer pair's drawn area waits for its layout, and its figure above is the "
        "schematic's device area. The logic's area from the flow (placed core at its "
        "utilisation) waits for the logic's flow script. The bond pad itself is not in "
        "stelpa_pad, whose MIM plate stands in for the pad metal's capacitance, so the pad's "
        "figure is its ESD diodes and that plate alone.",
        "",
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Area report of the slice's blocks")
    parser.add_argument("--out", type=Path, default=DOC)
    parser.add_argument("--no-logic", action="store_true", help="skip synthesis of the logic")
    parser.add_argument("--gds", type=Path, default=GDS, help="folder of the drawn blocks' GDS")
    parser.add_argument("cells", nargs="*", type=Path)
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("area: PDK_ROOT is not set", file=sys.stderr)
        return 1

    try:
        paths = args.cells or sorted(CELLS.glob("*.spice"))
        if not paths:
            raise AreaError(f"no cells in {CELLS}")
        areas = cell_areas(paths)
        drawn = drawn_areas(args.gds, [name for name in DRAWN if name in areas])
        reference = kit_reference(pdk_root)
        logic = None
        if not args.no_logic:
            with tempfile.TemporaryDirectory(prefix="area_") as work:
                logic = synthesise(ROOT, pdk_root, work)
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1

    text = report(areas, logic, reference, drawn)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    for name, area in areas.items():
        print(f"{name:20s} {area.total:12.1f} {area.estimate:12.1f}")
    if logic:
        print(f"{TOP:20s} {logic['area']:12.1f}")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
