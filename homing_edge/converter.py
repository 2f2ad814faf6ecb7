# ============================================================================
# converter.py : converter bench, trim under HOLD, release and lock
# ============================================================================
"""Converter bench around the transistor-level homing_edge.

Run by signoff as a command bench (it reads SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and the corner variables), or by hand from the project's root,
where it builds its own typical header:

    python3 -m homing_edge.converter
"""

import os
import subprocess
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from homing_edge import edges
from homing_edge.operating_point import PERIOD, settle
from homing_edge.rawfile import read_raw

ROOT = Path(__file__).resolve().parent.parent

TRIM_CYCLES = 4
HOLD_CYCLES = 3             # under HOLD in the main run, before release
RUN_CYCLES = 32             # after release: lock within 22 can show its hold
START_LEAD_ON = 4.0e-9
START_LEAD_OFF = 8.0e-9
START_TOLERANCE = 0.1e-9
PRESET_TOLERANCE = 0.05     # valley and peak at release against settled
DUTY_LIMIT = 0.95           # REF must fall each cycle
S1_DELAY_LIMIT = 30e-9
NGSPICE_TIMEOUT = 1800      # s, a hung run fails


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

@dataclass
class Conditions:
    corner: str
    vdd: float
    vin: float
    iload: float
    temp: float
    header: Path
    netlist: Path
    workdir: Path


def conditions_from_environment():
    env = os.environ
    if "SIGNOFF_HEADER" in env:
        return Conditions(
            corner=env.get("SIGNOFF_CORNER", "tt"),
            vdd=float(env["SIGNOFF_VDD"]),
            vin=float(env["SIGNOFF_VIN"]),
            iload=float(env["SIGNOFF_ILOAD"]),
            temp=float(env["SIGNOFF_TEMP"]),
            header=Path(env["SIGNOFF_HEADER"]),
            netlist=Path(env["SIGNOFF_NETLIST"]),
            workdir=Path(env["SIGNOFF_DIR"]),
        )

    # Stand-alone typical run
    workdir = ROOT / "build" / "converter_tt"
    workdir.mkdir(parents=True, exist_ok=True)
    pdk = Path(env.get("PDK_ROOT", "/opt/pdk")) / env.get("PDK", "sky130A")
    header = workdir / "header.spice"
    header.write_text(
        "* typical header\n"
        f".lib {pdk}/libs.tech/combined/sky130.lib.spice tt\n"
        ".temp 27\n.param vdd=1.8 vin=3.7 iload=0.1\n")
    netlist = workdir / "cells.spice"
    cells = ["bias", "det1", "det4", "ls_det", "pd", "stepint", "vcdl", "ls_drv", "buf4"]
    netlist.write_text(
        f".include {pdk}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n"
        + "".join(f".include {ROOT}/circuit/{cell}.spice\n" for cell in cells))
    return Conditions("tt", 1.8, 3.7, 0.1, 27.0, header, netlist, workdir)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

@dataclass
class Timing:
    duty: float             # REF's duty
    s1_rise: float          # S1 driver delay after REF rises
    s1_fall: float          # S1 driver delay after REF falls
    hold_until: float       # HOLD falls here; past the run's end for a trim
    stop: float
    il0: float
    vcf0: float


SAVED = [
    "v(ref)", "v(hold)", "v(von)", "v(voff)", "v(up_on)", "v(up_off)",
    "v(valid_on)", "v(valid_off)", "v(vp)", "v(vn)", "v(x3)", "v(x1)",
    "v(xps.cf1,xps.cf2)", "i(l.xps.l1)",
    "i(v.xps.vms1)", "i(v.xps.vms4)", "i(v.xps.vmcop)",
    "i(vmvdd)", "i(vmvin)", "i(vmvp)", "i(vmiref)", "i(vms1src)", "i(vmx1)",
    "i(vmvpdrv)",
]


def deck(cond, timing):
    """The ngspice deck of one run."""
    period = PERIOD
    rload = 10.0 / cond.iload
    # S1's delays come from two delay lines; OR gives the later fall,
    # AND the later rise.
    combine = "max" if timing.s1_rise <= timing.s1_fall else "min"
    s2_on, s2_off = 60e-9 / period, timing.duty - 30e-9 / period
    s3_on, s3_off = timing.duty + 80e-9 / period, 1.0 - 20e-9 / period
    saves = " ".join(SAVED)
    return f"""* homing_edge converter bench
.include {cond.header}
.include {cond.netlist}
.include {ROOT}/circuit/homing_edge.spice
.include {ROOT}/bench/power_stage.spice

* ---- supplies ---------------------------------------------------------------
VBATT    BATT  0     {cond.vin}
RBATT    BATT  VBAT  50m
VDDS     VDDS  0     {cond.vdd}
RDDS     VDDS  VDDB  0.5
CDDB     VDDB  0     100n
VMVDD    VDDB  VDD18 0
VMIREF   VDDB  IRS   0
IREF     IRS   IREF  10u

* ---- power stage ---------------------------------------------------------------
XPS VBAT 0 PGND VIN S1S X1 X2 X3 VP VN G1 G2 G3 DR4 power_stage
+ il0={timing.il0:.6g} vcf0={timing.vcf0:.6g} vo0=10 vop0=5.3 vbat0={cond.vin}
RLOAD    VP    VN    {rload:.6g}

* ---- bench duty loop, below 20 kHz ---------------------------------------------
VSAW     SAW   0     pulse(0 1 0 {period - 1e-9:.6g} 1n 0 {period:.6g})
BDUTYI   0     DUTYI i='4e-3*(10-(v(vp)-v(vn)))'
CDUTY    DUTYI 0     1u ic=0
BDUTY    DUTY  0     v='{timing.duty:.6f}+v(dutyi)'
BREFR    REFR  0     v='0.5*(1+tanh((v(duty)-v(saw))*2e4))'

* ---- REF to the IP: real edges through a source impedance -----------------------
BREF     REFD  0     v='{cond.vdd}*v(refr)'
RREF     REFD  REF   200
CREF     REF   0     20f

* ---- S1's driver: separate rise and fall delays --------------------------------
TS1R     REFR  0  S1R  0  z0=50 td={timing.s1_rise:.6g}
RS1R     S1R   0  50
TS1F     REFR  0  S1F  0  z0=50 td={timing.s1_fall:.6g}
RS1F     S1F   0  50
BS1C     S1C   0  v='{combine}(v(s1r),v(s1f))'
RS1C     S1C   S1CF 1k
CS1C     S1CF  0  1p
BG1      G1D   0  v='v(vin)*(1-v(s1cf))'
RG1      G1D   G1 0.05

* ---- S2 inside S1's on-time, S3 off around the charging phase -------------------
BS2      G2D   0  v='v(vn)*0.25*(1+tanh((v(saw)-{s2_on:.6f})*2e3))*(1+tanh(({s2_off:.6f}-v(saw)+v(dutyi))*2e3))'
RG2      G2D   G2 0.2
BS3      G3D   0  v='v(vp)*(1-0.25*(1+tanh((v(saw)-{s3_on:.6f}-v(dutyi))*2e3))*(1+tanh(({s3_off:.6f}-v(saw))*2e3)))'
RG3      G3D   G3 0.05

* ---- HOLD ------------------------------------------------------------------------
VHOLD    HOLDD 0  pwl(0 {cond.vdd} {timing.hold_until:.9g} {cond.vdd} {timing.hold_until + 1e-9:.9g} 0)
RHOLD    HOLDD HOLD 200

* ---- the IP, with each pin metered ---------------------------------------------
VMVIN    VIN   VIN_IP   0
VMVP     VP    VP_IP    0
VMVPDRV  VP    VPDRV    0
VMS1SRC  S1S   S1SRC    0
VMX1     X1    X1_IP    0
VMS4SRC  PGND  S4SRC_IP 0
VMX3     X3    X3_IP    0
XIP VDD18 0 VIN_IP VP_IP PGND VPDRV IREF REF HOLD S1SRC X1_IP S4SRC_IP X3_IP DR4
+   UP_ON UP_OFF VALID_ON VALID_OFF VON VOFF homing_edge

.save {saves}
.options method=gear maxord=2
.tran 0.5n {timing.stop:.6g} 0 0.5n uic

.control
set num_threads=1
set filetype=binary
run
write run.raw
quit
.endc
.end
"""


def simulate(cond, timing, name):
    path = cond.workdir / f"{name}.sp"
    path.write_text(deck(cond, timing))
    raw = cond.workdir / "run.raw"
    if raw.exists():
        raw.unlink()
    started = time.time()
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=cond.workdir,
                                capture_output=True, text=True, timeout=NGSPICE_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {NGSPICE_TIMEOUT} s") from None
    (cond.workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    failed = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith(("error", "fatal")) or "timestep too small" in line]
    if result.returncode != 0 or failed or not raw.exists():
        raise BenchError(f"{name}: ngspice failed ({'; '.join(failed[:3]) or result.returncode})")
    target = cond.workdir / f"{name}.raw"
    raw.replace(target)
    print(f"# {name}: {time.time() - started:.0f} s of ngspice", flush=True)
    return read_raw(target)


# ----------------------------------------------------------------------------
# Measurements on one run
# ----------------------------------------------------------------------------

@dataclass
class Cycles:
    rises: np.ndarray
    falls: np.ndarray
    lead_on: np.ndarray
    lead_off: np.ndarray
    valley: np.ndarray      # inductor current at each REF rise
    peak: np.ndarray        # at each REF fall
    charge: np.ndarray      # into C_OP, one per cycle


def measure(wave, vdd):
    t = wave["time"]
    rises, falls = edges.ref_edges(t, wave["v(ref)"], vdd / 2)
    if rises.size < 2:
        raise BenchError("REF has fewer than two rising edges")
    lead_on, lead_off = edges.cycle_leads(t, wave["i(v.xps.vms1)"], wave["i(v.xps.vms4)"],
                                          rises, falls)
    inductor = wave["i(l.xps.l1)"]
    valley = np.interp(rises, t, inductor)
    peak = np.full(rises.size, np.nan)
    for k, rise in enumerate(rises):
        later = falls[falls > rise]
        if later.size:
            peak[k] = np.interp(later[0], t, inductor)

    # A cycle runs from the middle of the discharging phase before its REF
    # rise to the middle of the next one.
    bounds = np.full(rises.size, np.nan)
    for k, rise in enumerate(rises):
        earlier = falls[falls < rise]
        if earlier.size:
            bounds[k] = 0.5 * (earlier[-1] + rise)
    charge = np.full(rises.size, np.nan)
    for k in range(rises.size - 1):
        if np.isfinite(bounds[k]) and np.isfinite(bounds[k + 1]):
            charge[k] = edges.cycle_charge(t, wave["i(v.xps.vmcop)"], bounds[k:k + 2])[0]
    return Cycles(rises, falls, lead_on, lead_off, valley, peak, charge)


# ----------------------------------------------------------------------------
# The bench
# ----------------------------------------------------------------------------

def timing_for(cond, duty_trim, s1_rise, s1_fall):
    """REF's duty and the presets for a charging share corrected by duty_trim.

    The charging phase runs from S1's turn-on to its turn-off, so REF's own
    duty is shorter by the difference of S1's two delays.
    """
    point = settle(cond.vin, cond.iload, cond.temp, duty_trim=duty_trim)
    if point.duty > DUTY_LIMIT:
        raise BenchError(f"the power stage cannot hold V_P - V_N at {cond.iload * 1e3:.0f} mA "
                         f"from {cond.vin} V here: the duty trim asks for {point.duty:.3f}")
    return point, Timing(duty=point.duty - (s1_fall - s1_rise) / PERIOD,
                         s1_rise=s1_rise, s1_fall=s1_fall, hold_until=0.0, stop=0.0,
                         il0=point.i_valley, vcf0=point.v_cfly)


def trim(cond):
    """Set S1's delays and the duty under HOLD from short runs.

    An edge with no current step (discontinuous conduction at light load)
    has no lead to trim; its delay stays where it is.
    """
    duty_trim, s1_rise, s1_fall = 0.0, 12e-9, 18e-9
    for attempt in range(3):
        point, timing = timing_for(cond, duty_trim, s1_rise, s1_fall)
        trial = replace(timing, stop=TRIM_CYCLES * PERIOD, hold_until=2 * TRIM_CYCLES * PERIOD)
        cycles = measure(simulate(cond, trial, f"trim{attempt}"), cond.vdd)
        lead_on = median(cycles.lead_on[1:])
        lead_off = median(cycles.lead_off[1:])
        if not np.isfinite(lead_off):
            raise BenchError("trim: no turn-off current step under HOLD")

        # S1 moves one for one with its driver delay, and a volt-second
        # error shows as drift of the valley current.
        drift = np.polyfit(np.arange(cycles.valley.size - 1), cycles.valley[1:], 1)[0]
        print(f"# trim{attempt}: lead {lead_on * 1e9:.2f}/{lead_off * 1e9:.2f} ns, "
              f"valley drift {drift * 1e3:.2f} mA/cycle", flush=True)
        errors = [abs(lead - target) for lead, target in
                  ((lead_on, START_LEAD_ON), (lead_off, START_LEAD_OFF)) if np.isfinite(lead)]
        settled = (max(errors) < START_TOLERANCE / 2
                   and abs(drift) * HOLD_CYCLES < 0.025 * max(point.i_valley, point.i_peak / 2))
        if np.isfinite(lead_on):
            s1_rise += START_LEAD_ON - lead_on
        s1_fall += START_LEAD_OFF - lead_off
        duty_trim -= drift * 10e-6 / (PERIOD * (cond.vin + 7.0))
        if settled:
            break
    for delay in (s1_rise, s1_fall):
        if not 0 < delay < S1_DELAY_LIMIT:
            raise BenchError(f"trim: S1 driver delay {delay * 1e9:.1f} ns is out of range")
    return timing_for(cond, duty_trim, s1_rise, s1_fall)


def median(values):
    """Median of the finite values, NaN where there are none."""
    values = values[np.isfinite(values)]
    return float(np.median(values)) if values.size else np.nan


def main():
    started = time.time()
    cond = conditions_from_environment()
    cond.workdir.mkdir(parents=True, exist_ok=True)
    settled, timing = trim(cond)

    release = (HOLD_CYCLES - 1) * PERIOD + 0.5 * (1 + timing.duty) * PERIOD
    run = replace(timing, hold_until=release, stop=(HOLD_CYCLES + RUN_CYCLES) * PERIOD)

    wave = simulate(cond, run, "main")
    cycles = measure(wave, cond.vdd)
    after = cycles.rises > release

    # Operating point at release
    valley, peak = cycles.valley[HOLD_CYCLES - 1], cycles.peak[HOLD_CYCLES - 1]
    for name, value, target in (("valley", valley, settled.i_valley), ("peak", peak, settled.i_peak)):
        if target > 0.05 and abs(value - target) > PRESET_TOLERANCE * target:
            raise BenchError(f"{name} current at release {value:.3f} A is more than 5 % "
                             f"from its settled {target:.3f} A")
    print(f"# release at {release * 1e6:.2f} us: valley {valley:.3f} A, peak {peak:.3f} A, "
          f"settled {settled.i_valley:.3f} A and {settled.i_peak:.3f} A")

    # The first cycle starts the IP from zero; the others under HOLD count.
    start_on = median(cycles.lead_on[1:HOLD_CYCLES])
    start_off = median(cycles.lead_off[1:HOLD_CYCLES])
    for name, value, target in (("rise", start_on, START_LEAD_ON), ("fall", start_off, START_LEAD_OFF)):
        if not np.isfinite(value):
            print(f"# start_skew_{name}: no current step at this edge")
            continue
        print(f"start_skew_{name}_ns = {value * 1e9:.3f}")
        if not abs(value - target) <= START_TOLERANCE:
            raise BenchError(f"start skew {name} {value * 1e9:.3f} ns is not within "
                             f"{START_TOLERANCE * 1e9:.1f} ns of {target * 1e9:.1f} ns")

    lock_on = edges.find_lock(cycles.lead_on[after], start_on)
    lock_off = edges.find_lock(cycles.lead_off[after], start_off)
    locked = lock_on.locked and lock_off.locked
    print(f"locked = {int(locked)}")
    cycles_to_lock = max(lock.cycle or RUN_CYCLES for lock in (lock_on, lock_off))
    print(f"lock_cycles = {cycles_to_lock}")

    # Figures over the held cycles after lock (or the last ten if none)
    first = cycles_to_lock if locked else RUN_CYCLES - 10
    held = np.nonzero(after)[0][first - 1:first + 10]
    for name, leads in (("skew_rise_ns", cycles.lead_on), ("skew_fall_ns", cycles.lead_off)):
        if np.any(np.isfinite(leads[held])):
            print(f"{name} = {abs(edges.worst(leads[held])) * 1e9:.3f}")
        else:
            print(f"# {name}: no current step at this edge")
    print(f"qcop_nc = {abs(edges.worst(cycles.charge[held])) * 1e9:.3f}")

    t = wave["time"]
    window = (t >= cycles.rises[held[0]]) & (t <= cycles.rises[held[-1]])
    pins = sum(wave[f"i({name})"] for name in ("vmvdd", "vmiref", "vmvin", "vmvp", "vms1src", "vmx1"))
    iq = edges.average(t[window], pins[window])
    print(f"iq_ua = {iq * 1e6:.2f}")

    table = np.column_stack([np.arange(cycles.rises.size) - HOLD_CYCLES + 1,
                             cycles.lead_on * 1e9, cycles.lead_off * 1e9,
                             cycles.charge * 1e9, cycles.valley, cycles.peak])
    np.savetxt(cond.workdir / "cycles.csv", table, delimiter=",", fmt="%.5g",
               header="cycle,lead_on_ns,lead_off_ns,qcop_nc,valley_a,peak_a")
    print(f"# reversals on {lock_on.reversal_cycles}, off {lock_off.reversal_cycles}; "
          f"bench time {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, edges.MeasureError) as error:
        print(f"converter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
