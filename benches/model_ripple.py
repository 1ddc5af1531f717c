#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_ripple.py : passband ripple of the model, this corner and sample
# ------------------------------------------------------------------------------

import csv
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from araleap import leapfrog, model  # noqa: E402

BAND_HZ = (20e3, 580e3)
SWEEP_HZ = (20e3, 4e6)


def write_sweep(path, tones, gains):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "gain_db", "phase_deg"])
        for tone, gain in zip(tones, gains):
            writer.writerow([f"{tone:.1f}", f"{model.db(gain):.6f}", f"{np.degrees(np.angle(gain)):.4f}"])


def main():
    try:
        header, netlist, folder = model.bench_inputs()
        network = leapfrog.design()
        parameters, blocks = model.block_parameters(network, header, netlist, folder)

        tones = model.band(*BAND_HZ)
        gains_db = model.db(model.tone_gains(network, parameters, tones, folder / "band"))
        ripple = model.ripple_db(gains_db)

        # the datasheet sweep, asked for by make model-sweep
        if os.environ.get("SIGNOFF_SWEEP"):
            sweep = model.band(SWEEP_HZ[0], min(SWEEP_HZ[1], model.CLOCK_HZ / 2 - model.CLOCK_HZ / model.RECORD))
            write_sweep(folder / "sweep.csv", sweep, model.tone_gains(network, parameters, sweep, folder / "sweep"))
    except model.ModelError as error:
        print(f"model_ripple: {error}", file=sys.stderr)
        return 1

    model.print_blocks(blocks)
    print(f"gain_min_db = {min(gains_db):.5f}")
    print(f"gain_max_db = {max(gains_db):.5f}")
    print(f"ripple_db = {ripple:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
