# ============================================================================
# lane.py  Model pad eye of the transistor lane's three lines
# ============================================================================

import numpy as np

from stelpa import measure
from stelpa.model import bus, params as parameters
from stelpa.model.link import Edges, pad_voltages, source_ohm

UI_S            = bus.UI_S
BENCH_OHM       = 40.0
BENCH_PAD_F     = 200e-15
# lines of the lane's channel: pair mate, victim, late neighbour
MATE, VICTIM, LATE = 0, 1, 2
LEAD_BITS       = bus.WINDOW_UI + 8


class LaneError(ValueError):
    pass


def ramp_edge(edge_s, rising):
    """Linear bench edge of edge_s from 0 to 100%, starting at time 0."""
    levels = [0.0, 1.0] if rising else [1.0, 0.0]
    return {"time_s": [0.0, edge_s, edge_s + 1e-12], "level": levels + levels[1:]}


def _bits(bits, count, name):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size < count or array.size == 0:
        raise LaneError(f"{name} must hold at least {count} bits")
    if not np.issubdtype(array.dtype, np.integer) or array.min() < 0 or array.max() > 1:
        raise LaneError(f"{name} must be 0 or 1")
    return array[:count].astype(np.uint8)


def lane_pad_waveform(params, times, victim_bits, victim_start_s, mate_bits, late_bits,
                      neighbour_start_s, neighbour_edge_s):
    """Victim far-pad voltage of the lane's configuration at times (s).

    Victim bit m leaves the model driver on the ck800 edge at
    victim_start_s + m UI. The pair mate's bit m ramps linearly over
    neighbour_edge_s from neighbour_start_s + m UI, and the other neighbour
    half a UI later, each from 40 ohm behind a 200 fF near pad, with the
    corner's pad and termination at the far end. Every line holds its first bit before it starts.
    """
    parameters.validate(params)
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0 or not np.all(np.isfinite(times)):
        raise LaneError("times must be a finite 1-D array")
    if not 20e-12 <= neighbour_edge_s <= UI_S:
        raise LaneError(f"neighbour edge {neighbour_edge_s} s lies outside 20 ps to one UI")
    victim = _bits(victim_bits, len(victim_bits), "victim bits")
    count = victim.size
    mate = _bits(mate_bits, count, "pair-mate bits")
    late = _bits(late_bits, count, "late-neighbour bits")

    # the neighbours' far ends carry the pad cell and the termination, as the victim's
    sources = np.array([BENCH_OHM, source_ohm(params), BENCH_OHM])
    terms = np.full(3, params["term_ohm"])
    near = np.array([BENCH_PAD_F, params["pad_f"], BENCH_PAD_F])
    far = np.full(3, params["pad_f"])
    network = bus.bus_network(3, sources, terms, near, far)

    # the driver's edges on the victim, the bench ramps on the neighbours
    driver = Edges(network, params)
    bench = Edges(network, dict(params, driver=dict(params["driver"],
                                                     rise=ramp_edge(neighbour_edge_s, True),
                                                     fall=ramp_edge(neighbour_edge_s, False))))
    rise, fall = bench.rise.copy(), bench.fall.copy()
    rise[:, VICTIM] = driver.rise[:, VICTIM]
    fall[:, VICTIM] = driver.fall[:, VICTIM]
    reach = np.maximum(driver.reach, bench.reach)

    lines = np.stack([mate, victim, late])
    held = np.concatenate([np.repeat(lines[:, :1], LEAD_BITS, axis=1), lines], axis=1)
    launch = np.array([neighbour_start_s, victim_start_s, neighbour_start_s + UI_S / 2])
    last = times.max() - launch.min()
    if last >= count * UI_S:
        raise LaneError("times reach beyond the last bit")
    return pad_voltages(np.ascontiguousarray(held), -LEAD_BITS, np.ascontiguousarray(rise),
                        np.ascontiguousarray(fall), reach, driver.settled, driver.base, launch,
                        np.full(times.size, VICTIM, dtype=np.int64), times)


def model_pad_eye(params, time, victim_bits, victim_start_s, mate_bits, late_bits,
                  neighbour_start_s, neighbour_edge_s, result=None, vref=None,
                  t_first=None, t_last=None):
    """Pad eye of the model on the transistor run's time points and bits."""
    wave = lane_pad_waveform(params, time, victim_bits, victim_start_s, mate_bits, late_bits,
                             neighbour_start_s, neighbour_edge_s)
    return measure.pad_eye(time, wave, victim_bits, UI_S, result, vref=vref,
                           t_first=t_first, t_last=t_last), wave


def eye_error_pct(model_height_v, transistor_height_v):
    """Model against transistor pad eye height (%), only on an open transistor eye."""
    for name, value in (("model", model_height_v), ("transistor", transistor_height_v)):
        if value is None or not np.isfinite(value):
            raise measure.MeasureError(f"{name} eye height is missing")
    if transistor_height_v <= 0:
        raise measure.MeasureError("the transistor eye is closed and cannot be compared")
    return float(abs(model_height_v - transistor_height_v) / transistor_height_v * 100)
