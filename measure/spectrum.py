"""SNDR, SFDR, THD, SNR and ENOB of a sampled sine record."""

import argparse
import dataclasses
import math
import sys

import numpy as np

from . import record

MIN_SAMPLES = 256
HARMONICS = 10

# cosine-sum windows, periodic, by name
# The 4-term window leaves about -87 dBc of a tone outside its band, which
# reads as noise, so it is good to about 10 bits; the 7-term one to 20 and more.
WINDOWS = {
    "blackmanharris": (0.27105140069342, 0.43329793923448, 0.21812299954311, 0.06592544638803,
                       0.01081174209837, 0.00077658482522, 0.00001388721735),
    "blackmanharris4": (0.35875, 0.48829, 0.14128, 0.01168),
}

# A record is coherent when the four bins beside the tone hold on average no
# more than this many times the mean noise bin. White noise alone fails it
# with a chance near 1e-7. The mean is taken, not the median, because the
# quantisation error of a coherent sine leaves every other bin empty. A tone
# that passes can still leak about 40/N of the noise power.
COHERENT_LEAKAGE = 6.0

# The tone must stand this far above the noise of a band as wide as its own.
TONE_MARGIN_DB = 20.0


class SpectrumError(ValueError):
    pass


@dataclasses.dataclass
class Harmonic:
    order: int
    bin: int
    dbc: float


@dataclasses.dataclass
class Spectrum:
    samples: int
    fs: float
    window: str
    tone_bin: float
    band: int
    sndr_db: float
    sfdr_db: float
    thd_db: float
    snr_db: float
    enob: float
    signal_dbfs: float
    harmonics: list
    spur_bin: int
    spur_order: int
    notes: list
    frequency: np.ndarray
    dbfs: np.ndarray

    @property
    def coherent(self):
        return self.window == "coherent"

    @property
    def tone_hz(self):
        return self.tone_bin * self.fs / self.samples

    def describe(self):
        if self.coherent:
            return f"coherent, {self.samples} samples, tone in bin {self.tone_bin:.0f}"
        return (f"windowed ({self.window}, band of {2 * self.band + 1} bins), {self.samples} samples, "
                f"tone in bin {self.tone_bin:.3f}")


def window(name, length):
    terms = WINDOWS[name]
    phase = 2 * np.pi * np.arange(length) / length
    return sum((-1) ** order * weight * np.cos(order * phase) for order, weight in enumerate(terms))


def one_sided(samples, weights):
    """Power a bin, scaled so that a band around a tone sums to the tone's mean square."""
    length = len(samples)
    power = np.abs(np.fft.rfft(samples * weights)) ** 2 / (length * np.sum(weights ** 2))
    power[1:length // 2 + length % 2] *= 2
    return power


def fold(frequency_bin, length):
    """Bin of a frequency after sampling, in the first Nyquist zone."""
    folded = frequency_bin % length
    return length - folded if folded > length / 2 else folded


def is_coherent(power, tone, harmonics, length):
    """Whether a rectangular spectrum holds its tone in one bin."""
    last = len(power) - 1
    beside = [tone + step for step in (-2, -1, 1, 2) if 0 < tone + step <= last]
    keep = np.ones(last + 1, dtype=bool)
    keep[0] = False
    keep[max(tone - 3, 0):tone + 4] = False
    for order in range(2, harmonics + 1):
        keep[int(fold(order * tone, length))] = False
    return np.mean(power[beside]) <= COHERENT_LEAKAGE * np.mean(power[keep])


def analyse(samples, fs, full_scale=4096.0, window_name="auto", harmonics=HARMONICS):
    """Figures of a sine record; window_name is auto, coherent or a key of WINDOWS."""
    samples = np.asarray(samples, dtype=float)
    length = len(samples)
    if length < MIN_SAMPLES:
        raise SpectrumError(f"record of {length} samples is too short; at least {MIN_SAMPLES} are needed")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("record holds a value that is not a number")
    if fs <= 0 or full_scale <= 0:
        raise SpectrumError("sample rate and full scale must be positive")
    if harmonics < 2:
        raise SpectrumError("at least the second harmonic must be counted")
    if window_name not in ("auto", "coherent", *WINDOWS):
        raise SpectrumError(f"unknown window {window_name}; use auto, coherent or {', '.join(WINDOWS)}")

    centred = samples - np.mean(samples)
    if not np.any(centred):
        raise SpectrumError(f"no tone: every sample is {samples[0]:g}")

    # coherent or windowed
    last = length // 2
    flat = one_sided(centred, np.ones(length))
    peak = int(np.argmax(flat[1:])) + 1
    coherent = window_name in ("auto", "coherent") and is_coherent(flat, peak, harmonics, length)
    if window_name == "coherent" and not coherent:
        raise SpectrumError(f"record is not coherent: the tone near bin {peak} leaks into its "
                            "neighbours; use a window")
    if coherent:
        name, band, weights, power = "coherent", 0, np.ones(length), flat
    else:
        name = "blackmanharris" if window_name in ("auto", "coherent") else window_name
        band = len(WINDOWS[name])
        weights = window(name, length)
        # the weighted mean, so that the windowed record holds no DC at all
        centred = samples - np.sum(samples * weights) / np.sum(weights)
        power = one_sided(centred, weights)
        peak = int(np.argmax(power[1:])) + 1
    bins = np.arange(last + 1)

    # fundamental
    top = last - band if band else last - 1
    if peak <= band or peak > top:
        raise SpectrumError(f"tone in bin {peak} of {last} is too close to DC or Nyquist for "
                            f"a band of {2 * band + 1} bins")
    excluded = np.zeros(last + 1, dtype=bool)
    excluded[:band + 1] = True
    excluded[peak - band:peak + band + 1] = True
    signal_band = slice(peak - band, peak + band + 1)
    signal = float(np.sum(power[signal_band]))
    tone_bin = float(np.sum(bins[signal_band] * power[signal_band]) / signal) if band else float(peak)

    # harmonics
    found, notes = [], []
    distortion_mask = np.zeros(last + 1, dtype=bool)
    for order in range(2, harmonics + 1):
        centre = int(round(fold(order * tone_bin, length)))
        low, high = centre - band, centre + band + 1
        if np.any(excluded[max(low, 0):min(high, last + 1)]) or high > last + 1:
            notes.append(f"harmonic {order} folds onto bin {centre}, under the tone, DC or "
                         "Nyquist, and is not counted")
            continue
        distortion_mask[low:high] = True
        found.append((order, centre, float(np.sum(power[low:high]))))

    # noise
    noise_mask = ~(excluded | distortion_mask)
    if np.count_nonzero(noise_mask) < (last + 1) // 4:
        raise SpectrumError(f"only {np.count_nonzero(noise_mask)} of {last + 1} bins are left for the "
                            "noise; use a longer record or fewer harmonics")
    noise_per_bin = float(np.mean(power[noise_mask]))
    noise = noise_per_bin * (length - 1) / 2
    if signal < 10 ** (TONE_MARGIN_DB / 10) * noise_per_bin * (2 * band + 1):
        raise SpectrumError(f"no tone: the largest component (bin {peak}) is less than "
                            f"{TONE_MARGIN_DB:g} dB above the noise")
    hidden = np.count_nonzero(excluded) - 1
    noise_and_distortion = float(np.sum(power[~excluded])) + noise_per_bin * hidden
    distortion = float(np.sum(power[distortion_mask]))

    # largest spur, a harmonic or not
    spur_order, spur_bin, spur = 0, 0, 0.0
    for order, centre, harmonic_power in found:
        if harmonic_power > spur:
            spur_order, spur_bin, spur = order, centre, harmonic_power
    others = np.where(noise_mask, power, -1.0)
    other_bin = int(np.argmax(others))
    near = slice(max(other_bin - band, 0), other_bin + band + 1)
    other = float(np.sum(power[near][noise_mask[near]]))
    if other > spur:
        spur_order, spur_bin, spur = 0, other_bin, other

    if coherent and math.gcd(peak, length) != 1:
        notes.append(f"tone bin {peak} shares a factor with the record length, so the quantisation "
                     "error repeats within the record and gathers into harmonics")

    def decibels(ratio):
        return 10 * math.log10(max(ratio, 1e-30))

    sndr = decibels(signal / noise_and_distortion)
    full_scale_power = (full_scale / 2) ** 2 / 2
    plotted = power * length * np.sum(weights ** 2) / np.sum(weights) ** 2 / full_scale_power
    return Spectrum(
        samples=length, fs=fs, window=name, tone_bin=tone_bin, band=band,
        sndr_db=sndr, sfdr_db=decibels(signal / spur), thd_db=decibels(distortion / signal),
        snr_db=decibels(signal / noise), enob=(sndr - 1.76) / 6.02,
        signal_dbfs=decibels(signal / full_scale_power),
        harmonics=[Harmonic(order, centre, decibels(value / signal)) for order, centre, value in found],
        spur_bin=spur_bin, spur_order=spur_order, notes=notes,
        frequency=bins * fs / length, dbfs=10 * np.log10(np.maximum(plotted, 1e-30)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.spectrum", description=__doc__)
    parser.add_argument("record", help="one sample a line, codes or volts")
    parser.add_argument("--fs", type=float, required=True, help="sample rate, Hz")
    parser.add_argument("--full-scale", "--full-scale-codes", dest="full_scale", type=float,
                        default=4096.0, help="peak-to-peak full scale in the record's unit (default 4096)")
    parser.add_argument("--window", default="auto", choices=("auto", "coherent", *WINDOWS),
                        help="auto judges the record: rectangular if coherent, else blackmanharris")
    parser.add_argument("--harmonics", type=int, default=HARMONICS,
                        help=f"highest harmonic counted in THD (default {HARMONICS})")
    parser.add_argument("--skip", type=int, default=0, help="leading samples to drop")
    parser.add_argument("--plot", help="PNG of the spectrum to write (needs matplotlib)")
    options = parser.parse_args(argv)
    try:
        samples = record.read(options.record)
        if not 0 <= options.skip < len(samples):
            raise SpectrumError(f"can't skip {options.skip} of {len(samples)} samples")
        result = analyse(samples[options.skip:], options.fs, options.full_scale, options.window,
                         options.harmonics)
    except (record.RecordError, SpectrumError) as problem:
        print(f"spectrum: {problem}", file=sys.stderr)
        return 1
    for note in result.notes:
        print(f"spectrum: {note}", file=sys.stderr)

    print(f"record: {result.describe()}")
    print(f"samples = {result.samples}")
    print(f"tone_bin = {result.tone_bin:.4f}")
    print(f"tone_hz = {result.tone_hz:.6g}")
    print(f"signal_dbfs = {result.signal_dbfs:.3f}")
    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"sfdr_db = {result.sfdr_db:.3f}")
    print(f"thd_db = {result.thd_db:.3f}")
    print(f"snr_db = {result.snr_db:.3f}")
    print(f"enob = {result.enob:.3f}")
    print(f"spur_harmonic = {result.spur_order}")
    print(f"spur_hz = {result.spur_bin * result.fs / result.samples:.6g}")
    for harmonic in result.harmonics:
        print(f"hd{harmonic.order}_dbc = {harmonic.dbc:.3f}")

    if options.plot:
        try:
            from . import plots
            plots.spectrum(result, options.plot)
        except (ImportError, OSError) as problem:
            print(f"spectrum: no plot written: {problem}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
