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


def far_transfer(chain, freq, source_ohm, term_ohm, pad_f):
    """Far-pad voltage per volt of source EMF, H[f, far line, driven line]."""
    n = chain.shape[1] // 2
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    identity = np.eye(n)
    y_source = (1 / source_ohm + 1j * omega * pad_f)[:, None, None] * identity
    y_load = (1 / term_ohm + 1j * omega * pad_f)[:, None, None] * identity
    a, b = chain[:, :n, :n], chain[:, :n, n:]
    c, d = chain[:, n:, :n], chain[:, n:, n:]
    system = y_source @ (a + b @ y_load) + c + d @ y_load
    return np.linalg.inv(system) / source_ohm


def near_transfer(chain, freq, source_ohm, term_ohm, pad_f):
    """Near-pad voltage per volt of source EMF."""
    n = chain.shape[1] // 2
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    y_load = (1 / term_ohm + 1j * omega * pad_f)[:, None, None] * np.eye(n)
    far = far_transfer(chain, freq, source_ohm, term_ohm, pad_f)
    return (chain[:, :n, :n] + chain[:, :n, n:] @ y_load) @ far


@functools.lru_cache(maxsize=4)
def _bus_chain(lines):
    freq = frequency().f
    if lines == 0:
        return freq, cascade(channel.channel_ladders(False), freq)
    return freq, cascade(channel.wide_ladders(lines), freq)


def bus_network(lines, source_ohm, term_ohm, pad_f):
    """Far-pad transfer of a bus (lines > 0) or one clock line (lines = 0)."""
    freq, chain = _bus_chain(lines)
    transfer = far_transfer(chain, freq, source_ohm, term_ohm, pad_f)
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
    slope = np.diff(edge_waveform(edge, samples + 1))
    spectrum = np.fft.rfft(slope)[:transfer.shape[0]]
    product = np.zeros((bins,) + transfer.shape[1:], dtype=complex)
    product[:transfer.shape[0]] = transfer * spectrum[:, None, None]
    impulse = np.fft.irfft(product, samples, axis=0)
    response = np.cumsum(impulse, axis=0)[:WINDOW_UI * STEPS_PER_UI]
    return np.ascontiguousarray(np.transpose(response, (1, 2, 0)))
