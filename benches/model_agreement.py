#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_agreement.py : model against transistors at 300 kHz
# ------------------------------------------------------------------------------

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from araleap import leapfrog, measure, model  # noqa: E402

TONE_HZ = 300e3
EDGE_HZ = 580e3


def transistor_gain_db(folder, vdd):
    try:
        waves = measure.read_waveforms(folder / "samples.txt")
        output, source, rate = measure.record(waves, *measure.GAIN_RECORD_S, threshold=vdd / 2)
        return measure.gain_db(output, source, rate, TONE_HZ)
    except measure.MeasureError as error:
        raise model.ModelError(f"transistor run: {error}") from None


def main():
    try:
        header, netlist, folder = model.bench_inputs()
        if "SIGNOFF_VDD" not in os.environ:
            raise model.ModelError("SIGNOFF_VDD is not set")
        network = leapfrog.design()
        parameters, blocks = model.block_parameters(network, header, netlist, folder)
        gains = model.db(model.tone_gains(network, parameters, [TONE_HZ, EDGE_HZ], folder / "model"))

        model.run_deck(model.ROOT / "benches" / "model_agreement.sp", folder, header, netlist, minutes=90)
        transistors = transistor_gain_db(folder, float(os.environ["SIGNOFF_VDD"]))
        error = model.error_db(gains[0], transistors)
    except model.ModelError as error:
        print(f"model_agreement: {error}", file=sys.stderr)
        return 1

    model.print_blocks(blocks)
    print(f"model_gain_db = {gains[0]:.5f}")
    print(f"model_gain_580k_db = {gains[1]:.5f}")
    print(f"transistor_gain_db = {transistors:.5f}")
    print(f"error_db = {error:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
