# ------------------------------------------------------------------------------
# settling.py : end-of-phase settling errors from a stretched-clock transient
# ------------------------------------------------------------------------------

import argparse
import os
import pathlib
import sys

import numpy as np

from .measure import MeasureError, falling_edges, read_waveforms, rising_edges

# The virtual-ground switches open while the early phase falls, and the edge
# kicks every output. Outputs are read this long before the early phase
# leaves its rail, which is taken as 95 % of its high level.
OFFSET_S = 1e-9
RAIL_SHARE = 0.95

# a stretched phase is at least this many normal widths long
LONG_SHARE = 3.0


# ------------------------------------------------------------------------------
# Phase intervals
# ------------------------------------------------------------------------------

def intervals(time, phase, half):
    """(open, close) half-supply crossings of every complete high interval."""
    opens = rising_edges(time, phase, half)
    closes = falling_edges(time, phase, half)
    pairs = []
    for start in opens:
        later = closes[closes > start]
        if later.size:
            pairs.append((start, later[0]))
    return np.array(pairs).reshape(-1, 2)


def leaves_rail(time, phase, close, rail):
    """Last instant before the half-supply fall at which the phase is still at its rail."""
    before = np.nonzero((time <= close) & (phase >= rail))[0]
    if before.size == 0:
        raise MeasureError(f"the phase closing at {close:.4e} s never reaches its rail")
    index = before[-1]
    if index + 1 >= time.size:
        return time[index]
    # interpolate the crossing of the rail level on the falling edge
    fraction = (phase[index] - rail) / (phase[index] - phase[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def long_interval(pairs, after, width):
    """Index of the first interval after a time that is stretched past LONG_SHARE widths."""
    for index, (start, stop) in enumerate(pairs):
        if start > after and stop - start > LONG_SHARE * width:
            return index
    raise MeasureError("no stretched phase found")


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_times(waves, offset_s=OFFSET_S):
    """Instants of the five reads, each offset_s before the early phase leaves its rail.

    before: end of the phase 1 in which the step arrives, just ahead of the long phase 2
    normal2, normal1: where a normal phase would end, inside the long phases
    settled2, settled1: end of the long phase 2 and the long phase 1
    edge2, edge1: half-supply falls that close the long phases, where the kick is read
    """
    for name in ("time", "p1e", "p2e"):
        if name not in waves:
            raise MeasureError(f"waveform file has no column {name}")
    time = waves["time"]
    high = float(np.max(waves["p1e"]))
    if high <= 0:
        raise MeasureError("the early phases never rise")
    half, rail = high / 2, RAIL_SHARE * high

    phase2 = intervals(time, waves["p2e"], half)
    phase1 = intervals(time, waves["p1e"], half)
    if len(phase2) < 3 or len(phase1) < 3:
        raise MeasureError("fewer than three phase intervals")
    width2 = float(np.median(np.diff(phase2, axis=1)))
    width1 = float(np.median(np.diff(phase1, axis=1)))

    long2 = long_interval(phase2, time[0], width2)
    long1 = long_interval(phase1, phase2[long2][1], width1)
    if long2 == 0:
        raise MeasureError("no normal phase 2 ahead of the long one")
    prior1 = phase1[phase1[:, 1] < phase2[long2][0]]
    if not prior1.size:
        raise MeasureError("no phase 1 ahead of the long phase 2")

    normal2, normal1 = phase2[long2 - 1], prior1[-1]
    lead2 = leaves_rail(time, waves["p2e"], normal2[1], rail) - normal2[0]
    lead1 = leaves_rail(time, waves["p1e"], normal1[1], rail) - normal1[0]
    for lead, width in ((lead2, width2), (lead1, width1)):
        if not 0 < lead <= width:
            raise MeasureError(f"the early phase leaves its rail {lead:.3e} s after it opens, in a {width:.3e} s phase")

    return {
        "before":   leaves_rail(time, waves["p1e"], normal1[1], rail) - offset_s,
        "normal2":  phase2[long2][0] + lead2 - offset_s,
        "settled2": leaves_rail(time, waves["p2e"], phase2[long2][1], rail) - offset_s,
        "normal1":  phase1[long1][0] + lead1 - offset_s,
        "settled1": leaves_rail(time, waves["p1e"], phase1[long1][1], rail) - offset_s,
        "edge2":    phase2[long2][1],
        "edge1":    phase1[long1][1],
        "width2":   width2,
        "width1":   width1,
        "long2":    phase2[long2][1] - phase2[long2][0],
        "long1":    phase1[long1][1] - phase1[long1][0],
    }


def stage_errors(waves, stage, times, min_step_v):
    """Settling errors of one stage's differential output, in shares of its step."""
    for side in ("p", "n"):
        if f"{stage}{side}" not in waves:
            raise MeasureError(f"waveform file has no column {stage}{side}")
    time = waves["time"]
    output = waves[f"{stage}p"] - waves[f"{stage}n"]
    if times["edge1"] > time[-1] or times["before"] < time[0]:
        raise MeasureError("read instants lie outside the waveform")

    def at(instant):
        return float(np.interp(instant, time, output))

    step = abs(at(times["settled2"]) - at(times["before"]))
    if step < min_step_v:
        raise MeasureError(f"{stage} stepped by {1e3 * step:.2f} mV, less than {1e3 * min_step_v:.2f} mV")
    return {
        "phase2": abs(at(times["normal2"]) - at(times["settled2"])) / step,
        "phase1": abs(at(times["normal1"]) - at(times["settled1"])) / step,
        "step_v": step,
        "kick2_v": abs(at(times["edge2"]) - at(times["settled2"])),
        "kick1_v": abs(at(times["edge1"]) - at(times["settled1"])),
    }


def errors(waves, stages, min_step_v, offset_s=OFFSET_S):
    times = read_times(waves, offset_s)
    return times, {stage: stage_errors(waves, stage, times, min_step_v) for stage in stages}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="settling errors from a stretched-clock transient")
    parser.add_argument("--file", default="settling.txt", help="wrdata file, relative to SIGNOFF_DIR when set")
    parser.add_argument("--stage", action="append", required=True,
                        help="output name whose columns are NAMEp and NAMEn, with its least step in V as NAME:STEP")
    arguments = parser.parse_args(argv)

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        stages = {}
        for entry in arguments.stage:
            name, _, step = entry.partition(":")
            stages[name] = float(step)
        waves = read_waveforms(folder / arguments.file)
        times = read_times(waves)
        found = {name: stage_errors(waves, name, times, step) for name, step in stages.items()}
    except (MeasureError, ValueError) as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1

    print(f"width2_ns = {1e9 * times['width2']:.3f}")
    print(f"width1_ns = {1e9 * times['width1']:.3f}")
    print(f"long2_us = {1e6 * times['long2']:.4f}")
    print(f"long1_us = {1e6 * times['long1']:.4f}")
    for name, figures in found.items():
        print(f"{name}_step_mv = {1e3 * figures['step_v']:.3f}")
        print(f"{name}_phase2_error_pct = {100 * figures['phase2']:.6f}")
        print(f"{name}_phase1_error_pct = {100 * figures['phase1']:.6f}")
        print(f"{name}_kick2_mv = {1e3 * figures['kick2_v']:.3f}")
        print(f"{name}_kick1_mv = {1e3 * figures['kick1_v']:.3f}")
    worst = max(max(figures["phase2"], figures["phase1"]) for figures in found.values())
    print(f"error_pct = {100 * worst:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
