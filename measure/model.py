"""Model bench: block runs at this corner set the model, which is then held against the stage."""

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

from . import rawfile, record, residue, spectrum, thresholds, trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
FULL_SCALE = residue.FULL_SCALE
VREF = 0.9
SETTLING_CYCLES = 6
STEP_HELD = 15
RESIDUE_HELD = 27
READ_AFTER_RISE = 485e-9
KICK_GUARD = 5e-9
SLEW_SKIP = 10e-9
SLEW_SPAN = 5e-9
OVERDRIVES_MV = (1.0, 10.0)
LATCH_SWING = 1.8
TONE_CYCLES = 65
TONE_SAMPLES = 65536
TONE_DBFS = -1.0
SEED = 1
PROBES_NS = (30.0, 60.0)

SPICE_ERROR = re.compile(r"^\s*(error\b|error:)|simulation\(s\) aborted|Timestep too small|"
                         r"no such command|Unable to open|^Undefined parameter", re.I | re.M)


class ModelError(RuntimeError):
    pass


# decks of the block runs

def deck(bench, header, netlist):
    """A bench deck of benches/ with the corner's header and cells in front and $ROOT resolved."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def ngspice(bench, folder, header, netlist):
    """Runs a bench deck in batch in its own folder; its log stays there."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / bench
    path.write_text(deck(bench, header, netlist))
    log = folder / (path.stem + ".log")
    program = shutil.which("ngspice")
    if program is None:
        raise ModelError("ngspice is not on PATH")
    with log.open("w") as stream:
        # the fixtures that a deck includes reach their own includes through $ROOT
        done = subprocess.run([program, "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              env=dict(os.environ, ROOT=str(ROOT)))
    text = log.read_text(errors="replace")
    found = SPICE_ERROR.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit status {done.returncode}"
        raise ModelError(f"{bench} failed ({reason}); see {log}")
    return text


def printed(text, name):
    """The value that a deck echoed as 'name = value'."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise ModelError(f"the deck printed {name} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise ModelError(f"{name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} is {value}")
    return value


# amplification network

def fit_network(records, previous, memory_of="residue"):
    """offset, gain, dac_gain, cubic and memory of
    vres = offset + gain*vin - dac_gain*D*vref + cubic*x^3 + memory*previous residue,
    or with memory_of="vin" the previous input in place of the previous residue."""
    if len(records) < 8 or len(previous) != len(records):
        raise ModelError(f"{len(records)} held steps are too few for five parameters")
    if memory_of not in ("residue", "vin"):
        raise ModelError(f"no memory term of the previous {memory_of}")
    vin = np.array([record["vin"] for record in records])
    code = np.array([record["code"] for record in records], dtype=float)
    vref = np.array([record["vref"] for record in records])
    ideal = 4 * vin - code * vref
    before = np.array([record[memory_of] for record in previous])
    matrix = np.column_stack([np.ones_like(vin), vin, -code * vref, ideal**3, before])
    measured = np.array([record["residue"] for record in records])
    solution, *_ = np.linalg.lstsq(matrix, measured, rcond=None)
    if np.linalg.matrix_rank(matrix) < 5:
        raise ModelError("the held steps do not part the input gain, DAC gain, cubic term and memory")
    worst = float(np.max(np.abs(matrix @ solution - measured)))
    offset, gain, dac_gain, cubic, memory = (float(value) for value in solution)
    return {"offset": offset, "gain": gain, "dac_gain": dac_gain, "cubic": cubic, "memory": memory}, worst


def step_response(waves, record):
    """Slew rate and settling time constant of one amplification, from the differential output."""
    time = waves["time"]
    start = record["read"] - READ_AFTER_RISE
    # The next stage's top plate opens at the read and kicks the output, so the
    # settling is judged on the output just before it.
    end = record["read"] - KICK_GUARD
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 20:
        raise ModelError(f"too few points in the amplification at {start:.4g} s")
    moment = time[inside]
    output = waves["v(outp)"][inside] - waves["v(outn)"][inside]
    final = float(np.interp(end, time, waves["v(outp)"] - waves["v(outn)"]))
    if abs(final) < 0.3:
        raise ModelError(f"the step to {final:.3f} V is too small to show slewing")
    # The switches kick the output for a few ns as the phase starts, so the slope
    # is read from SLEW_SKIP on, over SLEW_SPAN at a time.
    grid = np.arange(start + SLEW_SKIP, end - SLEW_SPAN, SLEW_SPAN / 10)
    if grid.size < 10:
        raise ModelError("the amplification is too short to read a slew rate")
    differential = waves["v(outp)"] - waves["v(outn)"]
    slope = np.abs(np.interp(grid + SLEW_SPAN, time, differential) - np.interp(grid, time, differential)) / SLEW_SPAN
    slew = float(np.max(slope))
    error = np.abs(output - final)
    crossed = []
    for level in (10e-3, 1e-3):
        above = np.nonzero(error > level)[0]
        if above.size == 0 or above[-1] + 1 >= error.size:
            raise ModelError(f"the output never settles inside {level * 1e3:g} mV")
        index = above[-1]
        fraction = (error[index] - level) / (error[index] - error[index + 1])
        crossed.append(moment[index] + fraction * (moment[index + 1] - moment[index]))
    tau = (crossed[1] - crossed[0]) / math.log(10)
    if not tau > 0:
        raise ModelError("the output does not settle exponentially")

    # the read value stands for the final one only if little is left to settle
    last = moment >= moment[-1] - 20e-9
    drift = abs(np.polyfit(moment[last], output[last], 1)[0])
    if drift * tau > 0.1e-3:
        raise ModelError(f"the output still settles at the read, {drift * tau * 1e3:.2f} mV to go")
    return slew, tau


def network(folder, header, netlist, corner_temp):
    text = ngspice("model_step.sp", folder, header, netlist)
    trim.judged_temperature(text, corner_temp)
    code, trim_mv = trim.judge(folder / "trim.log")
    waves = rawfile.read(folder / "step.raw")
    records = residue.cycle_records(waves)
    held = records[SETTLING_CYCLES:]
    if len(held) != STEP_HELD:
        raise ModelError(f"{len(held)} held steps where {STEP_HELD} were set")
    fitted, worst = fit_network(held, records[SETTLING_CYCLES - 1:-1])
    _, worst_by_input = fit_network(held, records[SETTLING_CYCLES - 1:-1], memory_of="vin")
    steps = [step_response(waves, record) for record in held if record["code"] == 0 and abs(record["vin"]) > 0.2]
    if len(steps) != 2:
        raise ModelError(f"{len(steps)} full-scale steps at code 0 where 2 were set")
    slews, taus = zip(*steps)
    fitted["slew_v_per_ns"] = float(np.mean(slews)) * 1e-9
    fitted["tau_ns"] = float(np.mean(taus)) * 1e9
    early = [stage_probes(waves, record) for record in held]
    return fitted, {"residue": worst, "vin": worst_by_input}, code, held, early


def stage_probes(waves, record):
    """The stage's residue PROBES_NS after phi2a rises, in the amplification that ends at the record's read."""
    time = waves["time"]
    logic = 0.5 * float(np.median(waves["v(vdd)"]))
    rises = residue.crossings(time, waves["v(phi2a)"], logic, rising=True)
    earlier = rises[rises < record["read"]]
    if earlier.size == 0:
        raise ModelError(f"no phi2a rise before the read at {record['read']:.4g} s")
    differential = waves["v(outp)"] - waves["v(outn)"]
    return [float(np.interp(earlier[-1] + 1e-9 * delay, time, differential)) for delay in PROBES_NS]


def probe_records(path):
    """Input, code, the residue at both probes and the final residue, a line a forced step, from the model."""
    rows = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        fields = line.split()
        try:
            if len(fields) != 5:
                raise ValueError
            rows.append((float(fields[0]), int(fields[1]), float(fields[2]), float(fields[3]), float(fields[4])))
        except ValueError:
            raise ModelError(f"{path} line {number} is garbled: {line!r}") from None
    return rows


def probe_table(held, early, model_rows):
    """Rows of input, code, then stage and model residue at each probe and at the read (V)."""
    if len(model_rows) != len(held) or len(early) != len(held):
        raise ModelError(f"{len(model_rows)} forced model steps against {len(held)} of the stage")
    table = []
    for record, stage_early, model in zip(held, early, model_rows):
        if abs(model[0] - record["vin"]) > 1e-6 or model[1] != record["code"]:
            raise ModelError(f"model step {model[0]:.6f} V, code {model[1]} against "
                             f"{record['vin']:.6f} V, code {record['code']}")
        table.append((record["vin"], record["code"], stage_early[0], model[2], stage_early[1], model[3],
                      record["residue"], model[4]))
    return table


# comparators

def comparators(folder, header, netlist, vdd):
    """Thresholds (V, differential) and the latch delay and regeneration constant of every comparator."""
    folder.mkdir(parents=True, exist_ok=True)
    here = os.getcwd()
    # ngspice writes bsim4v5.out into the working folder
    os.chdir(folder)
    try:
        deck_path = folder / "thresholds.sp"
        thresholds.write_deck(deck_path, header, netlist, vdd)
        bench = thresholds.Bench(thresholds.NgSpice(), deck_path, vdd)
        found = thresholds.search(bench.decisions)
        delays = [[bench.delay(k, value - 10 * overdrive, value + overdrive) for overdrive in OVERDRIVES_MV]
                  for k, value in enumerate(found, 1)]
    except (thresholds.SimulationError, thresholds.BracketError, ValueError) as problem:
        raise ModelError(f"comparators: {problem}") from None
    finally:
        os.chdir(here)
    return latch_parameters(found, delays)


def latch_parameters(found_mv, delays):
    """Each delay d = delay + tau*ln(swing/overdrive), with one tau for the six latches."""
    spread = math.log(OVERDRIVES_MV[1] / OVERDRIVES_MV[0])
    taus = [(small - large) / spread for small, large in delays]
    tau = sum(taus) / len(taus)
    if tau < 0:
        raise ModelError(f"latch decisions get faster as the overdrive shrinks (tau {tau * 1e9:.3f} ns)")
    large = math.log(LATCH_SWING / (1e-3 * OVERDRIVES_MV[1]))
    return {
        "thresholds": [1e-3 * value for value in found_mv],
        "latch_delay_ns": [1e9 * (pair[1] - tau * large) for pair in delays],
        "latch_tau_ns": 1e9 * tau,
    }


# model runs

def write_parameters(path, values):
    lines = ["# model parameters from the block runs of this corner, written by measure/model.py"]
    for name, value in values.items():
        if isinstance(value, list):
            lines += [f"{name}{index} {item:.9g}" for index, item in enumerate(value, 1)]
        else:
            lines.append(f"{name} {value:.9g}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def icarus(folder):
    """Compiles the model and its bench into folder."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not on PATH")
    sources = [ROOT / "model" / "patvel.sv", ROOT / "model" / "patvel_tb.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", *map(str, sources)], cwd=folder,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed: {done.stderr.strip()}")


def simulate(folder, *arguments):
    done = subprocess.run(["vvp", "-n", "model.vvp", *arguments], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or "FATAL" in done.stdout or "ERROR" in done.stdout:
        raise ModelError(f"the model failed: {(done.stdout + done.stderr).strip()[-400:]}")


def model_records(path):
    records = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        fields = line.split()
        try:
            vin, code, value = float(fields[0]), int(fields[1]), float(fields[2])
        except (IndexError, ValueError):
            raise ModelError(f"{path} line {number} is garbled: {line!r}") from None
        if len(fields) != 3:
            raise ModelError(f"{path} line {number} is garbled: {line!r}")
        records.append({"vin": vin, "code": code, "residue": value})
    return records


def agreement(stage, model):
    """Largest |model - stage| residue in % of full scale, and the table row of every held input."""
    if len(stage) != len(model) or not stage:
        raise ModelError(f"{len(model)} model cycles against {len(stage)} of the stage")
    rows = []
    for ours, theirs in zip(model, stage):
        if abs(ours["vin"] - theirs["vin"]) > 1e-6:
            raise ModelError(f"model input {ours['vin']:.6f} V against {theirs['vin']:.6f} V")
        difference = 100 * abs(ours["residue"] - theirs["residue"]) / FULL_SCALE
        rows.append((theirs["vin"], theirs["code"], ours["code"], theirs["residue"], ours["residue"], difference))
    return max(row[5] for row in rows), rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        work = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as problem:
        print(f"model: environment incomplete ({problem})", file=sys.stderr)
        return 2

    try:
        # block runs
        latches = comparators(work / "comparators", header, netlist, vdd)
        fitted, fit_worst, step_code, step_held, step_early = network(work / "step", header, netlist, corner_temp)
        noise_uv = printed(ngspice("noise.sp", work / "noise", header, netlist), "input_uv")

        parameters = dict(fitted)
        parameters.update(vref=VREF, threshold=latches["thresholds"], latch_delay_ns=latches["latch_delay_ns"],
                          latch_tau_ns=latches["latch_tau_ns"], noise_uv=0.0, seed=SEED)
        write_parameters(work / "agreement_parameters.txt", parameters)
        write_parameters(work / "no_memory_parameters.txt", dict(parameters, memory=0.0))
        write_parameters(work / "probe_parameters.txt", dict(parameters, tick_ns=1.0))
        parameters["noise_uv"] = noise_uv
        write_parameters(work / "model_parameters.txt", parameters)

        # the stage on the residue bench's held inputs
        trim.judged_temperature(ngspice("residue.sp", work / "stage", header, netlist), corner_temp)
        stage_code, stage_trim_mv = trim.judge(work / "stage" / "trim.log")
        stage = residue.cycle_records(rawfile.read(work / "stage" / "residue.raw"))
        stage_pct, _ = residue.judge(stage, SETTLING_CYCLES, RESIDUE_HELD)

        # the model on the same inputs, without noise, since the stage's devices are silent in transient
        icarus(work)
        (work / "inputs.txt").write_text("".join(f"{record['vin']:.9f}\n" for record in stage))
        simulate(work, "+model_params=agreement_parameters.txt", "+inputs=inputs.txt", "+out=held.txt")
        model = model_records(work / "held.txt")
        agreement_pct, rows = agreement(stage[SETTLING_CYCLES:], model[SETTLING_CYCLES:])
        simulate(work, "+model_params=no_memory_parameters.txt", "+inputs=inputs.txt", "+out=held_no_memory.txt")
        no_memory_pct, _ = agreement(stage[SETTLING_CYCLES:], model_records(work / "held_no_memory.txt")[SETTLING_CYCLES:])

        # the model on the step run's forced codes, read early in phase 2 as well
        (work / "steps.txt").write_text("".join(f"{record['vin']:.9f} {record['code']}\n" for record in step_held))
        simulate(work, "+model_params=probe_parameters.txt", "+steps=steps.txt", f"+early_ns={PROBES_NS[0]:g}",
                 f"+late_ns={PROBES_NS[1]:g}", "+out=probes.txt")
        probes = probe_table(step_held, step_early, probe_records(work / "probes.txt"))

        # a tone into the ideal back end, with noise
        amplitude = VREF * 10 ** (TONE_DBFS / 20)
        simulate(work, "+model_params=model_parameters.txt", f"+samples={TONE_SAMPLES}",
                 f"+tone_cycles={TONE_CYCLES}", f"+amplitude={amplitude:.6f}", "+out=codes.txt")
        tone = spectrum.analyse(record.read(work / "codes.txt"), 1e6, 4096.0, "coherent")
    except (ModelError, rawfile.RawFileError, residue.ResidueError, trim.TrimError, record.RecordError,
            spectrum.SpectrumError, OSError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    print("model: parameters from this corner's block runs")
    for name in ("gain", "dac_gain", "cubic", "memory", "offset", "tau_ns", "slew_v_per_ns", "latch_tau_ns"):
        print(f"  {name} {parameters[name]:.6g}")
    print("  thresholds_mv " + " ".join(f"{1e3 * value:.2f}" for value in parameters["threshold"]))
    print("  latch_delay_ns " + " ".join(f"{value:.3f}" for value in parameters["latch_delay_ns"]))
    print(f"  noise_uv {noise_uv:.2f} (estimate from .noise plus kT/C, used in the tone run only)")
    print(f"  step fit worst {fit_worst['residue'] * 1e3:.4f} mV with the memory of the last residue, "
          f"{fit_worst['vin'] * 1e3:.4f} mV with that of the last input, trim code {step_code}")
    early, late = PROBES_NS
    print(f"step run, residue (mV) {early:g} and {late:g} ns after phi2a rises and at the read, stage against model")
    print(f"held input (mV)  code  stage {early:g} ns  model {early:g} ns  stage {late:g} ns  model {late:g} ns"
          "  stage read  model read")
    for vin, code, stage_early, model_early, stage_late, model_late, stage_read, model_read in probes:
        print(f"{vin * 1e3:15.2f}  {code:+4d}  {stage_early * 1e3:12.3f}  {model_early * 1e3:12.3f}  "
              f"{stage_late * 1e3:12.3f}  {model_late * 1e3:12.3f}  {stage_read * 1e3:10.3f}  {model_read * 1e3:10.3f}")
    print(f"step and stage runs trimmed at 27 C and 1.8 V, judged at {corner_temp:g} C, the corner's temperature")
    print(f"stage trim code {stage_code}, residue error {stage_pct:.5f} %FS")
    print("held input (mV)  stage code  model code  stage residue (mV)  model residue (mV)  difference (%FS)")
    for vin, stage_code_, model_code, stage_v, model_v, difference in rows:
        print(f"{vin * 1e3:15.2f}  {stage_code_:+10d}  {model_code:+10d}  {stage_v * 1e3:18.3f}  "
              f"{model_v * 1e3:17.3f}  {difference:16.5f}")
    print(f"tone: {tone.describe()}, {tone.tone_hz:.1f} Hz at {TONE_DBFS:g} dBFS, model noise on, seed {SEED}")
    print(f"agreement_pct = {agreement_pct:.5f}")
    print(f"agreement_without_memory_pct = {no_memory_pct:.5f}")
    print(f"stage_error_pct = {stage_pct:.5f}")
    print(f"sndr_db = {tone.sndr_db:.2f}")
    print(f"sfdr_db = {tone.sfdr_db:.2f}")
    print(f"enob = {tone.enob:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
