import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import residue_inputs  # noqa: E402

DECKS = {"residue.sp": [], "residue_drift.sp": ["--drift"], "model_step.sp": ["--step"], "supply.sp": ["--supply"],
         "channel_settling.sp": ["--channel"], "input_capacitance.sp": ["--capacitance"],
         "residue_supply.sp": ["--supply-residue"]}


@pytest.mark.parametrize("deck, arguments", DECKS.items())
def test_decks_carry_generator_output(deck, arguments):
    written = subprocess.run([sys.executable, str(ROOT / "benches" / "residue_inputs.py"), *arguments],
                             capture_output=True, text=True, check=True).stdout
    assert written.strip() in (ROOT / "benches" / deck).read_text()


def test_stage_code_and_residue():
    assert residue_inputs.stage_code(0) == 0
    assert residue_inputs.stage_code(900) == 3
    assert residue_inputs.stage_code(-900) == -3
    assert residue_inputs.stage_code(132.5) == 1
    assert residue_inputs.stage_code(-132.5) == -1
    assert residue_inputs.ideal_residue(132.5) == pytest.approx(-370)
    assert residue_inputs.ideal_residue(92.5) == pytest.approx(370)
    assert residue_inputs.ideal_residue(900) == pytest.approx(900)


def points(lines, node):
    """Time (ns) and level of each point of the written PWL of node."""
    start = lines.index(f"v{node} {node} 0 pwl")
    fields = []
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        fields += line[1:].split()
    return [(float(fields[k][:-1]), fields[k + 1]) for k in range(0, len(fields), 2)]


def test_next_selects_follow_previous_residue():
    # residues of +0.9 V, then -0.9 V, then 0: the next stage uses each one conversion later
    lines = residue_inputs.next_code_lines([900, -900, 0])
    up = points(lines, "next_up")
    assert up[0] == (0, "0")
    assert (995, "0") in up and (996, "{vdd}") in up
    assert (1995, "{vdd}") in up and (1996, "0") in up
    down = points(lines, "next_down")
    assert (1995, "0") in down and (1996, "{vdd}") in down
    down_b = points(lines, "next_down_b")
    assert (1995, "{vdd}") in down_b and (1996, "0") in down_b
    mid = points(lines, "next_mid")
    assert mid[0] == (0, "{vdd}") and (995, "{vdd}") in mid and (996, "0") in mid


def test_unknown_mode_fails():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "residue_inputs.py"), "--nothing"],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_channel_deck_levels_follow_generator():
    # the deck's channel sources must be the levels whose next-stage code the generator wrote
    values = {}
    for line in (ROOT / "benches" / "channel_settling.sp").read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].startswith("vchannel_"):
            values[fields[1]] = float(fields[3])
    for channel, level_mv in zip("ab", residue_inputs.CHANNELS_MV):
        assert values[f"channel_{channel}_p"] - values[f"channel_{channel}_n"] == pytest.approx(level_mv / 1000)
        assert values[f"channel_{channel}_p"] + values[f"channel_{channel}_n"] == pytest.approx(1.8)
    assert residue_inputs.channel_inputs()[:3] == [800.0, -800.0, 800.0]
