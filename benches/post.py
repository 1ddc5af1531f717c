#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# post.py : figures from a whole-filter deck's samples
# ------------------------------------------------------------------------------

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from araleap import measure  # noqa: E402

if __name__ == "__main__":
    arguments = sys.argv[1:]
    # the clock pin swings to the corner's AVDD
    if "--threshold" not in arguments and "SIGNOFF_VDD" in os.environ:
        arguments += ["--threshold", str(float(os.environ["SIGNOFF_VDD"]) / 2)]
    sys.exit(measure.main(arguments))
