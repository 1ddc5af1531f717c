# ------------------------------------------------------------------------------
# test_response.py : known-answer checks of the response sweep's post
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from araleap import leapfrog, response
from araleap.measure import MeasureError

CLOCK = 8e6
TONES = (100e3, 600e3, 1.0e6)


def samples_file(path, gains, tones=TONES, amplitude=0.05, stop=27.2e-6):
    """Clock, held output and continuous source over a whole-filter record, as wrdata writes them."""
    time = np.arange(0, stop, 1e-9)
    clock = np.where(((time - 62.5e-9) % (1 / CLOCK)) < 0.5 / CLOCK, 3.3, 0.0) * (time >= 62.5e-9)
    held = np.floor(time * CLOCK) / CLOCK
    source = sum(amplitude * np.sin(2 * np.pi * tone * time) for tone in tones)
    output = sum(gain * amplitude * np.sin(2 * np.pi * tone * held) for tone, gain in zip(tones, gains))
    columns = [time, clock, 1.65 + output / 2, 1.65 - output / 2, 1.65 + source / 2, 1.65 - source / 2]
    text = "time clk outp outn inp inn\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))
    path.write_text(text + "\n")
    return path


def log_file(path, tones=TONES, seconds=812.5):
    lines = ["Circuit: * run at tt, 3.3 v, 27 c", "No. of Data Rows : 5000"]
    lines += [f"tone{index}_hz = {tone:g}" for index, tone in enumerate(tones, start=1)]
    if seconds is not None:
        lines.append(f"Total analysis time (seconds) = {seconds}")
    path.write_text("\n".join(lines) + "\n")
    return path


def run_post(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    return response.main(["post"])


def printed(text):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in text.splitlines() if "=" in line}


# ------------------------------------------------------------------------------
# Post of one run
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gains", [(1.0, 0.5, 0.01), (0.01, 0.5, 1.0)])
def test_each_tone_gets_its_own_gain(tmp_path, monkeypatch, capsys, gains):
    samples_file(tmp_path / "samples.txt", gains)
    log_file(tmp_path / "run.log")
    assert run_post(tmp_path, monkeypatch) == 0
    figures = printed(capsys.readouterr().out)
    expected = 20 * np.log10(gains)
    assert figures["gain_100khz_db"] == pytest.approx(expected[0], abs=0.01)
    assert figures["gain_600khz_db"] == pytest.approx(expected[1], abs=0.01)
    assert figures["gain_1000khz_db"] == pytest.approx(expected[2], abs=0.01)
    assert figures["cpu_s"] == pytest.approx(812.5)


def test_gain_of_two_reads_plus_six_db(tmp_path, monkeypatch, capsys):
    samples_file(tmp_path / "samples.txt", (2.0, 1.0, 1.0))
    log_file(tmp_path / "run.log")
    run_post(tmp_path, monkeypatch)
    assert printed(capsys.readouterr().out)["gain_100khz_db"] == pytest.approx(6.02, abs=0.01)


def test_missing_samples_fail(tmp_path, monkeypatch, capsys):
    log_file(tmp_path / "run.log")
    assert run_post(tmp_path, monkeypatch) == 1
    assert "no waveform file" in capsys.readouterr().err


def test_garbled_samples_fail(tmp_path, monkeypatch):
    path = samples_file(tmp_path / "samples.txt", (1.0, 1.0, 1.0))
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    log_file(tmp_path / "run.log")
    assert run_post(tmp_path, monkeypatch) == 1


def test_record_cut_short_fails(tmp_path, monkeypatch):
    samples_file(tmp_path / "samples.txt", (1.0, 1.0, 1.0), stop=20e-6)
    log_file(tmp_path / "run.log")
    assert run_post(tmp_path, monkeypatch) == 1


def test_log_without_a_tone_fails(tmp_path, monkeypatch):
    samples_file(tmp_path / "samples.txt", (1.0, 1.0, 1.0))
    log_file(tmp_path / "run.log", tones=TONES[:2])
    assert run_post(tmp_path, monkeypatch) == 1


def test_log_without_analysis_time_fails(tmp_path, monkeypatch):
    samples_file(tmp_path / "samples.txt", (1.0, 1.0, 1.0))
    log_file(tmp_path / "run.log", seconds=None)
    assert run_post(tmp_path, monkeypatch) == 1


def test_tone_absent_from_source_fails(tmp_path, monkeypatch):
    # the log names a tone that the source does not carry
    samples_file(tmp_path / "samples.txt", (1.0, 1.0, 1.0))
    log_file(tmp_path / "run.log", tones=(100e3, 600e3, 1.2e6))
    assert run_post(tmp_path, monkeypatch) == 1


def test_unset_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert response.main(["post"]) == 1


# ------------------------------------------------------------------------------
# Table of a sweep
# ------------------------------------------------------------------------------

def post_log(path, gains, seconds=900.0):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"gain_{kilohertz}khz_db = {value}\n" for kilohertz, value in gains) + f"cpu_s = {seconds}\n")


def test_table_holds_every_tone_with_its_synthesis(tmp_path):
    post_log(tmp_path / "tt_tone_set_1.0" / "post.log", [(100, 0.01), (600, 0.2), (1000, -35.0)], 901.0)
    post_log(tmp_path / "tt_tone_set_2.0" / "post.log", [(200, -0.02), (300, 0.02), (2000, -51.0)], 902.0)
    out = tmp_path / "records" / "response_tt.csv"
    assert response.main(["table", str(tmp_path), "--out", str(out), "--tones", "6"]) == 0
    rows = response.read_table(out)
    assert [row["tone_hz"] for row in rows] == [100e3, 200e3, 300e3, 600e3, 1e6, 2e6]
    third = rows[2]
    assert third["gain_db"] == pytest.approx(0.02)
    assert third["cpu_s"] == pytest.approx(902.0)
    synthesis = 20 * np.log10(abs(leapfrog.response(leapfrog.design(), 300e3, real_input=True)[0]))
    assert third["synthesis_db"] == pytest.approx(synthesis, abs=1e-3)
    assert rows[4]["synthesis_db"] < -20


def test_table_short_of_tones_fails(tmp_path):
    post_log(tmp_path / "a" / "post.log", [(100, 0.01), (600, 0.2), (1000, -35.0)])
    assert response.main(["table", str(tmp_path), "--out", str(tmp_path / "r.csv"), "--tones", "12"]) == 1
    assert not (tmp_path / "r.csv").exists()


def test_table_of_a_failed_post_fails(tmp_path):
    post_log(tmp_path / "a" / "post.log", [(100, 0.01), (600, 0.2)])
    assert response.main(["table", str(tmp_path), "--out", str(tmp_path / "r.csv"), "--tones", "2"]) == 1


def test_table_without_runs_fails(tmp_path):
    assert response.main(["table", str(tmp_path), "--out", str(tmp_path / "r.csv")]) == 1


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "response_tt.csv"
    path.write_text("tone_hz,gain_db,synthesis_db,cpu_s,run\n100000,zero,0.0,900,a\n")
    with pytest.raises(MeasureError):
        response.read_table(path)
    with pytest.raises(MeasureError):
        response.read_table(tmp_path / "absent.csv")
