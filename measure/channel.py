"""Error of each sample against the channel that the multiplexer held on the input."""

import argparse
import os
import sys

import numpy as np

from . import rawfile
from .waves import crossings

CHANNELS = ("a", "b")
SAMPLED = ("v(xdut.xmdac.bottom_p1)", "v(xdut.xmdac.bottom_n1)")
PINS = ("v(inp)", "v(inn)")
SAMPLE_CLOCK = "v(phi1a)"
TOP_PLATES = "v(xdut.ck1a)"


class ChannelError(ValueError):
    pass


def sample_records(waves):
    """One record per sample: the channel selected, and the differential voltage on the sampling
    units and on the pins as phi1a falls through vdd/2 at the stage's pin."""
    # We read before the clock buffers pass the edge on, because the top-plate switch moves the
    # units by about 1.5 mV while ck1a falls and they keep almost none of it. The value at ck1a's
    # crossing is printed beside the figure.
    time = waves["time"]
    logic = 0.5 * float(np.median(waves["v(vdd)"]))
    at = lambda name, moment: float(np.interp(moment, time, waves[name]))
    edges = crossings(time, waves[TOP_PLATES], logic, rising=False)
    records = []
    for instant in crossings(time, waves[SAMPLE_CLOCK], logic, rising=False):
        later = edges[(edges > instant) & (edges < instant + 10e-9)]
        if later.size != 1:
            raise ChannelError(f"no single ck1a edge within 10 ns of the phi1a edge at {instant:.4g} s")
        selected = [channel for channel in CHANNELS if at(f"v(select_{channel})", instant) > logic]
        if len(selected) != 1:
            raise ChannelError(f"{len(selected)} channels selected at {instant:.4g} s")
        channel = selected[0]
        records.append({
            "instant": instant,
            "channel": channel,
            "level": at(f"v(channel_{channel}_p)", instant) - at(f"v(channel_{channel}_n)", instant),
            "sampled": at(SAMPLED[0], instant) - at(SAMPLED[1], instant),
            "pins": at(PINS[0], instant) - at(PINS[1], instant),
            "edge": at(SAMPLED[0], later[0]) - at(SAMPLED[1], later[0]),
        })
    return records


def judge(records, skip=0, expected=None):
    """The judged record whose sample is furthest from its own channel, with every error filled in."""
    judged = records[skip:]
    if expected is not None and len(judged) != expected:
        raise ChannelError(f"{len(judged)} samples judged where {expected} were expected")
    if not judged:
        raise ChannelError("no sample to judge")
    if len({record["channel"] for record in judged}) < 2:
        raise ChannelError("the judged samples come from one channel only")
    worst = None
    for record in judged:
        record["error"] = record["sampled"] - record["level"]
        record["pin_error"] = record["pins"] - record["level"]
        record["edge_error"] = record["edge"] - record["level"]
        if worst is None or abs(record["error"]) > abs(worst["error"]):
            worst = record
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "channel.raw"))
    parser.add_argument("--skip", type=int, default=0, help="leading samples that only settle the driver and stage")
    parser.add_argument("--expected", type=int, help="samples that must be judged")
    arguments = parser.parse_args(argv)
    try:
        records = sample_records(rawfile.read(arguments.raw))
        worst = judge(records, arguments.skip, arguments.expected)
    except (rawfile.RawFileError, ChannelError, KeyError) as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1
    for number, record in enumerate(records[arguments.skip:], start=arguments.skip):
        print(f"sample {number:2d}  channel {record['channel']}  level {record['level'] * 1e3:8.2f} mV  "
              f"error {record['error'] * 1e3:9.5f} mV  pins {record['pin_error'] * 1e3:9.5f} mV  "
              f"at ck1a {record['edge_error'] * 1e3:8.4f} mV")
    edge = max(records[arguments.skip:], key=lambda record: abs(record["edge_error"]))
    print(f"worst_sample = {records.index(worst)}")
    print(f"error_mv = {abs(worst['error']) * 1e3:.5f}")
    print(f"pin_error_mv = {worst['pin_error'] * 1e3:.5f}")
    print(f"edge_error_mv = {abs(edge['edge_error']) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
