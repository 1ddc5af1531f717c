# ------------------------------------------------------------------------------
# test_sequencer_bench.py : sequencer bench runner and its figures
# ------------------------------------------------------------------------------

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sequencer.sv"
TESTS = ROOT / "tests"

spec = importlib.util.spec_from_file_location("sequencer_bench", ROOT / "benches" / "sequencer.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def run(tmp_path, rtl=RTL, tests=TESTS):
    return bench.main(["--rtl", str(rtl), "--tests", str(tests), "--work", str(tmp_path / "work")])


def figures(text):
    return {name: bench.read_figure(text, name) for name in ("failures", "unknown_outputs")}


def mutant(tmp_path, old, new):
    source = RTL.read_text()
    assert old in source
    path = tmp_path / "sequencer.sv"
    path.write_text(source.replace(old, new))
    return path


def bench_folder(tmp_path, self_check_body):
    folder = tmp_path / "benches"
    folder.mkdir()
    shutil.copy(TESTS / "sequencer_reset_tb.sv", folder)
    (folder / "sequencer_tb.sv").write_text(f"module sequencer_tb;\n  initial begin\n{self_check_body}\n  end\nendmodule\n")
    return folder


# ------------------------------------------------------------------------------
# Figure lines
# ------------------------------------------------------------------------------

def test_figure_is_read_among_other_lines():
    assert bench.read_figure("checks = 12\nfailures = 3\nsequences = 2\n", "failures") == 3
    assert bench.read_figure("unknown_outputs = 0\nfailures = 7\n", "unknown_outputs") == 0


@pytest.mark.parametrize("text", [
    "",
    "checks = 12\n",
    "failures = three\n",
    "failures = -1\n",
    "failures = 1\nfailures = 2\n",
    "FAIL failures = 0 at 10 ns\n",
])
def test_missing_or_garbled_figure_is_an_error(text):
    with pytest.raises(bench.BenchError):
        bench.read_figure(text, "failures")


# ------------------------------------------------------------------------------
# Benches on the design and on planted bugs
# ------------------------------------------------------------------------------

def test_design_passes_both_benches(tmp_path, capsys):
    assert run(tmp_path) == 0
    assert figures(capsys.readouterr().out) == {"failures": 0, "unknown_outputs": 0}


def test_short_pre_pulse_is_caught(tmp_path, capsys):
    rtl = mutant(tmp_path, "< WIDTH'(PRE_CYCLES)", "< WIDTH'(PRE_CYCLES - 1)")
    assert run(tmp_path, rtl=rtl) == 0
    assert figures(capsys.readouterr().out)["failures"] > 0


def test_count_without_saturation_is_caught(tmp_path, capsys):
    rtl = mutant(tmp_path, "if (count != WIDTH'(RST_CYCLES)) count <= count + 1'b1;", "count <= count + 1'b1;")
    assert run(tmp_path, rtl=rtl) == 0
    assert figures(capsys.readouterr().out)["failures"] > 0


def test_ready_left_out_of_the_clear_is_caught(tmp_path, capsys):
    rtl = mutant(tmp_path, "            ready <= 1'b0;\n", "")
    assert run(tmp_path, rtl=rtl) == 0
    result = figures(capsys.readouterr().out)
    assert result["failures"] > 0
    assert result["unknown_outputs"] > 0


def test_low_en_at_start_without_an_edge_is_caught(tmp_path, capsys):
    rtl = mutant(tmp_path, "assign clear_n = en | power_up;", "assign clear_n = en;")
    assert run(tmp_path, rtl=rtl) == 0
    assert figures(capsys.readouterr().out)["unknown_outputs"] > 0


# ------------------------------------------------------------------------------
# Benches that cannot run
# ------------------------------------------------------------------------------

def test_missing_compiler_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert run(tmp_path) == 1


def test_compile_error_fails(tmp_path):
    rtl = mutant(tmp_path, "endmodule", "endmodul")
    assert run(tmp_path, rtl=rtl) == 1


def test_missing_rtl_fails(tmp_path):
    assert run(tmp_path, rtl=tmp_path / "absent.sv") == 1


def test_bench_without_figure_line_fails(tmp_path):
    tests = bench_folder(tmp_path, '    $display("checks = 0");\n    $finish;')
    assert run(tmp_path, tests=tests) == 1


def test_bench_that_stops_fails(tmp_path):
    tests = bench_folder(tmp_path, '    $display("failures = 0");\n    $fatal(1);')
    assert run(tmp_path, tests=tests) == 1
