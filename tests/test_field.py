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

@pytest.mark.parametrize("eps_r", [1.0, channel.EPS_R])
def test_single_strip_against_hammerstad_jensen(eps_r):
    c = channel.maxwell_matrix(eps_r, 1)[0, 0]
    c_air = channel.maxwell_matrix(1.0, 1)[0, 0]
    z, eps_eff = impedance(c, c_air)
    z_formula, eps_formula = channel.microstrip(U, eps_r)
    assert z == pytest.approx(z_formula, rel=0.02)
    assert eps_eff == pytest.approx(eps_formula, rel=0.02)


def test_pair_against_kirschning_jansen():
    c = channel.maxwell_matrix(channel.EPS_R, 2)
    c_air = channel.maxwell_matrix(1.0, 2)
    z_even, eps_even = impedance(c[0, 0] + c[0, 1], c_air[0, 0] + c_air[0, 1])
    z_odd, eps_odd = impedance(c[0, 0] - c[0, 1], c_air[0, 0] - c_air[0, 1])
    formula = channel.coupled_microstrip(U, G, channel.EPS_R)
    assert (z_even, eps_even, z_odd, eps_odd) == pytest.approx(formula, rel=0.03)
    assert z_even > z_odd and eps_even > eps_odd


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
    assert c_one[0, 0] == channel.maxwell_matrix(channel.EPS_R, 1)[0, 0]


def test_returned_matrix_is_a_copy():
    first = channel.maxwell_matrix(channel.EPS_R, 3)
    first[0, 0] = 0.0
    assert channel.maxwell_matrix(channel.EPS_R, 3)[0, 0] > 0


# ----------------------------------------------------------------------------
# Discretisation
# ----------------------------------------------------------------------------

def test_segments_converged():
    # the count in use against four times as many, every entry of L and C
    def matrices(segments):
        c = channel.maxwell_matrix(channel.EPS_R, 3, segments=segments)
        c_air = channel.maxwell_matrix(1.0, 3, segments=segments)
        return np.linalg.inv(c_air), c

    coarse = matrices(channel.FIELD_SEGMENTS)
    fine = matrices(4 * channel.FIELD_SEGMENTS)
    for a, b in zip(coarse, fine):
        assert np.max(np.abs(a / b - 1)) < 0.003


def test_image_series_of_air_is_one_image():
    depths, weights = channel._image_series(1.0, channel.HEIGHT_M)
    assert depths == [0.0, 2 * channel.HEIGHT_M]
    assert weights == [-1.0, 1.0]


def test_image_series_sums_to_zero():
    _, weights = channel._image_series(channel.EPS_R, channel.HEIGHT_M)
    assert abs(sum(weights)) < 1e-10
    assert weights[2] < 0 < weights[1]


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
])
def test_garbled_geometry_fails(arguments):
    given = {"eps_r": channel.EPS_R, "lines": 3} | arguments
    with pytest.raises(ValueError):
        channel.maxwell_matrix(**given)
