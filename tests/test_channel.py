import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parent / "cases"))

from make_channel_cases import NAMES, VDD, conversions  # noqa: E402
from measure import channel, rawfile  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def waves(samples, selects=None):
    table = conversions(samples, selects)
    return {name: table[:, index] for index, name in enumerate(NAMES)}


def exact(count):
    return [(0.8, 0.8, 0.8) if number % 2 == 0 else (-0.8, -0.8, -0.8) for number in range(count)]


def test_known_error_from_raw_file():
    records = channel.sample_records(rawfile.read(CASES / "channel_four_samples.txt"))
    worst = channel.judge(records, skip=2, expected=2)
    assert len(records) == 4
    assert [record["channel"] for record in records] == ["a", "b", "a", "b"]
    assert worst["error"] == pytest.approx(-0.1e-3, abs=1e-9)
    assert worst["pin_error"] == pytest.approx(0.02e-3, abs=1e-9)
    assert worst["level"] == pytest.approx(0.8)
    assert records[3]["error"] == pytest.approx(0.04e-3, abs=1e-9)
    assert records[3]["edge_error"] == pytest.approx(1.5e-3, abs=1e-9)


def test_main_prints_the_worst(tmp_path, capsys):
    assert channel.main(["--raw", str(CASES / "channel_four_samples.txt"), "--skip", "2", "--expected", "2"]) == 0
    printed = capsys.readouterr().out
    assert "error_mv = 0.10000" in printed
    assert "pin_error_mv = 0.02000" in printed
    assert "edge_error_mv = 1.5000" in printed
    assert "worst_sample = 2" in printed


def test_reads_as_phi1a_falls_and_ck1a_for_the_edge():
    records = channel.sample_records(waves(exact(2)))
    assert records[0]["instant"] == pytest.approx(486.5e-9, abs=1e-12)
    assert records[1]["instant"] == pytest.approx(1486.5e-9, abs=1e-12)


def test_half_and_swapped_samples_are_far_off():
    # a sample that holds half its channel, or its channel with the sign swapped, or the other channel
    assert abs(channel.judge(channel.sample_records(waves(exact(2))))["error"]) < 1e-12
    half = [(0.4, 0.8, 0.4), (-0.4, -0.8, -0.4)]
    assert abs(channel.judge(channel.sample_records(waves(half)))["error"]) == pytest.approx(0.4)
    swapped = [(-0.8, 0.8, -0.8), (0.8, -0.8, 0.8)]
    assert abs(channel.judge(channel.sample_records(waves(swapped)))["error"]) == pytest.approx(1.6)
    doubled = [(1.6, 0.8, 1.6), (-1.6, -0.8, -1.6)]
    assert abs(channel.judge(channel.sample_records(waves(doubled)))["error"]) == pytest.approx(0.8)


def test_worst_in_both_orders():
    small, large = 0.03e-3, -0.07e-3
    for first, second in ((small, large), (large, small)):
        samples = [(0.8 + first, 0.8, 0.8), (-0.8 + second, -0.8, -0.8)]
        worst = channel.judge(channel.sample_records(waves(samples)))
        assert worst["error"] == pytest.approx(large, abs=1e-9)


def test_skip_and_expected_count():
    samples = [(0.9, 0.9, 0.9), (-0.8, -0.8, -0.8), (0.8, 0.8, 0.8)]
    records = channel.sample_records(waves(samples))
    assert abs(channel.judge(records, skip=1)["error"]) < 1e-12
    assert abs(channel.judge(records)["error"]) == pytest.approx(0.1)
    with pytest.raises(channel.ChannelError):
        channel.judge(records, skip=1, expected=3)
    with pytest.raises(channel.ChannelError):
        channel.judge(records, skip=3)
    with pytest.raises(channel.ChannelError):
        channel.judge(records, skip=2)


def test_selects_must_name_one_channel():
    for selects in ([(VDD, VDD), (0.0, VDD)], [(0.0, 0.0), (0.0, VDD)]):
        with pytest.raises(channel.ChannelError):
            channel.sample_records(waves(exact(2), selects))


def test_missing_edge_fails():
    data = waves(exact(2))
    data["v(xdut.ck1a)"] = np.full_like(data["time"], VDD)
    with pytest.raises(channel.ChannelError):
        channel.sample_records(data)


def test_missing_and_garbled_input_fail(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "absent.raw")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(CASES / "channel_garbled.txt")
    assert channel.main(["--raw", str(tmp_path / "absent.raw")]) == 1
    assert channel.main(["--raw", str(CASES / "channel_garbled.txt")]) == 1
    residue_only = CASES / "residue_two_cycles.txt"
    assert channel.main(["--raw", str(residue_only)]) == 1
