"""Offset trim search of the residue benches: its log, replayed and judged."""

import re

BITS = 9
LAST_CODE = 2**BITS - 1


class TrimError(ValueError):
    pass


def read(path):
    """Trials and the chosen code from a trim.log, as written by benches/trim_search.spice."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error}") from error
    if not lines or lines[0][:2] != ["trim", "search"]:
        raise TrimError(f"{path}: no trim search header")
    trials = []
    chosen = None
    for fields in lines[1:]:
        if len(fields) != 4 or fields[0] not in ("trial", "chosen") or fields[2] != "residue_mv":
            raise TrimError(f"{path}: garbled line {' '.join(fields)!r}")
        try:
            code = int(fields[1])
            residue_mv = float(fields[3])
        except ValueError as error:
            raise TrimError(f"{path}: garbled line {' '.join(fields)!r}") from error
        if not 0 <= code <= LAST_CODE or residue_mv != residue_mv:
            raise TrimError(f"{path}: code {code} or residue {residue_mv} out of range")
        if chosen is not None:
            raise TrimError(f"{path}: lines after the chosen code")
        if fields[0] == "trial":
            trials.append((code, residue_mv))
        else:
            chosen = (code, residue_mv)
    if chosen is None:
        raise TrimError(f"{path}: the search did not finish")
    return trials, chosen


def replay(trials):
    """The code that the search must have chosen, from its measured residues.

    A rising code lowers the residue, so a positive residue keeps the bit. One trial a bit, then
    the other of the two codes around the null, and the one with the smaller residue is kept."""
    if len(trials) != BITS + 1:
        raise TrimError(f"{len(trials)} trials where {BITS + 1} cycles are fixed")
    code = 0
    for index, (trial, residue_mv) in enumerate(trials[:BITS]):
        expected = code + 2**(BITS - 1 - index)
        if trial != expected:
            raise TrimError(f"trial {index + 1} was code {trial} where the search gives {expected}")
        if residue_mv > 0:
            code = trial
    last, last_mv = trials[BITS - 1]
    other = min(code + 1, LAST_CODE) if code == last else code
    if trials[BITS][0] != other:
        raise TrimError(f"last cycle tried code {trials[BITS][0]} where the search gives {other}")
    return min((last, last_mv), trials[BITS], key=lambda item: abs(item[1]))


def judge(path):
    """The chosen code and its residue in mV at the output; an end code or a wrong choice fails."""
    trials, chosen = read(path)
    expected = replay(trials)
    if chosen != expected:
        raise TrimError(f"chosen code {chosen[0]} where the trials give {expected[0]}")
    if chosen[0] in (0, LAST_CODE):
        raise TrimError(f"the search ended on the end code {chosen[0]}, so the offset is out of the trim range")
    return chosen


def judged_temperature(log_text, corner_temp):
    """Temperature of the last analysis in an ngspice log, which a trimmed deck judges, checked
    against its corner's: the search runs at 27 C and must hand the run back to the corner."""
    found = re.findall(r"Doing analysis at TEMP = (\S+)", log_text)
    if not found:
        raise TrimError("the log names no analysis temperature")
    try:
        last = float(found[-1])
        wanted = float(corner_temp)
    except ValueError as error:
        raise TrimError(f"garbled temperature ({error})") from error
    if abs(last - wanted) > 0.01:
        raise TrimError(f"the judged analysis ran at {last:g} C where the corner is at {wanted:g} C")
    return last
