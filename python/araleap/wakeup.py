# ------------------------------------------------------------------------------
# wakeup.py : release time, common mode and bias at release
# ------------------------------------------------------------------------------

import argparse
import os
import pathlib
import sys

import numpy as np

from araleap.measure import MeasureError, falling_edges, read_waveforms, rising_edges, sample

STAGES = 5
EARLY_S = 2e-9
# The settled window starts 1 us after release and holds 8 periods. Against
# 1.5 us and 16 periods it moved no common-mode figure by more than 0.007 mV
# (design note "Wake-up decks at reltol 1e-3 and a shorter settled window").
SETTLE_DELAY_S = 1.0e-6
SETTLED_PERIODS = 8


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def first_after(edges, instant, what):
    later = edges[edges > instant]
    if later.size == 0:
        raise MeasureError(f"no {what} after {instant:g} s")
    return later[0]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def settled(time, values, instants, what, flat):
    """Mean of the end-of-phase samples, after checking that the two halves of the window agree."""
    samples = sample(time, values, instants)
    half = instants.size // 2
    drift = abs(np.mean(samples[:half]) - np.mean(samples[half:]))
    if drift > flat:
        raise MeasureError(f"{what} still moves by {drift:.3g} across the settled window")
    return np.mean(samples)


def wakeup(waves, vdd, dvdd, settle_delay_s=SETTLE_DELAY_S, cm_flat_v=1e-3, bias_flat=1e-3):
    """Release time and the worst common-mode and bias errors at release, judged from the last EN rise."""
    names = ["clk", "en", "rst", "ready"] + [f"cm{k}" for k in range(1, STAGES + 1)] + [f"bias{k}" for k in range(1, STAGES + 1)]
    for name in names:
        if name not in waves:
            raise MeasureError(f"waveform file has no column {name}")
    time = waves["time"]

    enables = rising_edges(time, waves["en"], dvdd / 2)
    if enables.size == 0:
        raise MeasureError("EN never rises")
    enable = enables[-1]
    release = first_after(falling_edges(time, waves["rst"], vdd / 2), enable, "release")
    ready = first_after(rising_edges(time, waves["ready"], dvdd / 2), enable, "READY rise")

    # end of phase 2, just before each CLK fall
    ends = falling_edges(time, waves["clk"], vdd / 2) - EARLY_S
    instants = np.array([first_after(ends, release, "sample"), first_after(ends, ready - 1e-12, "sample")])
    window = ends[ends >= release + settle_delay_s][:SETTLED_PERIODS]
    if window.size < SETTLED_PERIODS:
        raise MeasureError(f"only {window.size} samples in the settled window after {release + settle_delay_s:g} s")

    cm_errors, bias_errors, currents = [], [], []
    for k in range(1, STAGES + 1):
        level = settled(time, waves[f"cm{k}"], window, f"common mode of stage {k}", cm_flat_v)
        cm_errors.append(np.max(np.abs(sample(time, waves[f"cm{k}"], instants) - level)))
        current = settled(time, waves[f"bias{k}"], window, f"bias current {k}", bias_flat * 1e-6)
        if abs(current) < 1e-9:
            raise MeasureError(f"bias current {k} is {current:g} A once settled")
        bias_errors.append(np.max(np.abs(sample(time, waves[f"bias{k}"], instants) / current - 1)))
        currents.append(current)

    return {
        "release_us": (release - enable) * 1e6,
        "ready_us": (ready - enable) * 1e6,
        "cm_error_mv": 1e3 * max(cm_errors),
        "cm_worst_stage": 1 + int(np.argmax(cm_errors)),
        "bias_error_pct": 100 * max(bias_errors),
        "bias_settled_ua": 1e6 * min(currents),
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="wake-up figures from a whole-filter transient")
    parser.add_argument("--file", default="wakeup.txt", help="wrdata file, relative to SIGNOFF_DIR when set")
    parser.add_argument("--vdd", type=float, required=True, help="AVDD, V")
    parser.add_argument("--dvdd", type=float, required=True, help="DVDD, V")
    parser.add_argument("--settle-delay", type=float, default=SETTLE_DELAY_S, help="start of the settled window after release, s")
    arguments = parser.parse_args(argv)

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = wakeup(read_waveforms(folder / arguments.file), arguments.vdd, arguments.dvdd, arguments.settle_delay)
    except MeasureError as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
