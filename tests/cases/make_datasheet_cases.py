"""Writes the loop gain test files in the layout of ngspice's wrdata with wr_singlescale and wr_vecnames."""

import pathlib

import numpy as np

HERE = pathlib.Path(__file__).parent

# 80 dB with poles at 500 Hz and 20 MHz, swept as the loop bench sweeps
GAIN = 1e4
POLES_HZ = (500.0, 20e6)


def loop_gain_text():
    frequency = np.logspace(2, 9, 141)
    gain = GAIN / ((1 + 1j * frequency / POLES_HZ[0]) * (1 + 1j * frequency / POLES_HZ[1]))
    lines = [" frequency         tmag              tph              "]
    for point, value in zip(frequency, gain):
        lines.append(f" {point:.10e}  {abs(value):.10e} {np.degrees(np.angle(value)): .10e} ")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    text = loop_gain_text()
    (HERE / "datasheet_loop_gain.txt").write_text(text)
    # cut in the middle of a line, as a run stopped while writing would leave it
    (HERE / "datasheet_loop_gain_truncated.txt").write_text(text[: text.index("1.0000000000e+05") + 30])
