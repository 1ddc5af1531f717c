# ------------------------------------------------------------------------------
# measure.py : tone gains from end-of-phase samples of a transient
# ------------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import sys

import numpy as np


# The decks stop at the record's end. The 300 kHz and 500 kHz gains need 80
# clock periods for whole cycles and are read from 3.5 us after release, with
# the Hann-weighted fit of fitted_tones(). The stopband tones have whole cycles
# in 40 periods and start after release (benches/stopband.sp); their record
# starts 2.35 us after they reach full amplitude.
GAIN_RECORD_S     = (6.1e-6, 16.1e-6)
STOPBAND_RECORD_S = (9.1e-6, 14.1e-6)


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------

def read_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: first line names no time column")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < 10:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable row ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} names")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: non-finite values or time running backwards")
    return {name: table[:, index] for index, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Sampling and tones
# ------------------------------------------------------------------------------

def rising_edges(time, clock, threshold):
    """Times at which clock crosses threshold upwards, interpolated."""
    above = clock >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, clock, threshold):
    return rising_edges(time, -clock, -threshold)


def sample(time, values, instants):
    if instants.size == 0 or instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError("sample instants lie outside the waveform")
    return np.interp(instants, time, values)


def tone(samples, rate_hz, frequency_hz):
    """Complex amplitude of a tone over a record of whole cycles (rectangular window, exact for coherent tones)."""
    count = samples.size
    cycles = frequency_hz * count / rate_hz
    # A tone folded from near the clock moves by the clock's relative error
    # times rate/alias, so the whole-cycle test allows a thousandth of a cycle.
    if count < 8 or abs(cycles - round(cycles)) > 1e-3 or round(cycles) == 0:
        raise MeasureError(f"a record of {count} samples at {rate_hz:g} Hz holds {cycles:g} cycles of {frequency_hz:g} Hz, not a whole number")
    phase = np.exp(-2j * np.pi * frequency_hz * np.arange(count) / rate_hz)
    return 2 * np.sum((samples - np.mean(samples)) * phase) / count


def aliased(frequency_hz, rate_hz):
    folded = math.fmod(frequency_hz, rate_hz)
    return min(folded, rate_hz - folded)


def record(waves, start_s, stop_s, threshold, early_s=2e-9):
    """Output and input differences sampled just before each clock falling edge (end of phase 2) within the window."""
    for name in ("clk", "outp", "outn", "inp", "inn"):
        if name not in waves:
            raise MeasureError(f"waveform file has no column {name}")
    edges = falling_edges(waves["time"], waves["clk"], threshold)
    edges = edges[(edges > start_s) & (edges <= stop_s + 1e-12)]
    if edges.size < 16:
        raise MeasureError(f"only {edges.size} clock edges between {start_s:g} s and {stop_s:g} s")
    period = np.median(np.diff(edges))
    if np.max(np.abs(np.diff(edges) - period)) > 0.01 * period:
        raise MeasureError("clock edges are not evenly spaced")
    instants = edges - early_s
    output = sample(waves["time"], waves["outp"] - waves["outn"], instants)
    source = sample(waves["time"], waves["inp"] - waves["inn"], instants)
    return output, source, 1 / period


def gain_db(output, source, rate_hz, frequency_hz):
    """Output tone over source tone. Both are sampled, so a tone above rate/2 is read at its alias in both."""
    frequency_hz = aliased(frequency_hz, rate_hz)
    reference = abs(tone(source, rate_hz, frequency_hz))
    if reference <= 1e-12:
        raise MeasureError("the source tone is absent")
    return 20 * np.log10(max(abs(tone(output, rate_hz, frequency_hz)), 1e-15) / reference)


def thd_db(output, rate_hz, frequency_hz, harmonics=5):
    fundamental = abs(tone(output, rate_hz, frequency_hz))
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    power = sum(abs(tone(output, rate_hz, aliased(k * frequency_hz, rate_hz))) ** 2 for k in range(2, harmonics + 1))
    return 10 * np.log10(max(power, 1e-30) / fundamental**2)


def hann_weight(count):
    return 0.5 - 0.5 * np.cos(2 * np.pi * (np.arange(count) + 0.5) / count)


def fitted_tones(samples, rate_hz, tones_hz):
    """Complex amplitude of each tone, all fitted at once with a constant under a Hann weight.

    tone() is exact for steady tones with whole cycles, but a start transient
    that is still decaying leaks into it through the rectangular window's
    sidelobes. The Hann weight falls to zero at both ends of the record, so
    the filter's ringing near the band edge leaks far less into a tone a few
    bins away; fitting every tone of the source together keeps apart the tones
    one bin apart, which the weight alone would blend. Tones above half the
    rate are fitted at their alias. The amplitudes follow tone()'s convention.
    """
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    folded = [aliased(tone_hz, rate_hz) for tone_hz in tones_hz]
    if not folded:
        raise MeasureError("no tone to fit")
    bins = []
    for tone_hz, frequency in zip(tones_hz, folded):
        cycles = frequency * count / rate_hz
        if count < 8 or abs(cycles - round(cycles)) > 1e-3 or round(cycles) == 0 or 2 * round(cycles) == count:
            raise MeasureError(f"a record of {count} samples at {rate_hz:g} Hz holds {cycles:g} cycles of {tone_hz:g} Hz "
                               "(folded), not a whole number between zero and half the record")
        bins.append(round(cycles))
    if len(set(bins)) != len(bins):
        raise MeasureError("two tones fall on the same bin of the record")
    if 1 + 2 * len(bins) > count // 2:
        raise MeasureError(f"{len(bins)} tones are too many for a record of {count} samples")
    index = np.arange(count)
    columns = [np.ones(count)]
    for frequency in folded:
        columns += [np.cos(2 * np.pi * frequency * index / rate_hz), np.sin(2 * np.pi * frequency * index / rate_hz)]
    weight = np.sqrt(hann_weight(count))
    solution = np.linalg.lstsq(np.column_stack(columns) * weight[:, None], samples * weight, rcond=None)[0]
    return np.array([complex(solution[1 + 2 * k], -solution[2 + 2 * k]) for k in range(len(folded))])


def fitted_gains_db(output, source, rate_hz, tones_hz):
    """Output over source at each tone, for a source that carries every tone listed and no other."""
    outputs = fitted_tones(output, rate_hz, tones_hz)
    sources = fitted_tones(source, rate_hz, tones_hz)

    # a tone left out of the source would give a ratio of two residues
    levels = np.abs(sources)
    for tone_hz, level in zip(tones_hz, levels):
        if not level > max(1e-3 * np.max(levels), 1e-12):
            raise MeasureError(f"the source has no tone at {tone_hz:g} Hz")
    return [float(20 * np.log10(max(abs(out), 1e-15) / level)) for out, level in zip(outputs, levels)]


def tone_gains_db(waves, start_s, stop_s, threshold, tones_hz):
    """Gain of each tone over one record, for a source that carries them all."""
    output, source, rate = record(waves, start_s, stop_s, threshold)
    return fitted_gains_db(output, source, rate, tones_hz)


# ------------------------------------------------------------------------------
# Clock phases
# ------------------------------------------------------------------------------

def high_level(time, values, start_s, stop_s, step_s=0.1e-9):
    """Settled high level of a phase: the median over time of the part above mid-swing."""
    # The simulator crowds its points onto the edges, so the wave is put on an
    # even grid first.
    grid = np.arange(max(start_s, time[0]), min(stop_s, time[-1]), step_s)
    if grid.size < 2:
        return 0.0
    values = np.interp(grid, time, values)
    middle = (np.min(values) + np.max(values)) / 2
    return float(np.median(values[values > middle])) if np.any(values > middle) else 0.0


def phase_interval_s(waves, first, second, start_s, stop_s, minimum_v=0.5, count=16):
    """Mean time from each fall of phase first in the window to the next fall of phase second."""
    for name in ("time", first, second):
        if name not in waves:
            raise MeasureError(f"waveform file has no column {name}")
    time = waves["time"]
    falls = {}
    for name in (first, second):
        level = high_level(time, waves[name], start_s, stop_s)
        if level < minimum_v:
            raise MeasureError(f"phase {name} does not swing above {minimum_v:g} V between {start_s:g} s and {stop_s:g} s")
        falls[name] = falling_edges(time, waves[name], level / 2)

    starts = falls[first][(falls[first] >= start_s) & (falls[first] <= stop_s)]
    following = np.searchsorted(falls[second], starts)
    starts, following = starts[following < falls[second].size], following[following < falls[second].size]
    if starts.size < count:
        raise MeasureError(f"only {starts.size} falls of {first} followed by a fall of {second} between {start_s:g} s and {stop_s:g} s")
    ends = falls[second][following]

    # exactly one fall of second between consecutive falls of first
    padded = {name: np.append(values, np.inf) for name, values in falls.items()}
    next_start = padded[first][np.searchsorted(falls[first], starts, side="right")]
    if np.any(ends >= next_start) or np.any(padded[second][following + 1] < next_start):
        raise MeasureError(f"phases {first} and {second} do not alternate")
    return float(np.mean(ends - starts))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def frequency(word, option):
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"{option} is not a frequency: {word}") from None
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{option} is not a positive frequency: {word}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures from a whole-filter transient")
    parser.add_argument("figure", choices=["gain", "attenuation", "thd", "interval"])
    parser.add_argument("--file", default="samples.txt", help="wrdata file, relative to SIGNOFF_DIR when set")
    parser.add_argument("--start", type=float, required=True, help="record start, s")
    parser.add_argument("--stop", type=float, required=True, help="record stop, s")
    parser.add_argument("--tone", type=float, help="tone, Hz (gain, attenuation, thd)")
    parser.add_argument("--second", help="second tone in Hz (attenuation) or second phase column (interval)")
    parser.add_argument("--tones", help="every tone of the source in Hz, comma-separated (gain, attenuation)")
    parser.add_argument("--first", help="first phase column (interval)")
    parser.add_argument("--threshold", type=float, required=True, help="clock threshold, V")
    parser.add_argument("--name", required=True, help="name of the printed figure")
    arguments = parser.parse_args(argv)

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        waves = read_waveforms(folder / arguments.file)
        if arguments.figure == "interval":
            if not (arguments.first and arguments.second):
                raise MeasureError("interval needs --first and --second")
            # printed in ns
            value = 1e9 * phase_interval_s(waves, arguments.first, arguments.second, arguments.start, arguments.stop)
        else:
            if arguments.tone is None:
                raise MeasureError(f"{arguments.figure} needs --tone")
            output, source, rate = record(waves, arguments.start, arguments.stop, arguments.threshold)
            if arguments.figure == "thd":
                value = thd_db(output, rate, arguments.tone)
            else:
                wanted = [arguments.tone]
                if arguments.figure == "attenuation":
                    if not arguments.second:
                        raise MeasureError("attenuation needs --second")
                    wanted.append(frequency(arguments.second, "--second"))
                if not arguments.tones:
                    raise MeasureError(f"{arguments.figure} needs --tones, every tone of the source")
                tones = [frequency(word, "--tones") for word in arguments.tones.split(",")]
                places = []
                for tone_hz in wanted:
                    found = [k for k, listed in enumerate(tones) if math.isclose(tone_hz, listed, rel_tol=1e-9)]
                    if not found:
                        raise MeasureError(f"{tone_hz:g} Hz is not among --tones")
                    places.append(found[0])
                gains = fitted_gains_db(output, source, rate, tones)
                value = gains[places[0]] - (gains[places[1]] if arguments.figure == "attenuation" else 0.0)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.name} = {value:.6g}")
    return 0
