#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# wakeup.py : wake-up from EN, and after EN fell mid-count at the named corners
# ------------------------------------------------------------------------------
# Both decks simulate the sequencer as its synthesised standard cells
# (build/sequencer_cells.sp), whose SPICE comes from the kit's sg13g2_stdcell
# library, as the make target that writes the sequencer's netlist takes it.
# The decks run one after the other in one run, so that the toggled wake-up
# starts with the first runs of the sign-off instead of after every row of the
# specification has been started.

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from araleap import measure, model, wakeup  # noqa: E402

DECKS = {
    "wakeup": model.ROOT / "benches" / "wakeup.sp",
    "toggle": model.ROOT / "benches" / "wakeup_toggle.sp",
}
STDCELL_SPICE = pathlib.Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def stdcell_spice():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise model.ModelError("PDK_ROOT is not set")
    path = pathlib.Path(root) / STDCELL_SPICE
    if not path.is_file():
        raise model.ModelError(f"no standard-cell SPICE at {path}")
    return path


def deck_figures(deck, folder, header, netlist, vdd, dvdd):
    """Release time, common-mode and bias errors from one wake-up deck."""
    waves_path = folder / "wakeup.txt"
    # a file left by the other deck must not stand in for this one
    if waves_path.exists():
        waves_path.unlink()
    model.run_deck(deck, folder, header, netlist, minutes=60)
    try:
        return wakeup.wakeup(measure.read_waveforms(waves_path), vdd, dvdd)
    except measure.MeasureError as error:
        raise model.ModelError(f"{deck.name}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="wake-up figures, and the toggled wake-up at the named corners")
    parser.add_argument("--toggle-at", default="", help="comma-separated corners at which the toggled wake-up runs too")
    arguments = parser.parse_args(argv)
    toggle_corners = {name.strip() for name in arguments.toggle_at.split(",") if name.strip()}

    seconds = {}
    printed = []
    try:
        header, netlist, folder = model.bench_inputs()
        vdd, dvdd = model.environment_number("SIGNOFF_VDD"), model.environment_number("SIGNOFF_DVDD")
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise model.ModelError("SIGNOFF_CORNER is not set")

        # the listed cells, then the kit's standard cells for the sequencer
        cells = folder / "cells_and_stdcells.spice"
        cells.write_text(f".include {netlist}\n.include {stdcell_spice()}\n")

        runs = ["wakeup"] + (["toggle"] if corner in toggle_corners else [])
        for run in runs:
            begin = model.child_seconds()
            figures = deck_figures(DECKS[run], folder, header, cells, vdd, dvdd)
            seconds[run] = model.child_seconds() - begin
            prefix = "" if run == "wakeup" else f"{run}_"
            printed += [(f"{prefix}{name}", value) for name, value in figures.items()]
    except model.ModelError as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1

    for name, value in printed:
        print(f"{name} = {value:.6g}")
    print("CPU seconds: " + ", ".join(f"{run} {value:.1f}" for run, value in seconds.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
