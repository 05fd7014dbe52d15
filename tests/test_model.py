import math

import numpy as np
import pytest

from measure import model

TRUE = {"offset": -40e-6, "gain": 4.002, "dac_gain": 1.00045, "cubic": -2.4e-4, "memory": 3.1e-4}
STEPS = ((0.0, 0), (0.225, 0), (-0.225, 0), (0.1125, 0), (-0.1125, 0), (0.9, 3), (-0.9, -3),
         (0.675, 3), (-0.675, -3), (0.3375, 1), (-0.3375, -1))


def stage_records(parameters, steps=STEPS):
    """Records as residue.cycle_records gives them, from the model's own equation."""
    records, previous = [{"vin": 0.0, "code": 0, "vref": 0.9, "residue": 0.0}], 0.0
    for vin, code in steps:
        ideal = 4 * vin - code * 0.9
        value = (parameters["offset"] + parameters["gain"] * vin - parameters["dac_gain"] * code * 0.9
                 + parameters["cubic"] * ideal**3 + parameters["memory"] * previous)
        records.append({"vin": vin, "code": code, "vref": 0.9, "residue": value})
        previous = value
    return records


# network fit

def test_fit_recovers_every_parameter():
    records = stage_records(TRUE)
    fitted, worst = model.fit_network(records[1:], records[:-1])
    for name, value in TRUE.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6, abs=1e-12), name
    assert worst < 1e-12


def test_fit_tells_input_gain_from_dac_gain():
    swapped = dict(TRUE, gain=4.0, dac_gain=1.002)
    records = stage_records(swapped)
    fitted, _ = model.fit_network(records[1:], records[:-1])
    assert fitted["gain"] == pytest.approx(4.0, abs=1e-9)
    assert fitted["dac_gain"] == pytest.approx(1.002, abs=1e-9)


def test_fit_needs_enough_distinct_steps():
    records = stage_records(TRUE)
    with pytest.raises(model.ModelError, match="too few"):
        model.fit_network(records[1:5], records[:4])
    flat = stage_records(TRUE, [(0.1, 0)] * 11)
    with pytest.raises(model.ModelError, match="part"):
        model.fit_network(flat[1:], flat[:-1])


# step response

def step_waves(final, slew, tau, start=500e-9, read=985e-9, points=4000):
    """One amplification: slewing, then exponential, read 485 ns after it starts, with a
    switching kick in its first 2 ns that the slew rate must not take."""
    time = np.linspace(0, 1e-6, points)
    knee = slew * tau
    linear = (abs(final) - knee) / slew
    elapsed = np.clip(time - start, 0, None)
    output = np.where(elapsed < linear, np.sign(final) * slew * elapsed,
                      final - np.sign(final) * knee * np.exp(-(elapsed - linear) / tau))
    output = output + np.where((elapsed > 0) & (elapsed < 2e-9), -0.05 * np.sign(final), 0.0)
    return {"time": time, "v(outp)": 0.9 + output / 2, "v(outn)": 0.9 - output / 2}, \
        {"read": read, "residue": float(final - np.sign(final) * knee * np.exp(-(read - start - linear) / tau))}


@pytest.mark.parametrize("final", [0.9, -0.9])
def test_step_gives_slew_and_tau(final):
    waves, record = step_waves(final, 0.02e9, 30e-9)
    slew, tau = model.step_response(waves, record)
    assert slew == pytest.approx(0.02e9, rel=0.02)
    assert tau == pytest.approx(30e-9, rel=0.05)


def test_step_tau_is_not_slew_time():
    slow, fast = (model.step_response(*step_waves(0.9, 0.01e9, tau)) for tau in (40e-9, 20e-9))
    assert slow[1] == pytest.approx(2 * fast[1], rel=0.05)
    assert slow[0] == pytest.approx(fast[0], rel=0.02)


def test_step_that_never_settles_fails():
    waves, record = step_waves(0.9, 0.02e9, 100e-9)
    with pytest.raises(model.ModelError, match="still settles"):
        model.step_response(waves, record)


def test_small_step_fails():
    waves, record = step_waves(0.1, 0.02e9, 30e-9)
    with pytest.raises(model.ModelError, match="too small"):
        model.step_response(waves, record)


# latches

def test_latch_delay_and_regeneration():
    tau, base = 0.1e-9, [0.6e-9, 0.7e-9, 0.8e-9, 0.8e-9, 0.7e-9, 0.6e-9]
    delays = [[start + tau * math.log(1.8 / (1e-3 * overdrive)) for overdrive in model.OVERDRIVES_MV]
              for start in base]
    found = model.latch_parameters([-562.5, -337.5, -112.5, 112.5, 337.5, 562.5], delays)
    assert found["latch_tau_ns"] == pytest.approx(0.1, rel=1e-9)
    assert found["latch_delay_ns"] == pytest.approx([1e9 * value for value in base], rel=1e-9)
    assert found["thresholds"][0] == pytest.approx(-0.5625)


def test_latch_faster_at_small_overdrive_fails():
    with pytest.raises(model.ModelError, match="faster"):
        model.latch_parameters([0.0] * 6, [[1e-9, 2e-9]] * 6)


# agreement

def rows(residues):
    return [{"vin": 0.1 * index, "code": 0, "residue": value} for index, value in enumerate(residues)]


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_takes_the_worst_input(order):
    stage = rows([0.1, 0.2, 0.3][::order])
    differences = [0.18e-3, 0.36e-3, 0.09e-3][::order]
    ours = rows([value + difference for value, difference in zip([0.1, 0.2, 0.3][::order], differences)])
    worst, table = model.agreement(stage, ours)
    assert worst == pytest.approx(100 * 0.36e-3 / 1.8)
    assert len(table) == 3


def test_agreement_of_other_inputs_or_lengths_fails():
    with pytest.raises(model.ModelError, match="against"):
        model.agreement(rows([0.1, 0.2]), rows([0.1]))
    shifted = [dict(record, vin=record["vin"] + 1e-3) for record in rows([0.1, 0.2])]
    with pytest.raises(model.ModelError, match="input"):
        model.agreement(rows([0.1, 0.2]), shifted)


# files

def test_model_records_garbled_fails(tmp_path):
    good = tmp_path / "held.txt"
    good.write_text("0.100000000 0 0.400000000\n-0.900000000 -3 -0.900000000\n")
    assert [record["code"] for record in model.model_records(good)] == [0, -3]
    for text in ("0.1 0\n", "0.1 zero 0.4\n", "0.1 0 0.4 7\n"):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(model.ModelError, match="garbled"):
            model.model_records(bad)


def test_printed_figure_once_and_a_number():
    assert model.printed("ota_uv = 58.3\ninput_uv = 91.36\n", "input_uv") == pytest.approx(91.36)
    for text in ("input_uv = 1\ninput_uv = 2\n", "ota_uv = 1\n", "input_uv = nan\n", "input_uv = x\n"):
        with pytest.raises(model.ModelError):
            model.printed(text, "input_uv")


# memory term and early reads

DECORRELATED = STEPS + ((0.45, 3), (0.0, 0), (-0.45, -3), (0.0, 0))


def test_memory_of_last_residue_is_told_from_last_input():
    records = stage_records(TRUE, DECORRELATED)
    _, by_residue = model.fit_network(records[1:], records[:-1])
    _, by_input = model.fit_network(records[1:], records[:-1], memory_of="vin")
    assert by_residue < 1e-12
    # 3.1e-4 of a 0.9 V residue taken against the sign of its input: about 0.28 mV left over
    assert by_input > 1e-4
    with pytest.raises(model.ModelError, match="memory"):
        model.fit_network(records[1:], records[:-1], memory_of="code")


def probe_waves():
    """Two amplifications: phi2a rises at 500 ns and 1500 ns, the output ramps 1 mV/ns from each rise."""
    time = np.linspace(0, 2e-6, 20001)
    phi2a = np.where(((time > 500e-9) & (time < 985e-9)) | ((time > 1500e-9) & (time < 1985e-9)), 1.8, 0.0)
    since = np.where(time >= 1500e-9, time - 1500e-9, np.where(time >= 500e-9, time - 500e-9, 0.0))
    outp = 0.9 + 0.5e6 * since
    outn = 0.9 - 0.5e6 * since
    return {"time": time, "v(vdd)": np.full_like(time, 1.8), "v(phi2a)": phi2a, "v(outp)": outp, "v(outn)": outn}


def test_stage_probes_read_from_the_latest_rise():
    waves = probe_waves()
    early, late = model.stage_probes(waves, {"read": 1985e-9})
    assert early == pytest.approx(30e-3, abs=1e-4)
    assert late == pytest.approx(60e-3, abs=1e-4)
    with pytest.raises(model.ModelError, match="no phi2a rise"):
        model.stage_probes(waves, {"read": 400e-9})


def test_probe_table_pairs_stage_and_model(tmp_path):
    path = tmp_path / "probes.txt"
    path.write_text("0.225000000 0 0.5 0.8 0.9\n-0.225000000 0 -0.4 -0.7 -0.9\n")
    rows = model.probe_records(path)
    held = [{"vin": 0.225, "code": 0, "residue": 0.899}, {"vin": -0.225, "code": 0, "residue": -0.898}]
    table = model.probe_table(held, [[0.6, 0.85], [-0.5, -0.8]], rows)
    assert table[0] == (0.225, 0, 0.6, 0.5, 0.85, 0.8, 0.899, 0.9)
    assert table[1] == (-0.225, 0, -0.5, -0.4, -0.8, -0.7, -0.898, -0.9)
    with pytest.raises(model.ModelError, match="against"):
        model.probe_table(held[::-1], [[0.6, 0.85], [-0.5, -0.8]], rows)


def test_garbled_probe_file_fails(tmp_path):
    path = tmp_path / "probes.txt"
    path.write_text("0.225 0 0.5 0.8\n")
    with pytest.raises(model.ModelError, match="garbled"):
        model.probe_records(path)
