"""Sub-ADC thresholds by bisection inside one libngspice session."""

import argparse
import ctypes
import ctypes.util
import math
import os
import pathlib
import sys
import time as clock

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIBRARY_NAMES = ("libngspice.so", "libngspice.so.0", "libngspice.dylib", "ngspice.dll")

IDEAL_MV = (-562.5, -337.5, -112.5, 112.5, 337.5, 562.5)
# A threshold far outside its 60 mV limit must be measured, not lost to a
# bracket error, so each comparator is searched 250 mV either side of its ideal.
# The window may reach past a neighbour's threshold, because each search reads
# only its own comparator's output.
WINDOW_MV = 250.0
RESOLUTION_MV = 0.1
DELAY_OVERDRIVE_MV = 1.0
DRIVER_OHM = 100.0
SWEEP_OHM = (25.0, 400.0)

# bench timing, ns
# A search step strobes once out of the operating point, which stands for the
# 500 ns reset of a 1 MHz clock: by then the ladder has recovered from the last
# kick (its slowest mode is near 30 ns). A delay step strobes twice, 200 ns apart.
# phi1 falls 3 ns after phi1a, as in the product. Phase 2 resets the hold to
# 0.9 V while the latches hold their decisions, and ends 10 ns before phase 1.
FIRST_STROBE = 5.0
PHI1_LAG = 3.0
PHI2_START = 15.0
PHI2_END = 25.0
DECIDED = 25.0
RESET = 35.0
INPUT_STEP = 135.0
SECOND_STROBE = 235.0
STOP = 265.0
EDGE = 1.0
MAX_STEP = 0.2
DELAY_MAX_STEP = 0.5

COMMON_MODE = 0.9
OUTPUTS = tuple(f"t{k}" for k in range(1, 7))


class SimulationError(RuntimeError):
    pass


class BracketError(RuntimeError):
    pass


class LibraryError(SimulationError):
    pass


def find_library(names=LIBRARY_NAMES):
    """Load libngspice by name: the linker's search first, then the usual file names."""
    tried = []
    found = ctypes.util.find_library("ngspice")
    for name in ([found] if found else []) + list(names):
        try:
            return ctypes.CDLL(name)
        except OSError as problem:
            tried.append(f"{name} ({problem})")
    raise LibraryError("libngspice not found; install ngspice's shared library (built with "
                       "--with-ngshared) where the loader finds it, or add its folder to "
                       "LD_LIBRARY_PATH. Tried: " + "; ".join(tried or ["nothing"]))


# bisection

def find_threshold(decide, low, high, resolution=RESOLUTION_MV):
    """Flip point of decide() between low and high, and whether it rises."""
    if not low < high:
        raise ValueError(f"empty window {low}..{high}")
    at_low = bool(decide(low))
    at_high = bool(decide(high))
    if at_low == at_high:
        raise BracketError(
            f"no flip between {low:.2f} and {high:.2f} mV (both {int(at_low)})")

    while high - low > resolution:
        middle = 0.5 * (low + high)
        if bool(decide(middle)) == at_low:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high), at_high


def worst_error(thresholds_mv, ideal_mv=IDEAL_MV):
    """Index (from 1) and size of the largest |threshold - ideal|."""
    if len(thresholds_mv) != len(ideal_mv):
        raise ValueError(f"{len(thresholds_mv)} thresholds for {len(ideal_mv)} comparators")
    errors = [abs(found - ideal) for found, ideal in zip(thresholds_mv, ideal_mv)]
    if not all(math.isfinite(error) for error in errors):
        raise ValueError("threshold is not a number")
    index = max(range(len(errors)), key=lambda k: errors[k])
    return index + 1, errors[index]


# reading the waveforms

def level(time, wave, at, vdd):
    """Logic level of wave at time at; fails on a missing, short or mid-rail trace."""
    time = numpy.asarray(time, dtype=float)
    wave = numpy.asarray(wave, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.shape != wave.shape:
        raise SimulationError("trace missing or of the wrong length")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(wave))):
        raise SimulationError("trace holds a value that is not a number")
    if numpy.any(numpy.diff(time) < 0) or time[-1] < at * (1 - 1e-6) or time[0] > at:
        raise SimulationError(f"trace does not reach {at:.3e} s")
    value = float(numpy.interp(at, time, wave))
    if value > 0.8 * vdd:
        return True
    if value < 0.2 * vdd:
        return False
    raise SimulationError(f"output unresolved at {value:.3f} V")


def crossing(time, wave, after, threshold):
    """First time after `after` at which wave crosses threshold, or None."""
    time = numpy.asarray(time, dtype=float)
    wave = numpy.asarray(wave, dtype=float)
    start = int(numpy.searchsorted(time, after))
    above = wave[start:] > threshold
    changes = numpy.nonzero(above[1:] != above[:-1])[0]
    if changes.size == 0:
        return None
    i = start + int(changes[0])
    fraction = (threshold - wave[i]) / (wave[i + 1] - wave[i])
    return float(time[i] + fraction * (time[i + 1] - time[i]))


# libngspice session

class NgSpice:
    """One shared ngspice, kept for every step of a search."""

    def __init__(self, library=None):
        self.errors = []
        self.exited = False
        self.lib = library or find_library()

        printer = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        status = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        leave = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                 ctypes.c_int, ctypes.c_void_p)
        self._callbacks = (printer(self._print), status(lambda *_: 0), leave(self._exit))

        self.lib.ngSpice_Init.argtypes = [ctypes.c_void_p] * 7
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.lib.ngSpice_Init(ctypes.cast(self._callbacks[0], ctypes.c_void_p),
                              ctypes.cast(self._callbacks[1], ctypes.c_void_p),
                              ctypes.cast(self._callbacks[2], ctypes.c_void_p),
                              None, None, None, None)

    def _print(self, text, _id, _user):
        line = text.decode(errors="replace")
        lowered = line.lower()
        if lowered.startswith("stderr") and any(
                word in lowered for word in ("error", "too small", "singular", "abort", "failed")):
            self.errors.append(line[6:].strip())
        return 0

    def _exit(self, status, _immediate, _quit, _id, _user):
        self.exited = True
        self.errors.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        self.errors.clear()
        result = self.lib.ngSpice_Command(text.encode())
        if result != 0 or self.errors or self.exited:
            raise SimulationError(f"'{text}': " + "; ".join(self.errors or [f"returned {result}"]))

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata or info.contents.v_length <= 0:
            raise SimulationError(f"no vector {name}")
        length = info.contents.v_length
        return numpy.ctypeslib.as_array(info.contents.v_realdata, shape=(length,)).copy()


class VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


# testbench

def pwl(first, second):
    return (f"0 {first:.9f} {INPUT_STEP}n {first:.9f} "
            f"{INPUT_STEP + EDGE}n {second:.9f}")


def write_deck(path, header, netlist, vdd):
    period = SECOND_STROBE - FIRST_STROBE
    phi1a = f"{FIRST_STROBE}n {EDGE}n {EDGE}n {RESET - FIRST_STROBE - EDGE}n {period}n"
    phi1 = f"{FIRST_STROBE + PHI1_LAG}n {EDGE}n {EDGE}n {RESET - FIRST_STROBE - PHI1_LAG - EDGE}n {period}n"
    phi2 = f"{PHI2_START}n {EDGE}n {EDGE}n {PHI2_END - PHI2_START - EDGE}n {period}n"
    outputs = " ".join(OUTPUTS)
    loads = "\n".join(f"xload{k} {name} 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2"
                      for k, name in enumerate(OUTPUTS, 1))
    selects = " ".join(f"{kind}{unit} {kind}{unit}_b" for unit in (1, 2, 3) for kind in ("up", "dn", "mid"))
    ties = "\n".join(f"v{kind}{unit} {kind}{unit} 0 0\nv{kind}{unit}_b {kind}{unit}_b 0 {vdd}"
                      for unit in (1, 2, 3) for kind in ("up", "dn", "mid"))
    cells = ROOT / "cells"
    text = f"""* sub-ADC threshold search
.include {header}
.include {netlist}
.include {cells / 'subadc.spice'}
.include {cells / 'mdac.spice'}

* supply, and the references as the hub's buffer drives them
vsupply vdd 0 {vdd}
.include {ROOT / 'benches' / 'references.spice'}

* input driver, {DRIVER_OHM:g} ohm a side unless altered
vinp inp_source 0 pwl({pwl(COMMON_MODE, COMMON_MODE)})
rinp inp_source inp {DRIVER_OHM:g}
vinn inn_source 0 pwl({pwl(COMMON_MODE, COMMON_MODE)})
rinn inn_source inn {DRIVER_OHM:g}

* phases through 50 ohm, 1 ns edges; phi2a stays low
vphi1 phi1_source 0 pulse({vdd} 0 {phi1})
rphi1 phi1_source phi1 50
vphi1a phi1a_source 0 pulse({vdd} 0 {phi1a})
rphi1a phi1a_source phi1a 50
vphi2 phi2_source 0 pulse(0 {vdd} {phi2})
rphi2 phi2_source phi2 50
vphi2a phi2a_source 0 0
rphi2a phi2a_source phi2a 50

xclocks phi1 phi1a phi2 phi2a ck1 ck1_b ck1a ck1a_b ck1a_hold_b ck2 ck2_b ck2a ck2a_b vdd 0 clocks
xsubadc inp inn ladder_top ladder_bottom ck1a ck1a_b ck1a_hold_b ck2 ck2_b {outputs} vdd 0 subadc

* the stage's sampling network shares inp and inn; DAC selects are held off
xmdac inp inn top_p top_n outp outn refp refc refn ladder_top ladder_bottom vcmi ck1 ck1_b ck1a ck2 ck2_b
+ {selects} vdd 0 mdac
{ties}

* OTA input gates on the top plates, about 0.26 pF each (cgg of the 100/1 lvt pair at 25 uA)
xgate_p top_p 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xgate_n top_n 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
* OTA outputs, reset to 0.9 V in phi1
vout out_source 0 0.9
routp out_source outp 1k
routn out_source outn 1k

* daclogic inputs and pin, about 20 fF a bit
{loads}

* Gear with trtol=1 because trapezoidal steps of 0.2 ns ring through the
* regeneration and flip large-overdrive decisions; these settings give the
* thresholds of 0.05 ns steps at a third of the time
.options method=gear trtol=1
.save ck1a_b {outputs}
.end
"""
    pathlib.Path(path).write_text(text)


class Bench:
    """Held-input steps of the sub-ADC in one ngspice session."""

    def __init__(self, spice, deck, vdd):
        self.spice = spice
        self.vdd = vdd
        self.steps = 0
        spice.command("set num_threads=1")
        spice.command(f"source {deck}")

    def run(self, first_mv, second_mv, stop=STOP, max_step=MAX_STEP):
        first = 0.5e-3 * first_mv
        second = 0.5e-3 * second_mv
        self.spice.command(f"alter @vinp[pwl] = [ {pwl(COMMON_MODE + first, COMMON_MODE + second)} ]")
        self.spice.command(f"alter @vinn[pwl] = [ {pwl(COMMON_MODE - first, COMMON_MODE - second)} ]")
        self.spice.command(f"tran {max_step}n {stop}n")
        self.steps += 1
        traces = {name: self.spice.vector(name) for name in ("time", "ck1a_b") + OUTPUTS}
        self.spice.command("destroy all")
        return traces

    def drive(self, ohm):
        for name in ("rinp", "rinn"):
            self.spice.command(f"alter {name} = {ohm:g}")

    def decisions(self, input_mv):
        traces = self.run(input_mv, input_mv, DECIDED)
        return [level(traces["time"], traces[name], DECIDED * 1e-9, self.vdd) for name in OUTPUTS]

    def delay(self, index, before_mv, after_mv):
        """Strobe to output delay of comparator index (from 1) when its input steps across."""
        traces = self.run(before_mv, after_mv, STOP, DELAY_MAX_STEP)
        strobe = crossing(traces["time"], traces["ck1a_b"], (SECOND_STROBE - 1) * 1e-9, self.vdd / 2)
        output = crossing(traces["time"], traces[OUTPUTS[index - 1]], SECOND_STROBE * 1e-9,
                          self.vdd / 2)
        if strobe is None or output is None:
            raise SimulationError(f"comparator {index} did not switch at the second strobe")
        return output - strobe


def search(decisions, ideal_mv=IDEAL_MV, window_mv=WINDOW_MV, resolution_mv=RESOLUTION_MV):
    """Thresholds of every comparator; decisions(v) gives all outputs at input v."""
    thresholds = []
    for index, ideal in enumerate(ideal_mv):
        found, rising = find_threshold(lambda v: decisions(v)[index], ideal - window_mv,
                                       ideal + window_mv, resolution_mv)
        if not rising:
            raise BracketError(f"comparator {index + 1} is high below its threshold")
        thresholds.append(found)
    return thresholds


def driver_shift(runs):
    """Index (from 1) and size of the widest spread of one threshold over the driver runs."""
    if not runs or any(len(found) != len(IDEAL_MV) for found in runs):
        raise ValueError("driver runs hold the wrong number of thresholds")
    if not all(math.isfinite(value) for found in runs for value in found):
        raise ValueError("threshold is not a number")
    spreads = [max(column) - min(column) for column in zip(*runs)]
    index = max(range(len(spreads)), key=lambda k: spreads[k])
    return index + 1, spreads[index]


def sweep_ohms(corner, seed, driver_corner):
    """Driver resistances to search beside the nominal one: at one corner, never in a sample."""
    return SWEEP_OHM if driver_corner and corner == driver_corner and not seed else ()


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.thresholds")
    parser.add_argument("--driver-corner", metavar="CORNER",
                        help="also search with the driver at %s ohm at this corner "
                             "(nominal run only, not in mismatch samples)"
                             % " and ".join(f"{ohm:g}" for ohm in SWEEP_OHM))
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        work = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
        seed = os.environ.get("SIGNOFF_SEED", "")
    except (KeyError, ValueError) as problem:
        print(f"thresholds: environment incomplete ({problem})", file=sys.stderr)
        return 2
    sweep = sweep_ohms(corner, seed, options.driver_corner)

    # ngspice writes bsim4v5.out into the working folder
    os.chdir(work)
    deck = work / "thresholds.sp"
    write_deck(deck, header, netlist, vdd)
    started = clock.process_time()
    try:
        bench = Bench(NgSpice(), deck, vdd)
        thresholds = search(bench.decisions)
        index, error = worst_error(thresholds)
        delays = [bench.delay(k, found - 10 * DELAY_OVERDRIVE_MV, found + DELAY_OVERDRIVE_MV)
                  for k, found in enumerate(thresholds, 1)]
        driven = {}
        for ohm in sweep:
            bench.drive(ohm)
            driven[ohm] = search(bench.decisions)
        if sweep:
            bench.drive(DRIVER_OHM)
            shifted, shift = driver_shift([thresholds, *driven.values()])
    except (SimulationError, BracketError, ValueError) as problem:
        print(f"thresholds: {problem}", file=sys.stderr)
        return 1

    for k, found in enumerate(thresholds, 1):
        print(f"threshold_mv_{k} = {found:.2f}")
    print(f"worst_comparator = {index}")
    print(f"error_mv = {error:.2f}")
    print(f"delay_ns = {max(delays) * 1e9:.3f}")
    for ohm, found in driven.items():
        print(f"error_mv_{ohm:g}ohm = {worst_error(found)[1]:.2f}")
        for k, value in enumerate(found, 1):
            print(f"threshold_mv_{k}_{ohm:g}ohm = {value:.2f}")
    if sweep:
        print(f"driver_shift_comparator = {shifted}")
        print(f"driver_shift_mv = {shift:.2f}")
    print(f"thresholds: {bench.steps} transients, {clock.process_time() - started:.1f} s CPU",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
