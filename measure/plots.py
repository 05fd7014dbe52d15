"""Spectrum and INL/DNL pictures for the datasheet, as small PNGs."""

import textwrap

import numpy as np

SIZE_INCHES = (8, 5)
DPI = 100
# smallest text on a plot, captions and legends included, in points at the size above
TEXT_POINTS = 10
CAPTION_WIDTH = 100
CAPTION_LINE = 0.04


def figure(rows=1):
    # matplotlib is imported here so that the measurements run without it
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot, *pyplot.subplots(rows, 1, figsize=SIZE_INCHES, dpi=DPI, sharex=True, squeeze=False)


def caption(drawing, note):
    """Writes the note under the plot and returns the share of the height it takes."""
    lines = textwrap.wrap(note, CAPTION_WIDTH)
    drawing.text(0.01, 0.01, "\n".join(lines), fontsize=TEXT_POINTS, color="0.3")
    return 0.02 + CAPTION_LINE * len(lines)


def save(pyplot, drawing, path, note=None):
    if note:
        drawing.tight_layout(rect=(0, caption(drawing, note), 1, 1))
    else:
        drawing.tight_layout()
    drawing.savefig(path, dpi=DPI)
    pyplot.close(drawing)


def spectrum(result, path, note=None):
    """dBFS against frequency with the tone and its harmonics marked; note is a caption line."""
    pyplot, drawing, axes = figure()
    axes = axes[0, 0]
    kilohertz = result.frequency / 1e3
    axes.plot(kilohertz[1:], result.dbfs[1:], color="tab:blue", linewidth=0.6)

    # A coherent quantised sine leaves every other bin empty, so the floor is
    # taken from the bins that hold something.
    filled = result.dbfs[1:][result.dbfs[1:] > -250]
    floor = float(np.percentile(filled, 5)) if filled.size else -200.0

    def mark(bin_number, label, colour):
        level = result.dbfs[int(round(bin_number))]
        axes.plot(kilohertz[int(round(bin_number))], level, "v", color=colour, markersize=5)
        axes.annotate(label, (kilohertz[int(round(bin_number))], level), textcoords="offset points",
                      xytext=(0, 6), ha="center", fontsize=TEXT_POINTS, color=colour)

    mark(result.tone_bin, "f0", "tab:red")
    for harmonic in result.harmonics:
        mark(harmonic.bin, str(harmonic.order), "tab:orange")
    if not result.spur_order and result.spur_bin:
        mark(result.spur_bin, "spur", "tab:purple")

    # harmonics crowded near DC are spread by a log axis
    highest = max([harmonic.bin for harmonic in result.harmonics] + [result.tone_bin])
    if highest < 0.2 * (len(result.frequency) - 1):
        axes.set_xscale("log")
        axes.set_xlim(kilohertz[1], kilohertz[-1])
    else:
        axes.set_xlim(0, kilohertz[-1])
    axes.set_ylim(10 * np.floor(floor / 10) - 10, 10)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Power (dBFS)")
    axes.grid(True, linewidth=0.3)
    where = "coherent" if result.coherent else result.window
    axes.set_title(f"SNDR {result.sndr_db:.1f} dB, SFDR {result.sfdr_db:.1f} dB, "
                   f"{result.tone_hz / 1e3:.4g} kHz at {result.signal_dbfs:.1f} dBFS, "
                   f"{result.samples} samples, {where}", fontsize=10)
    save(pyplot, drawing, path, note)


def linearity(result, path, note=None):
    """DNL above INL, both in LSB against code; note is a caption line."""
    pyplot, drawing, axes = figure(2)
    for row, (name, values) in enumerate((("DNL", result.dnl), ("INL", result.inl))):
        panel = axes[row, 0]
        panel.plot(result.codes, values, color="tab:blue", linewidth=0.6)
        panel.axhline(0, color="black", linewidth=0.4)
        panel.set_ylabel(f"{name} (LSB)")
        panel.grid(True, linewidth=0.3)
        panel.set_title(f"{name} {np.min(values):+.3f} to {np.max(values):+.3f} LSB", fontsize=10)
    axes[1, 0].set_xlabel("Code")
    axes[1, 0].set_xlim(0, 2 ** result.bits - 1)
    missing = result.missing.size
    drawing.suptitle(f"{result.bits} bits, {result.shape} input, {result.samples} samples, "
                     f"{missing} missing code{'' if missing == 1 else 's'}", fontsize=10)
    save(pyplot, drawing, path, note)
