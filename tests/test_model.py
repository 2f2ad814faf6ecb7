# ============================================================================
# test_model.py : loop model equations, ladder, lock and signs
# ============================================================================

import numpy as np
import pytest

from homing_edge import model, model_bench


# ----------------------------------------------------------------------------
# Synthetic delay lines and loops
# ----------------------------------------------------------------------------

def line(slope, knee=0.4, floor=10e-9):
    """Delay flat up to the knee, then rising by slope (s/V) to VDD18."""
    control = np.array([0.0, knee, 1.8])
    return model.DelayLine(control, floor + slope * np.clip(control - knee, 0, None))


def loop(start_on=4e-9, start_off=8e-9, slope_on=30e-9, slope_off=30e-9, c_unit=13e-15,
         c_bus=0.0):
    integrator = model.Integrator(c_unit=c_unit, c_bus=c_bus, v_reset=0.4)
    return model.Loop(integrator,
                      model.Edge("rise", line(slope_on), start_on),
                      model.Edge("fall", line(slope_off), start_off),
                      i_valley=0.21, i_peak=0.44)


# ----------------------------------------------------------------------------
# Charge sharing
# ----------------------------------------------------------------------------

def test_one_share_matches_the_closed_form():
    integrator = model.Integrator(c_hold=2e-12, c_unit=13e-15, c_bus=5e-15)
    c_share = 8 * 13e-15 + 5e-15
    closed = (2e-12 * 0.6 + c_share * 1.8) / (2e-12 + c_share)
    assert model.step(0.6, True, 8, integrator) == pytest.approx(closed, rel=1e-12)
    closed = (2e-12 * 0.6) / (2e-12 + c_share)
    assert model.step(0.6, False, 8, integrator) == pytest.approx(closed, rel=1e-12)


def test_unit_step_is_the_larger_of_up_and_down():
    integrator = model.Integrator(c_hold=2e-12, c_unit=10e-15, c_bus=0.0)
    ratio = 10e-15 / (10e-15 + 2e-12)
    edge = model.Edge("fall", line(40e-9), 8e-9)
    assert model.unit_step(0.6, edge, integrator) == pytest.approx(40e-9 * ratio * 1.2)
    assert model.unit_step(1.2, edge, integrator) == pytest.approx(40e-9 * ratio * 1.2)


def test_doubled_unit_capacitor_doubles_the_first_step():
    single, double = loop(c_unit=0.1e-15), loop(c_unit=0.2e-15)
    first = model.run_loop(single, 2).rise.control
    second = model.run_loop(double, 2).rise.control
    assert (second[1] - second[0]) / (first[1] - first[0]) == pytest.approx(2.0, rel=1e-3)


def test_share_fit_recovers_unit_and_bus():
    integrator = model.Integrator(c_hold=2e-12, c_unit=13.8e-15, c_bus=4.9e-15)
    units = [8, 4, 2, 1]
    ratios = [model.share_ratio(n, integrator) for n in units]
    c_unit, c_bus = model.fit_share(units, ratios, 2e-12)
    assert c_unit == pytest.approx(13.8e-15, rel=1e-9)
    assert c_bus == pytest.approx(4.9e-15, rel=1e-9)
    with pytest.raises(ValueError):
        model.fit_share([8, 8], ratios[:2], 2e-12)


# ----------------------------------------------------------------------------
# Ladder and lock
# ----------------------------------------------------------------------------

def test_ladder_halves_at_each_reversal():
    run = model.run_loop(loop(), 30).fall
    reversals = np.nonzero(run.up[1:] != run.up[:-1])[0] + 1
    assert run.up[0] and run.units[0] == 8
    assert list(run.units[reversals[:4]]) == [4, 2, 1, 1]
    for first, last in zip(reversals[:3], reversals[1:4]):
        assert np.all(run.units[first:last] == run.units[first])


def test_first_decision_down_is_a_reversal_from_reset():
    run = model.run_loop(loop(start_on=-4e-9), 3).rise
    assert not run.up[0] and run.units[0] == 4


def test_loop_locks_from_the_start_leads():
    run = model.run_loop(loop(), 51)
    assert run.locked
    assert 5 <= run.lock_cycles <= 20
    window = run.held_window()
    assert np.max(np.abs(run.rise.leads[window])) < 0.5e-9
    assert np.max(np.abs(run.fall.leads[window])) < 0.5e-9


def test_lead_that_never_reverses_never_locks():
    # A line with 2 ns of range cannot take up 8 ns of lead.
    short = loop(slope_off=2e-9 / 1.4)
    run = model.run_loop(short, 51)
    assert np.all(run.fall.up)
    assert not run.fall.lock.locked
    assert run.lock_cycles is None


def test_edge_without_current_step_counts_as_held():
    run = model.run_loop(loop(start_on=np.nan), 51)
    assert run.rise.lock.held and run.rise.lock.cycle == 8
    assert np.all(run.rise.units == 0)


# ----------------------------------------------------------------------------
# Signs and edges
# ----------------------------------------------------------------------------

def test_s4_first_steps_up_and_shrinks_the_lead():
    edge = model.Edge("rise", line(30e-9), 4e-9)
    assert model.decide(0.2e-9, edge) and not model.decide(-0.2e-9, edge)
    run = model.run_loop(loop(), 3)
    assert run.rise.control[1] > run.rise.control[0]
    assert run.rise.leads[2] < run.rise.leads[1] < run.rise.leads[0]


def test_trip_error_and_offset_move_the_lock_point():
    late = loop()
    late.rise.trip_error = 0.6e-9
    late.fall.offset = -0.6e-9
    run = model.run_loop(late, 51)
    window = run.held_window()
    assert np.mean(run.rise.leads[window]) == pytest.approx(0.6e-9, abs=0.3e-9)
    assert np.mean(run.fall.leads[window]) == pytest.approx(-0.6e-9, abs=0.3e-9)


def test_each_edge_follows_its_own_line_and_start():
    run = model.run_loop(loop(start_on=4e-9, start_off=8e-9, slope_on=20e-9, slope_off=40e-9), 2)
    step_on = run.rise.leads[0] - run.rise.leads[1]
    step_off = run.fall.leads[0] - run.fall.leads[1]
    assert run.rise.leads[0] == pytest.approx(4e-9)
    assert run.fall.leads[0] == pytest.approx(8e-9)
    assert step_off / step_on == pytest.approx(2.0, rel=1e-6)


def test_cop_charge_takes_valley_at_turn_on_and_peak_at_turn_off():
    assert model.cop_charge(1e-9, 0.0, 0.21, 0.44) == pytest.approx(0.21e-9)
    assert model.cop_charge(0.0, 1e-9, 0.21, 0.44) == pytest.approx(-0.44e-9)
    run = model.run_loop(loop(), 1)
    assert run.ripple[0] == pytest.approx((4e-9 * 0.21 - 8e-9 * 0.44) / 1e-6)


def test_jitter_divides_noise_by_slope():
    assert model.jitter(2e-3, 1e9) == pytest.approx(2e-12)
    assert model.jitter(2e-3, -0.5e9) == pytest.approx(4e-12)


def test_bad_delay_table_is_refused():
    with pytest.raises(ValueError):
        model.DelayLine([0.0, 0.5, 0.4], [1e-9, 2e-9, 3e-9])
    with pytest.raises(ValueError):
        model.DelayLine([0.0, 0.5], [1e-9, np.nan])


# ----------------------------------------------------------------------------
# Bench measurements
# ----------------------------------------------------------------------------

def switching_record(fall_slope, rise_slope):
    """REF at 1 MHz and a drain-source voltage that falls after each REF rise
    and rises after each REF fall, through 1.08 V at the given slopes."""
    t = np.linspace(0, 3e-6, 300001)
    ref = np.where((t % 1e-6 > 50e-9) & (t % 1e-6 < 750e-9), 1.8, 0.0)
    phase = t % 1e-6
    on = np.clip(5.0 - fall_slope * (phase - 70e-9), 0.1, 5.0)
    off = np.clip(0.1 + rise_slope * (phase - 770e-9), 0.1, 5.0)
    vds = np.where(phase < 760e-9, on, off)
    return {"time": t, "v(ref)": ref}, vds


def test_drain_source_slope_per_edge():
    record, vds = switching_record(1e9, 0.5e9)
    slopes = model_bench.drain_source_slope(record, vds, 1.08, 1.8)
    assert slopes["on"] == pytest.approx(1e9, rel=1e-3)
    assert slopes["off"] == pytest.approx(0.5e9, rel=1e-3)


def test_drain_source_slope_without_crossing_fails():
    record, vds = switching_record(1e9, 0.5e9)
    with pytest.raises(model_bench.BenchError):
        model_bench.drain_source_slope(record, vds, 6.0, 1.8)


def test_printed_values_must_all_be_there_and_readable():
    lines = ["arbiter_offset_on_ns = -0.015", "trip1   =  1.0775e+00", "gain = 2.0"]
    assert model_bench.printed(lines, ("gain",), "deck") == {"gain": 2.0}
    with pytest.raises(model_bench.BenchError):
        model_bench.printed(lines, ("gain", "arbiter_offset_off_ns"), "deck")
    with pytest.raises(model_bench.BenchError):
        model_bench.printed(["gain = 2,0x"], ("gain",), "deck")


def noise_totals(resistor, negative):
    return {"onoise_total": np.array([1.0]),
            "onoise_total.m.xdet1.x19.msky130_fd_pr__nfet_g5v0d10v5": np.array([-negative]),
            "onoise_total.m.xdet1.x10.msky130_fd_pr__pfet_g5v0d10v5": np.array([0.9]),
            "onoise_total_r.xdet1.x7.x0.rbody": np.array([resistor]),
            "onoise_total_r.xdet1.x7.x0.rbody_thermal": np.array([resistor])}


def test_noise_contributions_are_checked():
    assert model_bench.check_contributions(noise_totals(0.1, 0.01), "det1") == pytest.approx(0.01)
    with pytest.raises(model_bench.BenchError):
        model_bench.check_contributions(noise_totals(0.0, 0.01), "det1")
    with pytest.raises(model_bench.BenchError):
        model_bench.check_contributions(noise_totals(0.1, 0.2), "det1")


def test_lead_error_over_common_cycles():
    ours = np.array([4e-9, 3e-9, 1e-9, 0.0])
    theirs = np.array([4e-9, 2e-9, np.nan])
    assert model_bench.lead_error(ours, theirs) == pytest.approx(np.sqrt(0.5) * 1e-9)
    with pytest.raises(model_bench.BenchError):
        model_bench.lead_error(ours, np.full(3, np.nan))
