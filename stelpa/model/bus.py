# ============================================================================
# bus.py  Channel step responses of the 16 DQ and the clock
# ============================================================================

import functools

import numpy as np
import skrf

from stelpa import channel

UI_S          = 625e-12
STEPS_PER_UI  = 250
STEP_S        = UI_S / STEPS_PER_UI
PERIOD_UI     = 64
WINDOW_UI     = 32
MAX_FREQ_HZ   = 51.2e9


# ----------------------------------------------------------------------------
# Frequency response
# ----------------------------------------------------------------------------

def frequency():
    """Grid of the responses: the FFT period of PERIOD_UI, up to MAX_FREQ_HZ."""
    step = 1 / (PERIOD_UI * UI_S)
    points = int(round(MAX_FREQ_HZ / step)) + 1
    return skrf.Frequency(0, (points - 1) * step, points, unit="hz")


def ladder_chain(ladder, freq):
    """ABCD (F, 2n, 2n) of a ladder, the same physics as channel.Ladder.chain."""
    n = ladder.lines
    freq = np.asarray(freq, dtype=float)
    omega = 2 * np.pi * freq
    identity = np.eye(n)
    series = (channel.series_impedance(freq, ladder.skin_ohm / ladder.sections)
              + ladder.dc_ohm / ladder.sections)
    z = (1j * omega[:, None, None] * ladder.section_inductance()[None]
         + series[:, None, None] * identity[None])

    # Each shunt capacitor has the same loss branches, so the shunt is one
    # admittance per farad times the Maxwell matrix.
    per_farad = channel.shunt_admittance(freq, 1.0, ladder.tan_delta)
    y = per_farad[:, None, None] * (ladder.c_total / ladder.sections)[None]

    count = freq.size
    eye = np.broadcast_to(identity, (count, n, n))
    zero = np.zeros((count, n, n))
    half_shunt = np.block([[eye, zero], [y / 2, eye]])
    step = np.block([[eye, z], [zero, eye]])
    section = half_shunt @ step @ half_shunt
    return np.linalg.matrix_power(section, ladder.sections)


def cascade(ladders, freq):
    chain = ladder_chain(ladders[0], freq)
    for ladder in ladders[1:]:
        chain = chain @ ladder_chain(ladder, freq)
    return chain


def _diagonal(values, omega, capacitance, n):
    conductance = np.broadcast_to(np.asarray(values, dtype=float), (n,))
    capacitance = np.broadcast_to(np.asarray(capacitance, dtype=float), (n,))
    return (1 / conductance)[None, :] + 1j * omega[:, None] * capacitance[None, :]


def far_transfer(chain, freq, source_ohm, term_ohm, near_f, far_f=None):
    """Far-pad voltage per volt of source EMF, H[f, far line, driven line].

    Resistances and pad capacitances are one value or one for each line.
    """
    n = chain.shape[1] // 2
    far_f = near_f if far_f is None else far_f
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    y_source = _diagonal(source_ohm, omega, near_f, n)[:, :, None] * np.eye(n)
    y_load = _diagonal(term_ohm, omega, far_f, n)[:, :, None] * np.eye(n)
    a, b = chain[:, :n, :n], chain[:, :n, n:]
    c, d = chain[:, n:, :n], chain[:, n:, n:]
    system = y_source @ (a + b @ y_load) + c + d @ y_load
    source = np.broadcast_to(np.asarray(source_ohm, dtype=float), (n,))
    return np.linalg.inv(system) / source[None, None, :]


@functools.lru_cache(maxsize=4)
def _bus_chain(lines):
    freq = frequency().f
    if lines == 0:
        return freq, cascade(channel.channel_ladders(False), freq)
    if lines == 3:
        return freq, cascade(channel.channel_ladders(True), freq)
    return freq, cascade(channel.wide_ladders(lines), freq)


def bus_network(lines, source_ohm, term_ohm, near_f, far_f=None):
    """Far-pad transfer of a bus (lines > 0) or one clock line (lines = 0).

    Three lines are the lane's own channel, exactly as the lane deck has it.
    """
    freq, chain = _bus_chain(lines)
    transfer = far_transfer(chain, freq, source_ohm, term_ohm, near_f, far_f)
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=transfer,
                        name=f"far pad per source volt, {max(lines, 1)} lines")


# ----------------------------------------------------------------------------
# Step responses
# ----------------------------------------------------------------------------

def edge_waveform(edge, samples):
    """Source edge on the time grid, normalised to a unit change."""
    time = np.arange(samples) * STEP_S
    level = np.interp(time, edge["time_s"], edge["level"])
    return (level - level[0]) / (edge["level"][-1] - edge["level"][0])


def step_responses(network, edge):
    """Response of every far pad to a unit source edge on each line.

    Returns an array (far line, driven line, WINDOW_UI * STEPS_PER_UI), time
    zero at the launching clock edge.
    """
    samples = PERIOD_UI * STEPS_PER_UI
    transfer = network.s
    bins = samples // 2 + 1
    if transfer.shape[0] > bins:
        raise ValueError("response grid is finer than the time grid")

    # The edge's derivative is a short pulse, so its periodic response is
    # exact once the channel has settled within the period.
    slope = np.diff(edge_waveform(edge, samples), prepend=0.0)
    spectrum = np.fft.rfft(slope)[:transfer.shape[0]]
    product = np.zeros((bins,) + transfer.shape[1:], dtype=complex)
    product[:transfer.shape[0]] = transfer * spectrum[:, None, None]
    impulse = np.fft.irfft(product, samples, axis=0)
    response = np.cumsum(impulse, axis=0)[:WINDOW_UI * STEPS_PER_UI]
    return np.ascontiguousarray(np.transpose(response, (1, 2, 0)))
