# ============================================================================
# channel.py  Coupled microstrip channel model and its measures
# ============================================================================

import functools
import itertools
import math
import pathlib

import numpy as np
from scipy import optimize

# ----------------------------------------------------------------------------
# Board, package and loss targets
# ----------------------------------------------------------------------------

LIGHT_SPEED      = 299792458.0
FREE_SPACE_OHM   = 376.730313668
NYQUIST_HZ       = 800e6

LENGTH_M         = 0.120
WIDTH_M          = 0.65e-3
SPACE_M          = 0.09e-3
HEIGHT_M         = 0.35e-3
EPS_R            = 4.3
COPPER_OHM_M     = 1.72e-8
COPPER_THICK_M   = 35e-6
# The line matrices are solved for zero-thickness strips. Solved with the
# 35 um copper, the odd mode gains the air between the facing walls and the
# board pair's even-odd spread rises from 70 to 91 ps.
SOLVED_THICK_M   = 0.0

LOSS_TARGET_DB   = 6.2
PACKAGE_LOSS_DB  = 0.5
# Most of the board loss is put in the dielectric. A conductor-heavy split
# shrinks the even-odd spread well below that of FR4 microstrip (about 70 ps),
# because the skin resistance slows the low-impedance odd mode most.
CONDUCTOR_SHARE  = 0.15
# Sections of 20 ps keep the ladder's cutoff near 16 GHz, far above the
# 200 ps edges. Sections of 6 ps made the transistor lane four times slower
# a Newton iteration through fill-in of the coupled ladder.
SECTION_DELAY_S  = 20e-12

PACKAGE_OHM      = 50.0
PACKAGE_DELAY_S  = 40e-12

PORT_OHM         = 50.0

DQ_SUBCKT        = "stelpa_channel_dq"
CK_SUBCKT        = "stelpa_channel_ck"
PAIR_SUBCKT      = "stelpa_board_pair"
DQ_LINES         = ("a1", "v", "a2")
CK_LINES         = ("p", "n")

# Loss is fitted over 100 MHz to 10 GHz only. Below it the branches let the
# loss fall off, which bounds the low-frequency L and C that so much loss
# brings with it.
SKIN_CORNERS_HZ       = (1.2e8, 7e8, 4e9, 2.4e10)
DIELECTRIC_CORNERS_HZ = (1.2e8, 1.2e9, 1.2e10)
FIT_BAND_HZ           = (1e8, 1e10)


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Microstrip formulas
# ----------------------------------------------------------------------------

def _air_impedance(u):
    f_u = 6 + (2 * math.pi - 6) * math.exp(-((30.666 / u) ** 0.7528))
    return FREE_SPACE_OHM / (2 * math.pi) * math.log(f_u / u + math.sqrt(1 + (2 / u) ** 2))


def microstrip(u, eps_r, t=0.0):
    """Microstrip Z0 and eps_eff (Hammerstad and Jensen, IEEE MTT-S 1980)."""
    if t > 0:
        # equivalent widths of the strip of normalised thickness t
        stretch = math.tanh(math.sqrt(6.517 * u)) ** 2
        widen_air = t / math.pi * math.log(1 + 4 * math.e * stretch / t)
        widen = (1 + 1 / math.cosh(math.sqrt(eps_r - 1))) / 2 * widen_air
        z_wide, eps_wide = microstrip(u + widen, eps_r)
        z_air = _air_impedance(u + widen)
        ratio = _air_impedance(u + widen_air) / z_air
        return z_wide, eps_wide * ratio**2

    a = (1 + math.log((u**4 + (u / 52) ** 2) / (u**4 + 0.432)) / 49
         + math.log(1 + (u / 18.1) ** 3) / 18.7)
    b = 0.564 * ((eps_r - 0.9) / (eps_r + 3)) ** 0.053
    eps_eff = (eps_r + 1) / 2 + (eps_r - 1) / 2 * (1 + 10 / u) ** (-a * b)
    return _air_impedance(u) / math.sqrt(eps_eff), eps_eff


def coupled_microstrip(u, g, eps_r):
    """Static even and odd modes (Kirschning and Jansen, IEEE MTT-32, 1984)."""
    z_single, eps_single = microstrip(u, eps_r)

    # even mode
    v = u * (20 + g * g) / (10 + g * g) + g * math.exp(-g)
    a_even = (1 + math.log((v**4 + (v / 52) ** 2) / (v**4 + 0.432)) / 49
              + math.log(1 + (v / 18.1) ** 3) / 18.7)
    b_even = 0.564 * ((eps_r - 0.9) / (eps_r + 3)) ** 0.053
    eps_even = (eps_r + 1) / 2 + (eps_r - 1) / 2 * (1 + 10 / v) ** (-a_even * b_even)

    # odd mode
    a_odd = 0.7287 * (eps_single - (eps_r + 1) / 2) * (1 - math.exp(-0.179 * u))
    b_odd = 0.747 * eps_r / (0.15 + eps_r)
    c_odd = b_odd - (b_odd - 0.207) * math.exp(-0.414 * u)
    d_odd = 0.593 + 0.694 * math.exp(-0.562 * u)
    eps_odd = ((eps_r + 1) / 2 + a_odd - eps_single) * math.exp(-c_odd * g**d_odd) + eps_single

    # impedances
    q1 = 0.8695 * u**0.194
    q2 = 1 + 0.7519 * g + 0.189 * g**2.31
    q3 = (0.1975 + (16.6 + (8.4 / g) ** 6) ** -0.387
          + math.log(g**10 / (1 + (g / 3.4) ** 10)) / 241)
    q4 = 2 * q1 / (q2 * (math.exp(-g) * u**q3 + (2 - math.exp(-g)) * u**-q3))
    q5 = 1.794 + 1.14 * math.log(1 + 0.638 / (g + 0.517 * g**2.43))
    q6 = (0.2305 + math.log(g**10 / (1 + (g / 5.8) ** 10)) / 281.3
          + math.log(1 + 0.598 * g**1.154) / 5.1)
    q7 = (10 + 190 * g * g) / (1 + 82.3 * g**3)
    q8 = math.exp(-6.5 - 0.95 * math.log(g) - (g / 0.15) ** 5)
    q9 = math.log(q7) * (q8 + 1 / 16.5)
    q10 = (q2 * q4 - q5 * math.exp(math.log(u) * q6 * u**-q9)) / q2
    scale = math.sqrt(eps_single) * z_single / FREE_SPACE_OHM
    z_even = z_single * math.sqrt(eps_single / eps_even) / (1 - scale * q4)
    z_odd = z_single * math.sqrt(eps_single / eps_odd) / (1 - scale * q10)
    return z_even, eps_even, z_odd, eps_odd


# ----------------------------------------------------------------------------
# Field solution of the line matrices
# ----------------------------------------------------------------------------

VACUUM_F_M       = 8.8541878128e-12
# At 40 segments on the bottom and on the top of a strip and 4 on each wall,
# every entry of L and C of 35 um strips lies within 0.15% of a solution with
# four times as many, the mutual C two lines away being the worst.
FIELD_SEGMENTS   = 40
WALL_SEGMENTS    = 4
IMAGE_TOLERANCE  = 1e-12


def _segment_bounds(length, segments):
    # cosine spacing, because the charge density peaks at the corners
    angle = np.linspace(0.0, np.pi, segments + 1)
    return length * (1 - np.cos(angle)) / 2


def _strip_outline(width, thickness, segments, wall_segments):
    """Segments (x0, y0, x1, y1) of one strip on the slab surface."""
    across = _segment_bounds(width, segments)
    if thickness == 0:
        zero = np.zeros(segments)
        return np.column_stack([across[:-1], zero, across[1:], zero])

    # The outline runs from the top centre round the left wall, along the
    # bottom and up the right wall back to the centre. Read backwards it is
    # its own mirror image, which the symmetric solution relies on.
    up = _segment_bounds(thickness, wall_segments)
    half = segments // 2
    outline = [(across[k], thickness, across[k - 1], thickness) for k in range(half, 0, -1)]
    outline += [(0.0, up[k], 0.0, up[k - 1]) for k in range(wall_segments, 0, -1)]
    outline += [(across[k], 0.0, across[k + 1], 0.0) for k in range(segments)]
    outline += [(width, up[k], width, up[k + 1]) for k in range(wall_segments)]
    outline += [(across[k], thickness, across[k - 1], thickness)
                for k in range(segments, half, -1)]
    return np.array(outline)


def _log_integral(u, depth):
    """Integral of ln(u^2 + depth^2) du, zero at u = 0."""
    depth = np.broadcast_to(depth, np.shape(u))
    square = u * u + depth * depth
    logarithm = np.where(square == 0, 0.0, u * np.log(np.where(square == 0, 1.0, square)))
    angle = np.where(depth == 0, 0.0, depth * np.arctan(u / np.where(depth == 0, 1.0, depth)))
    return logarithm - 2 * u + 2 * angle


def _image_series(eps_r, height):
    """Extra depths and weights of the images of a line charge above a slab."""
    # A charge at height y in air has a first image of weight k at -y and
    # then images at -(y + 2 m height) from the ground plane below the slab.
    # The charge itself counts -1, so all weights sum to zero.
    k = (eps_r - 1) / (eps_r + 1)
    depths = [0.0] if k else []
    weights = [k] if k else []
    for m in itertools.count(1):
        weight = (1 - k * k) * (-k) ** (m - 1)
        if abs(weight) < IMAGE_TOLERANCE:
            break
        depths.append(2 * m * height)
        weights.append(weight)
    return depths, weights


def _segment_potential(x, y, segments, eps_r, height):
    """Potential at points (x, y) per unit charge density on each segment."""
    x = np.asarray(x, dtype=float)[:, None]
    y = np.asarray(y, dtype=float)[:, None]
    x0, y0, x1, y1 = (segments[:, i][None, :] for i in range(4))
    flat = y0 == y1
    left, right = np.minimum(x0, x1), np.maximum(x0, x1)
    low, high = np.minimum(y0, y1), np.maximum(y0, y1)

    def along(first, last, depth):
        return _log_integral(last, depth) - _log_integral(first, depth)

    # direct charge
    total = -np.where(flat, along(left - x, right - x, y - y0),
                      along(low - y, high - y, x - x0))

    # images below the slab surface
    for depth, weight in zip(*_image_series(eps_r, height)):
        total += weight * np.where(flat, along(left - x, right - x, y + y0 + depth),
                                   along(y + low + depth, y + high + depth, x - x0))
    return total / (4 * np.pi * VACUUM_F_M)


def _potential_matrix(eps_r, lines, width, space, height, thickness, segments,
                      wall_segments):
    """Surface potential at each segment centre per unit charge density."""
    outline = _strip_outline(width, thickness, segments, wall_segments)
    centre_x = (outline[:, 0] + outline[:, 2]) / 2
    centre_y = (outline[:, 1] + outline[:, 3]) / 2

    # one block for each strip distance, since all strips are equal
    pitch = width + space
    blocks = [_segment_potential(centre_x, centre_y,
                                 outline + [distance * pitch, 0, distance * pitch, 0],
                                 eps_r, height)
              for distance in range(lines)]

    count = outline.shape[0]
    matrix = np.empty((lines * count, lines * count))
    for i in range(lines):
        for j in range(lines):
            block = blocks[j - i] if j >= i else blocks[i - j][::-1, ::-1]
            matrix[i * count:(i + 1) * count, j * count:(j + 1) * count] = block
    return matrix, np.hypot(outline[:, 2] - outline[:, 0], outline[:, 3] - outline[:, 1])


def _eliminate(matrix, rhs):
    """Gaussian elimination with partial pivoting."""
    # LAPACK is avoided here. Its OpenBLAS threads took over a second a call
    # on a loaded machine, and plain row operations take about 0.1 s.
    a = np.array(matrix, dtype=float)
    b = np.array(rhs, dtype=float)
    n = a.shape[0]
    for k in range(n - 1):
        pivot = k + int(np.argmax(np.abs(a[k:, k])))
        if pivot != k:
            a[[k, pivot]] = a[[pivot, k]]
            b[[k, pivot]] = b[[pivot, k]]
        factor = a[k + 1:, k] / a[k, k]
        a[k + 1:, k + 1:] -= factor[:, None] * a[k, k + 1:][None, :]
        b[k + 1:] -= factor[:, None] * b[k][None, :]
    x = np.zeros_like(b)
    for k in range(n - 1, -1, -1):
        x[k] = (b[k] - np.sum(a[k, k + 1:, None] * x[k + 1:], axis=0)) / a[k, k]
    return x


@functools.lru_cache(maxsize=32)
def _field_solution(eps_r, lines, width, space, height, thickness, segments, wall_segments):
    potential, lengths = _potential_matrix(eps_r, lines, width, space, height, thickness,
                                           segments, wall_segments)
    count = lengths.size
    drive = np.kron(np.eye(lines), np.ones((count, 1)))

    # the bus is mirror symmetric, so its even and odd halves are solved apart
    half = lines * count // 2
    upper = potential[:half, :half]
    across = potential[:half, half:][:, ::-1]
    even = _eliminate(upper + across, (drive + drive[::-1])[:half] / 2)
    odd = _eliminate(upper - across, (drive - drive[::-1])[:half] / 2)
    density = np.vstack([even + odd, (even - odd)[::-1]])

    matrix = drive.T @ (density * np.tile(lengths, lines)[:, None])
    matrix = (matrix + matrix.T) / 2
    matrix.flags.writeable = False
    return matrix


def maxwell_matrix(eps_r, lines=3, width=WIDTH_M, space=SPACE_M, height=HEIGHT_M,
                   thickness=COPPER_THICK_M, segments=FIELD_SEGMENTS,
                   wall_segments=WALL_SEGMENTS):
    """Maxwell C (F/m) of equal strips on a grounded slab, air above."""
    # Method of moments with pulse charges on the bottom, walls and top of
    # each strip and the image series of a line charge in air above the slab.
    numbers = (eps_r, width, space, height, thickness)
    if not all(isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)
               for x in numbers):
        raise ValueError(f"geometry {numbers} is not finite")
    if isinstance(lines, bool) or not isinstance(lines, (int, np.integer)) or lines < 1:
        raise ValueError(f"{lines!r} lines")
    if width <= 0 or height <= 0 or (lines > 1 and space <= 0):
        raise ValueError(f"width {width}, space {space} and height {height} must be positive")
    if thickness < 0:
        raise ValueError(f"strip thickness {thickness} is negative")
    if eps_r < 1:
        raise ValueError(f"relative permittivity {eps_r} below 1")
    for count in (segments, wall_segments):
        if isinstance(count, bool) or not isinstance(count, int) or count < 2 or count % 2:
            raise ValueError(f"{count!r} segments, an even count of at least 2 is needed")
    return np.array(_field_solution(float(eps_r), int(lines), float(width), float(space),
                                    float(height), float(thickness), segments, wall_segments))


def line_matrices(coupled=True, lines=3):
    """Per-metre L (H/m) and Maxwell C (F/m) of coupled lines, or of one."""
    count = lines if coupled else 1
    c_matrix = maxwell_matrix(EPS_R, count, thickness=SOLVED_THICK_M)
    c_air = maxwell_matrix(1.0, count, thickness=SOLVED_THICK_M)
    l_matrix = np.linalg.inv(c_air) / LIGHT_SPEED**2
    return l_matrix, c_matrix


def modal_delays(coupled=True, lines=3):
    """Lossless modal delays over the line length, slowest first (s)."""
    l_matrix, c_matrix = line_matrices(coupled, lines)
    eigen = np.linalg.eigvals(l_matrix @ c_matrix).real
    return np.sort(np.sqrt(eigen))[::-1] * LENGTH_M


def pair_spread_s():
    """Even against odd delay of an isolated pair at the board spacing (s)."""
    u = WIDTH_M / HEIGHT_M
    _, eps_even, _, eps_odd = coupled_microstrip(u, SPACE_M / HEIGHT_M, EPS_R)
    return (math.sqrt(eps_even) - math.sqrt(eps_odd)) * LENGTH_M / LIGHT_SPEED


# ----------------------------------------------------------------------------
# Loss branches
# ----------------------------------------------------------------------------

def _fit_grid():
    return np.logspace(math.log10(FIT_BAND_HZ[0]), math.log10(FIT_BAND_HZ[1]), 200)


def skin_weights():
    """R of each R||L branch for 1 ohm of skin resistance at the Nyquist rate."""
    freq = _fit_grid()
    ratio = freq[:, None] / np.array(SKIN_CORNERS_HZ)[None, :]
    real = ratio**2 / (1 + ratio**2)
    target = np.sqrt(freq / NYQUIST_HZ)
    weights, _ = optimize.nnls(real / target[:, None], np.ones_like(freq))
    ratio = NYQUIST_HZ / np.array(SKIN_CORNERS_HZ)
    return weights / np.sum(weights * ratio**2 / (1 + ratio**2))


def dielectric_weights():
    """C of each R-C branch per farad and unit loss tangent at the Nyquist rate."""
    freq = _fit_grid()
    ratio = freq[:, None] / np.array(DIELECTRIC_CORNERS_HZ)[None, :]
    weights, _ = optimize.nnls(ratio / (1 + ratio**2), np.ones_like(freq))
    ratio = NYQUIST_HZ / np.array(DIELECTRIC_CORNERS_HZ)
    return weights / np.sum(weights * ratio / (1 + ratio**2))


def series_impedance(freq, skin_ohm):
    """Skin network impedance at freq for skin_ohm of resistance at Nyquist."""
    weights = skin_weights() * skin_ohm
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    inductance = weights / (2 * np.pi * np.array(SKIN_CORNERS_HZ))
    z = np.zeros(np.shape(omega), dtype=complex)
    for r, l in zip(weights, inductance):
        if r > 0:
            z += 1j * omega * l * r / (r + 1j * omega * l)
    return z


def shunt_admittance(freq, capacitance, tan_delta):
    """Admittance of a capacitor with its R-C branches, C held at Nyquist."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    branches = dielectric_weights() * tan_delta * capacitance
    tau = 1 / (2 * np.pi * np.array(DIELECTRIC_CORNERS_HZ))
    main = capacitance - np.sum(branches / (1 + (2 * np.pi * NYQUIST_HZ * tau) ** 2))
    y = 1j * omega * main
    for c, t in zip(branches, tau):
        y = y + 1j * omega * c / (1 + 1j * omega * t)
    return y


# ----------------------------------------------------------------------------
# Ladder description
# ----------------------------------------------------------------------------

class Ladder:
    """One cascade of pi sections over one or more coupled lines."""

    def __init__(self, l_total, c_total, sections, skin_ohm, dc_ohm, tan_delta):
        self.l_total = np.atleast_2d(l_total)
        self.c_total = np.atleast_2d(c_total)
        self.sections = sections
        self.skin_ohm = skin_ohm
        self.dc_ohm = dc_ohm
        self.tan_delta = tan_delta
        if np.any(np.diag(self.section_inductance()) <= 0) or self.held_fraction() <= 0:
            raise ValueError("loss this high leaves a negative L or C in the ladder")

    def held_fraction(self):
        """Share of each capacitor kept as a plain capacitor."""
        tau = 1 / (2 * np.pi * np.array(DIELECTRIC_CORNERS_HZ))
        branches = dielectric_weights() * self.tan_delta
        return 1 - np.sum(branches / (1 + (2 * np.pi * NYQUIST_HZ * tau) ** 2))

    @property
    def lines(self):
        return self.l_total.shape[0]

    def section_inductance(self):
        # Self L is lowered by the skin network's own reactance at Nyquist,
        # so that impedance and delay hold there.
        l_section = self.l_total / self.sections
        skin = series_impedance(NYQUIST_HZ, self.skin_ohm / self.sections)
        internal = float(np.imag(skin)) / (2 * np.pi * NYQUIST_HZ)
        return l_section - internal * np.eye(self.lines)

    def chain(self, freq):
        """ABCD matrix (2n x 2n) of the ladder at one frequency."""
        n = self.lines
        omega = 2 * np.pi * freq
        z = 1j * omega * self.section_inductance()
        z = z + (series_impedance(freq, self.skin_ohm / self.sections)
                 + self.dc_ohm / self.sections) * np.eye(n)
        y = np.zeros((n, n), dtype=complex)
        c_section = self.c_total / self.sections
        for i in range(n):
            y[i, i] += shunt_admittance(freq, np.sum(c_section[i]), self.tan_delta)
            for j in range(n):
                if j != i:
                    admittance = shunt_admittance(freq, -c_section[i, j], self.tan_delta)
                    y[i, i] += admittance
                    y[i, j] -= admittance
        identity = np.eye(n)
        zero = np.zeros((n, n))
        half_shunt = np.block([[identity, zero], [y / 2, identity]])
        series = np.block([[identity, z], [zero, identity]])
        section = half_shunt @ series @ half_shunt
        return np.linalg.matrix_power(section, self.sections)


def _line_loss(l_self, c_self, delay, neper, share):
    """Skin ohm and tan delta that give neper of loss at Nyquist."""
    z_line = math.sqrt(l_self / c_self)
    skin_ohm = 2 * z_line * neper * share
    tan_delta = 2 * neper * (1 - share) / (2 * np.pi * NYQUIST_HZ * delay)
    return skin_ohm, tan_delta


def _package(lines, neper):
    l_total = PACKAGE_OHM * PACKAGE_DELAY_S
    c_total = PACKAGE_DELAY_S / PACKAGE_OHM
    sections = math.ceil(PACKAGE_DELAY_S / SECTION_DELAY_S)
    # package loss is all conductor, since a dielectric share this large
    # would leave the held capacitance negative
    skin_ohm, tan_delta = _line_loss(l_total, c_total, PACKAGE_DELAY_S, neper, 1.0)
    return Ladder(l_total * np.eye(lines), c_total * np.eye(lines),
                  sections, skin_ohm, 0.0, tan_delta)


def _board(coupled, neper, victim):
    l_matrix, c_matrix = line_matrices(coupled)
    slowest = modal_delays(coupled)[0]
    sections = math.ceil(slowest / SECTION_DELAY_S)
    dc_ohm = COPPER_OHM_M * LENGTH_M / (WIDTH_M * COPPER_THICK_M)
    l_self = l_matrix[victim, victim] * LENGTH_M
    c_self = c_matrix[victim, victim] * LENGTH_M
    delay = math.sqrt(l_self * c_self)
    skin_ohm, tan_delta = _line_loss(l_self, c_self, delay, neper, CONDUCTOR_SHARE)
    return Ladder(l_matrix * LENGTH_M, c_matrix * LENGTH_M, sections,
                  skin_ohm, dc_ohm, tan_delta)


def transfer(chain, victim):
    """Port voltages (near, far) for a 1 V source behind 50 ohm on victim."""
    n = chain.shape[0] // 2
    identity = np.eye(n)
    far_to_near = chain @ np.vstack([identity, identity / PORT_OHM])
    drive = np.zeros(n)
    drive[victim] = 1.0
    far = np.linalg.solve(far_to_near[:n] + PORT_OHM * far_to_near[n:], drive)
    near = far_to_near[:n] @ far
    return near, far


def s_parameters(ladders, victim, freq):
    """S21 of the victim and NEXT, FEXT of line 0 through a ladder cascade."""
    result = {"s21": [], "next": [], "fext": []}
    for f in np.atleast_1d(freq):
        chain = np.eye(2 * ladders[0].lines)
        for ladder in ladders:
            chain = chain @ ladder.chain(f)
        near, far = transfer(chain, victim)
        result["s21"].append(2 * far[victim])
        if ladders[0].lines > 1:
            result["next"].append(2 * near[0])
            result["fext"].append(2 * far[0])
    return {key: np.array(value) for key, value in result.items()}


# ----------------------------------------------------------------------------
# Loss calibration
# ----------------------------------------------------------------------------

def _loss_db(ladders, victim):
    s21 = s_parameters(ladders, victim, NYQUIST_HZ)["s21"][0]
    return -20 * math.log10(abs(s21))


def calibrate(coupled=True):
    """Loss in neper at Nyquist of the package and of the board."""
    lines = 3 if coupled else 1
    victim = 1 if coupled else 0

    # brackets stay below the loss at which a ladder element turns negative
    package = optimize.brentq(
        lambda x: _loss_db([_package(lines, x)], victim) - PACKAGE_LOSS_DB,
        0.0, 0.08, xtol=1e-7)

    def excess(x):
        ends = _package(lines, package)
        return _loss_db([ends, _board(coupled, x, victim), ends], victim) - LOSS_TARGET_DB

    board = optimize.brentq(excess, 0.0, 0.7, xtol=1e-7)
    return package, board


def channel_ladders(coupled=True):
    """Near package, board and far package of the dq lines or of one ck line."""
    package, board = calibrate(coupled)
    lines = 3 if coupled else 1
    ends = _package(lines, package)
    return [ends, _board(coupled, board, 1 if coupled else 0), ends]


def board_pair():
    """The board alone as two coupled lines with the board's loss per line."""
    board = channel_ladders(True)[1]
    l_matrix, c_matrix = line_matrices(True, 2)
    sections = math.ceil(modal_delays(True, 2)[0] / SECTION_DELAY_S)
    return Ladder(l_matrix * LENGTH_M, c_matrix * LENGTH_M, sections,
                  board.skin_ohm, board.dc_ohm, board.tan_delta)


def wide_ladders(lines):
    """Near package, board and far package of a bus of equal coupled lines."""
    # The loss elements are those calibrated on the three-line channel, so a
    # wider bus has exactly the lane's loss per line.
    near, board, far = channel_ladders(True)
    l_matrix, c_matrix = line_matrices(True, lines)
    sections = math.ceil(modal_delays(True, lines)[0] / SECTION_DELAY_S)
    wide_board = Ladder(l_matrix * LENGTH_M, c_matrix * LENGTH_M, sections,
                        board.skin_ohm, board.dc_ohm, board.tan_delta)
    ends = [Ladder(ladder.l_total[0, 0] * np.eye(lines), ladder.c_total[0, 0] * np.eye(lines),
                   ladder.sections, ladder.skin_ohm, ladder.dc_ohm, ladder.tan_delta)
            for ladder in (near, far)]
    return [ends[0], wide_board, ends[1]]


# ----------------------------------------------------------------------------
# SPICE writer
# ----------------------------------------------------------------------------

def _number(value):
    return f"{value:.6g}"


def _ladder_text(ladder, names, start, end, tag, ref):
    """Elements of one ladder between node lists start and end."""
    lines = []
    n = ladder.lines
    sections = ladder.sections
    l_section = ladder.section_inductance()
    skin = skin_weights() * ladder.skin_ohm / sections
    skin_l = skin / (2 * np.pi * np.array(SKIN_CORNERS_HZ))
    c_section = ladder.c_total / sections
    branch_c = dielectric_weights() * ladder.tan_delta
    tau = 1 / (2 * np.pi * np.array(DIELECTRIC_CORNERS_HZ))
    held = ladder.held_fraction()

    def node(i, k):
        if k == 0:
            return start[i]
        if k == sections:
            return end[i]
        return f"{names[i]}_{tag}{k}"

    def capacitor(label, a, b, value):
        lines.append(f"C{label} {a} {b} {_number(value * held)}")
        for m, (c, t) in enumerate(zip(branch_c * value, tau)):
            if c <= 0:
                continue
            mid = f"{label}_g{m}"
            lines.append(f"R{label}_g{m} {a} {mid} {_number(t / c)}")
            lines.append(f"C{label}_g{m} {mid} {b} {_number(c)}")

    for k in range(sections + 1):
        weight = 0.5 if k in (0, sections) else 1.0

        # shunt at node k
        for i in range(n):
            capacitor(f"_{names[i]}_{tag}{k}", node(i, k), ref,
                      weight * np.sum(c_section[i]))
            for j in range(i + 1, n):
                if c_section[i, j] == 0:
                    continue
                capacitor(f"_{names[i]}{names[j]}_{tag}{k}", node(i, k), node(j, k),
                          -weight * c_section[i, j])
        if k == sections:
            break

        # series from node k to k + 1
        for i in range(n):
            here = node(i, k)
            stem = f"{names[i]}_{tag}{k}"
            if ladder.dc_ohm > 0:
                lines.append(f"R_{stem}_dc {here} {stem}_s {_number(ladder.dc_ohm / sections)}")
                here = f"{stem}_s"
            for m, (r, l) in enumerate(zip(skin, skin_l)):
                if r <= 0:
                    continue
                lines.append(f"R_{stem}_s{m} {here} {stem}_s{m} {_number(r)}")
                lines.append(f"L_{stem}_s{m} {here} {stem}_s{m} {_number(l)}")
                here = f"{stem}_s{m}"
            lines.append(f"L_{stem} {here} {node(i, k + 1)} {_number(l_section[i, i])}")
        for i in range(n):
            for j in range(i + 1, n):
                if l_section[i, j] == 0:
                    continue
                coupling = l_section[i, j] / math.sqrt(l_section[i, i] * l_section[j, j])
                lines.append(f"K_{names[i]}{names[j]}_{tag}{k} L_{names[i]}_{tag}{k} "
                             f"L_{names[j]}_{tag}{k} {_number(coupling)}")
    return lines


def subckt_text(name, ports_near, ports_far, ref, coupled):
    ladders = channel_ladders(coupled)
    names = DQ_LINES if coupled else CK_LINES
    text = [f".subckt {name} {' '.join(ports_near)} {' '.join(ports_far)} {ref}"]

    # the clock pair is two copies of one uncoupled line
    groups = [names] if coupled else [(x,) for x in names]
    for group in groups:
        index = [names.index(x) for x in group]
        near = [ports_near[i] for i in index]
        far = [ports_far[i] for i in index]
        pad_near = [f"{x}_pkn" for x in group]
        pad_far = [f"{x}_pkf" for x in group]
        text += _ladder_text(ladders[0], group, near, pad_near, "n", ref)
        text += _ladder_text(ladders[1], group, pad_near, pad_far, "b", ref)
        text += _ladder_text(ladders[2], group, pad_far, far, "f", ref)
    text.append(f".ends {name}")
    return text


def write_channel(path):
    """Write both channel subcircuits to path and return their names."""
    delays = modal_delays(True)
    header = [
        "* " + "=" * 76,
        f"* {pathlib.Path(path).name}  Stelpa board channel, generated",
        "* " + "=" * 76,
        f"* modal delays {', '.join(f'{d * 1e12:.1f}' for d in delays)} ps",
        "",
    ]
    dq = subckt_text(DQ_SUBCKT, ["na1", "nv", "na2"], ["fa1", "fv", "fa2"], "ref", True)
    ck = subckt_text(CK_SUBCKT, ["np", "nn"], ["fp", "fn"], "ref", False)
    pathlib.Path(path).write_text("\n".join(header + dq + [""] + ck) + "\n")
    return [DQ_SUBCKT, CK_SUBCKT]


def write_pair(path):
    """Write the board pair subcircuit to path and return its name."""
    names = ("a", "v")
    text = [f"* {pathlib.Path(path).name}  Stelpa board pair, generated",
            f".subckt {PAIR_SUBCKT} n{names[0]} n{names[1]} f{names[0]} f{names[1]} ref"]
    text += _ladder_text(board_pair(), names, [f"n{x}" for x in names],
                         [f"f{x}" for x in names], "b", "ref")
    text.append(f".ends {PAIR_SUBCKT}")
    pathlib.Path(path).write_text("\n".join(text) + "\n")
    return PAIR_SUBCKT


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------

def read_table(path, names, complex_data=False):
    """Scale and vectors of an ngspice wrdata file (wr_singlescale, wr_vecnames)."""
    try:
        rows = pathlib.Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    rows = [row.split() for row in rows if row.strip()]
    if len(rows) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")

    width = 2 if complex_data else 1
    expected = [name.lower() for name in names for _ in range(width)]
    header = [name.lower() for name in rows[0][1:]]
    if header != expected:
        raise MeasureError(f"{path}: columns {header}, expected {expected}")

    try:
        data = np.array([[float(x) for x in row] for row in rows[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != 1 + len(expected):
        raise MeasureError(f"{path}: ragged rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")

    scale = data[:, 0]
    if complex_data:
        vectors = [data[:, 1 + 2 * i] + 1j * data[:, 2 + 2 * i] for i in range(len(names))]
    else:
        vectors = [data[:, 1 + i] for i in range(len(names))]
    return scale, vectors


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

def _check(condition, message):
    if not condition:
        raise MeasureError(message)


def s21(far_voltage, source_voltage=1.0):
    """S21 between equal port resistances from the far voltage and source EMF."""
    return 2 * np.asarray(far_voltage) / source_voltage


def insertion_loss_db(freq, s21_values, at_hz):
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(s21_values))
    _check(freq.size == magnitude.size and freq.size > 1, "frequency and S21 differ in length")
    _check(freq[0] <= at_hz <= freq[-1], f"{at_hz} Hz lies outside the sweep")
    value = np.interp(at_hz, freq, magnitude)
    _check(value > 0, "S21 is zero at the frequency asked")
    return float(-20 * np.log10(value))


def capacitance_ff(freq, current, voltage, at_hz):
    """Capacitance from Im(I/V)/omega, with I flowing into the device."""
    freq = np.asarray(freq, dtype=float)
    _check(freq[0] <= at_hz <= freq[-1] and at_hz > 0, f"{at_hz} Hz lies outside the sweep")
    admittance = np.asarray(current) / np.asarray(voltage)
    susceptance = np.interp(at_hz, freq, admittance.imag)
    return float(susceptance / (2 * np.pi * at_hz) * 1e15)


def crossing_time(time, value, level, rising=True, after=0.0):
    """First crossing of level after a given time, linearly interpolated (s)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    sign = 1.0 if rising else -1.0
    above = sign * (value - level) >= 0
    for k in range(1, time.size):
        if time[k] > after and above[k] and not above[k - 1]:
            fraction = (level - value[k - 1]) / (value[k] - value[k - 1])
            return float(time[k - 1] + fraction * (time[k] - time[k - 1]))
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level}")


def modal_spread_ps(time, even, odd, level):
    """Even-mode less odd-mode arrival at level, both rising (ps)."""
    return (crossing_time(time, even, level) - crossing_time(time, odd, level)) * 1e12


def glitch_mv(time, value, start):
    """Largest departure of either polarity from the value at start (mV)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    _check(time[0] <= start < time[-1], "glitch window lies outside the run")
    baseline = np.interp(start, time, value)
    window = value[time >= start] - baseline
    return float(np.max(np.abs(window)) * 1e3)


def pulse_cursors_mv(time, value, baseline, unit_interval):
    """Main cursor and first post-cursor of a pulse response (mV)."""
    time = np.asarray(time, dtype=float)
    response = np.asarray(value, dtype=float) - baseline
    peak = int(np.argmax(response))
    _check(response[peak] > 0, "pulse response has no positive peak")
    later = time[peak] + unit_interval
    _check(later <= time[-1], "run ends before the first post-cursor")
    return float(response[peak] * 1e3), float(np.interp(later, time, response) * 1e3)


def pwl_value(points, time):
    """Piecewise-linear source, held at its end values."""
    times, values = zip(*points)
    return np.interp(time, times, values)


def pulse_fft_error_pct(time, value, freq, transfer, source_points):
    """Peak gap between a transient pulse and IFFT of transfer x source (%)."""
    freq = np.asarray(freq, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    _check(freq.size == transfer.size and freq.size > 2, "frequency and transfer differ")
    step = freq[1] - freq[0]
    _check(freq[0] == 0 and np.allclose(np.diff(freq), step, rtol=1e-6),
           "transfer must start at 0 Hz on a uniform grid")

    bins = freq.size - 1
    samples = 2 * bins
    period = 1 / step
    grid = np.arange(samples) * period / samples
    time = np.asarray(time, dtype=float)
    _check(time[-1] < period, "transient run is longer than the FFT period")

    spectrum = np.fft.rfft(pwl_value(source_points, grid))
    predicted = np.fft.irfft(spectrum * transfer, samples)
    inside = grid <= time[-1]
    simulated = np.interp(grid[inside], time, np.asarray(value, dtype=float))
    peak = np.max(np.abs(simulated))
    _check(peak > 0, "transient pulse is flat")
    return float(np.max(np.abs(predicted[inside] - simulated)) / peak * 100)


# ----------------------------------------------------------------------------
# Loss plot
# ----------------------------------------------------------------------------

def plot_loss(path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    freq = np.linspace(10e6, 3.2e9, 160)
    ladders = channel_ladders(True)
    full = s_parameters(ladders, 1, freq)
    board = s_parameters(ladders[1:2], 1, freq)

    figure, axes = pyplot.subplots(figsize=(5.6, 3.4), dpi=100)
    axes.plot(freq / 1e9, 20 * np.log10(np.abs(full["s21"])), label="victim with package")
    axes.plot(freq / 1e9, 20 * np.log10(np.abs(board["s21"])), "--", label="victim, board only")
    axes.plot(freq / 1e9, 20 * np.log10(np.abs(full["next"])), label="near-end crosstalk")
    axes.plot(freq / 1e9, 20 * np.log10(np.abs(full["fext"])), label="far-end crosstalk")
    axes.axvline(NYQUIST_HZ / 1e9, color="grey", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB, 50 ohm ports")
    axes.set_xlim(0, 3.2)
    axes.set_ylim(-60, 0)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


if __name__ == "__main__":
    import sys
    plot_loss(sys.argv[1])
