#!/usr/bin/env python3
# ============================================================================
# link.py  Model and lane benches on block parameters of the corner
# ============================================================================

import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from stelpa import blocks, measure  # noqa: E402
from stelpa.bench import BenchError  # noqa: E402

UI            = blocks.UI
VICTIM_DQ     = 5
STAGGERS      = ("pairwise", "off")
EYE_BITS      = 640
EYE_SKIP_BITS = 40
EYE_SEARCH_UI = 8
EYE_PHASES    = 64
EYE_SEED      = 11


class LinkBenchError(BenchError):
    pass


# ----------------------------------------------------------------------------
# Training
# ----------------------------------------------------------------------------

def trained_codes(params_path, workdir, stagger, allow_fail=False):
    """Codes that the logic found on the model, its word clocks to done and
    the mask of DQ that it failed (only where allow_fail is set)."""
    from stelpa.train import TrainError, train
    try:
        result = train(params_path, workdir, stagger=stagger, seed=1)
    except TrainError as error:
        raise LinkBenchError(f"training with staggering {stagger}: {error}") from error
    if not result["done"] or (result["fail"] and not allow_fail):
        raise LinkBenchError(f"training with staggering {stagger} did not finish: done {result['done']}, "
                             f"fail {result['fail']}, mask {result['mask']:#06x}")
    codes = {key: [int(value) for value in result[key]] for key in ("vref", "deskew", "slip")}
    codes["tap"] = int(result["tap"])
    mask = int(result["mask"]) if result["fail"] else 0
    return codes, int(result["word_clocks"]), mask


def untrained_margins(per_dq, mask):
    """Margins of the 16 DQ with every DQ that training failed set to 0 UI,
    since it has no trained sampling instant."""
    if len(per_dq) != 16 or not 0 <= int(mask) < 1 << 16:
        raise LinkBenchError(f"16 margins and a 16-bit mask expected, got {len(per_dq)} and {mask!r}")
    return [0.0 if int(mask) >> dq & 1 else float(value) for dq, value in enumerate(per_dq)]


# ----------------------------------------------------------------------------
# Model pad eye of the 16 DQ
# ----------------------------------------------------------------------------

def bus_pad_eye(link):
    """Worst receive-pad eye over the 16 DQ, each line on its own random bits."""
    generator = np.random.default_rng(EYE_SEED)
    bits = generator.integers(0, 2, (16, EYE_BITS), dtype=np.uint8)
    start = EYE_SKIP_BITS * UI
    times = start + np.arange(int((EYE_BITS - 2 * EYE_SKIP_BITS) * EYE_PHASES)) * UI / EYE_PHASES
    folded = EYE_BITS - 3 * EYE_SKIP_BITS
    heights, widths = [], []
    for victim in range(16):
        wave = link.edges.voltages(bits, link.launch, np.full(times.size, victim, dtype=np.int64), times)
        # arrival searched within EYE_SEARCH_UI of the launch of the first folded bit
        result = {"first_sent_bit": EYE_SKIP_BITS, "bits_checked": folded}
        eye = measure.pad_eye(times, wave, bits[victim], UI, result, t_first=start,
                              t_last=start + EYE_SEARCH_UI * UI, phases=EYE_PHASES)
        heights.append(eye["height"])
        widths.append(eye["width"])
    worst = int(np.argmin(heights))
    return {"height": heights[worst], "width": min(widths), "dq": worst, "bits": folded}


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def model_figures(params_path, workdir, staggers, allow_fail=False):
    from stelpa.model import margin, params as parameters
    from stelpa.model.link import Link
    params = parameters.load(params_path)
    figures, codes_by_stagger = {}, {}
    for stagger in staggers:
        codes, word_clocks, mask = trained_codes(params_path, workdir / f"train_{stagger}", stagger, allow_fail)
        codes_by_stagger[stagger] = codes
        link = Link(params, stagger=stagger, seed=1)
        link.set_codes(codes["vref"], codes["deskew"], codes["tap"])
        _, per_dq = margin.timing_margin_ui(link, codes)
        if mask:
            print(f"link: training with staggering {stagger} failed on DQ mask {mask:#06x}, "
                  f"whose margin counts as 0 UI", file=sys.stderr)
        per_dq = untrained_margins(per_dq, mask)
        worst = min(per_dq)
        eye = bus_pad_eye(link)
        suffix = "" if stagger == "pairwise" else "_off"
        figures[f"timing_margin{suffix}_ui"] = f"{worst:.4f}"
        figures[f"worst_margin_dq{suffix}"] = str(int(np.argmin(per_dq)))
        if not mask:
            figures[f"train_word_clocks{suffix}"] = str(word_clocks)
        figures[f"train_fail_mask{suffix}"] = str(mask)
        figures[f"eye_height{suffix}_mv"] = f"{eye['height'] * 1e3:.1f}"
        figures[f"eye_width{suffix}_ui"] = f"{eye['width']:.3f}"
        figures[f"eye_worst_dq{suffix}"] = str(eye["dq"])
        figures[f"eye_bits{suffix}"] = str(eye["bits"])
    return figures, codes_by_stagger


def lane_codes(codes):
    """The victim's codes: the lane is DQ 5 of the model."""
    return {"vref": codes["vref"][VICTIM_DQ], "deskew": codes["deskew"][VICTIM_DQ],
            "slip": codes["slip"][VICTIM_DQ], "tap": codes["tap"]}


def model_agreement(params, lane, codes):
    """Model pad eye on the lane's own bits, neighbours and phases, and the
    model's trained sampling instant against its centre.

    Returns the model's eye height (V) and eye centre of the first compared
    bit, the model's sampling offset (s) on the lane's cke grid, and the
    instants of the model's clock path as clock_instants() gives them.
    """
    from stelpa.model import lane as model_lane
    count = int(lane["compared_bits"])
    arrival = float(lane["bit_arrival_s"])
    times = arrival - 2 * UI + np.arange((count + 4) * EYE_PHASES) * UI / EYE_PHASES
    result = {"first_sent_bit": int(lane["compared_first_bit"]), "bits_checked": count}
    mate, late = lane["neighbour_bits"]
    # the width and centre at the model's own reference of the lane's code
    vref = float(params["vref_v"][codes["vref"]])
    eye, _ = model_lane.model_pad_eye(params, times, np.asarray(lane["victim_bits"]), lane["victim_start_s"],
                                      np.asarray(mate), np.asarray(late), lane["neighbour_start_s"][0],
                                      lane["neighbour_edge_s"], result=result, vref=vref,
                                      t_first=arrival - UI, t_last=arrival + UI)
    clock = model_lane.clock_instants(params, codes["deskew"], lane["victim_start_s"],
                                      lane["neighbour_start_s"][0], lane["neighbour_edge_s"])
    start, stop = eye["window"]
    instants = clock["instant_s"] + 2 * UI * np.arange(np.floor((start - clock["instant_s"]) / (2 * UI)),
                                                       np.ceil((stop - clock["instant_s"]) / (2 * UI)) + 1)
    offset = measure.sample_offset(instants, eye["centre_times"], UI)
    return {"height": eye["height"], "width": eye["width"], "centre_s": float(eye["centre_times"][0]),
            "sample_offset_s": offset, "clock": clock}


def offset_error(model_offset_s, lane_offset_s):
    """Model less lane sampling offset (s), within half a UI."""
    return float(measure.wrapped(model_offset_s - lane_offset_s, UI))


def clock_path_errors(model, lane):
    """Model less lane (s) of the eye centre and each instant of the clock
    path, to find the block parameter that is off.

    The clock path's instants are compared on the forwarded clock's period,
    the eye centre within one UI.
    """
    window = (lane["pad_time_s"][0], lane["pad_time_s"][-1])
    period = 2 * UI
    found = {"eye_centre_error": float(measure.wrapped(model["centre_s"] - lane["eye_centre_s"], UI))}
    for name, key in (("clock_pad_error", "clock_pad"), ("rck_error", "rck"), ("cke_error", "cke")):
        found[name] = -measure.grid_offset(lane[f"{key}_times_s"], model["clock"][f"{key}_s"], period, *window)
    found["ckrx_delay_error"] = float(measure.wrapped(found["rck_error"] - found["clock_pad_error"], period))
    found["deskew_delay_error"] = float(measure.wrapped(found["cke_error"] - found["rck_error"], period))
    return found


def run(mode):
    settings = blocks.block_settings()
    workdir = settings["dir"]
    workdir.mkdir(parents=True, exist_ok=True)

    params, cpu = blocks.measure_blocks(settings, workdir / "blocks")
    from stelpa.model import params as parameters
    params_path = workdir / "model_params.json"
    parameters.save(params, params_path)
    for name, seconds in cpu.items():
        print(f"blocks_{name}_cpu_s = {seconds:.1f}")
    print(f"blocks_cpu_s = {sum(cpu.values()):.1f}")
    if os.environ.get("STELPA_BLOCKS_ONLY"):
        return 0

    if mode == "model":
        figures, _ = model_figures(params_path, workdir, STAGGERS, allow_fail=True)
        for name, value in figures.items():
            print(f"{name} = {value}")
        return 0

    _, codes = model_figures(params_path, workdir, ("pairwise",))
    codes = codes["pairwise"]
    (workdir / "codes.json").write_text(json.dumps({"all_dq": codes, "lane": lane_codes(codes)}, indent=1) + "\n")
    sys.path.insert(0, str(ROOT / "benches"))
    import lane as lane_bench
    from stelpa.train import framing_of
    victim = lane_codes(codes)
    lane = lane_bench.run_lane(settings, workdir / "lane", victim, framing_of(params),
                               sample_delay=params["slicer"]["sample_s"])
    for name in lane_bench.PRINTED:
        if name in lane:
            print(f"{name} = {lane[name]:{lane_bench.FORMATS.get(name, '')}}")
    for text in lane.get("missing", []):
        print(f"link: lane figure not measured, {text}", file=sys.stderr)

    # The percentage of a closed eye means nothing, so it is left unprinted and its row fails.
    if "eye_height_mv" not in lane:
        print("link: no transistor pad eye, so no model agreement", file=sys.stderr)
        return 0
    transistor = lane["eye_height_mv"] / 1e3
    model = model_agreement(params, lane, victim)
    print(f"model_eye_height_mv = {model['height'] * 1e3:.1f}")
    print(f"model_eye_width_ui = {model['width']:.3f}")
    print(f"model_sample_offset_ps = {model['sample_offset_s'] * 1e12:.1f}")
    if transistor <= 0:
        print(f"link: transistor pad eye closed ({transistor * 1e3:.1f} mV), no model agreement", file=sys.stderr)
        return 0
    from stelpa.model import lane as model_lane
    print(f"model_eye_error_pct = {model_lane.eye_error_pct(model['height'], transistor):.2f}")

    # A transistor eye without width has no centre to compare.
    if not lane["eye_width_ui"] > 0 or "sample_offset_ps" not in lane:
        print("link: no transistor eye centre or sampling offset, so no timing agreement", file=sys.stderr)
        return 0
    error = offset_error(model["sample_offset_s"], lane["sample_offset_ps"] * 1e-12)
    print(f"sample_offset_error_ps = {error * 1e12:.1f}")
    try:
        found = clock_path_errors(model, lane)
    except (KeyError, measure.MeasureError) as error:
        print(f"link: clock path not compared, {error}", file=sys.stderr)
        return 0
    for name, value in found.items():
        print(f"{name}_ps = {value * 1e12:.1f}")
    return 0


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "lane"):
        print("usage: link.py model|lane", file=sys.stderr)
        return 2
    return run(sys.argv[1])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, OSError, KeyError, ValueError, RuntimeError) as error:
        print(f"link: {error}", file=sys.stderr)
        sys.exit(1)
