"""Run-time table of a sign-off run, from the file times of its run folders."""

import argparse
import os
import pathlib
import sys

from .crossed import TableError, corner_names


class TimingError(ValueError):
    pass


def run_seconds(folder):
    """Seconds from the launch of a run (its *.log.cmd) to its last log line (the matching .log)."""
    folder = pathlib.Path(folder)
    commands = sorted(folder.glob("*.log.cmd"))
    runs = [command for command in commands if command.name in ("run.log.cmd", "command.log.cmd")]
    if not runs:
        raise TimingError(f"{folder} has no run.log.cmd or command.log.cmd")
    command = runs[0]
    log = command.with_suffix("")
    if not log.exists():
        raise TimingError(f"{folder} has {command.name} but no {log.name}")
    seconds = log.stat().st_mtime - command.stat().st_mtime
    if seconds < 0:
        raise TimingError(f"{log} is older than {command.name}")
    return seconds


def table(spec_folder):
    """{bench: {run: seconds}} for every run folder under spec_folder."""
    spec_folder = pathlib.Path(spec_folder)
    if not spec_folder.is_dir():
        raise TimingError(f"{spec_folder} is not a folder")
    result = {}
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        runs = {run.name: run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()}
        if runs:
            result[bench.name] = runs
    if not result:
        raise TimingError(f"{spec_folder} holds no runs")
    return result


def at_corner(entries, corner):
    """Seconds of the runs at one corner; runs at other conditions (tt_temp_85) name them."""
    found = []
    for name, seconds in sorted(entries.items()):
        if "_sample_" in name or not (name == corner or name.startswith(corner + "_")):
            continue
        condition = name[len(corner) + 1:].replace("_", " ")
        found.append(f"{seconds:.0f} ({condition})" if condition else f"{seconds:.0f}")
    return ", ".join(found)


def render(runs, title, run, corners):
    """One row a bench: seconds at each corner, then the range over its mismatch samples."""
    header = ["Bench", *corners, "Mismatch samples"]
    rows = []
    total = 0.0
    for bench, entries in runs.items():
        total += sum(entries.values())
        samples = [seconds for name, seconds in entries.items() if "_sample_" in name]
        cells = [at_corner(entries, corner) for corner in corners]
        spread = f"{len(samples)} runs, {min(samples):.0f} to {max(samples):.0f}" if samples else ""
        rows.append([bench, *cells, spread])
    lines = [title, "=" * len(title), "",
             "This page is written by ``python3 -m measure.runtimes`` from the run folders of",
             f"one ``signoff run`` ({run}). Each run is one single-threaded process",
             "(ngspice, and for the model ngspice then Icarus, for the encoder Icarus, for the",
             "flow OpenROAD on one core), and signoff ran eight at a time on eight cores, so",
             "the seconds from a run's launch to its last log line stand for its CPU time.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    lines += ["", f"The runs add up to {total / 60:.1f} minutes of simulation.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_folder", help="the spec folder of a signoff run, e.g. build/signoff/patvel/spec")
    parser.add_argument("--title", default="Run times")
    parser.add_argument("--run", required=True, help="which run made the folders")
    parser.add_argument("--config", default="signoff/patvel.toml", help="configuration whose corners are columns")
    parser.add_argument("--root", default=".")
    arguments = parser.parse_args(argv)
    try:
        corners = corner_names(arguments.config, arguments.root)
        text = render(table(arguments.spec_folder), arguments.title, arguments.run, corners)
    except (TimingError, TableError, OSError) as error:
        print(f"runtimes: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
