# ============================================================================
# model.py : cycle model of the edge-homing loop
# ============================================================================
"""Cycle model of the loop that homes S4's current edges on S1's.

Each edge has its own integrator, ladder and delay line. In every cycle:

    seen      = lead - trip_error - offset + noise
    up        = seen > 0                      S4 first steps its control up
    units     = units / 2 at each reversal    8, 4, 2, 1
    ratio     = C_share / (C_share + C_hold)  C_share = units C_unit + C_bus
    V'        = V + ratio (V_rail - V)        V_rail = VDD18 up, 0 V down
    lead'     = lead_start - (D(V') - D(V_reset))

The lead is t_S1 - t_S4 at the 50 % points of the switch currents, so a
positive lead means that S4 switched first. trip_error is det4's delay from
its switch's 50 % current point less det1's, and offset is the E4 lead at
which the arbiter turns from down to up. The UP latch resets to up, so a
first decision down already counts as a reversal. The enabled banks share
with VCTL at once, so a cycle's step is one share of all its units and of
the bus, not a sequence of unit transfers.

Lock is counted with edges.find_lock, the rule of the converter bench. The
charge into C_OP in a cycle is lead_on I_VALLEY - lead_off I_PEAK, and V_P
moves by that charge over C_OP.

The detectors' jitter is an estimate: ngspice has no periodic noise
analysis and its devices are silent in transient, so the jitter is the
input-referred noise of a .noise run at a fixed operating point near each
trip, divided by the drain-source slope there.
"""

from dataclasses import dataclass

import numpy as np

from homing_edge import edges

LADDER = (8, 4, 2, 1)
C_OP = 1e-6


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclass
class DelayLine:
    """Command delay of one edge against its control voltage, from a table."""
    control: np.ndarray
    delay: np.ndarray

    def __post_init__(self):
        self.control = np.asarray(self.control, dtype=float)
        self.delay = np.asarray(self.delay, dtype=float)
        if self.control.size < 2 or self.control.shape != self.delay.shape:
            raise ValueError("a delay table needs two or more points of control and delay")
        if not (np.all(np.isfinite(self.control)) and np.all(np.isfinite(self.delay))):
            raise ValueError("a delay table holds a value that is not finite")
        if np.any(np.diff(self.control) <= 0):
            raise ValueError("the control voltages of a delay table must increase")

    def __call__(self, v):
        return np.interp(v, self.control, self.delay)


@dataclass
class Integrator:
    vdd: float = 1.8
    c_hold: float = 2.0e-12
    c_unit: float = 13e-15
    c_bus: float = 0.0          # bus and switches, shared in every step
    v_reset: float = 0.4
    ladder: tuple = LADDER


@dataclass
class Edge:
    name: str
    line: DelayLine
    start_lead: float           # at the reset level; NaN without a current step
    trip_error: float = 0.0
    offset: float = 0.0
    jitter: float = 0.0         # rms, an estimate


@dataclass
class Loop:
    integrator: Integrator
    rise: Edge
    fall: Edge
    i_valley: float
    i_peak: float
    c_op: float = C_OP


# ----------------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------------

def share_ratio(units, integrator):
    c_share = units * integrator.c_unit + integrator.c_bus
    return c_share / (c_share + integrator.c_hold)


def charge_share(v, v_rail, ratio):
    """Control voltage after sharing with a capacitor precharged to v_rail."""
    return v + ratio * (v_rail - v)


def step(v, up, units, integrator):
    v_rail = integrator.vdd if up else 0.0
    return charge_share(v, v_rail, share_ratio(units, integrator))


def decide(lead, edge, noise=0.0):
    """True (step up) when S4's edge reaches the arbiter first."""
    return lead - edge.trip_error - edge.offset + noise > 0


def next_units(units, reversal, ladder=LADDER):
    return max(units // 2, ladder[-1]) if reversal else units


def unit_step(v, edge, integrator):
    """Largest change of delay that the finest step makes from v, up or down."""
    units = integrator.ladder[-1]
    return max(abs(edge.line(step(v, up, units, integrator)) - edge.line(v))
               for up in (True, False))


def lead_at(v, edge, v_reset):
    return edge.start_lead - (edge.line(v) - edge.line(v_reset))


def cop_charge(lead_on, lead_off, i_valley, i_peak):
    return lead_on * i_valley - lead_off * i_peak


def jitter(noise_rms, slope):
    """Timing jitter of a detector from its input noise and the input slope."""
    return noise_rms / abs(slope)


def fit_share(units, ratios, c_hold):
    """C_unit and C_bus from measured share ratios of several unit counts.

    ratio / (1 - ratio) = (units C_unit + C_bus) / C_hold is linear in units.
    """
    units = np.asarray(units, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if np.unique(units).size < 2:
        raise ValueError("the share fit needs steps of two or more unit counts")
    slope, intercept = np.polyfit(units, ratios / (1 - ratios), 1)
    return slope * c_hold, intercept * c_hold


# ----------------------------------------------------------------------------
# Cycles
# ----------------------------------------------------------------------------

@dataclass
class EdgeRun:
    leads: np.ndarray           # per cycle after release, NaN without a step
    control: np.ndarray         # control voltage at each cycle's edge
    up: np.ndarray              # decision of each cycle
    units: np.ndarray           # units shared in each cycle
    lock: edges.EdgeLock = None


def run_edge(edge, integrator, cycles, v_start=None, rng=None, rule=edges.LockRule()):
    """One edge from release: cycle k sees the control voltage left by cycle k - 1."""
    v = integrator.v_reset if v_start is None else v_start
    units, last_up = integrator.ladder[0], True
    leads, control, ups, used = [], [], [], []
    for _ in range(cycles):
        lead = lead_at(v, edge, integrator.v_reset)
        leads.append(lead)
        control.append(v)
        if not np.isfinite(lead):
            ups.append(False)
            used.append(0)
            continue

        noise = rng.normal(0.0, edge.jitter) if rng is not None and edge.jitter > 0 else 0.0
        up = decide(lead, edge, noise)
        units = next_units(units, up != last_up, integrator.ladder)
        v = step(v, up, units, integrator)
        last_up = up
        ups.append(up)
        used.append(units)

    leads = np.array(leads)
    return EdgeRun(leads, np.array(control), np.array(ups), np.array(used),
                   edges.find_lock(leads, edge.start_lead, rule))


@dataclass
class LoopRun:
    rise: EdgeRun
    fall: EdgeRun
    charge: np.ndarray          # into C_OP, per cycle
    ripple: np.ndarray          # step of V_P, per cycle

    @property
    def locked(self):
        return self.rise.lock.locked and self.fall.lock.locked

    @property
    def lock_cycles(self):
        """Cycle of lock of the later edge, None unless both lock and hold."""
        return max(self.rise.lock.cycle, self.fall.lock.cycle) if self.locked else None

    def held_window(self, rule=edges.LockRule()):
        """Indices from the lock cycle through its held cycles."""
        first = self.lock_cycles - 1
        return np.arange(first, min(first + rule.hold_cycles + 1, self.charge.size))


def run_loop(loop, cycles, v_start=None, seed=None):
    """Both edges from release; v_start puts both control voltages elsewhere."""
    rng = np.random.default_rng(seed) if seed is not None else None
    rise = run_edge(loop.rise, loop.integrator, cycles, v_start, rng)
    fall = run_edge(loop.fall, loop.integrator, cycles, v_start, rng)
    charge = cop_charge(np.nan_to_num(rise.leads), np.nan_to_num(fall.leads),
                        loop.i_valley, loop.i_peak)
    return LoopRun(rise, fall, charge, charge / loop.c_op)
