import pathlib

import pytest

from measure import crossed

LIMITS = """
kind = "models"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
[[spec]]
name = "gap"
figure = "clocks.gap_ns"
min = 5
unit = "ns"
[[spec]]
name = "ohm"
figure = "tgate.reference_ohm"
max = 2000
unit = "ohm"
at = { temp = 85 }
[[spec]]
name = "typical"
figure = "tgate.reference_ohm"
max = 1000
corners = ["tt"]
[[spec]]
name = "spread"
figure = "tgate.reference_ohm"
max = 3000
samples = 10
"""

CROSSED = """
include = "limits.toml"
[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.71
temp = -20
[[corner]]
name = "fs_hot"
process = "fs"
vdd = 1.71
temp = 85
res = "high"
cap = "high"
"""


@pytest.fixture
def project(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "crossed.toml").write_text(CROSSED)
    (tmp_path / "run" / "spec").mkdir(parents=True)
    return tmp_path


def write_values(project, lines):
    (project / "run" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))


def table(project, corners="sf_cold,fs_hot", benches="clocks,tgate"):
    corners_found, rows = crossed.configuration(project / "crossed.toml", project)
    found = crossed.values(project / "run" / "spec" / "values.csv")
    return crossed.render(corners_found, crossed.judged(rows), found, corners.split(","),
                          benches.split(","), "test run", [])


def test_met_and_missed_at_each_corner(project):
    write_values(project, ["gap,sf_cold,10.4,ns,schematic", "gap,fs_hot,4.2,ns,schematic",
                           "ohm,sf_cold,2400,ohm,schematic", "ohm,fs_hot,1500,ohm,schematic"])
    text = table(project)
    assert "   * - gap\n     - ≥ 5 ns\n     - 10.4 met\n     - 4.2 missed\n" in text
    assert "   * - ohm\n     - ≤ 2000 ohm, at temp 85\n     - 2400 missed\n     - 1500 met\n" in text
    assert "Not met: gap at fs_hot, ohm at sf_cold." in text
    assert "test run" in text and "schematic" in text


def test_rows_set_at_one_corner_or_sampled_are_left_out(project):
    write_values(project, ["gap,sf_cold,10,ns,schematic", "gap,fs_hot,10,ns,schematic",
                           "ohm,sf_cold,1,ohm,schematic", "ohm,fs_hot,1,ohm,schematic",
                           "typical,sf_cold,1,ohm,schematic"])
    text = table(project)
    assert "* - typical" not in text and "* - spread" not in text
    assert "Every row shown is met" in text


def test_missing_figure_is_not_a_pass(project):
    write_values(project, ["gap,sf_cold,10,ns,schematic", "ohm,sf_cold,1,ohm,schematic",
                           "ohm,fs_hot,1,ohm,schematic"])
    text = table(project)
    assert "     - no figure\n" in text
    assert "Not met: gap at fs_hot." in text


def test_garbled_empty_and_unknown_inputs_fail(project):
    write_values(project, ["gap,sf_cold,ten,ns,schematic"])
    with pytest.raises(crossed.TableError):
        table(project)
    write_values(project, [])
    with pytest.raises(crossed.TableError):
        table(project)
    write_values(project, ["gap,sf_cold,10,ns,schematic"])
    with pytest.raises(crossed.TableError, match="not in the configuration"):
        table(project, corners="sf_cold,nowhere")
    (project / "run" / "spec" / "values.csv").unlink()
    with pytest.raises(crossed.TableError):
        table(project)


def test_main_fails_without_run_folder(project, capsys):
    assert crossed.main([str(project / "none"), "--config", str(project / "crossed.toml"),
                         "--root", str(project), "--corners", "sf_cold", "--benches", "clocks",
                         "--run", "test run"]) == 1
    assert capsys.readouterr().out == ""


def test_main_needs_the_run(project):
    with pytest.raises(SystemExit):
        crossed.main([str(project / "run"), "--config", str(project / "crossed.toml"),
                      "--root", str(project), "--corners", "sf_cold", "--benches", "clocks"])


def test_corner_defined_twice_fails(project):
    (project / "crossed.toml").write_text(CROSSED + '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.71\ntemp = 85\n')
    with pytest.raises(crossed.TableError, match="corner tt again"):
        crossed.configuration(project / "crossed.toml", project)


def test_project_corners_are_defined_once():
    root = pathlib.Path(__file__).resolve().parent.parent
    names = crossed.corner_names(root / "crossed" / "patvel_crossed.toml", root)
    assert names[:5] == ["tt", "ss_cold", "ss_hot", "ff_hot", "fs_hot"]
    assert "fs_hot_rc_typical" in names


def test_extracted_cells_are_named(project):
    netlists = project / "run" / "netlists"
    netlists.mkdir()
    (netlists / "ota_core.spice").write_text("* ota_core, extracted by Magic\n")
    (netlists / "bias.schematic.spice").write_text("* bias\n")
    assert crossed.views(project / "run") == ["ota_core"]
    write_values(project, ["gap,sf_cold,10,ns,schematic", "gap,fs_hot,10,ns,schematic",
                           "ohm,sf_cold,1,ohm,schematic", "ohm,fs_hot,1,ohm,schematic"])
    corners_found, rows = crossed.configuration(project / "crossed.toml", project)
    found = crossed.values(project / "run" / "spec" / "values.csv")
    text = crossed.render(corners_found, crossed.judged(rows), found, ["sf_cold", "fs_hot"],
                          ["clocks", "tgate"], "test run", [], extracted=["ota_core"])
    assert text.startswith("Crossed corners\n===============\n\nFigures from the extracted layout of ota_core")


def test_run_folder_without_netlists_fails(project):
    with pytest.raises(crossed.TableError, match="no netlists"):
        crossed.views(project / "run")
