# ------------------------------------------------------------------------------
# test_settling.py : known-answer checks of the settling read
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from araleap import measure, settling
from stretched_phases import EDGE, WIDTH, phase_wave, stretched_clock

STRETCH = 400e-9
STEP = 0.2
TAU = 8e-9
KICK = 0.02


def kicks(time, closes):
    """A kick of KICK on the output from where each early phase leaves its rail."""
    wave = np.zeros_like(time)
    for close in closes:
        leave = close - EDGE * (settling.RAIL_SHARE - 0.5)
        wave += KICK * np.clip((time - leave) / EDGE, 0, 1) * np.exp(-np.clip(time - leave - EDGE, 0, None) / 3e-9)
    return wave


def synthetic(error2, error1, sign=1.0):
    """Waves whose output steps by STEP in the long phase 2, with known errors at the normal phase ends."""
    phase1, phase2, long2, long1 = stretched_clock(STRETCH)
    time = np.arange(0, long1[1] + 200e-9, 0.02e-9)
    leave = EDGE * (settling.RAIL_SHARE - 0.5)
    normal2_read = long2[0] + (WIDTH - leave) - settling.OFFSET_S
    normal1_read = long1[0] + (WIDTH - leave) - settling.OFFSET_S

    # phase 2: an exponential whose remaining share at the normal read is error2
    amplitude2 = error2 * np.exp((normal2_read - long2[0]) / TAU)
    output = np.where(time > long2[0], STEP * (1 - amplitude2 * np.exp(-(time - long2[0]) / TAU)), 0.0)

    # phase 1: a second move of error1 that decays by the normal read
    amplitude1 = error1 * np.exp((normal1_read - long1[0]) / TAU)
    output = output - np.where(time > long1[0], STEP * amplitude1 * np.exp(-(time - long1[0]) / TAU), 0.0)

    output = sign * output + kicks(time, [stop for _, stop in phase1 + phase2])
    return {
        "time": time,
        "p1e": phase_wave(time, phase1),
        "p2e": phase_wave(time, phase2),
        "o1p": 1.65 + output / 2,
        "o1n": 1.65 - output / 2,
    }


def write(path, waves):
    names = list(waves)
    rows = zip(*(waves[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("error2, error1", [(5e-4, 2e-4), (2e-4, 5e-4)])
def test_known_errors_in_both_orders(error2, error1):
    # unequal errors in either order catch a swapped phase and a factor of 2
    _, found = settling.errors(synthetic(error2, error1), ["o1"], 0.05)
    assert found["o1"]["phase2"] == pytest.approx(error2, rel=0.05)
    assert found["o1"]["phase1"] == pytest.approx(error1, rel=0.05)
    assert found["o1"]["step_v"] == pytest.approx(STEP, rel=1e-3)


def test_falling_step_reads_the_same_magnitude():
    _, found = settling.errors(synthetic(5e-4, 2e-4, sign=-1.0), ["o1"], 0.05)
    assert found["o1"]["phase2"] == pytest.approx(5e-4, rel=0.05)
    assert found["o1"]["phase1"] == pytest.approx(2e-4, rel=0.05)


def test_kick_is_printed_beside_the_error():
    # at the half-supply crossing the kick has risen over 0.45 of its edge
    _, found = settling.errors(synthetic(5e-4, 2e-4), ["o1"], 0.05)
    assert found["o1"]["kick2_v"] == pytest.approx(KICK * (settling.RAIL_SHARE - 0.5), rel=0.05)
    assert found["o1"]["kick1_v"] == pytest.approx(KICK * (settling.RAIL_SHARE - 0.5), rel=0.05)


def test_on_edge_read_misses_the_known_error():
    # reading at the half-supply crossing takes the kick into the settled value
    waves = synthetic(5e-4, 2e-4)
    on_edge = -EDGE * (settling.RAIL_SHARE - 0.5)
    _, found = settling.errors(waves, ["o1"], 0.05, offset_s=on_edge)
    assert abs(found["o1"]["phase2"] - 5e-4) > 0.5 * 5e-4


def test_read_instants_sit_before_the_rail_is_left():
    times, _ = settling.errors(synthetic(5e-4, 2e-4), ["o1"], 0.05)
    _, _, long2, long1 = stretched_clock(STRETCH)
    leave = EDGE * (settling.RAIL_SHARE - 0.5)
    assert times["settled2"] == pytest.approx(long2[1] - leave - settling.OFFSET_S, abs=0.05e-9)
    assert times["settled1"] == pytest.approx(long1[1] - leave - settling.OFFSET_S, abs=0.05e-9)
    assert times["normal2"] == pytest.approx(long2[0] + WIDTH - leave - settling.OFFSET_S, abs=0.05e-9)
    assert times["width2"] == pytest.approx(WIDTH, abs=0.05e-9)
    assert times["long2"] == pytest.approx(WIDTH + STRETCH, abs=0.05e-9)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_output_column_fails():
    waves = synthetic(5e-4, 2e-4)
    del waves["o1n"]
    with pytest.raises(measure.MeasureError):
        settling.errors(waves, ["o1"], 0.05)


def test_no_stretched_phase_fails():
    waves = synthetic(5e-4, 2e-4)
    phase1, phase2, _, _ = stretched_clock(STRETCH)
    waves["p2e"] = phase_wave(waves["time"], phase2[:-2])
    with pytest.raises(measure.MeasureError):
        settling.errors(waves, ["o1"], 0.05)


def test_output_that_never_steps_fails():
    waves = synthetic(5e-4, 2e-4)
    waves["o1p"] = np.full_like(waves["time"], 1.65)
    waves["o1n"] = np.full_like(waves["time"], 1.65)
    with pytest.raises(measure.MeasureError):
        settling.errors(waves, ["o1"], 0.05)


def test_command_prints_the_worst_error(tmp_path, monkeypatch, capsys):
    write(tmp_path / "settling.txt", synthetic(5e-4, 2e-4))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settling.main(["--stage", "o1:0.05"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["error_pct"]) == pytest.approx(0.05, rel=0.05)
    assert float(printed["o1_phase1_error_pct"]) == pytest.approx(0.02, rel=0.05)


def test_command_fails_on_garbled_file(tmp_path, monkeypatch, capsys):
    (tmp_path / "settling.txt").write_text("time p1e p2e o1p o1n\n0 1 2 x 4\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settling.main(["--stage", "o1:0.05"]) == 1
    assert settling.main(["--file", "absent.txt", "--stage", "o1:0.05"]) == 1
