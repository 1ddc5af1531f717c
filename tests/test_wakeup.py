# ------------------------------------------------------------------------------
# test_wakeup.py : known-answer checks of the wake-up figures
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from araleap import wakeup
from araleap.measure import MeasureError

PERIOD = 125e-9
VDD = 3.0
DVDD = 1.08
# settled to e^-5 when the window opens, 1 us after release
TAU = 0.2e-6


def logic(time, edges, high, start_high=False):
    """A level that toggles at each of the given instants, with 1 ns edges."""
    level = np.full(time.shape, high if start_high else 0.0)
    state = start_high
    for instant in edges:
        ramp = np.clip((time - instant) / 1e-9, 0, 1)
        level = level + (-high if state else high) * ramp
        state = not state
    return level


def waves(enables=(0.1e-6,), release=2.5e-6, ready=2.5e-6, cm_steps=(4e-3, 0, 0, 0, 1e-3), bias_steps=(0.002, 0, 0, 0, 0), stop=6.5e-6, drift=0.0):
    time = np.arange(0, stop, 0.5e-9)
    clock = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    after = np.clip(time - release, 0, None)
    decay = np.where(time > release, np.exp(-after / TAU), 1.0)
    columns = {
        "time": time,
        "clk": clock,
        "en": logic(time, enables, DVDD),
        "rst": logic(time, [release], VDD, start_high=True),
        "ready": logic(time, [ready], DVDD),
    }
    for k in range(5):
        columns[f"cm{k + 1}"] = 1.5 + cm_steps[k] * decay + drift * time / stop
        columns[f"bias{k + 1}"] = 20e-6 * (1 - bias_steps[k] * decay)
    return columns


def expected_error(step, release=2.5e-6):
    # first end of phase 2 after release: 2 ns before the next CLK fall
    falls = np.arange(PERIOD / 2, 10e-6, PERIOD) - 2e-9
    first = falls[falls > release][0]
    return step * np.exp(-(first - release) / TAU)


def test_known_common_mode_and_bias_errors():
    figures = wakeup.wakeup(waves(), VDD, DVDD)
    assert figures["release_us"] == pytest.approx(2.4, abs=1e-3)
    assert figures["cm_error_mv"] == pytest.approx(1e3 * expected_error(4e-3), rel=0.02)
    assert figures["cm_worst_stage"] == 1
    assert figures["bias_error_pct"] == pytest.approx(100 * expected_error(0.002), rel=0.02)
    assert figures["bias_settled_ua"] == pytest.approx(20.0, rel=1e-3)


@pytest.mark.parametrize("steps, stage", [((1e-3, 0, 0, 0, 6e-3), 5), ((6e-3, 0, 0, 0, 1e-3), 1)])
def test_worst_stage_in_either_order(steps, stage):
    figures = wakeup.wakeup(waves(cm_steps=steps), VDD, DVDD)
    assert figures["cm_worst_stage"] == stage
    assert figures["cm_error_mv"] == pytest.approx(1e3 * expected_error(6e-3), rel=0.02)


def test_sign_of_the_step_does_not_matter():
    up = wakeup.wakeup(waves(cm_steps=(4e-3, 0, 0, 0, 0)), VDD, DVDD)
    down = wakeup.wakeup(waves(cm_steps=(-4e-3, 0, 0, 0, 0)), VDD, DVDD)
    assert up["cm_error_mv"] == pytest.approx(down["cm_error_mv"], rel=1e-6)


def test_late_ready_is_judged_at_its_own_sample():
    figures = wakeup.wakeup(waves(ready=2.5e-6 + 3 * PERIOD), VDD, DVDD)
    assert figures["ready_us"] == pytest.approx(2.4 + 3 * PERIOD * 1e6, abs=1e-3)
    assert figures["cm_error_mv"] == pytest.approx(1e3 * expected_error(4e-3), rel=0.02)


def test_release_counts_from_the_last_enable():
    figures = wakeup.wakeup(waves(enables=(0.1e-6, 0.9e-6, 1.3e-6), release=3.7e-6, ready=3.7e-6, stop=8e-6), VDD, DVDD)
    assert figures["release_us"] == pytest.approx(2.4, abs=1e-3)


def test_unsettled_window_fails():
    with pytest.raises(MeasureError, match="still moves"):
        wakeup.wakeup(waves(drift=20e-3), VDD, DVDD)


def test_short_record_fails():
    with pytest.raises(MeasureError, match="settled window"):
        wakeup.wakeup(waves(stop=4.0e-6), VDD, DVDD)


def test_no_release_fails():
    columns = waves()
    columns["rst"] = np.full(columns["time"].shape, VDD)
    with pytest.raises(MeasureError, match="release"):
        wakeup.wakeup(columns, VDD, DVDD)


def test_missing_column_fails():
    columns = waves()
    del columns["bias3"]
    with pytest.raises(MeasureError, match="bias3"):
        wakeup.wakeup(columns, VDD, DVDD)


def test_garbled_file_fails(tmp_path, capsys):
    columns = waves()
    names = list(columns)
    rows = "\n".join(" ".join(f"{columns[name][i]:.6e}" for name in names) for i in range(0, 200))
    (tmp_path / "wakeup.txt").write_text(" ".join(names) + "\n" + rows + "\n1.0e-6 garbled\n")
    assert wakeup.main(["--file", str(tmp_path / "wakeup.txt"), "--vdd", "3.0", "--dvdd", "1.08"]) == 1
    assert "wakeup:" in capsys.readouterr().err


def test_missing_file_fails(tmp_path):
    assert wakeup.main(["--file", str(tmp_path / "absent.txt"), "--vdd", "3.0", "--dvdd", "1.08"]) == 1
