import os

import pytest

from measure import runtimes

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "fs_hot"]


def make_run(folder, start, stop, kind="run"):
    folder.mkdir(parents=True)
    command = folder / f"{kind}.log.cmd"
    log = folder / f"{kind}.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (stop, stop))


def test_seconds_from_file_times(tmp_path):
    make_run(tmp_path / "residue" / "tt", 1000, 1300)
    make_run(tmp_path / "residue" / "ff_hot", 1000, 1042)
    make_run(tmp_path / "thresholds" / "tt", 500, 560, kind="command")
    runs = runtimes.table(tmp_path)
    assert runs == {"residue": {"ff_hot": 42, "tt": 300}, "thresholds": {"tt": 60}}
    text = runtimes.render(runs, "Run times", "test run", CORNERS)
    assert "   * - residue\n     - 300\n     - \n     - \n     - 42\n     - \n     - \n" in text
    assert "6.7 minutes" in text


def test_sample_range_in_both_orders(tmp_path):
    for folder, seconds in (("first", (30, 90)), ("second", (90, 30))):
        make_run(tmp_path / folder / "residue" / "tt_sample_1", 0, seconds[0])
        make_run(tmp_path / folder / "residue" / "tt_sample_2", 0, seconds[1])
        assert "2 runs, 30 to 90" in runtimes.render(runtimes.table(tmp_path / folder), "t", "test run", CORNERS)


def test_reversed_times_and_missing_logs_fail(tmp_path):
    make_run(tmp_path / "loop" / "tt", 2000, 1000)
    with pytest.raises(runtimes.TimingError):
        runtimes.table(tmp_path)
    broken = tmp_path / "other"
    (broken / "noise" / "tt").mkdir(parents=True)
    (broken / "noise" / "tt" / "run.log.cmd").write_text("x\n")
    with pytest.raises(runtimes.TimingError):
        runtimes.table(broken)
    assert runtimes.main([str(tmp_path / "absent"), "--run", "test run"]) == 1


def test_runs_at_other_conditions_keep_their_corner(tmp_path):
    make_run(tmp_path / "noise" / "ss_hot_temp_85", 0, 5)
    make_run(tmp_path / "noise" / "ss_cold_temp_85", 0, 7)
    text = runtimes.render(runtimes.table(tmp_path), "t", "test run", CORNERS)
    assert "   * - noise\n     - \n     - 7 (temp 85)\n     - 5 (temp 85)\n" in text


def test_columns_are_the_configuration_corners(tmp_path, capsys):
    make_run(tmp_path / "spec" / "tgate" / "fs_hot", 0, 3)
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\n[[corner]]\nname = "fs_hot"\n')
    (tmp_path / "config.toml").write_text('include = "limits.toml"\n')
    assert runtimes.main([str(tmp_path / "spec"), "--run", "test run", "--config", str(tmp_path / "config.toml"),
                          "--root", str(tmp_path)]) == 0
    text = capsys.readouterr().out
    assert "   * - Bench\n     - tt\n     - fs_hot\n     - Mismatch samples\n" in text
    assert "   * - tgate\n     - \n     - 3\n" in text
