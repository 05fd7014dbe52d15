"""Figures of the encoder's OpenROAD flow, read from its reports and metrics."""

import argparse
import json
import pathlib
import re
import sys

DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")
CORNERS = ("slow", "fast")
TOLERANCE_NS = 0.01


class FlowError(ValueError):
    pass


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def read_metrics(path, *keys):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON: {error}") from error
    values = []
    for key in keys:
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value != value:
            raise FlowError(f"{path}: no number under {key}")
        values.append(value)
    return values


def drc_markers(path):
    """Markers in the detailed router's DRC report, which is empty when the routing is clean."""
    return sum(1 for line in read_text(path).splitlines() if line.strip().startswith("violation type:"))


def antenna_nets(log):
    """Nets that break the antenna rule in the router's last check_antennas."""
    counts = re.findall(r"^\[INFO ANT-0002\] Found (\S+) net violations\.$", read_text(log), re.MULTILINE)
    if not counts:
        raise FlowError(f"{log}: no check_antennas result")
    try:
        return int(counts[-1])
    except ValueError as error:
        raise FlowError(f"{log}: garbled check_antennas result {counts[-1]!r}") from error


def section(text, title, path):
    """Lines of one titled section of an ORFS report."""
    match = re.search(rf"^{re.escape(title)}\n-+\n(.*?)(?=^=+$|\Z)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise FlowError(f"{path}: no section {title!r}")
    return match.group(1)


def number(text, pattern, path, what):
    match = re.search(pattern, text, re.MULTILINE)
    if not match:
        raise FlowError(f"{path}: no {what}")
    try:
        return float(match.group(1))
    except ValueError as error:
        raise FlowError(f"{path}: garbled {what} {match.group(1)!r}") from error


def report_slacks(path):
    """Worst setup slack and the worst of the hold paths printed in the final report, in ns."""
    text = read_text(path)
    setup = number(section(text, "finish report_worst_slack", path), r"^worst slack max (\S+)$", path,
                   "worst setup slack")
    paths = section(text, "finish report_checks -path_delay min", path)
    slacks = re.findall(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)$", paths, re.MULTILINE)
    starts = len(re.findall(r"^Startpoint: ", paths, re.MULTILINE))
    if not slacks or len(slacks) != starts:
        raise FlowError(f"{path}: {starts} hold paths with {len(slacks)} slacks")
    try:
        hold = min(float(slack) for slack in slacks)
    except ValueError as error:
        raise FlowError(f"{path}: garbled hold slack in {slacks}") from error
    corners = set(re.findall(r"^Corner: (\S+)$", text, re.MULTILINE))
    return setup, hold, corners


def port_budgets(sdc, path):
    """Port delays of the final SDC, which must all count from a register's clock pin, not the ideal clock."""
    delays = re.findall(r"^set_(input|output)_delay (.*)$", sdc, re.MULTILINE)
    missing = {"input", "output"} - {kind for kind, _ in delays}
    if missing:
        raise FlowError(f"{path}: no {' or '.join(sorted(missing))} delay")
    ideal = [f"set_{kind}_delay {rest}" for kind, rest in delays if " -reference_pin " not in rest]
    if ideal:
        raise FlowError(f"{path}: {len(ideal)} port delays count from the ideal clock, as {ideal[0]!r}")
    return len(delays)


def judge(work, platform="sky130hd", design="encoder", variant="base"):
    """violations, setup_slack_ns and hold_slack_ns of one finished flow under WORK_HOME."""
    work = pathlib.Path(work)
    reports = work / "reports" / platform / design / variant
    logs = work / "logs" / platform / design / variant
    results = work / "results" / platform / design / variant

    markers = drc_markers(reports / "5_route_drc.rpt")
    read_text(reports / "drt_antennas.log")
    antennas = antenna_nets(logs / "5_2_route.log")
    route_markers, route_antennas = read_metrics(logs / "5_2_route.json", "detailedroute__route__drc_errors",
                                                 "detailedroute__antenna__violating__nets")
    if (markers, antennas) != (route_markers, route_antennas):
        raise FlowError(f"reports give {markers} DRC markers and {antennas} antenna nets, "
                        f"metrics {route_markers} and {route_antennas}")

    setup, hold = read_metrics(logs / "6_report.json", "finish__timing__setup__ws", "finish__timing__hold__ws")
    report_setup, report_hold, report_corners = report_slacks(reports / "6_finish.rpt")
    if abs(setup - report_setup) > TOLERANCE_NS or abs(hold - report_hold) > TOLERANCE_NS:
        raise FlowError(f"metrics give setup {setup} and hold {hold} ns, "
                        f"the final report {report_setup} and {report_hold} ns")
    if not report_corners <= set(CORNERS) or not report_corners:
        raise FlowError(f"final report timed corners {sorted(report_corners)}, not {list(CORNERS)}")

    final_log = read_text(logs / "6_report.log")
    for corner in CORNERS:
        if not re.search(rf"^read_liberty -corner {corner} \S+\.lib$", final_log, re.MULTILINE):
            raise FlowError(f"{logs / '6_report.log'}: no Liberty read for corner {corner}")
    sdc = read_text(results / "6_final.sdc")
    for derate in DERATES:
        if derate not in sdc:
            raise FlowError(f"{results / '6_final.sdc'}: no '{derate}'")
    port_budgets(sdc, results / "6_final.sdc")

    return {"drc_markers": markers, "antenna_nets": antennas, "violations": markers + antennas,
            "setup_slack_ns": setup, "hold_slack_ns": hold}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    try:
        figures = judge(args.work)
    except FlowError as error:
        sys.exit(f"flow: {error}")
    print(f"routing: {figures['drc_markers']} DRC markers, {figures['antenna_nets']} antenna nets")
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")


if __name__ == "__main__":
    main()
