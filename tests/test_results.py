import pathlib
import shutil

import pytest

from measure import results
from measure.crossed import TableError, corner_names

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = corner_names(ROOT / "signoff" / "patvel.toml", ROOT)
ROWS = {
    "residue": {"figure": "residue.error_pct", "max": 0.1, "unit": "%FS"},
    "noise": {"figure": "noise.input_uv", "max": 110, "unit": "uV", "at": {"temp": 85}},
    "residue_mismatch": {"figure": "residue.error_pct", "max": 0.1, "unit": "%FS", "samples": 2},
    "phase_margin_differential": {"figure": "loop.pm_diff_deg", "min": 60, "unit": "deg"},
    "offset_sigma": {"figure": "residue.offset_mv", "max": 1.0, "unit": "mV", "samples": 30, "statistic": "sigma"},
}


def spec_tree(root, extracted=True):
    for bench in ("residue", "noise", "loop"):
        folder = root / bench / "tt"
        folder.mkdir(parents=True)
        text = "* The cells of bench x\n"
        if extracted and bench != "noise":
            text += "* ota_core, extracted by Magic\n* ota_cmfb, extracted by Magic\n"
        (folder / "cells.spice").write_text(text)
    return root


def test_values_by_corner_sample_and_condition():
    corners, samples = results.read_values(CASES / "results_values.csv")
    assert corners["residue"] == {"tt": 0.0213, "ss_cold": 0.0109, "ss_hot": 0.0150, "ff_hot": 0.12}
    assert corners["noise"] == {"tt": 91.36, "ff_hot": 96.2}
    assert samples["residue_mismatch"] == [0.0201, 0.0469]
    assert "residue_mismatch" not in corners
    assert samples["offset_sigma"] == results.Statistic("sigma", 30, 1.2082)
    assert "offset_sigma" not in corners


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(TableError):
        results.read_values(CASES / "results_garbled.csv")
    with pytest.raises(TableError):
        results.read_values(tmp_path / "values.csv")


def test_table_judges_max_and_min_rows_at_every_corner(tmp_path):
    corners, samples = results.read_values(CASES / "results_values.csv")
    table = results.render(ROWS, corners, samples, spec_tree(tmp_path), CORNERS)
    lines = {line.split(" | ")[0].strip("| "): line for line in table.splitlines()[2:]}
    assert "| missed |" in lines["residue"]
    assert "| 0.12 |" in lines["residue"]
    assert "| met |" in lines["noise"]
    assert "0.0201 to 0.0469 (2)" in lines["residue_mismatch"]
    assert "| sigma 1.208 of 30 | missed |" in lines["offset_sigma"]
    assert "| missed |" in lines["phase_margin_differential"]
    assert lines["residue"].endswith("| extracted OTA core and CMFB |")
    assert lines["noise"].endswith("| schematic |")


def test_model_rows_name_what_was_simulated(tmp_path):
    spec = spec_tree(tmp_path)
    folder = spec / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* The cells of bench model\n* ota_core, extracted by Magic\n"
                                        "* ota_cmfb, extracted by Magic\n")
    assert results.source(spec, "model.agreement_pct") == "model against the stage, extracted OTA core and CMFB"
    assert results.source(spec, "model.sndr_db") == "model alone, parameters from the extracted OTA core and CMFB"
    assert results.source(spec, "flow.hold_slack_ns") == "routed layout, OpenROAD"
    with pytest.raises(TableError, match="supply"):
        results.source(spec, "supply.current_ma")


def test_statistic_beside_samples_or_garbled_fails(tmp_path):
    header = "row,where,value,unit,netlist\n"
    for body in ('offset_sigma,tt sample 1,1.0,mV,schematic\noffset_sigma,"tt, sigma of 30 samples",1.2,mV,schematic\n',
                 'offset_sigma,"tt, sigma of 30 samples",1.2,mV,schematic\noffset_sigma,tt sample 1,1.0,mV,schematic\n',
                 'offset_sigma,"tt, sigma of many samples",1.2,mV,schematic\n'):
        path = tmp_path / "values.csv"
        path.write_text(header + body)
        with pytest.raises(TableError, match="offset_sigma|where"):
            results.read_values(path)


def test_row_without_a_figure_fails(tmp_path):
    corners, samples = results.read_values(CASES / "results_values.csv")
    rows = dict(ROWS, supply_current={"figure": "supply.current_ma", "max": 0.8})
    with pytest.raises(TableError, match="supply_current"):
        results.render(rows, corners, samples, spec_tree(tmp_path), CORNERS)


def test_replace_needs_one_marked_table(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text(f"# Patvel\n\n{results.BEGIN}\nold\n{results.END}\n\nafter\n")
    results.replace(document, "| new |", "the run")
    text = document.read_text()
    assert "| new |" in text and "old" not in text and text.endswith("after\n")
    assert "Figures of the run." in text
    document.write_text("# Patvel\n\nno markers\n")
    with pytest.raises(TableError):
        results.replace(document, "| new |", "the run")


def parameter_file(path, **changes):
    values = {"gain": 4.002, "dac_gain": 1.00045, "cubic": -2.45e-4, "memory": 3.1e-4, "offset": -3.9e-5,
              "slew_v_per_ns": 0.017, "tau_ns": 29.7, "latch_tau_ns": 0.096, "noise_uv": 83.36}
    values.update({f"threshold{k}": value for k, value in
                   enumerate((-0.5603, -0.3344, -0.1103, 0.1103, 0.3344, 0.5603), 1)})
    values.update(changes)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("# model parameters\n" + "".join(f"{name} {value}\n" for name, value in values.items()
                                                     if value is not None))


def test_model_parameters_by_corner(tmp_path):
    for index, corner in enumerate(CORNERS):
        parameter_file(tmp_path / "model" / corner / "model_parameters.txt", tau_ns=29.0 + index)
    table = results.render_parameters(tmp_path, CORNERS)
    assert table.startswith("| Parameter | Unit | tt | ss_cold | ss_hot | ff_hot | fs_hot |")
    tau = next(line for line in table.splitlines() if line.startswith("| tau_ns"))
    assert tau == "| tau_ns | ns | 29 | 30 | 31 | 32 | 33 |"
    offset = next(line for line in table.splitlines() if line.startswith("| offset"))
    assert "| -0.039 |" in offset
    assert "-560.3 -334.4 -110.3 110.3 334.4 560.3" in table
    product = next(line for line in table.splitlines() if line.startswith("| slew_v_per_ns × tau_ns"))
    assert product == "| slew_v_per_ns × tau_ns | V | 0.493 | 0.510 | 0.527 | 0.544 | 0.561 |"


def test_model_parameters_missing_or_garbled_fail(tmp_path):
    for corner in CORNERS:
        parameter_file(tmp_path / "model" / corner / "model_parameters.txt")
    parameter_file(tmp_path / "model" / "ss_hot" / "model_parameters.txt", memory=None)
    with pytest.raises(TableError, match="memory"):
        results.render_parameters(tmp_path, CORNERS)
    (tmp_path / "model" / "ss_hot" / "model_parameters.txt").write_text("gain four\n")
    with pytest.raises(TableError, match="line 1"):
        results.render_parameters(tmp_path, CORNERS)
