import math
from pathlib import Path

import pytest

from measure import gmid

CASES = Path(__file__).parent / "cases"
WIDTH_UM = 10.0


def rows_by_vgs(name):
    rows = gmid.curve_rows(gmid.read_wrdata(CASES / name), WIDTH_UM)
    return {round(row["vgs_v"], 4): row for row in rows}


# square-law device: k = 2 mA/V2, Vt = 0.4 V, lambda = 0.05 /V, cgg = 20 fF

def test_square_law_gm_id_is_two_over_overdrive():
    rows = rows_by_vgs("gmid_square_law.txt")
    assert min(rows) == pytest.approx(0.45)
    for vgs, row in rows.items():
        overdrive = vgs - 0.4
        assert row["gm_id"] == pytest.approx(2 / overdrive, rel=1e-6)
        assert row["gm_gds"] == pytest.approx(40 / overdrive, rel=1e-6)
    point = rows[0.6]
    assert point["id_w_ua_um"] == pytest.approx(4.0, rel=1e-6)
    assert point["ft_ghz"] == pytest.approx(4e-4 / (2 * math.pi * 20e-15) * 1e-9, rel=1e-6)
    assert point["vth_v"] == pytest.approx(0.4)
    assert point["vdsat_v"] == pytest.approx(0.2)


def test_pmos_sweep_in_reverse_order_gives_the_same_table():
    nmos = rows_by_vgs("gmid_square_law.txt")
    pmos = rows_by_vgs("gmid_square_law_pmos_reversed.txt")
    assert list(pmos) == sorted(pmos) == list(nmos)
    for vgs in nmos:
        for key, value in nmos[vgs].items():
            assert pmos[vgs][key] == pytest.approx(value, rel=1e-9)


def test_lookup_on_the_strong_inversion_side():
    rows = gmid.curve_rows(gmid.read_wrdata(CASES / "gmid_square_law.txt"), WIDTH_UM)
    assert gmid.at_gmid(rows, 10)["vgs_v"] == pytest.approx(0.6)
    assert gmid.at_gmid(rows, 8)["vgs_v"] == pytest.approx(0.65)
    assert gmid.at_gmid(rows, 8)["id_w_ua_um"] == pytest.approx(6.25, rel=1e-6)
    assert gmid.at_gmid(rows, 100) is None


def test_missing_garbled_or_incomplete_output_fails():
    with pytest.raises(FileNotFoundError):
        gmid.read_wrdata(CASES / "gmid_no_such_file.txt")
    with pytest.raises(ValueError):
        gmid.read_wrdata(CASES / "gmid_garbled.txt")
    with pytest.raises(ValueError, match="vdsat"):
        gmid.curve_rows(gmid.read_wrdata(CASES / "gmid_missing_vdsat.txt"), WIDTH_UM)


# delay waves: input edges at 1.1 and 11.1 ns (50 %), 1.8 V

@pytest.fixture(scope="module")
def waves():
    return gmid.read_wrdata(CASES / "gmid_delay_waves.txt")


def timing(waves, output, inverting=True):
    return gmid.cell_timing(waves["time"], waves["v(in)"], waves[output], 1.8, inverting)


def test_inverter_delays_and_transitions(waves):
    result = timing(waves, "v(slow_rise)")
    assert result["tp_fall_ns"] == pytest.approx(0.3, abs=1e-6)
    assert result["tp_rise_ns"] == pytest.approx(0.5, abs=1e-6)
    assert result["t_fall_ns"] == pytest.approx(0.16, abs=1e-6)
    assert result["t_rise_ns"] == pytest.approx(0.32, abs=1e-6)
    assert result["tp_worst_ns"] == pytest.approx(0.5, abs=1e-6)


def test_worst_delay_in_either_order(waves):
    result = timing(waves, "v(slow_fall)")
    assert result["tp_fall_ns"] == pytest.approx(0.5, abs=1e-6)
    assert result["tp_rise_ns"] == pytest.approx(0.3, abs=1e-6)
    assert result["tp_worst_ns"] == pytest.approx(0.5, abs=1e-6)


def test_buffer_edges_are_not_swapped(waves):
    result = timing(waves, "v(buffer)", inverting=False)
    assert result["tp_rise_ns"] == pytest.approx(0.25, abs=1e-6)
    assert result["tp_fall_ns"] == pytest.approx(0.35, abs=1e-6)
    with pytest.raises(ValueError):
        timing(waves, "v(buffer)", inverting=True)


def test_output_that_never_switches_fails(waves):
    with pytest.raises(ValueError):
        timing(waves, "v(stuck)")


def test_missing_standard_cell_fails(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    assert "inv_1" in gmid.cell_subcircuits(["inv_1"], library)
    with pytest.raises(ValueError, match="nand2_1"):
        gmid.cell_subcircuits(["inv_1", "nand2_1"], library)


def test_missing_kit_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert gmid.main(["--out", str(tmp_path / "tables")]) == 1
    assert "set PDK_ROOT" in capsys.readouterr().err
    assert not (tmp_path / "tables" / "gmid.csv").exists()
