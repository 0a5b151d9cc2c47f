# ============================================================================
# lane.py  Model pad eye of the transistor lane's three lines
# ============================================================================

import numpy as np

from stelpa import measure
from stelpa.model import bus, params as parameters
from stelpa.model.link import Edges, clock_crossing_s, pad_voltages, sample_delay_s, source_ohm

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


def toggle_launch(params):
    """ck800 edge to the driver pad's mid-swing rise on an even bit in alternating bits (s)."""
    try:
        return float(params["driver"]["launch_toggle_s"])
    except (KeyError, TypeError, ValueError) as error:
        raise LaneError("the parameter set has no driver launch in alternating bits, "
                        "so the victim cannot be placed") from error


def victim_launch(params, victim_start_s, neighbour_start_s, neighbour_edge_s):
    """ck800 edge of victim bit 0 in the model (s), and 1 if bit 0 is odd.

    The lane starts its neighbours so that their ramps cross mid-swing where
    the driver's pad rises on even bits (ck800 rising) in alternating bits,
    so the model's driver is placed with that crossing on the same grid.
    victim_start_s, the start of bit 0 at the transmit pad from the lane's
    fold there, picks the bit, and the bits an even number of UI from the
    crossing are even.
    """
    crossing = neighbour_start_s + neighbour_edge_s / 2
    offset = round((victim_start_s - crossing) / UI_S)
    return crossing + offset * UI_S - toggle_launch(params), offset % 2


def clock_instants(params, deskew, victim_start_s, neighbour_start_s, neighbour_edge_s):
    """The model's even clock path in the lane's time (s), each instant modulo one clock period.

    The forwarded pair leaves on the ck800 rise of an even victim bit, as the
    victim's driver is placed by victim_launch(). Returns its crossing at the
    receive pads, rck rising, cke rising at the deskew code and the even
    slicer's sampling instant.
    """
    if isinstance(deskew, bool) or int(deskew) != deskew or not 0 <= deskew < len(params["deskew"]["cke_s"]):
        raise LaneError(f"deskew code {deskew!r} is not in the parameter set")
    deskew = int(deskew)
    ck800, parity = victim_launch(params, victim_start_s, neighbour_start_s, neighbour_edge_s)
    rise = ck800 + parity * UI_S
    clock = clock_crossing_s(params)
    pad = rise + clock
    rck = pad + params["ckrx"]["delay_s"]
    return {"clock_pad_s": pad, "rck_s": rck, "cke_s": rck + params["deskew"]["cke_s"][deskew],
            "instant_s": rise + float(sample_delay_s(params, clock, 0, deskew))}


def lane_pad_waveform(params, times, victim_bits, victim_start_s, mate_bits, late_bits,
                      neighbour_start_s, neighbour_edge_s):
    """Victim far-pad voltage of the lane's configuration at times (s).

    Victim bit 0 starts at victim_start_s at the transmit pad, and the model
    driver is launched as victim_launch() gives. The pair mate's bit m ramps
    linearly over neighbour_edge_s from neighbour_start_s + m UI, and the
    other neighbour half a UI later, each from 40 ohm behind a 200 fF near
    pad, with the corner's pad and termination at the far end. Every line
    holds its first bit before it starts. The driver's edges of odd bits
    and after one or a few equal bits are taken where the set gives them.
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
    victim_ck800_s, victim_parity = victim_launch(params, victim_start_s, neighbour_start_s, neighbour_edge_s)

    # the neighbours' far ends carry the pad cell and the termination, as the victim's
    sources = np.array([BENCH_OHM, source_ohm(params), BENCH_OHM])
    terms = np.full(3, params["term_ohm"])
    near = np.array([BENCH_PAD_F, params["pad_f"], BENCH_PAD_F])
    far = np.full(3, params["pad_f"])
    network = bus.bus_network(3, sources, terms, near, far)

    # the driver's edges on the victim, the bench ramps in every class on the neighbours
    driver = Edges(network, params)
    bench = Edges(network, dict(params, driver=dict(params["driver"],
                                                     rise=ramp_edge(neighbour_edge_s, True),
                                                     fall=ramp_edge(neighbour_edge_s, False))))
    driver_rise, driver_fall, classes, driver_reach = driver.after_bits()
    tables = driver_rise.shape[0]
    rise = np.repeat(bench.rise[None], tables, axis=0)
    fall = np.repeat(bench.fall[None], tables, axis=0)
    rise[:, :, VICTIM] = driver_rise[:, :, VICTIM]
    fall[:, :, VICTIM] = driver_fall[:, :, VICTIM]
    reach = np.maximum(driver_reach, bench.reach)

    lines = np.stack([mate, victim, late])
    held = np.concatenate([np.repeat(lines[:, :1], LEAD_BITS, axis=1), lines], axis=1)
    launch = np.array([neighbour_start_s, victim_ck800_s, neighbour_start_s + UI_S / 2])
    last = times.max() - launch.min()
    if last >= count * UI_S:
        raise LaneError("times reach beyond the last bit")
    # victim bit m is odd when m + its phase is; the held bits count from -LEAD_BITS
    phase = np.array([0, victim_parity, 0], dtype=np.int64)
    return pad_voltages(np.ascontiguousarray(held), -LEAD_BITS, rise, fall, reach,
                        driver.settled, driver.base, launch, phase, classes,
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
