# ============================================================================
# test_field.py  Tests of the field solution for the line matrices
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from stelpa import channel  # noqa: E402

U = channel.WIDTH_M / channel.HEIGHT_M
G = channel.SPACE_M / channel.HEIGHT_M


def impedance(c_dielectric, c_air):
    return 1 / (channel.LIGHT_SPEED * math.sqrt(c_dielectric * c_air)), c_dielectric / c_air


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def modes(thickness, space=channel.SPACE_M):
    """Even and odd Z0 and eps_eff of a pair from the field solution."""
    c = channel.maxwell_matrix(channel.EPS_R, 2, space=space, thickness=thickness)
    c_air = channel.maxwell_matrix(1.0, 2, space=space, thickness=thickness)
    even = impedance(c[0, 0] + c[0, 1], c_air[0, 0] + c_air[0, 1])
    odd = impedance(c[0, 0] - c[0, 1], c_air[0, 0] - c_air[0, 1])
    return even + odd


@pytest.mark.parametrize("eps_r", [1.0, channel.EPS_R])
@pytest.mark.parametrize("thickness", [0.0, channel.COPPER_THICK_M])
def test_single_strip_against_hammerstad_jensen(eps_r, thickness):
    c = channel.maxwell_matrix(eps_r, 1, thickness=thickness)[0, 0]
    c_air = channel.maxwell_matrix(1.0, 1, thickness=thickness)[0, 0]
    z, eps_eff = impedance(c, c_air)
    z_formula, eps_formula = channel.microstrip(U, eps_r, thickness / channel.HEIGHT_M)
    assert z == pytest.approx(z_formula, rel=0.005)
    assert eps_eff == pytest.approx(eps_formula, rel=0.005)


def test_thickness_known_answers():
    # 35 um copper on 0.35 mm FR4 at this width (Hammerstad and Jensen)
    assert channel.microstrip(U, channel.EPS_R) == pytest.approx((51.43, 3.255), rel=1e-3)
    assert channel.microstrip(U, channel.EPS_R, 0.1) == pytest.approx((49.87, 3.176), rel=1e-3)
    assert channel.microstrip(U, 1.0, 0.1)[1] == pytest.approx(1.0, rel=1e-9)


def test_pair_against_kirschning_jansen():
    formula = channel.coupled_microstrip(U, G, channel.EPS_R)
    assert modes(0.0) == pytest.approx(formula, rel=0.005)
    assert formula[0] > formula[2] and formula[1] > formula[3]


def test_thick_pair_far_apart_is_the_single_strip():
    single = channel.microstrip(U, channel.EPS_R, channel.COPPER_THICK_M / channel.HEIGHT_M)
    z_even, eps_even, z_odd, eps_odd = modes(channel.COPPER_THICK_M, space=20 * channel.HEIGHT_M)
    for z, eps_eff in ((z_even, eps_even), (z_odd, eps_odd)):
        assert z == pytest.approx(single[0], rel=0.01)
        assert eps_eff == pytest.approx(single[1], rel=0.01)


def test_thick_pair_gains_its_gap_walls():
    # The odd mode gains about the parallel-plate capacitance of the facing
    # walls, 2 eps0 t / s in air, and the even mode almost nothing.
    thickness = channel.COPPER_THICK_M
    walls = 2 * channel.VACUUM_F_M * thickness / channel.SPACE_M
    thin = channel.maxwell_matrix(1.0, 2, thickness=0.0)
    thick = channel.maxwell_matrix(1.0, 2, thickness=thickness)
    gain_odd = (thick[0, 0] - thick[0, 1]) - (thin[0, 0] - thin[0, 1])
    gain_even = (thick[0, 0] + thick[0, 1]) - (thin[0, 0] + thin[0, 1])
    assert 1.0 < gain_odd / walls < 1.5
    assert 0 < gain_even < 0.5 * walls


def test_thick_pair_figures():
    # solved with 35 um copper, against the zero-thickness pair
    z_even, eps_even, z_odd, eps_odd = modes(channel.COPPER_THICK_M)
    assert (z_even, eps_even, z_odd, eps_odd) == pytest.approx((61.21, 3.436, 32.72, 2.603),
                                                               rel=2e-3)
    thin = modes(0.0)
    assert eps_odd < thin[3] - 0.2 and z_odd < thin[2] - 3


def test_thin_strip_approaches_zero_thickness():
    thin = channel.maxwell_matrix(channel.EPS_R, 3, thickness=0.0)
    nearly = channel.maxwell_matrix(channel.EPS_R, 3, thickness=1e-9)
    assert np.allclose(nearly, thin, rtol=2e-3, atol=0)


def test_wider_strip_has_more_capacitance():
    narrow = channel.maxwell_matrix(channel.EPS_R, 1)[0, 0]
    wide = channel.maxwell_matrix(channel.EPS_R, 1, width=2 * channel.WIDTH_M)[0, 0]
    z_narrow, eps_narrow = channel.microstrip(U, channel.EPS_R)
    z_wide, eps_wide = channel.microstrip(2 * U, channel.EPS_R)
    expected = math.sqrt(eps_wide / eps_narrow) * z_narrow / z_wide
    assert wide / narrow > 1.3
    assert wide / narrow == pytest.approx(expected, rel=0.03)


# ----------------------------------------------------------------------------
# Matrix shape
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("eps_r", [1.0, channel.EPS_R])
def test_maxwell_matrix_signs(eps_r):
    c = channel.maxwell_matrix(eps_r, 7)
    assert np.allclose(c, c.T, rtol=1e-12, atol=0)
    assert np.all(np.diag(c) > 0)
    assert np.all(c[~np.eye(7, dtype=bool)] < 0)
    assert np.all(c.sum(axis=1) > 0)
    assert np.allclose(c, c[::-1, ::-1], rtol=1e-9, atol=0)


def test_coupling_falls_with_distance():
    l_matrix, c_matrix = channel.line_matrices(True, 9)
    for row in (l_matrix[4, 4:], -c_matrix[4, 5:]):
        assert np.all(np.diff(row) < 0)
    assert np.all(l_matrix > 0)
    assert l_matrix[4, 6] < 0.5 * l_matrix[4, 5]
    assert -c_matrix[4, 6] < 0.1 * -c_matrix[4, 5]


def test_lines_of_one_generator():
    # the middle of a wide bus is nearly that of the lane's three lines
    l_three, c_three = channel.line_matrices(True, 3)
    l_wide, c_wide = channel.line_matrices(True, 17)
    assert l_wide[8, 8] == pytest.approx(l_three[1, 1], rel=0.02)
    assert c_wide[8, 7] == pytest.approx(c_three[1, 0], rel=0.02)
    l_one, c_one = channel.line_matrices(False)
    assert c_one.shape == (1, 1)
    solved = channel.maxwell_matrix(channel.EPS_R, 1, thickness=channel.SOLVED_THICK_M)
    assert c_one[0, 0] == solved[0, 0]


def test_returned_matrix_is_a_copy():
    first = channel.maxwell_matrix(channel.EPS_R, 3)
    first[0, 0] = 0.0
    assert channel.maxwell_matrix(channel.EPS_R, 3)[0, 0] > 0


# ----------------------------------------------------------------------------
# Discretisation
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("thickness", [0.0, channel.COPPER_THICK_M])
def test_segments_converged(thickness):
    # the counts in use against four times as many, every entry of L and C
    def matrices(factor):
        counts = {"segments": factor * channel.FIELD_SEGMENTS,
                  "wall_segments": factor * channel.WALL_SEGMENTS, "thickness": thickness}
        c = channel.maxwell_matrix(channel.EPS_R, 3, **counts)
        c_air = channel.maxwell_matrix(1.0, 3, **counts)
        return np.linalg.inv(c_air), c

    coarse = matrices(1)
    fine = matrices(4)
    for a, b in zip(coarse, fine):
        assert np.max(np.abs(a / b - 1)) < 0.003


def test_image_series_of_air_is_one_image():
    depths, weights = channel._image_series(1.0, channel.HEIGHT_M)
    assert depths == [2 * channel.HEIGHT_M]
    assert weights == [1.0]


def test_image_series_sums_to_zero():
    depths, weights = channel._image_series(channel.EPS_R, channel.HEIGHT_M)
    k = (channel.EPS_R - 1) / (channel.EPS_R + 1)
    assert depths[:3] == [0.0, 2 * channel.HEIGHT_M, 4 * channel.HEIGHT_M]
    assert weights[0] == pytest.approx(k)
    assert weights[2] < 0 < weights[1]
    assert abs(sum(weights) - 1) < 1e-10


def test_outline_is_its_own_mirror():
    outline = channel._strip_outline(channel.WIDTH_M, channel.COPPER_THICK_M, 8, 4)
    assert outline.shape == (8 + 8 + 2 * 4, 4)
    mirrored = outline[::-1] * [-1, 1, -1, 1] + [channel.WIDTH_M, 0, channel.WIDTH_M, 0]
    assert np.allclose(mirrored[:, [2, 3, 0, 1]], outline, rtol=0, atol=1e-15)
    lengths = np.hypot(outline[:, 2] - outline[:, 0], outline[:, 3] - outline[:, 1])
    perimeter = 2 * (channel.WIDTH_M + channel.COPPER_THICK_M)
    assert np.sum(lengths) == pytest.approx(perimeter, rel=1e-12)


# ----------------------------------------------------------------------------
# Garbled geometry
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("arguments", [
    {"lines": 0},
    {"lines": -3},
    {"lines": 2.5},
    {"lines": True},
    {"width": -0.65e-3},
    {"width": 0.0},
    {"space": 0.0},
    {"height": -0.35e-3},
    {"height": float("nan")},
    {"eps_r": 0.5},
    {"eps_r": float("inf")},
    {"eps_r": "4.3"},
    {"segments": 0},
    {"segments": 41},
    {"wall_segments": 3},
    {"wall_segments": 0},
    {"thickness": -35e-6},
    {"thickness": float("nan")},
    {"thickness": "35e-6"},
    {"thickness": None},
])
def test_garbled_geometry_fails(arguments):
    given = {"eps_r": channel.EPS_R, "lines": 3} | arguments
    with pytest.raises(ValueError):
        channel.maxwell_matrix(**given)
