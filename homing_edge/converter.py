# ============================================================================
# converter.py : converter testbench script, trim, release and lock
# ============================================================================
"""Runs bench/converter.sp around the transistor-level homing_edge.

Run by signoff as a command bench (it reads SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and the corner variables), or from the project's root at the
typical corner of the configuration:

    python3 -m homing_edge.converter [--hold-only | --drift-relock]

--hold-only stops after the main run's cycles under HOLD, with the operating
point at release, the start skews and the trip errors. --drift-relock runs
the relock after a light-load spell in place of the main run, in
build/drift_relock at typical.
"""

import argparse
import os
import queue
import re
import resource
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from homing_edge import edges
from homing_edge.operating_point import INDUCTANCE, PERIOD, V_OUT, schottky_drop, settle
from homing_edge.rawfile import RawFileError, read_raw

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "converter.sp"
CONFIG = ROOT / "signoff" / "homing_edge.toml"

TRIM_CYCLES      = 3
HOLD_CYCLES      = 3        # under HOLD in the main run, before release
LOCK_CAP         = 40       # cycles after release
START_LEAD_ON    = 4.0e-9
START_LEAD_OFF   = 8.0e-9
START_WINDOW     = 0.3e-9   # above each start lead, never below
PRESET_TOLERANCE = 0.05     # valley and peak at release against settled
LIGHT_LOAD       = 0.05     # A of valley, below which the trim run sets the settled point
DISCONTINUOUS    = 5e-3     # A of valley, below which conduction is discontinuous
DUTY_LIMIT       = 0.95     # REF must fall each cycle
S1_DELAY_LIMIT   = 30e-9
START_DELAY      = 300e-9   # after a REF rise, inside the self-test's 100 ns to 500 ns
CHECK_MARGIN     = 20e-9    # past a REF rise, so the cycle before it is complete
NGSPICE_TIMEOUT  = 9000     # s for one run; a hung ngspice fails
DETECTOR_SWING   = 0.5      # share of VDD18 that a detector output step must exceed
EXTREME_WINDOW   = (20e-9, 60e-9)   # around a REF edge, holds S1's switching
LOCK_RULE        = edges.LockRule()
DRIFT_LOAD       = 0.03     # A, light load of the relock run
DRIFT_CYCLES     = 12       # cycles at light load after release
DRIFT_FREE       = 3        # V_ON let go this many cycles before the step

# Supply and sense pins of the IP. VPDRV carries S4's gate charge, and S4SRC
# and X3 return det4's bias to PGND.
IQ_PINS = ("i(vmvdd)", "i(vmiref)", "i(vmvin)", "i(vmvp)", "i(vms1src)", "i(vmx1)")


NGSPICE_FAILURES = ("error", "fatal", "timestep too small", "could not find", "singular matrix")


class BenchError(Exception):
    pass


def ngspice_failed(line):
    """True for a line of ngspice's output that reports a failure, not a command."""
    return (any(word in line.lower() for word in NGSPICE_FAILURES)
            and not line.startswith("ngspice"))


# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

@dataclass
class Conditions:
    corner: str
    process: str
    vdd: float
    vin: float
    iload: float
    temp: float
    header: Path
    netlist: Path
    workdir: Path


def conditions_from_environment(folder="converter_tt"):
    env = os.environ
    if "SIGNOFF_HEADER" in env:
        return Conditions(
            corner=env.get("SIGNOFF_CORNER", "tt"),
            process=env.get("SIGNOFF_PROCESS", "tt"),
            vdd=float(env["SIGNOFF_VDD"]),
            vin=float(env["SIGNOFF_VIN"]),
            iload=float(env["SIGNOFF_ILOAD"]),
            temp=float(env["SIGNOFF_TEMP"]),
            header=Path(env["SIGNOFF_HEADER"]),
            netlist=Path(env["SIGNOFF_NETLIST"]),
            workdir=Path(env["SIGNOFF_DIR"]),
        )
    return typical_conditions(ROOT / "build" / folder)


def typical_conditions(workdir):
    """The typical corner of the configuration, with the [library] cells."""
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    corner = next(entry for entry in limits["corner"] if entry["name"] == "tt")
    params = corner["params"]

    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    kit = pdk / "libs.tech" / "combined" / "sky130.lib.spice"
    if not kit.exists():
        raise BenchError(f"the kit's models are missing: {kit}")

    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(
        "* typical corner\n"
        f".lib {kit} {corner['process']}\n"
        f".temp {corner['temp']}\n"
        f".param vdd={corner['vdd']} vin={params['vin']} iload={params['iload']}\n")

    library = config["library"]
    netlist = workdir / "cells.spice"
    lines = []
    for cell in library["cells"]:
        path = ROOT / library["schematic"].format(cell=cell)
        if not path.exists():
            raise BenchError(f"cell {cell} has no netlist at {path}")
        lines.append(f".include {path}\n")
    netlist.write_text("* cells of the configuration's library\n" + "".join(lines))
    return Conditions("tt", corner["process"], corner["vdd"], params["vin"], params["iload"],
                      corner["temp"], header, netlist, workdir)


def build_selftest(workdir):
    """The self-test compiled for d_cosim, as selftest.vvp in the run folder."""
    sources = [ROOT / "bench" / "selftest_cosim.sv", ROOT / "rtl" / "selftest.sv"]
    for source in sources:
        if not source.exists():
            raise BenchError(f"{source} is missing")
    try:
        result = subprocess.run(["iverilog", "-g2012", "-o", str(workdir / "selftest.vvp")]
                                + [str(source) for source in sources],
                                capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        raise BenchError("iverilog is not installed") from None
    if result.returncode != 0:
        raise BenchError(f"the self-test does not compile: {result.stderr.strip()[:400]}")


def link_inputs(cond):
    """header.spice and cells.spice in the run folder, where the deck finds them."""
    for name, target in (("header.spice", cond.header), ("cells.spice", cond.netlist)):
        if not target.exists():
            raise BenchError(f"{target} is missing")
        path = cond.workdir / name
        if path.resolve() != target.resolve():
            path.write_text(f".include {target.resolve()}\n")


# ----------------------------------------------------------------------------
# Run parameters
# ----------------------------------------------------------------------------

@dataclass
class Timing:
    duty: float             # S1's on-time over the period
    s1_rise: float          # S1 driver delay after REF rises
    s1_fall: float          # S1 driver delay after REF falls
    start_at: float         # START rises; the next REF rise releases HOLD
    stop: float
    il0: float
    vcf0: float
    iload_start: float = None   # load before the load step; None keeps the corner's
    step_at: float = 1.0        # load step and duty jump; after the stop, none
    duty_jump: float = 0.0
    drift_until: float = 0.0    # V_ON held at VDD18 until here; 0, never


def write_parameters(path, timing):
    rows = (("duty", f"{timing.duty:.6f}"),
            ("s1_rise", f"{timing.s1_rise * 1e9:.4f}n"),
            ("s1_fall", f"{timing.s1_fall * 1e9:.4f}n"),
            ("start_at", f"{timing.start_at * 1e6:.6f}u"),
            ("tstop", f"{timing.stop * 1e6:.6f}u"),
            ("il0", f"{timing.il0:.6f}"),
            ("vcf0", f"{timing.vcf0:.6f}"),
            ("iload_start", "{iload}" if timing.iload_start is None
             else f"{timing.iload_start:.6f}"),
            ("step_at", f"{timing.step_at * 1e6:.6f}u"),
            ("duty_jump", f"{timing.duty_jump:.6f}"),
            ("drift_until", f"{timing.drift_until * 1e6:.6f}u"))
    path.write_text("* converter.param : run parameters written by the converter bench\n\n"
                    + "".join(f".param {name:<11} = {value}\n" for name, value in rows))


def checkpoint(cycles):
    """Simulated time at which the first `cycles` cycles are complete."""
    return cycles * PERIOD + CHECK_MARGIN


# ----------------------------------------------------------------------------
# ngspice in pipe mode
# ----------------------------------------------------------------------------

class Session:
    """One run of the deck, extended in steps through ngspice's pipe mode."""

    def __init__(self, cond, name):
        self.name = name
        self.raw = cond.workdir / f"{name}.raw"
        self.log = open(cond.workdir / f"{name}.log", "w")
        self.deadline = time.monotonic() + NGSPICE_TIMEOUT
        self.marks = 0
        self.running = False
        self.breakpoint = None
        self.simulated = 0.0
        if self.raw.exists():
            self.raw.unlink()
        self.cpu_start = child_cpu()
        self.process = subprocess.Popen(
            ["ngspice", "-p", "-D", "stepped", str(DECK)], cwd=cond.workdir,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, bufsize=1)
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        self._exchange([])

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def _exchange(self, commands):
        self.marks += 1
        mark = f"@@{self.name}.{self.marks}"
        try:
            for command in commands + [f"echo {mark}"]:
                self.process.stdin.write(command + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"{self.name}: ngspice has stopped") from None
        output = []
        while True:
            remaining = self.deadline - time.monotonic()
            try:
                line = self.lines.get(timeout=max(remaining, 0.0))
            except queue.Empty:
                self.process.kill()
                raise BenchError(f"{self.name}: ngspice ran past {NGSPICE_TIMEOUT} s") from None
            if line is None:
                raise BenchError(f"{self.name}: ngspice stopped ({'; '.join(output[-3:])})")
            self.log.write(line)
            if line.strip() == mark:
                break
            output.append(line.strip())

            # A deck error makes ngspice ask whether to run anyway, and it
            # would take the next command as the answer and wait for ever.
            if ngspice_failed(line):
                self.log.flush()
                self.process.kill()
                raise BenchError(f"{self.name}: ngspice failed ({line.strip()})")
        self.log.flush()
        return output

    def extend(self, until, stop):
        """Simulate to `until` (or to the deck's stop time) and read the record."""
        # Only the last breakpoint is deleted, because "delete all" also drops
        # the deck's .save list.
        commands = [f"delete {self.breakpoint}"] if self.breakpoint else []
        commands += [f"stop when time > {until:.9e}", "resume" if self.running else "run",
                     f"write {self.raw.name}"]
        output = self._exchange(commands)
        self.running = True
        self.breakpoint = None
        for line in output:
            met = re.match(r"(\d+)\s*:\s*condition met", line)
            if met:
                self.breakpoint = int(met.group(1))
        try:
            wave = read_raw(self.raw)
        except RawFileError as error:
            raise BenchError(f"{self.name}: {error}") from None
        reached = wave["time"][-1]
        if reached < min(until, stop) * (1 - 1e-9):
            raise BenchError(f"{self.name}: the simulation ended at {reached * 1e6:.3f} us "
                             f"short of {min(until, stop) * 1e6:.3f} us")
        self.simulated = reached
        return wave

    def close(self):
        """Quit ngspice; returns its CPU time in seconds."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        try:
            self.process.wait(timeout=60)
        except subprocess.TimeoutExpired:
            self.process.kill()
            self.process.wait()
        self.log.close()
        return child_cpu() - self.cpu_start


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ----------------------------------------------------------------------------
# Measurements on one record
# ----------------------------------------------------------------------------

@dataclass
class Cycles:
    rises: np.ndarray       # REF rise of each complete cycle
    falls: np.ndarray       # REF fall in it
    lead_on: np.ndarray
    lead_off: np.ndarray
    trip1_on: np.ndarray    # detector output against its own switch's current
    trip4_on: np.ndarray
    trip1_off: np.ndarray
    trip4_off: np.ndarray
    valley: np.ndarray      # least inductor current around each REF rise
    peak: np.ndarray        # largest around each REF fall
    s1_drop: np.ndarray     # S1's drain-source voltage at each REF fall
    v_out: np.ndarray       # V_P - V_N at each REF rise
    charge: np.ndarray      # into C_OP, one per cycle

    @property
    def count(self):
        return self.rises.size


def measure(wave, vdd):
    """Cycle figures of every complete cycle; a cycle ends at the next REF rise."""
    t = wave["time"]
    all_rises, all_falls = edges.ref_edges(t, wave["v(ref)"], vdd / 2)
    if all_rises.size < 2 or all_rises[0] > 0.1 * PERIOD:
        raise BenchError("REF does not start its first cycle at the start of the record")
    rises = all_rises[:-1]
    falls = edges.next_edges(rises, all_falls)
    if not np.all(np.isfinite(falls)):
        raise BenchError("a complete cycle has no REF fall")

    def steps(vector, min_height=None):
        return {edge: edges.step_times(t, wave[vector], at, min_height=min_height)
                for edge, at in (("on", rises), ("off", falls))}

    # Switch currents, and the detection paths' outputs E1 and E4 into pd
    s1 = steps("i(v.xps.vms1)")
    s4 = steps("i(v.xps.vms4)")
    e1 = steps("v(xip.e1)", DETECTOR_SWING * vdd)
    e4 = steps("v(xip.e4)", DETECTOR_SWING * vdd)

    inductor = wave["i(l.xps.l1)"]
    drop = wave["v(s1s)"] - wave["v(x1)"]

    # A charge window runs from the middle of one discharging phase to the
    # middle of the next.
    middles = 0.5 * (falls + all_rises[1:])
    bounds = np.concatenate(([np.nan], middles))
    charge = np.full(rises.size, np.nan)
    for k in range(1, rises.size):
        charge[k] = edges.cycle_charge(t, wave["i(v.xps.vmcop)"], bounds[k:k + 2])[0]

    return Cycles(
        rises=rises, falls=falls,
        lead_on=s1["on"] - s4["on"], lead_off=s1["off"] - s4["off"],
        trip1_on=e1["on"] - s1["on"], trip4_on=e4["on"] - s4["on"],
        trip1_off=e1["off"] - s1["off"], trip4_off=e4["off"] - s4["off"],
        valley=edges.window_extremes(t, inductor, rises, *EXTREME_WINDOW, largest=False),
        peak=edges.window_extremes(t, inductor, falls, *EXTREME_WINDOW, largest=True),
        s1_drop=np.interp(falls, t, drop),
        v_out=np.interp(rises, t, wave["v(vp)"] - wave["v(vn)"]), charge=charge)


def selftest_outputs(wave, vdd):
    """COUNT and PASS of the self-test at the end of the record."""
    levels = {}
    for name in ("pass", *(f"count{bit}" for bit in range(6))):
        vector = f"v({name})"
        if vector not in wave:
            raise BenchError(f"the record has no {vector}")
        level = wave[vector][-1]
        if not (level < 0.2 * vdd or level > 0.8 * vdd):
            raise BenchError(f"self-test output {name.upper()} ends at {level:.2f} V, "
                             "neither low nor high")
        levels[name] = int(level > 0.5 * vdd)
    count = sum(levels[f"count{bit}"] << bit for bit in range(6))
    return count, levels["pass"]


def median(values):
    """Median of the finite values, NaN where there are none."""
    values = np.asarray(values, dtype=float)
    values = values[np.isfinite(values)]
    return float(np.median(values)) if values.size else np.nan


# ----------------------------------------------------------------------------
# Lock and run length
# ----------------------------------------------------------------------------

@dataclass
class EdgeState:
    lock: edges.EdgeLock
    decided: bool
    earliest: int           # first cycle after release at which it can be decided


def edge_state(leads, start_lead, cap=LOCK_CAP, rule=LOCK_RULE):
    """Lock of one edge so far, and whether more cycles can change it.

    A lock found at cycle c is decided once c plus the held cycles have run.
    Without one, the edge is decided at the cap.
    """
    lock = edges.find_lock(leads, start_lead, rule)
    cycles = len(leads)
    if lock.locked:
        return EdgeState(lock, True, cycles)
    if lock.cycle is not None:
        due = lock.cycle + rule.hold_cycles
        return EdgeState(lock, cycles >= due, max(due, cycles))
    return EdgeState(lock, cycles >= cap, min(cycles + 1, cap) if cycles < cap else cycles)


# ----------------------------------------------------------------------------
# Trim and main run
# ----------------------------------------------------------------------------

def timing_for(cond, duty_trim, s1_rise, s1_fall):
    """S1's duty and the presets, with the duty corrected by duty_trim."""
    point = settle(cond.vin, cond.iload, cond.temp, cond.process, duty_trim=duty_trim)
    if point.duty > DUTY_LIMIT:
        raise BenchError(f"the power stage cannot hold V_P - V_N at {cond.iload * 1e3:.0f} mA "
                         f"from {cond.vin} V here: the duty trim asks for {point.duty:.3f}")
    return point, Timing(duty=point.duty,
                         s1_rise=s1_rise, s1_fall=s1_fall, start_at=0.0, stop=0.0,
                         il0=point.i_valley, vcf0=point.v_cfly)


def run_fixed(cond, timing, name, cycles):
    """A run of `cycles` complete cycles in one step."""
    timing = replace(timing, stop=checkpoint(cycles) + CHECK_MARGIN)
    write_parameters(cond.workdir / "converter.param", timing)
    session = Session(cond, name)
    try:
        wave = session.extend(checkpoint(cycles), timing.stop)
    finally:
        cpu = session.close()
    return wave, cpu, session.simulated


def trim(cond):
    """S1's delays, the duty and the light-load settled point from one run under HOLD.

    S1's current edges move one for one with its driver delays while S4
    follows REF, so one run sets both start leads. An edge with no current
    step (discontinuous conduction) keeps its delay.
    """
    s1_rise, s1_fall = 12e-9, 18e-9
    point, timing = timing_for(cond, 0.0, s1_rise, s1_fall)
    timing = replace(timing, start_at=2 * checkpoint(TRIM_CYCLES))
    wave, cpu, simulated = run_fixed(cond, timing, "trim", TRIM_CYCLES)
    cycles = measure(wave, cond.vdd)
    if cycles.count != TRIM_CYCLES:
        raise BenchError(f"trim: {cycles.count} complete cycles, {TRIM_CYCLES} expected")

    # The first cycle starts the IP from zero and does not count.
    lead_on = median(cycles.lead_on[1:])
    lead_off = median(cycles.lead_off[1:])
    if not np.isfinite(lead_off):
        raise BenchError("trim: no turn-off current step under HOLD")
    if np.isfinite(lead_on):
        s1_rise += START_LEAD_ON + START_WINDOW / 2 - lead_on
    s1_fall += START_LEAD_OFF + START_WINDOW / 2 - lead_off
    for delay in (s1_rise, s1_fall):
        if not 0 < delay < S1_DELAY_LIMIT:
            raise BenchError(f"trim: S1 driver delay {delay * 1e9:.1f} ns is out of range")

    # A volt-second error shows as drift of the valley current, except in
    # discontinuous conduction.
    drift = float(np.diff(cycles.valley[1:]).mean())
    volts = V_OUT + schottky_drop(point.i_peak, cond.temp)
    continuous = np.min(cycles.valley[1:]) > DISCONTINUOUS
    duty_trim = -drift * INDUCTANCE / (PERIOD * volts) if continuous else 0.0

    point, timing = timing_for(cond, duty_trim, s1_rise, s1_fall)
    if point.i_valley <= LIGHT_LOAD:
        point = replace(point, i_valley=median(cycles.valley[1:]), i_peak=median(cycles.peak[1:]))
    print(f"# trim: leads {lead_on * 1e9:.3f} ns and {lead_off * 1e9:.3f} ns under HOLD, "
          f"valley drift {drift * 1e3:.2f} mA per cycle; S1 delays {s1_rise * 1e9:.3f} ns "
          f"and {s1_fall * 1e9:.3f} ns, duty trim {duty_trim:+.4f}", flush=True)
    print(f"# trim: {simulated * 1e6:.2f} us simulated in {cpu:.0f} s of ngspice CPU", flush=True)
    return point, timing, cpu, simulated


def check_release(cycles, settled):
    """Operating point at release against the settled one."""
    valley, peak = cycles.valley[HOLD_CYCLES - 1], cycles.peak[HOLD_CYCLES - 1]
    print(f"# release: valley {valley:.4f} A against {settled.i_valley:.4f} A settled, "
          f"peak {peak:.4f} A against {settled.i_peak:.4f} A settled, "
          f"V_P - V_N {cycles.v_out[HOLD_CYCLES - 1]:.3f} V", flush=True)
    print(f"s1_drop_peak_v = {np.max(cycles.s1_drop[1:HOLD_CYCLES]):.4f}")
    for name, value, target in (("valley", valley, settled.i_valley), ("peak", peak, settled.i_peak)):
        if target > LIGHT_LOAD and abs(value - target) > PRESET_TOLERANCE * target:
            raise BenchError(f"{name} current at release {value:.3f} A is more than "
                             f"{PRESET_TOLERANCE:.0%} from its settled {target:.3f} A")


def check_start(cycles):
    """Start skews and trip errors under HOLD; returns the start leads."""
    hold = slice(1, HOLD_CYCLES)
    starts = {}
    for name, leads, target in (("rise", cycles.lead_on, START_LEAD_ON),
                                ("fall", cycles.lead_off, START_LEAD_OFF)):
        value = median(leads[hold])
        starts[name] = value
        if not np.isfinite(value):
            print(f"# start_skew_{name}: no current step at this edge")
            continue
        print(f"start_skew_{name}_ns = {value * 1e9:.3f}")

    for edge in ("on", "off"):
        trip1 = median(getattr(cycles, f"trip1_{edge}")[hold])
        trip4 = median(getattr(cycles, f"trip4_{edge}")[hold])
        for name, value in ((f"det1_trip_{edge}_ns", trip1), (f"det4_trip_{edge}_ns", trip4),
                            (f"trip_difference_{edge}_ns", trip1 - trip4)):
            if np.isfinite(value):
                print(f"{name} = {value * 1e9:.3f}")
            else:
                print(f"# {name}: no step at this edge")

    for name, target in (("rise", START_LEAD_ON), ("fall", START_LEAD_OFF)):
        value = starts[name]
        if np.isfinite(value) and not target <= value <= target + START_WINDOW:
            raise BenchError(f"start skew {name} {value * 1e9:.3f} ns is outside "
                             f"{target * 1e9:.1f} ns to {(target + START_WINDOW) * 1e9:.1f} ns")
    return starts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m homing_edge.converter")
    parser.add_argument("--hold-only", action="store_true",
                        help="stop after the cycles under HOLD")
    parser.add_argument("--drift-relock", action="store_true",
                        help="release at 30 mA with V_ON at VDD18, then step the load")
    options = parser.parse_args(argv)
    started = time.time()
    cond = conditions_from_environment("drift_relock" if options.drift_relock else "converter_tt")
    cond.workdir.mkdir(parents=True, exist_ok=True)
    link_inputs(cond)
    build_selftest(cond.workdir)
    print(f"# converter bench: {cond.corner}, {cond.vin} V, {cond.iload * 1e3:.0f} mA, "
          f"{cond.temp} C", flush=True)

    settled, timing, cpu, simulated = trim(cond)

    if options.drift_relock:
        relock_time, relock_cpu = drift_relock(cond, settled, timing)
        cpu += relock_cpu
        simulated += relock_time
        print(f"bench_time_s = {time.time() - started:.0f}")
        print(f"ngspice_cpu_s_per_us = {cpu / (simulated * 1e6):.2f}")
        return

    # Main run: HOLD, release, then until lock and its held cycles, or the cap.
    # START rises within the tester's window after a REF rise, and the next
    # REF rise releases HOLD and starts cycle 1.
    release = (HOLD_CYCLES - 1) * PERIOD + START_DELAY
    last = HOLD_CYCLES + LOCK_CAP + LOCK_RULE.hold_cycles
    run = replace(timing, start_at=release, stop=checkpoint(last) + CHECK_MARGIN)
    write_parameters(cond.workdir / "converter.param", run)
    session = Session(cond, "main")
    try:
        wave = session.extend(checkpoint(HOLD_CYCLES), run.stop)
        cycles = measure(wave, cond.vdd)
        check_release(cycles, settled)
        starts = check_start(cycles)
        if not options.hold_only:
            wave, cycles, states = run_to_lock(session, cond, wave, cycles, starts, run.stop)
    finally:
        cpu_main = session.close()
    cpu += cpu_main
    simulated += session.simulated
    print(f"# main: {session.simulated * 1e6:.2f} us simulated in {cpu_main:.0f} s of ngspice CPU",
          flush=True)
    if not options.hold_only:
        report(cond, wave, cycles, states)

    elapsed = time.time() - started
    print(f"bench_time_s = {elapsed:.0f}")
    print(f"ngspice_cpu_s_per_us = {cpu / (simulated * 1e6):.2f}")


def run_to_lock(session, cond, wave, cycles, starts, stop, first=HOLD_CYCLES):
    """Extends the run until both edges are decided, counting from cycle `first`."""
    for _ in range(LOCK_CAP + LOCK_RULE.hold_cycles + 1):
        states = [edge_state(leads[first:], starts[name])
                  for name, leads in (("rise", cycles.lead_on), ("fall", cycles.lead_off))]
        if all(state.decided for state in states):
            return wave, cycles, states
        after = max(state.earliest for state in states if not state.decided)
        wave = session.extend(checkpoint(first + after), stop)
        cycles = measure(wave, cond.vdd)
        if cycles.count != first + after:
            raise BenchError(f"main: {cycles.count} complete cycles, {first + after} expected")
    raise BenchError("main: the run length was not decided")


# ----------------------------------------------------------------------------
# Relock after a light-load spell
# ----------------------------------------------------------------------------

def drift_relock(cond, settled, timing):
    """Release at light load with V_ON held at VDD18, then a step to full load.

    The trim at the corner's load sets S1's delays and the full-load duty.
    The run is released at DRIFT_LOAD, where the turn-on edge has no current
    step at typical, with V_ON held at the upper rail as after a long drift.
    The rail is let go DRIFT_FREE cycles before the load step, and the loop
    must then relock from the step. Returns the simulated time and CPU.
    """
    light = settle(cond.vin, DRIFT_LOAD, cond.temp, cond.process)
    first = HOLD_CYCLES + DRIFT_CYCLES
    step_at = (first - 1) * PERIOD + 0.5 * (1 + light.duty) * PERIOD
    last = first + LOCK_CAP + LOCK_RULE.hold_cycles
    run = replace(timing, duty=light.duty, il0=light.i_valley, vcf0=light.v_cfly,
                  start_at=(HOLD_CYCLES - 1) * PERIOD + START_DELAY,
                  stop=checkpoint(last) + CHECK_MARGIN, iload_start=DRIFT_LOAD,
                  step_at=step_at, duty_jump=timing.duty - light.duty,
                  drift_until=(first - DRIFT_FREE) * PERIOD)
    write_parameters(cond.workdir / "converter.param", run)
    print(f"# relock: {DRIFT_LOAD * 1e3:.0f} mA from release, V_ON at VDD18 until cycle "
          f"{DRIFT_CYCLES - DRIFT_FREE}, step to {cond.iload * 1e3:.0f} mA in cycle "
          f"{DRIFT_CYCLES}, duty {light.duty:.4f} to {timing.duty:.4f}", flush=True)
    session = Session(cond, "relock")
    try:
        # The inductor current takes a few cycles to leave discontinuous
        # conduction, so each edge starts from its first current step.
        wave = session.extend(checkpoint(first + DRIFT_FREE), run.stop)
        cycles = measure(wave, cond.vdd)
        t = wave["time"]
        before = np.interp(step_at - 0.1 * PERIOD, t, wave["v(von)"])
        print(f"relock_von_before_step_v = {before:.4f}")
        starts = {}
        for name, leads in (("rise", cycles.lead_on), ("fall", cycles.lead_off)):
            found = leads[first:first + DRIFT_FREE]
            found = found[np.isfinite(found)]
            starts[name] = found[0] if found.size else np.nan
            print(f"relock_start_{name}_ns = {starts[name] * 1e9:.3f}")
        wave, cycles, states = run_to_lock(session, cond, wave, cycles, starts, run.stop, first)
    finally:
        cpu = session.close()

    rise, fall = states
    locked = rise.lock.locked and fall.lock.locked
    print(f"relock_locked = {int(locked)}")
    describe_locks(states, " after the step")
    if locked:
        cycles_to_lock = max(rise.lock.cycle, fall.lock.cycle)
        print(f"relock_cycles = {cycles_to_lock}")
        window = held_window(first, cycles_to_lock, cycles.count)
        for name, leads in (("relock_skew_rise_ns", cycles.lead_on),
                            ("relock_skew_fall_ns", cycles.lead_off)):
            print(f"{name} = {abs(edges.worst(leads[window])) * 1e9:.3f}")
    table = np.column_stack([np.arange(cycles.count) - first + 1,
                             cycles.lead_on * 1e9, cycles.lead_off * 1e9,
                             cycles.charge * 1e9, cycles.valley, cycles.peak])
    np.savetxt(cond.workdir / "relock_cycles.csv", table, delimiter=",", fmt="%.5g",
               header="cycle_after_step,lead_on_ns,lead_off_ns,qcop_nc,valley_a,peak_a")
    print(f"# relock: {session.simulated * 1e6:.2f} us simulated in {cpu:.0f} s of ngspice CPU",
          flush=True)
    return session.simulated, cpu


def describe_locks(states, when=""):
    """Prints each edge's reversals and lock cycle, and whether it held."""
    for name, state in zip(("turn-on", "turn-off"), states):
        lock = state.lock
        print(f"# {name}{when}: reversals at cycles {lock.reversal_cycles}, "
              f"lock cycle {lock.cycle}, {'held' if lock.locked else 'not locked'}")


def held_window(first, lock_cycle, count):
    """Indices of the lock cycle and its held cycles; cycle 1 is index first."""
    start = first + lock_cycle - 1
    return np.arange(start, min(start + LOCK_RULE.hold_cycles + 1, count))


def report(cond, wave, cycles, states):
    rise, fall = states
    locked = rise.lock.locked and fall.lock.locked
    print(f"locked = {int(locked)}")
    describe_locks(states)

    # Skew and charge count only over held cycles; an unlocked run shows its
    # last cycles as comments, so that no row takes them.
    if locked:
        cycles_to_lock = max(rise.lock.cycle, fall.lock.cycle)
        print(f"lock_cycles = {cycles_to_lock}")
        window = held_window(HOLD_CYCLES, cycles_to_lock, cycles.count)
    else:
        window = np.arange(cycles.count - min(10, cycles.count - HOLD_CYCLES), cycles.count)

    figures = {}
    for name, leads in (("skew_rise_ns", cycles.lead_on), ("skew_fall_ns", cycles.lead_off)):
        if np.any(np.isfinite(leads[window])):
            figures[name] = abs(edges.worst(leads[window])) * 1e9
        else:
            print(f"# {name}: no current step at this edge")
    figures["qcop_nc"] = abs(edges.worst(cycles.charge[window])) * 1e9
    for name, value in figures.items():
        if locked:
            print(f"{name} = {value:.3f}")
        else:
            print(f"# not locked, {name} over the last {window.size} cycles: {value:.3f}")

    count, passed = selftest_outputs(wave, cond.vdd)
    print(f"selftest_count = {count}")
    print(f"selftest_pass = {passed}")
    if locked:
        print(f"count_error_cycles = {abs(count - cycles_to_lock)}")
    else:
        print("# not locked: no lock cycle to compare the self-test's count with")

    t = wave["time"]
    inside = (t >= cycles.rises[window[0]]) & (t <= cycles.rises[window[-1]])
    pins = sum(wave[pin] for pin in IQ_PINS)
    print(f"iq_ua = {edges.average(t[inside], pins[inside]) * 1e6:.2f}")

    table = np.column_stack([np.arange(cycles.count) - HOLD_CYCLES + 1,
                             cycles.lead_on * 1e9, cycles.lead_off * 1e9,
                             cycles.charge * 1e9, cycles.valley, cycles.peak,
                             (cycles.trip1_on - cycles.trip4_on) * 1e9,
                             (cycles.trip1_off - cycles.trip4_off) * 1e9])
    np.savetxt(cond.workdir / "cycles.csv", table, delimiter=",", fmt="%.5g",
               header="cycle,lead_on_ns,lead_off_ns,qcop_nc,valley_a,peak_a,"
                      "trip_difference_on_ns,trip_difference_off_ns")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, edges.MeasureError, RawFileError) as error:
        print(f"converter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
