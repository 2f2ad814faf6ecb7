# ============================================================================
# model_bench.py : loop model testbench against the transistor converter
# ============================================================================
"""Block runs at the corner, the loop model on their parameters, and one
converter run whose lock count the model must match.

Run by signoff as a command bench, or from the project's root at the
typical corner of the configuration:

    python3 -m homing_edge.model_bench [--converter-run DIR]

--converter-run takes the transistor figures from an earlier run of the
converter bench in DIR (converter.log, cycles.csv, main.raw) instead of
starting a new one, which takes about 40 minutes.
"""

import argparse
import csv
import dataclasses
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from homing_edge import converter, edges, model
from homing_edge.rawfile import RawFileError, read_raw

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"

NGSPICE_TIMEOUT = 1800      # s for one block run
C_HOLD          = 2.0e-12   # drawn hold capacitor, the reference of the share fit
LONG_CAP        = 200       # cycles for the long start-ups
LONG_LEAD       = 12e-9
NOISE_SEED      = 1
STEP_SETTLE     = 100e-9    # after SHR rises, past its fall and the injection
DETECTOR_WINDOW = 80e-9     # after a REF edge, holds the switch's transition
SLOPE_SPAN      = 20e-12    # either side of a trip crossing, a few time steps
NEGATIVE_NOISE  = 0.05      # largest share of negative contributions in a total
LOCK_RULE       = edges.LockRule()


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def run_deck(cond, name, marker):
    """Runs bench/NAME.sp in its own folder; returns the folder and its output."""
    workdir = cond.workdir / name
    workdir.mkdir(parents=True, exist_ok=True)
    converter.link_inputs(dataclasses.replace(cond, workdir=workdir))
    deck = BENCH / f"{name}.sp"
    started = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True,
                              text=True, timeout=NGSPICE_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {NGSPICE_TIMEOUT} s") from None
    output = done.stdout + done.stderr
    (workdir / "run.log").write_text(output)

    lines = [line.strip() for line in output.splitlines()]
    failed = [line for line in lines if converter.ngspice_failed(line)]
    if done.returncode != 0 or failed:
        raise BenchError(f"{name}: ngspice failed ({'; '.join(failed[:3]) or done.returncode})")
    if marker not in lines:
        raise BenchError(f"{name}: the run stopped before its end")
    print(f"# {name}: {time.monotonic() - started:.0f} s", flush=True)
    return workdir, lines


def printed(lines, names, source):
    """Values printed as 'name = number'; every name must be there."""
    values = {}
    for line in lines:
        match = re.match(r"^(\w+)\s*=\s*(\S+)$", line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{source}: unreadable value in '{line}'") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{source}: no value for {', '.join(missing)}")
    return values


def delay_lines(cond):
    """Command delay of each edge against its control voltage."""
    _, lines = run_deck(cond, "model_vcdl", "delay_sweep_done")
    points = []
    for line in lines:
        if line.startswith("delay_point"):
            try:
                points.append([float(word) for word in line.split()[1:]])
            except ValueError:
                raise BenchError(f"model_vcdl: unreadable line '{line}'") from None
    table = np.array(points)
    if table.ndim != 2 or table.shape[0] < 20 or table.shape[1] != 3:
        raise BenchError(f"model_vcdl: {len(points)} delay points, 20 or more expected")
    if np.any(table[:, 1:] <= 0):
        raise BenchError("model_vcdl: a delay measure failed")
    control, rise, fall = table[:, 0], table[:, 1] * 1e-9, table[:, 2] * 1e-9
    return model.DelayLine(control, rise), model.DelayLine(control, fall)


@dataclasses.dataclass
class Steps:
    v_reset: float
    units: np.ndarray
    up: np.ndarray
    ratio: np.ndarray


def integrator_steps(cond):
    """Reset level and the share ratio of each step of the stepint run."""
    workdir, _ = run_deck(cond, "model_stepint", "stepint_run_done")
    try:
        wave = read_raw(workdir / "model_stepint.raw")
    except RawFileError as error:
        raise BenchError(f"model_stepint: {error}") from None
    t, vctl = wave["time"], wave["v(vctl)"]
    vdd = float(np.median(wave["v(vdd18)"]))
    half = vdd / 2

    # The reset level is read just before RST falls.
    rst_falls = edges.ref_edges(t, wave["v(rst)"], half)[1]
    if rst_falls.size != 1:
        raise BenchError("model_stepint: RST does not fall once")
    v_reset = float(np.interp(rst_falls[0] - 10e-9, t, vctl))

    shares = edges.ref_edges(t, wave["v(shr)"], half)[0]
    units, up, ratio = [], [], []
    for at in shares:
        if at + STEP_SETTLE > t[-1]:
            raise BenchError("model_stepint: the record ends inside a step")
        before = float(np.interp(at - 2e-9, t, vctl))
        after = float(np.interp(at + STEP_SETTLE, t, vctl))
        banks = [np.interp(at, t, wave[f"v(en_{bank})"]) > half for bank in "abcd"]
        count = int(np.dot(banks, (1, 1, 2, 4)))
        rising = np.interp(at, t, wave["v(up)"]) > half
        v_rail = vdd if rising else 0.0
        units.append(count)
        up.append(rising)
        ratio.append((after - before) / (v_rail - before))

    steps = Steps(v_reset, np.array(units), np.array(up), np.array(ratio))
    if sorted(set(units)) != [1, 2, 4, 8] or steps.units.size != 27:
        raise BenchError(f"model_stepint: {steps.units.size} steps of {sorted(set(units))} units, "
                         "27 steps of 1, 2, 4 and 8 units expected")
    if np.any(steps.ratio <= 0) or np.any(steps.ratio > 0.2):
        raise BenchError("model_stepint: a step moved the wrong way or too far")
    return steps


def arbiter_offsets(cond):
    _, lines = run_deck(cond, "model_arbiter", "arbiter_run_done")
    values = printed(lines, ("arbiter_offset_on_ns", "arbiter_offset_off_ns", "arbiter_failures"),
                     "model_arbiter")
    if values["arbiter_failures"] != 0:
        raise BenchError(f"model_arbiter: {values['arbiter_failures']:.0f} failures "
                         "(no valid decision, or no single turn inside the sweep)")
    return values["arbiter_offset_on_ns"] * 1e-9, values["arbiter_offset_off_ns"] * 1e-9


@dataclasses.dataclass
class DetectorNoise:
    trip: float                 # drain-source level of the DC trip, V
    noise: float                # input-referred rms, V
    negative_share: float       # of contributions reading below zero


def detector_noise(cond):
    workdir, lines = run_deck(cond, "model_noise", "noise_run_done")
    names = [f"{det}_{what}" for det in ("det1", "det4")
             for what in ("trip_v", "onoise_v", "gain")]
    values = printed(lines, names, "model_noise")
    found = {}
    for det in ("det1", "det4"):
        if values[f"{det}_trip_v"] <= 0 or values[f"{det}_gain"] <= 0:
            raise BenchError(f"model_noise: {det} has no trip or no gain")
        try:
            totals = read_raw(workdir / f"model_noise_{det}.raw")
        except RawFileError as error:
            raise BenchError(f"model_noise: {error}") from None
        found[det] = DetectorNoise(
            trip=values[f"{det}_trip_v"],
            noise=values[f"{det}_onoise_v"] / values[f"{det}_gain"],
            negative_share=check_contributions(totals, det))
    return found


def check_contributions(totals, det):
    """Share of the total that reads negative; refuses silent trip resistors."""
    total = totals["onoise_total"][0]
    devices = [value[0] for name, value in totals.items()
               if re.match(r"^onoise_total(\.m\..+\.m\w+|_r\..+\.(rbody|rhead))$", name)]
    resistors = [value[0] for name, value in totals.items()
                 if re.match(rf"^onoise_total_r\.x{det}\..+\.rbody_thermal$", name)]
    if total <= 0 or not devices:
        raise BenchError(f"model_noise: {det} has no output noise")
    if not resistors or min(resistors) <= 0:
        raise BenchError(f"model_noise: {det}'s poly resistors make no thermal noise")
    negative = -sum(value for value in devices if value < 0) / total
    if negative > NEGATIVE_NOISE:
        raise BenchError(f"model_noise: {negative:.0%} of {det}'s noise reads negative")
    return negative


# ----------------------------------------------------------------------------
# Transistor converter run
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class ConverterRun:
    figures: dict
    cycles: np.ndarray          # rows of cycles.csv after release
    record: dict


def converter_environment(cond, workdir):
    return {"SIGNOFF_HEADER": str(cond.header), "SIGNOFF_NETLIST": str(cond.netlist),
            "SIGNOFF_DIR": str(workdir), "SIGNOFF_CORNER": cond.corner,
            "SIGNOFF_PROCESS": cond.process, "SIGNOFF_VDD": str(cond.vdd),
            "SIGNOFF_VIN": str(cond.vin), "SIGNOFF_ILOAD": str(cond.iload),
            "SIGNOFF_TEMP": str(cond.temp)}


def start_converter(cond):
    """The converter bench in a subfolder, beside the block runs."""
    workdir = cond.workdir / "converter"
    workdir.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, **converter_environment(cond, workdir))
    log = open(workdir / "converter.log", "w")
    process = subprocess.Popen([sys.executable, "-m", "homing_edge.converter"], cwd=ROOT, env=env,
                               stdout=log, stderr=subprocess.STDOUT, text=True)
    return workdir, process, log, time.monotonic()


def finish_converter(run):
    workdir, process, log, started = run
    try:
        returncode = process.wait(timeout=2 * converter.NGSPICE_TIMEOUT)
    except subprocess.TimeoutExpired:
        process.kill()
        raise BenchError("converter: the run did not end in time") from None
    finally:
        log.close()
    if returncode != 0:
        lines = (workdir / "converter.log").read_text().strip().splitlines()
        raise BenchError(f"converter: {lines[-1] if lines else f'exit {returncode}'}")
    print(f"# converter: {time.monotonic() - started:.0f} s", flush=True)
    return workdir


def stop_converter(run):
    if run is not None and run[1].poll() is None:
        run[1].kill()
        run[1].wait()


def read_converter(workdir):
    lines = [line.strip() for line in (workdir / "converter.log").read_text().splitlines()]
    names = ("locked", "start_skew_rise_ns", "start_skew_fall_ns", "det1_trip_on_ns",
             "det4_trip_on_ns", "det1_trip_off_ns", "det4_trip_off_ns")
    figures = printed(lines, names, "converter")
    if figures["locked"] != 1:
        raise BenchError("converter: the transistor run did not lock, so the model has "
                         "no lock count to match")
    figures.update(printed(lines, ("lock_cycles",), "converter"))

    with open(workdir / "cycles.csv") as handle:
        header = handle.readline().lstrip("# ").strip().split(",")
        rows = np.array([[float(value) for value in row] for row in csv.reader(handle)])
    if header[:6] != ["cycle", "lead_on_ns", "lead_off_ns", "qcop_nc", "valley_a", "peak_a"]:
        raise BenchError(f"converter: cycles.csv has the columns {header}")
    try:
        record = read_raw(workdir / "main.raw")
    except RawFileError as error:
        raise BenchError(f"converter: {error}") from None
    return ConverterRun(figures, rows[rows[:, 0] >= 1], record)


def drain_source_slope(record, vds, level, vdd):
    """Median magnitude of dV/dt where vds crosses level after each REF edge."""
    t = record["time"]
    rises, falls = edges.ref_edges(t, record["v(ref)"], vdd / 2)
    slopes = {}
    for edge, starts, rising in (("on", rises, False), ("off", falls, True)):
        found = []
        for start in starts[1:]:
            if start + DETECTOR_WINDOW > t[-1]:
                continue
            when = edges.crossing(t, vds, level, start, start + DETECTOR_WINDOW, rising)
            if when is None:
                continue
            span = np.interp([when - SLOPE_SPAN, when + SLOPE_SPAN], t, vds)
            found.append(abs(span[1] - span[0]) / (2 * SLOPE_SPAN))
        if not found:
            raise BenchError(f"converter: the drain-source voltage never crosses {level:.3f} V "
                             f"at the turn-{edge} edge")
        slopes[edge] = float(np.median(found))
    return slopes


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def build_loop(cond, delays, steps, offsets, jitters, run):
    figures = run.figures
    c_unit, c_bus = model.fit_share(steps.units, steps.ratio, C_HOLD)
    integrator = model.Integrator(vdd=cond.vdd, c_hold=C_HOLD, c_unit=c_unit, c_bus=c_bus,
                                  v_reset=steps.v_reset)
    rise = model.Edge("rise", delays[0], figures["start_skew_rise_ns"] * 1e-9,
                      trip_error=(figures["det4_trip_on_ns"] - figures["det1_trip_on_ns"]) * 1e-9,
                      offset=offsets[0], jitter=jitters.get("on", 0.0))
    fall = model.Edge("fall", delays[1], figures["start_skew_fall_ns"] * 1e-9,
                      trip_error=(figures["det4_trip_off_ns"] - figures["det1_trip_off_ns"]) * 1e-9,
                      offset=offsets[1], jitter=jitters.get("off", 0.0))
    return model.Loop(integrator, rise, fall,
                      i_valley=float(np.median(run.cycles[:, 4])),
                      i_peak=float(np.median(run.cycles[:, 5])))


def jitter_estimates(noise, run, vdd):
    """rms jitter of each edge from both detectors, or nothing without det4's drain."""
    record = run.record
    missing = [name for name in ("v(ref)", "v(s1s)", "v(x1)") if name not in record]
    if missing:
        raise BenchError(f"converter: the record has no {', '.join(missing)}")
    slope1 = drain_source_slope(record, record["v(s1s)"] - record["v(x1)"],
                                noise["det1"].trip, vdd)
    for edge in ("on", "off"):
        print(f"# det1 turn-{edge}: {noise['det1'].noise * 1e3:.2f} mV rms at "
              f"{slope1[edge] * 1e-9:.2f} V/ns")
    if "v(x3)" not in record or "v(pgnd)" not in record:
        print("# det4: the converter record holds no v(x3) and v(pgnd), so its slope and the "
              "jitter of both edges are not estimated")
        return {}

    slope4 = drain_source_slope(record, record["v(x3)"] - record["v(pgnd)"],
                                noise["det4"].trip, vdd)
    for edge in ("on", "off"):
        print(f"# det4 turn-{edge}: {noise['det4'].noise * 1e3:.2f} mV rms at "
              f"{slope4[edge] * 1e-9:.2f} V/ns")
    return {edge: float(np.hypot(model.jitter(noise["det1"].noise, slope1[edge]),
                                 model.jitter(noise["det4"].noise, slope4[edge])))
            for edge in ("on", "off")}


def lead_error(model_leads, transistor_leads):
    """rms of model less transistor lead over the cycles that both have."""
    count = min(model_leads.size, transistor_leads.size)
    difference = model_leads[:count] - transistor_leads[:count]
    difference = difference[np.isfinite(difference)]
    if difference.size == 0:
        raise BenchError("no cycle has a lead in both the model and the transistor run")
    return float(np.sqrt(np.mean(difference ** 2)))


def with_starts(loop, start_on, start_off):
    return dataclasses.replace(loop, rise=dataclasses.replace(loop.rise, start_lead=start_on),
                               fall=dataclasses.replace(loop.fall, start_lead=start_off))


def write_cycles(path, run, transistor):
    count = min(run.charge.size, transistor.cycles.shape[0])
    table = np.column_stack([np.arange(1, count + 1),
                             run.rise.leads[:count] * 1e9, run.fall.leads[:count] * 1e9,
                             transistor.cycles[:count, 1], transistor.cycles[:count, 2],
                             run.rise.control[:count], run.fall.control[:count],
                             run.rise.units[:count], run.fall.units[:count]])
    np.savetxt(path, table, delimiter=",", fmt="%.5g",
               header="cycle,model_lead_on_ns,model_lead_off_ns,transistor_lead_on_ns,"
                      "transistor_lead_off_ns,model_von_v,model_voff_v,model_units_on,"
                      "model_units_off")


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report_parameters(loop, steps, noise):
    integrator = loop.integrator
    for units in (8, 1):
        chosen = steps.units == units
        print(f"stepint_share_{units}_pct = {100 * np.mean(steps.ratio[chosen]):.3f}")
    print(f"stepint_reset_v = {integrator.v_reset:.4f}")
    print(f"# share fit against {C_HOLD * 1e12:.1f} pF: unit {integrator.c_unit * 1e15:.2f} fF, "
          f"bus {integrator.c_bus * 1e15:.2f} fF")
    for name, edge in (("rise", loop.rise), ("fall", loop.fall)):
        span = edge.line(integrator.vdd - 0.05) - edge.line(integrator.v_reset)
        print(f"vcdl_range_{name}_ns = {span * 1e9:.3f}")
    print(f"arbiter_offset_on_ns = {loop.rise.offset * 1e9:.3f}")
    print(f"arbiter_offset_off_ns = {loop.fall.offset * 1e9:.3f}")
    print(f"trip_error_on_ns = {loop.rise.trip_error * 1e9:.3f}")
    print(f"trip_error_off_ns = {loop.fall.trip_error * 1e9:.3f}")
    for det in ("det1", "det4"):
        print(f"{det}_trip_v = {noise[det].trip:.3f}")
        print(f"{det}_noise_mv_estimate = {noise[det].noise * 1e3:.3f}")
    if loop.rise.jitter > 0 and loop.fall.jitter > 0:
        print(f"model_jitter_rise_ps_estimate = {loop.rise.jitter * 1e12:.3f}")
        print(f"model_jitter_fall_ps_estimate = {loop.fall.jitter * 1e12:.3f}")
        print(f"model_jitter_ps_estimate = {max(loop.rise.jitter, loop.fall.jitter) * 1e12:.3f}")
    print("# the noise and jitter are estimates from .noise at a fixed operating point, "
          "because ngspice has no periodic noise analysis")


def report_lock(loop, transistor, workdir):
    """Lock, residual and ripple of the model from the transistor run's start."""
    cycles = converter.LOCK_CAP + LOCK_RULE.hold_cycles + 1
    run = model.run_loop(loop, cycles, seed=NOISE_SEED)
    measured = transistor.figures["lock_cycles"]
    print(f"transistor_lock_cycles = {measured:.0f}")
    for name in ("start_skew_rise_ns", "start_skew_fall_ns"):
        print(f"transistor_{name} = {transistor.figures[name]:.3f}")
    for name, edge in (("turn-on", run.rise), ("turn-off", run.fall)):
        print(f"# model {name}: reversals at cycles {edge.lock.reversal_cycles}, "
              f"lock cycle {edge.lock.cycle}")
    write_cycles(workdir / "model_cycles.csv", run, transistor)
    if not run.locked:
        raise BenchError(f"the model does not lock and hold within {cycles} cycles, "
                         f"while the transistor run locks at cycle {measured:.0f}")

    print(f"model_lock_cycles = {run.lock_cycles}")
    print(f"lock_error_pct = {100 * abs(run.lock_cycles - measured) / measured:.1f}")
    for name, leads, column in (("rise", run.rise.leads, 1), ("fall", run.fall.leads, 2)):
        error = lead_error(leads, transistor.cycles[:, column] * 1e-9)
        print(f"lead_rms_error_{name}_ns = {error * 1e9:.3f}")

    window = run.held_window()
    for name, edge, edge_run in (("rise", loop.rise, run.rise), ("fall", loop.fall, run.fall)):
        v_lock = float(np.mean(edge_run.control[window]))
        step = model.unit_step(v_lock, edge, loop.integrator)
        print(f"model_unit_step_{name}_ns = {step * 1e9:.3f}")
    print(f"model_residual_rise_ns = {abs(edges.worst(run.rise.leads[window])) * 1e9:.3f}")
    print(f"model_residual_fall_ns = {abs(edges.worst(run.fall.leads[window])) * 1e9:.3f}")
    print(f"model_qcop_nc = {abs(edges.worst(run.charge[window])) * 1e9:.3f}")
    print(f"model_vp_ripple_mv = {abs(edges.worst(run.ripple[window])) * 1e3:.4f}")
    print(f"model_vp_ripple_start_mv = {abs(run.ripple[0]) * 1e3:.3f}")


def report_start_ups(loop):
    cycles = converter.LOCK_CAP + LOCK_RULE.hold_cycles + 1
    cases = (("4_8ns", with_starts(loop, 4e-9, 8e-9), None, cycles),
             ("12ns", with_starts(loop, LONG_LEAD, LONG_LEAD), None, LONG_CAP),
             ("rail_low", loop, 0.0, LONG_CAP),
             ("rail_high", loop, loop.integrator.vdd, LONG_CAP))
    for name, case, v_start, length in cases:
        run = model.run_loop(case, length, v_start=v_start, seed=NOISE_SEED)
        if run.locked:
            print(f"model_lock_cycles_{name} = {run.lock_cycles}")
        else:
            print(f"# model_lock_cycles_{name}: no lock and hold within {length} cycles")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m homing_edge.model_bench")
    parser.add_argument("--converter-run", type=Path,
                        help="folder of an earlier converter run to compare with")
    options = parser.parse_args(argv)

    if "SIGNOFF_HEADER" in os.environ:
        cond = converter.conditions_from_environment()
    else:
        cond = converter.typical_conditions(ROOT / "build" / "model_tt")
    cond.workdir.mkdir(parents=True, exist_ok=True)
    print(f"# model bench: {cond.corner}, {cond.vin} V, {cond.iload * 1e3:.0f} mA, {cond.temp} C",
          flush=True)

    run = None if options.converter_run else start_converter(cond)
    try:
        started = time.monotonic()
        delays = delay_lines(cond)
        steps = integrator_steps(cond)
        offsets = arbiter_offsets(cond)
        noise = detector_noise(cond)
        print(f"block_runs_s = {time.monotonic() - started:.0f}", flush=True)
        transistor = read_converter(options.converter_run or finish_converter(run))
    finally:
        stop_converter(run)
    loop = build_loop(cond, delays, steps, offsets,
                      jitter_estimates(noise, transistor, cond.vdd), transistor)
    report_parameters(loop, steps, noise)
    report_lock(loop, transistor, cond.workdir)
    report_start_ups(loop)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, converter.BenchError, edges.MeasureError, RawFileError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
