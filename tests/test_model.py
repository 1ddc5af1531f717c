# ------------------------------------------------------------------------------
# test_model.py : real-number model arithmetic and its readings
# ------------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from araleap import leapfrog, model, sampled, settling
from stretched_phases import EDGE, WIDTH, phase_wave, stretched_clock

TONES = np.array([20e3, 100e3, 300e3, 450e3, 580e3, 612.5e3, 1.2e6, 2e6, 3.5e6])


@pytest.fixture(scope="module")
def network():
    return leapfrog.design()


def reference(network, parameters, tones):
    """The model's equations in the frequency domain, solved per tone.

    With x the output at the end of phase 2 and x* the settled output, the model has
    x = (1 - e2) x* + e2 x z^-1 and, at the end of phase 1, x1 = (1 - e1) x* + e1 x z^-1.
    So x* = x (1 - e2 z^-1) / (1 - e2), and the switched branches' delayed term takes
    x1 z^-1 where the integrating capacitor and the couplings take x z^-1.
    """
    names = model.ratio_names(network)
    stage_branches = [[] for _ in range(model.STAGES)]
    for name, stage, branch in names:
        stage_branches[stage].append((branch.source, branch.switched, branch.sign * parameters[name]))
    switched_only = [[branch for branch in branches if branch[1]] for branches in stage_branches]
    identity = np.eye(model.STAGES)
    gains = []
    for tone in tones:
        delay = np.exp(-2j * np.pi * tone / model.CLOCK_HZ)
        half = np.exp(-1j * np.pi * tone / model.CLOCK_HZ)
        new = sampled.state_matrix(stage_branches, 0.0)
        old = sampled.state_matrix(stage_branches, 1.0) - new
        # delayed terms of the switched branches alone, without the integrating capacitor
        old_switched = sampled.state_matrix(switched_only, 1.0) - sampled.state_matrix(switched_only, 0.0) + identity
        old_held = old - old_switched
        drive = np.zeros(model.STAGES, dtype=complex)
        for stage, branches in enumerate(stage_branches):
            gain = parameters[f"GAIN{stage + 1}"]
            coupling = sum(abs(ratio) for source, switched, ratio in branches if not switched)
            switched = sum(abs(ratio) for source, switched, ratio in branches if switched)
            hold = (1 + coupling) / gain
            new[stage, stage] += hold + switched / gain
            old_held[stage, stage] -= hold
            for source, _, ratio in branches:
                if source == "in":
                    drive[stage] += ratio * (1 + half)
        error2 = np.array([parameters[model.settling_names(stage)[0]] for stage in range(1, model.STAGES + 1)])
        error1 = np.array([parameters[model.settling_names(stage)[1]] for stage in range(1, model.STAGES + 1)])
        settled = np.diag((1 - error2 * delay) / (1 - error2))
        phase1 = np.diag(1 - error1) @ settled + np.diag(error1 * delay)
        states = np.linalg.solve(new @ settled + old_held * delay + old_switched @ phase1 * delay, drive)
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


def finite_parameters(network, error2, error1):
    parameters = model.ideal_parameters(network)
    for stage in range(1, model.STAGES + 1):
        parameters[f"GAIN{stage}"] = 200.0 + 50 * stage
        phase2, phase1 = model.settling_names(stage)
        parameters[phase2] = error2 * stage
        parameters[phase1] = error1 * stage
    return parameters


@pytest.mark.parametrize("error2, error1", [(0.004, 0.0015), (0.0015, 0.004)])
def test_finite_gain_and_settling(network, tmp_path, error2, error1):
    # unequal errors of the two phases, in both orders, each scaled by the stage number
    parameters = finite_parameters(network, error2, error1)
    simulated = model.db(model.tone_gains(network, parameters, TONES, tmp_path))
    assert np.max(np.abs(simulated - model.db(reference(network, parameters, TONES)))) < 0.001
    # low gain and slow settling must move the passband edge visibly
    assert np.max(np.abs(simulated - model.db(reference(network, model.ideal_parameters(network), TONES)))) > 0.05


def test_phase1_error_acts_apart_from_phase2(network, tmp_path):
    # the same errors with the phases swapped give another response, and the reference tells them apart
    simulated = model.db(model.tone_gains(network, finite_parameters(network, 0.004, 0.0015), TONES, tmp_path))
    swapped = model.db(reference(network, finite_parameters(network, 0.0015, 0.004), TONES))
    assert np.max(np.abs(simulated - swapped)) > 0.05


def test_phase1_error_alone_moves_the_response(network, tmp_path):
    parameters = model.ideal_parameters(network)
    parameters["SETTLING2_PHASE1"] = 0.01
    simulated = model.db(model.tone_gains(network, parameters, TONES, tmp_path))
    assert np.max(np.abs(simulated - model.db(reference(network, parameters, TONES)))) < 0.001
    assert np.max(np.abs(simulated - model.db(reference(network, model.ideal_parameters(network), TONES)))) > 0.05


def test_missing_parameter_fails(network, tmp_path):
    parameters = model.ideal_parameters(network)
    del parameters["GAIN3"]
    with pytest.raises(model.ModelError, match="GAIN3"):
        model.tone_gains(network, parameters, TONES, tmp_path)


def test_model_stops_without_a_parameter(network, tmp_path):
    text = model.parameter_lines(network, model.ideal_parameters(network)).split("\n")
    text = [line for line in text if ".SETTLING5_PHASE1" not in line]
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


def test_decks_run_side_by_side_keep_their_own_logs_in_order(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    decks = []
    for name, volts in (("first", 1), ("second", 2)):
        deck = tmp_path / f"{name}.sp"
        deck.write_text(f"* {name}\nv1 a 0 {volts}\nr1 a 0 1k\n.control\nop\nlet level = v(a)\nprint level\n.endc\n.end\n")
        decks.append(deck)
    logs = model.run_decks(decks, tmp_path, header)
    assert [model.read_figures(log, ["level"])["level"] for log in logs] == [1.0, 2.0]
    for name in ("first", "second"):
        assert "ngspice CPU time of" in (tmp_path / f"{name}.log").read_text()

    # one failing deck fails the pair
    decks[1].write_text("* bad\nv1 a 0 1\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(model.ModelError, match="second.sp"):
        model.run_decks(decks, tmp_path, header)


def test_deck_past_its_minutes_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    deck = tmp_path / "long.sp"
    deck.write_text("* long\nv1 a 0 sin(0 1 1meg)\nr1 a b 1k\nc1 b 0 1n\n.control\ntran 1p 1m\n.endc\n.end\n")
    with pytest.raises(model.ModelError, match="ran out"):
        model.run_deck(deck, tmp_path, header, minutes=0.02)


def test_corner_parameters_win_over_the_deck(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param level=2\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.param level=5\nv1 a 0 {level}\nr1 a 0 1k\n.control\nop\nlet drive = v(a)\nprint drive\n.endc\n.end\n")
    assert model.read_figures(model.run_deck(deck, tmp_path, header), ["drive"]) == {"drive": 2.0}


# ------------------------------------------------------------------------------
# Parameter reader
# ------------------------------------------------------------------------------
# Canned logs of the capacitor and op-amp decks and a synthetic waveform file of
# the settling deck, with a known gain and known errors at both phase ends for
# every stage. The values differ from stage to stage and between the phases, so
# that a slip by a factor of 2, a swap of the phases and a swap of two stages
# each move some parameter by more than the 5 % that the check allows.

STRETCH = 200e-9
TAU = 8e-9
KICK = 0.02
GAINS_DB = [80.0, 82.5, 85.0, 87.5, 90.0]
ERRORS_A = [2.0e-4, 3.0e-4, 4.0e-4, 5.0e-4, 6.0e-4]
ERRORS_B = [1.1e-4, 1.7e-4, 2.3e-4, 2.9e-4, 3.5e-4]
SIGNS = [1, -1, 1, 1, -1]


def settling_waves(network, errors2, errors1):
    """Columns of the settling deck: every stage steps by its expected step in the long phase 2,
    short of it by errors2 at the normal end of phase 2 and by errors1 at the normal end of phase 1."""
    phase1, phase2, long2, long1 = stretched_clock(STRETCH)
    time = np.arange(0, long1[1] + 150e-9, 0.05e-9)
    leave = EDGE * (settling.RAIL_SHARE - 0.5)
    normal2 = long2[0] + WIDTH - leave - settling.OFFSET_S
    normal1 = long1[0] + WIDTH - leave - settling.OFFSET_S
    kick = np.zeros_like(time)
    for _, close in phase1 + phase2:
        start = close - leave
        kick += KICK * np.clip((time - start) / EDGE, 0, 1) * np.exp(-np.clip(time - start - EDGE, 0, None) / 3e-9)
    waves = {"time": time, "p1e": phase_wave(time, phase1), "p2e": phase_wave(time, phase2)}
    for stage, step in enumerate(model.expected_steps(network)):
        amplitude2 = errors2[stage] * np.exp((normal2 - long2[0]) / TAU)
        amplitude1 = errors1[stage] * np.exp((normal1 - long1[0]) / TAU)
        output = np.where(time > long2[0], step * (1 - amplitude2 * np.exp(-(time - long2[0]) / TAU)), 0.0)
        output -= np.where(time > long1[0], step * amplitude1 * np.exp(-(time - long1[0]) / TAU), 0.0)
        output = SIGNS[stage] * output + kick
        waves[f"o{stage + 1}p"] = 1.65 + output / 2
        waves[f"o{stage + 1}n"] = 1.65 - output / 2
    return waves


def write_waves(path, waves):
    names = list(waves)
    rows = zip(*(waves[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def capacitors_log(network):
    return "Circuit: model_capacitors\n" + "".join(f"{name} = {value:.6e}\n" for name, value in capacitance(network).items())


def opamp_log(gains_db=GAINS_DB):
    lines = [f"cm{stage}_mv = 5.9\ndm{stage}_mv = 0.4\n" for stage in range(1, model.STAGES + 1)]
    lines += [f"opamp{stage}_gain_db = {gain:.6e}\n" for stage, gain in enumerate(gains_db, start=1)]
    return "Circuit: model_opamp\n" + "".join(lines)


def expected(network, errors2, errors1, gains_db=GAINS_DB):
    parameters = model.ideal_parameters(network)
    for stage in range(1, model.STAGES + 1):
        phase2, phase1 = model.settling_names(stage)
        parameters[f"GAIN{stage}"] = 10 ** (gains_db[stage - 1] / 20)
        parameters[phase2] = errors2[stage - 1]
        parameters[phase1] = errors1[stage - 1]
    return parameters


def mismatches(found, known):
    """Names whose value lies more than 5 % from the known answer."""
    return [name for name in known if name not in found or not found[name] == pytest.approx(known[name], rel=0.05)]


@pytest.fixture
def decks(network, tmp_path, monkeypatch):
    """run_deck replaced by canned outputs; the test may change them before calling block_parameters."""
    canned = {"model_capacitors": capacitors_log(network), "model_opamp": opamp_log(),
              "waves": settling_waves(network, ERRORS_A, ERRORS_B)}

    def run_deck(deck, folder, header, netlist=None, minutes=60):
        name = pathlib.Path(deck).stem
        if name == "model_settling":
            if canned["waves"] is not None:
                write_waves(pathlib.Path(folder) / model.WAVES, canned["waves"])
            return "Circuit: model_settling\n"
        return canned[name]

    monkeypatch.setattr(model, "run_deck", run_deck)
    return canned


def read(network, tmp_path):
    return model.block_parameters(network, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


@pytest.mark.parametrize("errors2, errors1", [(ERRORS_A, ERRORS_B), (ERRORS_B, ERRORS_A)])
def test_reader_known_answers_in_both_orders(network, tmp_path, decks, errors2, errors1):
    decks["waves"] = settling_waves(network, errors2, errors1)
    parameters, blocks = read(network, tmp_path)
    assert mismatches(parameters, expected(network, errors2, errors1)) == []
    assert sorted(parameters) == sorted(model.parameter_names(network))
    assert blocks["opamp3_gain_db"] == pytest.approx(85.0)
    assert blocks["o4_phase2_error_pct"] == pytest.approx(100 * errors2[3], rel=0.05)
    assert blocks["o4_phase1_error_pct"] == pytest.approx(100 * errors1[3], rel=0.05)
    assert blocks["o2_step_mv"] == pytest.approx(1e3 * model.expected_steps(network)[1], rel=1e-3)
    assert blocks["o5_kick2_mv"] == pytest.approx(1e3 * KICK * (settling.RAIL_SHARE - 0.5), rel=0.05)


def test_known_answer_check_catches_slips(network, tmp_path, decks):
    parameters, _ = read(network, tmp_path)
    known = expected(network, ERRORS_A, ERRORS_B)
    assert mismatches(parameters, known) == []

    # a factor of 2 in one figure
    for name in ("GAIN2", "SETTLING3_PHASE2", "SETTLING3_PHASE1", "C4_FROM3"):
        slipped = dict(parameters, **{name: 2 * parameters[name]})
        assert mismatches(slipped, known) == [name]

    # phase 1 and phase 2 swapped in one stage
    swapped = dict(parameters, SETTLING5_PHASE2=parameters["SETTLING5_PHASE1"],
                   SETTLING5_PHASE1=parameters["SETTLING5_PHASE2"])
    assert sorted(mismatches(swapped, known)) == ["SETTLING5_PHASE1", "SETTLING5_PHASE2"]

    # two stages swapped
    swapped = dict(parameters)
    for first, second in (("GAIN1", "GAIN2"), ("SETTLING1_PHASE2", "SETTLING2_PHASE2"),
                          ("SETTLING1_PHASE1", "SETTLING2_PHASE1")):
        swapped[first], swapped[second] = parameters[second], parameters[first]
    assert len(mismatches(swapped, known)) == 6


def test_reader_follows_a_slipped_figure(network, tmp_path, decks):
    # a doubled error in the waveforms and a gain 6 dB up in the log reach their parameters alone
    errors1 = list(ERRORS_B)
    errors1[2] *= 2
    gains_db = list(GAINS_DB)
    gains_db[3] += 20 * np.log10(2)
    decks["waves"] = settling_waves(network, ERRORS_A, errors1)
    decks["model_opamp"] = opamp_log(gains_db)
    parameters, _ = read(network, tmp_path)
    assert sorted(mismatches(parameters, expected(network, ERRORS_A, ERRORS_B))) == ["GAIN4", "SETTLING3_PHASE1"]


def test_reader_keeps_stages_apart(network, tmp_path, decks):
    # stages 2 and 4 traded in the waveforms move exactly their parameters
    waves = settling_waves(network, ERRORS_A, ERRORS_B)
    for side in ("p", "n"):
        waves[f"o2{side}"], waves[f"o4{side}"] = waves[f"o4{side}"].copy(), waves[f"o2{side}"].copy()
    decks["waves"] = waves
    parameters, _ = read(network, tmp_path)
    assert sorted(mismatches(parameters, expected(network, ERRORS_A, ERRORS_B))) == \
        ["SETTLING2_PHASE1", "SETTLING2_PHASE2", "SETTLING4_PHASE1", "SETTLING4_PHASE2"]


def test_missing_gain_fails(network, tmp_path, decks):
    decks["model_opamp"] = "\n".join(line for line in opamp_log().split("\n") if "opamp4_gain_db" not in line)
    with pytest.raises(model.ModelError, match="opamp4_gain_db"):
        read(network, tmp_path)


def test_missing_output_column_fails(network, tmp_path, decks):
    del decks["waves"]["o3n"]
    with pytest.raises(model.ModelError, match="o3n"):
        read(network, tmp_path)


def test_missing_capacitance_fails(network, tmp_path, decks):
    decks["model_capacitors"] = decks["model_capacitors"].replace("cap2_from3_p", "cap2_fromX_p")
    with pytest.raises(model.ModelError, match="cap2_from3_p"):
        read(network, tmp_path)


def test_stale_waveforms_are_not_read(network, tmp_path, decks):
    # a settling run that writes nothing fails even where an earlier run left its file
    write_waves(tmp_path / model.WAVES, decks["waves"])
    decks["waves"] = None
    with pytest.raises(model.ModelError, match="no waveform file"):
        read(network, tmp_path)


def test_stage_that_never_steps_fails(network, tmp_path, decks):
    waves = decks["waves"]
    waves["o5p"] = np.full_like(waves["time"], 1.65)
    waves["o5n"] = np.full_like(waves["time"], 1.65)
    with pytest.raises(model.ModelError, match="o5"):
        read(network, tmp_path)


def test_small_step_of_one_stage_fails(network, tmp_path, decks):
    # stage 1 at a fifth of its expected step lies below a quarter, though above stage 2's least step
    waves = decks["waves"]
    for side in ("p", "n"):
        waves[f"o1{side}"] = 1.65 + (waves[f"o1{side}"] - 1.65) / 5
    with pytest.raises(model.ModelError, match="o1 stepped"):
        read(network, tmp_path)


def test_print_blocks_prints_every_stage(network, tmp_path, decks, capsys):
    _, blocks = read(network, tmp_path)
    model.print_blocks(blocks)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    for stage in range(1, model.STAGES + 1):
        for figure in ("phase2_error_pct", "phase1_error_pct", "step_mv", "kick2_mv", "kick1_mv"):
            assert f"o{stage}_{figure}" in printed
    assert float(printed["opamp5_gain_db"]) == pytest.approx(90.0)
    assert float(printed["o1_phase2_error_pct"]) == pytest.approx(0.02, rel=0.05)
    assert float(printed["o1_phase1_error_pct"]) == pytest.approx(0.011, rel=0.05)
