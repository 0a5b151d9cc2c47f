# ============================================================================
# test_logic_cases.py  Training cases of the logic bench
# ============================================================================

import json
import os
from pathlib import Path

import cocotb
import numpy as np

from stelpa.train import (DQ_COUNT, TRAIN_TAP_CODE, ModelChannel, ScriptedChannel, Slice, compare_traffic)

ROOT = Path(__file__).resolve().parent.parent.parent
CASES = ROOT / "tests/cases"
RESULTS = Path(os.environ.get("STELPA_LOGIC_RESULTS", "logic_cases.json"))

TAP_CODE = TRAIN_TAP_CODE
TRAFFIC_WORDS = 64
FAIL_DQ = (9, 12)
CLOSED_DQ = 9
SPLIT_DQ = 12
FIRST_END_DQ = 0
LAST_END_DQ = 1
WALK_DQ = (6, 7)
WRITE_DQ = 3
STEP_TIMEOUT_WORDS = 100

# ----------------------------------------------------------------------------
# Case records
# ----------------------------------------------------------------------------


def record(name, misses, figures=None):
    """Append one case outcome; a case with any miss has failed."""
    entries = json.loads(RESULTS.read_text()) if RESULTS.exists() else []
    entries.append({"case": name, "misses": misses, "figures": figures or {}})
    RESULTS.write_text(json.dumps(entries, indent=1) + "\n")
    for miss in misses:
        cocotb.log.error(f"{name}: {miss}")


def expect(misses, condition, text):
    if not condition:
        misses.append(text)


def check_training(misses, result, expected_mask):
    expect(misses, result["done"] == 1, f"done is {result['done']}")
    expect(misses, result["busy"] == 0, "still busy")
    expect(misses, result["mask"] == expected_mask,
           f"mask {result['mask']:#06x}, expected {expected_mask:#06x}")
    expect(misses, result["fail"] == int(expected_mask != 0), f"fail is {result['fail']}")
    expect(misses, result["valid"] == 0xFFFF & ~expected_mask,
           f"data valid {result['valid']:#06x}, expected {0xFFFF & ~expected_mask:#06x}")


def check_traffic(misses, errors, expected_mask):
    for dq, count in enumerate(errors):
        if (expected_mask >> dq) & 1:
            continue
        expect(misses, count == 0, f"DQ {dq}: {count} bit errors in traffic at the common word delay")


def check_bench(misses, bench):
    expect(misses, bench.walk_faults == 0, f"{bench.walk_faults} deskew moves larger than one code")
    expect(misses, bench.queue_fault() == 0, f"deserializer queue fault {bench.queue_fault():#06x}")


# ----------------------------------------------------------------------------
# Training on the link model at each parameter set
# ----------------------------------------------------------------------------

def parameter_set(corner):
    """The committed set of a corner, made from the block runs at that corner."""
    from stelpa.model.params import load
    path = CASES / f"model_params_{corner}.json"
    return load(path), path.name


async def model_case(dut, corner):
    name = f"model_{corner}"
    misses, figures = [], {}
    try:
        params, source = parameter_set(corner)
        figures["parameters"] = source
        step_ps = float(np.diff(np.asarray(params["deskew"]["cke_s"])).mean() * 1e12)
        bench = Slice(dut, ModelChannel(params, "pairwise", seed=11), seed=11)
        await bench.reset(code_step_ps=[step_ps] * DQ_COUNT)
        result = await bench.train(tap=TAP_CODE, stagger="pairwise")
        check_training(misses, result, 0)
        check_traffic(misses, await bench.traffic(TRAFFIC_WORDS), 0)
        check_bench(misses, bench)
        figures.update(word_clocks=result["word_clocks"],
                       dq5={key: result[key][5] for key in ("vref", "deskew", "slip")},
                       vref=result["vref"], deskew=result["deskew"], slip=result["slip"])
    except Exception as error:
        misses.append(f"could not run: {type(error).__name__}: {error}")
    record(name, misses, figures)


@cocotb.test()
async def model_tt(dut):
    await model_case(dut, "tt")


@cocotb.test()
async def model_ss(dut):
    await model_case(dut, "ss")


@cocotb.test()
async def model_ff(dut):
    await model_case(dut, "ff")


# ----------------------------------------------------------------------------
# Hand-placed eyes
# ----------------------------------------------------------------------------

def scripted_eyes(rng):
    """Line delays from 3 to 9 bits, so the slips fall either side of a word.

    A later sampling instant takes a later bit, so each line is at least as
    long as the bits its deskew range spans.
    """
    delays = rng.permutation(np.linspace(3, 9, DQ_COUNT).round().astype(int))
    eyes = []
    for dq in range(DQ_COUNT):
        eyes.append({"sample_ps": float(rng.uniform(0, 625)), "step_ps": 10.0,
                     "open": (0.2, 0.75), "vref": (25, 105), "delay_bits": int(delays[dq])})
    for dq in WALK_DQ:
        eyes[dq].update(step_ps=30.0, delay_bits=8)
    # DR-3: the wider window touches a range end and must not be taken
    eyes[FIRST_END_DQ].update(windows=[(0, 50), (90, 120)])
    eyes[LAST_END_DQ].update(windows=[(10, 40), (80, 127)])
    eyes[SPLIT_DQ].update(windows=[(0, 30), (100, 127)])
    eyes[CLOSED_DQ].update(closed=True)
    return eyes


@cocotb.test()
async def scripted(dut):
    rng = np.random.default_rng(7)
    eyes = scripted_eyes(rng)
    expected_mask = sum(1 << dq for dq in FAIL_DQ)
    bench = Slice(dut, ScriptedChannel(eyes, seed=5, stagger="pairwise"), seed=5)

    # Bit clocks at random phases, DQ 2 and DQ 4 on the ckr200 edges
    phases = rng.uniform(0, 5000, DQ_COUNT)
    phases[2], phases[4] = 2400.0, 4900.0
    await bench.reset(clock_phase_ps=phases, code_step_ps=[eye["step_ps"] for eye in eyes])

    # Stagger off from reset: the write runs the stagger sequence and trains
    await bench.control(prbs=True, stagger="off")
    word_clocks = await bench.wait_idle()
    trained = await bench.result()
    trained["word_clocks"] = word_clocks
    traffic = await bench.traffic(TRAFFIC_WORDS)

    # Closed eye
    misses = []
    check_training(misses, trained, expected_mask)
    expect(misses, (trained["mask"] >> CLOSED_DQ) & 1, f"DQ {CLOSED_DQ} with a closed eye is not masked")
    check_traffic(misses, traffic, expected_mask)
    check_bench(misses, bench)
    for dq in range(DQ_COUNT):
        if not (expected_mask >> dq) & 1:
            expect(misses, abs(trained["vref"][dq] - 65) <= 1,
                   f"DQ {dq}: Vref centred at {trained['vref'][dq]}, expected 65 in 25..105")
    record("closed_eye", misses, {"mask": trained["mask"], "word_clocks": trained["word_clocks"],
                                  "vref": trained["vref"], "deskew": trained["deskew"]})

    # DR-3
    misses = []
    expect(misses, abs(trained["deskew"][FIRST_END_DQ] - 105) <= 1,
           f"DQ {FIRST_END_DQ} centred at {trained['deskew'][FIRST_END_DQ]}, expected 105 in 90..120")
    expect(misses, abs(trained["deskew"][LAST_END_DQ] - 25) <= 1,
           f"DQ {LAST_END_DQ} centred at {trained['deskew'][LAST_END_DQ]}, expected 25 in 10..40")
    expect(misses, (trained["mask"] >> SPLIT_DQ) & 1,
           f"DQ {SPLIT_DQ}, whose windows both touch a range end, is not masked")
    record("deskew_range_ends", misses, {dq: trained["deskew"][dq] for dq in (FIRST_END_DQ, LAST_END_DQ)})

    # SR-1
    misses = []
    slips = [trained["slip"][dq] for dq in range(DQ_COUNT) if not (expected_mask >> dq) & 1]
    expect(misses, min(slips) < 16 <= max(slips),
           f"slips {min(slips)} to {max(slips)} do not straddle a word, the case proves nothing")
    check_traffic(misses, traffic, expected_mask)
    record("word_boundary", misses, {"slip": trained["slip"]})

    # SR-4: DESKEW write to one DQ while the core sends words
    misses = []
    await bench.start_traffic()
    await bench.words_later(8)
    target = trained["deskew"][WRITE_DQ] + 3
    await bench.write(bench.map["REG_DESKEW"] + WRITE_DQ, target)
    await bench.words_later(4)
    busy_seen = bench.status_fields()["busy"]
    await bench.wait_idle()
    await bench.words_later(TRAFFIC_WORDS)
    run = bench.stop_traffic()
    valid = np.array(run["valid"])
    others = 0xFFFF & ~expected_mask & ~(1 << WRITE_DQ)
    expect(misses, busy_seen == 1, "STATUS busy not raised by the DESKEW write")
    expect(misses, np.any(((valid >> WRITE_DQ) & 1) == 0), f"data valid of DQ {WRITE_DQ} never dropped")
    expect(misses, (valid[-1] >> WRITE_DQ) & 1, f"data valid of DQ {WRITE_DQ} not back")
    expect(misses, np.all((valid & others) == others), "data valid of another DQ dropped")
    after = await bench.result()
    expect(misses, after["deskew"][WRITE_DQ] == target, f"DESKEW reads {after['deskew'][WRITE_DQ]}, written {target}")
    check_traffic(misses, compare_traffic(run, bench.map["COMMON_WORD_DELAY"]), expected_mask)
    check_bench(misses, bench)
    record("deskew_write_traffic", misses, {"slip_before": trained["slip"][WRITE_DQ],
                                            "slip_after": after["slip"][WRITE_DQ]})

    # DR-2: long code walks move the bit clocks of a pair by about 1.9 ns
    misses = []
    walks = []
    for offset in (63, 0):
        for dq in WALK_DQ:
            code = trained["deskew"][dq] + (offset if trained["deskew"][dq] < 64 else -offset)
            await bench.write(bench.map["REG_DESKEW"] + dq, code)
        await bench.wait_idle()
        state = await bench.result()
        walks.append({dq: (state["deskew"][dq], state["slip"][dq]) for dq in WALK_DQ})
        expect(misses, state["mask"] == expected_mask, f"mask {state['mask']:#06x} after a walk of {offset}")
        check_traffic(misses, await bench.traffic(TRAFFIC_WORDS), expected_mask)
    check_bench(misses, bench)
    record("fifo_code_walks", misses, {"walks": str(walks)})

    # DR-5: stagger off to pair-wise to off
    misses = []
    figures = {}
    for stagger in ("pairwise", "off"):
        await bench.start_traffic(stagger="off" if stagger == "pairwise" else "pairwise")
        await bench.words_later(4)
        await bench.control(prbs=False, stagger=stagger)
        await bench.words_later(3)
        expect(misses, bench.status_fields()["busy"] == 1, f"STATUS busy not raised by stagger {stagger}")
        expect(misses, bench.status_fields()["done"] == 0, f"STATUS done not cleared by stagger {stagger}")
        run = bench.stop_traffic()
        expect(misses, run["valid"][-1] == 0, f"data valid {run['valid'][-1]:#06x} after stagger {stagger}")
        word_clocks = await bench.wait_idle() + 3
        result = await bench.result()
        result["word_clocks"] = word_clocks
        check_training(misses, result, expected_mask)
        check_traffic(misses, await bench.traffic(TRAFFIC_WORDS, stagger=stagger), expected_mask)
        figures[stagger] = {"deskew": result["deskew"], "word_clocks": result["word_clocks"]}
    check_bench(misses, bench)
    record("stagger_change", misses, figures)

    # Time-out: the coarse step alone needs several hundred words
    misses = []
    result = await bench.train(tap=TAP_CODE, timeout_words=STEP_TIMEOUT_WORDS)
    expect(misses, result["done"] == 1 and result["fail"] == 1, "a timed-out step left done or fail low")
    expect(misses, result["mask"] == 0xFFFF, f"mask {result['mask']:#06x} after a timed-out first step")
    expect(misses, result["valid"] == 0, f"data valid {result['valid']:#06x} after a timed-out first step")
    expect(misses, STEP_TIMEOUT_WORDS <= result["word_clocks"] <= STEP_TIMEOUT_WORDS + 4,
           f"the time-out took {result['word_clocks']} word clocks")
    await bench.write(bench.map["REG_TIMEOUT"], 8192)
    record("step_timeout", misses, {"word_clocks": result["word_clocks"]})
