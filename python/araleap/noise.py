# ------------------------------------------------------------------------------
# noise.py : sampled in-band output noise from phase-network totals
# ------------------------------------------------------------------------------

import argparse
import csv
import dataclasses
import math
import os
import pathlib
import re
import sys

import numpy as np

from . import sampled

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15
CLOCK_HZ = 8e6
BAND_HZ = (20e3, 612e3)
UNIT_FARAD = 50e-15
STAGES = 5

# A switch sampling onto a capacitor gives kT/C whatever its resistance. A
# branch far below that floor means the kit's switch noise reads low.
FLOOR_SHARE = 0.5

# the deck's poly resistor on an ideal capacitor
CHECK_FARAD = 1e-12
CHECK_SHARE = (0.9, 1.1)

# bench-only DC paths of every stage network, as ngspice names them
BENCH_RESISTOR = re.compile(r"r\.(?:\S+\.)?rdc[pnm]")


class NoiseError(Exception):
    pass


@dataclasses.dataclass
class Branch:
    stage: int
    source: object
    switched: bool
    ratio: float
    units: int


# ------------------------------------------------------------------------------
# Capacitor ratios as built
# ------------------------------------------------------------------------------

def read_ratios(path):
    """Integrating units and branches of every stage, from the table written beside the capacitor arrays."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"no ratio table {path}")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    integrating = [None] * STAGES
    branches = [[] for _ in range(STAGES)]
    try:
        for row in csv.DictReader(lines):
            stage = int(row["stage"]) - 1
            if row["role"] == "int":
                integrating[stage] = int(row["units"])
                continue
            source = "in" if row["source"] == "in" else int(row["source"]) - 1
            branches[stage].append(Branch(stage, source, row["switched"] == "1", int(row["sign"]), int(row["units"])))
    except (KeyError, ValueError, TypeError, IndexError) as error:
        raise NoiseError(f"{path}: unreadable row ({error})") from None
    if None in integrating or not all(branches):
        raise NoiseError(f"{path}: a stage has no integrating capacitor or no branch")

    # the table rounds its ratios, so they are taken from whole units
    for stage, stage_branches in enumerate(branches):
        for branch in stage_branches:
            branch.ratio = branch.ratio * branch.units / integrating[stage]
    return integrating, branches


def switched_branches(branches, stage):
    return [branch for branch in branches[stage] if branch.switched]


# ------------------------------------------------------------------------------
# Transfer to the output
# ------------------------------------------------------------------------------

def transfer(branches, frequency_hz, clock_hz=CLOCK_HZ):
    """Per frequency, the matrix from a sample injected into each stage's state to every state.

    The state equations are those of the leapfrog synthesis, sampled at the end of phase 2.
    """
    frequency_hz = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
    stage_branches = [[(branch.source, branch.switched, branch.ratio) for branch in stage] for stage in branches]
    out = np.zeros((frequency_hz.size, STAGES, STAGES), dtype=complex)
    for index, frequency in enumerate(frequency_hz):
        delay = np.exp(-2j * np.pi * frequency / clock_hz)
        out[index] = np.linalg.inv(sampled.state_matrix(stage_branches, delay))
    return out


def read_vector(branches, source):
    """Injection of a noise that stage source's readers see on its output in phase 1 and do not store."""
    vector = np.zeros(STAGES)
    for stage, stage_branches in enumerate(branches):
        if stage == source:
            continue
        for branch in stage_branches:
            if branch.switched and branch.source == source:
                vector[stage] += branch.ratio
    return vector


def band_grid(band_hz=BAND_HZ, points=2001):
    return np.linspace(band_hz[0], band_hz[1], points)


def in_band_variance(variance, gain_squared, frequency_hz, clock_hz=CLOCK_HZ):
    """A white sampled variance folds over 0 to half the clock; its in-band share, shaped by gain_squared."""
    density = variance / (clock_hz / 2)
    gain_squared = np.asarray(gain_squared, dtype=float) * np.ones_like(frequency_hz)
    return density * float(np.sum((gain_squared[1:] + gain_squared[:-1]) / 2 * np.diff(frequency_hz)))


# ------------------------------------------------------------------------------
# Phase-network totals
# ------------------------------------------------------------------------------

def expected_quantities(branches):
    names = {}
    for stage in range(STAGES):
        for index in range(1, len(switched_branches(branches, stage)) + 1):
            names[f"branch{stage + 1}{index}"] = "1"
        names[f"held{stage + 1}"] = "1"
        names[f"stored{stage + 1}"] = "2"
    names["resistor"] = "0"
    return names


def read_totals(path, branches):
    """Total rms noise of each sampled quantity, as the deck wrote it; every one must be there, finite and positive."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"no noise totals {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["quantity", "phase", "volts"]:
        raise NoiseError(f"{path}: no header line")
    expected = expected_quantities(branches)
    totals = {}
    for line in lines[1:]:
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3:
            raise NoiseError(f"{path}: garbled line '{line}'")
        name, phase, text = words
        if name not in expected or expected[name] != phase:
            raise NoiseError(f"{path}: unexpected quantity '{name}' in phase {phase}")
        if name in totals:
            raise NoiseError(f"{path}: {name} appears twice")
        try:
            value = float(text)
        except ValueError:
            raise NoiseError(f"{path}: {name} is not a number ('{text}')") from None
        if not math.isfinite(value) or value <= 0:
            raise NoiseError(f"{path}: {name} is {value}, not a finite positive total")
        totals[name] = value
    missing = sorted(set(expected) - set(totals))
    if missing:
        raise NoiseError(f"{path}: missing {', '.join(missing)}")
    return totals


def read_devices(path):
    """Integrated output noise of the run and of every device in it; each must be finite and not negative."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"no device listing {path}")
    total = None
    devices = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        # OSDI devices name some sources with spaces ("nr1_body 1/f noise")
        name, equals, text = (part.strip() for part in line.rpartition("="))
        if not equals or not name or not text or " " in text:
            raise NoiseError(f"{path}: garbled line '{line}'")
        if name.startswith("inoise_total"):
            continue
        if not name.startswith("onoise_total"):
            raise NoiseError(f"{path}: unexpected entry '{name}'")
        try:
            value = float(text)
        except ValueError:
            raise NoiseError(f"{path}: {name} is not a number ('{text}')") from None
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{path}: {name} is {value}, so a device gives negative noise")
        if name == "onoise_total":
            total = value
        else:
            devices[name.removeprefix("onoise_total_")] = value
    if not total:
        raise NoiseError(f"{path}: no output total")
    return total, devices


def bench_share(total, devices):
    """Share of the bench-only DC paths in one run's output variance."""
    variance = sum(value**2 for name, value in devices.items() if BENCH_RESISTOR.fullmatch(name))
    return variance / total**2


def check_devices(folder, totals, tolerance=1e-4):
    """Every run's device listing, against the total that the deck wrote; the largest bench-only share."""
    share = 0.0
    for name, value in totals.items():
        total, devices = read_devices(pathlib.Path(folder) / f"noise_devices_{name}.txt")
        if abs(total - value) > tolerance * value:
            raise NoiseError(f"{name}: listing total {total:.6g} V against {value:.6g} V in the totals")
        share = max(share, bench_share(total, devices))
    return share


# ------------------------------------------------------------------------------
# Combination
# ------------------------------------------------------------------------------

def contributions(totals, branches, temperature_c, band_hz=BAND_HZ, clock_hz=CLOCK_HZ):
    """In-band output variance of every sampled quantity, the lowest share of kT/C among the switch-only
    branches and the check resistor's share of kT/C."""
    frequency = band_grid(band_hz)
    output = transfer(branches, frequency, clock_hz)[:, STAGES - 1, :]
    thermal = BOLTZMANN * (temperature_c + CELSIUS)
    found = {}
    floor_share = math.inf

    for stage in range(STAGES):
        stored_gain = np.abs(output[:, stage]) ** 2

        # phase 1: sampled charge of each switched branch, referred to the stage's output
        for index, branch in enumerate(switched_branches(branches, stage), 1):
            branch_variance = totals[f"branch{stage + 1}{index}"] ** 2
            if branch.source != stage:
                floor = 2 * thermal / (branch.units * UNIT_FARAD)
                floor_share = min(floor_share, branch_variance / floor)
            found[(stage, f"branch{index}")] = in_band_variance(branch_variance * branch.ratio**2, stored_gain, frequency, clock_hz)

        # phase 1: output noise that other stages sample
        read_gain = np.abs(output @ read_vector(branches, stage)) ** 2
        found[(stage, "held")] = in_band_variance(totals[f"held{stage + 1}"] ** 2, read_gain, frequency, clock_hz)

        # phase 2: charge left on the integrating capacitor
        found[(stage, "stored")] = in_band_variance(totals[f"stored{stage + 1}"] ** 2, stored_gain, frequency, clock_hz)

    if floor_share < FLOOR_SHARE:
        raise NoiseError(f"a sampling branch gives {floor_share:.2f} of kT/C, so switch noise reads low")
    resistor_share = totals["resistor"] ** 2 / (thermal / CHECK_FARAD)
    if not CHECK_SHARE[0] <= resistor_share <= CHECK_SHARE[1]:
        raise NoiseError(f"the poly resistor gives {resistor_share:.2f} of kT/C")
    return found, floor_share, resistor_share


def stage_totals(found):
    per_stage = np.zeros(STAGES)
    for (stage, _), variance in found.items():
        per_stage[stage] += variance
    return per_stage


def main(argv=None):
    parser = argparse.ArgumentParser(description="in-band output noise from the phase networks' .noise totals")
    parser.add_argument("--totals", default="noise_totals.txt", help="deck output, relative to SIGNOFF_DIR when set")
    parser.add_argument("--ratios", default="build/ratios.csv", help="capacitor ratio table")
    parser.add_argument("--table", default="noise_contributions.csv", help="written beside the totals")
    parser.add_argument("--temperature", type=float, help="C, default SIGNOFF_TEMP")
    arguments = parser.parse_args(argv)

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        temperature = arguments.temperature
        if temperature is None:
            if "SIGNOFF_TEMP" not in os.environ:
                raise NoiseError("no temperature: give --temperature or set SIGNOFF_TEMP")
            temperature = float(os.environ["SIGNOFF_TEMP"])
        _, branches = read_ratios(arguments.ratios)
        totals = read_totals(folder / arguments.totals, branches)
        bench = check_devices(folder, totals)
        found, floor_share, resistor_share = contributions(totals, branches, temperature)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    rows = ["stage,quantity,uvrms"] + [f"{stage + 1},{name},{math.sqrt(variance) * 1e6:.4g}"
                                         for (stage, name), variance in sorted(found.items())]
    (folder / arguments.table).write_text("\n".join(rows) + "\n")

    per_stage = stage_totals(found)
    print(f"output_uvrms = {math.sqrt(per_stage.sum()) * 1e6:.6g}")
    for stage, variance in enumerate(per_stage):
        print(f"stage{stage + 1}_uvrms = {math.sqrt(variance) * 1e6:.6g}")
    print(f"switch_ktc_share = {floor_share:.4g}")
    print(f"resistor_ktc_share = {resistor_share:.4g}")
    print(f"bench_resistor_share_pct = {bench * 100:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
