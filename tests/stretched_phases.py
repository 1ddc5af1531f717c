# ------------------------------------------------------------------------------
# stretched_phases.py : synthetic early phases with one long phase each
# ------------------------------------------------------------------------------

import numpy as np

PERIOD = 125e-9
HIGH = 3.0
EDGE = 1e-9
WIDTH = 57e-9


def phase_wave(time, intervals):
    """Trapezoidal early phase: linear edges of EDGE centred on each half-supply crossing."""
    wave = np.zeros_like(time)
    for start, stop in intervals:
        rise = np.clip((time - start) / EDGE + 0.5, 0, 1)
        fall = np.clip((stop - time) / EDGE + 0.5, 0, 1)
        wave = np.maximum(wave, HIGH * np.minimum(rise, fall))
    return wave


def stretched_clock(stretch, cycles=4):
    """Phase 1 and phase 2 intervals with one long phase 2, then one long phase 1."""
    phase1, phase2 = [], []
    start = 10e-9
    for _ in range(cycles):
        phase1.append((start, start + WIDTH))
        phase2.append((start + PERIOD / 2, start + PERIOD / 2 + WIDTH))
        start += PERIOD
    phase1.append((start, start + WIDTH))
    long2 = (start + PERIOD / 2, start + PERIOD / 2 + WIDTH + stretch)
    phase2.append(long2)
    long1 = (long2[1] + PERIOD / 2 - WIDTH, long2[1] + PERIOD / 2 + stretch)
    phase1.append(long1)
    phase2.append((long1[1] + PERIOD / 2 - WIDTH, long1[1] + PERIOD / 2))
    return phase1, phase2, long2, long1
