import json
import pathlib
import shutil

import pytest

from measure import flow

CASES = pathlib.Path(__file__).parent / "cases" / "flow"
REPORTS = pathlib.Path("reports/sky130hd/encoder/base")
LOGS = pathlib.Path("logs/sky130hd/encoder/base")
RESULTS = pathlib.Path("results/sky130hd/encoder/base")


@pytest.fixture
def work(tmp_path):
    shutil.copytree(CASES, tmp_path / "work")
    return tmp_path / "work"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def set_metric(path, key, value):
    metrics = json.loads(path.read_text())
    metrics[key] = value
    path.write_text(json.dumps(metrics))


def test_figures_of_the_case_run():
    figures = flow.judge(CASES)
    assert figures["drc_markers"] == 2
    assert figures["antenna_nets"] == 1
    assert figures["violations"] == 3
    assert figures["setup_slack_ns"] == pytest.approx(435.438)
    assert figures["hold_slack_ns"] == pytest.approx(0.305079)


def test_hold_paths_in_either_order(work):
    report = work / REPORTS / "6_finish.rpt"
    head, paths = report.read_text().split("Startpoint:", 1)
    first, second = paths.split("Startpoint:")
    swapped = head + "Startpoint:" + second.rstrip("\n") + "\n\n" + "Startpoint:" + first
    report.write_text(swapped)
    assert swapped.index("0.31   slack") < swapped.index("11.17   slack")
    assert flow.judge(work)["hold_slack_ns"] == pytest.approx(0.305079)


def test_hold_metric_of_the_other_path_fails(work):
    set_metric(work / LOGS / "6_report.json", "finish__timing__hold__ws", 11.17)
    with pytest.raises(flow.FlowError, match="hold"):
        flow.judge(work)


def test_setup_metric_off_the_report_fails(work):
    set_metric(work / LOGS / "6_report.json", "finish__timing__setup__ws", 435.5)
    with pytest.raises(flow.FlowError, match="setup"):
        flow.judge(work)


def test_markers_off_the_metrics_fail(work):
    set_metric(work / LOGS / "5_2_route.json", "detailedroute__route__drc_errors", 1)
    with pytest.raises(flow.FlowError, match="DRC markers"):
        flow.judge(work)


def test_last_antenna_check_counts(work):
    edit(work / LOGS / "5_2_route.log", "Found 1 net violations", "Found 0 net violations")
    set_metric(work / LOGS / "5_2_route.json", "detailedroute__antenna__violating__nets", 0)
    assert flow.judge(work)["violations"] == 2


@pytest.mark.parametrize("missing", [
    REPORTS / "5_route_drc.rpt", REPORTS / "drt_antennas.log", REPORTS / "6_finish.rpt",
    LOGS / "5_2_route.log", LOGS / "5_2_route.json", LOGS / "6_report.json", LOGS / "6_report.log",
    RESULTS / "6_final.sdc",
])
def test_missing_file_fails(work, missing):
    (work / missing).unlink()
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.judge(work)


@pytest.mark.parametrize("path, old, new, message", [
    (REPORTS / "6_finish.rpt", "worst slack max 435.44", "worst slack max 435,44", "garbled worst setup"),
    (REPORTS / "6_finish.rpt", "finish report_worst_slack", "finish report_slack", "no section"),
    (REPORTS / "6_finish.rpt", "11.17   slack (MET)", "11.17   slack (maybe)", "hold"),
    (LOGS / "5_2_route.log", "Found 1 net violations", "Found one net violations", "garbled check_antennas"),
    (LOGS / "5_2_route.log", "[INFO ANT-0002]", "[INFO ANT-0003]", "no check_antennas"),
    (LOGS / "6_report.json", "435.438", "\"435.438\"", "no number"),
    (LOGS / "6_report.json", "}", "", "not JSON"),
    (LOGS / "6_report.log", "-corner fast", "-corner typical", "corner fast"),
    (RESULTS / "6_final.sdc", "-late 1.0500", "-late 1.0000", "derate"),
])
def test_garbled_report_fails(work, path, old, new, message):
    edit(work / path, old, new)
    with pytest.raises(flow.FlowError, match=message):
        flow.judge(work)


def test_port_delays_of_the_case_run():
    sdc = (CASES / RESULTS / "6_final.sdc").read_text()
    assert flow.port_budgets(sdc, "6_final.sdc") == 6


@pytest.mark.parametrize("dropped, message", [
    (("set_input_delay",), "no input delay"),
    (("set_output_delay",), "no output delay"),
    (("set_input_delay", "set_output_delay"), "no input or output delay"),
])
def test_missing_port_delays_fail(work, dropped, message):
    sdc = work / RESULTS / "6_final.sdc"
    lines = sdc.read_text().splitlines(keepends=True)
    sdc.write_text("".join(line for line in lines if not line.startswith(dropped)))
    with pytest.raises(flow.FlowError, match=message):
        flow.judge(work)


def test_port_delay_against_the_ideal_clock_fails(work):
    edit(work / RESULTS / "6_final.sdc", "-add_delay -reference_pin [get_pins {code[1]$_DFF_NN0_/CLK_N}] "
         "[get_ports {code[11]}]\nset_output_delay 10", "-add_delay [get_ports {code[11]}]\nset_output_delay 10")
    with pytest.raises(flow.FlowError, match="1 port delays count from the ideal clock"):
        flow.judge(work)


def test_unknown_corner_fails(work):
    edit(work / REPORTS / "6_finish.rpt", "Corner: fast", "Corner: typical")
    with pytest.raises(flow.FlowError, match="corners"):
        flow.judge(work)


def test_main_prints_figures(capsys):
    flow.main([str(CASES)])
    lines = capsys.readouterr().out.splitlines()
    assert "violations = 3" in lines
    assert "setup_slack_ns = 435.438" in lines
    assert "hold_slack_ns = 0.305" in lines


def test_main_fails_without_a_flow(tmp_path):
    with pytest.raises(SystemExit) as stop:
        flow.main([str(tmp_path)])
    assert "flow:" in str(stop.value.code)
