"""gm/ID and standard-cell delay tables from ngspice sweeps of the SKY130 kit."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .waves import crossings

PDK_ROOT = Path(os.environ.get("PDK_ROOT", ""))
KIT_LIB = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
CELL_LIB = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# name: (kit section, temperature C, supply V)
CORNERS = {
    "tt": ("tt", 27, 1.8),
    "ss_cold": ("ss", -20, 1.71),
    "ss_hot": ("ss", 85, 1.71),
    "ff_hot": ("ff", 85, 1.89),
}

# name: (polarity, lengths in um)
DEVICES = {
    "nfet_01v8": ("n", (0.15, 0.35, 0.5, 1.0, 2.0)),
    "nfet_01v8_lvt": ("n", (0.15, 0.35, 0.5, 1.0, 2.0)),
    "pfet_01v8": ("p", (0.15, 0.35, 0.5, 1.0, 2.0)),
    "pfet_01v8_lvt": ("p", (0.35, 0.5, 1.0, 2.0)),
}

WIDTH_UM = 10.0
VDS_V = (0.2, 0.5, 0.9)
VGS_STOP_V = 1.8
VGS_STEP_V = 0.01
PARAMS = ("id", "gm", "gds", "cgg", "vth", "vdsat")

# Drain current below this (A/um) is leakage, where gm/ID means nothing
ID_FLOOR_A_PER_UM = 1e-12

DELAY_CELLS = {
    "inv_1": ("Y", True),
    "inv_2": ("Y", True),
    "inv_4": ("Y", True),
    "nand2_1": ("Y", True),
    "buf_2": ("X", False),
}
LOADS_FF = (5, 20, 50, 100, 200, 400)
RAMPS_NS = (0.2, 1.0)
EDGE_START_NS = 1.0
PULSE_NS = 10.0
TRAN_STOP_NS = 22.0
TRAN_STEP_NS = 0.005

CURVE_COLUMNS = ("vgs_v", "gm_id", "id_w_ua_um", "gm_gds", "ft_ghz", "vth_v", "vdsat_v")
GMID_COLUMNS = ("corner", "device", "l_um", "vds_v") + CURVE_COLUMNS
DELAY_COLUMNS = ("corner", "cell", "ramp_ns", "load_ff", "tp_rise_ns", "tp_fall_ns",
                 "tp_worst_ns", "t_rise_ns", "t_fall_ns")
SUMMARY_GMID = (8, 12, 16, 20)
SUMMARY_VDS = 0.5


# ngspice output

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")
    names = lines[0]
    try:
        values = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: non-numeric data ({error})") from None
    if values.ndim != 2 or values.shape[1] != len(names):
        raise ValueError(f"{path}: rows do not match the {len(names)} header names")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: non-finite values")
    return {name: values[:, i] for i, name in enumerate(names)}


def device_parameter(name):
    match = re.search(r"\[(\w+)\]$", name)
    return match.group(1) if match else None


# gm/ID table

def curve_rows(columns, width_um):
    """One VGS sweep (a single device, L and VDS) as table rows sorted by VGS."""
    sweep = next((name for name in columns if device_parameter(name) is None), None)
    if sweep is None:
        raise ValueError("sweep column missing")
    by_param = {device_parameter(name): np.abs(values)
                for name, values in columns.items() if name != sweep}
    missing = [p for p in PARAMS if p not in by_param]
    if missing:
        raise ValueError(f"device parameters missing: {', '.join(missing)}")

    vgs = np.abs(columns[sweep])
    order = np.argsort(vgs)
    vgs = vgs[order]
    if np.any(np.diff(vgs) <= 0):
        raise ValueError("repeated VGS values in the sweep")
    p = {name: values[order] for name, values in by_param.items()}

    keep = (p["id"] > ID_FLOOR_A_PER_UM * width_um) & (p["gm"] > 0) & (p["gds"] > 0) & (p["cgg"] > 0)
    rows = []
    for i in np.flatnonzero(keep):
        rows.append({
            "vgs_v": vgs[i],
            "gm_id": p["gm"][i] / p["id"][i],
            "id_w_ua_um": p["id"][i] / width_um * 1e6,
            "gm_gds": p["gm"][i] / p["gds"][i],
            "ft_ghz": p["gm"][i] / (2 * math.pi * p["cgg"][i]) * 1e-9,
            "vth_v": p["vth"][i],
            "vdsat_v": p["vdsat"][i],
        })
    if not rows:
        raise ValueError("no point of the sweep conducts")
    return rows


def at_gmid(rows, target):
    """Interpolate a curve at a gm/ID value on its strong-inversion side; None if out of reach."""
    gmid = np.array([row["gm_id"] for row in rows])
    peak = int(np.argmax(gmid))
    for i in range(peak, len(rows) - 1):
        high, low = gmid[i], gmid[i + 1]
        if high >= target >= low and high > low:
            share = (high - target) / (high - low)
            return {key: rows[i][key] + share * (rows[i + 1][key] - rows[i][key])
                    for key in CURVE_COLUMNS}
    return None


def device_deck(device, corner, folder):
    polarity, lengths = DEVICES[device]
    section, temp, _ = CORNERS[corner]
    sign = 1 if polarity == "n" else -1
    model = f"sky130_fd_pr__{device}"
    area = 0.29 * WIDTH_UM
    perimeter = 2 * WIDTH_UM + 0.58

    lines = [f"* gm/ID sweep {device} {corner}",
             f'.lib "{KIT_LIB}" {section}',
             f".temp {temp}",
             "vg g 0 0"]
    saves, writes, curves = [], [], []
    for j, vds in enumerate(VDS_V):
        lines.append(f"vd{j} d{j} 0 {sign * vds}")
    for i, length in enumerate(lengths):
        for j, vds in enumerate(VDS_V):
            name = f"xl{i}d{j}"
            lines.append(f"{name} d{j} g 0 0 {model} w={WIDTH_UM} l={length} "
                         f"ad={area:.3f} as={area:.3f} pd={perimeter:.2f} ps={perimeter:.2f}")
            vectors = [f"@m.{name}.m{model}[{p}]" for p in PARAMS]
            saves.append(".save " + " ".join(vectors))
            output = f"{name}.txt"
            writes.append(f"wrdata {output} " + " ".join(vectors))
            curves.append((length, vds, folder / output))
    lines += saves
    lines += [".control",
              "set num_threads=1",
              f"dc vg 0 {sign * VGS_STOP_V} {sign * VGS_STEP_V}",
              "set wr_singlescale",
              "set wr_vecnames"]
    lines += writes
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", curves


def sweep_points():
    return int(round(VGS_STOP_V / VGS_STEP_V)) + 1


# delay table

def cell_subcircuits(names, library=CELL_LIB):
    """Kit SPICE of the named standard cells, copied from the kit's library file."""
    wanted = {f"sky130_fd_sc_hd__{name}" for name in names}
    found, text, keep = set(), [], False
    for line in Path(library).read_text().splitlines():
        fields = line.split()
        if fields[:1] == [".subckt"] and len(fields) > 1 and fields[1] in wanted:
            keep = True
            found.add(fields[1])
        if keep:
            text.append(line)
            if fields[:1] == [".ends"]:
                keep = False
    if found != wanted:
        raise ValueError(f"cells missing from {library}: {', '.join(sorted(wanted - found))}")
    return "\n".join(text)


def delay_deck(corner):
    section, temp, vdd = CORNERS[corner]
    start, pulse = EDGE_START_NS, PULSE_NS
    lines = [f"* standard-cell delays {corner}",
             f'.lib "{KIT_LIB}" {section}',
             f".temp {temp}",
             cell_subcircuits(DELAY_CELLS),
             f"vdd vdd 0 {vdd}"]
    for r, ramp in enumerate(RAMPS_NS):
        lines.append(f"vin{r} in{r} 0 pwl(0 0 {start}n 0 {start + ramp}n {vdd} "
                     f"{start + pulse}n {vdd} {start + pulse + ramp}n 0)")
    outputs = []
    for cell in DELAY_CELLS:
        for r, ramp in enumerate(RAMPS_NS):
            for k, load in enumerate(LOADS_FF):
                node = f"o_{cell}_{r}_{k}"
                extra = "vdd " if cell.startswith("nand2") else ""
                lines.append(f"x{node} in{r} {extra}0 0 vdd vdd {node} sky130_fd_sc_hd__{cell}")
                lines.append(f"c{node} {node} 0 {load}f")
                outputs.append((cell, r, ramp, load, node))
    nodes = [f"in{r}" for r in range(len(RAMPS_NS))] + [o[-1] for o in outputs]
    lines.append(".save " + " ".join(f"v({n})" for n in nodes))
    lines += [".control",
              "set num_threads=1",
              f"tran {TRAN_STEP_NS}n {TRAN_STOP_NS}n",
              "set wr_singlescale",
              "set wr_vecnames"]
    for r in range(len(RAMPS_NS)):
        lines.append(f"wrdata in{r}.txt v(in{r})")
    for cell in DELAY_CELLS:
        names = " ".join(f"v({o[-1]})" for o in outputs if o[0] == cell)
        lines.append(f"wrdata {cell}.txt {names}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", outputs


def first_after(times, start, what):
    later = times[times > start]
    if later.size == 0:
        raise ValueError(f"no {what} after {start * 1e9:.3f} ns")
    return later[0]


def cell_timing(time, vin, vout, vdd, inverting):
    """Delays and 10-90 % transitions of one output for one input pulse (rise, then fall)."""
    half = vdd / 2
    in_rise = first_after(crossings(time, vin, half, True), time[0], "input rise")
    in_fall = first_after(crossings(time, vin, half, False), in_rise, "input fall")

    # A fast cell on a slow ramp can cross before its input reaches half supply, so the
    # output edge is searched from the start of the input edge and the delay may be negative.
    rise_start = first_after(crossings(time, vin, 0.1 * vdd, True), time[0], "input rise")
    fall_start = first_after(crossings(time, vin, 0.9 * vdd, False), in_rise, "input fall")
    out_first = first_after(crossings(time, vout, half, not inverting), rise_start, "output edge")
    out_second = first_after(crossings(time, vout, half, inverting), fall_start, "output edge")
    if out_first > in_fall:
        raise ValueError("output did not follow the input rise before the input fell")

    def transition(edge_time, rising):
        low = crossings(time, vout, 0.1 * vdd, rising)
        high = crossings(time, vout, 0.9 * vdd, rising)
        begin = (low if rising else high)
        end = (high if rising else low)
        t0 = begin[begin <= edge_time]
        t1 = end[end >= edge_time]
        if t0.size == 0 or t1.size == 0:
            raise ValueError("output edge does not span 10 to 90 %")
        return t1[0] - t0[-1]

    if inverting:
        tp_fall, tp_rise = out_first - in_rise, out_second - in_fall
        t_fall, t_rise = transition(out_first, False), transition(out_second, True)
    else:
        tp_rise, tp_fall = out_first - in_rise, out_second - in_fall
        t_rise, t_fall = transition(out_first, True), transition(out_second, False)
    return {"tp_rise_ns": tp_rise * 1e9, "tp_fall_ns": tp_fall * 1e9,
            "tp_worst_ns": max(tp_rise, tp_fall) * 1e9,
            "t_rise_ns": t_rise * 1e9, "t_fall_ns": t_fall * 1e9}


# runs

def run_ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder} (exit {result.returncode})")


def device_job(device, corner, work):
    folder = work / f"{device}.{corner}"
    deck, curves = device_deck(device, corner, folder)
    run_ngspice(folder, deck)
    rows = []
    for length, vds, path in curves:
        columns = read_wrdata(path)
        points = len(next(iter(columns.values())))
        if points != sweep_points():
            raise ValueError(f"{path}: {points} sweep points, expected {sweep_points()}")
        for row in curve_rows(columns, WIDTH_UM):
            rows.append({"corner": corner, "device": device, "l_um": length, "vds_v": vds, **row})
    return rows


def delay_job(corner, work):
    folder = work / f"delay.{corner}"
    deck, outputs = delay_deck(corner)
    run_ngspice(folder, deck)
    vdd = CORNERS[corner][2]
    inputs = [read_wrdata(folder / f"in{r}.txt") for r in range(len(RAMPS_NS))]
    waves = {cell: read_wrdata(folder / f"{cell}.txt") for cell in DELAY_CELLS}
    rows = []
    for cell, r, ramp, load, node in outputs:
        columns = waves[cell]
        time = next(iter(columns.values()))
        if time[-1] < TRAN_STOP_NS * 1e-9 * 0.999:
            raise ValueError(f"{folder}: transient stopped at {time[-1] * 1e9:.2f} ns")
        vin = inputs[r][f"v(in{r})"]
        if len(vin) != len(time):
            raise ValueError(f"{folder}: input and output time axes differ")
        timing = cell_timing(time, vin, columns[f"v({node})"], vdd, DELAY_CELLS[cell][1])
        rows.append({"corner": corner, "cell": cell, "ramp_ns": ramp, "load_ff": load, **timing})
    return rows


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{row[key]:.6g}" if isinstance(row[key], float) else row[key])
                             for key in columns})


def summary(gmid_rows, delay_rows):
    lines = [f"gm/ID table, W = {WIDTH_UM:g} um, VSB = 0, VDS = {SUMMARY_VDS} V",
             "",
             f"{'corner':8} {'device':14} {'L um':>5} {'gm/ID':>5} {'VGS V':>6} "
             f"{'ID/W uA/um':>10} {'gm/gds':>7} {'fT GHz':>7} {'Vth V':>6} {'vdsat V':>7}"]
    curves = {}
    for row in gmid_rows:
        if row["vds_v"] == SUMMARY_VDS:
            curves.setdefault((row["corner"], row["device"], row["l_um"]), []).append(row)
    for (corner, device, length), rows in curves.items():
        for target in SUMMARY_GMID:
            point = at_gmid(rows, target)
            if point is None:
                lines.append(f"{corner:8} {device:14} {length:5.2f} {target:5d}   out of reach")
                continue
            lines.append(f"{corner:8} {device:14} {length:5.2f} {target:5d} {point['vgs_v']:6.3f} "
                         f"{point['id_w_ua_um']:10.3f} {point['gm_gds']:7.1f} "
                         f"{point['ft_ghz']:7.2f} {point['vth_v']:6.3f} {point['vdsat_v']:7.3f}")
    lines += ["", "Standard-cell delays, 50 % to 50 %, transitions 10 to 90 % (ns)", "",
              f"{'corner':8} {'cell':8} {'ramp':>5} {'load fF':>7} {'tp rise':>7} {'tp fall':>7} "
              f"{'t rise':>7} {'t fall':>7}"]
    for row in delay_rows:
        lines.append(f"{row['corner']:8} {row['cell']:8} {row['ramp_ns']:5.1f} {row['load_ff']:7d} "
                     f"{row['tp_rise_ns']:7.3f} {row['tp_fall_ns']:7.3f} "
                     f"{row['t_rise_ns']:7.3f} {row['t_fall_ns']:7.3f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables", type=Path)
    parser.add_argument("--jobs", default=3, type=int)
    args = parser.parse_args(argv)
    if not os.environ.get("PDK_ROOT") or not KIT_LIB.is_file():
        print(f"gmid: the kit's models are not at {KIT_LIB}; set PDK_ROOT", file=sys.stderr)
        return 1

    work = args.out / "work"
    work.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        device_runs = [pool.submit(device_job, d, c, work) for d in DEVICES for c in CORNERS]
        delay_runs = [pool.submit(delay_job, c, work) for c in CORNERS]
        gmid_rows = [row for run in device_runs for row in run.result()]
        delay_rows = [row for run in delay_runs for row in run.result()]

    write_csv(args.out / "gmid.csv", GMID_COLUMNS, gmid_rows)
    write_csv(args.out / "delay.csv", DELAY_COLUMNS, delay_rows)
    text = summary(gmid_rows, delay_rows)
    (args.out / "summary.txt").write_text(text)
    print(f"{len(gmid_rows)} gm/ID rows, {len(delay_rows)} delay rows in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
