import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import pfdcp  # noqa: E402
from pfdcp import MeasureError  # noqa: E402


def square(edges, stop, step=1e-12, high=0.7):
    """A trace at 0 V that is high between each (rise, fall) pair, with 1 ps ramps."""
    time, values = [], []
    t = 0.0
    while t <= stop:
        level = 0.0
        for rise, fall in edges:
            if rise <= t < fall:
                level = high
        time.append(t)
        values.append(level)
        t += step
    return time, values


# crossings and interpolation


# settling

def test_settle_time_of_exponential():
    tau = 1e-6
    time = [k * 1e-9 for k in range(10001)]
    values = [1 - math.exp(-t / tau) for t in time]
    assert pfdcp.settle_time(time, values, 1.0, 0.01) == pytest.approx(tau * math.log(100), abs=2e-9)
    assert pfdcp.settle_time(time, values, 1.0, 0.02) == pytest.approx(tau * math.log(50), abs=2e-9)


def test_settle_time_counts_the_last_excursion():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 0.5, 1.0, 1.0]
    assert pfdcp.settle_time(time, values, 1.0, 0.1) == pytest.approx(3.0)


def test_settle_time_not_settled_fails():
    with pytest.raises(MeasureError, match="not within"):
        pfdcp.settle_time([0.0, 1.0], [0.0, 0.5], 1.0, 0.1)


def test_settle_time_needs_tolerance():
    with pytest.raises(MeasureError, match="positive"):
        pfdcp.settle_time([0.0, 1.0], [1.0, 1.0], 1.0, -0.1)


# PFD pulses

def test_overlap_is_reset_time_either_order():
    time, up = square([(100e-12, 380e-12)], 600e-12)
    _, dn = square([(300e-12, 380e-12)], 600e-12)
    assert pfdcp.overlaps(time, up, dn, 0.35) == pytest.approx([80e-12], abs=2e-12)
    assert pfdcp.overlaps(time, dn, up, 0.35) == pytest.approx([80e-12], abs=2e-12)


def test_overlap_without_reset_fails():
    time, up = square([(100e-12, 1e-9)], 600e-12)
    _, dn = square([(200e-12, 1e-9)], 600e-12)
    with pytest.raises(MeasureError, match="never resets"):
        pfdcp.overlaps(time, up, dn, 0.35)


def test_overlap_without_pair_fails():
    time, up = square([(100e-12, 300e-12)], 600e-12)
    _, dn = square([], 600e-12)
    with pytest.raises(MeasureError, match="no pulse pair"):
        pfdcp.overlaps(time, up, dn, 0.35)


# thresholds of decisions

def test_threshold_midway_any_order():
    settings = [-2.0, -1.0, 0.0, 1.0, 2.0]
    decisions = [False, False, False, True, True]
    assert pfdcp.threshold(settings, decisions) == pytest.approx(0.5)
    assert pfdcp.threshold(settings[::-1], decisions[::-1]) == pytest.approx(0.5)


def test_threshold_sign():
    assert pfdcp.threshold([-1.0, 0.0, 1.0], [False, True, True]) == pytest.approx(-0.5)


@pytest.mark.parametrize("settings, decisions, message", [
    ([0.0, 1.0], [False, False], "no flip"),
    ([0.0, 1.0], [True, True], "no flip"),
    ([0.0, 1.0, 2.0], [False, True, False], "not monotonic"),
    ([0.0, 1.0], [False], "at least two"),
    ([], [], "at least two"),
])
def test_threshold_bad_decisions_fail(settings, decisions, message):
    with pytest.raises(ValueError, match=message):
        pfdcp.threshold(settings, decisions)


# pump currents

def test_mismatch_sign_and_size():
    assert pfdcp.mismatch_pct(102e-6, 98e-6) == pytest.approx(4.0)
    assert pfdcp.mismatch_pct(98e-6, 102e-6) == pytest.approx(-4.0)


def test_mismatch_needs_currents():
    with pytest.raises(MeasureError, match="positive"):
        pfdcp.mismatch_pct(0.0, 1e-6)


def test_worst_keeps_sign_both_orders():
    assert pfdcp.worst([1.0, -3.0, 2.0]) == -3.0
    assert pfdcp.worst([2.0, -3.0, 1.0][::-1]) == -3.0
    assert pfdcp.worst([-1.0, 3.0]) == 3.0
    assert pfdcp.worst([3.0, -1.0]) == 3.0


@pytest.mark.parametrize("values, message", [([], "nothing"), ([1.0, float("inf")], "value inf")])
def test_worst_bad_input_fails(values, message):
    with pytest.raises(MeasureError, match=message):
        pfdcp.worst(values)


def test_trim_step():
    # 1 uA a step on 100 uA over an 80 ps reset moves the balance by 0.8 ps
    assert pfdcp.trim_step_ps(99e-6, 101e-6, 100e-6, 80.0, steps=2) == pytest.approx(0.8)
    assert pfdcp.trim_step_ps(99e-6, 101e-6, 100e-6, 80.0, steps=1) == pytest.approx(1.6)


def test_trim_step_bad_input_fails():
    with pytest.raises(MeasureError):
        pfdcp.trim_step_ps(1e-6, 2e-6, 0.0, 80.0)


def static_table(up_020=100e-6, dn_020=100e-6):
    found = {"vdd_v": 0.7}
    for tag, up, dn in (("020", up_020, dn_020), ("032", 110e-6, 110e-6), ("045", 101e-6, 99e-6)):
        found[f"iup_{tag}"] = up
        found[f"idn_{tag}"] = dn
    found.update(iup_trim_low=109.6e-6, iup_trim_high=110.4e-6, iup_trim_min=103.4e-6, iup_trim_max=116.6e-6,
                 idn_code_min=10e-6, idn_code_max=320e-6, iup_code_min=10e-6, iup_code_max=320e-6,
                 iup_032_supply=250e-6)
    return found


def test_static_figures_pick_worst_both_ways():
    figures = pfdcp.static_figures(static_table(97e-6, 103e-6))
    assert figures["cp_mismatch_pct"] == pytest.approx(-6.0)
    figures = pfdcp.static_figures(static_table(100e-6, 100e-6))
    assert figures["cp_mismatch_pct"] == pytest.approx(2.0)
    assert figures["icp_up_ua"] == pytest.approx(110.0)
    assert figures["trim_range_low_pct"] == pytest.approx(-6.0)
    assert figures["cp_power_uw"] == pytest.approx(175.0)


def test_static_figures_missing_point_fails():
    found = static_table()
    del found["idn_045"]
    with pytest.raises(KeyError):
        pfdcp.static_figures(found)


# stimulus

def test_code_bits_msb_first():
    assert pfdcp._bits(10, 5) == [0, 1, 0, 1, 0]
    assert pfdcp._bits(16, 5) == [1, 0, 0, 0, 0]


def test_plan_orders_edges():
    plan, stop = pfdcp.dynamic_plan()
    kinds = [entry[0] for entry in plan]
    assert kinds.count("aligned") == pfdcp.ALIGNED
    for kind, ref, div, setting in plan:
        if kind != "aligned":
            assert div - ref == pytest.approx(setting)
    refs = [ref for _, ref, _, _ in plan]
    assert all(b - a == pytest.approx(pfdcp.CYCLE) for a, b in zip(refs, refs[1:]))
    assert stop > max(max(ref, div) for _, ref, div, _ in plan) + pfdcp.CYCLE / 2


def test_lead_decisions_read_before_next_edge():
    edges = [1e-9, 3e-9, 5e-9]
    time = [0.0, 2.9e-9, 3.0e-9, 6e-9, 7e-9]
    table = {"time": time, "v(vdd)": [0.7] * 5, "v(lead)": [0.0, 0.0, 0.7, 0.7, 0.7]}
    assert pfdcp.lead_decisions(table, edges) == [False, True, True]


def test_lead_decisions_missing_trace_fails():
    table = {"time": [0.0, 1e-9], "v(vdd)": [0.7, 0.7]}
    with pytest.raises(KeyError):
        pfdcp.lead_decisions(table, [0.2e-9, 0.6e-9])


def test_mismatch_deck_draws_and_loads_every_sample():
    deck, edges = pfdcp.mismatch_deck("header.spice", "cells.spice")
    assert ".param mc=1" in deck
    assert f".option seed={pfdcp.MISMATCH_SEED}" in deck
    for k in range(1, pfdcp.SAMPLES + 1):
        assert f"XP{k} vdd vss refd div rstb up{k} upb{k} dn{k} dnb{k} lead{k} wide{k} pfd" in deck
    assert len(edges) == len(pfdcp.MISMATCH_SKEWS)


def test_energy_of_constant_current():
    time = [k * 0.1e-9 for k in range(21)]
    current = [1e-3] * 21
    assert pfdcp.energy(time, current, 0.7, 0.0, 1e-9) == pytest.approx(0.7e-12)
    assert pfdcp.energy(time, current, 0.7, 0.0, 2e-9) == pytest.approx(1.4e-12)


def test_energy_outside_trace_fails():
    with pytest.raises(MeasureError, match="not inside"):
        pfdcp.energy([0.0, 1e-9], [1e-3, 1e-3], 0.7, 0.0, 2e-9)


# balance point

def test_balance_skew_known_answer():
    # 60 uA a ps of skew, zero charge 1.5 ps before the aligned edges
    skews = [-8e-12, -4e-12, 0.0, 4e-12, 8e-12]
    charges = [60e-6 * (s + 1.5e-12) for s in skews]
    assert pfdcp.balance_skew(skews, charges) == pytest.approx(-1.5e-12, abs=1e-16)


def test_balance_skew_sign_follows_the_charge():
    skews = [-4e-12, 0.0, 4e-12]
    assert pfdcp.balance_skew(skews, [-3e-16, -1e-16, 1e-16]) == pytest.approx(2e-12)
    assert pfdcp.balance_skew(skews, [-1e-16, 1e-16, 3e-16]) == pytest.approx(-2e-12)


def test_balance_skew_bends_at_the_crossing():
    # a slope that halves near zero moves the answer, and the pair around the crossing gives it
    skews = [-8e-12, -4e-12, 0.0, 4e-12, 8e-12]
    charges = [-4e-16, -1e-16, 1e-16, 2e-16, 5e-16]
    assert pfdcp.balance_skew(skews, charges) == pytest.approx(-2e-12)


def test_balance_skew_outside_the_run_extends_the_nearest_pair():
    skews = [-8e-12, -4e-12, 0.0, 4e-12, 8e-12]
    high = [60e-6 * (s + 11e-12) for s in skews]
    low = [60e-6 * (s - 11e-12) for s in skews]
    assert pfdcp.balance_skew(skews, high) == pytest.approx(-11e-12)
    assert pfdcp.balance_skew(skews, low) == pytest.approx(11e-12)


@pytest.mark.parametrize("skews, charges, message", [
    ([-4e-12, 0.0, 4e-12], [1e-16, 0.0, -1e-16], "does not grow"),
    ([-4e-12, 0.0, 4e-12], [-1e-16, 1e-16], "skews for"),
    ([0.0], [1e-16], "two or more"),
    ([-4e-12, 4e-12, 0.0], [-1e-16, 1e-16, 2e-16], "rise"),
    ([-4e-12, 0.0, 4e-12], [-1e-16, float("nan"), 1e-16], "value"),
])
def test_balance_skew_bad_input_fails(skews, charges, message):
    with pytest.raises(MeasureError, match=message):
        pfdcp.balance_skew(skews, charges)
