import pathlib

import pytest

from measure import residue, trim

CASES = pathlib.Path(__file__).parent / "cases"
HEADER = "trim search at 27 C and 1.8 V, input at 0 V"


def search(transfer):
    """Log lines of the bench's search on a stage whose residue at 0 V is transfer(code), in mV."""
    lines = [HEADER]
    code = 0
    for bit in (256, 128, 64, 32, 16, 8, 4, 2, 1):
        trial = code + bit
        lines.append(f"trial {trial} residue_mv {transfer(trial):.6g}")
        if transfer(trial) > 0:
            code = trial
    other = min(code + 1, 511) if code == trial else code
    lines.append(f"trial {other} residue_mv {transfer(other):.6g}")
    best = min((trial, other), key=lambda candidate: abs(transfer(candidate)))
    lines.append(f"chosen {best} residue_mv {transfer(best):.6g}")
    return lines


def write(tmp_path, lines):
    path = tmp_path / "trim.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_log_of_the_typical_run():
    code, residue_mv = trim.judge(CASES / "trim_search_tt.log")
    assert code == 265
    assert residue_mv == pytest.approx(-0.0001)


@pytest.mark.parametrize("null", [100.3, 100.7, 300.2, 300.8])
def test_keeps_the_nearer_code_on_either_side(tmp_path, null):
    # 0.108 mV a code at the output, falling with the code as in the stage
    code, residue_mv = trim.judge(write(tmp_path, search(lambda code: 0.108 * (null - code))))
    assert code == round(null)
    assert abs(residue_mv) <= 0.054 + 1e-9


def test_end_codes_fail(tmp_path):
    for transfer in (lambda code: -1.0 - code, lambda code: 1.0 + code):
        with pytest.raises(trim.TrimError, match="end code"):
            trim.judge(write(tmp_path, search(transfer)))


def test_choice_against_the_trials(tmp_path):
    lines = search(lambda code: 0.108 * (200.3 - code))
    assert lines[-1].startswith("chosen 200 ")
    lines[-1] = "chosen 201 residue_mv -0.0756"
    with pytest.raises(trim.TrimError, match="chosen code 201"):
        trim.judge(write(tmp_path, lines))


def test_trial_out_of_sequence(tmp_path):
    lines = search(lambda code: 0.108 * (200.3 - code))
    lines[2], lines[3] = lines[3], lines[2]
    with pytest.raises(trim.TrimError, match="where the search gives"):
        trim.judge(write(tmp_path, lines))


def test_garbled_or_missing_logs(tmp_path):
    lines = search(lambda code: 0.108 * (200.3 - code))
    for broken in (lines[:-1], lines[1:], lines[:4] + ["trial 200 residue_mv nan"] + lines[5:],
                   lines[:4] + ["trial 200 residue_mv"] + lines[5:], lines[:5] + lines[6:]):
        with pytest.raises(trim.TrimError):
            trim.judge(write(tmp_path, broken))
    with pytest.raises(trim.TrimError):
        trim.judge(tmp_path / "absent.log")


TRIMMED_LOG = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" * 3
               + "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n")


def test_residue_run_fails_on_an_end_code(tmp_path, monkeypatch):
    write(tmp_path, search(lambda code: 1.0 + code))
    (tmp_path / "run.log").write_text(TRIMMED_LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    assert residue.main(["--raw", str(CASES / "residue_two_cycles.txt"), "--trim", "trim.log"]) == 1
    write(tmp_path, search(lambda code: 0.108 * (200.3 - code)))
    assert residue.main(["--raw", str(CASES / "residue_two_cycles.txt"), "--trim", "trim.log"]) == 0


def test_judged_temperature_is_the_last_analysis():
    assert trim.judged_temperature(TRIMMED_LOG, "85") == 85.0
    with pytest.raises(trim.TrimError, match="27 C where the corner is at 85 C"):
        trim.judged_temperature(TRIMMED_LOG.replace("85.000000", "27.000000"), "85")
    with pytest.raises(trim.TrimError, match="no analysis"):
        trim.judged_temperature("tran simulation interrupted\n", "27")
    with pytest.raises(trim.TrimError, match="garbled"):
        trim.judged_temperature("Doing analysis at TEMP = hot and TNOM = 27\n", "27")


def test_residue_run_fails_when_the_corner_temperature_is_not_restored(tmp_path, monkeypatch):
    write(tmp_path, search(lambda code: 0.108 * (200.3 - code)))
    (tmp_path / "run.log").write_text(TRIMMED_LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    assert residue.main(["--raw", str(CASES / "residue_two_cycles.txt"), "--trim", "trim.log"]) == 1
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    (tmp_path / "run.log").unlink()
    assert residue.main(["--raw", str(CASES / "residue_two_cycles.txt"), "--trim", "trim.log"]) == 1
