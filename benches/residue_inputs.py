"""Writes the held-input PWL sources of benches/residue.sp, or with --drift those of benches/residue_drift.sp."""

import sys

PERIOD_NS = 1000
CHANGE_NS = 600
SETTLING_CYCLES = 6
THRESHOLDS_MV = (-562.5, -337.5, -112.5, 112.5, 337.5, 562.5)
OFFSETS_MV = (-80, -20, 20, 80)


def held_inputs(drift=False):
    values = [0.0, 900.0, -900.0]
    if not drift:
        values += [threshold + offset for threshold in THRESHOLDS_MV for offset in OFFSETS_MV]
    return [0.0] * SETTLING_CYCLES + values


def pwl_lines(name, sign, drift=False):
    held = held_inputs(drift)
    points = [(0, held[0])]
    for cycle in range(1, len(held)):
        start = (cycle - 1) * PERIOD_NS + CHANGE_NS
        points += [(start, held[cycle - 1]), (start + 2, held[cycle])]
    fields = [f"{time}n {0.9 + sign * value / 2000:.5f}" for time, value in points]
    lines = [f"v{name} {name} 0 pwl"]
    lines += ["+ " + " ".join(fields[index:index + 6]) for index in range(0, len(fields), 6)]
    return lines


if __name__ == "__main__":
    drift = sys.argv[1:] == ["--drift"]
    held = held_inputs(drift)
    command = "benches/residue_inputs.py --drift" if drift else "benches/residue_inputs.py"
    print(f"* written by {command}: {SETTLING_CYCLES} settling cycles at 0 V, then "
          f"{len(held) - SETTLING_CYCLES} held inputs, {len(held)} us in all")
    print("\n".join(pwl_lines("source_p", 1, drift) + pwl_lines("source_n", -1, drift)))
    sys.exit(0)
