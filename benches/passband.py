#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# passband.py : gains, power and the model's agreement, one transient
# ------------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from araleap import leapfrog, measure, model  # noqa: E402

TONES_HZ = (300e3, 500e3)
EDGE_HZ  = 580e3
DECK     = model.ROOT / "benches" / "passband.sp"


def transistor_gains_db(folder, vdd):
    """Gains at both tones from the transient's end-of-phase-2 samples."""
    try:
        waves = measure.read_waveforms(pathlib.Path(folder) / "samples.txt")
        return measure.tone_gains_db(waves, *measure.GAIN_RECORD_S, vdd / 2, TONES_HZ)
    except measure.MeasureError as error:
        raise model.ModelError(f"transistor run: {error}") from None


def main():
    seconds = {}
    try:
        header, netlist, folder = model.bench_inputs()
        vdd = model.environment_number("SIGNOFF_VDD")
        network = leapfrog.design()

        # transistor transient
        begin = model.child_seconds()
        log = model.run_deck(DECK, folder, header, netlist, minutes=90)
        power_mw = model.read_figures(log, ["power_mw"])["power_mw"]
        transistors = transistor_gains_db(folder, vdd)
        seconds["transient"] = model.child_seconds() - begin

        # block benches
        begin = model.child_seconds()
        parameters, blocks = model.block_parameters(network, header, netlist, folder)
        seconds["block decks"] = model.child_seconds() - begin

        # model
        begin = model.child_seconds()
        gains = model.db(model.tone_gains(network, parameters, [*TONES_HZ, EDGE_HZ], folder / "model"))
        seconds["model"] = model.child_seconds() - begin
        agreement = [model.error_db(gain, transistor) for gain, transistor in zip(gains, transistors)]
    except model.ModelError as error:
        print(f"passband: {error}", file=sys.stderr)
        return 1

    print(f"gain_db = {transistors[0]:.5f}")
    print(f"power_mw = {power_mw:.4f}")
    print(f"agreement_db = {agreement[0]:.5f}")
    print(f"agreement_500k_db = {agreement[1]:.5f}")
    print(f"transistor_gain_500k_db = {transistors[1]:.5f}")
    print(f"model_gain_db = {gains[0]:.5f}")
    print(f"model_gain_500k_db = {gains[1]:.5f}")
    print(f"model_gain_580k_db = {gains[2]:.5f}")
    model.print_blocks(blocks)
    print("CPU seconds: " + ", ".join(f"{part} {value:.1f}" for part, value in seconds.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
