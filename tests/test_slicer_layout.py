# ============================================================================
# test_slicer_layout.py  Schematic reading and placement of the slicer layout
# ============================================================================

from pathlib import Path

import pytest

from layout.stelpa_slicer_pair import (CELL, MET2_LABEL, MET2_PIN, MET3_LABEL, MET3_PIN,
                                       PROBES, ROWS, SCHEMATIC, TRACK_CLEAR, Drawing,
                                       LayoutError, check_placement, draw, draw_row, fingers,
                                       read_schematic)

# ----------------------------------------------------------------------------
# Schematic copies
# ----------------------------------------------------------------------------

HEAD = f".subckt {CELL} a b vdd vss\n"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def write(tmp_path, body):
    path = tmp_path / "cell.spice"
    path.write_text(HEAD + body + f".ends {CELL}\n")
    return path


def schematic_copy(tmp_path, edit):
    path = tmp_path / "slicer.spice"
    path.write_text(edit(Path(SCHEMATIC).read_text()))
    return path


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_reads_sizes_and_skips_wire_loads(tmp_path):
    path = write(tmp_path, f"xm1 a b vss vss {NFET} w=8 l=0.3 m=2 ad=1 as=1 pd=1 ps=1 $ pair\n"
                           "+\n"
                           "cw_a a vss 2f\n"
                           "xc1 a vdd sky130_fd_pr__cap_mim_m3_1 w=21 l=14\n")
    ports, devices = read_schematic(path)

    assert ports == ["a", "b", "vdd", "vss"]
    assert sorted(devices) == ["xc1", "xm1"]
    assert (devices["xm1"].w, devices["xm1"].l, devices["xm1"].m) == (8000, 300, 2)
    assert devices["xm1"].nets == ["a", "b", "vss", "vss"]
    assert (devices["xc1"].kind, devices["xc1"].w, devices["xc1"].l) == ("mim", 21000, 14000)
    assert devices["xc1"].nets == ["a", "vdd"]


def test_kit_mult_draws_m_devices(tmp_path):
    path = write(tmp_path, f"xm1 a b vss vss {NFET} w=4 l=0.3 m=2 mult=2\n")
    _, devices = read_schematic(path)

    assert devices["xm1"].m == 2
    assert fingers(devices["xm1"]) == [4000, 4000]


def test_fingers_split_equally(tmp_path):
    path = write(tmp_path, f"xm1 a b vss vss {NFET} w=8 l=0.3\n"
                           f"xm2 a b vss vss {NFET} w=0.65 l=0.15\n"
                           f"xm3 a b vss vss {NFET} w=4.5 l=0.15\n")
    _, devices = read_schematic(path)

    assert fingers(devices["xm1"]) == [4000, 4000]
    assert fingers(devices["xm2"]) == [650]
    assert fingers(devices["xm3"]) == [2250, 2250]
    assert fingers(devices["xm3"], 2) == [2250, 2250]
    with pytest.raises(LayoutError, match="xm2: w=650 nm splits into no equal fingers"):
        fingers(devices["xm2"], 2)


def test_split_fingers_come_in_pairs(tmp_path):
    path = write(tmp_path, f"xm1 a b vss vss {NFET} w=4 l=0.15\n")
    _, devices = read_schematic(path)

    assert fingers(devices["xm1"]) == [4000]
    assert fingers(devices["xm1"], 2) == [2000, 2000]


def test_multiplier_repeats_fingers(tmp_path):
    path = write(tmp_path, f"xm1 a b vss vss {NFET} w=6 l=0.15 m=3\n")
    _, devices = read_schematic(path)

    assert fingers(devices["xm1"]) == [3000] * 6


@pytest.mark.parametrize("name, order", [("xm1", ["s", "g", "d"]), ("xm1*", ["d", "g", "s"])])
def test_mirrored_finger_puts_drain_left(tmp_path, name, order):
    _, devices = read_schematic(write(tmp_path, f"xm1 d g s vss {NFET} w=1 l=0.15\n"))
    channel, _, _ = draw_row(Drawing(), devices, [name], 0)
    straps = sorted((strap for strap in channel.straps if strap.net != "vss"),
                    key=lambda strap: strap.x)

    assert [strap.net for strap in straps] == order


def test_split_device_turns_its_second_finger(tmp_path):
    _, devices = read_schematic(write(tmp_path, f"xm1 d g s vss {NFET} w=4 l=0.15\n"))
    channel, _, _ = draw_row(Drawing(), devices, ["xm1+"], 0)
    straps = sorted((strap for strap in channel.straps if strap.net != "vss"),
                    key=lambda strap: strap.x)

    assert [strap.net for strap in straps] == ["s", "g", "d", "g", "s"]


@pytest.mark.parametrize("name, order", [("xm1", "sgdgsgd"), ("xm1*", "dgsgdgs")])
def test_fingers_take_turns(tmp_path, name, order):
    _, devices = read_schematic(write(tmp_path, f"xm1 d g s vss {NFET} w=9 l=0.15\n"))
    channel, _, _ = draw_row(Drawing(), devices, [name], 0)
    straps = sorted((strap for strap in channel.straps if strap.net != "vss"),
                    key=lambda strap: strap.x)

    assert "".join(strap.net for strap in straps) == order


@pytest.mark.parametrize("width, order", [("1", "sgdhe"), ("2", "sgddhe")])
def test_neighbours_share_only_a_net_of_one_width(tmp_path, width, order):
    _, devices = read_schematic(write(tmp_path, f"xm1 d g s vss {NFET} w=1 l=0.15\n"
                                                f"xm2 e h d vss {NFET} w={width} l=0.15\n"))
    channel, _, _ = draw_row(Drawing(), devices, ["xm1", "xm2"], 0)
    straps = sorted((strap for strap in channel.straps if strap.net != "vss"),
                    key=lambda strap: strap.x)

    assert "".join(strap.net for strap in straps) == order


def test_flipped_row_is_drawn_from_the_right(tmp_path):
    _, devices = read_schematic(write(tmp_path, f"xm1 d g s vss {NFET} w=1 l=0.15\n"
                                                f"xm2 e h s vss {NFET} w=1 l=0.15\n"))
    channel, _, _ = draw_row(Drawing(), devices, ["xm1", "xm2"], 0, flip=True)
    straps = sorted((strap for strap in channel.straps if strap.net != "vss"),
                    key=lambda strap: strap.x)

    assert "".join(strap.net for strap in straps) == "ehsdgs"


def test_supplies_below_the_row_signals_above(tmp_path):
    _, devices = read_schematic(write(tmp_path, f"xm1 d g vss vss {NFET} w=1 l=0.15\n"
                                                f"xm2 d g vdd vdd {PFET} w=1 l=0.15\n"))
    channel, _, _ = draw_row(Drawing(), devices, ["xm1", "xm2"], 0)

    assert channel.tracks["vss"] < 0 and channel.tracks["vdd"] < channel.tracks["vss"]
    assert channel.tracks["d"] > 0 and channel.tracks["g"] > 0


def levels(channel):
    runs = {}
    for strap in channel.straps:
        runs.setdefault((strap.net, channel.track(strap)), []).append(strap.x)
    return runs


def test_nets_on_one_level_keep_apart():
    _, devices = read_schematic(SCHEMATIC)
    for names in ROWS:
        channel, _, _ = draw_row(Drawing(), devices, names, 0)
        runs = sorted((y, min(xs), max(xs), net) for (net, y), xs in levels(channel).items())

        for (y, _, high, net), (other_y, low, _, other) in zip(runs, runs[1:]):
            assert y != other_y or high + 2 * TRACK_CLEAR <= low, (net, other)


def test_output_pair_swaps_levels_at_the_tail():
    _, devices = read_schematic(SCHEMATIC)
    channel, _, _ = draw_row(Drawing(), devices, ROWS[0], 0)
    left, right = channel.twists["e_outm"]
    tail = [x for name, x in channel.fingers if name == "xme_tail"]

    assert left != right and channel.twists["e_outp"] == (right, left)
    assert channel.axis == (min(tail) + max(tail)) // 2
    for (net, y), xs in levels(channel).items():
        if net in ("e_outm", "e_outp"):
            assert {x < channel.axis for x in xs} == {y == channel.twists[net][0]}


def test_every_port_and_probe_labelled():
    ports, _ = read_schematic(SCHEMATIC)
    drawing = draw()
    labels = {(label.text, (label.layer, label.texttype)) for label in drawing.cell.labels}

    for port in ports:
        assert {(port, MET2_PIN), (port, MET3_PIN)} & labels
    for probe in PROBES:
        assert {(probe, MET2_LABEL), (probe, MET3_LABEL)} & labels
    assert len(labels) == len(ports) + len(PROBES)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_refuses_device_with_no_place(tmp_path):
    extra = f"xme_extra e_xm din e_tail vss {NFET} w=1 l=0.15\n.ends"
    path = schematic_copy(tmp_path, lambda text: text.replace(".ends", extra, 1))
    _, devices = read_schematic(path)

    with pytest.raises(LayoutError, match="xme_extra: in the schematic but has no place"):
        check_placement(devices)


def test_refuses_placed_device_missing(tmp_path):
    path = schematic_copy(tmp_path, lambda text: "\n".join(
        line for line in text.splitlines() if not line.startswith("xmo_dp ")))
    _, devices = read_schematic(path)

    with pytest.raises(LayoutError, match="xmo_dp: placed but not in the schematic"):
        check_placement(devices)


def test_refuses_capacitor_in_a_row(tmp_path):
    path = write(tmp_path, f"xm1 a b vss vss {PFET} w=1 l=0.15\n"
                           "xc1 a vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n")
    _, devices = read_schematic(path)

    with pytest.raises(LayoutError, match="xc1: a capacitor in a transistor row"):
        check_placement(devices, rows=[["xm1", "xc1*"]], capacitors=[])
    with pytest.raises(LayoutError, match="xm1: a pfet among the capacitors"):
        check_placement(devices, rows=[], capacitors=["xm1", "xc1"])


def test_refuses_twist_to_a_spine():
    _, devices = read_schematic(SCHEMATIC)

    with pytest.raises(LayoutError, match="e_outm: a twisted track cannot reach a spine"):
        draw_row(Drawing(), devices, ROWS[0], 0, spines={"e_outm": 0})


def test_refuses_strap_in_the_twist():
    _, devices = read_schematic(SCHEMATIC)

    with pytest.raises(LayoutError, match="e_tail: a strap in the way of the twist"):
        draw_row(Drawing(), devices, ROWS[0], 0, twisted=[("e_tail", "e_xp")])


@pytest.mark.parametrize("size", ["8x", "0.6512", "-1", "", "1e"])
def test_refuses_garbled_size(tmp_path, size):
    path = write(tmp_path, f"xm1 a b vss vss {NFET} w={size} l=0.15\n")

    with pytest.raises(LayoutError, match="xm1: w="):
        read_schematic(path)


@pytest.mark.parametrize("line, message", [
    (f"xm1 a b vss vss nokit_nfet w=1 l=0.15\n", "unknown model"),
    (f"xm1 a b vss {NFET} w=1 l=0.15\n", "3 terminals"),
    (f"xm1 a b vss vss {NFET} l=0.15\n", "no w"),
    (f"xm1 a b vss vss {NFET} w=1 l=0.15 m=1.5\n", "m=1.5"),
    (f"xm1 a b vss vss {NFET} w=1 l=0.15 mult=2\n", "mult=2 differs from m=1"),
    (f"xm1 a b vss vss {NFET} w=1 l=0.15 m=2 mult=1\n", "mult=1 differs from m=2"),
    (f"xm1 a b vss vss {NFET} w=1 l=0.15 nfin=2\n", "unknown parameter nfin"),
    ("r1 a b 50\n", "no drawn form"),
])
def test_refuses_garbled_device(tmp_path, line, message):
    with pytest.raises(LayoutError, match=message):
        read_schematic(write(tmp_path, line))


def test_refuses_missing_subcircuit(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n")

    with pytest.raises(LayoutError, match="no subcircuit"):
        read_schematic(path)


# ----------------------------------------------------------------------------
# Mirrored halves
# ----------------------------------------------------------------------------

TWINS = {"xm": "xp", "outm": "outp", "gm": "gp", "set": "rst", "s4": "r4"}


def test_twin_nets_have_mirrored_straps_and_one_level():
    _, devices = read_schematic(SCHEMATIC)
    for names, slicer in zip(ROWS, "eo"):
        channel, _, _ = draw_row(Drawing(), devices, names, 0)
        for m, p in TWINS.items():
            m, p = f"{slicer}_{m}", f"{slicer}_{p}"
            left = sorted((2 * channel.axis - s.x, s.bottom, s.top) for s in channel.straps if s.net == m)
            right = sorted((s.x, s.bottom, s.top) for s in channel.straps if s.net == p)

            assert left and left == right, (m, p)
            if m not in channel.twists:
                assert channel.tracks[m] == channel.tracks[p], (m, p)


def test_din_spine_mirrors_vref_spine():
    drawing = draw()
    spines = {net: x for net, layer, _, x, _ in drawing.labels if layer == MET3_PIN}

    channel, _, _ = draw_row(Drawing(), read_schematic(SCHEMATIC)[1], ROWS[0], 0)
    assert spines["din"] + spines["vref"] == 2 * channel.axis
