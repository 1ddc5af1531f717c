# ------------------------------------------------------------------------------
# response.py : tone gains of the response sweep
# ------------------------------------------------------------------------------

import argparse
import csv
import os
import pathlib
import re
import sys

import numpy as np

from araleap import leapfrog, measure
from araleap.measure import MeasureError

# record of 80 clock periods after 8 time constants of the slowest pole
START_S = 17.1e-6
STOP_S = 27.1e-6

TONE_LINE = re.compile(r"^tone([123])_hz = ([-+0-9.eE]+)\s*$")
TIME_LINE = re.compile(r"^Total analysis time \(seconds\) = ([-+0-9.eE]+)\s*$")
GAIN_LINE = re.compile(r"^gain_(\d+)khz_db = ([-+0-9.eE]+|nan|inf|-inf)\s*$")
CPU_LINE = re.compile(r"^cpu_s = ([-+0-9.eE]+)\s*$")

COLUMNS = ["tone_hz", "gain_db", "synthesis_db", "cpu_s", "run"]


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def read_log(path):
    """Tones and analysis time that response.sp echoes into its log."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"no simulator log {path}")
    tones, seconds = {}, None
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        match = TONE_LINE.match(line)
        if match:
            tones[int(match.group(1))] = float(match.group(2))
            continue
        match = TIME_LINE.match(line)
        if match:
            seconds = float(match.group(1))
    if sorted(tones) != [1, 2, 3]:
        raise MeasureError(f"{path}: tones {sorted(tones)} echoed, not 1, 2 and 3")
    if seconds is None:
        raise MeasureError(f"{path}: no analysis time")
    frequencies = [tones[index] for index in (1, 2, 3)]
    if len(set(frequencies)) != 3 or min(frequencies) <= 0:
        raise MeasureError(f"{path}: tones {frequencies} are not three distinct frequencies")
    return frequencies, seconds


def gains(samples_path, tones, threshold, start_s=START_S, stop_s=STOP_S):
    """Gain of each tone against its own source, in dB."""
    waves = measure.read_waveforms(samples_path)
    output, source, rate = measure.record(waves, start_s, stop_s, threshold)

    # A tone missing from the source still reads a gain from leakage, so each
    # must carry at least a hundredth of the largest tone's amplitude.
    levels = [abs(measure.tone(source, rate, measure.aliased(frequency, rate))) for frequency in tones]
    for frequency, level in zip(tones, levels):
        if level < 0.01 * max(levels):
            raise MeasureError(f"the source holds no tone at {frequency:g} Hz")
    return [float(measure.gain_db(output, source, rate, frequency)) for frequency in tones]


def figure_name(frequency_hz):
    kilohertz = frequency_hz / 1e3
    if abs(kilohertz - round(kilohertz)) > 1e-6:
        raise MeasureError(f"tone {frequency_hz:g} Hz is not a whole number of kHz")
    return f"gain_{int(round(kilohertz))}khz_db"


def post(folder, threshold):
    folder = pathlib.Path(folder)
    tones, seconds = read_log(folder / "run.log")
    values = gains(folder / "samples.txt", tones, threshold)
    for frequency, value in zip(tones, values):
        print(f"{figure_name(frequency)} = {value:.6g}")
    print(f"cpu_s = {seconds:.6g}")


# ------------------------------------------------------------------------------
# Table of a sweep
# ------------------------------------------------------------------------------

def read_post_log(path):
    """Tone gains and CPU seconds that post printed for one run."""
    path = pathlib.Path(path)
    tones, seconds = [], None
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        match = GAIN_LINE.match(line)
        if match:
            tones.append((1e3 * int(match.group(1)), float(match.group(2))))
            continue
        match = CPU_LINE.match(line)
        if match:
            seconds = float(match.group(1))
    if len(tones) != 3 or seconds is None:
        raise MeasureError(f"{path}: {len(tones)} tone gains and {'no' if seconds is None else 'a'} CPU time, not 3 and one")
    return tones, seconds


def table(folder, expected):
    folder = pathlib.Path(folder)
    logs = sorted(folder.rglob("post.log"))
    if not logs:
        raise MeasureError(f"no post.log under {folder}")
    network = leapfrog.design()
    rows = []
    for path in logs:
        tones, seconds = read_post_log(path)
        for frequency, value in tones:
            synthesis = 20 * float(np.log10(abs(leapfrog.response(network, frequency, real_input=True)[0])))
            rows.append({"tone_hz": frequency, "gain_db": value, "synthesis_db": synthesis,
                         "cpu_s": seconds, "run": str(path.parent.relative_to(folder))})
    rows.sort(key=lambda row: row["tone_hz"])
    frequencies = [row["tone_hz"] for row in rows]
    if len(set(frequencies)) != len(frequencies):
        raise MeasureError(f"a tone appears twice under {folder}")
    if len(rows) != expected:
        raise MeasureError(f"{len(rows)} tones under {folder}, expected {expected}")
    return rows


def write_table(rows, path):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write("# made by python/araleap/response.py from the post logs of the response bench\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({"tone_hz": f"{row['tone_hz']:.0f}", "gain_db": f"{row['gain_db']:.4f}",
                             "synthesis_db": f"{row['synthesis_db']:.4f}", "cpu_s": f"{row['cpu_s']:.1f}", "run": row["run"]})


def read_table(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"no response table {path}; make response-sweep writes it")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != COLUMNS:
        raise MeasureError(f"{path}: columns {reader.fieldnames}, not {COLUMNS}")
    rows = []
    for row in reader:
        try:
            rows.append({"tone_hz": float(row["tone_hz"]), "gain_db": float(row["gain_db"]),
                         "synthesis_db": float(row["synthesis_db"]), "cpu_s": float(row["cpu_s"]), "run": row["run"]})
        except (TypeError, ValueError):
            raise MeasureError(f"{path}: unreadable row {row}") from None
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return rows


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="tone gains of the response sweep")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("post", help="figures of one run, in SIGNOFF_DIR")
    gather = commands.add_parser("table", help="CSV of every run under a folder")
    gather.add_argument("folder")
    gather.add_argument("--out", required=True)
    gather.add_argument("--tones", type=int, default=12, help="tones the sweep must hold")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "post":
            # the clock pin swings to the corner's AVDD
            if "SIGNOFF_VDD" not in os.environ:
                raise MeasureError("SIGNOFF_VDD is not set")
            post(os.environ.get("SIGNOFF_DIR", "."), float(os.environ["SIGNOFF_VDD"]) / 2)
        else:
            write_table(table(arguments.folder, arguments.tones), arguments.out)
    except MeasureError as error:
        print(f"response: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
