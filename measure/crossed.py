"""Table of the crossed corners from the folder of one `signoff sim` run."""

import argparse
import csv
import math
import pathlib
import sys
import textwrap
import tomllib


class TableError(ValueError):
    pass


def configuration(path, root):
    """Corners and [[spec]] rows of a configuration and everything it includes."""
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise TableError(f"can't read {path}: {problem}") from None
    corners, rows = {}, {}
    if "include" in data:
        for included in [data["include"]] if isinstance(data["include"], str) else data["include"]:
            more_corners, more_rows = configuration(pathlib.Path(root) / included, root)
            corners |= more_corners
            rows |= more_rows
    for corner in data.get("corner", []):
        if corner["name"] in corners:
            raise TableError(f"{path} defines corner {corner['name']} again")
        corners[corner["name"]] = corner
    rows |= {row["name"]: row for row in data.get("spec", [])}
    return corners, rows


def corner_names(path, root="."):
    """Names of every corner of a configuration, the included files' first."""
    return list(configuration(path, root)[0])


def judged(rows):
    """Rows that a crossing can judge: every corner, no samples."""
    return {name: row for name, row in rows.items()
            if "corners" not in row and "samples" not in row}


def records(path):
    """The rows of a run's values.csv as dictionaries."""
    path = pathlib.Path(path)
    try:
        with path.open(newline="") as handle:
            return list(csv.DictReader(handle))
    except OSError as problem:
        raise TableError(f"can't read {path}: {problem}") from None


def values(path):
    """{(row, corner): value} from a run's values.csv."""
    path = pathlib.Path(path)
    lines = records(path)
    found = {}
    for number, record in enumerate(lines, 2):
        try:
            where = record["where"].split()[0]
            value = float(record["value"])
        except (KeyError, AttributeError, IndexError, TypeError, ValueError):
            raise TableError(f"{path} line {number} is not row,where,value: {record}") from None
        if not math.isfinite(value):
            raise TableError(f"{path} line {number} holds {record['value']}")
        found[(record["row"], where)] = value
    if not found:
        raise TableError(f"{path} holds no figures")
    return found


def views(folder):
    """Cells simulated from their extracted layout, from the netlists of a run folder."""
    netlists = sorted(pathlib.Path(folder, "netlists").glob("*.spice"))
    if not netlists:
        raise TableError(f"no netlists in {folder}")
    return sorted(path.name.removesuffix(".spice") for path in netlists
                  if not path.name.endswith(".schematic.spice"))


def source(extracted):
    if not extracted:
        return "Figures from the schematic"
    cells = " and ".join(extracted)
    return f"Figures from the extracted layout of {cells} with the other blocks as schematic"


def verdict(row, value):
    if value is None:
        return "no figure"
    meets = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
    return "met" if meets else "missed"


def limit(row):
    unit = row.get("unit", "")
    bounds = []
    if "min" in row:
        bounds.append(f"≥ {row['min']:g} {unit}")
    if "max" in row:
        bounds.append(f"≤ {row['max']:g} {unit}")
    conditions = [f"{name} {value}" for name, value in row.get("at", {}).items()]
    if conditions:
        bounds.append("at " + ", ".join(conditions))
    return ", ".join(bounds) + (" (stretch)" if row.get("stretch") else "")


def render(corners, rows, found, crossed, benches, run, left_out, title="Crossed corners",
           extracted=()):
    """One row a specification row, one column a crossed corner."""
    missing = [name for name in crossed if name not in corners]
    if missing:
        raise TableError(f"corners {', '.join(missing)} are not in the configuration")
    shown = [name for name in rows if rows[name]["figure"].split(".")[0] in benches]
    if not any((name, corner) in found for name in shown for corner in crossed):
        raise TableError("no row has a figure at the crossed corners")
    about = (f"{source(extracted)}, written by ``python3 -m measure.crossed`` from the run folder "
             f"of ``make crossed`` ({run}). The crossings are the extra corners of "
             "``crossed/patvel_crossed.toml``. They lie inside the specification's ranges of supply "
             "and temperature, are run once outside CI, and gate nothing. Mismatch samples were not run.")
    lines = [title, "=" * len(title), "", *textwrap.wrap(about, 78), "",
             ".. list-table:: Corners", "   :header-rows: 1", "",
             "   * - Corner", "     - Process", "     - Supply (V)", "     - Temperature (C)",
             "     - Resistors and capacitors"]
    for name in crossed:
        corner = corners[name]
        passives = corner.get("res", "typical")
        lines += [f"   * - {name}", f"     - {corner['process']}", f"     - {corner['vdd']:g}",
                  f"     - {corner['temp']:g}", f"     - {passives}"]
    lines += ["", ".. list-table:: Rows at the crossed corners", "   :header-rows: 1", "",
              "   * - Row", "     - Limit", *(f"     - {name}" for name in crossed)]
    misses = []
    for name in shown:
        row = rows[name]
        lines += [f"   * - {name}", f"     - {limit(row)}"]
        for corner in crossed:
            value = found.get((name, corner))
            status = verdict(row, value)
            if status != "met":
                misses.append(f"{name} at {corner}")
            lines.append(f"     - {value:.4g} {status}" if value is not None else f"     - {status}")
    lines.append("")
    if misses:
        lines += [f"Not met: {', '.join(misses)}.", ""]
    else:
        lines += ["Every row shown is met at every crossing.", ""]
    other_benches = [name for name in rows if name not in shown]
    if other_benches:
        lines += ["Rows of other benches, not in this table: " + ", ".join(sorted(other_benches)) + ".", ""]
    if left_out:
        lines += ["Not run at the crossings: " + ", ".join(sorted(left_out)) + ".", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.crossed")
    parser.add_argument("folder", help="--out folder of the signoff sim run")
    parser.add_argument("--config", required=True)
    parser.add_argument("--corners", required=True, help="crossed corners, with commas")
    parser.add_argument("--benches", required=True, help="benches that were run, with commas")
    parser.add_argument("--run", required=True, help="which run made the figures")
    parser.add_argument("--root", default=".")
    parser.add_argument("--title", default="Crossed corners")
    options = parser.parse_args(argv)
    try:
        corners, rows = configuration(options.config, options.root)
        everything = judged(rows)
        left_out = [f"{name} (set at {', '.join(row['corners'])} only)" for name, row in rows.items()
                    if "corners" in row] + [f"{name} (mismatch)" for name, row in rows.items()
                                            if "samples" in row]
        found = values(pathlib.Path(options.folder) / "spec" / "values.csv")
        extracted = views(options.folder)
        text = render(corners, everything, found, options.corners.split(","),
                      options.benches.split(","), options.run, left_out, options.title, extracted)
    except TableError as problem:
        print(f"crossed: {problem}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
