"""Residue error of the stage against the ideal 2.5-bit transfer."""

import argparse
import os
import sys

import numpy as np

from . import rawfile, trim
from .waves import crossings

FULL_SCALE = 1.8
THRESHOLD_FRACTIONS = (-5 / 8, -3 / 8, -1 / 8, 1 / 8, 3 / 8, 5 / 8)


class ResidueError(ValueError):
    pass


def ideal_code(vin, vref):
    return sum(vin > fraction * vref for fraction in THRESHOLD_FRACTIONS) - 3


def cycle_records(waves, vdd_level=None):
    """One record per amplification: the held input, the chosen code and the residue at the phi2a fall."""
    time = waves["time"]
    supply = waves["v(vdd)"] if vdd_level is None else np.full_like(time, vdd_level)
    logic = 0.5 * float(np.median(supply))
    samples = crossings(time, waves["v(phi1a)"], logic, rising=False)
    reads = crossings(time, waves["v(phi2a)"], logic, rising=False)
    records = []
    for read in reads:
        earlier = samples[samples < read]
        if earlier.size == 0:
            continue
        sampled = earlier[-1]
        at = lambda name, moment: float(np.interp(moment, time, waves[name]))
        vin = at("v(source_p)", sampled) - at("v(source_n)", sampled)
        vref = at("v(refp_source)", read) - at("v(refn_source)", read)
        bits = [at(f"v(t{k})", read) > logic for k in range(1, 7)]
        if any(upper and not lower for lower, upper in zip(bits, bits[1:])):
            raise ResidueError(f"decisions {bits} at {read:.4g} s are not a thermometer code")
        records.append({
            "sampled": sampled,
            "read": read,
            "vin": vin,
            "vref": vref,
            "code": sum(bits) - 3,
            "residue": at("v(outp)", read) - at("v(outn)", read),
        })
    return records


def judge(records, skip=0, expected=None):
    """Largest residue error in % of full scale over the judged records, and the worst record."""
    judged = records[skip:]
    if expected is not None and len(judged) != expected:
        raise ResidueError(f"{len(judged)} amplifications judged where {expected} were held")
    if not judged:
        raise ResidueError("no amplification to judge")
    worst = None
    for record in judged:
        ideal = ideal_code(record["vin"], record["vref"])
        if abs(record["code"] - ideal) > 1:
            raise ResidueError(f"code {record['code']} for {record['vin'] * 1e3:.1f} mV is more than one step from {ideal}")
        error = record["residue"] - (4 * record["vin"] - record["code"] * record["vref"])
        record["error"] = error
        if worst is None or abs(error) > abs(worst["error"]):
            worst = record
    return 100 * abs(worst["error"]) / FULL_SCALE, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "residue.raw"))
    parser.add_argument("--skip", type=int, default=0, help="leading amplifications that only settle the stage")
    parser.add_argument("--expected", type=int, help="held inputs that must be judged")
    parser.add_argument("--trim", help="log of the offset trim search, relative to $SIGNOFF_DIR")
    parser.add_argument("--log", default="run.log",
                        help="the deck's ngspice log, relative to $SIGNOFF_DIR, read for the judged temperature")
    arguments = parser.parse_args(argv)
    try:
        if arguments.trim:
            folder = os.environ.get("SIGNOFF_DIR", ".")
            code, trim_mv = trim.judge(os.path.join(folder, arguments.trim))
            with open(os.path.join(folder, arguments.log), errors="replace") as stream:
                judged_temp = trim.judged_temperature(stream.read(), os.environ["SIGNOFF_TEMP"])
        records = cycle_records(rawfile.read(arguments.raw))
        error_pct, worst = judge(records, arguments.skip, arguments.expected)
    except (rawfile.RawFileError, ResidueError, trim.TrimError, KeyError, OSError) as error:
        print(f"residue: {error}", file=sys.stderr)
        return 1
    if arguments.trim:
        print(f"trimmed at 27 C and 1.8 V, judged analysis at {judged_temp:g} C, the corner's temperature")
        print(f"trim_code = {code}")
        print(f"trim_residue_mv = {trim_mv:.4f}")
    for record in records[arguments.skip:]:
        print(f"held {record['vin'] * 1e3:9.2f} mV  code {record['code']:+d}  "
              f"residue {record['residue'] * 1e3:9.2f} mV  error {record['error'] * 1e3:7.3f} mV")
    print(f"worst_input_mv = {worst['vin'] * 1e3:.2f}")
    print(f"error_mv = {abs(worst['error']) * 1e3:.4f}")
    print(f"error_pct = {error_pct:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
