import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402
import power  # noqa: E402
import spicerun  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ---- decks ---------------------------------------------------------------------------------------

def test_fill_swaps_includes_and_params():
    text = measure.fill(CASES / "measure_deck.sp", {"header.spice": "/x/h.spice", "cells.spice": "/x/c.spice"},
                        {"band": 7, "vctrl": 0.3125})
    assert ".include /x/h.spice" in text and ".include /x/c.spice" in text
    assert ".param band=7 vctrl=0.3125" in text
    assert "tstop=5n" in text


def test_fill_rejects_unknown_and_repeated_names():
    with pytest.raises(MeasureError, match="no single .param gain"):
        measure.fill(CASES / "measure_deck.sp", {}, {"gain": 3})
    with pytest.raises(MeasureError, match="no single .param tstep"):
        measure.fill(CASES / "measure_deck.sp", {}, {"tstep": 1e-12})
    with pytest.raises(MeasureError, match="drive.sp"):
        measure.fill(CASES / "measure_deck.sp", {"drive.sp": "/x/d.sp"}, {})


def test_every_testbench_names_its_parameters_once():
    header, cells = "/h.spice", "/c.spice"
    for name, params in {
        "vco": {"band": 3, "vctrl": 0.3, "tstep": 1e-11, "tstop": 5e-9},
        "pump": {"icp": 10, "trim": 16, "vlow": 0.2, "vhigh": 0.45},
        "pfd": {"icp": 10, "trim": 16, "vctrl": 0.32},
        "div": {"fvco": 7e8, "modulus": 16, "trel": 5e-10, "tstop": 2e-8},
        "bias": {"tramp": 1e-6, "tstop": 4e-6},
        "isf": dict({"band": 22, "vctrl": 0.3, "q": 2e-14}, **{f"kick{k}": 1e-9 * k for k in range(20)}),
        "vconoise": {"band": 22, "vctrl": 0.3, "vp1": 0.1, "vn4": 0.6},
        "dtcnoise": {"gain": 150, "vramp": 0.35},
        "vcostep": {"band": 21, "vctrl": 0.33, "tstep": 1e-11, "tstop": 4e-8, "hold": 1e-8, "dn": 0.005,
                    "tn": 1e-8, "dp": 0.005, "tp": 2e-8, "dkv": 0.0, "tkv": 1e-8},
        "vcoline": dict({"band": 21, "vctrl": 0.33}, **{f"w{line}": 0.1 for line in
                        ["vbn", "vbp"] + [f"g{kind}{bit}" for kind in "np" for bit in range(5)]}),
    }.items():
        template = ROOT / "bench" / f"tb_model_{name}.sp"
        includes = {"header.spice": header, "cells.spice": cells}
        if ".include drive.sp" in template.read_text():
            includes["drive.sp"] = "/d.sp"
        text = measure.fill(template, includes, params)
        assert text.splitlines()[0].startswith("coot-pointer")
        assert f".include {header}" in text


def test_pfd_testbench_sweeps_the_bench_skews():
    text = (ROOT / "bench" / "tb_model_pfd.sp").read_text()
    skews = [measure.PFD_SKEWS[k] for k in range(len(measure.PFD_SKEWS))]
    for k, skew in enumerate(skews, measure.PFD_ALIGNED):
        value = f"{skew * 1e12:g}p" if skew else "0"
        assert f"skew{k}={value}" in text
    assert f"skew{measure.PFD_ALIGNED + len(skews)}=" not in text


# ---- waveforms -------------------------------------------------------------------------------------

def square(period, duty, cycles, high=1.0, step=None):
    """A sampled square wave with straight edges of one step."""
    step = step or period / 100
    times, values = [], []
    t = 0.0
    while t <= cycles * period + 1e-18:
        times.append(t)
        values.append(high if (t % period) < duty * period else 0.0)
        t = round(t + step, 15)
    return times, values


def test_average_over_one_cycle():
    # 1 mA for a quarter of a 4 ns cycle: 0.25 mA on average, whatever cycle is taken
    times, values = square(4e-9, 0.25, 3, high=1e-3, step=1e-12)
    assert measure.mean_between(times, values, 4e-9, 8e-9) == pytest.approx(0.25e-3, rel=2e-3)
    assert measure.mean_between(times, values, 5e-9, 9e-9) == pytest.approx(0.25e-3, rel=2e-3)
    with pytest.raises(ValueError, match="outside"):
        measure.mean_between(times, values, 10e-9, 14e-9)
    with pytest.raises(ValueError, match="empty"):
        measure.mean_between(times, values, 5e-9, 5e-9)


def test_frequency_from_edges():
    edges = [k * 1.25e-9 for k in range(6)]
    assert measure.frequency(edges) == pytest.approx(800e6)
    with pytest.raises(MeasureError, match="needed"):
        measure.frequency(edges[:3])
    with pytest.raises(MeasureError, match="not settled"):
        measure.frequency([0, 1e-9, 2e-9, 3.2e-9])


def test_line_fit_and_gain_from_two_frequencies():
    slope, intercept = measure.line_fit([0.20, 0.45], [600e6, 800e6])
    assert slope == pytest.approx(800e6)
    assert intercept == pytest.approx(440e6)
    with pytest.raises(MeasureError):
        measure.line_fit([0.3, 0.3], [1.0, 2.0])


# ---- bands -------------------------------------------------------------------------------------

def ring(band, vctrl=0.32):
    return 400e6 * (1 + band / 27) * (1 + 0.6 * (vctrl - 0.32))


def test_band_search_picks_the_highest_band_below_the_target():
    target = ring(13.4)
    band, visited = measure.band_search(ring, target)
    assert band == 13
    assert [code for code, _ in visited] == [16, 8, 12, 14, 13]
    assert ring(band) < target <= ring(band + 1)
    assert measure.band_search(ring, ring(0) * 0.9)[0] == 0
    assert measure.band_search(ring, ring(40))[0] == 31


def test_band_table_gain_and_interpolation():
    points = {
        10: {0.20: 500e6, 0.32: 560e6, 0.45: 625e6},
        20: {0.32: 760e6, 0.45: 850e6},
        30: {0.32: 960e6},
    }
    f0, kv, f0_measured, kv_measured = measure.band_table(points, 0.32)
    assert kv[10] == pytest.approx(65e6 / 0.13)
    assert kv[20] == pytest.approx(90e6 / 0.13)
    assert f0[15] == pytest.approx(660e6)
    assert f0[0] == pytest.approx(360e6)
    # band 15 takes the KV/F0 ratio halfway between bands 10 and 20, band 30 that of band 20
    assert kv[15] == pytest.approx((kv[10] / 560e6 + kv[20] / 760e6) / 2 * 660e6)
    assert kv[30] == pytest.approx(kv[20] / 760e6 * 960e6)
    assert f0_measured[30] and not kv_measured[30] and kv_measured[10]
    assert len(f0) == len(kv) == 32


def test_band_plan_takes_the_picked_band_and_the_one_above():
    searches = {"491.52": (4, []), "737.28": (31, [])}
    assert measure.band_plan(searches, 0.32) == {(4, 0.32), (4, 0.45), (5, 0.32), (5, 0.45), (31, 0.32), (31, 0.45)}
    assert measure.band_plan({}, 0.32) == set()


def test_band_table_needs_enough_points():
    with pytest.raises(MeasureError, match="two needed"):
        measure.band_table({4: {0.32: 5e8, 0.45: 6e8}}, 0.32)
    with pytest.raises(MeasureError, match="and above"):
        measure.band_table({4: {0.32: 5e8, 0.2: 4e8}, 5: {0.32: 5.1e8}}, 0.32)


def test_local_gain_takes_the_segment_of_the_lock_voltage():
    points = [(0.45, 800e6), (0.20, 650e6), (0.32, 700e6)]
    assert measure.local_gain(points, 0.25) == pytest.approx(50e6 / 0.12)
    assert measure.local_gain(points, 0.40) == pytest.approx(100e6 / 0.13)
    assert measure.local_gain(points, 0.50) == pytest.approx(100e6 / 0.13)


def test_lock_vctrl_on_the_band_line():
    points = [(0.45, 800e6), (0.20, 600e6), (0.32, 700e6)]
    assert measure.lock_vctrl(points, 650e6) == pytest.approx(0.26)
    assert measure.lock_vctrl(points, 760e6) == pytest.approx(0.32 + 0.13 * 0.6)
    with pytest.raises(MeasureError, match="does not rise"):
        measure.lock_vctrl([(0.2, 700e6), (0.45, 600e6)], 650e6)


# ---- pump and PFD ------------------------------------------------------------------------------------

def pump_values(**changes):
    found = {"vpre_v": 0.32, "vdd_v": 0.7, "r1_ohm": 2500, "c1_f": 390e-12, "c2_f": 26e-12,
             "idn_code0": 10e-6, "idn_code31": 320e-6, "iup_trim15": 109e-6, "iup_trim17": 111e-6,
             "iup_low": 110e-6, "idn_low": 110e-6, "iup_mid": 110e-6, "idn_mid": 110e-6,
             "iup_high": 110e-6, "idn_high": 110e-6}
    found.update(changes)
    return found


def test_pump_steps():
    figures = measure.pump_figures(pump_values())
    assert figures["ICP_STEP"] == pytest.approx(10e-6)
    assert figures["TRIM_STEP"] == pytest.approx(1e-6)
    assert figures["CP_MISMATCH"] == 0


@pytest.mark.parametrize("low, high", [(1.01, 0.97), (0.97, 1.01)])
def test_pump_mismatch_worst_keeps_its_sign(low, high):
    figures = measure.pump_figures(pump_values(iup_low=110e-6 * low, iup_high=110e-6 * high))
    expected = (0.97 - 1) / ((0.97 + 1) / 2)
    assert figures["CP_MISMATCH"] == pytest.approx(expected)


def test_pump_rejects_dead_or_reversed_currents():
    with pytest.raises(MeasureError, match="positive"):
        measure.pump_figures(pump_values(idn_mid=0.0))
    with pytest.raises(MeasureError, match="positive"):
        measure.pump_figures(pump_values(idn_code31=5e-6))


def test_threshold_in_any_order():
    settings = [-2, -1, 0, 1, 2]
    assert measure.threshold(settings, [False, False, False, True, True]) == 0.5
    assert measure.threshold(settings[::-1], [True, True, False, False, False]) == 0.5
    with pytest.raises(ValueError, match="no flip"):
        measure.threshold(settings, [True] * 5)
    with pytest.raises(ValueError, match="not monotonic"):
        measure.threshold(settings, [False, True, False, True, True])


def test_zero_crossing_between_the_points_either_side():
    assert measure.zero_crossing([-8, -4, 0, 4], [-2.0, 2.0, 6.0, 10.0]) == pytest.approx(-6)
    assert measure.zero_crossing([4, 0, -4, -8], [10.0, 6.0, 2.0, -2.0]) == pytest.approx(-6)
    with pytest.raises(MeasureError, match="no sign change"):
        measure.zero_crossing([0, 1], [1.0, 2.0])


def pfd_trace(reset, lead_flip, balance, vdd=0.7, step=1e-12):
    """A skew sweep as the PFD deck records it: up, dn and lead, and a pump current whose charge
    is zero at the balance skew and 0.1 fC a picosecond."""
    skews = measure.PFD_SKEWS
    aligned = measure.PFD_ALIGNED
    start, cycle = measure.PFD_START, measure.PFD_CYCLE
    plan = [0.0] * aligned + list(skews)
    stop = start + len(plan) * cycle
    count = int(round(stop / step)) + 1
    columns = {name: [0.0] * count for name in ("time", "refd", "div", "up", "dn", "lead", "ic")}
    pulse = 100e-12
    lead = vdd
    for k, skew in enumerate(plan):
        ref = start + k * cycle
        div = ref + skew
        charge = 1e-16 * (skew - balance) / 1e-12
        if k >= aligned:
            lead = vdd if skew > lead_flip else 0.0
        last = count if k == len(plan) - 1 else int(round((ref + cycle - 0.2e-9) / step))
        for index in range(int(round((ref - 0.2e-9) / step)), last):
            t = index * step
            columns["refd"][index] = vdd if ref <= t < ref + cycle / 2 else 0.0
            columns["div"][index] = vdd if div <= t < div + cycle / 2 else 0.0
            columns["up"][index] = vdd if ref <= t < max(ref, div) + reset else 0.0
            columns["dn"][index] = vdd if div <= t < max(ref, div) + reset else 0.0
            columns["ic"][index] = charge / pulse if ref <= t < ref + pulse else 0.0
            columns["lead"][index] = lead if t >= ref + 0.3e-9 else columns["lead"][index - 1]
    columns["time"] = [index * step for index in range(count)]
    return columns


def test_pfd_figures_from_a_known_sweep():
    table = pfd_trace(reset=90e-12, lead_flip=0.7e-12, balance=-5e-12)
    figures = measure.pfd_figures(table, 0.7)
    assert figures["PFD_RESET"] == pytest.approx(90e-12, abs=2e-12)
    assert figures["ARBITER_OFFSET"] == pytest.approx(0.75e-12)
    assert figures["BALANCE_OFFSET"] == pytest.approx(-5e-12, abs=0.05e-12)


def test_pfd_figures_catch_swapped_pump_outputs():
    table = pfd_trace(reset=90e-12, lead_flip=0.0, balance=-5e-12)
    table["ic"] = [-value for value in table["ic"]]
    with pytest.raises(MeasureError, match="swapped"):
        measure.pfd_figures(table, 0.7)


def test_overlap_widths():
    times, up = square(2e-9, 0.1, 2.5, high=0.7, step=1e-12)
    dn = [0.0] * len(times)
    for index, t in enumerate(times):
        dn[index] = 0.7 if (t % 2e-9) >= 0.05e-9 and (t % 2e-9) < 0.2e-9 else 0.0
    assert measure.overlap_widths(times, up, dn, 0.35) == pytest.approx([0.15e-9, 0.15e-9], abs=2e-12)


# ---- divider and bias -------------------------------------------------------------------------------------

def test_delay_after_takes_the_latest_input():
    inputs = [k * 1.35e-9 for k in range(40)]
    outputs = [1.35e-9 + 0.12e-9, 17 * 1.35e-9 + 0.125e-9]
    assert measure.delay_after(inputs, outputs) == pytest.approx([0.12e-9, 0.125e-9])
    with pytest.raises(ValueError, match="no input edge"):
        measure.delay_after([1e-9], [0.5e-9])
    with pytest.raises(ValueError, match="no output edges"):
        measure.delay_after(inputs, [])


def test_settle_time():
    times = [k * 1e-8 for k in range(401)]
    # a first-order rise with a 0.5 us time constant from 0.2 us: 2 % after 4 time constants
    values = [0.0 if t < 0.2e-6 else 10e-6 * (1 - math.exp(-(t - 0.2e-6) / 0.5e-6)) for t in times]
    values[-1] = values[-2]
    final = values[-1]
    expected = -0.5e-6 * math.log(1 - (final * 0.98) / 10e-6)
    assert measure.settle_time(times, values, 0.2e-6, 0.02) == pytest.approx(expected, abs=2e-8)
    with pytest.raises(MeasureError, match="zero"):
        measure.settle_time(times, [0.0] * len(times), 0.0, 0.02)


# ---- DTC -------------------------------------------------------------------------------------------

def test_trim_from_the_line_model():
    a, b = 15e-12, 7.5e-9

    def cell(gain):
        return a + b / (300 - gain)

    points = {120: cell(120), 152: cell(152)}
    assert measure.line_model(points) == pytest.approx((a, b))
    assert measure.trim_gain(points, cell(137.3)) == 137
    table, at_zero, slope = measure.cell_table({**points, 137: cell(137)}, 137)
    assert table[137] == pytest.approx(cell(137))
    assert table[0] == pytest.approx(cell(0))
    assert slope == pytest.approx(b / (300 - 137) ** 2)
    assert at_zero == pytest.approx(table[137] - 137 * slope)
    with pytest.raises(MeasureError, match="lengthen"):
        measure.line_model({120: cell(152), 152: cell(120)})
    with pytest.raises(MeasureError, match="no gain code"):
        measure.trim_gain(points, 10e-12)


def test_gain_for_the_slowest_channel():
    a, b = 15e-12, 7.5e-9

    def cell(gain):
        return a + b / (300 - gain)

    points = {168: cell(168), 200: cell(200)}
    assert measure.reach_gain(points, cell(233.6)) == 234
    # beyond the DAC the top code stands in, and a cell below the fixed part can't be reached at all
    assert measure.reach_gain(points, cell(270)) == 255
    with pytest.raises(MeasureError, match="no gain code"):
        measure.reach_gain(points, 10e-12)
    with pytest.raises(MeasureError, match="needs gain code"):
        measure.reach_gain(points, cell(-20))


def test_cell_aims_of_the_channels():
    # sixteen cells span 511/512 of the period: 84.61 ps at 737.28 MHz, 126.91 ps at 491.52 MHz
    assert measure.channel_aim("737.28") == pytest.approx(84.605e-12, abs=0.01e-12)
    assert measure.channel_aim("491.52") == pytest.approx(126.909e-12, abs=0.01e-12)
    with pytest.raises(KeyError):
        measure.channel_aim("500")


def test_fit_error_of_the_line_model():
    a, b = 15e-12, 7.5e-9
    exact = {gain: a + b / (300 - gain) for gain in (168, 192, 200, 234)}
    assert measure.fit_error(exact) == pytest.approx(0.0, abs=1e-12)
    # one cell 3 % long, at either end, against a least-squares line of numpy's
    for gain in (168, 234):
        bent = dict(exact)
        bent[gain] *= 1.03
        xs = [1 / (300 - code) for code in bent]
        slope, intercept = np.polyfit(xs, list(bent.values()), 1)
        expected = max(abs(intercept + slope * x - y) / y for x, y in zip(xs, bent.values()))
        assert expected > 0.005
        assert measure.fit_error(bent) == pytest.approx(expected, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.fit_error({200: 1e-10})


def dtc_record(cell, errors, fine, tap, last=None):
    """Edge times after a reference edge: taps with errors, the pointer 40 ps behind its tap and the
    fine stage after it. Cell 16 runs to last."""
    taps = {f"tap{k}": 0.1e-9 + k * cell + errors[k] for k in range(16)}
    taps["tap16"] = taps["tap15"] + (last or cell)
    fin = taps[f"tap{tap}"] + 40e-12
    return dict(taps, fin=fin, out=fin + fine)


def test_dtc_transfer_known_answer():
    cell = 85e-12
    errors = [0.0, 0.3e-12, -0.2e-12] + [0.0] * 13
    first = dtc_record(cell, errors, 20e-12, 0, last=78e-12)
    fine_full = 1.012 * cell
    second = dtc_record(cell, errors, 20e-12 + fine_full * 31 / 32, 15, last=78e-12)
    result = measure.dtc_transfer(first, second)
    # the short cell 16 stays out of the mean cell
    assert result["cell"] == pytest.approx(cell)
    assert result["line"] == pytest.approx(15 * cell + 78e-12)
    assert result["tap_err"][1] == pytest.approx(0.3e-12)
    assert result["tap_err"][2] == pytest.approx(-0.2e-12)
    assert result["tap_err"][15] == pytest.approx(0.0, abs=1e-18)
    assert result["fine_ratio"] == pytest.approx(1.012)
    assert result["offset"] == pytest.approx(first["out"])
    assert result["range"] == pytest.approx(15 * cell + fine_full * 31 / 32)


def test_dtc_transfer_rejects_swapped_taps_and_missing_nodes():
    first = dtc_record(85e-12, [0.0] * 16, 20e-12, 0)
    second = dtc_record(85e-12, [0.0] * 16, 100e-12, 15)
    swapped = dict(first, tap3=first["tap4"], tap4=first["tap3"])
    with pytest.raises(MeasureError, match="taps"):
        measure.dtc_transfer(swapped, second)
    with pytest.raises(MeasureError, match="fin"):
        measure.dtc_transfer({k: v for k, v in first.items() if k != "fin"}, second)
    with pytest.raises(MeasureError, match="full scale"):
        measure.dtc_transfer(second, first)


# ---- impulse sensitivity --------------------------------------------------------------------------------

def test_kick_shifts_known_answer():
    period = 1.356e-9
    kicks = measure.kick_times(period)
    shifts = [((-1) ** k) * (0.5 + 0.1 * k) * 1e-12 for k in range(len(kicks))]
    edges = []
    delay = 0.0
    for n in range(int(kicks[-1] / period) + 4):
        t = 0.3e-9 + n * period
        delay = sum(shift for kick, shift in zip(kicks, shifts) if kick < t - 0.4 * period)
        edges.append(t + delay)
    measured, found = measure.kick_shifts([e for e in edges if e > 2 * period], kicks,
                                          measure.KICK_SETTLE * period)
    assert measured == pytest.approx(period, rel=1e-9)
    assert found == pytest.approx(shifts, abs=1e-16)


def test_kicks_too_close_fail():
    with pytest.raises(MeasureError, match="too close"):
        measure.kick_shifts([k * 1e-9 for k in range(20)], [5.1e-9, 5.2e-9], 1.5e-9)
    with pytest.raises(MeasureError, match="increase"):
        measure.kick_shifts([k * 1e-9 for k in range(20)], [6e-9, 5e-9], 1e-9)


def test_kick_phases_and_rms():
    period = 1e-9
    kicks = measure.kick_times(period, kicks=4, spacing=3, first=5)
    reference = [0.1e-9 + k * period for k in range(30)]
    phases = measure.kick_phases(kicks, reference, period)
    assert phases == pytest.approx([0.9, 0.15, 0.4, 0.65])
    assert measure.isf_rms([0.0, 0.25, 0.5, 0.75], [2.0, -2.0, 2.0, -2.0]) == pytest.approx(2.0)
    assert measure.isf_rms([0.0, 0.5], [0.0, 2.0]) == pytest.approx(math.sqrt(2.0))


def test_read_noise_squares_the_density(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" 1.0e3 2.0e-10\n 1.0e6 4.0e-11\n")
    frequencies, densities = measure.read_noise(path)
    assert frequencies == [1e3, 1e6]
    assert densities == pytest.approx([4e-20, 1.6e-21])
    path.write_text(" 1.0e3 garbled\n")
    with pytest.raises(spicerun.SpiceError, match="unreadable"):
        measure.read_noise(path)
    with pytest.raises(spicerun.SpiceError, match="not written"):
        measure.read_noise(tmp_path / "missing.txt")


# ---- sources common to every stage ------------------------------------------------------------------

def test_leg_fins_from_the_netlist():
    fins = measure.leg_fins(ROOT / "spice" / "vco.sp")
    assert fins["gp"] == 672 and fins["gn"] == 336
    assert [fins[f"gp{bit}"] for bit in range(5)] == [32, 64, 128, 256, 512]
    assert [fins[f"gn{bit}"] for bit in range(5)] == [16, 32, 64, 128, 256]


def test_leg_fins_fail_on_a_missing_or_repeated_leg(tmp_path):
    text = (ROOT / "spice" / "vco.sp").read_text()
    path = tmp_path / "vco.sp"
    path.write_text(text.replace("NNs3 tn gn3 vss vss", "NNs3 tn gn2 vss vss"))
    with pytest.raises(MeasureError, match="two legs on gn2"):
        measure.leg_fins(path)
    path.write_text(text.replace("NPs4 tp gp4", "* NPs4 tp gp4"))
    with pytest.raises(MeasureError, match="expected"):
        measure.leg_fins(path)
    path.write_text(text.replace(".subckt vco_stage", ".subckt ring_stage"))
    with pytest.raises(MeasureError, match="no vco_stage"):
        measure.leg_fins(path)


def test_line_weights_share_the_gain_by_fins():
    fins = measure.leg_fins(ROOT / "spice" / "vco.sp")
    # band 21 turns on bits 4, 2 and 0: 672 + 512 + 128 + 32 pmos fins, 336 + 256 + 64 + 16 nmos fins
    weights = measure.line_weights(fins, 21, 1.5e9, -2.5e9, 8e8)
    assert weights["wvbn"] == pytest.approx(1.5e9 * 336 / 672 / 8e8)
    assert weights["wgn4"] == pytest.approx(1.5e9 * 256 / 672 / 8e8)
    assert weights["wvbp"] == pytest.approx(-2.5e9 * 672 / 1344 / 8e8)
    assert weights["wgp0"] == pytest.approx(-2.5e9 * 32 / 1344 / 8e8)
    assert weights["wgn3"] == weights["wgn1"] == weights["wgp3"] == weights["wgp1"] == 0.0
    # a source on every nmos line at once gets the whole ring's gain
    assert sum(weights[f"w{line}"] for line in ["vbn"] + [f"gn{bit}" for bit in range(5)]) == \
        pytest.approx(1.5e9 / 8e8)
    assert sum(weights[f"w{line}"] for line in ["vbp"] + [f"gp{bit}" for bit in range(5)]) == \
        pytest.approx(-2.5e9 / 8e8)
    # band 0 leaves the base legs alone
    base = measure.line_weights(fins, 0, 1.5e9, -2.5e9, 8e8)
    assert base["wvbn"] == pytest.approx(1.5e9 / 8e8)
    assert all(base[f"wg{kind}{bit}"] == 0.0 for kind in "np" for bit in range(5))
    assert base["wvtn"] == base["wvtp"] == 0.0


def test_line_weights_take_the_tuning_gains_whole():
    fins = measure.leg_fins(ROOT / "spice" / "vco.sp")
    weights = measure.line_weights(fins, 21, 1.5e9, -2.5e9, 8e8, 6e8, -3e8)
    assert weights["wvtn"] == pytest.approx(0.75) and weights["wvtp"] == pytest.approx(-0.375)
    # the fixed lines keep their shares
    assert weights["wvbn"] == pytest.approx(1.5e9 * 336 / 672 / 8e8)
    with pytest.raises(MeasureError, match="pmos tuning gain"):
        measure.line_weights(fins, 21, 1.5e9, -2.5e9, 8e8, 6e8, float("inf"))


def test_leg_fins_leave_out_the_tuning_legs():
    fins = measure.leg_fins(ROOT / "spice" / "vco.sp")
    assert "vtp" not in fins and "vtn" not in fins


def test_line_weights_reject_bad_input():
    fins = measure.leg_fins(ROOT / "spice" / "vco.sp")
    with pytest.raises(MeasureError, match="Kv"):
        measure.line_weights(fins, 21, 1.5e9, -2.5e9, 0.0)
    with pytest.raises(MeasureError, match="nmos line gain"):
        measure.line_weights(fins, 21, float("nan"), -2.5e9, 8e8)
    with pytest.raises(MeasureError, match="band 32"):
        measure.line_weights(fins, 32, 1.5e9, -2.5e9, 8e8)


def step_edges(before, after, step, end, start=0.0):
    edges, time = [], start
    while time < end:
        edges.append(time)
        time += before if time < step else after
    return edges


@pytest.mark.parametrize("before,after", [(1.36e-9, 1.35e-9), (1.35e-9, 1.36e-9)])
def test_step_gain_known_answer_both_ways(before, after):
    edges = step_edges(before, after, 20e-9, 50e-9)
    gain, frequency = measure.step_gain(edges, 20e-9, 0.005, 1.36e-9, 2)
    assert frequency == pytest.approx(1 / before)
    assert gain == pytest.approx((1 / after - 1 / before) / 0.005, rel=1e-6)
    # Kv of a 1.36 to 1.35 ns step over 5 mV is about +1.09 GHz/V, the other way the same negative
    assert abs(gain) == pytest.approx(1.0893e9, rel=1e-3)
    assert (gain > 0) == (after < before)


def test_step_gain_fails_on_too_few_edges_or_no_step():
    edges = step_edges(1.36e-9, 1.35e-9, 20e-9, 25e-9)
    with pytest.raises(MeasureError, match="four needed"):
        measure.step_gain(edges, 20e-9, 0.005, 1.36e-9, 2)
    with pytest.raises(MeasureError, match="step of zero"):
        measure.step_gain(step_edges(1.36e-9, 1.35e-9, 20e-9, 50e-9), 20e-9, 0.0, 1.36e-9, 2)


def test_held_step_takes_the_step_that_reached_the_line():
    assert measure.held_step({"vbn": 0.00498, "vbp": 2e-5}, "vbn", 0.005) == pytest.approx(0.00498)
    assert measure.held_step({"vbn": -1e-5, "vbp": 0.00502}, "vbp", 0.005) == pytest.approx(0.00502)
    # a hold that let the line sag, or that moved the other line along, fails
    with pytest.raises(MeasureError, match="hold failed"):
        measure.held_step({"vbn": 0.0013, "vbp": 0.0}, "vbn", 0.005)
    with pytest.raises(MeasureError, match="hold failed"):
        measure.held_step({"vbn": 0.005, "vbp": -0.003}, "vbn", 0.005)
    # with the tuning lines, a step on one must leave the other three alone
    lines = {"vbn": 1e-5, "vbp": -2e-5, "vtn": 0.00497, "vtp": 3e-5}
    assert measure.held_step(lines, "vtn", 0.005) == pytest.approx(0.00497)
    with pytest.raises(MeasureError, match="vtp by 0.004 mV|hold failed"):
        measure.held_step(dict(lines, vtp=0.004), "vtn", 0.005)
    with pytest.raises(MeasureError, match="hold failed"):
        measure.held_step(dict(lines, vtn=0.004, vtp=0.005), "vtp", 0.005)


def test_line_steps_from_the_window_means():
    period = 1.36e-9
    times = [k * 1e-11 for k in range(6001)]
    table = {"time": times, "vbn": [0.48 + (0.005 if t > 20e-9 else 0.0) for t in times],
             "vbp": [0.26 - (0.002 if t > 40e-9 else 0.0) for t in times]}
    moved = measure.line_steps(table, 20e-9, period, 2)
    assert moved["vbn"] == pytest.approx(0.005, rel=1e-9) and moved["vbp"] == pytest.approx(0.0, abs=1e-12)
    moved = measure.line_steps(table, 40e-9, period, 2)
    assert moved["vbn"] == pytest.approx(0.0, abs=1e-12) and moved["vbp"] == pytest.approx(-0.002, rel=1e-9)


def test_line_agreement_takes_the_gain_and_fails_on_a_disagreement():
    assert measure.line_agreement(1.0332e-16, 1e-16) == pytest.approx(1.0164, rel=1e-4)
    # a hold left open in the held run gives line gains far below Kv, a broken vctrl step far above
    with pytest.raises(MeasureError, match="0.500 of the Kv"):
        measure.line_agreement(0.25e-16, 1e-16)
    with pytest.raises(MeasureError, match="2.000 of the Kv"):
        measure.line_agreement(4e-16, 1e-16)
    with pytest.raises(MeasureError, match="line deck noise"):
        measure.line_agreement(0.0, 1e-16)


def raw_text(names, rows):
    lines = ["Title: noise", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


RAW_NAMES = ["frequency", "inoise_spectrum", "onoise_n.xvco.nndf", "onoise_n.xvco.nndf_id",
             "onoise_n.xvco.nndf_1overf", "onoise_r.xbias.rref", "onoise_r.xbias.rref_thermal",
             "onoise_n.xvco.xst1.nps", "onoise_nncp", "onoise_spectrum"]


def raw_rows(total=None):
    rows = []
    for frequency, (dio, rref, stage, load) in ((1e3, (4e-8, 3e-8, 1e-9, 2e-10)), (1e6, (3e-9, 4e-9, 1e-9, 0.0))):
        out = math.sqrt(dio**2 + rref**2 + stage**2 + load**2) if total is None else total
        rows.append([frequency, out / 0.25, dio, dio * 0.6, dio * 0.8, rref, rref, stage, load, out])
    return rows


def test_read_noise_raw_squares_and_names_the_devices(tmp_path):
    path = tmp_path / "noise_line.raw"
    path.write_text(raw_text(RAW_NAMES, raw_rows()))
    frequencies, total, referred, devices = measure.read_noise_raw(path)
    assert frequencies == [1e3, 1e6]
    assert sorted(devices) == ["nncp", "xbias.rref", "xvco.nndf", "xvco.xst1.nps"]
    assert devices["xvco.nndf"] == pytest.approx([1.6e-15, 9e-18])
    assert total[1] == pytest.approx(9e-18 + 1.6e-17 + 1e-18)
    assert math.sqrt(total[0] / referred[0]) == pytest.approx(0.25)
    groups = measure.common_groups(devices)
    assert groups["fixed-line diodes"] == pytest.approx([1.6e-15, 9e-18])
    assert groups["bias block"] == pytest.approx([9e-16, 1.6e-17])
    assert groups["ring stages"] == pytest.approx([1e-18, 1e-18])
    assert groups["other loads"] == pytest.approx([4e-20, 0.0])
    assert "fixed current" not in groups


def test_read_noise_raw_fails_on_garbled_input(tmp_path):
    path = tmp_path / "noise_line.raw"
    with pytest.raises(MeasureError, match="not written"):
        measure.read_noise_raw(path)
    path.write_text(raw_text(RAW_NAMES, raw_rows(total=1e-7)))
    with pytest.raises(MeasureError, match="do not add up"):
        measure.read_noise_raw(path)
    path.write_text(raw_text(RAW_NAMES[:-1], [row[:-1] for row in raw_rows()]))
    with pytest.raises(MeasureError, match="no onoise_spectrum"):
        measure.read_noise_raw(path)
    path.write_text(raw_text(RAW_NAMES, raw_rows()).replace("4.000000000000000e-08", "garbled", 1))
    with pytest.raises(MeasureError, match="unreadable value"):
        measure.read_noise_raw(path)
    path.write_text(raw_text(RAW_NAMES, raw_rows())[:-40])
    with pytest.raises(MeasureError, match="values for"):
        measure.read_noise_raw(path)
    path.write_text("1e3 1e-9\n")
    with pytest.raises(MeasureError, match="not an ASCII raw file"):
        measure.read_noise_raw(path)


# ---- power bench -------------------------------------------------------------------------------------

def test_accumulator_carries():
    steps = power.accumulate(3 << 18, 4)
    assert steps == [(3 << 18, 0), (2 << 18, 1), (1 << 18, 1), (0, 1)]
    with pytest.raises(ValueError):
        power.accumulate(1 << 20, 1)


def test_schedule_orders_the_edges():
    period = 1.3563e-9
    plan = power.schedule(4.18e-9, period)
    assert plan["trel"] == pytest.approx(4.18e-9 - power.RELEASE_LEAD)
    assert plan["code_first"] == 511 - (power.F >> 11)
    assert plan["code_next"] == 511 - ((2 * power.F) >> 11)
    assert plan["modulus_first"] == power.N
    assert plan["div_next"] == pytest.approx(4.18e-9 + power.DIV_DELAY + power.N * period)
    assert plan["trel"] < plan["tfall"] < plan["ref_next"] < plan["tcode"]
    assert plan["div_next"] < plan["tmodulus"]
    start, stop = plan["window"]
    assert stop - start == pytest.approx(power.T_REF)
    assert start < plan["ref_next"] < stop
    # the delayed reference meets the divider edge
    delay = power.DTC_OFFSET + plan["code_first"] * power.T_VCO / 512
    assert plan["ref_next"] + delay == pytest.approx(plan["div_next"])
    assert plan["ref_next"] - plan["tfall"] == pytest.approx(power.T_REF / 2)
    with pytest.raises(ValueError, match="before the first divider edge"):
        power.schedule(30e-9, period, n=10)


def test_start_figures():
    times = [k * 1e-12 for k in range(6001)]
    outp = [0.7 if (t % 1.35e-9) < 0.675e-9 else 0.0 for t in times]
    last, period = power.start_figures({"time": times, "outp": outp}, 0.7)
    assert last == pytest.approx(4 * 1.35e-9, abs=1e-12)
    assert period == pytest.approx(1.35e-9, abs=1e-12)
    with pytest.raises(MeasureError, match="3 needed"):
        power.start_figures({"time": times[:3000], "outp": outp[:3000]}, 0.7)


def test_lock_voltage():
    assert power.lock_voltage([(0.28, 700e6), (0.34, 760e6)], 737.28e6) == pytest.approx(0.31728)
    with pytest.raises(MeasureError, match="outside"):
        power.lock_voltage([(0.28, 700e6), (0.34, 760e6)], 900e6)
    with pytest.raises(MeasureError, match="does not rise"):
        power.lock_voltage([(0.28, 760e6), (0.34, 700e6)], 737.28e6)


def test_block_power_over_one_cycle():
    times, pulses = square(38.46e-9, 0.1, 3, high=2e-3, step=10e-12)
    table = {"time": times}
    for block in power.BLOCKS:
        table[f"i_{block}"] = [1e-3] * len(times)
    table["i_vco"] = [12e-3 + value for value in pulses]
    found = power.block_power(table, (38.46e-9, 2 * 38.46e-9), 0.7)
    assert found["vco"] == pytest.approx(0.7 * 12.2e-3, rel=1e-3)
    assert found["bias"] == pytest.approx(0.7e-3)
    del table["i_dtc"]
    with pytest.raises(MeasureError, match="dtc"):
        power.block_power(table, (38.46e-9, 2 * 38.46e-9), 0.7)


# ---- bands that band search can select -------------------------------------------------------------

def test_count_window_of_the_channels():
    # T = 64 (N + F) / N: 67.216 at 491.52 MHz and 64.816 at 737.28 MHz
    low, high = measure.count_window(18, 948558)
    assert low == pytest.approx(67 / 67.2164, rel=1e-5)
    assert high == pytest.approx(1.01166, abs=1e-5)
    low, high = measure.count_window(28, 374261)
    assert low == pytest.approx(0.98742, abs=1e-5)
    assert high == pytest.approx(65 / 64.8157, rel=1e-4)
    # an integer word counts exactly 64 at the target
    assert measure.count_window(28, 0) == (1.0, 65 / 64)
    for n, fraction in ((0, 5), (28, -1), (28, 1 << 20), (28.0, 5), (28, "5")):
        with pytest.raises(MeasureError, match="channel word"):
            measure.count_window(n, fraction)


def spaced(ratios, target=737.28e6):
    """Band frequencies at vpre from ratios to the target, and the calls made."""
    calls = []

    def frequency_at(band):
        calls.append(band)
        if band not in ratios:
            raise MeasureError(f"band {band} not measured")
        return ratios[band] * target
    return frequency_at, calls


WINDOW_737 = (0.98742, 1.00284)


def test_selectable_bands_take_the_band_below_when_the_search_band_reads_fast():
    # band 21 is 1 % below the target, inside the 1.26 % window, so the search can drop to band 20
    frequency_at, _ = spaced({19: 0.94, 20: 0.965, 21: 0.99, 22: 1.02, 23: 1.05})
    chosen, others = measure.selectable_bands(frequency_at, 737.28e6, WINDOW_737, 21)
    assert chosen == [20, 21]
    assert set(others) == {19, 22}
    assert "band 20 always reads slow" in others[19]
    assert "always reads fast" in others[22]


def test_selectable_bands_take_the_band_above_when_it_reads_slow():
    # band 22 is 0.2 % above, inside the +0.28 % window; band 23 at +3 % always reads fast
    frequency_at, calls = spaced({20: 0.95, 21: 0.98, 22: 1.002, 23: 1.03})
    chosen, others = measure.selectable_bands(frequency_at, 737.28e6, WINDOW_737, 21)
    assert chosen == [21, 22]
    assert set(others) == {20, 23}
    # band 23 reads fast, so band 24 is never asked for
    assert 24 not in calls


def test_selectable_bands_at_the_ends_of_the_code():
    # band 0 is never tried, so it ends the search whenever band 1 can read fast
    frequency_at, calls = spaced({1: 1.05, 2: 1.10})
    chosen, others = measure.selectable_bands(frequency_at, 737.28e6, WINDOW_737, 0)
    assert chosen == [0] and list(others) == [1]
    assert 0 not in calls
    frequency_at, _ = spaced({29: 0.90, 30: 0.93, 31: 0.96})
    chosen, others = measure.selectable_bands(frequency_at, 737.28e6, WINDOW_737, 31)
    assert chosen == [31] and list(others) == [30]


def test_selectable_bands_fail_on_a_missing_band_or_a_bad_start():
    frequency_at, _ = spaced({21: 0.99, 22: 1.02})
    with pytest.raises(MeasureError, match="band 20 not measured"):
        measure.selectable_bands(frequency_at, 737.28e6, WINDOW_737, 21)
    frequency_at, _ = spaced({20: 0.95, 21: 1.01, 22: 1.02})
    with pytest.raises(MeasureError, match="cannot be selected"):
        measure.selectable_bands(frequency_at, 737.28e6, WINDOW_737, 21)
    with pytest.raises(MeasureError, match="outside"):
        measure.selectable_bands(frequency_at, 737.28e6, WINDOW_737, 32)
    # band 21 inside both margins, so its neighbours are read, and band 22 runs slower than band 21
    frequency_at, _ = spaced({20: 0.97, 21: 1.0, 22: 0.999})
    with pytest.raises(MeasureError, match="does not run faster"):
        measure.selectable_bands(frequency_at, 737.28e6, WINDOW_737, 21)


def segmented(gains=(537e6, 774e6, 812e6), knees=(0.30, 0.40), at=0.30, hertz=700e6):
    """A band that tunes on three straight segments, and the voltages asked for."""
    asked = []

    def frequency(vctrl):
        low, mid, high = gains
        if vctrl <= knees[0]:
            return hertz + low * (vctrl - at)
        if vctrl <= knees[1]:
            return hertz + mid * (vctrl - at)
        return hertz + mid * (knees[1] - at) + high * (vctrl - knees[1])

    def frequencies_at(levels):
        asked.extend(levels)
        return [frequency(level) for level in levels]
    return frequencies_at, asked, frequency


def test_lock_point_takes_the_gain_of_its_own_segment():
    frequencies_at, asked, frequency = segmented()
    target = frequency(0.348)
    # a chord of 812 MHz/V from far away puts the first pair off the lock voltage
    vctrl, gain, centre, points = measure.lock_point(frequencies_at, target, 0.33)
    assert vctrl == pytest.approx(0.348, abs=1e-6)
    assert gain == pytest.approx(774e6)
    assert abs(centre - vctrl) <= 0.003
    assert len(points) == len(asked) == 4
    # below the first knee the gain is that of the lower segment
    vctrl, gain, _, _ = measure.lock_point(frequencies_at, frequency(0.26), 0.262)
    assert gain == pytest.approx(537e6) and vctrl == pytest.approx(0.26)


def test_lock_point_outside_the_range_shows_it_at_the_end():
    frequencies_at, asked, frequency = segmented()
    vctrl, gain, centre, _ = measure.lock_point(frequencies_at, frequency(0.50), 0.55)
    assert centre == 0.45 and vctrl == pytest.approx(0.50)
    assert min(asked) == pytest.approx(0.44) and max(asked) == pytest.approx(0.46)
    vctrl, _, centre, _ = measure.lock_point(frequencies_at, frequency(0.15), 0.10)
    assert centre == 0.20 and vctrl == pytest.approx(0.15)


def test_lock_point_fails_on_a_falling_band_or_no_convergence():
    with pytest.raises(MeasureError, match="does not rise"):
        measure.lock_point(lambda levels: [800e6 - 100e6 * level for level in levels], 770e6, 0.3)
    # a gain that swings with the voltage keeps the pair from settling
    wobble = lambda levels: [700e6 + 1e9 * level + 3e7 * math.sin(level * 900) for level in levels]  # noqa: E731
    with pytest.raises(MeasureError, match="rounds"):
        measure.lock_point(wobble, 700e6 + 1e9 * 0.33, 0.30, rounds=1)


def test_bias_settle_from_the_cold_ramp_takes_the_later_of_ok_and_the_current():
    times = [k * 1e-8 for k in range(401)]
    # the pump bias comes within 2 % at 0.98 us, ok rises at 1.6 us
    current = [10e-6 * min(t / 1e-6, 1.0) for t in times]
    table = {"time": times, "icp": current, "vpre": [min(t / 1.2e-6, 1.0) * 0.32 for t in times],
             "ok": [0.7 if t >= 1.6e-6 else 0.0 for t in times]}
    found = measure.bias_figures(table, 0.7)
    assert found["BIAS_CURRENT_SETTLE"] == pytest.approx(0.98e-6, abs=1e-8)
    assert found["BIAS_OK"] == pytest.approx(1.6e-6, abs=2e-8)
    assert found["BIAS_SETTLE"] == found["BIAS_OK"]
    # ok first, the current later
    table["ok"] = [0.7 if t >= 0.5e-6 else 0.0 for t in times]
    assert measure.bias_figures(table, 0.7)["BIAS_SETTLE"] == pytest.approx(0.98e-6, abs=1e-8)
    table["ok"] = [0.0] * len(times)
    with pytest.raises(MeasureError, match="ok never rises"):
        measure.bias_figures(table, 0.7)
    table["ok"] = [0.7 if t >= 0.5e-6 else 0.0 for t in times]
    del table["vpre"]
    with pytest.raises(KeyError):
        measure.bias_figures(table, 0.7)


# ---- runs that stop on the time step ---------------------------------------------------------------

class TriedSession(measure.Session):
    """A session whose simulate stops on the time step for the first `stops` option sets."""

    def __init__(self, folder, stops, said="doAnalyses: TRAN:  Timestep too small; time = 3.6e-08"):
        self.folder, self.stops, self.said, self.options = Path(folder), stops, said, []

    def simulate(self, name, text, minutes=30):
        self.options.append(text.splitlines()[1])
        if len(self.options) <= self.stops:
            (self.folder / f"{name}.log").write_text(self.said)
            raise spicerun.SpiceError(f"{name}: {self.said}")
        return "ran"


DECK = "* deck\n.option method=trap chgtol=1e-17\nR1 a 0 1\n.end\n"


def test_tried_runs_take_the_later_options_in_order(tmp_path):
    session = TriedSession(tmp_path, stops=2)
    assert session.simulate_tried("step", DECK, ("method=trap a=1", "method=gear a=2", "rshunt=1e11")) == "ran"
    assert session.options == [".option method=trap a=1", ".option method=gear a=2", ".option rshunt=1e11"]
    assert (tmp_path / "step-0.log").exists() and (tmp_path / "step-1.log").exists()


def test_tried_runs_raise_past_the_last_options_or_on_another_error(tmp_path):
    with pytest.raises(spicerun.SpiceError, match="Timestep too small"):
        TriedSession(tmp_path, stops=3).simulate_tried("step", DECK, ("a=1", "a=2"))
    other = TriedSession(tmp_path, stops=1, said="Error: no such vector v(outp)")
    with pytest.raises(spicerun.SpiceError, match="no such vector"):
        other.simulate_tried("step", DECK, ("a=1", "a=2"))
    assert other.options == [".option a=1"]
    with pytest.raises(MeasureError, match="no .option line"):
        TriedSession(tmp_path, stops=0).simulate_tried("step", "* deck\nR1 a 0 1\n", ("a=1",))


def test_common_groups_place_the_filtered_bias_devices():
    names = {"xvco.nndf": "fixed-line diodes", "xvco.rfn": "fixed-line filters", "xvco.npbyp": "fixed-line filters",
             "xvco.nndt": "tuning diodes", "xvco.nnvi3": "V-to-I", "xvco.rdeg0": "V-to-I", "xvco.nnsw": "V-to-I",
             "xvco.npvm": "V-to-I", "xvco.npfm": "fixed current", "xvco.xsw2.nnpass": "band switches",
             "xvco.cdn": "other loads"}
    for device, group in names.items():
        groups = measure.common_groups({device: [1.0, 2.0]})
        assert list(groups) == [group], device


def test_vctrl_path_gives_back_the_step_kv():
    # vctrl moves only the tuning lines; with the lines' own gains the weighted sum that the line deck
    # builds must move by exactly one volt a volt when the gains add up to the vctrl step's Kv
    fins = measure.leg_fins(ROOT / "spice" / "vco.sp")
    gain_tn, gain_tp, kv = 4.3e8, -6.1e8, 8.5e8
    move_tn = 0.55
    move_tp = (kv - gain_tn * move_tn) / gain_tp
    weights = measure.line_weights(fins, 22, 1.7e9, -2.5e9, kv, gain_tn, gain_tp)
    assert weights["wvtn"] * move_tn + weights["wvtp"] * move_tp == pytest.approx(1.0, rel=1e-12)
    # a Kv twice the lines' own sum reads as a gain of a half
    halved = measure.line_weights(fins, 22, 1.7e9, -2.5e9, 2 * kv, gain_tn, gain_tp)
    assert halved["wvtn"] * move_tn + halved["wvtp"] * move_tp == pytest.approx(0.5, rel=1e-12)
