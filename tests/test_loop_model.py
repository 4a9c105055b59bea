import math
import re
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import loop  # noqa: E402

PS = 1e-12


# step agreement

def test_step_disagreement_known_answer():
    run = [300 * PS, 200 * PS, 100 * PS, -40 * PS]
    model = [300 * PS, 212 * PS, 95 * PS, -30 * PS, 7 * PS]
    share, worst = loop.step_disagreement(run, model)
    # 12 ps at cycle 1 over the 300 ps peak; the model's fifth cycle has no partner and is left out
    assert share == pytest.approx(4.0, abs=1e-9) and worst == 1


@pytest.mark.parametrize("at", [0, 3])
def test_step_disagreement_worst_in_either_order_and_sign(at):
    run = [250 * PS, -100 * PS, 50 * PS, 20 * PS]
    model = list(run)
    model[at] -= 30 * PS
    model[3 - at] += 10 * PS
    share, worst = loop.step_disagreement(run, model)
    assert share == pytest.approx(12.0, abs=1e-9) and worst == at


def test_step_disagreement_scales_by_the_settling_run():
    # a model with twice the response is 100 % off, while the run against such a model is 50 % off
    run = [200 * PS, 100 * PS]
    model = [400 * PS, 200 * PS]
    assert loop.step_disagreement(run, model)[0] == pytest.approx(100.0)
    assert loop.step_disagreement(model, run)[0] == pytest.approx(50.0)
    # a negative peak counts by its size
    assert loop.step_disagreement([-200 * PS, 10 * PS], [-190 * PS, 10 * PS])[0] == pytest.approx(5.0)


@pytest.mark.parametrize("run, model, message", [
    ([], [1e-12], "no time errors"),
    ([1e-12, 2e-12], [1e-12], "gives 1 cycles"),
    ([1e-12, float("nan")], [1e-12, 1e-12], "not finite"),
    ([1e-12, 1e-12], [1e-12, float("inf")], "not finite"),
    ([1e-12, "x"], [1e-12, 1e-12], "not numbers"),
    ([1e-12, None], [1e-12, 1e-12], "not numbers"),
    ([0.0, 0.0], [1e-12, 1e-12], "all zero"),
])
def test_step_disagreement_fails_on_bad_input(run, model, message):
    with pytest.raises(ValueError, match=message):
        loop.step_disagreement(run, model)


# pump, oscillator and model figures

def test_pump_figures_known_answer():
    found = {"iup": 66e-6, "idn": 60e-6, "r1_ohm": 2.5e3, "c1_f": 390e-12, "c2_f": 26e-12}
    figures = loop.pump_figures(found)
    assert figures["ICP_STEP"] == pytest.approx(63e-6 / (loop.ICP_CODE + 1))
    # up above down gives a positive mismatch
    assert figures["CP_MISMATCH"] == pytest.approx(6 / 63)
    assert loop.pump_figures({**found, "iup": 60e-6, "idn": 66e-6})["CP_MISMATCH"] == pytest.approx(-6 / 63)
    assert (figures["R1"], figures["C1"], figures["C2"]) == (2.5e3, 390e-12, 26e-12)


@pytest.mark.parametrize("key, value", [("iup", -60e-6), ("idn", 0.0), ("r1_ohm", 0.0), ("c2_f", -1e-12)])
def test_pump_figures_fail_on_bad_values(key, value):
    found = {"iup": 66e-6, "idn": 60e-6, "r1_ohm": 2.5e3, "c1_f": 390e-12, "c2_f": 26e-12}
    with pytest.raises(ValueError):
        loop.pump_figures({**found, key: value})


def test_fit_pump_fails_on_a_missing_measure(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    said = "iup = 6.6e-05\nr1_ohm = 2500\nc1_f = 3.9e-10\nc2_f = 2.6e-11\n"
    monkeypatch.setattr(loop, "run", lambda deck, folder, name, minutes=30: (said, 1.0))
    with pytest.raises(loop.SpiceError, match="idn"):
        loop.fit_pump(header, tmp_path / "cells", tmp_path, 0.31, [])
    monkeypatch.setattr(loop, "run", lambda deck, folder, name, minutes=30: (said + "idn = 6.0e-05\n", 1.0))
    figures, cpu = loop.fit_pump(header, tmp_path / "cells", tmp_path, 0.31, [])
    assert figures["ICP_STEP"] == pytest.approx(63e-6 / (loop.ICP_CODE + 1)) and cpu == 1.0


def test_pump_deck_holds_the_settling_codes(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    deck = loop.pump_deck(header, tmp_path / "cells", 0.3125, [])
    # code 5 is 00101 and trim 16 is 10000, MSB first
    levels = dict(re.findall(r"^V(icp\d|trim\d) \S+ 0 (\S+)$", deck, re.M))
    assert [levels[f"icp{bit}"] for bit in range(4, -1, -1)] == ["0", "0", "{vdd}", "0", "{vdd}"]
    assert [levels[f"trim{bit}"] for bit in range(4, -1, -1)] == ["{vdd}", "0", "0", "0", "0"]
    assert re.search(r"^Vc vctrl 0 0\.3125$", deck, re.M)
    assert "behav_cp" not in deck
    assert "behav_cp" in loop.pump_deck(header, tmp_path / "cells", 0.3125, ["cp"])


def test_segment_gain():
    points, freqs = [0.30, 0.35], [728.6e6, 769.4e6]
    assert loop.segment_gain(points, freqs, 0.311) == pytest.approx(816e6)
    assert loop.segment_gain([0.2, 0.3, 0.4], [600e6, 700e6, 850e6], 0.35) == pytest.approx(1.5e9)
    with pytest.raises(ValueError, match="outside"):
        loop.segment_gain(points, freqs, 0.36)


def model_figures():
    pump = {"ICP_STEP": 10.6e-6, "CP_MISMATCH": 0.0033, "R1": 2.5e3, "C1": 390e-12, "C2": 26e-12}
    return dict(corner="tt", band=22, points=[0.30, 0.35], freqs=[728.6e6, 769.4e6], lock_vctrl=0.3106,
                pump=pump, mmd_delay=124.1e-12, gain=150, span=1356.5e-12, dtc_low=250.4e-12)


def test_model_params_known_answers():
    text = loop.model_params(**model_figures())
    scalars = {name: float(value) for name, value in
               re.findall(r"^localparam real (\w+) = (\S+);$", text, re.M)}
    arrays = {name: [float(value) for value in body.split(",")] for name, body in
              re.findall(r"^real (\w+) \[0:\d+\] = '\{(.*)\};$", text, re.M)}
    assert scalars["DTC_CELL_AT_GAIN0"] + 150 * scalars["DTC_CELL_SLOPE"] == pytest.approx(1356.5e-12 / 15.96875)
    assert scalars["DTC_OFFSET"] == pytest.approx(250.4e-12)
    assert scalars["VPRE"] == scalars["VCTRL_REF"] == pytest.approx(0.3106)
    assert scalars["ICP_STEP"] == pytest.approx(10.6e-6) and scalars["DIV_DELAY"] == pytest.approx(124.1e-12)
    assert len(arrays["BAND_KV"]) == 32 and arrays["BAND_KV"][22] == pytest.approx(816e6)
    assert arrays["BAND_F0"][22] == pytest.approx(loop.FVCO)
    assert arrays["DTC_TAP_ERR"] == [0.0] * 16


@pytest.mark.parametrize("key, value", [("span", 0.0), ("dtc_low", -1e-12), ("lock_vctrl", 0.2),
                                        ("mmd_delay", float("nan"))])
def test_model_params_fail_on_bad_figures(key, value):
    with pytest.raises(ValueError):
        loop.model_params(**{**model_figures(), key: value})


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not installed")
def test_model_step_against_itself_and_a_damped_copy(tmp_path, monkeypatch):
    """The model's step at the tt fits, compared with itself and with a copy damped over the cycles."""
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    figures = model_figures()
    fits = (22, figures["points"], figures["freqs"], figures["mmd_delay"], 150, figures["span"],
            figures["span"] + figures["dtc_low"])
    errors = [288 * PS] + [0.0] * 24
    share, worst, model, cpu = loop.model_step(tmp_path, fits, figures["pump"], errors)
    # the first cycle carries the whole step, and the loop pulls the error through zero within 25 cycles
    assert model[0] == pytest.approx(288 * PS, abs=10 * PS)
    assert min(model[:25]) < -10 * PS and cpu > 0
    assert loop.step_disagreement(model[:25], model)[0] == 0
    damped = [error * math.exp(-index / 40) for index, error in enumerate(model[:25])]
    assert loop.step_disagreement(damped, model)[0] > 1


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not installed")
def test_ideal_model_holds_the_exact_range_and_no_mismatch(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    figures = model_figures()
    fits = (22, figures["points"], figures["freqs"], figures["mmd_delay"], 150, figures["span"],
            figures["span"] + figures["dtc_low"])
    response, cpu = loop.model_response(tmp_path, fits, figures["pump"], 288 * PS, 25, ideal=True, name="ideal")
    text = (tmp_path / "ideal" / "params.svh").read_text()
    scalars = {name: float(value) for name, value in re.findall(r"^localparam real (\w+) = (\S+);$", text, re.M)}
    cell = scalars["DTC_CELL_AT_GAIN0"] + 150 * scalars["DTC_CELL_SLOPE"]
    assert cell * loop.DTC_CELLS_IN_RANGE == pytest.approx(loop.TVCO * 511 / 512, rel=1e-6)
    assert scalars["CP_MISMATCH"] == 0.0
    assert len(response) == 25 and response[0] == pytest.approx(288 * PS, abs=2 * PS) and cpu > 0
    # the ideal DTC leaves no sawtooth, so the tail is smooth from cycle to cycle
    assert max(abs(b - a) for a, b in zip(response[15:], response[16:])) < 10 * PS


# DTC fit against the ideal loop

def sampled_loop(cycles, first_error, gain_error, offset, codes, proportional=0.3, integral=0.04):
    """Time errors of a sampled type II loop whose reference edges carry a DTC with a range error, and
    whose pump balances at offset."""
    errors, phase, path = [], 0.0, 0.0
    for index in range(cycles):
        error = first_error + gain_error * codes[index] * loop.TVCO / 512 - phase
        errors.append(error)
        path += integral * (error - offset)
        phase += proportional * (error - offset) + path
    return errors


def accumulator(cycles):
    return [511 - ((index * loop.F % loop.WORD) >> 11) for index in range(cycles)]


def fit_case(gain_error, offset, cycles=25, first_error=288 * PS, **loop_figures):
    codes = accumulator(cycles)
    run = sampled_loop(cycles, first_error, gain_error, offset, codes, **loop_figures)
    # the ideal model answers a step of the run's first error
    ideal = sampled_loop(cycles, run[0], 0.0, 0.0, codes, **loop_figures)
    return loop.dtc_fit(run, ideal, codes)


def test_sampled_loop_settles_with_an_undershoot():
    errors = sampled_loop(60, 288 * PS, 0.0, 0.0, accumulator(60))
    assert errors[0] == 288 * PS and min(errors) < -20 * PS and abs(errors[-1]) < 10 * PS


@pytest.mark.parametrize("gain_error, offset", [(0.01, 3 * PS), (-0.01, -3 * PS), (0.01, -3 * PS),
                                                (-0.004, 12 * PS), (0.0, 0.0)])
def test_dtc_fit_gives_back_range_error_and_offset(gain_error, offset):
    found_gain, found_offset, rms = fit_case(gain_error, offset)
    assert found_gain == pytest.approx(gain_error, abs=1e-6)
    assert found_offset == pytest.approx(offset, abs=0.01 * PS)
    assert rms < 0.01 * PS


def test_dtc_fit_holds_for_another_loop_and_step():
    found_gain, found_offset, _ = fit_case(0.02, 5 * PS, cycles=20, first_error=-150 * PS, proportional=0.2,
                                           integral=0.02)
    assert found_gain == pytest.approx(0.02, abs=1e-6) and found_offset == pytest.approx(5 * PS, abs=0.01 * PS)


def test_dtc_fit_against_the_bare_delays_would_miss():
    # without the loop's answer to the code pattern and to the offset, the 1 % and 3 ps come back wrong
    codes = accumulator(25)
    run = sampled_loop(25, 288 * PS, 0.01, 3 * PS, codes)
    ideal = sampled_loop(25, run[0], 0.0, 0.0, codes)
    rows = [(code * loop.TVCO / 512, 1.0, r - m) for code, r, m in zip(codes[3:], run[3:], ideal[3:])]
    mean_x = sum(x for x, _, _ in rows) / len(rows)
    mean_y = sum(y for _, _, y in rows) / len(rows)
    slope = sum((x - mean_x) * (y - mean_y) for x, _, y in rows) / sum((x - mean_x) ** 2 for x, _, _ in rows)
    assert abs(mean_y - slope * mean_x - 3 * PS) > 1 * PS
    assert loop.dtc_fit(run, ideal, codes)[1] == pytest.approx(3 * PS, abs=0.01 * PS)


def test_dtc_fit_rms_shows_what_the_fit_leaves():
    codes = accumulator(25)
    run = sampled_loop(25, 288 * PS, 0.01, 3 * PS, codes)
    ideal = sampled_loop(25, run[0], 0.0, 0.0, codes)
    run = [error + (2 * PS if index % 2 else -2 * PS) for index, error in enumerate(run)]
    _, _, rms = loop.dtc_fit(run, ideal, codes)
    assert 1 * PS < rms < 2.1 * PS


def clean_fit_input():
    codes = accumulator(25)
    run = sampled_loop(25, 288 * PS, 0.01, 3 * PS, codes)
    return run, sampled_loop(25, run[0], 0.0, 0.0, codes), codes


@pytest.mark.parametrize("change, message", [
    (lambda run, ideal, codes: (run[:14], ideal, codes), "leave 11 after cycle 3, 12 needed"),
    (lambda run, ideal, codes: (run, ideal[:20], codes), "20 model cycles"),
    (lambda run, ideal, codes: (run, ideal, codes[:20]), "20 codes"),
    (lambda run, ideal, codes: (run[:5] + [float("nan")] + run[6:], ideal, codes), "not finite"),
    (lambda run, ideal, codes: (run, ideal[:3] + ["x"] + ideal[4:], codes), "not numbers"),
    (lambda run, ideal, codes: (run, ideal, codes[:4] + [512] + codes[5:]), "outside 0 to 511"),
    (lambda run, ideal, codes: (run, ideal, codes[:4] + [3.5] + codes[5:]), "outside 0 to 511"),
    (lambda run, ideal, codes: ([0.0] + run[1:], ideal, codes), "without a time error"),
    (lambda run, ideal, codes: (run, ideal, [300] * 25), "move too little"),
])
def test_dtc_fit_fails_on_missing_or_garbled_input(change, message):
    with pytest.raises(ValueError, match=message):
        loop.dtc_fit(*change(*clean_fit_input()))


# run schedule

def test_first_settled_known_answer():
    # the drift sets the stop here: the last ten lie within 80 ps from 12 cycles on, but the drift is
    # -17 ps at 16 cycles, inside 20 ps and outside 16, and -5 ps at 17
    errors = [200 * PS, 150 * PS] + [60 * PS] * 5 + [-5 * PS] * 5 + [-10 * PS] * 10
    assert loop.first_settled(errors, margin=0.8) == 17
    assert loop.first_settled(errors, margin=1.0) == 16
    assert loop.first_settled(errors) == loop.first_settled(errors, margin=loop.STOP_MARGIN)


@pytest.mark.parametrize("late", [0, 1])
def test_first_settled_waits_for_both_rows(late):
    # one case is held back by a large error at cycle 5 until 16 cycles, the other by a drift of 20 and
    # 25 ps until 12 cycles
    errors = [0.0] * 30
    if late:
        errors[5] = 95 * PS
    else:
        errors[6:11] = [-25 * PS] * 5
    assert loop.first_settled(errors) == (16 if late else 12)


def test_first_settled_fails_when_never_settled():
    with pytest.raises(ValueError, match="do not settle"):
        loop.first_settled([300 * PS - index * PS for index in range(30)])
    with pytest.raises(ValueError, match="not numbers"):
        loop.first_settled([0.0] * 10 + [None])


def test_run_schedule_from_the_ideal_model(tmp_path, monkeypatch):
    asked = {}

    def response(folder, fits, pump, size, cycles, ideal=False, name="model_step"):
        asked.update(size=size, cycles=cycles, ideal=ideal)
        return [size * 0.9 ** index for index in range(cycles)], 0.5

    monkeypatch.setattr(loop, "model_response", response)
    first, cpu = loop.run_schedule(tmp_path, None, None)
    # 300 ps x 0.9^k falls inside 90 ps from k = 12 (22 cycles), but the drift holds 18 ps only from 27
    assert loop.STOP_MARGIN == 0.9
    assert (first, cpu) == (27, 0.5)
    assert asked == {"size": loop.INITIAL_ERROR, "cycles": loop.RUN_LIMIT, "ideal": True}

    monkeypatch.setattr(loop, "model_response", lambda *args, **kwargs: ([0.0] * loop.RUN_LIMIT, 0.1))
    assert loop.run_schedule(tmp_path, None, None)[0] == loop.FIT_FROM + loop.FIT_CYCLES

    monkeypatch.setattr(loop, "model_response", lambda *args, **kwargs: ([300 * PS] * loop.RUN_LIMIT, 0.1))
    assert loop.run_schedule(tmp_path, None, None)[0] == loop.RUN_LIMIT
