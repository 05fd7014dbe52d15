"""Writes the held-input PWL sources of benches/residue.sp, with --drift those of benches/residue_drift.sp,
with --supply-residue those of benches/residue_supply.sp, with --step the inputs and forced decisions of
benches/model_step.sp, and with --supply, --channel and --capacitance the next stage's code of
benches/supply.sp, benches/channel_settling.sp and benches/input_capacitance.sp. Each deck also gets the
next stage's code from its ideal residues."""

import math
import sys

PERIOD_NS = 1000
CHANGE_NS = 600
SETTLING_CYCLES = 6
THRESHOLDS_MV = (-562.5, -337.5, -112.5, 112.5, 337.5, 562.5)
OFFSETS_MV = (-80, -20, 20, 80)
OUTER_OFFSETS_MV = (-20, 20)
DECIDE_NS = 490
NEXT_CODE_NS = 995
FULL_SCALE_MV = 900
SUPPLY_SINE_MV = 800
SUPPLY_SINE_HZ = 73e3
SUPPLY_CYCLES = 10
SAMPLE_NS = 487
CHANNELS_MV = (800.0, -800.0)
CHANNEL_CONVERSIONS = 10

# held input (mV) and forced DAC code: ideal residues of 0, +-0.45 and +-0.9 V,
# each reached with more than one code so that the input and DAC gains part
# each reached with more than one code so that the input and DAC gains part, and last a full
# residue against the sign of its input (450 mV at +3, -450 mV at -3), each followed by 0 V,
# so that the last residue and the last input part in the memory term
STEPS = ((0.0, 0), (225.0, 0), (-225.0, 0), (112.5, 0), (-112.5, 0), (900.0, 3), (-900.0, -3),
         (675.0, 3), (-675.0, -3), (337.5, 1), (-337.5, -1), (450.0, 3), (0.0, 0), (-450.0, -3), (0.0, 0))


def held_inputs(mode=""):
    values = [0.0, 900.0, -900.0]
    if mode == "":
        values += [threshold + offset for threshold in THRESHOLDS_MV for offset in OFFSETS_MV]
    elif mode == "supply-residue":
        outer = (THRESHOLDS_MV[0], THRESHOLDS_MV[-1])
        values += [threshold + offset for threshold in outer for offset in OUTER_OFFSETS_MV]
    return [0.0] * SETTLING_CYCLES + values


def step_inputs():
    return [0.0] * SETTLING_CYCLES + [value for value, _ in STEPS]


def step_codes():
    return [0] * SETTLING_CYCLES + [code for _, code in STEPS]


def stage_code(value_mv):
    return sum(value_mv > threshold for threshold in THRESHOLDS_MV) - 3


def ideal_residue(value_mv, code=None):
    code = stage_code(value_mv) if code is None else code
    return 4 * value_mv - FULL_SCALE_MV * code


def thermometer(code, bit):
    return 1 if code + 3 >= bit else 0


def next_code_lines(residues):
    """DAC selects of the next stage, by the sign of its code, set in the gap after phi2 falls
    from the residue of that conversion and held through the next one."""
    codes = [0] + [stage_code(residue) for residue in residues[:-1]]
    signs = {"up": lambda code: code > 0, "mid": lambda code: code == 0, "down": lambda code: code < 0}
    lines = []
    for name, chosen in signs.items():
        for complement in (False, True):
            levels = [chosen(code) != complement for code in codes]
            points = [(0, levels[0])]
            for cycle in range(1, len(levels)):
                if levels[cycle] != levels[cycle - 1]:
                    start = (cycle - 1) * PERIOD_NS + NEXT_CODE_NS
                    points += [(start, levels[cycle - 1]), (start + 1, levels[cycle])]
            points.append((len(levels) * PERIOD_NS, levels[-1]))
            node = f"next_{name}_b" if complement else f"next_{name}"
            lines += source(node, points, lambda value: "{vdd}" if value else "0")
    return lines


def supply_inputs():
    """The sine of benches/supply.sp at each sampling instant, in mV differential."""
    return [SUPPLY_SINE_MV * math.sin(2 * math.pi * SUPPLY_SINE_HZ * (cycle * PERIOD_NS + SAMPLE_NS) * 1e-9)
            for cycle in range(SUPPLY_CYCLES)]


def source(name, points, level):
    fields = [f"{time}n {level(value)}" for time, value in points]
    lines = [f"v{name} {name} 0 pwl"]
    lines += ["+ " + " ".join(fields[index:index + 6]) for index in range(0, len(fields), 6)]
    return lines


def pwl_lines(name, sign, held):
    points = [(0, held[0])]
    for cycle in range(1, len(held)):
        start = (cycle - 1) * PERIOD_NS + CHANGE_NS
        points += [(start, held[cycle - 1]), (start + 2, held[cycle])]
    return source(name, points, lambda value: f"{0.9 + sign * value / 2000:.5f}")


def decision_lines(bit):
    """Latch output t<bit> for the forced codes, changed after each strobe as the latch would."""
    levels = [thermometer(code, bit) for code in step_codes()]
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
    lines.append("* next stage's code from the ideal residues")
    lines += next_code_lines([ideal_residue(value, code) for value, code in zip(held, step_codes())])
    return lines


def held_deck_lines(mode=""):
    held = held_inputs(mode)
    command = f"benches/residue_inputs.py --{mode}" if mode else "benches/residue_inputs.py"
    lines = [f"* written by {command}: {SETTLING_CYCLES} settling cycles at 0 V, then "
             f"{len(held) - SETTLING_CYCLES} held inputs, {len(held)} us in all"]
    lines += pwl_lines("source_p", 1, held) + pwl_lines("source_n", -1, held)
    lines.append("* next stage's code from the ideal residues")
    lines += next_code_lines([ideal_residue(value) for value in held])
    return lines


def supply_deck_lines():
    lines = [f"* written by benches/residue_inputs.py --supply: the next stage's code from the ideal residues "
             f"of the sine at each sample, {SUPPLY_CYCLES} us"]
    return lines + next_code_lines([ideal_residue(value) for value in supply_inputs()])


def channel_inputs():
    """The channel that each conversion samples, the multiplexer stepping every conversion."""
    return [CHANNELS_MV[cycle % len(CHANNELS_MV)] for cycle in range(CHANNEL_CONVERSIONS)]


def channel_deck_lines():
    lines = [f"* written by benches/residue_inputs.py --channel: the next stage's code from the ideal residues "
             f"of channels at {CHANNELS_MV[0]:+.0f} and {CHANNELS_MV[1]:+.0f} mV in turn, {CHANNEL_CONVERSIONS} us"]
    return lines + next_code_lines([ideal_residue(value) for value in channel_inputs()])


def capacitance_deck_lines():
    lines = ["* written by benches/residue_inputs.py --capacitance: the next stage's code from the ideal residue "
             "of 0 V, held"]
    return lines + next_code_lines([ideal_residue(0.0)])


if __name__ == "__main__":
    modes = {"": held_deck_lines, "--drift": lambda: held_deck_lines("drift"),
             "--supply-residue": lambda: held_deck_lines("supply-residue"),
             "--step": step_deck_lines, "--supply": supply_deck_lines, "--channel": channel_deck_lines,
             "--capacitance": capacitance_deck_lines}
    mode = " ".join(sys.argv[1:])
    if mode not in modes:
        print(f"usage: {sys.argv[0]} [--drift | --supply-residue | --step | --supply | --channel | --capacitance]",
              file=sys.stderr)
        sys.exit(2)
    print("\n".join(modes[mode]()))
