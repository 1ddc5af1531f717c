# ------------------------------------------------------------------------------
# plots.py : datasheet curves from recorded runs
# ------------------------------------------------------------------------------

import argparse
import csv
import pathlib
import sys

import numpy as np

from araleap import leapfrog, measure, response, wakeup
from araleap.measure import MeasureError

MODEL_COLUMNS = ["corner", "frequency_hz", "gain_db", "phase_deg"]
SPREAD_COLUMNS = ["frequency_hz", "gain_low_db", "gain_high_db"]
CORNERS = [("tt", "typical", "tab:blue"), ("slow", "slow", "tab:green"), ("fast", "fast", "tab:red")]
CORNER_NAMES = [corner for corner, _, _ in CORNERS]
GENERATOR = "python/araleap/plots.py"

# small figures, well under 100 kB each
WIDTH_IN = 5.6
DPI = 100
SIZE_LIMIT_BYTES = 100_000


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def csv_rows(path, columns, what):
    """Rows of a CSV with the given header; a first cell starting with # marks a comment row."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"no {what} {path}")
    with path.open(newline="") as handle:
        rows = [row for row in csv.reader(handle) if row and not row[0].startswith("#")]
    if not rows or rows[0] != columns:
        raise MeasureError(f"{path}: header {rows[0] if rows else None}, not {columns}")
    return rows[1:]


def read_model(path):
    """The model's response at each corner, from the joined corner sweeps."""
    rows = csv_rows(path, MODEL_COLUMNS, "model response (make model-sweep writes it, or pass --synthesis-stand-in)")
    model = {}
    for row in rows:
        if len(row) != len(MODEL_COLUMNS) or row[0] not in CORNER_NAMES:
            raise MeasureError(f"{path}: unreadable row {row}")
        try:
            model.setdefault(row[0], []).append([float(value) for value in row[1:]])
        except ValueError:
            raise MeasureError(f"{path}: unreadable row {row}") from None
    for corner in CORNER_NAMES:
        table = np.array(model.get(corner, []))
        if table.ndim != 2 or table.shape[0] < 10:
            raise MeasureError(f"{path}: fewer than 10 frequencies at corner {corner}")
        if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
            raise MeasureError(f"{path}: non-finite values or frequencies not rising at corner {corner}")
        model[corner] = {"frequency_hz": table[:, 0], "gain_db": table[:, 1]}
    return model


def read_spread(path):
    """Lowest and highest gain over the mismatch samples at each frequency."""
    rows = csv_rows(path, SPREAD_COLUMNS, "mismatch spread")
    try:
        table = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable row ({error})") from None
    if table.ndim != 2 or table.shape[0] < 10 or table.shape[1] != len(SPREAD_COLUMNS):
        raise MeasureError(f"{path}: fewer than 10 frequencies")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: non-finite values or frequencies not rising")
    if np.any(table[:, 1] > table[:, 2]):
        raise MeasureError(f"{path}: lowest gain above highest gain")
    return {"frequency_hz": table[:, 0], "low_db": table[:, 1], "high_db": table[:, 2]}


def synthesis(frequencies):
    return 20 * np.log10(np.abs(leapfrog.response(leapfrog.design(), frequencies, real_input=True)))


def read_wakeup(path, vdd, dvdd):
    waves = measure.read_waveforms(path)
    for name in ("en", "rst", "ready", "cm5"):
        if name not in waves:
            raise MeasureError(f"{path}: no column {name}")
    figures = wakeup.wakeup(waves, vdd, dvdd)
    return waves, figures


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    matplotlib.pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "legend.fontsize": 7})
    return matplotlib.pyplot


def save(figure, path, description):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": GENERATOR, "Description": description})
    size = path.stat().st_size
    if size > SIZE_LIMIT_BYTES:
        raise MeasureError(f"{path} is {size} bytes, over {SIZE_LIMIT_BYTES}")
    return path


def draw_response(axes, transistors, model, spread, low_hz, high_hz):
    """Model or synthesis curves, then the transistor points on top."""
    if model is None:
        grid = np.geomspace(low_hz, high_hz, 400)
        axes.plot(grid / 1e6, synthesis(grid), color="tab:gray", lw=1.2, label="synthesis, quantised (model not run)")
    else:
        if spread is None:
            axes.plot([], [], " ", label="mismatch spread not recorded")
        else:
            keep = (spread["frequency_hz"] >= low_hz) & (spread["frequency_hz"] <= high_hz)
            axes.fill_between(spread["frequency_hz"][keep] / 1e6, spread["low_db"][keep], spread["high_db"][keep],
                              color="tab:blue", alpha=0.2, lw=0, label="model, mismatch spread")
        for corner, label, colour in CORNERS:
            curve = model[corner]
            keep = (curve["frequency_hz"] >= low_hz) & (curve["frequency_hz"] <= high_hz)
            if np.count_nonzero(keep) < 2:
                raise MeasureError(f"the model response at {corner} holds no frequencies between {low_hz:g} and {high_hz:g} Hz")
            axes.plot(curve["frequency_hz"][keep] / 1e6, curve["gain_db"][keep], color=colour, lw=1.0, label=f"model, {label}")

    inside = [row for row in transistors if low_hz <= row["tone_hz"] <= high_hz]
    if not inside:
        raise MeasureError(f"no transistor tone between {low_hz:g} and {high_hz:g} Hz")
    axes.plot([row["tone_hz"] / 1e6 for row in inside], [row["gain_db"] for row in inside],
              "o", color="black", ms=3.5, label="transistors, typical")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")


def response_figure(plt, transistors, model, spread, path):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 3.3))
    draw_response(axes, transistors, model, spread, 20e3, 4e6)
    axes.set_xscale("log")
    axes.set_xlim(0.02, 4)
    axes.set_xticks([0.02, 0.05, 0.1, 0.2, 0.5, 1, 2, 4], ["0.02", "0.05", "0.1", "0.2", "0.5", "1", "2", "4"])
    axes.minorticks_off()
    axes.set_ylim(-90, 10)
    axes.plot([1.2], [-36], marker="v", color="tab:orange", ms=6, ls="none", label="36 dB below passband at 1.2 MHz")
    axes.legend(loc="lower left")
    return save(figure, path, "response of araleap, transistors at typical over the model or synthesis")


def passband_figure(plt, transistors, model, spread, path):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 3.0))
    draw_response(axes, transistors, model, spread, 20e3, 700e3)
    axes.set_xlim(0, 0.7)
    axes.set_ylim(-1.0, 0.5)
    axes.axvline(0.58, color="tab:orange", lw=0.8, ls="--", label="edge of the ripple band, 580 kHz")
    axes.legend(loc="lower left")
    return save(figure, path, "passband of araleap, transistors at typical over the model or synthesis")


def common_mode_track(waves, vdd, dvdd):
    """Output common mode at the end of each phase 2 after EN, less its settled value (V)."""
    time = waves["time"]
    enables = measure.rising_edges(time, waves["en"], dvdd / 2)
    if enables.size == 0:
        raise MeasureError("EN never rises")
    enable = enables[-1]

    # end of phase 2, as the wake-up bench reads it
    ends = measure.falling_edges(time, waves["clk"], vdd / 2) - wakeup.EARLY_S
    ends = ends[ends > enable]
    if ends.size < 2 * wakeup.SETTLED_PERIODS:
        raise MeasureError(f"only {ends.size} clock periods after EN")
    common = measure.sample(time, waves["cm5"], ends)
    return enable, ends, common - np.mean(common[-wakeup.SETTLED_PERIODS:])


def wakeup_figure(plt, waves, figures, vdd, dvdd, path):
    enable, ends, error = common_mode_track(waves, vdd, dvdd)
    microseconds = (waves["time"] - enable) * 1e6
    release = figures["release_us"]

    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(WIDTH_IN, 4.6), sharex=True,
                                                  gridspec_kw={"height_ratios": [2, 2, 1.2]})
    upper.plot(microseconds, waves["cm5"], color="tab:blue", lw=0.6)
    upper.set_ylabel("output CM (V)")

    middle.plot((ends - enable) * 1e6, 1e3 * error, ".", color="tab:blue", ms=2.5)
    middle.axhspan(-10, 10, color="tab:green", alpha=0.12, lw=0)
    middle.set_ylim(-40, 40)
    middle.set_ylabel("CM error (mV)")

    # logic levels stacked in three lanes
    for lane, (name, level, colour) in enumerate([("en", dvdd, "tab:gray"), ("rst", vdd, "tab:purple"), ("ready", dvdd, "tab:red")]):
        lower.plot(microseconds, 0.8 * waves[name] / level + 1.2 * lane, color=colour, lw=0.8)
    lower.set_yticks([0.4, 1.6, 2.8], ["EN", "RST", "READY"])
    lower.set_ylim(-0.2, 3.4)
    lower.grid(False)
    lower.set_xlabel("time after EN rises (us)")

    for axes in (upper, middle, lower):
        axes.axvline(release, color="black", lw=0.7, ls="--")
    upper.annotate(f"release {release:.2f} us", (release, upper.get_ylim()[0]), xytext=(4, 6),
                   textcoords="offset points", fontsize=7)
    middle.set_xlim(microseconds[0], microseconds[-1])
    return save(figure, path, "wake-up of araleap, output common mode and READY")


def block_diagram(plt, path):
    """Leapfrog of five integrators with the blocks that bias, clock and release them."""
    from matplotlib.patches import FancyArrowPatch, Rectangle

    figure, axes = plt.subplots(figsize=(WIDTH_IN, 3.0))
    axes.set_xlim(0, 112)
    axes.set_ylim(0, 60)
    axes.axis("off")

    def box(x, y, width, height, text, colour="white"):
        axes.add_patch(Rectangle((x, y), width, height, facecolor=colour, edgecolor="black", lw=0.8))
        axes.text(x + width / 2, y + height / 2, text, ha="center", va="center", fontsize=7)

    def arrow(start, end, style="-|>", **options):
        axes.add_patch(FancyArrowPatch(start, end, arrowstyle=style, mutation_scale=7, lw=0.7, **options))

    axes.add_patch(Rectangle((10, 2), 90, 56, facecolor="none", edgecolor="tab:gray", lw=0.8, ls="--"))
    axes.text(12, 55, "araleap", fontsize=7, color="tab:gray", va="top")

    # leapfrog of five integrators
    for stage in range(5):
        box(16 + 16 * stage, 36, 11, 9, f"int{stage + 1}", "#dbe8f6")
        if stage:
            arrow((27 + 16 * (stage - 1), 42.5), (16 + 16 * stage, 42.5))
            arrow((16 + 16 * stage, 38.5), (27 + 16 * (stage - 1), 38.5))
    for first, name in ((0, "C2"), (2, "C4")):
        left, right = 21.5 + 16 * first, 21.5 + 16 * (first + 2)
        axes.plot([left, left, right, right], [45, 50, 50, 45], color="black", lw=0.7)
        axes.text((left + right) / 2, 51, name, ha="center", fontsize=7)
    arrow((2, 40.5), (16, 40.5))
    axes.text(1, 42, "INP, INN", fontsize=7)
    arrow((91, 40.5), (110, 40.5))
    axes.text(101, 42, "OUTP, OUTN", fontsize=7, ha="center")

    # bias, clock and wake-up
    box(16, 20, 26, 9, "bias, VCM divider")
    box(46, 20, 26, 9, "clock generator")
    box(76, 20, 20, 9, "level shifters")
    box(46, 5, 26, 9, "sequencer (DVDD)", "#f3e6d0")
    arrow((29, 29), (29, 36))
    arrow((59, 29), (59, 36))
    axes.text(60, 31.5, "p1, p2, RST, PRE", fontsize=6)
    arrow((72, 9.5), (86, 9.5), style="-")
    arrow((86, 9.5), (86, 20))
    arrow((76, 26), (72, 26))
    axes.plot([2, 52], [17, 17], color="black", lw=0.7)
    arrow((52, 17), (52, 20))
    axes.text(1, 18.5, "CLK", fontsize=7)
    arrow((64, 20), (64, 14))
    arrow((2, 9.5), (46, 9.5))
    axes.text(1, 11, "EN", fontsize=7)
    arrow((72, 6.5), (110, 6.5))
    axes.text(103, 8, "READY", fontsize=7, ha="center")
    return save(figure, path, "block diagram of araleap")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves from recorded runs")
    parser.add_argument("--records", default="build/records", help="folder of the recorded runs")
    parser.add_argument("--doc", default="doc", help="folder for the PNGs")
    parser.add_argument("--response", help="transistor sweep CSV (default RECORDS/response_tt.csv)")
    parser.add_argument("--model", help="model response CSV (default RECORDS/model_sweep.csv)")
    parser.add_argument("--spread", help="model mismatch spread CSV (default RECORDS/model_mismatch.csv)")
    parser.add_argument("--wakeup", help="wake-up samples (default RECORDS/wakeup_tt/spec/wakeup/tt/wakeup.txt)")
    parser.add_argument("--vdd", type=float, default=3.3, help="AVDD of the wake-up run, V")
    parser.add_argument("--dvdd", type=float, default=1.2, help="DVDD of the wake-up run, V")
    parser.add_argument("--diagram-only", action="store_true", help="draw the block diagram alone, which needs no records")
    parser.add_argument("--synthesis-stand-in", action="store_true",
                        help="draw the synthesis response where the model's is missing, and say so in the legend")
    arguments = parser.parse_args(argv)

    records, doc = pathlib.Path(arguments.records), pathlib.Path(arguments.doc)
    response_path = pathlib.Path(arguments.response or records / "response_tt.csv")
    model_path = pathlib.Path(arguments.model or records / "model_sweep.csv")
    spread_path = pathlib.Path(arguments.spread or records / "model_mismatch.csv")
    wakeup_path = pathlib.Path(arguments.wakeup or records / "wakeup_tt" / "spec" / "wakeup" / "tt" / "wakeup.txt")

    if arguments.diagram_only:
        path = block_diagram(pyplot(), doc / "block_diagram.png")
        print(f"plots: wrote {path} ({path.stat().st_size} bytes)")
        return 0

    try:
        transistors = response.read_table(response_path)
        if model_path.is_file() or not arguments.synthesis_stand_in:
            model = read_model(model_path)
        else:
            print(f"plots: {model_path} is missing, the synthesis response stands in for the model")
            model = None
        spread = read_spread(spread_path) if model is not None and spread_path.is_file() else None
        waves, figures = read_wakeup(wakeup_path, arguments.vdd, arguments.dvdd)

        plt = pyplot()
        made = [
            response_figure(plt, transistors, model, spread, doc / "response.png"),
            passband_figure(plt, transistors, model, spread, doc / "passband.png"),
            wakeup_figure(plt, waves, figures, arguments.vdd, arguments.dvdd, doc / "wakeup.png"),
            block_diagram(plt, doc / "block_diagram.png"),
        ]
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    runs = sorted({row["run"] for row in transistors})
    print(f"plots: response from {response_path} ({', '.join(runs)})")
    print(f"plots: model from {model_path if model is not None else 'the synthesis'}, "
          f"spread from {spread_path if spread is not None else 'nowhere (not recorded)'}")
    print(f"plots: wake-up from {wakeup_path} (release {figures['release_us']:.3f} us, "
          f"common mode {figures['cm_error_mv']:.2f} mV)")
    for path in made:
        print(f"plots: wrote {path} ({path.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
