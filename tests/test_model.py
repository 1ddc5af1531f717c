# ------------------------------------------------------------------------------
# test_model.py : real-number model arithmetic and its readings
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from araleap import leapfrog, model, sampled

TONES = np.array([20e3, 100e3, 300e3, 450e3, 580e3, 612.5e3, 1.2e6, 2e6, 3.5e6])


@pytest.fixture(scope="module")
def network():
    return leapfrog.design()


def reference(network, parameters, tones):
    """The model's equations in the frequency domain, solved per tone.

    A stage's new output enters its balance as the settled value x* and its old output as x, with
    x = (1 - e) x* + e x z^-1, so the settled term is scaled by (1 - e z^-1) / (1 - e).
    """
    names = model.ratio_names(network)
    stage_branches = [[] for _ in range(model.STAGES)]
    for name, stage, branch in names:
        stage_branches[stage].append((branch.source, branch.switched, branch.sign * parameters[name]))
    gains = []
    for tone in tones:
        delay = np.exp(-2j * np.pi * tone / model.CLOCK_HZ)
        half = np.exp(-1j * np.pi * tone / model.CLOCK_HZ)
        new = sampled.state_matrix(stage_branches, 0.0)
        old = sampled.state_matrix(stage_branches, 1.0) - new
        drive = np.zeros(model.STAGES, dtype=complex)
        for stage, branches in enumerate(stage_branches):
            gain = parameters[f"GAIN{stage + 1}"]
            coupling = sum(abs(ratio) for source, switched, ratio in branches if not switched)
            switched = sum(abs(ratio) for source, switched, ratio in branches if switched)
            hold = (1 + coupling) / gain
            new[stage, stage] += hold + switched / gain
            old[stage, stage] -= hold
            for source, _, ratio in branches:
                if source == "in":
                    drive[stage] += ratio * (1 + half)
        error = np.array([parameters[f"SETTLING{stage}"] for stage in range(1, model.STAGES + 1)])
        lag = np.diag((1 - error * delay) / (1 - error))
        states = np.linalg.solve(new @ lag + old * delay, drive)
        gains.append(states[model.STAGES - 1])
    return np.array(gains)


def deviation_db(network, parameters, tmp_path):
    synthesis = leapfrog.response(network, TONES, real_input=True, ratios=leapfrog.quantized_ratios(network))
    return np.max(np.abs(model.db(model.tone_gains(network, parameters, TONES, tmp_path)) - model.db(synthesis)))


# ------------------------------------------------------------------------------
# Model arithmetic
# ------------------------------------------------------------------------------

def test_ideal_model_matches_synthesis(network, tmp_path):
    assert deviation_db(network, model.ideal_parameters(network), tmp_path) < 0.01


def test_ratio_slip_is_caught(network, tmp_path):
    parameters = model.ideal_parameters(network)
    parameters["C3_FROM2"] *= 2
    assert deviation_db(network, parameters, tmp_path) > 1.0


def test_finite_gain_and_settling(network, tmp_path):
    parameters = model.ideal_parameters(network)
    for stage in range(1, model.STAGES + 1):
        parameters[f"GAIN{stage}"] = 200.0 + 50 * stage
        parameters[f"SETTLING{stage}"] = 0.002 * stage
    simulated = model.db(model.tone_gains(network, parameters, TONES, tmp_path))
    assert np.max(np.abs(simulated - model.db(reference(network, parameters, TONES)))) < 0.001
    # low gain and slow settling must move the passband edge visibly
    assert np.max(np.abs(simulated - model.db(reference(network, model.ideal_parameters(network), TONES)))) > 0.05


def test_missing_parameter_fails(network, tmp_path):
    parameters = model.ideal_parameters(network)
    del parameters["GAIN3"]
    with pytest.raises(model.ModelError, match="GAIN3"):
        model.tone_gains(network, parameters, TONES, tmp_path)


def test_model_stops_without_a_parameter(network, tmp_path):
    text = model.parameter_lines(network, model.ideal_parameters(network)).split("\n")
    text = [line for line in text if ".SETTLING5" not in line]
    text[-2] = text[-2].rstrip(",")
    (tmp_path / "parameters.svh").write_text("\n".join(text))
    (tmp_path / "stimulus.txt").write_text("0 0\n1 1\n")
    model.run_command(["iverilog", "-g2012", "-I", str(tmp_path), "-s", "araleap_tb", "-o", "model.vvp",
                       str(model.BENCH), str(model.MODEL)], tmp_path, "iverilog")
    with pytest.raises(model.ModelError, match="settling error is not set"):
        model.run_command(["vvp", "-n", "model.vvp"], tmp_path, "vvp")


def test_garbled_stimulus_fails(network, tmp_path):
    phase1, phase2 = model.multitone([300e3], record=model.RECORD, settle=4)
    model.simulate(network, model.ideal_parameters(network), phase1[:8], phase2[:8], tmp_path)
    (tmp_path / "stimulus.txt").write_text("0 0\n1 x\n2 2\n")
    with pytest.raises(model.ModelError, match="unreadable line"):
        model.run_command(["vvp", "-n", "model.vvp"], tmp_path, "vvp")


def test_incoherent_tone_is_refused():
    with pytest.raises(model.ModelError):
        model.multitone([301e3])
    with pytest.raises(model.ModelError):
        model.multitone([300e3, 300e3])


# ------------------------------------------------------------------------------
# Capacitor ratios
# ------------------------------------------------------------------------------

def capacitance(network, unit=50e-15):
    values = {}
    for stage, (branches, units) in enumerate(zip(network.branches, network.units)):
        for side in ("p", "n"):
            values[f"cap{stage + 1}_int_{side}"] = units[0] * unit
            for branch, count in zip(branches, units[1:]):
                values[f"cap{stage + 1}_{branch.name}_{side}"] = count * unit
    return values


def test_ratios_from_capacitance(network):
    values = capacitance(network)
    ratios = model.ratios_from_capacitance(network, values)
    built = model.ideal_parameters(network)
    assert all(ratios[name] == pytest.approx(built[name], rel=1e-12) for name in ratios)

    # the halves are averaged, and a doubled array doubles its ratio
    values["cap1_input_p"] *= 1.02
    values["cap1_input_n"] *= 0.98
    values["cap2_from1_p"] *= 2
    values["cap2_from1_n"] *= 2
    ratios = model.ratios_from_capacitance(network, values)
    assert ratios["C1_INPUT"] == pytest.approx(built["C1_INPUT"], rel=1e-12)
    assert ratios["C2_FROM1"] == pytest.approx(2 * built["C2_FROM1"], rel=1e-12)


def test_missing_or_garbled_capacitance_fails(network):
    values = capacitance(network)
    del values["cap4_int_n"]
    with pytest.raises(model.ModelError, match="cap4_int_n"):
        model.ratios_from_capacitance(network, values)
    values = capacitance(network)
    values["cap5_damping_p"] = float("nan")
    with pytest.raises(model.ModelError, match="cap5_damping_p"):
        model.ratios_from_capacitance(network, values)


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

def test_ripple_known_answer_both_orders():
    gains = [0.02, -0.21, 0.17, 0.05]
    assert model.ripple_db(gains) == pytest.approx(0.38)
    assert model.ripple_db(gains[::-1]) == pytest.approx(0.38)


def test_ripple_refuses_garbled_input():
    for gains in ([0.1], [], [0.1, float("nan")], [0.1, float("inf")]):
        with pytest.raises(model.ModelError):
            model.ripple_db(gains)


def test_error_known_answer_both_orders():
    assert model.error_db(0.05, -0.15) == pytest.approx(0.2)
    assert model.error_db(-0.15, 0.05) == pytest.approx(0.2)
    with pytest.raises(model.ModelError):
        model.error_db(0.05, float("nan"))


def test_band_holds_its_ends():
    tones = model.band(20e3, 580e3)
    assert tones[0] == 20e3 and tones[-1] == 580e3
    assert np.allclose(np.diff(tones), model.CLOCK_HZ / model.RECORD)


def test_read_figures():
    log = "Circuit: x\nopamp_gain_db = 9.73e+01\nsettling_error = 2.6e-04\nnoise = 3\n"
    assert model.read_figures(log, ["opamp_gain_db", "settling_error"]) == {"opamp_gain_db": 97.3, "settling_error": 2.6e-4}


def test_read_figures_fails_on_missing_garbled_or_twice():
    with pytest.raises(model.ModelError, match="not printed"):
        model.read_figures("opamp_gain_db = 97\n", ["opamp_gain_db", "settling_error"])
    with pytest.raises(model.ModelError, match="not a number"):
        model.read_figures("settling_error = 2.6e-0x4\n", ["settling_error"])
    with pytest.raises(model.ModelError, match="twice"):
        model.read_figures("settling_error = 1\nsettling_error = 2\n", ["settling_error"])
    with pytest.raises(model.ModelError):
        model.read_figures("settling_error = nan\n", ["settling_error"])


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_flatten_writes_out_includes(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "inner.sp").write_text("r1 a 0 1k\n.include deeper.sp\n")
    (tmp_path / "sub" / "deeper.sp").write_text("* file $ROOT/x\n")
    (tmp_path / "top.sp").write_text("* title\n.include sub/inner.sp\n.end\n")
    text = model.flatten(tmp_path / "top.sp", root="/project")
    assert "r1 a 0 1k" in text and "* file /project/x" in text and ".include" not in text


def test_flatten_fails_on_missing_include(tmp_path):
    (tmp_path / "top.sp").write_text("* title\n.include nowhere.sp\n")
    with pytest.raises(model.ModelError, match="nowhere.sp"):
        model.flatten(tmp_path / "top.sp")


def test_deck_error_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    good = tmp_path / "good.sp"
    good.write_text("* good\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet level = v(a)\nprint level\n.endc\n.end\n")
    assert model.read_figures(model.run_deck(good, tmp_path, header), ["level"]) == {"level": 1.0}
    bad = tmp_path / "bad.sp"
    bad.write_text("* bad\nv1 a 0 1\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(model.ModelError):
        model.run_deck(bad, tmp_path, header)


def test_corner_parameters_win_over_the_deck(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param level=2\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.param level=5\nv1 a 0 {level}\nr1 a 0 1k\n.control\nop\nlet drive = v(a)\nprint drive\n.endc\n.end\n")
    assert model.read_figures(model.run_deck(deck, tmp_path, header), ["drive"]) == {"drive": 2.0}
