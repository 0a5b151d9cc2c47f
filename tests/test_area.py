# ============================================================================
# test_area.py  Device area counting of the SPICE cells
# ============================================================================

from pathlib import Path

import pytest

from tools.area import HEAD_LENGTH, AreaError, cell_areas

CASES = Path(__file__).resolve().parent / "cases"


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_devices_known_answer():
    area = cell_areas([CASES / "area_devices.spice"])["area_devices"]

    assert HEAD_LENGTH == pytest.approx(2.08)
    assert area.gate == pytest.approx(2 * 0.5 * 4)
    assert area.diffusion == pytest.approx((0.58 + 0.58) * 4)
    assert area.body == pytest.approx(0.35 * 10 + 2.85 * 3 + 1 * 5)
    assert area.head == pytest.approx((0.35 + 2.85) * 4.16)
    assert area.mim == pytest.approx(10 * 5 * 2)
    assert area.total == pytest.approx(139.002)
    assert area.devices == 9
    assert area.no_diffusion == 0


def test_hierarchy_counts_each_instance():
    areas = cell_areas([CASES / "area_hierarchy.spice"])

    assert areas["area_leaf"].total == pytest.approx(1.58)
    assert areas["area_parent"].total == pytest.approx(2 * 1.58 + 0.73)
    assert areas["area_parent"].devices == 3


def test_hierarchy_multiplier(tmp_path):
    netlist = tmp_path / "parent.spice"
    netlist.write_text(
        ".subckt top a vss\n"
        "xl a vss leaf m=3\n"
        ".ends\n"
        ".subckt leaf a vss\n"
        "xc a vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n"
        ".ends\n")
    assert cell_areas([netlist])["top"].mim == pytest.approx(12)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_garbled_device_fails():
    with pytest.raises(AreaError, match="w=2u5"):
        cell_areas([CASES / "area_garbled.spice"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(AreaError, match="cannot read"):
        cell_areas([tmp_path / "absent.spice"])


@pytest.mark.parametrize("line, message", [
    ("xm a b vss vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29", "has no l"),
    ("xr a b vss sky130_fd_pr__res_high_po_2p85", "has no l"),
    ("xq a b vss sky130_fd_pr__npn_05v5 area=1", "no area rule"),
    ("r1 a b 1k", "no area rule"),
    ("xm a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=0.5", "not a count"),
])
def test_bad_device_fails(tmp_path, line, message):
    netlist = tmp_path / "bad.spice"
    netlist.write_text(f".subckt bad a b vss\n{line}\n.ends\n")
    with pytest.raises(AreaError, match=message):
        cell_areas([netlist])


def test_unclosed_subckt_fails(tmp_path):
    netlist = tmp_path / "open.spice"
    netlist.write_text(".subckt open a\nxc a a sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n")
    with pytest.raises(AreaError, match="no .ends"):
        cell_areas([netlist])


# ----------------------------------------------------------------------------
# Drawn blocks
# ----------------------------------------------------------------------------

def _gds(path, name, rectangles):
    import gdstk
    library = gdstk.Library()
    cell = library.new_cell(name)
    for corner, opposite in rectangles:
        cell.add(gdstk.rectangle(corner, opposite, layer=68, datatype=20))
    library.write_gds(str(path))


def test_drawn_area_is_the_top_cell_bounding_box(tmp_path):
    from tools.area import drawn_areas
    _gds(tmp_path / "block.gds", "block", [((0, 0), (10, 2)), ((4, -3), (6, 2))])

    width, height, area = drawn_areas(tmp_path, ["block"])["block"]
    assert (width, height, area) == pytest.approx((10, 5, 50))


def test_drawn_area_needs_its_gds(tmp_path):
    from tools.area import drawn_areas
    with pytest.raises(AreaError, match="missing"):
        drawn_areas(tmp_path, ["block"])
    (tmp_path / "block.gds").write_bytes(b"not a gds")
    with pytest.raises(AreaError):
        drawn_areas(tmp_path, ["block"])
    _gds(tmp_path / "block.gds", "other", [((0, 0), (1, 1))])
    with pytest.raises(AreaError, match="no top cell"):
        drawn_areas(tmp_path, ["block"])
