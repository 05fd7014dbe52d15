"""Plots of the datasheet, drawn from the run folders of one signoff run."""

import argparse
import math
import pathlib
import re
import sys

import numpy as np

from . import plots, rawfile, record, residue, spectrum
from .crossed import TableError, corner_names

VREF = 0.9
FULL_SCALE = residue.FULL_SCALE
RESIDUE_LIMITS_PCT = (0.05, 0.1)
NOISE_LIMIT_UV = 110
NOISE_TEMPERATURE = 85

# as the post of the residue bench in signoff/patvel.toml (--skip 6 --expected 27)
SETTLING_CYCLES = 6
HELD_INPUTS = 27

# the differential ac sweep of benches/loop.sp (dec 20 100 1g)
LOOP_START_HZ = 100.0
LOOP_STOP_HZ = 1e9
LOOP_POINTS_PER_DECADE = 20
LOOP_COLUMNS = ["frequency", "tmag", "tph"]

# the tone run of measure/model.py
MODEL_RATE_HZ = 1e6
MODEL_FULL_SCALE = 4096.0

VIEWS = {
    (): "schematic",
    ("ota_cmfb", "ota_core"): "extracted OTA core and CMFB, rest schematic",
}


class DatasheetError(ValueError):
    pass


# run tree

def run_folder(tree, bench, run):
    folder = pathlib.Path(tree, "spec", bench, run)
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing: bench {bench} was not run at {run}")
    return folder


def extracted_cells(folder):
    """Cells that a run simulated from their extraction, from the cells.spice that signoff wrote."""
    path = pathlib.Path(folder, "cells.spice")
    try:
        text = path.read_text()
    except OSError as problem:
        raise DatasheetError(f"can't read {path}: {problem}") from None
    if not text.startswith("* The cells of bench "):
        raise DatasheetError(f"{path} does not start as signoff's cell netlist")
    return tuple(sorted(re.findall(r"(?m)^\* (\S+), extracted by ", text)))


def source(folders):
    views = {extracted_cells(folder) for folder in folders}
    if len(views) != 1:
        raise DatasheetError(f"the runs of one plot differ in their extracted cells: {sorted(views)}")
    cells = views.pop()
    return VIEWS.get(cells, f"extracted {' and '.join(cells)}, rest schematic")


def printed(log, name):
    """The one value printed as 'name = number' in a run log."""
    path = pathlib.Path(log)
    try:
        text = path.read_text(errors="replace")
    except OSError as problem:
        raise DatasheetError(f"can't read {path}: {problem}") from None
    found = re.findall(rf"(?m)^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(.*?)[ \t]*$", text)
    if not found:
        raise DatasheetError(f"{path} prints no {name}")
    if len(found) > 1:
        raise DatasheetError(f"{path} prints {name} {len(found)} times")
    try:
        value = float(found[0].split()[0])
    except (IndexError, ValueError):
        raise DatasheetError(f"{path}: {name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: {name} = {found[0]}")
    return value


# readers

def read_held_inputs(folder):
    """Judged records of one residue run, each with its error against 4 Vin - D Vref."""
    try:
        records = residue.cycle_records(rawfile.read(pathlib.Path(folder, "residue.raw")))
        residue.judge(records, SETTLING_CYCLES, HELD_INPUTS)
    except (rawfile.RawFileError, residue.ResidueError, KeyError) as problem:
        raise DatasheetError(f"residue run {folder}: {problem}") from None
    return records[SETTLING_CYCLES:]


def read_transfer(tree, corners):
    folder = run_folder(tree, "residue", "tt")
    records = read_held_inputs(folder)
    return {"vin": np.array([record["vin"] for record in records]),
            "residue": np.array([record["residue"] for record in records]),
            "source": source([folder])}


def read_residue_error(tree, corners):
    folders = {corner: run_folder(tree, "residue", corner) for corner in corners}
    series = {}
    for corner, folder in folders.items():
        records = read_held_inputs(folder)
        series[corner] = (np.array([record["vin"] for record in records]),
                          np.array([record["error"] for record in records]))
    return {"series": series, "source": source(folders.values())}


def loop_gain(path):
    """Frequency, magnitude (dB) and phase (deg) of the differential loop gain as the loop bench wrote them."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as problem:
        raise DatasheetError(f"can't read {path}: {problem}") from None
    if not lines or lines[0].split() != LOOP_COLUMNS:
        raise DatasheetError(f"{path} does not start with the columns {' '.join(LOOP_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            row = []
        if len(row) != len(LOOP_COLUMNS) or not all(map(math.isfinite, row)):
            raise DatasheetError(f"{path} line {number} is not three numbers: {line!r}")
        rows.append(row)
    table = np.array(rows).reshape(-1, len(LOOP_COLUMNS))
    frequency, magnitude, phase = table.T
    points = round(LOOP_POINTS_PER_DECADE * math.log10(LOOP_STOP_HZ / LOOP_START_HZ)) + 1
    if len(frequency) != points:
        raise DatasheetError(f"{path} holds {len(frequency)} frequencies where the sweep has {points}")
    if not (math.isclose(frequency[0], LOOP_START_HZ, rel_tol=1e-6)
            and math.isclose(frequency[-1], LOOP_STOP_HZ, rel_tol=1e-6) and np.all(np.diff(frequency) > 0)):
        raise DatasheetError(f"{path} does not sweep {LOOP_START_HZ:g} to {LOOP_STOP_HZ:g} Hz in order")
    if np.any(magnitude <= 0):
        raise DatasheetError(f"{path} holds a magnitude that is not positive")
    return {"frequency": frequency, "gain_db": 20 * np.log10(magnitude), "phase_deg": phase}


def read_loop(tree, corners):
    folders = {corner: run_folder(tree, "loop", corner) for corner in corners}
    series = {}
    for corner, folder in folders.items():
        series[corner] = loop_gain(folder / "loop_gain.txt")
        series[corner]["margin_deg"] = printed(folder / "run.log", "pm_diff_deg")
    return {"series": series, "source": source(folders.values())}


def temperature(log):
    """The one temperature, in C, at which ngspice ran every analysis of a log."""
    path = pathlib.Path(log)
    try:
        text = path.read_text(errors="replace")
    except OSError as problem:
        raise DatasheetError(f"can't read {path}: {problem}") from None
    found = set(re.findall(r"(?m)^Doing analysis at TEMP = (\S+) and TNOM", text))
    if len(found) != 1:
        raise DatasheetError(f"{path} names {len(found)} analysis temperatures, not one")
    try:
        value = float(found.pop())
    except ValueError:
        raise DatasheetError(f"{path}: garbled analysis temperature") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: analysis temperature {value}")
    return value


def noise_figures(log):
    """OTA, sampling kT/C and total input noise in uV rms, printed by the noise bench, and its temperature."""
    values = {name: printed(log, name) for name in ("ota_uv", "ktc_uv", "input_uv")}
    if not math.isclose(values["input_uv"], math.hypot(values["ota_uv"], values["ktc_uv"]), rel_tol=1e-3):
        raise DatasheetError(f"{log}: input_uv {values['input_uv']:g} is not the root sum of squares "
                             f"of ota_uv {values['ota_uv']:g} and ktc_uv {values['ktc_uv']:g}")
    values["temp_c"] = temperature(log)
    return values


def read_noise(tree, corners):
    folders = {corner: run_folder(tree, "noise", f"{corner}_temp_{NOISE_TEMPERATURE}") for corner in corners}
    return {"series": {corner: noise_figures(folder / "run.log") for corner, folder in folders.items()},
            "source": source(folders.values())}


# drawing

def new_figure(title, line):
    from matplotlib.figure import Figure

    figure = Figure(figsize=plots.SIZE_INCHES, dpi=plots.DPI)
    figure.suptitle(title, fontsize=12)
    below = plots.caption(figure, line)
    figure.subplots_adjust(left=0.1, right=0.9, top=0.9, bottom=below + 0.11)
    return figure


def caption(data, run, extra=""):
    return f"{extra} Source: {data['source']}. Run: {run}. Drawn by measure/datasheet.py.".strip()


def draw_transfer(data, run):
    figure = new_figure("Residue transfer at tt", caption(data, run))
    axes = figure.add_subplot()
    edges = [-VREF, *(fraction * VREF for fraction in residue.THRESHOLD_FRACTIONS), VREF]
    for index, (low, high) in enumerate(zip(edges, edges[1:])):
        code = index - 3
        vin = np.array([low, high])
        axes.plot(vin, 4 * vin - code * VREF, color="0.5", linewidth=1,
                  label="ideal, 4 Vin - D x 0.9 V" if index == 0 else None)
    for index, threshold in enumerate(edges[1:-1]):
        axes.axvline(threshold, color="0.6", linestyle=":", linewidth=1,
                     label="thresholds, 1/8, 3/8, 5/8 of 0.9 V" if index == 0 else None)
    axes.plot(data["vin"], data["residue"], "o", markersize=4, color="C0", label="measured, held inputs")
    axes.set_xlabel("Vin, differential (V)")
    axes.set_ylabel("Vres, differential (V)")
    axes.set_xlim(-1.0, 1.0)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=plots.TEXT_POINTS)
    return figure


def draw_residue_error(data, run):
    figure = new_figure("Residue error against the ideal transfer", caption(data, run))
    axes = figure.add_subplot()
    # one line a code D, so none is drawn across a threshold, where the residue jumps
    thresholds = np.array(residue.THRESHOLD_FRACTIONS) * VREF
    for index, (corner, (vin, error)) in enumerate(data["series"].items()):
        order = np.argsort(vin)
        vin, error = vin[order], 100 * error[order] / FULL_SCALE
        code = np.searchsorted(thresholds, vin)
        for number, start in enumerate(np.flatnonzero(np.diff(code, prepend=-1))):
            end = start + np.count_nonzero(code == code[start])
            axes.plot(vin[start:end], error[start:end], "o-", markersize=3, linewidth=0.8, color=f"C{index}",
                      label=corner if number == 0 else None)
    for limit, style in zip(RESIDUE_LIMITS_PCT, ("--", "-")):
        for sign in (1, -1):
            axes.axhline(sign * limit, color="C3", linestyle=style, linewidth=0.8)
        axes.annotate(f"{limit:g} %FS", (0.99, limit), xycoords=("axes fraction", "data"),
                      ha="right", va="bottom", fontsize=plots.TEXT_POINTS, color="C3")
    largest = max(float(np.max(np.abs(error))) for _, error in data["series"].values())
    span = max(0.12, 110 * largest / FULL_SCALE)
    axes.set_ylim(-span, span)
    axes.set_xlabel("Vin, differential (V)")
    axes.set_ylabel("Vres - ideal (%FS of 1.8 V)")
    to_mv = (lambda pct: pct * FULL_SCALE * 10, lambda mv: mv / (FULL_SCALE * 10))
    axes.secondary_yaxis("right", functions=to_mv).set_ylabel("Vres - ideal (mV)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower left", fontsize=plots.TEXT_POINTS, ncol=len(data["series"]))
    return figure


def draw_loop(data, run):
    figure = new_figure("Differential loop gain in the amplification phase", caption(data, run))
    magnitude, phase = figure.subplots(2, 1, sharex=True)
    for corner, series in data["series"].items():
        label = f"{corner}, margin {series['margin_deg']:.1f} deg"
        magnitude.semilogx(series["frequency"], series["gain_db"], linewidth=1, label=label)
        phase.semilogx(series["frequency"], series["phase_deg"], linewidth=1)
    magnitude.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.3)
    magnitude.legend(loc="lower left", fontsize=plots.TEXT_POINTS)
    return figure


def draw_noise(data, run):
    note = ("Input-referred rms, an estimate from .noise in phase 2 plus the sampling kT/C, which add in "
            "quadrature. Each run takes its corner's process, supply and passives at the temperature under its name.")
    figure = new_figure("Input-referred noise", caption(data, run, note))
    axes = figure.add_subplot()
    parts = (("ota_uv", "phase 2 network, .noise over 4"), ("ktc_uv", "sampling kT/C"), ("input_uv", "total"))
    names = list(data["series"])
    width = 0.8 / len(parts)
    for index, (key, label) in enumerate(parts):
        positions = np.arange(len(names)) + (index - 1) * width
        bars = axes.bar(positions, [data["series"][name][key] for name in names], width, label=label)
        axes.bar_label(bars, fmt="%.1f", fontsize=plots.TEXT_POINTS)
    axes.axhline(NOISE_LIMIT_UV, color="C3", linewidth=1, label=f"limit {NOISE_LIMIT_UV} uV")
    axes.set_xticks(np.arange(len(names)), [f"{name}\n{data['series'][name]['temp_c']:g} C" for name in names])
    axes.set_ylabel("noise (uV rms)")
    axes.set_ylim(0, NOISE_LIMIT_UV * 1.4)
    axes.legend(loc="upper left", fontsize=plots.TEXT_POINTS, ncol=2)
    return figure


# model, tt: the tone record of the model bench

class Drawn:
    """A plot of measure/plots.py, which draws and saves in one call."""

    def __init__(self, draw, result, note):
        self.draw, self.result, self.note = draw, result, note

    def savefig(self, path, dpi=None):
        self.draw(self.result, path, self.note)


def read_model_spectrum(tree, corners):
    folder = run_folder(tree, "model", "tt")
    try:
        result = spectrum.analyse(record.read(folder / "codes.txt"), MODEL_RATE_HZ, MODEL_FULL_SCALE, "coherent")
    except (record.RecordError, spectrum.SpectrumError) as problem:
        raise DatasheetError(f"model run {folder}: {problem}") from None
    return {"result": result,
            "source": f"real-number model, parameters from the tt block runs ({source([folder])})"}


def draw_model_spectrum(data, run):
    note = f"Model output into an ideal 10-bit back end. Source: {data['source']}. Run: {run}."
    return Drawn(plots.spectrum, data["result"], note)


# file, reader of the run tree, drawing
# The model's INL and DNL need a record too long for CI, so make linearity draws them.
PLOTS = [
    ("residue_transfer.png", read_transfer, draw_transfer),
    ("residue_error.png", read_residue_error, draw_residue_error),
    ("loop_gain.png", read_loop, draw_loop),
    ("noise.png", read_noise, draw_noise),
    ("model_spectrum.png", read_model_spectrum, draw_model_spectrum),
]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.datasheet", description=__doc__)
    parser.add_argument("tree", help="folder of the run, e.g. build/signoff/patvel, holding spec/BENCH/RUN")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    parser.add_argument("--run", required=True, help="which run made the folders, printed on every plot")
    parser.add_argument("--config", default="signoff/patvel.toml", help="configuration whose corners are drawn")
    parser.add_argument("--root", default=".")
    parser.add_argument("--corners", help="corners to draw, with commas, in place of the configuration's")
    arguments = parser.parse_args(argv)
    if arguments.corners is None:
        try:
            corners = corner_names(arguments.config, arguments.root)
        except TableError as problem:
            print(f"datasheet: {problem}", file=sys.stderr)
            return 1
    else:
        corners = [name for name in arguments.corners.split(",") if name]
    if not arguments.run.strip() or not corners:
        print("datasheet: --run must name the run and --corners at least one corner", file=sys.stderr)
        return 1
    if not pathlib.Path(arguments.tree, "spec").is_dir():
        print(f"datasheet: {arguments.tree} has no spec folder", file=sys.stderr)
        return 1

    # read everything before drawing, so a bad run leaves no plots behind
    try:
        read = [(name, draw, reader(arguments.tree, corners)) for name, reader, draw in PLOTS]
    except DatasheetError as problem:
        print(f"datasheet: {problem}", file=sys.stderr)
        return 1
    try:
        import matplotlib
    except ImportError:
        print("datasheet: matplotlib is missing (python3 -m pip install matplotlib)", file=sys.stderr)
        return 1
    matplotlib.use("Agg")

    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, draw, data in read:
        draw(data, arguments.run).savefig(out / name, dpi=100)
        print(f"wrote {out / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
