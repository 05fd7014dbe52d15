"""Writes the small malformed sample records that the spectrum and linearity tests must reject."""

import pathlib

import numpy as np

HERE = pathlib.Path(__file__).parent


def sine_codes(length, cycles=31):
    phase = 2 * np.pi * cycles * np.arange(length) / length
    return np.round(2047.5 + 2047.5 * np.sin(phase)).astype(int)


def lines(codes):
    return [str(code) for code in codes]


if __name__ == "__main__":
    (HERE / "record_empty.txt").write_text("")
    (HERE / "record_short.txt").write_text("\n".join(lines(sine_codes(100, 3))) + "\n")
    (HERE / "record_dc.txt").write_text("2048\n" * 512)
    garbled = lines(sine_codes(512))
    garbled[200] = "20x7"
    (HERE / "record_garbled.txt").write_text("\n".join(garbled) + "\n")
