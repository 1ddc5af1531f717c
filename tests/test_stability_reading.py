# ------------------------------------------------------------------------------
# test_stability_reading.py : common-mode loop reading on a known loop
# ------------------------------------------------------------------------------

import math
import pathlib
import re
import subprocess

import pytest

CASE = pathlib.Path(__file__).parent / "cases" / "two_loops.sp"


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("two_loops")
    result = subprocess.run(["ngspice", "-b", str(CASE)], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    found = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.MULTILINE):
        found[name] = float(value)
    return found


def test_both_paths_match_the_closed_form(figures):
    assert figures["error_pct"] < 2
    assert abs(figures["margin_error_deg"]) < 1
    assert 55 < 180 + figures["phase_at"] < 65


def test_break_alone_starts_at_180_degrees(figures):
    assert abs(figures["break_start_deg"]) == pytest.approx(180, abs=0.5)


def test_inner_loop_is_positive_feedback_of_known_gain(figures):
    # 0.5 mS into 100 kOhm with the virtual ground following the output
    assert figures["inner_start_db"] == pytest.approx(20 * math.log10(50), abs=0.05)
    assert abs(figures["inner_start_deg"]) == pytest.approx(180, abs=0.5)
