import json
import math
import pathlib

import numpy
import pytest

from measure import thresholds

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.8


def trace(name):
    table = numpy.genfromtxt(CASES / f"thresholds_{name}.csv", delimiter=",", skip_header=1)
    return table[:, 0], table[:, 1]


def fake_subadc(thresholds_mv, rising=(True,) * 6):
    calls = []

    def decisions(input_mv):
        calls.append(input_mv)
        return [(input_mv > found) == up for found, up in zip(thresholds_mv, rising)]

    return decisions, calls


# bisection

@pytest.mark.parametrize("threshold", [112.5, -337.45, 600.0])
def test_rising_threshold_found(threshold):
    found, rising = thresholds.find_threshold(lambda v: v > threshold, threshold - 100,
                                              threshold + 100, 0.1)
    assert rising
    assert abs(found - threshold) <= 0.05


def test_falling_threshold_found_and_flagged():
    found, rising = thresholds.find_threshold(lambda v: v < 40.0, -60.0, 140.0, 0.1)
    assert not rising
    assert abs(found - 40.0) <= 0.05


def test_never_flips_fails():
    with pytest.raises(thresholds.BracketError):
        thresholds.find_threshold(lambda v: False, -100.0, 100.0)
    with pytest.raises(thresholds.BracketError):
        thresholds.find_threshold(lambda v: True, -100.0, 100.0)


def test_search_finds_all_six_within_resolution():
    target = [-571.0, -330.0, -112.5, 121.25, 337.5, 555.0]
    decisions, calls = fake_subadc(target)
    found = thresholds.search(decisions)
    assert numpy.allclose(found, target, atol=thresholds.RESOLUTION_MV / 2)
    steps = math.ceil(math.log2(2 * thresholds.WINDOW_MV / thresholds.RESOLUTION_MV))
    assert len(calls) == 6 * (2 + steps)


def test_search_fails_on_swapped_comparator():
    decisions, _ = fake_subadc(thresholds.IDEAL_MV, (True, True, True, False, True, True))
    with pytest.raises(thresholds.BracketError, match="comparator 4"):
        thresholds.search(decisions)


def test_search_fails_outside_window():
    target = list(thresholds.IDEAL_MV)
    target[5] += thresholds.WINDOW_MV + 5
    decisions, _ = fake_subadc(target)
    with pytest.raises(thresholds.BracketError):
        thresholds.search(decisions)


# worst comparator

@pytest.mark.parametrize("name", ["offsets", "offsets_reversed", "opposite_signs",
                                  "opposite_signs_reversed"])
def test_worst_error(name):
    case = json.loads((CASES / "thresholds_comparators.json").read_text())[name]
    index, error = thresholds.worst_error(case["thresholds_mv"])
    assert index == case["worst"]
    assert error == pytest.approx(case["error_mv"])


def test_worst_error_rejects_wrong_count_and_nan():
    with pytest.raises(ValueError):
        thresholds.worst_error([0.0] * 5)
    with pytest.raises(ValueError):
        thresholds.worst_error([float("nan")] + [0.0] * 5)


# waveforms

def test_level_and_crossing_of_a_rising_output():
    time, wave = trace("trace_rising")
    assert thresholds.level(time, wave, 3e-9, VDD) is True
    assert thresholds.level(time, wave, 0.5e-9, VDD) is False
    assert thresholds.crossing(time, wave, 0.0, VDD / 2) == pytest.approx(1.5e-9)


def test_level_and_crossing_of_a_falling_output():
    time, wave = trace("trace_falling")
    assert thresholds.level(time, wave, 3e-9, VDD) is False
    assert thresholds.crossing(time, wave, 0.0, VDD / 2) == pytest.approx(1.5e-9)
    assert thresholds.crossing(time, wave, 2.5e-9, VDD / 2) is None


@pytest.mark.parametrize("name", ["trace_unresolved", "trace_nan", "trace_short",
                                  "trace_garbled"])
def test_bad_trace_fails(name):
    time, wave = trace(name)
    with pytest.raises(thresholds.SimulationError):
        thresholds.level(time, wave, 3e-9, VDD)


def test_missing_trace_fails():
    with pytest.raises(thresholds.SimulationError):
        thresholds.level([], [], 3e-9, VDD)


# ngspice session

def test_session_runs_a_deck():
    spice = thresholds.NgSpice()
    spice.command(f"source {CASES / 'thresholds_rc.sp'}")
    spice.command("tran 0.1n 10n")
    time, wave = spice.vector("time"), spice.vector("b")
    # 1 kohm and 1 pF reach 1 - 1/e one time constant after the step
    assert thresholds.crossing(time, wave, 0.0, 1 - numpy.exp(-1)) == pytest.approx(2.01e-9, abs=0.05e-9)


def test_session_fails_on_garbled_deck_and_missing_vector():
    spice = thresholds.NgSpice()
    with pytest.raises(thresholds.SimulationError):
        spice.command(f"source {CASES / 'thresholds_garbled.sp'}")
    with pytest.raises(thresholds.SimulationError):
        spice.vector("nosuchnode")


def test_main_without_environment_prints_no_figure(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert thresholds.main([]) != 0
    assert "=" not in capsys.readouterr().out


# driver impedance

def test_driver_shift_finds_widest_spread_in_either_order():
    nominal = [-560.0, -335.0, -110.0, 110.0, 335.0, 560.0]
    low = [-561.0, -335.0, -108.0, 110.0, 336.0, 560.0]
    high = [-558.0, -335.0, -118.0, 110.0, 333.0, 572.0]
    assert thresholds.driver_shift([nominal, low, high]) == (6, pytest.approx(12.0))
    assert thresholds.driver_shift([high, low, nominal]) == (6, pytest.approx(12.0))
    high[2] = -123.0
    assert thresholds.driver_shift([nominal, high, low]) == (3, pytest.approx(15.0))


def test_driver_shift_rejects_short_and_nan_runs():
    with pytest.raises(ValueError):
        thresholds.driver_shift([])
    with pytest.raises(ValueError):
        thresholds.driver_shift([list(thresholds.IDEAL_MV), [0.0] * 5])
    with pytest.raises(ValueError):
        thresholds.driver_shift([list(thresholds.IDEAL_MV), [float("nan")] * 6])


def test_driver_sweep_only_at_its_corner_and_never_in_a_sample():
    assert thresholds.sweep_ohms("tt", "", "tt") == (25.0, 400.0)
    assert thresholds.sweep_ohms("tt", "3", "tt") == ()
    assert thresholds.sweep_ohms("ss_cold", "", "tt") == ()
    assert thresholds.sweep_ohms("tt", "", None) == ()


def test_deck_drives_through_the_sampling_network(tmp_path):
    thresholds.write_deck(tmp_path / "deck.sp", tmp_path / "header.spice", tmp_path / "cells.spice", 1.71)
    deck = (tmp_path / "deck.sp").read_text()
    assert "rinp inp_source inp 100\n" in deck and "rinn inn_source inn 100\n" in deck
    assert "\nxmdac inp inn top_p top_n " in deck
    assert "\nxclocks phi1 phi1a phi2 phi2a " in deck
    # phi1a falls first and phi1 3 ns later
    assert "vphi1a phi1a_source 0 pulse(1.71 0 5.0n " in deck
    assert "vphi1 phi1_source 0 pulse(1.71 0 8.0n " in deck
    # phase 2 resets the hold between the decision and the next phase 1
    assert "vphi2 phi2_source 0 pulse(0 1.71 15.0n 1.0n 1.0n 9.0n " in deck
    assert "\nxsubadc inp inn ladder_top ladder_bottom ck1a ck1a_b ck1a_hold_b ck2 ck2_b " in deck


def test_unknown_option_fails():
    with pytest.raises(SystemExit):
        thresholds.main(["--drivers", "tt"])


# finding libngspice

def test_library_found_by_name():
    assert thresholds.find_library().ngSpice_Init


def test_missing_library_fails_with_a_clear_message(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(thresholds.ctypes.util, "find_library", lambda name: None)
    with pytest.raises(thresholds.LibraryError, match="libngspice not found.*nolibngspice.so"):
        thresholds.find_library(("nolibngspice.so",))

    # main prints no figure
    monkeypatch.setattr(thresholds.find_library, "__defaults__", (("nolibngspice.so",),))
    (tmp_path / "cells.spice").write_text("")
    (tmp_path / "header.spice").write_text("")
    for name, value in (("DIR", tmp_path), ("NETLIST", tmp_path / "cells.spice"),
                        ("HEADER", tmp_path / "header.spice"), ("VDD", "1.8"), ("CORNER", "tt")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    assert thresholds.main([]) != 0
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "libngspice not found" in captured.err
