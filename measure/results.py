"""Results table of the datasheet, from the values.csv of one signoff run."""

import argparse
import collections
import math
import pathlib
import re
import sys

from .crossed import TableError, configuration, limit, records

BEGIN = "<!-- results table: written by python3 -m measure.results, do not edit by hand -->"
END = "<!-- end of results table -->"
MODEL_BEGIN = "<!-- model parameters: written by python3 -m measure.results, do not edit by hand -->"
MODEL_END = "<!-- end of model parameters -->"

# model parameters as the datasheet shows them: name, unit, scale, digits
PARAMETERS = (("gain", "", 1, 6), ("dac_gain", "", 1, 6), ("cubic", "1/V²", 1, 3), ("memory", "", 1, 3),
              ("offset", "mV", 1e3, 3), ("slew_v_per_ns", "V/ns", 1, 4), ("tau_ns", "ns", 1, 3),
              ("latch_tau_ns", "ns", 1, 3), ("noise_uv", "uV", 1, 3))
WHERE = re.compile(r"^(?P<corner>\w+?)(?: sample (?P<sample>\d+))?(?: (?P<condition>\w+=\S+))?"
                   r"(?:, (?P<statistic>sigma|mean|sigma/mean|3sigma) of (?P<count>\d+) samples)?$")


class Statistic(collections.namedtuple("Statistic", "kind count value")):
    """A row judged on one statistic of its mismatch samples, such as their sigma."""

# what each bench simulates, besides the cells that a run names as extracted
LOGIC = {"encoder": "logic, Icarus", "flow": "routed layout, OpenROAD"}


def read_values(path):
    """{row: {corner: value}} and {row: [sample values] or Statistic}, from values.csv."""
    corners, samples = {}, {}
    for number, record in enumerate(records(path), 2):
        try:
            found = WHERE.match(record["where"].strip())
            value = float(record["value"])
            name = record["row"].strip()
        except (KeyError, AttributeError, TypeError, ValueError):
            raise TableError(f"{path} line {number} is not row,where,value: {record}") from None
        if not found or not name:
            raise TableError(f"{path} line {number}: can't read where {record.get('where')!r}")
        if not math.isfinite(value):
            raise TableError(f"{path} line {number} holds {record['value']}")
        if found["statistic"]:
            if name in samples:
                raise TableError(f"{path} line {number}: row {name} has a statistic beside other samples")
            samples[name] = Statistic(found["statistic"], int(found["count"]), value)
        elif found["sample"]:
            if isinstance(samples.get(name), Statistic):
                raise TableError(f"{path} line {number}: row {name} has a statistic beside other samples")
            samples.setdefault(name, []).append(value)
        else:
            corners.setdefault(name, {})[found["corner"]] = value
    if not corners and not samples:
        raise TableError(f"{path} holds no figures")
    return corners, samples


def extracted(folder):
    """Cells that the runs of one bench simulated from their extraction."""
    names = set()
    for netlist in sorted(pathlib.Path(folder).glob("*/cells.spice")):
        names |= set(re.findall(r"(?m)^\* (\S+), extracted by ", netlist.read_text()))
    return sorted(names)


def source(spec_folder, figure):
    bench, name = figure.split(".", 1)
    if bench in LOGIC:
        return LOGIC[bench]
    folder = pathlib.Path(spec_folder, bench)
    if not folder.is_dir():
        raise TableError(f"{folder} is missing: bench {bench} was not run")
    cells = extracted(folder)
    view = "extracted OTA core and CMFB" if cells == ["ota_cmfb", "ota_core"] else (
        "extracted " + " and ".join(cells) if cells else "schematic")
    if bench != "model":
        return view
    # agreement_pct sets the model against the stage; every other figure is the model's own
    if name == "agreement_pct":
        return f"model against the stage, {view}"
    return f"model alone, parameters from the {view}"


def verdict(row, values):
    meets = all(("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
                for value in values)
    status = "met" if meets else "missed"
    return status + (" (stretch)" if row.get("stretch") else "")


def render(rows, corners, samples, spec_folder, corner_names):
    header = ["Row", "Limit", *corner_names, "Mismatch samples", "Status", "Source"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for name, row in rows.items():
        at_corners = corners.get(name, {})
        in_samples = samples.get(name, [])
        if not at_corners and not in_samples:
            raise TableError(f"row {name} has no figure in the run")
        cells = [f"{at_corners[corner]:.4g}" if corner in at_corners else "" for corner in corner_names]
        spread = ""
        if isinstance(in_samples, Statistic):
            spread = f"{in_samples.kind} {in_samples.value:.4g} of {in_samples.count}"
            in_samples = [in_samples.value]
        elif in_samples:
            spread = f"{min(in_samples):.4g} to {max(in_samples):.4g} ({len(in_samples)})"
        every = [*at_corners.values(), *in_samples]
        lines.append("| " + " | ".join([name, limit(row), *cells, spread, verdict(row, every),
                                        source(spec_folder, row["figure"])]) + " |")
    return "\n".join(lines)


def read_parameters(path):
    """{name: value} of a model_parameters.txt, thresholds and latch delays as lists."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as problem:
        raise TableError(f"can't read {path}: {problem}") from None
    values = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            name, text = line.split()
            values[name] = float(text)
        except ValueError:
            raise TableError(f"{path} line {number} is not 'name value': {line!r}") from None
    values["thresholds_mv"] = [1e3 * values.pop(f"threshold{k}", math.nan) for k in range(1, 7)]
    missing = [name for name, *_ in PARAMETERS if name not in values]
    if missing or any(math.isnan(value) for value in values["thresholds_mv"]):
        raise TableError(f"{path} lacks {', '.join(missing) or 'a threshold'}")
    return values


def render_parameters(spec_folder, corner_names):
    found = {corner: read_parameters(pathlib.Path(spec_folder, "model", corner, "model_parameters.txt"))
             for corner in corner_names}
    lines = ["| Parameter | Unit | " + " | ".join(corner_names) + " |", "|" + "---|" * (len(corner_names) + 2)]
    for name, unit, scale, digits in PARAMETERS:
        lines.append(f"| {name} | {unit} | " + " | ".join(f"{scale * found[corner][name]:.{digits}g}"
                                                         for corner in corner_names) + " |")
    lines.append("| slew_v_per_ns × tau_ns | V | " + " | ".join(
        f"{found[corner]['slew_v_per_ns'] * found[corner]['tau_ns']:.3f}" for corner in corner_names) + " |")
    lines.append("| thresholds | mV | " + " | ".join(
        " ".join(f"{value:.1f}" for value in found[corner]["thresholds_mv"]) for corner in corner_names) + " |")
    return "\n".join(lines)


def replace(document, table, run, begin=BEGIN, end=END):
    text = pathlib.Path(document).read_text()
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise TableError(f"{document} has no single marked table to replace")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    block = f"{begin}\nFigures of {run}.\n\n{table}\n{end}"
    pathlib.Path(document).write_text(head + block + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.results", description=__doc__)
    parser.add_argument("run_folder", help="folder of the signoff run, e.g. build/signoff/patvel")
    parser.add_argument("--config", default="signoff/patvel.toml")
    parser.add_argument("--document", default="doc/datasheet.md")
    parser.add_argument("--run", required=True, help="which run made the figures")
    parser.add_argument("--root", default=".")
    options = parser.parse_args(argv)
    try:
        corner_list, rows = configuration(options.config, options.root)
        spec = pathlib.Path(options.run_folder, "spec")
        corners, samples = read_values(spec / "values.csv")
        replace(options.document, render(rows, corners, samples, spec, list(corner_list)), options.run)
        replace(options.document, render_parameters(spec, list(corner_list)), options.run, MODEL_BEGIN, MODEL_END)
    except TableError as problem:
        print(f"results: {problem}", file=sys.stderr)
        return 1
    print(f"wrote the results and model tables of {options.document}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
