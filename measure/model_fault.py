"""Table of the model's threshold and SNDR in a clean and a patched copy of the stage."""

import argparse
import pathlib
import re
import sys

THRESHOLDS = re.compile(r"^\s*thresholds_mv((?:\s+\S+){6})\s*$", re.M)


class FaultTableError(RuntimeError):
    pass


def figures(path):
    """Six thresholds (mV), SNDR (dB) and agreement (%FS) that the model bench printed in path."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FaultTableError(f"no model bench log at {path}")
    text = path.read_text(errors="replace")
    found = THRESHOLDS.findall(text)
    if len(found) != 1:
        raise FaultTableError(f"{path} has {len(found)} threshold lines")
    try:
        thresholds = [float(value) for value in found[0].split()]
    except ValueError:
        raise FaultTableError(f"{path} has a garbled threshold line") from None
    result = {"thresholds_mv": thresholds}
    for name in ("sndr_db", "agreement_pct"):
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise FaultTableError(f"{path} prints {name} {len(values)} times")
        try:
            result[name] = float(values[0])
        except ValueError:
            raise FaultTableError(f"{path}: {name} = {values[0]} is not a number") from None
    return result


def table(clean, patched, patch, run):
    rows = [("Threshold 2 (mV)", f"{clean['thresholds_mv'][1]:.2f}", f"{patched['thresholds_mv'][1]:.2f}"),
            ("Threshold 3 (mV)", f"{clean['thresholds_mv'][2]:.2f}", f"{patched['thresholds_mv'][2]:.2f}"),
            ("SNDR of the model (dB)", f"{clean['sndr_db']:.2f}", f"{patched['sndr_db']:.2f}"),
            ("Agreement with the stage (%FS)", f"{clean['agreement_pct']:.5f}", f"{patched['agreement_pct']:.5f}")]
    lines = ["The model under a planted fault", "===============================", "",
             f"Written by ``python3 -m measure.model_fault`` from two runs of the model bench at tt ({run}):",
             f"one on the stage as committed, one on a copy with ``{patch}`` applied. The model",
             "takes its thresholds from the comparator runs of the same copy, so a wrong tap in",
             "the sub-ADC reaches the model's decisions and its tone.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Committed", "     - Patched"]
    for name, before, after in rows:
        lines += [f"   * - {name}", f"     - {before}", f"     - {after}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("clean", help="command.log of the model bench on the committed stage")
    parser.add_argument("patched", help="command.log of the model bench on the patched copy")
    parser.add_argument("--patch", required=True)
    parser.add_argument("--run", required=True)
    arguments = parser.parse_args(argv)
    try:
        text = table(figures(arguments.clean), figures(arguments.patched), arguments.patch, arguments.run)
    except FaultTableError as problem:
        print(f"model_fault: {problem}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
