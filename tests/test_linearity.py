import pathlib

import numpy as np
import pytest

from measure import linearity, record

CASES = pathlib.Path(__file__).parent / "cases"


def converter(bits=12, widths=None, samples=2 ** 20, shape="sine", overdrive=4.0):
    """Codes of a converter whose codes 1 to 2^bits - 2 have the given widths in LSB (1 unless named).

    The sine runs a whole number of cycles, prime to the record length, so every
    code gets its expected hits to within two.
    """
    width = np.ones(2 ** bits - 2)
    for code, value in (widths or {}).items():
        width[code - 1] = value
    levels = np.concatenate([[0.0], np.cumsum(width)])
    low, high = levels[0] - overdrive, levels[-1] + overdrive
    if shape == "sine":
        phase = 2 * np.pi * (65 * np.arange(samples) % samples) / samples + 0.1
        inputs = (low + high) / 2 + (high - low) / 2 * np.sin(phase)
    else:
        inputs = low + (high - low) * (np.arange(samples) + 0.5) / samples
    return np.searchsorted(levels, inputs, side="right")


@pytest.mark.parametrize("shape", ["sine", "ramp"])
def test_ideal_converter(shape):
    result = linearity.measure(converter(shape=shape), 12, shape)
    assert result.codes[0] == 1 and result.codes[-1] == 4094
    assert np.max(np.abs(result.dnl)) < 0.05
    assert np.max(np.abs(result.inl)) < 0.05
    assert result.missing.size == 0


def at(result, values, code):
    return values[result.codes == code][0]


@pytest.mark.parametrize("shape", ["sine", "ramp"])
def test_code_twice_as_wide(shape):
    # 4094 codes span 4095 LSB, so the others read -1/4095 and the INL falls back to 0
    result = linearity.measure(converter(widths={1000: 2.0}, shape=shape), 12, shape)
    assert result.worst(result.dnl, True) == (pytest.approx(1.0, abs=0.05), 1000)
    assert at(result, result.inl, 999) == pytest.approx(-1000 / 4095, abs=0.05)
    assert at(result, result.inl, 1000) == pytest.approx(1 - 1001 / 4095, abs=0.05)
    assert result.worst(result.inl, True)[0] == pytest.approx(1 - 1001 / 4095, abs=0.05)
    assert result.worst(result.inl, False)[0] == pytest.approx(-1000 / 4095, abs=0.05)


@pytest.mark.parametrize("shape", ["sine", "ramp"])
def test_missing_code(shape):
    result = linearity.measure(converter(widths={3000: 0.0}, shape=shape), 12, shape)
    assert list(result.missing) == [3000]
    assert result.worst(result.dnl, False) == (pytest.approx(-1.0, abs=1e-9), 3000)
    assert at(result, result.inl, 2999) == pytest.approx(2999 / 4093, abs=0.05)
    assert at(result, result.inl, 3000) == pytest.approx(3000 / 4093 - 1, abs=0.05)
    assert result.worst(result.inl, True)[0] == pytest.approx(2999 / 4093, abs=0.05)
    assert result.worst(result.inl, False)[0] == pytest.approx(3000 / 4093 - 1, abs=0.05)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_code_in_both_orders(swap):
    # two wide codes (DNL +0.8, +0.4) and two narrow ones (-0.8, -0.4); the span stays 4094 LSB
    wide, narrow = (1.8, 1.4), (0.2, 0.6)
    if swap:
        wide, narrow = wide[::-1], narrow[::-1]
    result = linearity.measure(converter(widths={900: wide[0], 2900: wide[1], 1500: narrow[0],
                                                 3500: narrow[1]}), 12)
    assert result.worst(result.dnl, True) == (pytest.approx(0.8, abs=0.05), 2900 if swap else 900)
    assert result.worst(result.dnl, False) == (pytest.approx(-0.8, abs=0.05), 3500 if swap else 1500)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_inl_in_both_orders(swap):
    # INL plateaus of +0.3 (codes 500 to 999), +0.6 (3000 to 3499), -0.2 (1500 to 1999)
    # and -0.5 (2200 to 2699), each between one wide and one narrow code
    high, low = (0.3, 0.6), (-0.2, -0.5)
    if swap:
        high, low = high[::-1], low[::-1]
    widths = {500: 1 + high[0], 1000: 1 - high[0], 3000: 1 + high[1], 3500: 1 - high[1],
              1500: 1 + low[0], 2000: 1 - low[0], 2200: 1 + low[1], 2700: 1 - low[1]}
    result = linearity.measure(converter(widths=widths), 12)
    value, code = result.worst(result.inl, True)
    assert value == pytest.approx(0.6, abs=0.05)
    assert (500 <= code < 1000) if swap else (3000 <= code < 3500)
    value, code = result.worst(result.inl, False)
    assert value == pytest.approx(-0.5, abs=0.05)
    assert (1500 <= code < 2000) if swap else (2200 <= code < 2700)


def test_end_code_without_hits_fails():
    with pytest.raises(linearity.LinearityError, match="code 4095 has no hits"):
        linearity.measure(np.minimum(converter(), 4094), 12)
    with pytest.raises(linearity.LinearityError, match="code 0 has no hits"):
        linearity.measure(np.maximum(converter(), 1), 12)


def test_short_and_garbled_records_fail():
    with pytest.raises(linearity.LinearityError, match="16 are needed"):
        linearity.measure(converter(samples=16 * 4096 - 1), 12)
    codes = converter(samples=2 ** 17).astype(float)
    codes[77] = 12.5
    with pytest.raises(linearity.LinearityError, match="sample 78 is 12.5"):
        linearity.measure(codes, 12)
    codes[77] = 4096
    with pytest.raises(linearity.LinearityError, match="sample 78 is code 4096"):
        linearity.measure(codes, 12)
    codes[77] = -1
    with pytest.raises(linearity.LinearityError, match="outside 0 to 4095"):
        linearity.measure(codes, 12)


def test_missing_empty_and_garbled_files_fail(tmp_path, capsys):
    for path, message in ((tmp_path / "absent.txt", "can't read"),
                          (CASES / "record_empty.txt", "empty"),
                          (CASES / "record_garbled.txt", "line 201 is not a number"),
                          (CASES / "record_short.txt", "hits a code")):
        assert linearity.main([str(path), "--bits", "12"]) == 1
        captured = capsys.readouterr()
        assert message in captured.err and captured.out == ""


def test_main_prints_figures_and_plot(tmp_path, capsys):
    path = tmp_path / "codes.txt"
    record.write(path, converter(bits=8, widths={40: 1.5, 200: 0.0}, samples=2 ** 14))
    picture = tmp_path / "linearity.png"
    assert linearity.main([str(path), "--bits", "8", "--plot", str(picture)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert figures["samples"] == "16384" and figures["hits_per_code"] == "64.00"
    assert figures["dnl_max_code"] == "40" and float(figures["dnl_max_lsb"]) == pytest.approx(0.5, abs=0.05)
    assert figures["dnl_min_code"] == "200" and float(figures["dnl_min_lsb"]) == pytest.approx(-1.0, abs=1e-6)
    assert figures["missing_codes"] == "1" and "missing: 200" in lines
    # the INL climbs 0.5/253.5 LSB a code after its 0.5 LSB step at 40, then drops 1 LSB at 200
    assert float(figures["inl_max_lsb"]) == pytest.approx(0.5 + 199 * 0.5 / 253.5, abs=0.07)
    assert float(figures["inl_min_lsb"]) == pytest.approx(0.5 + 200 * 0.5 / 253.5 - 1, abs=0.07)
    data = picture.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert (int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")) == (800, 500)
    assert len(data) < 150_000
    assert linearity.main([str(path), "--bits", "8", "--plot", str(tmp_path / "absent" / "x.png")]) == 1
    assert "no plot written" in capsys.readouterr().err


def test_main_prints_the_note(tmp_path, capsys):
    path = tmp_path / "codes.txt"
    record.write(path, converter(bits=8, samples=2 ** 14))
    note = "Real-number model, noise term on at 84.9 uV rms. Run: test."
    assert linearity.main([str(path), "--bits", "8", "--note", note]) == 0
    assert f"note: {note}" in capsys.readouterr().out.splitlines()
