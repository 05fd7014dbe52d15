import pathlib
import subprocess
import sys

import pytest

BENCHES = pathlib.Path(__file__).parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import residue_inputs  # noqa: E402


def test_supply_residue_inputs_straddle_the_outer_thresholds():
    held = residue_inputs.held_inputs("supply-residue")
    assert held[:residue_inputs.SETTLING_CYCLES] == [0.0] * 6
    assert held[6:] == [0.0, 900.0, -900.0, -582.5, -542.5, 542.5, 582.5]
    codes = [residue_inputs.stage_code(value) for value in held[9:]]
    assert codes == [-3, -2, 2, 3]


def test_supply_residue_ideal_residues():
    # the ideal residue of 582.5 mV with D = +3 is 4 * 582.5 - 2700 mV
    assert residue_inputs.ideal_residue(582.5) == pytest.approx(-370.0)
    assert residue_inputs.ideal_residue(-542.5) == pytest.approx(-370.0)


@pytest.mark.parametrize("mode, deck", [("--drift", "residue_drift.sp"),
                                        ("--supply-residue", "residue_supply.sp")])
def test_deck_holds_what_the_script_writes(mode, deck):
    written = subprocess.run([sys.executable, str(BENCHES / "residue_inputs.py"), mode],
                             capture_output=True, text=True, check=True).stdout
    assert written.strip() in (BENCHES / deck).read_text()


def test_unknown_mode_fails():
    done = subprocess.run([sys.executable, str(BENCHES / "residue_inputs.py"), "--supply-residu"],
                          capture_output=True, text=True)
    assert done.returncode != 0
