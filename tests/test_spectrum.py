import math
import pathlib

import numpy as np
import pytest

from measure import record, spectrum

CASES = pathlib.Path(__file__).parent / "cases"
FS = 1e6


def tone(length, cycles, amplitude=1.0, harmonics=(), noise=0.0, seed=1):
    """Sine of amplitude, harmonics as (order, dBc), white noise of rms noise."""
    phase = 2 * np.pi * cycles * np.arange(length) / length
    samples = amplitude * np.sin(phase + 0.7)
    for order, dbc in harmonics:
        samples += amplitude * 10 ** (dbc / 20) * np.sin(order * (phase + 0.7) + 0.3)
    return samples + np.random.default_rng(seed).normal(0.0, noise, length)


def quantised(length, cycles, amplitude=2047.5, third=0.0):
    """Ideal 12-bit codes of a sine with a third harmonic of amplitude third, in LSB."""
    phase = 2 * np.pi * cycles * np.arange(length) / length + 0.3
    return np.clip(np.round(2047.5 + amplitude * np.sin(phase) + third * np.sin(3 * phase)), 0, 4095)


def test_ideal_12_bit_quantiser_gives_74_db():
    result = spectrum.analyse(quantised(65536, 65), FS, 4096)
    assert result.coherent and result.tone_bin == 65
    assert result.sndr_db == pytest.approx(6.02 * 12 + 1.76, abs=0.1)
    assert result.enob == pytest.approx(12.0, abs=0.02)
    assert result.signal_dbfs == pytest.approx(0.0, abs=0.01)
    assert result.tone_hz == pytest.approx(991.8212890625)


def test_half_scale_sine_loses_6_db():
    result = spectrum.analyse(quantised(65536, 65, 2047.5 / 2), FS, 4096)
    assert result.signal_dbfs == pytest.approx(-6.02, abs=0.01)
    assert result.sndr_db == pytest.approx(74.0 - 6.02, abs=0.15)


def test_white_noise_of_known_rms():
    # 1 V amplitude over 1 mV rms is 56.99 dB
    expected = 10 * math.log10(0.5 / 1e-6)
    coherent = spectrum.analyse(tone(8192, 127, noise=1e-3), FS, 2.0)
    assert coherent.coherent and coherent.tone_bin == 127
    assert coherent.sndr_db == pytest.approx(expected, abs=0.15)
    assert coherent.snr_db == pytest.approx(expected, abs=0.15)
    assert coherent.enob == pytest.approx((expected - 1.76) / 6.02, abs=0.03)
    assert coherent.signal_dbfs == pytest.approx(0.0, abs=0.01)

    windowed = spectrum.analyse(tone(8192, 127.37, noise=1e-3), FS, 2.0)
    assert not windowed.coherent and windowed.window == "blackmanharris"
    assert windowed.tone_bin == pytest.approx(127.37, abs=0.002)
    assert windowed.sndr_db == pytest.approx(expected, abs=0.15)
    assert windowed.snr_db == pytest.approx(expected, abs=0.15)


@pytest.mark.parametrize("cycles", [127, 127.37])
@pytest.mark.parametrize("second, third", [(-80, -70), (-70, -80)])
def test_both_harmonics_found_and_the_larger_sets_sfdr(cycles, second, third):
    result = spectrum.analyse(tone(8192, cycles, harmonics=((2, second), (3, third)), noise=1e-6), FS, 2.0)
    levels = {harmonic.order: harmonic.dbc for harmonic in result.harmonics}
    assert levels[2] == pytest.approx(second, abs=0.05)
    assert levels[3] == pytest.approx(third, abs=0.05)
    assert result.sfdr_db == pytest.approx(70.0, abs=0.05)
    assert result.spur_order == (2 if second > third else 3)
    assert result.thd_db == pytest.approx(10 * math.log10(1e-7 + 1e-8), abs=0.05)
    assert result.coherent == (cycles == 127)


@pytest.mark.parametrize("cycles, folded", [(1601, 707), (1601.3, 707.9)])
def test_harmonic_above_nyquist_folds_back(cycles, folded):
    # 3 x 1601 = 4803, which is 707 after the 4096-sample record folds it
    result = spectrum.analyse(tone(4096, cycles, harmonics=((2, -90), (3, -75)), noise=1e-6), FS, 2.0)
    third = next(harmonic for harmonic in result.harmonics if harmonic.order == 3)
    second = next(harmonic for harmonic in result.harmonics if harmonic.order == 2)
    assert abs(third.bin - folded) <= 0.5
    assert abs(second.bin - (4096 - 2 * cycles)) <= 0.5
    assert third.dbc == pytest.approx(-75.0, abs=0.05)
    assert second.dbc == pytest.approx(-90.0, abs=0.1)
    assert result.spur_order == 3 and result.spur_bin == third.bin
    assert result.sfdr_db == pytest.approx(75.0, abs=0.05)


def test_coherent_and_windowed_agree():
    # same converter, same signal: within 0.2 dB for SNDR and SNR, 0.5 dB for the spur
    codes = quantised(65536, 65, 2040.0, third=1.5)
    coherent = spectrum.analyse(codes, FS, 4096)
    windowed = spectrum.analyse(codes, FS, 4096, "blackmanharris")
    assert coherent.coherent and not windowed.coherent
    assert windowed.sndr_db == pytest.approx(coherent.sndr_db, abs=0.2)
    assert windowed.snr_db == pytest.approx(coherent.snr_db, abs=0.2)
    assert windowed.sfdr_db == pytest.approx(coherent.sfdr_db, abs=0.5)
    assert coherent.sfdr_db == pytest.approx(20 * math.log10(2040 / 1.5), abs=0.1)

    # exactly 1 kHz is bin 65.536 and needs the window
    one_kilohertz = spectrum.analyse(quantised(65536, 65.536), FS, 4096)
    assert one_kilohertz.window == "blackmanharris"
    assert one_kilohertz.tone_hz == pytest.approx(1000.0, abs=0.01)
    assert one_kilohertz.sndr_db == pytest.approx(
        spectrum.analyse(quantised(65536, 65), FS, 4096).sndr_db, abs=0.2)


def test_leaking_record_is_not_taken_as_coherent():
    with pytest.raises(spectrum.SpectrumError, match="not coherent"):
        spectrum.analyse(tone(4096, 31.01, noise=1e-4), FS, 2.0, "coherent")
    assert spectrum.analyse(tone(4096, 31.01, noise=1e-4), FS, 2.0).window == "blackmanharris"


def test_missing_empty_garbled_short_and_dc_records_fail(tmp_path, capsys):
    for path, message in ((tmp_path / "absent.txt", "can't read"),
                          (CASES / "record_empty.txt", "empty"),
                          (CASES / "record_garbled.txt", "line 201 is not a number"),
                          (CASES / "record_short.txt", "too short"),
                          (CASES / "record_dc.txt", "no tone")):
        assert spectrum.main([str(path), "--fs", "1e6"]) == 1
        captured = capsys.readouterr()
        assert message in captured.err and captured.out == ""


def test_noise_without_tone_fails():
    with pytest.raises(spectrum.SpectrumError, match="no tone"):
        spectrum.analyse(np.random.default_rng(3).normal(0.0, 1.0, 4096), FS, 2.0)
    with pytest.raises(spectrum.SpectrumError, match="no tone"):
        spectrum.analyse(np.full(4096, 7.0), FS, 2.0)


def test_main_prints_figures_and_plot(tmp_path, capsys):
    path = tmp_path / "codes.txt"
    record.write(path, np.concatenate([np.zeros(3), quantised(4096, 31)]))
    picture = tmp_path / "spectrum.png"
    assert spectrum.main([str(path), "--fs", "1e6", "--skip", "3", "--plot", str(picture)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "record: coherent, 4096 samples, tone in bin 31" in lines
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(figures["sndr_db"]) == pytest.approx(74.0, abs=0.2)
    assert float(figures["tone_hz"]) == pytest.approx(31 * 1e6 / 4096, rel=1e-5)
    for name in ("sfdr_db", "thd_db", "snr_db", "enob", "hd2_dbc", "hd10_dbc"):
        assert math.isfinite(float(figures[name]))
    assert_small_png(picture)


def assert_small_png(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
    assert (width, height) == (800, 500)
    assert len(data) < 150_000
