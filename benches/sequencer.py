#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sequencer.py : sequencer logic benches in Icarus
# ------------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

BENCHES = [
    ("sequencer_tb", "failures"),
    ("sequencer_reset_tb", "unknown_outputs"),
]


class BenchError(Exception):
    pass


def read_figure(text, name):
    found = re.findall(rf"^{re.escape(name)} = (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(found)}")
    return int(found[0])


def run_bench(top, figure, rtl, tests, work):
    image = work / f"{top}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), str(tests / f"{top}.sv"), str(rtl)],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"compile of {top} failed\n{compiled.stdout}{compiled.stderr}")

    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    log = simulated.stdout + simulated.stderr
    (work / f"{top}.log").write_text(log)
    if simulated.returncode != 0:
        raise BenchError(f"{top} exited with {simulated.returncode}\n{log}")

    try:
        return read_figure(simulated.stdout, figure)
    except BenchError as error:
        raise BenchError(f"{top}: {error}\n{log}") from None


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", type=Path, default=Path("rtl/sequencer.sv"))
    parser.add_argument("--tests", type=Path, default=Path("tests"))
    parser.add_argument("--work", type=Path, default=Path(os.environ.get("SIGNOFF_DIR") or "build/sequencer"))
    args = parser.parse_args(argv)

    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} not found")
        args.work.mkdir(parents=True, exist_ok=True)
        figures = {figure: run_bench(top, figure, args.rtl, args.tests, args.work) for top, figure in BENCHES}
    except BenchError as error:
        print(f"sequencer.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
