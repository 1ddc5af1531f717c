#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# post.py : figures from a whole-filter deck's samples
# ------------------------------------------------------------------------------

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from araleap import measure  # noqa: E402

# THD reads harmonics near -95 dBc, so its record starts 10.5 us after the
# integrators' release, when the ringing that the release kicks off no longer
# moves them by more than about a decibel (benches/thd.sp).
RECORD_S = {
    "stopband": measure.STOPBAND_RECORD_S,
    "thd":      (13.1e-6, 23.1e-6),
}

# every tone of the stopband's source, fitted together
STOPBAND_TONES = ["--tones", "200e3,1.2e6,7.6e6"]

# The alias moves about 2.5 dB for each ns of the p1e-to-p2e interval, so the
# interval is printed beside it.
FIGURES = {
    "stopband": [
        ["attenuation", "--tone", "200e3", "--second", "1.2e6", "--name", "attenuation_db", *STOPBAND_TONES],
        ["gain", "--tone", "7.6e6", "--name", "alias_db", *STOPBAND_TONES],
        ["interval", "--first", "p1e", "--second", "p2e", "--name", "p1e_to_p2e_ns"],
    ],
    "thd": [
        ["thd", "--tone", "100e3", "--name", "thd_db"],
    ],
}


def main(bench):
    if bench not in FIGURES:
        print(f"post: no figures for bench {bench}", file=sys.stderr)
        return 1
    # the clock pin swings to the corner's AVDD
    if "SIGNOFF_VDD" not in os.environ:
        print("post: SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    threshold = ["--threshold", str(float(os.environ["SIGNOFF_VDD"]) / 2)]
    status = 0
    start, stop = RECORD_S[bench]
    record = ["--start", repr(start), "--stop", repr(stop)]
    for request in FIGURES[bench]:
        status |= measure.main(request + record + threshold)
    return status


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: post.py BENCH", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
