#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sequencer.py : sequencer logic benches in Icarus
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = Path("rtl/sequencer.sv")
BENCHES = [
    (Path("tests/sequencer_tb.sv"), "sequencer_tb", "failures"),
    (Path("tests/sequencer_reset_tb.sv"), "sequencer_reset_tb", "unknown_outputs"),
]


def stop(message):
    print(f"sequencer.py: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            stop(f"{tool} not found")

    work = Path(os.environ.get("SIGNOFF_DIR") or "build")
    work.mkdir(parents=True, exist_ok=True)

    # ------------------------------------------------------------------------------
    # Compile and run each bench
    # ------------------------------------------------------------------------------
    figures = {}
    for source, top, figure in BENCHES:
        image = work / f"{top}.vvp"
        compile_run = subprocess.run(
            ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), str(source), str(RTL)],
            capture_output=True, text=True)
        if compile_run.returncode != 0:
            sys.stderr.write(compile_run.stdout + compile_run.stderr)
            stop(f"compile of {source} failed")

        bench_run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
        (work / f"{top}.log").write_text(bench_run.stdout + bench_run.stderr)
        if bench_run.returncode != 0:
            sys.stderr.write(bench_run.stdout + bench_run.stderr)
            stop(f"{top} exited with {bench_run.returncode}")

        found = re.findall(rf"^{figure} = (\d+)$", bench_run.stdout, re.MULTILINE)
        if len(found) != 1:
            sys.stderr.write(bench_run.stdout)
            stop(f"{top} printed no single '{figure} = N' line")
        figures[figure] = int(found[0])

    # ------------------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------------------
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
