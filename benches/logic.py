#!/usr/bin/env python3
# ============================================================================
# logic.py  Logic bench: training cases and reset test in Icarus
# ============================================================================

import json
import os
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from stelpa import train  # noqa: E402

CASE_MODULE = "test_logic_cases"
RESET_BENCH = ROOT / "tests/logic/stelpa_reset_tb.sv"
RESET_TOP = "stelpa_reset_tb"

# Every case that the bench must report, in the order it runs them
CASES = ["model_tt", "model_ss", "model_ff", "closed_eye", "deskew_range_ends", "word_boundary",
         "deskew_write_traffic", "fifo_code_walks", "stagger_change", "step_timeout"]


class LogicBenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

def parse_reset(text):
    """The unknown output count that the reset testbench prints."""
    found = re.findall(r"^reset_unknown_outputs = (\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise LogicBenchError("reset testbench printed no single reset_unknown_outputs line")
    return int(found[0])


def run_reset(folder):
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "reset.vvp"
    sources = [str(path) for path in train.rtl_sources()[:-1]] + [str(RESET_BENCH)]
    built = subprocess.run(["iverilog", "-g2012", "-s", RESET_TOP, "-o", str(program)] + sources,
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise LogicBenchError(f"iverilog failed on the reset testbench:\n{built.stderr}")
    ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicBenchError(f"vvp exited with {ran.returncode} on the reset testbench")
    return parse_reset(ran.stdout)


# ----------------------------------------------------------------------------
# Training cases
# ----------------------------------------------------------------------------

def tally(entries, results_xml_text, expected=CASES):
    """Cases run and failed, from the case records and cocotb's results.

    A case fails on any miss, when it is missing from the records, or when
    its cocotb test failed. A record that names no known case is garbled.
    """
    names = [entry.get("case") for entry in entries]
    unknown = [name for name in names if name not in expected]
    if unknown:
        raise LogicBenchError(f"unknown cases in the records: {unknown}")
    if len(set(names)) != len(names):
        raise LogicBenchError("a case is recorded twice")
    try:
        root = ElementTree.fromstring(results_xml_text)
    except ElementTree.ParseError as error:
        raise LogicBenchError(f"cocotb results unreadable: {error}") from error
    tests = list(root.iter("testcase"))
    if not tests:
        raise LogicBenchError("cocotb results list no test")
    broken_tests = sum(1 for test in tests if test.find("failure") is not None or test.find("error") is not None)

    outcome = {}
    for name in expected:
        entry = next((entry for entry in entries if entry["case"] == name), None)
        if entry is None:
            outcome[name] = ["not recorded"]
        else:
            if not isinstance(entry.get("misses"), list):
                raise LogicBenchError(f"case {name} has no list of misses")
            outcome[name] = entry["misses"]
    failures = sum(1 for misses in outcome.values() if misses)
    if broken_tests and failures == 0:
        failures = broken_tests
    return len(expected), failures, outcome


def run_cases(folder):
    folder.mkdir(parents=True, exist_ok=True)
    records = folder / "logic_cases.json"
    if records.exists():
        records.unlink()
    runner = train.build(folder)
    results = train.run_cocotb(runner, folder, CASE_MODULE,
                               extra_env={"STELPA_LOGIC_RESULTS": str(records)})
    entries = json.loads(records.read_text()) if records.exists() else []
    return tally(entries, results.read_text()), entries


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/work/logic/bench")).resolve()
    try:
        unknown = run_reset(folder / "reset")
        (cases, failures, outcome), entries = run_cases(folder / "cases")
    except (LogicBenchError, train.TrainError, OSError, ValueError) as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 1

    for name, misses in outcome.items():
        print(f"# case {name}: {'passed' if not misses else 'FAILED'}")
        for miss in misses:
            print(f"#   {miss}")
    for entry in entries:
        if entry["figures"]:
            print(f"# {entry['case']} figures: {json.dumps(entry['figures'])}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"# bench CPU {sum(use.ru_utime + use.ru_stime for use in usage):.0f} s, simulators included")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
