#!/usr/bin/env python3
# ============================================================================
# readme_results.py  Copies a sign-off run's table into the README
# ============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- results -->"
END = "<!-- end of results -->"


def main(table_path, run_name):
    table = Path(table_path).read_text().strip()
    if not table.startswith("| Row |"):
        sys.exit(f"{table_path} is not a sign-off results table")
    readme = ROOT / "README.md"
    text = readme.read_text()
    start, stop = text.find(BEGIN), text.find(END)
    if start < 0 or stop < start:
        sys.exit("README.md has no results block")
    block = (f"{BEGIN}\nThe table below is copied from {run_name}. Every figure comes from a "
             f"simulation of the schematic, with the slicer pair's capacitance-only extraction in "
             f"place of its schematic, at the corners named "
             f"under Where, and Status gives the verdict of that run.\n\n{table}\n")
    readme.write_text(text[:start] + block + text[stop:])


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: readme_results.py TABLE_MD RUN_NAME")
    main(sys.argv[1], sys.argv[2])
