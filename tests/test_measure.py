# ------------------------------------------------------------------------------
# test_measure.py : known-answer checks of the transient measurements
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from araleap import measure

CLOCK = 8e6


def waveform_file(path, output_gain=0.5, output_tones=(), source_tones=((300e3, 0.05),), clock_delay=62.5e-9, stop=10.05e-6, shift=0.0):
    """A clock at 8 MHz and held (sampled-and-held) tones, written as ngspice wrdata would."""
    time = np.arange(0, stop, 0.5e-9)
    clock = np.where(((time - clock_delay) % (1 / CLOCK)) < 0.5 / CLOCK, 3.3, 0.0) * (time >= clock_delay)
    held = np.floor((time - shift) * CLOCK) / CLOCK
    source = sum(amplitude * np.sin(2 * np.pi * frequency * time) for frequency, amplitude in source_tones)
    output = sum(output_gain * amplitude * np.sin(2 * np.pi * frequency * held) for frequency, amplitude in (output_tones or source_tones))
    columns = [time, clock, 1.65 + output / 2, 1.65 - output / 2, 1.65 + source / 2, 1.65 - source / 2]
    text = "time clk outp outn inp inn\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))
    path.write_text(text + "\n")
    return path


def run(path, *words):
    return measure.main(["--file", str(path), "--threshold", "1.65", "--start", "0.05e-6", "--stop", "10.05e-6", *words])


def test_gain_of_half_is_minus_six_db(tmp_path, capsys):
    assert run(waveform_file(tmp_path / "w.txt"), "gain", "--tone", "300e3", "--tones", "300e3", "--name", "gain_db") == 0
    value = float(capsys.readouterr().out.split("=")[1])
    assert value == pytest.approx(-6.02, abs=0.01)


def test_gain_above_unity_is_positive(tmp_path, capsys):
    run(waveform_file(tmp_path / "w.txt", output_gain=2.0), "gain", "--tone", "300e3", "--tones", "300e3", "--name", "gain_db")
    assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(6.02, abs=0.01)


def test_swapped_output_keeps_magnitude_but_sign_of_difference_counts(tmp_path):
    waves = measure.read_waveforms(waveform_file(tmp_path / "w.txt", output_gain=-1.0))
    output, source, rate = measure.record(waves, 0.05e-6, 10.05e-6, 1.65)
    assert rate == pytest.approx(CLOCK, rel=1e-6)
    out_tone, source_tone = measure.tone(output, rate, 300e3), measure.tone(source, rate, 300e3)
    assert abs(out_tone) == pytest.approx(abs(source_tone), rel=1e-3)
    assert (out_tone * np.conj(source_tone)).real < 0


@pytest.mark.parametrize("first, second", [(0.05, 0.0005), (0.0005, 0.05)])
def test_attenuation_in_both_orders(tmp_path, capsys, first, second):
    # unequal tones in either order give opposite signs of the same magnitude
    tones = ((300e3, 0.05), (1.2e6, 0.05))
    waveform_file(tmp_path / "w.txt", output_gain=1.0, source_tones=tones, output_tones=((300e3, first), (1.2e6, second)))
    run(tmp_path / "w.txt", "attenuation", "--tone", "300e3", "--second", "1.2e6", "--tones", "300e3,1.2e6", "--name", "attenuation_db")
    value = float(capsys.readouterr().out.split("=")[1])
    assert value == pytest.approx(40.0 if first > second else -40.0, abs=0.05)


def test_tone_above_clock_is_read_at_its_alias(tmp_path, capsys):
    waveform_file(tmp_path / "w.txt", output_gain=0.1, source_tones=((7.7e6, 0.05),), output_tones=((300e3, 0.05),))
    run(tmp_path / "w.txt", "gain", "--tone", "7.7e6", "--tones", "7.7e6", "--name", "alias_db")
    assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(-20.0, abs=0.05)


def test_alias_survives_a_clock_read_to_a_part_in_ten_million():
    count = 80
    source = 0.05 * np.cos(2 * np.pi * 7.7e6 * np.arange(count) / CLOCK)
    rate = CLOCK * (1 + 2e-7)
    assert measure.gain_db(0.1 * source, source, rate, 7.7e6) == pytest.approx(-20.0, abs=0.01)


def test_thd_of_known_harmonic():
    count = 80
    phase = 2 * np.pi * 100e3 * np.arange(count) / CLOCK
    samples = np.sin(phase) + 0.01 * np.sin(3 * phase)
    assert measure.thd_db(samples, CLOCK, 100e3) == pytest.approx(-40.0, abs=0.01)


def test_incoherent_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.tone(np.ones(80), CLOCK, 310e3)


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "absent.txt", "gain", "--tone", "300e3", "--tones", "300e3", "--name", "gain_db") == 1


def test_garbled_file_fails(tmp_path):
    path = waveform_file(tmp_path / "w.txt")
    lines = path.read_text().split("\n")
    lines[50] = "1.0e-8 nan-ish 3.3"
    path.write_text("\n".join(lines))
    assert run(path, "gain", "--tone", "300e3", "--tones", "300e3", "--name", "gain_db") == 1


def test_missing_column_fails(tmp_path):
    path = waveform_file(tmp_path / "w.txt")
    path.write_text(path.read_text().replace("outn", "other", 1))
    assert run(path, "gain", "--tone", "300e3", "--tones", "300e3", "--name", "gain_db") == 1


def test_window_outside_run_fails(tmp_path):
    path = waveform_file(tmp_path / "w.txt")
    assert measure.main(["--file", str(path), "--threshold", "1.65", "--start", "20e-6", "--stop", "30e-6", "gain", "--tone", "300e3", "--tones", "300e3", "--name", "g"]) == 1


def test_samples_end_of_phase_two_before_each_clock_fall(tmp_path):
    # the output is a ramp, so each sample gives its own instant
    time = np.arange(0, 4.2e-6, 0.5e-9)
    clock = np.where(((time - 62.5e-9) % (1 / CLOCK)) < 0.5 / CLOCK, 3.3, 0.0) * (time >= 62.5e-9)
    columns = {"time": time, "clk": clock, "outp": time, "outn": 0 * time, "inp": time, "inn": 0 * time}
    output, _, rate = measure.record(columns, 0.1e-6, 4.1e-6, 1.65)
    falls = np.arange(1, 33) / CLOCK
    assert rate == pytest.approx(CLOCK, rel=1e-6)
    assert output == pytest.approx(falls - 2e-9, abs=1e-9)


# ------------------------------------------------------------------------------
# Two tones in one record
# ------------------------------------------------------------------------------

TWO_TONES = ((300e3, 0.05), (500e3, 0.05))


@pytest.mark.parametrize("low, high", [(0.8, 0.4), (0.4, 0.8)])
def test_two_tone_gains_in_both_orders(tmp_path, low, high):
    # a factor of 2 between the tones is 6.02 dB, so a swap cannot pass
    waveform_file(tmp_path / "w.txt", output_gain=1.0, source_tones=TWO_TONES,
                  output_tones=((300e3, 0.05 * low), (500e3, 0.05 * high)))
    waves = measure.read_waveforms(tmp_path / "w.txt")
    gains = measure.tone_gains_db(waves, 0.05e-6, 10.05e-6, 1.65, [300e3, 500e3])
    assert gains == pytest.approx([20 * np.log10(low), 20 * np.log10(high)], abs=0.01)

    reversed_order = measure.tone_gains_db(waves, 0.05e-6, 10.05e-6, 1.65, [500e3, 300e3])
    assert reversed_order == pytest.approx(gains[::-1], abs=1e-9)


def test_two_tone_record_without_second_tone_fails(tmp_path):
    waves = measure.read_waveforms(waveform_file(tmp_path / "w.txt"))
    with pytest.raises(measure.MeasureError):
        measure.tone_gains_db(waves, 0.05e-6, 10.05e-6, 1.65, [300e3, 500e3])


def test_two_tone_record_too_short_fails(tmp_path):
    waves = measure.read_waveforms(waveform_file(tmp_path / "w.txt", source_tones=TWO_TONES))
    with pytest.raises(measure.MeasureError):
        measure.tone_gains_db(waves, 0.05e-6, 1.05e-6, 1.65, [300e3, 500e3])


# ------------------------------------------------------------------------------
# Interval between the early phases
# ------------------------------------------------------------------------------

def phase(time, falls, width, level, edge=2e-9):
    """High for width before each fall, with linear edges of the given length."""
    values = np.zeros_like(time)
    for fall in falls:
        rise = fall - width
        values = np.maximum(values, np.clip((time - rise + edge / 2) / edge, 0, 1) * np.clip((fall + edge / 2 - time) / edge, 0, 1))
    return level * values


def phases(stop=16.1e-6, p1e_width=56e-9, p2e_width=58e-9, p2e_level=3.0):
    # p1e falls 10 ns into each period and p2e 60 ns after it, so p2e to the
    # next p1e is 65 ns and rise to rise is 58 ns
    time = np.arange(0, stop, 0.25e-9)
    period = 1 / CLOCK
    p1e_falls = np.arange(1, int(stop / period) + 1) * period + 10e-9
    return {"time": time,
            "p1e": phase(time, p1e_falls, p1e_width, 3.3),
            "p2e": phase(time, p1e_falls + 60e-9, p2e_width, p2e_level)}


def test_interval_from_p1e_fall_to_p2e_fall():
    assert measure.phase_interval_s(phases(), "p1e", "p2e", 11.1e-6, 16.1e-6) == pytest.approx(60e-9, abs=0.01e-9)


def test_interval_is_not_read_the_other_way_round():
    assert measure.phase_interval_s(phases(), "p2e", "p1e", 11.1e-6, 16.1e-6) == pytest.approx(65e-9, abs=0.01e-9)


def test_interval_reads_each_phase_at_half_its_own_high_level():
    # p2e falls over 8 ns, so reading it at half of p1e's level would move it by 0.4 ns
    waves = phases()
    time = waves["time"]
    waves["p2e"] = phase(time, np.arange(1, 129) / CLOCK + 70e-9, 58e-9, 3.0, edge=8e-9)
    assert measure.phase_interval_s(waves, "p1e", "p2e", 11.1e-6, 16.1e-6) == pytest.approx(60e-9, abs=0.01e-9)


def test_interval_printed_in_ns(tmp_path, capsys):
    waves = phases(stop=12.2e-6)
    names = ["time", "p1e", "p2e"]
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in zip(*(waves[name] for name in names)))
    (tmp_path / "w.txt").write_text(text + "\n")
    arguments = ["interval", "--file", str(tmp_path / "w.txt"), "--first", "p1e", "--second", "p2e",
                 "--start", "10.1e-6", "--stop", "12.1e-6", "--threshold", "1.65", "--name", "p1e_to_p2e_ns"]
    assert measure.main(arguments) == 0
    name, value = capsys.readouterr().out.split("=")
    assert name.strip() == "p1e_to_p2e_ns"
    assert float(value) == pytest.approx(60.0, abs=0.01)


def test_interval_without_second_phase_column_fails():
    waves = phases()
    del waves["p2e"]
    with pytest.raises(measure.MeasureError):
        measure.phase_interval_s(waves, "p1e", "p2e", 11.1e-6, 16.1e-6)


def test_interval_of_a_phase_that_never_switches_fails():
    waves = phases()
    waves["p2e"] = 0 * waves["time"]
    with pytest.raises(measure.MeasureError):
        measure.phase_interval_s(waves, "p1e", "p2e", 11.1e-6, 16.1e-6)


def test_interval_of_phases_that_do_not_alternate_fails():
    waves = phases()
    time = waves["time"]
    waves["p2e"] = phase(time, np.arange(1, 259) / (2 * CLOCK) + 70e-9, 25e-9, 3.3)
    with pytest.raises(measure.MeasureError):
        measure.phase_interval_s(waves, "p1e", "p2e", 11.1e-6, 16.1e-6)


def test_interval_with_window_past_the_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.phase_interval_s(phases(), "p1e", "p2e", 20e-6, 30e-6)


def test_interval_without_phase_columns_on_the_command_line_fails(tmp_path):
    path = waveform_file(tmp_path / "w.txt")
    assert measure.main(["interval", "--file", str(path), "--first", "p1e", "--start", "0.05e-6", "--stop", "10.05e-6",
                         "--threshold", "1.65", "--name", "p1e_to_p2e_ns"]) == 1
    assert measure.main(["interval", "--file", str(path), "--first", "p1e", "--second", "p2e", "--start", "0.05e-6",
                         "--stop", "10.05e-6", "--threshold", "1.65", "--name", "p1e_to_p2e_ns"]) == 1


# ------------------------------------------------------------------------------
# Tones fitted together under a Hann weight
# ------------------------------------------------------------------------------

def ringing(count, amplitude=0.02, frequency=560e3, tau=1.5e-6, start=2e-6):
    """The filter's start transient as it reaches a record: a ring near the band edge that decays."""
    time = start + np.arange(count) / CLOCK
    return amplitude * np.exp(-time / tau) / np.exp(-start / tau) * np.cos(2 * np.pi * frequency * time + 0.7)


def test_fitted_tones_read_amplitude_and_phase_one_bin_apart():
    # 200 and 400 kHz are neighbouring bins of a 40-sample record, which the
    # weight alone would blend
    index = np.arange(40)
    samples = 0.3 + 0.1 * np.cos(2 * np.pi * 200e3 * index / CLOCK + 0.4) + 0.02 * np.cos(2 * np.pi * 400e3 * index / CLOCK - 1.1)
    amplitudes = measure.fitted_tones(samples, CLOCK, [200e3, 400e3])
    assert amplitudes == pytest.approx([0.1 * np.exp(0.4j), 0.02 * np.exp(-1.1j)], abs=1e-12)
    # the same convention as the rectangular reading of a lone tone
    assert amplitudes[0] == pytest.approx(measure.tone(samples - 0.02 * np.cos(2 * np.pi * 400e3 * index / CLOCK - 1.1), CLOCK, 200e3), abs=1e-12)


@pytest.mark.parametrize("order", [[300e3, 500e3], [500e3, 300e3]])
def test_fitted_gains_follow_their_tones_in_either_order(order):
    index = np.arange(80)
    source = sum(0.05 * np.sin(2 * np.pi * f * index / CLOCK) for f in (300e3, 500e3))
    # gain 2 at 300 kHz and 0.5 at 500 kHz, so a swap reads 12 dB off
    output = 0.1 * np.sin(2 * np.pi * 300e3 * index / CLOCK) + 0.025 * np.sin(2 * np.pi * 500e3 * index / CLOCK)
    gains = dict(zip(order, measure.fitted_gains_db(output, source, CLOCK, order)))
    assert gains[300e3] == pytest.approx(20 * np.log10(2), abs=1e-9)
    assert gains[500e3] == pytest.approx(20 * np.log10(0.5), abs=1e-9)


def test_hann_fit_leaks_far_less_of_a_decaying_ring_than_the_rectangular_read():
    index = np.arange(80)
    steady = 0.05 * np.sin(2 * np.pi * 500e3 * index / CLOCK)
    samples = steady + ringing(80)
    rectangular = abs(abs(measure.tone(samples, CLOCK, 500e3)) / 0.05 - 1)
    fitted = abs(abs(measure.fitted_tones(samples, CLOCK, [500e3])[0]) / 0.05 - 1)
    # a ring 60 kHz from the tone, under a bin away: 4.7 % against 1.3 %
    assert rectangular > 0.04
    assert fitted < rectangular / 3


def test_fitted_tone_reads_its_alias_above_half_the_rate():
    index = np.arange(40)
    samples = 0.1 * np.cos(2 * np.pi * 7.6e6 * index / CLOCK)
    assert abs(measure.fitted_tones(samples, CLOCK, [7.6e6])[0]) == pytest.approx(0.1, rel=1e-9)


@pytest.mark.parametrize("tones, count", [([300e3], 60), ([200e3, 7.8e6], 40), ([4e6], 40), ([8e6], 40), ([], 40)])
def test_fitted_tones_refuse_a_record_they_cannot_read(tones, count):
    # 300 kHz has 2.25 cycles in 60 samples; 7.8 MHz folds onto 200 kHz; 4 MHz is
    # half the rate and 8 MHz folds onto zero
    with pytest.raises(measure.MeasureError):
        measure.fitted_tones(np.ones(count), CLOCK, tones)


def test_fitted_gain_of_a_tone_missing_from_the_source_fails():
    index = np.arange(80)
    source = 0.05 * np.sin(2 * np.pi * 300e3 * index / CLOCK)
    with pytest.raises(measure.MeasureError, match="500000"):
        measure.fitted_gains_db(source, source, CLOCK, [300e3, 500e3])


def test_gain_without_its_tone_among_tones_fails(tmp_path):
    path = waveform_file(tmp_path / "w.txt")
    assert run(path, "gain", "--tone", "300e3", "--name", "g") == 1
    assert run(path, "gain", "--tone", "300e3", "--tones", "500e3", "--name", "g") == 1
    assert run(path, "gain", "--tone", "300e3", "--tones", "300e3,abc", "--name", "g") == 1
