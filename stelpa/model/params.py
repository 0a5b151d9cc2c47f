# ============================================================================
# params.py  Link-model parameter set of one corner
# ============================================================================

import json
import math
import pathlib

import numpy as np

UI_S        = 625e-12
VREF_CODES  = 128
DESKEW_CODES = 128
TAP_CODES   = 32
AFTER_BITS  = 4


class ParamsError(ValueError):
    pass


# ----------------------------------------------------------------------------
# File access
# ----------------------------------------------------------------------------

def load(path):
    """Parameter set read from JSON and validated."""
    try:
        params = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ParamsError(f"{path}: {error}") from error
    validate(params)
    return params


def save(params, path):
    validate(params)
    pathlib.Path(path).write_text(json.dumps(params, indent=1) + "\n")


# ----------------------------------------------------------------------------
# Validation
# ----------------------------------------------------------------------------

def _entry(params, path):
    value = params
    for key in path.split("."):
        if not isinstance(value, dict) or key not in value:
            raise ParamsError(f"missing entry {path}")
        value = value[key]
    return value


def _number(params, path, low, high):
    value = _entry(params, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamsError(f"{path} is not a number: {value!r}")
    if not math.isfinite(value) or not low <= value <= high:
        raise ParamsError(f"{path} = {value} lies outside {low} to {high}")
    return float(value)


def _integer(params, path, low, high):
    value = _entry(params, path)
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParamsError(f"{path} is not an integer: {value!r}")
    if not low <= value <= high:
        raise ParamsError(f"{path} = {value} lies outside {low} to {high}")
    return value


def _table(params, path, length, low, high):
    value = _entry(params, path)
    if not isinstance(value, list) or len(value) != length:
        raise ParamsError(f"{path} must be a list of {length} numbers")
    for item in value:
        if isinstance(item, bool) or not isinstance(item, (int, float)):
            raise ParamsError(f"{path} holds {item!r}, not a number")
    array = np.array(value, dtype=float)
    if not np.all(np.isfinite(array)) or array.min() < low or array.max() > high:
        raise ParamsError(f"{path} has values outside {low} to {high}")
    return array


def _edge(params, path, start, end):
    time = _entry(params, path + ".time_s")
    level = _entry(params, path + ".level")
    if not isinstance(time, list) or not isinstance(level, list) or len(time) != len(level) or len(time) < 2:
        raise ParamsError(f"{path} needs time_s and level lists of one length, two points or more")
    time = _table(params, path + ".time_s", len(time), 0.0, 10e-9)
    level = _table(params, path + ".level", len(level), -0.5, 1.5)
    if np.any(np.diff(time) <= 0):
        raise ParamsError(f"{path}.time_s must rise strictly")
    # The edge is a source waveform as a fraction of VDDQ. Its end values
    # must be the settled levels, or the model's DC levels would be wrong.
    if abs(level[0] - start) > 0.05 or abs(level[-1] - end) > 0.05:
        raise ParamsError(f"{path} must run from {start} to {end} of VDDQ")


def _after_bits(params, path, count=None):
    given = _entry(params, path)
    if not isinstance(given, dict) or not isinstance(given.get("rise"), list) or not isinstance(given.get("fall"), list):
        raise ParamsError(f"{path} needs rise and fall lists")
    found = len(given["rise"])
    if not 1 <= found <= AFTER_BITS or len(given["fall"]) != found or (count is not None and found != count):
        raise ParamsError(f"{path} needs 1 to {AFTER_BITS} rising and as many falling edges, "
                          f"as many as the even bits have")
    # named by the run of equal bits before each edge
    named = {"edges": {"rise": {str(n + 1): edge for n, edge in enumerate(given["rise"])},
                       "fall": {str(n + 1): edge for n, edge in enumerate(given["fall"])}}}
    for n in range(1, found + 1):
        for name, start, end in (("rise", 0.0, 1.0), ("fall", 1.0, 0.0)):
            try:
                _edge(named, f"edges.{name}.{n}", start, end)
            except ParamsError as error:
                raise ParamsError(f"{path}: {error}") from error
    return found


def _odd_bits(params, count):
    odd = _entry(params, "driver.odd_bits")
    if not isinstance(odd, dict):
        raise ParamsError("driver.odd_bits must hold rise, fall and after_bits")
    _edge(params, "driver.odd_bits.rise", 0.0, 1.0)
    _edge(params, "driver.odd_bits.fall", 1.0, 0.0)
    if count or "after_bits" in odd:
        _after_bits(params, "driver.odd_bits.after_bits", count)


def validate(params):
    """Raise ParamsError on any missing, garbled or out-of-range entry.

    Entries, all in SI units:
      generated_by, corner, vdd, vddq, temp_c
      driver.rise, driver.fall    source waveform behind the driver as a
                                  fraction of VDDQ (time_s, level), time
                                  from the ck800 edge that launched the bit;
                                  the fall contains the break interval
      driver.pullup_ohm, .pulldown_ohm, .break_s   as measured; the model's
                                  source resistance is their mean
      driver.after_bits.rise[n-1], .fall[n-1]   optional source edges after
                                  exactly n equal bits, n from 1 up
      driver.odd_bits             optional rise, fall and after_bits of the
                                  bits launched on ck800 falling; the edges
                                  above are those of the even bits
      driver.launch_toggle_s      optional, ck800 edge to the driver pad's
                                  mid-swing rise on an even bit in
                                  alternating bits
      term_ohm, pad_f             far-end termination to VDDQ, pad at each end
      slicer.sample_s             sampling instant after the 50% crossing of
                                  cke (even) or cko (odd)
      slicer.tap_v[32]            input-referred tap of each tap code
      vref_v[128]                 reference of each Vref code
      deskew.cke_s[128]           delay of each code from the rising input
      deskew.cko_s[128]           delay of each code from the falling input
      ckrx.delay_s, .duty_s       pad crossing to rck rising, rck high time
                                  less one UI
      tx_framing.first_bit        word bit that leaves first
      tx_framing.launch_s         ck800 edge of bit 0 after the word-clock edge
      rx_framing.rotation_bits, .delay_words   deserializer and RX gearbox
      rx_framing.q0_rise_after_release   optional, cke rise of q0 counted
                                  from the rise that ends the reset, modulo 4
      rx_framing.qck_after_q0_s, .first_qck_after_release_s   qck rise that
                                  presents a byte after its q0 rise, first
                                  qck rise after the release rise
    """
    if not isinstance(params, dict):
        raise ParamsError("parameter set is not a mapping")

    generated = _entry(params, "generated_by")
    corner = _entry(params, "corner")
    if not isinstance(generated, str) or not generated.strip():
        raise ParamsError("generated_by must name the script and corner")
    if not isinstance(corner, str) or not corner.strip():
        raise ParamsError("corner must be a name")
    _number(params, "vdd", 1.5, 2.1)
    vddq = _number(params, "vddq", 1.5, 2.1)
    _number(params, "temp_c", -55.0, 150.0)

    # driver and line ends
    _number(params, "driver.pullup_ohm", 10.0, 200.0)
    _number(params, "driver.pulldown_ohm", 10.0, 200.0)
    _number(params, "driver.break_s", 0.0, UI_S)
    _edge(params, "driver.rise", 0.0, 1.0)
    _edge(params, "driver.fall", 1.0, 0.0)
    count = _after_bits(params, "driver.after_bits") if "after_bits" in params["driver"] else 0
    if "odd_bits" in params["driver"]:
        _odd_bits(params, count)
    if "launch_toggle_s" in params["driver"]:
        _number(params, "driver.launch_toggle_s", 0.0, 2 * UI_S)
    _number(params, "term_ohm", 20.0, 200.0)
    _number(params, "pad_f", 10e-15, 2e-12)

    # receiver
    _number(params, "slicer.sample_s", -UI_S, 2 * UI_S)
    _table(params, "slicer.tap_v", TAP_CODES, 0.0, 0.5)
    _table(params, "vref_v", VREF_CODES, 0.0, vddq)
    _table(params, "deskew.cke_s", DESKEW_CODES, 0.0, 10e-9)
    _table(params, "deskew.cko_s", DESKEW_CODES, 0.0, 10e-9)
    _number(params, "ckrx.delay_s", 0.0, 5e-9)
    _number(params, "ckrx.duty_s", -UI_S / 2, UI_S / 2)

    # framing
    _integer(params, "tx_framing.first_bit", 0, 15)
    _number(params, "tx_framing.launch_s", -20e-9, 20e-9)
    _integer(params, "rx_framing.rotation_bits", 0, 15)
    _integer(params, "rx_framing.delay_words", 0, 31)
    if "q0_rise_after_release" in params["rx_framing"]:
        _integer(params, "rx_framing.q0_rise_after_release", 0, 3)
        _number(params, "rx_framing.qck_after_q0_s", 0.0, 20e-9)
        _number(params, "rx_framing.first_qck_after_release_s", 0.0, 20e-9)
    return params


# ----------------------------------------------------------------------------
# Development set
# ----------------------------------------------------------------------------

def development_set(corner="tt", edge_s=225e-12, vddq=1.8):
    """Ideal 40 ohm sources with linear edges and plausible receiver tables.

    Used only to develop the model. It comes from no block simulation and
    never feeds a bench that judges a row.
    """
    ramp = edge_s / 0.6
    launch = 150e-12
    rise = {"time_s": [0.0, launch, launch + ramp, launch + ramp + 1e-12],
            "level": [0.0, 0.0, 1.0, 1.0]}
    fall = {"time_s": [0.0, launch, launch + ramp, launch + ramp + 1e-12],
            "level": [1.0, 1.0, 0.0, 0.0]}
    codes = np.arange(DESKEW_CODES)
    return {
        "generated_by": f"stelpa.model.params.development_set at {corner}, ideal 40 ohm sources",
        "corner": corner,
        "vdd": 1.8,
        "vddq": vddq,
        "temp_c": 27.0,
        "driver": {"pullup_ohm": 40.0, "pulldown_ohm": 40.0, "break_s": 0.0,
                   "rise": rise, "fall": fall, "launch_toggle_s": launch + ramp / 2},
        "term_ohm": 60.0,
        "pad_f": 210e-15,
        "slicer": {"sample_s": 60e-12,
                   "tap_v": [float(x) for x in np.arange(TAP_CODES) * 5e-3]},
        "vref_v": [float(x) for x in vddq * np.linspace(0.55, 0.90, VREF_CODES)],
        "deskew": {"cke_s": [float(x) for x in 150e-12 + codes * 8e-12],
                   "cko_s": [float(x) for x in 152e-12 + codes * 8e-12]},
        "ckrx": {"delay_s": 250e-12, "duty_s": 3e-12},
        "tx_framing": {"first_bit": 0, "launch_s": 1.5e-9},
        "rx_framing": {"rotation_bits": 0, "delay_words": 5},
    }
