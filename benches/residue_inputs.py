"""Writes the held-input PWL sources of benches/residue.sp, with --drift those of benches/residue_drift.sp,
and with --step the inputs and forced decisions of benches/model_step.sp."""

import sys

PERIOD_NS = 1000
CHANGE_NS = 600
SETTLING_CYCLES = 6
THRESHOLDS_MV = (-562.5, -337.5, -112.5, 112.5, 337.5, 562.5)
OFFSETS_MV = (-80, -20, 20, 80)
DECIDE_NS = 490

# held input (mV) and forced DAC code: ideal residues of 0, +-0.45 and +-0.9 V,
# each reached with more than one code so that the input and DAC gains part
STEPS = ((0.0, 0), (225.0, 0), (-225.0, 0), (112.5, 0), (-112.5, 0), (900.0, 3), (-900.0, -3),
         (675.0, 3), (-675.0, -3), (337.5, 1), (-337.5, -1))


def held_inputs(drift=False):
    values = [0.0, 900.0, -900.0]
    if not drift:
        values += [threshold + offset for threshold in THRESHOLDS_MV for offset in OFFSETS_MV]
    return [0.0] * SETTLING_CYCLES + values


def step_inputs():
    return [0.0] * SETTLING_CYCLES + [value for value, _ in STEPS]


def step_codes():
    return [0] * SETTLING_CYCLES + [code for _, code in STEPS]


def source(name, points, level):
    fields = [f"{time}n {level(value)}" for time, value in points]
    lines = [f"v{name} {name} 0 pwl"]
    lines += ["+ " + " ".join(fields[index:index + 6]) for index in range(0, len(fields), 6)]
    return lines


def pwl_lines(name, sign, drift=False, held=None):
    held = held_inputs(drift) if held is None else held
    points = [(0, held[0])]
    for cycle in range(1, len(held)):
        start = (cycle - 1) * PERIOD_NS + CHANGE_NS
        points += [(start, held[cycle - 1]), (start + 2, held[cycle])]
    return source(name, points, lambda value: f"{0.9 + sign * value / 2000:.5f}")


def decision_lines(bit):
    """Latch output t<bit> for the forced codes, changed after each strobe as the latch would."""
    levels = [1 if code + 3 >= bit else 0 for code in step_codes()]
    points = [(0, levels[0])]
    for cycle in range(1, len(levels)):
        start = cycle * PERIOD_NS + DECIDE_NS
        points += [(start, levels[cycle - 1]), (start + 1, levels[cycle])]
    return source(f"t{bit}_source", points, lambda value: "{vdd}" if value else "0")


def step_deck_lines():
    held = step_inputs()
    lines = [f"* written by benches/residue_inputs.py --step: {SETTLING_CYCLES} settling cycles at 0 V and code 0, "
             f"then {len(STEPS)} held inputs with forced codes, {len(held)} us in all"]
    lines += pwl_lines("source_p", 1, held=held) + pwl_lines("source_n", -1, held=held)
    for bit in range(1, 7):
        lines += decision_lines(bit)
    return lines


if __name__ == "__main__":
    if sys.argv[1:] == ["--step"]:
        print("\n".join(step_deck_lines()))
        sys.exit(0)
    drift = sys.argv[1:] == ["--drift"]
    held = held_inputs(drift)
    command = "benches/residue_inputs.py --drift" if drift else "benches/residue_inputs.py"
    print(f"* written by {command}: {SETTLING_CYCLES} settling cycles at 0 V, then "
          f"{len(held) - SETTLING_CYCLES} held inputs, {len(held)} us in all")
    print("\n".join(pwl_lines("source_p", 1, drift) + pwl_lines("source_n", -1, drift)))
    sys.exit(0)
