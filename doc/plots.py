"""Datasheet plots from run folders."""

import argparse
import math
import os
import sys
import tempfile
import textwrap
import tomllib
from pathlib import Path

# Give matplotlib a configuration folder it can write
# CI runs with an empty HOME, where matplotlib can't keep its font cache.
if not os.environ.get("MPLCONFIGDIR"):
    MATPLOTLIB_FOLDER = tempfile.TemporaryDirectory(prefix="matplotlib-")
    os.environ["MPLCONFIGDIR"] = MATPLOTLIB_FOLDER.name

import matplotlib  # noqa: E402
import numpy  # noqa: E402

matplotlib.use("Agg")
from matplotlib.figure import Figure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rollcheck import converter, enob, waves  # noqa: E402

import results  # noqa: E402

CONFIG = ROOT / "signoff" / "rollcheck.toml"
CORNERS = ["tt", "ss", "ss_cold", "ff"]
NETLISTS = {"schematic": "schematic", "layout": "extracted layout", "model": "model"}

# Model records and the tone they hold
MODEL_BINS = [31, 63, 127, 255, 511, 757, 1023]
MODEL_POINTS = 2048
SAMPLE_RATE_MHZ = 1000.0
TONE_CENTRE = 0.86
TONE_AMPLITUDE = 0.151
FIRST_THRESHOLD = 0.72
LSB = 0.02
FLOOR_DBFS = -80.0

# Picture size and colours
SIZE = (8.0, 5.0)
DPI = 100
DATA = "#2060c0"
ALERT = "#c03020"
GRID = "#d8d8d8"


class PlotError(ValueError):
    """A run folder does not hold what a plot needs."""


def new_figure(title, lines, panels=1):
    """A figure with its title, the lines that name the runs, and its panels side by side."""
    lines = [wrapped for line in lines for wrapped in textwrap.wrap(line, 118)]
    figure = Figure(figsize=SIZE, dpi=DPI)
    figure.text(0.02, 0.965, title, ha="left", va="top", fontsize=12, fontweight="bold")
    figure.text(0.02, 0.905, "\n".join(lines), ha="left", va="top", fontsize=8.5, linespacing=1.4)
    top = 0.84 - 0.035 * len(lines)
    figure.subplots_adjust(left=0.09, right=0.97, bottom=0.12, top=top, wspace=0.28)
    axes = figure.subplots(1, panels, squeeze=False)[0]
    for panel in axes:
        panel.grid(axis="y", color=GRID, linewidth=0.8)
        panel.set_axisbelow(True)
        panel.tick_params(labelsize=8.5)
    return figure, list(axes), lines


def save(figure, out, title, lines):
    path = Path(out)
    path.parent.mkdir(parents=True, exist_ok=True)
    metadata = {"Title": "\n".join([title, *lines]), "Software": None}
    figure.savefig(path, dpi=DPI, metadata=metadata)
    print(f"plots: wrote {path}")


def limit_line(axes, limit, label):
    axes.axhline(limit, color=ALERT, linestyle="--", linewidth=1.2)
    axes.annotate(label, (1, limit), xycoords=("axes fraction", "data"), xytext=(-4, 3),
                  textcoords="offset points", ha="right", va="bottom", fontsize=8, color=ALERT)


def values_rows(run):
    """Rows of a run's spec/values.csv as (row, corner) to (value, netlist)."""
    try:
        lines = results.read_values(run)
    except results.ResultsError as error:
        raise PlotError(str(error)) from None
    return {(row, where): (value, netlist) for row, where, value, netlist in lines}


def run_name(run, name=None):
    return name or str(Path(run).resolve())


def netlist_name(run, netlist):
    """What a run simulated, naming the array's extraction where its decks hold one."""
    if netlist == "schematic":
        for cells in Path(run).glob("spec/*/*/cells.spice"):
            if "extracted" in cells.read_text()[:400]:
                return "extracted array, other blocks schematic"
    return NETLISTS.get(netlist, netlist)


def corner_dvdd(deck):
    """The encoder supply that a run's deck was given."""
    try:
        lines = Path(deck).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"{deck}: {error.strerror}") from None
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".param" and words[1].startswith("dvdd="):
            return float(words[1].split("=", 1)[1])
    raise PlotError(f"{deck}: no .param dvdd line")


def spec_minimum(name):
    """The least value that a row allows, from the configuration and its locked limits."""
    config = tomllib.loads(CONFIG.read_text())
    files = [config]
    if "include" in config:
        files.append(tomllib.loads((ROOT / config["include"]).read_text()))
    for contents in files:
        for row in contents.get("spec", []):
            if row.get("name") == name and "min" in row:
                return float(row["min"])
    raise PlotError(f"no row {name} with a minimum in {CONFIG.name}")


def read_table(path):
    print(f"plots: reading {path}")
    try:
        return waves.read_table(path)
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    except waves.WaveError as error:
        raise PlotError(str(error)) from None


def spectrum_levels(codes):
    """Power of each bin in dBFS, a full-scale sine being 8 LSB in amplitude, no lower than the floor."""
    power = enob.spectrum(codes)
    return numpy.maximum(FLOOR_DBFS, 10 * numpy.log10(numpy.maximum(power, 1e-30) / 32.0))


def spectrum_plot(run, corner, out, name=None):
    folder = Path(run) / "spec" / "converter" / corner
    table = read_table(folder / "converter.txt")
    codes = converter.take_record(table, corner_dvdd(folder / "run.sp")).codes
    value, netlist = values_rows(run).get(("enob", corner), (None, None))
    if value is None:
        raise PlotError(f"{run}: no enob row at {corner} in spec/values.csv")
    bits = enob.enob(codes, converter.TONE_BIN)
    levels = spectrum_levels(codes)

    # Draw the bins, the tone in red
    title = f"Output spectrum at the Nyquist tone (bin {converter.TONE_BIN})"
    lines = [f"Run {run_name(run, name)}, {corner}, {netlist_name(run, netlist)}",
             f"ENOB {bits:.2f} bit from the codes, {value:.2f} bit in values.csv"]
    figure, (axes,), lines = new_figure(title, lines)
    bins = range(1, len(levels))
    colours = [ALERT if bin_index == converter.TONE_BIN else DATA for bin_index in bins]
    axes.bar(bins, levels[1:] - FLOOR_DBFS, bottom=FLOOR_DBFS, width=0.6, color=colours)
    axes.set_xlim(0, converter.RECORD // 2 + 1)
    axes.set_ylim(FLOOR_DBFS, 5)
    axes.set_xticks(range(0, converter.RECORD // 2 + 1, 4))
    axes.set_yticks(range(-80, 1, 20))
    axes.set_xlabel(f"Bin of the {converter.RECORD}-point record ({SAMPLE_RATE_MHZ / converter.RECORD:.1f} MHz each)")
    axes.set_ylabel("dBFS")
    save(figure, out, title, lines)


# Rows of the corner plot with their label, scale step and number style
CORNER_PANELS = [("enob", "ENOB (bit)", 0.1, "{:.2f}"), ("tone_gain", "Tone gain (V/V)", 0.02, "{:.3f}")]


def corners_plot(runs, out, name=None):
    rows = {}
    netlists = set()
    for run in runs:
        print(f"plots: reading {Path(run) / 'spec' / 'values.csv'}")
        run_rows = values_rows(run)
        rows.update(run_rows)
        netlists.update(netlist_name(run, netlist) for (row, _), (_, netlist) in run_rows.items()
                        if row in ("enob", "tone_gain"))
    corners = [corner for corner in CORNERS if ("enob", corner) in rows or ("tone_gain", corner) in rows]
    if not corners:
        raise PlotError("no enob or tone_gain row in the runs' spec/values.csv")

    title = "ENOB and tone gain at each corner, Nyquist tone, 64 points"
    names = ", ".join(sorted({run_name(run, name) for run in runs}))
    lines = [f"Run {names}, {' and '.join(sorted(netlists))}"]
    figure, panels, lines = new_figure(title, lines, len(CORNER_PANELS))
    for axes, (row, label, step, style) in zip(panels, CORNER_PANELS):
        limit = spec_minimum(row)
        values = [rows[row, corner][0] for corner in corners if (row, corner) in rows]
        if not values:
            raise PlotError(f"no {row} row in the runs' spec/values.csv")

        # Fit the scale to the values and the limit
        low = math.floor((min(values + [limit]) - step) / step) * step
        high = math.ceil((max(values + [limit]) + step) / step) * step

        # Draw the limit and each corner's value
        limit_line(axes, limit, f"min {limit:g}")
        for index, corner in enumerate(corners):
            if (row, corner) not in rows:
                continue
            value = rows[row, corner][0]
            axes.plot(index, value, "s", markersize=8, color=DATA if value >= limit else ALERT)
            axes.annotate(style.format(value), (index, value), xytext=(0, 8), textcoords="offset points",
                          ha="center", fontsize=8)
        axes.set_xticks(range(len(corners)), corners)
        axes.set_xlim(-0.5, len(corners) - 0.5)
        axes.set_ylim(low, high)
        axes.set_xlabel("Corner")
        axes.set_title(label, loc="left", fontsize=10)
    save(figure, out, title, lines)


def model_folder(run, corner):
    folder = Path(run) / "spec" / "model" / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no model run at {corner}")
    return folder


def model_records(run, corner):
    """The model's 2048-point DOUT records of a run, by tone bin."""
    folder = model_folder(run, corner)
    records = {}
    for tone_bin in MODEL_BINS:
        path = folder / f"enob_{tone_bin}_record.txt"
        print(f"plots: reading {path}")
        try:
            codes = enob.read_record(path)
        except OSError as error:
            raise PlotError(f"{path}: {error.strerror}") from None
        except enob.RecordError as error:
            raise PlotError(str(error)) from None
        if len(codes) != MODEL_POINTS:
            raise PlotError(f"{path}: {len(codes)} codes, not {MODEL_POINTS}")
        records[tone_bin] = codes
    return records


def frequency_plot(model_run, converter_runs, corner, out, name=None):
    records = model_records(model_run, corner)
    model = [(tone_bin / MODEL_POINTS * SAMPLE_RATE_MHZ, enob.enob(codes, tone_bin)) for tone_bin, codes in records.items()]
    transistors = []
    for run in converter_runs:
        value, netlist = values_rows(run).get(("enob", corner), (None, None))
        if value is None:
            raise PlotError(f"{run}: no enob row at {corner} in spec/values.csv")
        mhz = converter.TONE_BIN / converter.RECORD * SAMPLE_RATE_MHZ
        transistors.append((mhz, value, netlist_name(run, netlist), run_name(run, name)))

    title = f"ENOB against input frequency at {corner}"
    lines = [f"Line: model, {MODEL_POINTS} points, run {run_name(model_run, name)}"]
    lines += [f"Squares: {netlist}, {converter.RECORD} points, run {run}" for _, _, netlist, run in transistors]
    figure, (axes,), lines = new_figure(title, lines)

    # Draw the model's curve and the transistor points
    limit = spec_minimum("enob")
    limit_line(axes, limit, f"min {limit:g} ({converter.RECORD} points, transistors)")
    axes.plot([mhz for mhz, _ in model], [bits for _, bits in model], "-s", color=DATA, markersize=4, linewidth=1.8)
    for mhz, bits, _, _ in transistors:
        axes.plot(mhz, bits, "s", markersize=8, color=ALERT)
        axes.annotate(f"{bits:.2f}", (mhz, bits), xytext=(-8, 6), textcoords="offset points",
                      ha="right", fontsize=8, color=ALERT)
    every = [bits for _, bits in model] + [bits for _, bits, _, _ in transistors]
    axes.set_xlim(0, SAMPLE_RATE_MHZ / 2 + 10)
    axes.set_ylim(min(3.0, math.floor(min(every) * 5 - 1) / 5), max(4.2, math.ceil(max(every) * 5 + 1) / 5))
    axes.set_xlabel("Input frequency (MHz)")
    axes.set_ylabel("ENOB (bit)")
    save(figure, out, title, lines)


def transition_levels(records):
    """Code transition levels from the sine histogram of the records, endpoint fitted."""
    counts = [0] * 16
    for codes in records.values():
        for code in codes:
            counts[code] += 1
    total = sum(counts)
    if min(counts) == 0:
        raise PlotError("a code never occurs in the records, so the histogram gives no levels")
    levels = []
    cumulative = 0
    for code in range(15):
        cumulative += counts[code]
        levels.append(TONE_CENTRE - TONE_AMPLITUDE * math.cos(math.pi * cumulative / total))

    # Fit a line through the end transitions
    step = (levels[-1] - levels[0]) / 14
    dnl = [(levels[code + 1] - levels[code]) / step - 1 for code in range(14)]
    inl = [(levels[code] - (levels[0] + code * step)) / step for code in range(15)]
    return levels, dnl, inl, total


def linearity_plot(model_run, corner, out, name=None):
    records = model_records(model_run, corner)
    levels, dnl, inl, total = transition_levels(records)

    title = f"DNL and INL at {corner}, model, sine histogram of {total} samples"
    lines = [f"Run {run_name(model_run, name)}, endpoint fit"]
    figure, panels, lines = new_figure(title, lines, 2)

    # Draw DNL of codes 1 to 14 and INL of the 15 transitions
    for axes, (label, values) in zip(panels, [("DNL (LSB)", dnl), ("INL (LSB)", inl)]):
        span = max(0.5, math.ceil(max(abs(value) for value in values) * 10 + 1) / 10)
        axes.bar(range(1, len(values) + 1), values, width=0.6, color=DATA)
        axes.axhline(0, color="black", linewidth=0.8)
        worst = max(values, key=abs)
        axes.text(0.03, 0.95, f"worst {worst:+.2f}", transform=axes.transAxes, ha="left", va="top", fontsize=9)
        axes.set_xlim(0, 16)
        axes.set_ylim(-span, span)
        axes.set_xticks(range(0, 17, 4))
        axes.set_xlabel("Code")
        axes.set_title(label, loc="left", fontsize=10)
    save(figure, out, title, lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from signoff sim run folders")
    parser.add_argument("--name", help="words that name the runs in the titles, in place of their folders")
    commands = parser.add_subparsers(dest="plot", required=True)
    spectrum = commands.add_parser("spectrum", help="output spectrum of a converter run at the Nyquist tone")
    spectrum.add_argument("run", help="the --out folder of a signoff sim converter run")
    spectrum.add_argument("--corner", default="tt")
    spectrum.add_argument("--out", default="build/plots/spectrum.png")
    corners = commands.add_parser("corners", help="ENOB and tone gain at each corner of converter runs")
    corners.add_argument("runs", nargs="+", help="--out folders of signoff sim converter runs")
    corners.add_argument("--out", default="build/plots/corners.png")
    frequency = commands.add_parser("frequency", help="model ENOB against input frequency, with transistor points")
    frequency.add_argument("model_run", help="the --out folder of a signoff sim model run")
    frequency.add_argument("converter_runs", nargs="*", help="--out folders of converter runs at the same corner")
    frequency.add_argument("--corner", default="tt")
    frequency.add_argument("--out", default="build/plots/frequency.png")
    linearity = commands.add_parser("linearity", help="model DNL and INL from the sine histogram of its records")
    linearity.add_argument("model_run", help="the --out folder of a signoff sim model run")
    linearity.add_argument("--corner", default="tt")
    linearity.add_argument("--out", default="build/plots/linearity.png")
    args = parser.parse_args(argv)
    try:
        if args.plot == "spectrum":
            spectrum_plot(args.run, args.corner, args.out, args.name)
        elif args.plot == "frequency":
            frequency_plot(args.model_run, args.converter_runs, args.corner, args.out, args.name)
        elif args.plot == "linearity":
            linearity_plot(args.model_run, args.corner, args.out, args.name)
        else:
            corners_plot(args.runs, args.out, args.name)
    except (OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
