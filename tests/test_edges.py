import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
if "model" in sys.modules and not hasattr(sys.modules["model"], "__path__"):
    del sys.modules["model"]

from model import budget, edges  # noqa: E402

MEASURED = ROOT / "tests" / "cases" / "model_py_measured.json"
FREQUENCIES = [1e3, 1e4, 1e5, 1e6, 1e7, 1e8]


def path(rate, stages=1, density=4e-24, current=50e-6, slew=50e9):
    stage = {"output": "y", "current": current, "slew": slew, "density": [density] * len(FREQUENCIES)}
    return {"frequencies": FREQUENCIES, "swing": 0.35, "rate": rate, "stages": [dict(stage) for _ in range(stages)]}


# noise to timing

def test_stage_variance_known_answer():
    # 0.35 V at 50 V/ns is 7 ps of charging, 4e-24 A^2/Hz over it is 1.4e-35 C^2, over 50 uA squared
    assert edges.stage_variance(4e-24, 50e-6, 50e9, 0.35) == pytest.approx(5.6e-27, rel=1e-12)
    # twice the current halves the time and quarters the charge's effect
    assert edges.stage_variance(4e-24, 100e-6, 100e9, 0.35) == pytest.approx(5.6e-27 / 8, rel=1e-12)


def test_white_stage_density_is_the_edge_variance_over_half_the_rate():
    f = np.array([1e4, 1e6])
    density = edges.stage_time_density(FREQUENCIES, [4e-24] * 6, 50e-6, 50e9, 0.35, 26e6, f)
    assert density == pytest.approx(2 * 5.6e-27 / 26e6, rel=1e-9)


def test_slow_noise_moves_the_delay():
    # 1e-20 A^2/Hz above the white level at 10 kHz: (7 ps)^2 1e-20 / (50 uA)^2
    values = [4e-24 + (1e-20 if f == 1e4 else 0.0) for f in FREQUENCIES]
    density = edges.stage_time_density(FREQUENCIES, values, 50e-6, 50e9, 0.35, 26e6, np.array([1e4]))
    assert density[0] == pytest.approx(2 * 5.6e-27 / 26e6 + 7e-12**2 * 1e-20 / 50e-6**2, rel=1e-6)


def test_stages_add():
    f = np.array([1e5])
    one = edges.path_time_density(path(26e6), f)
    three = edges.path_time_density(path(26e6, stages=3), f)
    assert three == pytest.approx(3 * one, rel=1e-12)
    assert edges.path_sigma(path(26e6, stages=4)) == pytest.approx(2 * math.sqrt(5.6e-27), rel=1e-12)


@pytest.mark.parametrize("change, message", [
    (lambda p: p["stages"][0].update(current=0.0), "current"),
    (lambda p: p["stages"][0].update(slew=-5e9), "slew"),
    (lambda p: p["stages"][0].update(current="50u"), "current"),
    (lambda p: p["stages"][0]["density"].__setitem__(2, -1e-24), "negative"),
    (lambda p: p["stages"][0]["density"].__setitem__(5, float("nan")), "negative or non-finite"),
    (lambda p: p["stages"][0]["density"].pop(), "6 frequencies"),
    (lambda p: p["stages"][0].pop("slew"), "lacks slew"),
    (lambda p: p.update(stages=[]), "no stage"),
    (lambda p: p.pop("rate"), "lacks rate"),
    (lambda p: p.update(frequencies=FREQUENCIES[::-1]), "rise"),
])
def test_garbled_path_fails(change, message):
    broken = path(26e6)
    change(broken)
    with pytest.raises(edges.EdgeError, match=message):
        edges.path_time_density(broken, np.array([1e5]))


# waveforms

def ramp(start, duration, rising, vdd=0.7):
    """A linear edge as a waveform function of time."""
    def value(t):
        share = min(max((t - start) / duration, 0.0), 1.0)
        return vdd * (share if rising else 1 - share)
    return value


def test_stage_points_of_two_inverting_stages():
    times = list(np.linspace(0, 100e-12, 2001))
    first = ramp(10e-12, 20e-12, True)     # input, rising, crosses at 20 ps
    second = ramp(15e-12, 14e-12, False)   # falls at 50 V/ns, crosses at 22 ps
    third = ramp(20e-12, 28e-12, True)     # rises at 25 V/ns, crosses at 34 ps
    table = {"time": times, "a": [first(t) for t in times], "b": [second(t) for t in times],
             "c": [third(t) for t in times]}
    points = edges.stage_points(table, ["a", "b", "c"], [False, True], 0.7, 0.0)
    assert [point["output"] for point in points] == ["b", "c"]
    assert points[0]["time"] == pytest.approx(22e-12, abs=1e-15)
    assert points[0]["input_level"] == pytest.approx(0.7 * 12 / 20, abs=1e-4)
    assert points[0]["slew"] == pytest.approx(50e9, rel=1e-3)
    assert points[1]["time"] == pytest.approx(34e-12, abs=1e-15)
    assert points[1]["input_level"] == pytest.approx(0.0, abs=1e-4)
    assert points[1]["slew"] == pytest.approx(25e9, rel=1e-3)


def test_stage_points_fail_without_an_edge():
    times = list(np.linspace(0, 100e-12, 201))
    flat = [0.0] * len(times)
    table = {"time": times, "a": flat, "b": flat}
    with pytest.raises(edges.EdgeError, match="no rising edge of b"):
        edges.stage_points(table, ["a", "b"], [True], 0.7, 0.0)
    rising = ramp(20e-12, 20e-12, True)
    table["b"] = [rising(t) for t in times]
    with pytest.raises(edges.EdgeError, match="no edge of a"):
        edges.stage_points(table, ["a", "b"], [True], 0.7, 0.0)
    with pytest.raises(edges.EdgeError, match="nodes for"):
        edges.stage_points(table, ["a", "b"], [True, False], 0.7, 0.0)


# budget rows

def measured():
    return json.loads(MEASURED.read_text())


def test_output_row_known_answer():
    # one stage of 74.8 fs an edge at 737.28 MHz, white: its share of 10 kHz to 13 MHz, unshaped
    result = budget.budget(measured(), 5)
    rows = {name: sigma for name, sigma, _ in result["rows"]}
    expected = math.sqrt(2 * 5.6e-27 / 737.28e6 * (13e6 - 10e3))
    assert rows["post-divider (1) and buffer"] == pytest.approx(expected, rel=1e-3)
    assert rows["bias block outputs"] == 0.0 and rows["DTC retime flops"] == 0.0


def test_divider_row_is_shaped_by_the_loop():
    params = measured()
    result = budget.budget(params, 5)
    loop = result["loop"]
    f = result["frequencies"]
    time = 2 * 2 * 5.6e-27 / 26e6
    expected = budget.jitter_from_density(
        f, (2 * math.pi * 737.28e6) ** 2 * np.abs(loop.closed_loop(f)) ** 2 * time, 737.28e6)
    rows = {name: sigma for name, sigma, _ in result["rows"]}
    assert rows["divider output edge and PFD input"] == pytest.approx(expected, rel=1e-9)
    # the closed loop passes less than the whole band
    assert rows["divider output edge and PFD input"] < math.sqrt(time * (13e6 - 10e3))


def test_budget_fails_without_the_edges():
    params = measured()
    del params["noise"]["edges"]
    with pytest.raises(ValueError, match="noise edges"):
        budget.budget(params, 5)
    params = measured()
    del params["noise"]["edges"]["output"]
    with pytest.raises(ValueError, match="output path"):
        budget.budget(params, 5)
    params = measured()
    params["noise"]["edges"]["divider"]["stages"][1]["current"] = -1.0
    with pytest.raises(ValueError, match="current"):
        budget.budget(params, 5)
