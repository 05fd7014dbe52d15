"""INL and DNL of a converter from the code density of a sine or ramp record."""

import argparse
import dataclasses
import sys

import numpy as np

from . import record

MIN_HITS = 16


class LinearityError(ValueError):
    pass


@dataclasses.dataclass
class Linearity:
    """DNL and INL of codes 1 to 2^bits - 2; the end codes hold the over-range and are dropped.

    The INL of a code is the error of its upper transition against the line
    through the first and last transitions, so it is the running sum of the DNL.
    """
    bits: int
    shape: str
    samples: int
    hits: np.ndarray
    codes: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray

    @property
    def missing(self):
        return self.codes[self.hits[self.codes] == 0]

    def worst(self, values, largest):
        index = int(np.argmax(values) if largest else np.argmin(values))
        return float(values[index]), int(self.codes[index])


def histogram(codes, bits):
    """Hits of every code; fails on a fraction, a code out of range or too few samples."""
    codes = np.asarray(codes, dtype=float)
    if not 2 <= bits <= 24:
        raise LinearityError(f"{bits} bits is outside 2 to 24")
    count = 2 ** bits
    if codes.size == 0:
        raise LinearityError("record holds no samples")
    if codes.size < MIN_HITS * count:
        raise LinearityError(f"{codes.size} samples give {codes.size / count:.1f} hits a code; "
                             f"{MIN_HITS} are needed, so at least {MIN_HITS * count} samples")
    bad = np.nonzero(~np.isfinite(codes) | (codes != np.round(codes)))[0]
    if bad.size:
        raise LinearityError(f"sample {bad[0] + 1} is {codes[bad[0]]:g}, not a whole code")
    bad = np.nonzero((codes < 0) | (codes >= count))[0]
    if bad.size:
        raise LinearityError(f"sample {bad[0] + 1} is code {codes[bad[0]]:.0f}, outside 0 to {count - 1}")
    return np.bincount(codes.astype(np.int64), minlength=count)


def transitions(hits, shape):
    """Transition levels 1 to 2^bits - 1 from the cumulative hits.

    A sine spends the share acos(-(v - offset) / amplitude) / pi of its time
    below level v. The levels follow from the inverse, in a unit set by the
    record's own amplitude and offset, which drop out of DNL and INL.
    """
    below = np.cumsum(hits)[:-1] / np.sum(hits)
    if shape == "sine":
        return -np.cos(np.pi * below)
    if shape == "ramp":
        return below
    raise LinearityError(f"unknown input {shape}; use sine or ramp")


def measure(codes, bits, shape="sine"):
    hits = histogram(codes, bits)
    count = 2 ** bits
    for end in (0, count - 1):
        if hits[end] == 0:
            raise LinearityError(f"code {end} has no hits; the {shape} must overdrive both ends")
    levels = transitions(hits, shape)
    widths = np.diff(levels)
    step = (levels[-1] - levels[0]) / (count - 2)
    dnl = widths / step - 1
    return Linearity(bits=bits, shape=shape, samples=int(np.sum(hits)), hits=hits,
                     codes=np.arange(1, count - 1), dnl=dnl, inl=np.cumsum(dnl))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.linearity", description=__doc__)
    parser.add_argument("record", help="one output code a line")
    parser.add_argument("--bits", type=int, required=True)
    parser.add_argument("--input", default="sine", choices=("sine", "ramp"))
    parser.add_argument("--skip", type=int, default=0, help="leading codes to drop")
    parser.add_argument("--plot", help="PNG of DNL and INL to write (needs matplotlib)")
    parser.add_argument("--note", help="what the record is, such as its source, conditions and run; "
                        "printed and written as the plot's caption")
    options = parser.parse_args(argv)
    try:
        codes = record.read(options.record)
        if not 0 <= options.skip < len(codes):
            raise LinearityError(f"can't skip {options.skip} of {len(codes)} samples")
        result = measure(codes[options.skip:], options.bits, options.input)
    except (record.RecordError, LinearityError) as problem:
        print(f"linearity: {problem}", file=sys.stderr)
        return 1

    print(f"record: {options.input}, {result.samples} samples, codes 1 to {2 ** options.bits - 2} judged")
    if options.note:
        print(f"note: {options.note}")
    print(f"samples = {result.samples}")
    print(f"hits_per_code = {result.samples / 2 ** options.bits:.2f}")
    for name, values in (("dnl", result.dnl), ("inl", result.inl)):
        for end, largest in (("max", True), ("min", False)):
            value, code = result.worst(values, largest)
            print(f"{name}_{end}_lsb = {value:.4f}")
            print(f"{name}_{end}_code = {code}")
    missing = result.missing
    print(f"missing_codes = {missing.size}")
    if missing.size:
        shown = ", ".join(str(code) for code in missing[:20])
        print(f"missing: {shown}{' and more' if missing.size > 20 else ''}")

    if options.plot:
        try:
            from . import plots
            plots.linearity(result, options.plot, options.note)
        except (ImportError, OSError) as problem:
            print(f"linearity: no plot written: {problem}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
