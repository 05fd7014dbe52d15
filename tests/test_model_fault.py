from pathlib import Path

import pytest

from measure import model_fault

CASES = Path(__file__).resolve().parent / "cases"


def test_figures_read_back():
    clean = model_fault.figures(CASES / "model_fault_clean.log")
    assert clean["thresholds_mv"][1] == pytest.approx(-334.54)
    assert clean["sndr_db"] == pytest.approx(71.31)
    assert clean["agreement_pct"] == pytest.approx(0.00089)


def test_table_keeps_columns_in_order():
    clean = model_fault.figures(CASES / "model_fault_clean.log")
    patched = model_fault.figures(CASES / "model_fault_patched.log")
    text = model_fault.table(clean, patched, "tests/faults/x.patch", "a run")
    lines = text.splitlines()
    row = lines.index("   * - Threshold 2 (mV)")
    assert lines[row + 1].strip() == "- -334.54"
    assert lines[row + 2].strip() == "- -110.40"
    row = lines.index("   * - SNDR of the model (dB)")
    assert lines[row + 1].strip() == "- 71.31"
    assert lines[row + 2].strip() == "- 52.00"


def test_garbled_and_missing_logs_fail():
    with pytest.raises(model_fault.FaultTableError):
        model_fault.figures(CASES / "model_fault_garbled.log")
    with pytest.raises(model_fault.FaultTableError):
        model_fault.figures(CASES / "no_such_model.log")
    assert model_fault.main([str(CASES / "model_fault_clean.log"), str(CASES / "no_such_model.log"),
                             "--patch", "p", "--run", "r"]) == 1
