# ------------------------------------------------------------------------------
# onset.py : start transient in the whole-filter records, from the model
# ------------------------------------------------------------------------------
# The sampled-data model with the built ratios, infinite gain and complete
# settling, released from zero at the instant where the transistor decks
# release the integrators, and fed the decks' tones from their own onsets.
# Each figure is the error that the start transient leaves in a record,
# against the same reading in steady state. Used by make onset-study; the
# tables stand in doc/notes/tone_onset_and_hann_weighted_reads.rst.

import argparse
import pathlib
import sys

import numpy as np

from . import leapfrog, measure, model

RELEASE_S = 2.625e-6
STEADY_S = 60e-6


def blackman_rise(x):
    """The harness's envelope: the integral of a Blackman window, from 0 to 1."""
    x = np.clip(x, 0.0, 1.0)
    return x - np.sin(2 * np.pi * x) / (1.68 * np.pi) + np.sin(4 * np.pi * x) / (21 * np.pi)


def run(tones, on_s, rise_s, folder, stop_s=STEADY_S):
    """End-of-phase-2 instants, source and output, for tones [(Hz, amplitude)] with the given onset.

    on_s None runs the tones from t = 0 at full amplitude, as the decks without an onset do.
    """
    period = 1 / model.CLOCK_HZ
    count = np.arange(round(RELEASE_S / period), round(stop_s / period) + 1)
    end2 = count * period
    end1 = end2 - period / 2

    def wave(time):
        if on_s is None:
            return sum(amplitude * np.sin(2 * np.pi * hz * time) for hz, amplitude in tones)
        envelope = blackman_rise((time - on_s) / rise_s)
        return sum(amplitude * envelope * np.sin(2 * np.pi * hz * (time - on_s)) for hz, amplitude in tones)

    network = leapfrog.design()
    source, output = model.simulate(network, model.ideal_parameters(network), wave(end1), wave(end2), folder)
    return end2, source, output


def window(end2, start_s, length_s):
    return (end2 > start_s + 1e-12) & (end2 <= start_s + length_s + 1e-12)


def thd_errors(on_s, rise_s, starts, folder):
    """THD of the linear model's output over each 10 us record: the leak of the transient into the harmonic bins."""
    end2, _, output = run([(100e3, 1.0)], on_s, rise_s, folder)
    return [measure.thd_db(output[window(end2, start, 10e-6)], model.CLOCK_HZ, 100e3) for start in starts]


def gain_errors(tones, on_s, rise_s, starts, length_s, folder, fitted=True):
    """Gains over each record less the steady-state gains, dB, at each tone."""
    end2, source, output = run(tones, on_s, rise_s, folder)
    frequencies = [hz for hz, _ in tones]
    rate = model.CLOCK_HZ

    def gains(selected):
        if fitted:
            return np.array(measure.fitted_gains_db(output[selected], source[selected], rate, frequencies))
        return np.array([measure.gain_db(output[selected], source[selected], rate, hz) for hz in frequencies])

    steady = gains(window(end2, end2[-1] - length_s, length_s))
    return [gains(window(end2, start, length_s)) - steady for start in starts]


def main(argv=None):
    parser = argparse.ArgumentParser(description="start-transient errors of the whole-filter records, from the model")
    parser.add_argument("--work", default="build/records/onset", help="folder for the model's runs")
    arguments = parser.parse_args(argv)
    work = pathlib.Path(arguments.work)

    starts = [9.1e-6, 10.1e-6, 11.1e-6, 13.1e-6, 16.1e-6]
    print("THD leak, dBc, 10 us records from " + ", ".join(f"{start * 1e6:.1f}" for start in starts) + " us")
    for label, on_s, rise_s in (("from t = 0", None, None), ("2.75 us, 6 us rise", 2.75e-6, 6e-6)):
        values = thd_errors(on_s, rise_s, starts, work / "thd")
        print(f"  {label:20s} " + " ".join(f"{value:7.1f}" for value in values))

    passband = [(300e3, 1.0), (500e3, 1.0)]
    print("Passband error at 300 / 500 kHz, dB, 10 us record from 6.1 us")
    for fitted in (False, True):
        error = gain_errors(passband, None, None, [6.1e-6], 10e-6, work / "passband", fitted)[0]
        print(f"  {'fitted' if fitted else 'rectangular':20s} {error[0]:+.4f} / {error[1]:+.4f}")

    stopband = [(200e3, 0.1), (1.2e6, 0.4), (7.6e6, 0.1)]
    starts = [9.1e-6, 9.6e-6, 10.1e-6, 11.1e-6]
    print("Stopband attenuation error, dB, 5 us records from " + ", ".join(f"{start * 1e6:.1f}" for start in starts) + " us")
    for label, on_s, rise_s, fitted in (("from t = 0, rect.", None, None, False), ("from t = 0, fitted", None, None, True),
                                        ("2.75 us, 4 us, fitted", 2.75e-6, 4e-6, True)):
        errors = gain_errors(stopband, on_s, rise_s, starts, 5e-6, work / "stopband", fitted)
        print(f"  {label:22s} " + " ".join(f"{error[0] - error[1]:+7.3f}" for error in errors))
    return 0


if __name__ == "__main__":
    sys.exit(main())
