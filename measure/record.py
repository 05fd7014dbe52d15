"""Sample records of one number a line, as the stage model writes its output codes."""

import math
import pathlib

import numpy as np


class RecordError(ValueError):
    pass


def read(path):
    """Every sample of the file as floats; fails on a missing, empty or garbled file."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise RecordError(f"can't read {path}: {problem}") from None
    lines = text.rstrip().split("\n")
    if lines == [""]:
        raise RecordError(f"{path} is empty")
    samples = np.empty(len(lines))
    for number, line in enumerate(lines, 1):
        try:
            value = float(line)
        except ValueError:
            raise RecordError(f"{path} line {number} is not a number: '{line.strip()[:40]}'") from None
        if not math.isfinite(value):
            raise RecordError(f"{path} line {number} holds {line.strip()}")
        samples[number - 1] = value
    return samples


def write(path, samples, integers=True):
    """One sample a line, the way the model writes its codes."""
    form = "{:d}" if integers else "{:.9g}"
    values = (int(value) for value in samples) if integers else samples
    pathlib.Path(path).write_text("".join(form.format(value) + "\n" for value in values))
