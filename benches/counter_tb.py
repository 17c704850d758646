#!/usr/bin/env python3
"""Build the counter's self-checking testbench with Icarus, run it and print its figures."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trim.cpu import print_processor_time  # noqa: E402

SOURCES = [ROOT / "rtl" / "umbrid_counter.sv", ROOT / "benches" / "counter_tb.sv"]
FIGURES = ("failures", "unknown_outputs")


def run(command, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except OSError as error:
        sys.exit(f"counter_tb: {command[0]} failed: {error}")
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        sys.exit(f"counter_tb: {command[0]} exited with {result.returncode}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--strict", action="store_true",
                        help="exit non-zero when a figure is not zero")
    args = parser.parse_args()

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "counter_tb")
    work.mkdir(parents=True, exist_ok=True)
    image = work / "counter_tb.vvp"
    image.unlink(missing_ok=True)

    run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(s) for s in SOURCES], work)
    log = run(["vvp", "-n", str(image)], work)
    (work / "counter_tb.log").write_text(log)

    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
        if len(found) != 1:
            sys.stderr.write(log)
            sys.exit(f"counter_tb: expected one '{name} = N' line, found {len(found)}")
        values[name] = int(found[0])

    for line in log.splitlines():
        if "rise at clock" in line or line.startswith(("ready", "random sequence")):
            print(line.replace(" = ", " "))
    for name in FIGURES:
        print(f"{name} = {values[name]}")

    if args.strict and any(values.values()):
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    finally:
        print_processor_time()
