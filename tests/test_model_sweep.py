# ------------------------------------------------------------------------------
# test_model_sweep.py : joining the model's corner sweeps
# ------------------------------------------------------------------------------

import pytest

from araleap import model_sweep


def write(folder, corner, text):
    path = folder / "spec" / "model_ripple" / f"{corner}_sweep_1.0"
    path.mkdir(parents=True)
    (path / "sweep.csv").write_text(text)


SWEEP = "frequency_hz,gain_db,phase_deg\n20000.0,-0.016,-4.1\n300000.0,0.011,-61.0\n"


def test_join_known_answer(tmp_path):
    for corner in model_sweep.CORNERS:
        write(tmp_path, corner, SWEEP)
    rows = model_sweep.join(tmp_path)
    assert len(rows) == 6
    assert rows[0] == ["tt", 20000.0, -0.016, -4.1]
    assert rows[-1] == ["fast", 300000.0, 0.011, -61.0]


def test_missing_corner_fails(tmp_path):
    write(tmp_path, "tt", SWEEP)
    write(tmp_path, "fast", SWEEP)
    with pytest.raises(model_sweep.SweepError, match="slow"):
        model_sweep.join(tmp_path)


def test_garbled_sweep_fails(tmp_path):
    for corner in model_sweep.CORNERS:
        write(tmp_path, corner, SWEEP if corner != "slow" else SWEEP.replace("0.011", "0.0x1"))
    with pytest.raises(model_sweep.SweepError, match="unreadable"):
        model_sweep.join(tmp_path)
    write(tmp_path / "other", "tt", "frequency,gain\n1,2\n3,4\n")
    with pytest.raises(model_sweep.SweepError, match="not a sweep"):
        model_sweep.read_sweep(tmp_path / "other" / "spec" / "model_ripple" / "tt_sweep_1.0" / "sweep.csv")
