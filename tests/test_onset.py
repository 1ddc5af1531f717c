# ------------------------------------------------------------------------------
# test_onset.py : the envelope of the tone onset, in the study and the harness
# ------------------------------------------------------------------------------

import math
import pathlib
import re

import numpy as np
import pytest

from araleap import onset

HARNESS = pathlib.Path(__file__).resolve().parents[1] / "benches" / "harness.sp"


def test_rise_runs_from_zero_to_one_with_flat_ends():
    x = np.array([-1.0, 0.0, 0.5, 1.0, 2.0])
    assert onset.blackman_rise(x) == pytest.approx([0, 0, 0.5, 1, 1], abs=1e-12)
    grid = np.linspace(0, 1, 2001)
    slope = np.gradient(onset.blackman_rise(grid), grid)
    assert np.all(slope >= -1e-9)
    # the Blackman window itself, normalised to unit area: zero at both ends, 2.38 in the middle
    assert slope[0] == pytest.approx(0, abs=1e-3) and slope[-1] == pytest.approx(0, abs=1e-3)
    assert slope[1000] == pytest.approx(1 / 0.42, rel=1e-3)


def test_harness_envelope_is_the_same_function():
    match = re.search(r"^\.func blackman_rise\(x\) \{x <= 0 \? 0 : x >= 1 \? 1 : (.*)\}$", HARNESS.read_text(), re.M)
    assert match, "benches/harness.sp has no blackman_rise of the expected form"
    expression = match[1].replace("pi", "math.pi")
    for x in (0.1, 0.37, 0.5, 0.81):
        assert eval(expression, {"math": math, "sin": math.sin, "x": x}) == pytest.approx(float(onset.blackman_rise(x)), abs=1e-12)
