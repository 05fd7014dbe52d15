import math
import pathlib
import shutil

import numpy as np
import pytest

from measure import datasheet
from measure.crossed import corner_names

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = corner_names(ROOT / "signoff" / "patvel.toml", ROOT)


def make_tree(root, corners=("tt",), cells="datasheet_cells_extracted.spice"):
    """A run tree as signoff leaves it, with the two-cycle residue waves at every corner."""
    for corner in corners:
        files = {
            ("residue", corner): {"residue.raw": "residue_two_cycles.txt"},
            ("loop", corner): {"loop_gain.txt": "datasheet_loop_gain.txt", "run.log": "datasheet_loop_run.log"},
            ("noise", f"{corner}_temp_85"): {"run.log": "datasheet_noise_run.log"},
        }
        for (bench, run), copies in files.items():
            folder = root / "spec" / bench / run
            folder.mkdir(parents=True)
            shutil.copy(CASES / cells, folder / "cells.spice")
            for name, case in copies.items():
                shutil.copy(CASES / case, folder / name)

    # model tone at tt: an ideal 12-bit sine, 127 cycles in 4096 samples
    folder = root / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / cells, folder / "cells.spice")
    phase = 2 * np.pi * 127 * np.arange(4096) / 4096
    codes = np.clip(np.floor(2048 + 2047.5 * np.sin(phase)), 0, 4095).astype(int)
    (folder / "codes.txt").write_text("".join(f"{code}\n" for code in codes))
    return root


@pytest.fixture
def two_cycles(monkeypatch):
    monkeypatch.setattr(datasheet, "SETTLING_CYCLES", 0)
    monkeypatch.setattr(datasheet, "HELD_INPUTS", 2)


def test_noise_figures_by_exact_name():
    values = datasheet.noise_figures(CASES / "datasheet_noise_run.log")
    assert values == {"ota_uv": 58.3119, "ktc_uv": 70.3254, "input_uv": 91.3561, "temp_c": 85.0}


def test_noise_temperature_from_the_log(tmp_path):
    good = (CASES / "datasheet_noise_run.log").read_text()
    cold = tmp_path / "cold.log"
    cold.write_text(good.replace("TEMP = 85.000000", "TEMP = -20.000000"))
    assert datasheet.noise_figures(cold)["temp_c"] == -20.0
    none = tmp_path / "none.log"
    none.write_text(good.replace("Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n", ""))
    both = tmp_path / "both.log"
    both.write_text(good + "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    for path in (none, both):
        with pytest.raises(datasheet.DatasheetError, match="temperature"):
            datasheet.noise_figures(path)


def test_noise_missing_garbled_or_inconsistent_fails(tmp_path):
    for case in ("datasheet_noise_void.log", "datasheet_noise_garbled.log"):
        with pytest.raises(datasheet.DatasheetError):
            datasheet.noise_figures(CASES / case)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.noise_figures(tmp_path / "absent.log")
    good = (CASES / "datasheet_noise_run.log").read_text()
    twice = tmp_path / "twice.log"
    twice.write_text(good + "ota_uv = 58.3119\n")
    added = tmp_path / "added.log"
    added.write_text(good.replace("input_uv = 91.3561", "input_uv = 128.6373"))
    for path in (twice, added):
        with pytest.raises(datasheet.DatasheetError):
            datasheet.noise_figures(path)


def test_printed_value_from_measure_and_echo_lines():
    log = CASES / "datasheet_loop_run.log"
    assert datasheet.printed(log, "pm_diff_deg") == pytest.approx(85.7412)
    assert datasheet.printed(log, "phase_diff") == pytest.approx(-94.25879)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed(log, "pm_diff")


def test_loop_gain_known_answer():
    data = datasheet.loop_gain(CASES / "datasheet_loop_gain.txt")
    assert len(data["frequency"]) == 141
    assert data["gain_db"][0] == pytest.approx(80 - 10 * math.log10(1.04), abs=1e-3)
    assert data["phase_deg"][0] == pytest.approx(-math.degrees(math.atan(0.2)), abs=1e-3)
    assert data["gain_db"][-1] < -60


def test_loop_gain_truncated_or_short_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.loop_gain(CASES / "datasheet_loop_gain_truncated.txt")
    lines = (CASES / "datasheet_loop_gain.txt").read_text().splitlines(keepends=True)
    for name, kept in (("short", lines[:-1]), ("headless", lines[1:]), ("gap", lines[:50] + lines[51:])):
        path = tmp_path / f"{name}.txt"
        path.write_text("".join(kept))
        with pytest.raises(datasheet.DatasheetError):
            datasheet.loop_gain(path)


def test_residue_records_known_error(tmp_path, two_cycles):
    tree = make_tree(tmp_path)
    data = datasheet.read_transfer(tree, ["tt"])
    assert list(data["vin"]) == pytest.approx([0.3, 0.0])
    assert list(data["residue"]) == pytest.approx([4 * 0.3 - 0.9 + 0.9e-3, 0.0], abs=1e-9)
    vin, error = datasheet.read_residue_error(tree, ["tt"])["series"]["tt"]
    assert 100 * error[0] / 1.8 == pytest.approx(0.05, abs=1e-6)
    assert error[1] == pytest.approx(0.0, abs=1e-9)


def test_residue_count_and_missing_raw_fail(tmp_path, monkeypatch):
    tree = make_tree(tmp_path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_transfer(tree, ["tt"])
    monkeypatch.setattr(datasheet, "SETTLING_CYCLES", 0)
    monkeypatch.setattr(datasheet, "HELD_INPUTS", 2)
    (tree / "spec" / "residue" / "tt" / "residue.raw").unlink()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_transfer(tree, ["tt"])


def test_every_corner_must_be_there(tmp_path, two_cycles):
    tree = make_tree(tmp_path, corners=("tt", "ss_cold", "ss_hot"))
    assert set(datasheet.read_noise(tree, ["tt", "ss_hot"])["series"]) == {"tt", "ss_hot"}
    for reader in (datasheet.read_residue_error, datasheet.read_loop, datasheet.read_noise):
        with pytest.raises(datasheet.DatasheetError):
            reader(tree, CORNERS)


def test_source_of_the_runs(tmp_path):
    extracted = make_tree(tmp_path / "extracted")
    schematic = make_tree(tmp_path / "schematic", cells="datasheet_cells_schematic.spice")
    assert datasheet.read_noise(extracted, ["tt"])["source"] == "extracted OTA core and CMFB, rest schematic"
    assert datasheet.read_noise(schematic, ["tt"])["source"] == "schematic"
    mixed = [extracted / "spec" / "loop" / "tt", schematic / "spec" / "loop" / "tt"]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source(mixed)
    (extracted / "spec" / "loop" / "tt" / "cells.spice").unlink()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_loop(extracted, ["tt"])


def test_command_fails_before_drawing(tmp_path, two_cycles):
    out = tmp_path / "plots"
    assert datasheet.main([str(tmp_path / "absent"), "--out", str(out), "--run", "test"]) == 1
    tree = make_tree(tmp_path / "tree")
    (tree / "spec" / "noise" / "tt_temp_85" / "run.log").write_text("ota_uv = 58.3\n")
    assert datasheet.main([str(tree), "--out", str(out), "--run", "test", "--corners", "tt"]) == 1
    assert not out.exists()


def test_residue_error_lines_break_at_thresholds():
    vin = np.array([0.6, -0.9, -0.05, 0.05, 0.5, 0.9, 0.0])
    data = {"series": {"tt": (vin, np.zeros_like(vin))}, "source": "schematic"}
    axes = datasheet.draw_residue_error(data, "test").axes[0]
    lines = [line for line in axes.get_lines() if line.get_marker() == "o"]
    # codes -3 (-0.9), 0 (-0.05 to 0.05), +2 (0.5) and +3 (0.6 and 0.9), each a line of its own
    assert [list(line.get_xdata()) for line in lines] == [[-0.9], [-0.05, 0.0, 0.05], [0.5], [0.6, 0.9]]
    assert [line.get_label() for line in lines][0] == "tt"
    assert all(line.get_label().startswith("_") for line in lines[1:])


def test_noise_bars_name_the_run_temperature(tmp_path):
    data = {"series": {"ss_cold": {"ota_uv": 60.0, "ktc_uv": 66.0, "input_uv": 89.2, "temp_c": 85.0}},
            "source": "schematic"}
    axes = datasheet.draw_noise(data, "test").axes[0]
    assert [label.get_text() for label in axes.get_xticklabels()] == ["ss_cold\n85 C"]


def test_plots_are_drawn(tmp_path, two_cycles):
    tree = make_tree(tmp_path / "tree", corners=CORNERS)
    out = tmp_path / "plots"
    assert datasheet.main([str(tree), "--out", str(out), "--run", "test run",
                           "--config", str(ROOT / "signoff" / "patvel.toml"), "--root", str(ROOT)]) == 0
    for name, _, _ in datasheet.PLOTS:
        data = (out / name).read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n"
        assert (int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")) == (800, 500)
        assert len(data) < 150_000
