# ------------------------------------------------------------------------------
# test_passband.py : readings and failures of the passband command bench
# ------------------------------------------------------------------------------

import importlib.util
import pathlib

import numpy as np
import pytest

from araleap import model

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("passband_bench", ROOT / "benches" / "passband.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CLOCK = 8e6
LOG = "Note: Simulation executed from .control section\npower_mw = 1.440000e+01\n"


def samples(folder, low=0.9, high=0.5, stop=16.15e-6):
    """Held output with the given gains at 300 and 500 kHz, clock falls on whole periods."""
    time = np.arange(0, stop, 0.5e-9)
    clock = np.where(((time - 62.5e-9) % (1 / CLOCK)) < 0.5 / CLOCK, 3.3, 0.0) * (time >= 62.5e-9)
    held = np.floor(time * CLOCK) / CLOCK
    source = 0.05 * (np.sin(2 * np.pi * 300e3 * time) + np.sin(2 * np.pi * 500e3 * time))
    output = 0.05 * (low * np.sin(2 * np.pi * 300e3 * held) + high * np.sin(2 * np.pi * 500e3 * held))
    columns = [time, clock, 1.65 + output / 2, 1.65 - output / 2, 1.65 + source / 2, 1.65 - source / 2]
    text = "time clk outp outn inp inn\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))
    (pathlib.Path(folder) / "samples.txt").write_text(text + "\n")


@pytest.fixture
def corner(tmp_path, monkeypatch):
    for name in ("header.sp", "netlist.sp"):
        (tmp_path / name).write_text("* empty\n")
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.sp"))
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    return run


def stand_ins(monkeypatch, log=LOG, low=0.9, high=0.5, model_gains=(0.85, 0.52, 0.3)):
    """Transient, block decks and model replaced by known answers."""
    def run_deck(deck, folder, header, netlist=None, minutes=60):
        assert pathlib.Path(deck).name == "passband.sp"
        samples(folder, low, high)
        return log

    monkeypatch.setattr(model, "run_deck", run_deck)
    monkeypatch.setattr(model, "block_parameters", lambda network, header, netlist, folder: ({}, {}))
    monkeypatch.setattr(model, "tone_gains", lambda network, parameters, tones, folder: np.array(model_gains[:len(tones)]))
    monkeypatch.setattr(model, "print_blocks", lambda blocks: print("opamp_gain_db = 80.0"))


def figures(text):
    pairs = [line.split("=") for line in text.split("\n") if "=" in line]
    return {name.strip(): float(value) for name, value in pairs}


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [(0.9, 0.45), (0.45, 0.9)])
def test_transistor_gains_at_both_tones(tmp_path, low, high):
    samples(tmp_path, low, high)
    gains = bench.transistor_gains_db(tmp_path, 3.3)
    assert gains == pytest.approx([20 * np.log10(low), 20 * np.log10(high)], abs=0.01)


def test_figures_and_agreement(corner, monkeypatch, capsys):
    stand_ins(monkeypatch)
    assert bench.main() == 0
    values = figures(capsys.readouterr().out)
    assert values["gain_db"] == pytest.approx(20 * np.log10(0.9), abs=0.01)
    assert values["transistor_gain_500k_db"] == pytest.approx(20 * np.log10(0.5), abs=0.01)
    assert values["power_mw"] == pytest.approx(14.4)
    assert values["model_gain_db"] == pytest.approx(20 * np.log10(0.85), abs=1e-4)
    assert values["model_gain_580k_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-4)
    assert values["agreement_db"] == pytest.approx(20 * np.log10(0.9 / 0.85), abs=0.01)
    assert values["agreement_500k_db"] == pytest.approx(20 * np.log10(0.52 / 0.5), abs=0.01)
    assert values["opamp_gain_db"] == 80.0


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_without_signoff_inputs_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1


@pytest.mark.parametrize("value", ["", "3.3V"])
def test_garbled_supply_fails(corner, monkeypatch, value):
    stand_ins(monkeypatch)
    monkeypatch.setenv("SIGNOFF_VDD", value)
    assert bench.main() == 1


def test_missing_supply_fails(corner, monkeypatch):
    stand_ins(monkeypatch)
    monkeypatch.delenv("SIGNOFF_VDD")
    assert bench.main() == 1


@pytest.mark.parametrize("log", ["no figures\n", "power_mw = nan\n", "power_mw = 14.4\npower_mw = 14.5\n"])
def test_missing_or_garbled_power_fails(corner, monkeypatch, log):
    stand_ins(monkeypatch, log=log)
    assert bench.main() == 1


def test_failed_transient_fails(corner, monkeypatch, capsys):
    stand_ins(monkeypatch)

    def stopped(*arguments, **options):
        raise model.ModelError("passband.sp failed (exit 1): Timestep too small")

    monkeypatch.setattr(model, "run_deck", stopped)
    assert bench.main() == 1
    assert "Timestep too small" in capsys.readouterr().err


def test_missing_samples_fail(corner, monkeypatch):
    stand_ins(monkeypatch)
    monkeypatch.setattr(model, "run_deck", lambda *arguments, **options: LOG)
    assert bench.main() == 1


def test_truncated_samples_fail(corner, monkeypatch):
    stand_ins(monkeypatch)

    def short_run(deck, folder, header, netlist=None, minutes=60):
        samples(folder, stop=12e-6)
        return LOG

    monkeypatch.setattr(model, "run_deck", short_run)
    assert bench.main() == 1


def test_failed_block_deck_fails(corner, monkeypatch):
    stand_ins(monkeypatch)

    def failed(network, header, netlist, folder):
        raise model.ModelError("model_opamp.sp failed (exit 1)")

    monkeypatch.setattr(model, "block_parameters", failed)
    assert bench.main() == 1


@pytest.mark.filterwarnings("ignore:divide by zero")
def test_model_without_a_finite_gain_fails(corner, monkeypatch):
    stand_ins(monkeypatch, model_gains=(0.0, 0.5, 0.3))
    assert bench.main() == 1
