# ------------------------------------------------------------------------------
# test_wakeup_bench.py : decks, figures and failures of the wakeup command bench
# ------------------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

from araleap import model
from test_wakeup import DVDD, VDD, waves

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("wakeup_bench", ROOT / "benches" / "wakeup.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

# release 2.4 us after the first EN rise, and 1.2 us after the last of three
RELEASES = {"wakeup.sp": ((0.1e-6,), 2.5e-6), "wakeup_toggle.sp": ((0.1e-6, 1.0e-6, 1.3e-6), 2.5e-6)}


def write(folder, enables, release):
    columns = waves(enables=enables, release=release, ready=release)
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
    (pathlib.Path(folder) / "wakeup.txt").write_text(text + "\n")


@pytest.fixture
def corner(tmp_path, monkeypatch):
    for name in ("header.sp", "netlist.sp"):
        (tmp_path / name).write_text("* empty\n")
    kit = tmp_path / "kit"
    (kit / bench.STDCELL_SPICE).parent.mkdir(parents=True)
    (kit / bench.STDCELL_SPICE).write_text("* cells\n")
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.sp"))
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DVDD", str(DVDD))
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    return run


def stand_in(monkeypatch, ran, write_waves=True):
    def run_deck(deck, folder, header, netlist=None, minutes=60):
        name = pathlib.Path(deck).name
        ran.append(name)
        assert "stdcell" in pathlib.Path(netlist).read_text()
        if write_waves:
            write(folder, *RELEASES[name])
        return ""

    monkeypatch.setattr(model, "run_deck", run_deck)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_toggle_runs_at_the_named_corner(corner, monkeypatch, capsys):
    ran = []
    stand_in(monkeypatch, ran)
    assert bench.main(["--toggle-at", "slow"]) == 0
    found = figures(capsys.readouterr().out)
    assert ran == ["wakeup.sp", "wakeup_toggle.sp"]
    assert found["release_us"] == pytest.approx(2.4, abs=1e-3)
    assert found["toggle_release_us"] == pytest.approx(1.2, abs=1e-3)


def test_no_toggle_at_another_corner(corner, monkeypatch, capsys):
    ran = []
    stand_in(monkeypatch, ran)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert bench.main(["--toggle-at", "slow"]) == 0
    found = figures(capsys.readouterr().out)
    assert ran == ["wakeup.sp"]
    assert "toggle_release_us" not in found and "release_us" in found


def test_waves_left_by_the_first_deck_do_not_serve_the_second(corner, monkeypatch, capsys):
    ran = []

    def run_deck(deck, folder, header, netlist=None, minutes=60):
        ran.append(pathlib.Path(deck).name)
        if len(ran) == 1:
            write(folder, *RELEASES["wakeup.sp"])
        return ""

    monkeypatch.setattr(model, "run_deck", run_deck)
    assert bench.main(["--toggle-at", "slow"]) == 1
    assert "wakeup.txt" in capsys.readouterr().err


@pytest.mark.parametrize("missing", ["SIGNOFF_CORNER", "SIGNOFF_DVDD", "PDK_ROOT"])
def test_missing_environment_fails(corner, monkeypatch, capsys, missing):
    stand_in(monkeypatch, [])
    monkeypatch.delenv(missing)
    assert bench.main(["--toggle-at", "slow"]) == 1
    assert missing in capsys.readouterr().err


def test_missing_standard_cells_fail(corner, monkeypatch, capsys, tmp_path):
    stand_in(monkeypatch, [])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert bench.main([]) == 1
    assert "standard-cell" in capsys.readouterr().err
