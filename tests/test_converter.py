# ============================================================================
# test_converter.py : converter bench trip errors, run length and power stage
# ============================================================================

import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from homing_edge import converter, edges, operating_point
from loops import homing

ROOT = Path(__file__).resolve().parent.parent


# ----------------------------------------------------------------------------
# Step times and trip errors
# ----------------------------------------------------------------------------

def ramp(t, middle, low, high, width=2e-9):
    return low + (high - low) * np.clip((t - middle) / width + 0.5, 0.0, 1.0)


@pytest.fixture
def record():
    t = np.linspace(0, 2e-6, 200001)
    return t, np.array([100e-9, 1100e-9])


def test_step_times_of_known_steps(record):
    t, ref = record
    value = ramp(t, 113.4e-9, 0, 1.8) + ramp(t, 1117.9e-9, 0, 1.8) - 1.8 * (t > 600e-9)
    times = edges.step_times(t, value, ref, min_height=0.9)
    assert times == pytest.approx([113.4e-9, 1117.9e-9], abs=0.01e-9)


def test_trip_error_sign_in_both_orders(record):
    t, ref = record
    current = ramp(t, 112e-9, 0.2, 0.6)
    late = ramp(t, 113.3e-9, 0, 1.8)
    early = ramp(t, 110.8e-9, 1.8, 0)
    s1 = edges.step_times(t, current, ref[:1])
    assert edges.step_times(t, late, ref[:1], min_height=0.9) - s1 == pytest.approx([1.3e-9], abs=0.01e-9)
    assert edges.step_times(t, early, ref[:1], min_height=0.9) - s1 == pytest.approx([-1.2e-9], abs=0.01e-9)


def test_small_step_and_cut_window_give_no_time(record):
    t, ref = record
    small = ramp(t, 113e-9, 0, 0.5)
    assert np.isnan(edges.step_times(t, small, ref[:1], min_height=0.9)[0])
    cut = t[t < 1130e-9]
    assert np.isnan(edges.step_times(cut, np.zeros_like(cut), ref)[1])


def test_next_edges_pairs_each_rise_with_its_own_fall():
    following = edges.next_edges(np.array([0.0, 1.0, 2.0]), np.array([0.7, 1.7]))
    assert following[:2] == pytest.approx([0.7, 1.7])
    assert np.isnan(following[2])


# ----------------------------------------------------------------------------
# Run length
# ----------------------------------------------------------------------------

def test_run_goes_on_to_lock_plus_held_cycles():
    leads = homing(4e-9, 1.2e-9, 50)
    lock = edges.find_lock(leads, 4e-9)
    due = lock.cycle + edges.LockRule().hold_cycles
    short = converter.edge_state(leads[:due - 1], 4e-9)
    assert not short.decided and short.earliest == due
    done = converter.edge_state(leads[:due], 4e-9)
    assert done.decided and done.lock.locked


def test_run_without_lock_stops_at_the_cap():
    rng = np.random.default_rng(5)
    leads = 4e-9 + 0.05e-9 * rng.standard_normal(converter.LOCK_CAP + 5)
    before = converter.edge_state(leads[:converter.LOCK_CAP - 1], 4e-9)
    assert not before.decided and before.earliest == converter.LOCK_CAP
    at_cap = converter.edge_state(leads[:converter.LOCK_CAP], 4e-9)
    assert at_cap.decided and not at_cap.lock.locked


def test_failed_hold_is_decided_and_not_locked():
    leads = homing(4e-9, 1.2e-9, 50)
    lock = edges.find_lock(leads, 4e-9)
    leads[lock.cycle + 1:] += np.arange(leads.size - lock.cycle - 1) * 0.4e-9
    state = converter.edge_state(leads[:lock.cycle + edges.LockRule().hold_cycles], 4e-9)
    assert state.decided and not state.lock.locked


# ----------------------------------------------------------------------------
# Deck, parameters and cells
# ----------------------------------------------------------------------------

def parameter_names(text):
    return re.findall(r"^\.param\s+(\w+)", text, flags=re.MULTILINE)


def test_written_parameters_match_the_typical_file(tmp_path):
    timing = converter.Timing(duty=0.68, s1_rise=12e-9, s1_fall=18e-9, start_at=2.8e-6,
                              stop=53e-6, il0=0.2, vcf0=3.4)
    converter.write_parameters(tmp_path / "converter.param", timing)
    written = parameter_names((tmp_path / "converter.param").read_text())
    typical = parameter_names((ROOT / "bench" / "converter.param").read_text())
    assert written == typical
    assert ".param tstop       = 53.000000u" in (tmp_path / "converter.param").read_text()


def test_bench_simulates_the_library_cells():
    config = tomllib.loads((ROOT / "signoff" / "homing_edge.toml").read_text())
    bench = next(entry for entry in config["bench"] if entry["name"] == "converter")
    assert bench["cell"] == config["library"]["cells"]


# ----------------------------------------------------------------------------
# Power stage
# ----------------------------------------------------------------------------

def test_operating_point_copies_match_the_power_stage():
    text = (ROOT / "bench" / "power_stage.spice").read_text()
    for switch, copies in operating_point.COPIES.items():
        found = re.search(rf"^X{switch}\s.*\bm=(\d+)", text, flags=re.MULTILINE)
        assert found, switch
        assert int(found.group(1)) == copies, switch


@pytest.mark.parametrize("process, temp", [("tt", 27), ("ss", 0), ("ff", 85)])
def test_on_resistance_targets_at_2v7(process, temp):
    switches = operating_point.on_resistance(2.7, temp, process)
    assert switches.s1 <= 0.5
    assert switches.s2 <= 1.0
    assert switches.s3 <= 0.5
    assert switches.s4 <= 0.3


def test_on_resistance_falls_with_input():
    low = operating_point.on_resistance(2.7, 27, "tt").s1
    high = operating_point.on_resistance(4.5, 27, "tt").s1
    assert high < 0.7 * low


def test_unknown_process_fails():
    with pytest.raises(ValueError):
        operating_point.on_resistance(3.7, 27, "sf")


def test_schottky_drop_falls_with_temperature():
    drops = [operating_point.schottky_drop(0.5, temp) for temp in (0, 27, 85)]
    assert drops[0] > drops[1] > drops[2]
    assert drops[1] == pytest.approx(0.397, abs=0.005)


# ----------------------------------------------------------------------------
# Valley and peak
# ----------------------------------------------------------------------------

def test_window_extremes_find_valley_and_peak_after_the_edge():
    t = np.linspace(0, 1e-6, 100001)
    ripple = np.interp(t, [0, 112e-9, 712e-9, 1e-6], [0.22, 0.20, 0.44, 0.37])
    assert edges.window_extremes(t, ripple, [100e-9], 20e-9, 60e-9, largest=False) == pytest.approx([0.20], abs=1e-4)
    assert edges.window_extremes(t, ripple, [700e-9], 20e-9, 60e-9, largest=True) == pytest.approx([0.44], abs=1e-4)
    assert np.isnan(edges.window_extremes(t, ripple, [960e-9], 20e-9, 60e-9, largest=True)[0])


# ----------------------------------------------------------------------------
# Start window
# ----------------------------------------------------------------------------

def held_cycles(lead_on, lead_off):
    count = converter.HOLD_CYCLES
    filled = np.full(count, 1e-9)
    return converter.Cycles(
        rises=np.arange(count) * 1e-6, falls=np.arange(count) * 1e-6 + 0.7e-6,
        lead_on=np.full(count, lead_on), lead_off=np.full(count, lead_off),
        trip1_on=filled, trip4_on=filled, trip1_off=filled, trip4_off=filled,
        valley=np.full(count, 0.2), peak=np.full(count, 0.4), s1_drop=np.full(count, 0.1),
        v_out=np.full(count, 10.0), charge=np.zeros(count))


@pytest.mark.parametrize("lead_on, lead_off", [(4.0e-9, 8.0e-9), (4.29e-9, 8.29e-9), (np.nan, 8.1e-9)])
def test_start_inside_the_window_passes(lead_on, lead_off, capsys):
    starts = converter.check_start(held_cycles(lead_on, lead_off))
    assert starts["fall"] == pytest.approx(lead_off)
    assert "start_skew_fall_ns" in capsys.readouterr().out


@pytest.mark.parametrize("lead_on, lead_off", [(3.95e-9, 8.1e-9), (4.1e-9, 7.9e-9),
                                               (4.35e-9, 8.1e-9), (4.1e-9, 8.4e-9)])
def test_start_outside_the_window_is_refused(lead_on, lead_off):
    with pytest.raises(converter.BenchError, match="outside"):
        converter.check_start(held_cycles(lead_on, lead_off))


# ----------------------------------------------------------------------------
# Operating point at release
# ----------------------------------------------------------------------------

def settled(valley, peak):
    return operating_point.OperatingPoint(duty=0.7, i_valley=valley, i_peak=peak,
                                          v_cfly=3.4, v_cfly_mean=3.45)


def test_release_within_five_percent_passes():
    converter.check_release(held_cycles(4.1e-9, 8.1e-9), settled(0.21, 0.39))


@pytest.mark.parametrize("valley, peak", [(0.22, 0.4), (0.2, 0.37), (0.18, 0.4), (0.2, 0.43)])
def test_release_off_by_more_than_five_percent_is_refused(valley, peak):
    with pytest.raises(converter.BenchError, match="settled"):
        converter.check_release(held_cycles(4.1e-9, 8.1e-9), settled(valley, peak))


def test_light_load_valley_is_not_judged():
    converter.check_release(held_cycles(4.1e-9, 8.1e-9), settled(0.03, 0.4))
