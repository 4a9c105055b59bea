import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import dtc  # noqa: E402

CELL, FINE_SCALE, POINTER, FIRST = 150.0, 151.7, 38.0, 170.0


def ramp(times, start, stop, low=0.0, high=0.7):
    """A signal that rises linearly from low to high between start and stop."""
    out = []
    for t in times:
        if t <= start:
            out.append(low)
        elif t >= stop:
            out.append(high)
        else:
            out.append(low + (high - low) * (t - start) / (stop - start))
    return out


def model_records(codes, pointer=None, fine_scale=FINE_SCALE, swap=None):
    """Edge records (s) of an ideal DTC: tap k at FIRST + k * CELL, a pointer and a linear fine stage.

    pointer maps a tap to its own pointer delay in ps; swap is a pair of taps whose pointer devices
    read each other's tap.
    """
    pointer = pointer or {}
    records = []
    for code in codes:
        tap, bit = divmod(code, 32)
        times = {f"tap{k}": FIRST + k * CELL for k in range(17)}
        read = tap
        if swap and tap in swap:
            read = swap[1] if tap == swap[0] else swap[0]
        fin = times[f"tap{read}"] + pointer.get(tap, POINTER)
        out = fin + 155.0 + bit * fine_scale / 32
        record = {name: value * 1e-12 for name, value in times.items()}
        record.update(fin=fin * 1e-12, out=out * 1e-12)
        records.append(record)
    return records


# edges


def test_edge_record_takes_each_node_after_its_own_reference_edge():
    refs = [1e-9, 6e-9]
    nodes = {"out": [1.4e-9, 8.9e-9], "fin": [1.2e-9, 8.1e-9]}
    records = dtc.edge_record(refs, nodes, [0, 511])
    assert records[0]["out"] == pytest.approx(0.4e-9) and records[1]["out"] == pytest.approx(2.9e-9)
    assert records[1]["fin"] == pytest.approx(2.1e-9)


def test_edge_record_fails_on_a_missing_or_extra_edge():
    with pytest.raises(ValueError, match="out after reference edge 1"):
        dtc.edge_record([1e-9, 6e-9], {"out": [1.4e-9]}, [0, 511])
    with pytest.raises(ValueError):
        dtc.edge_record([1e-9, 6e-9], {"out": [1.4e-9, 1.5e-9, 6.3e-9]}, [0, 511])
    with pytest.raises(ValueError, match="2 reference edges for 3 codes"):
        dtc.edge_record([1e-9, 6e-9], {"out": [1.4e-9, 6.3e-9]}, [0, 33, 511])


# transfer

def test_sweep_reaches_every_tap_and_fine_code_from_code_0_and_full_code():
    codes = dtc.SWEEP
    assert len(codes) == 32 and codes[:2] == (0, 511)
    assert {c // 32 for c in codes} == set(range(16))
    assert sorted(c % 32 for c in codes) == list(range(32))


def test_transfer_of_an_ideal_dtc():
    codes = dtc.SWEEP
    result = dtc.transfer(codes, model_records(codes))
    # range: 15 cells plus 31/32 of the fine full scale
    assert result["range_ns"] == pytest.approx((15 * CELL + 31 * FINE_SCALE / 32) / 1000)
    assert result["cell_ps"] == pytest.approx(CELL)
    assert result["cell_sigma_pct"] == pytest.approx(0, abs=1e-9)
    assert result["line_ns"] == pytest.approx(16 * CELL / 1000)
    assert result["fine_full_scale_ps"] == pytest.approx(FINE_SCALE)
    assert len(result["steps"]) == 511
    assert min(result["fine_steps"]) == pytest.approx(FINE_SCALE / 32)
    # the boundary step is the cell less 31/32 of the fine full scale
    assert result["boundaries"] == pytest.approx([CELL - 31 * FINE_SCALE / 32] * 15)
    assert result["synthesis_check_ps"] == pytest.approx(0, abs=1e-6)


def test_transfer_adds_each_taps_own_pointer_delay():
    codes = dtc.SWEEP
    result = dtc.transfer(codes, model_records(codes, pointer={4: POINTER + 2.0}))
    # tap 4 is 2 ps late: the boundary into it grows and the one out of it shrinks
    assert result["boundaries"][3] == pytest.approx(CELL - 31 * FINE_SCALE / 32 + 2.0)
    assert result["boundaries"][4] == pytest.approx(CELL - 31 * FINE_SCALE / 32 - 2.0)
    assert result["pointer_spread_ps"] == pytest.approx(2.0)


def test_transfer_sees_swapped_taps_as_a_negative_step():
    codes = dtc.SWEEP
    result = dtc.transfer(codes, model_records(codes, swap=(7, 8)))
    # tap 7 reads tap 8 a cell late, and tap 8 reads tap 7 a cell early
    boundary = CELL - 31 * FINE_SCALE / 32
    assert min(result["steps"]) == pytest.approx(boundary - 2 * CELL)
    assert max(result["steps"]) == pytest.approx(boundary + CELL)


def test_transfer_needs_every_tap_and_fine_code():
    codes = tuple(c for c in dtc.SWEEP if c // 32 != 9)
    with pytest.raises(ValueError, match="tap 9"):
        dtc.transfer(codes, model_records(codes))
    codes = dtc.SWEEP
    with pytest.raises(ValueError):
        dtc.transfer(codes, model_records(codes)[:-1])
    records = model_records(codes)
    del records[5]["fin"]
    with pytest.raises(KeyError):
        dtc.transfer(codes, records)


# worst over seeds and trim

def test_worst_picks_in_both_orders():
    assert dtc.worst({1: 2.41, 2: 2.43}, min) == (2.41, 1)
    assert dtc.worst({1: 2.43, 2: 2.41}, min) == (2.41, 2)
    assert dtc.worst({1: 5.2, 2: 4.9}, max) == (5.2, 1)
    assert dtc.worst({1: 4.9, 2: 5.2}, max) == (5.2, 2)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        dtc.worst({}, max)


def line(code, fixed=0.29, slope=180.0, pole=dtc.POLE):
    """Line delay in ns of a DTC whose DAC current falls to zero at code pole."""
    return fixed + slope / (pole - code)


def test_line_model_recovers_both_parts_in_either_order():
    assert dtc.line_model({216: line(216), 224: line(224)}) == pytest.approx((0.29, 180.0))
    assert dtc.line_model({224: line(224), 200: line(200)}) == pytest.approx((0.29, 180.0))


def test_line_model_rejects_probes_that_do_not_rise():
    with pytest.raises(ValueError):
        dtc.line_model({216: 2.5, 224: 2.4})
    with pytest.raises(ValueError):
        dtc.line_model({216: 2.4})


def search(first, **shape):
    """Probes of a trim search on a model line, and the code it stops at."""
    probes, code = {}, first
    while code is not None:
        assert len(probes) < 8
        probes[code] = line(code, **shape)
        code = dtc.next_probe(probes)
    return probes, dtc.bracket(probes)


def test_search_stops_on_two_adjacent_codes_around_the_aim():
    for first in (150, 216, 250):
        probes, (low, high) = search(first)
        assert high - low == 1 and line(low) < dtc.LINE_AIM_NS <= line(high)
        assert len(probes) <= 4


def test_search_holds_when_the_model_pole_is_wrong():
    shape = {"fixed": 0.5, "slope": 120.0, "pole": 275.0}
    probes, (low, high) = search(200, **shape)
    assert high - low == 1
    assert line(low, **shape) < dtc.LINE_AIM_NS <= line(high, **shape)


def test_search_stops_at_gain_0_when_it_already_reaches():
    probes, (low, high) = search(216, fixed=2.5)
    assert high == 0 and low is None


def test_search_fails_when_no_code_reaches():
    with pytest.raises(ValueError, match="no gain code"):
        search(216, slope=20.0)


def test_bracket_picks_the_codes_next_to_the_aim():
    probes = {200: 2.2, 210: 2.35, 212: 2.41, 220: 2.6}
    assert dtc.bracket(probes, 2.4) == (210, 212)
    assert dtc.bracket({200: 2.2}, 2.4) == (200, None)
    assert dtc.bracket({220: 2.6}, 2.4) == (None, 220)


def test_deck_sets_the_seed_first_and_the_gain_and_stop():
    text = dtc.deck("header.spice", "cells.spice", 4, "w.txt", 201, 7.8e-9)
    assert text.index(".option seed=4") < text.index(".include header.spice")
    assert ".param gain=201 tstop=7.800000e-09" in text
    assert text.index(".include cells.spice") < text.index(f".include {dtc.TESTBENCH}")
    assert "v(xdtc.tap15)" in text and "v(tap16)" in text and "wrdata w.txt" in text


def test_deck_takes_klu_unless_told_not_to():
    assert ".option klu" in dtc.deck("h.spice", "c.spice", 1, "w.txt", 0, 7.8e-9)
    assert "klu" not in dtc.deck("h.spice", "c.spice", 1, "w.txt", 0, 7.8e-9, klu=False)
    options = [line for line in dtc.TESTBENCH.read_text().splitlines() if line.startswith(".option")]
    assert options and not any("klu" in line for line in options)


def test_a_failed_operating_point_runs_once_more_without_klu(monkeypatch, tmp_path):
    decks = []

    def fake_run(text, folder, name, minutes=30):
        decks.append(text)
        if ".option klu" in text:
            (tmp_path / f"{name}.log").write_text("Error: The operating point could not be simulated successfully.\n")
            raise dtc.spicerun.SpiceError(f"{name}: Error")
        return "Total analysis time (seconds) = 12.5\n", 12.5

    monkeypatch.setattr(dtc.spicerun, "run", fake_run)
    monkeypatch.setattr(dtc.spicerun, "read_table", lambda path, columns: (_ for _ in ()).throw(ValueError("stop here")))
    seed = dtc.Seed("h.spice", "c.spice", tmp_path, 0.7, 2, 219)
    with pytest.raises(ValueError, match="stop here"):
        seed.simulate("probe", 1, 219, dtc.PROBE_STOP)
    assert len(decks) == 2 and "klu" not in decks[1]
    assert seed.cpu == 12.5 and (tmp_path / "probe-klu.log").exists()


def test_another_error_is_not_run_again(monkeypatch, tmp_path):
    def fake_run(text, folder, name, minutes=30):
        (tmp_path / f"{name}.log").write_text("Error: no such vector v(ref)\n")
        raise dtc.spicerun.SpiceError(f"{name}: Error")

    monkeypatch.setattr(dtc.spicerun, "run", fake_run)
    seed = dtc.Seed("h.spice", "c.spice", tmp_path, 0.7, 2, 219)
    with pytest.raises(dtc.spicerun.SpiceError):
        seed.simulate("probe", 1, 219, dtc.PROBE_STOP)


def test_stop_after_counts_whole_periods():
    assert dtc.stop_after(1, dtc.PROBE_STOP) == pytest.approx(dtc.T0 + dtc.PROBE_STOP)
    assert dtc.stop_after(32, dtc.HIGH) == pytest.approx(dtc.T0 + 31 * 4.7e-9 + 3.1e-9)


def spice_number(text):
    scale = {"n": 1e-9, "p": 1e-12}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def test_testbench_holds_the_timing_and_codes_of_the_bench():
    text = dtc.TESTBENCH.read_text().replace("\n+", " ")
    params = dict(pair.split("=") for pair in re.search(r"^\.param t0=.*$", text, re.M).group(0).split()[1:])
    assert spice_number(params["t0"]) == pytest.approx(dtc.T0)
    assert spice_number(params["high"]) == pytest.approx(dtc.HIGH)
    assert spice_number(params["low"]) == pytest.approx(dtc.LOW)
    codes = [0] * len(dtc.SWEEP)
    for bit in range(9):
        points = re.search(rf"^Vcode{bit} code{bit} 0 pwl\((.*?)\)", text, re.M).group(1).split()
        pairs = [(spice_number(t), v != "0") for t, v in zip(points[::2], points[1::2])]
        for edge in range(len(dtc.SWEEP)):
            when = dtc.T0 + edge * (dtc.HIGH + dtc.LOW) - 0.1e-9
            level = [high for t, high in pairs if t <= when][-1]
            codes[edge] |= level << bit
    assert tuple(codes) == dtc.SWEEP


def test_analysis_seconds_takes_the_last_total():
    log = "Total analysis time (seconds) = 12.5\nTotal analysis time (seconds) = 30.25\n"
    assert dtc.analysis_seconds(log) == 30.25
    with pytest.raises(ValueError):
        dtc.analysis_seconds("no time here")


# runs that end early

def test_deck_ends_a_probe_once_its_node_has_risen():
    text = dtc.deck("h.spice", "c.spice", 1, "w.txt", 217, 3.9e-9, until=("tap16", 0.56))
    assert text.index("stop when v(tap16) > 0.56") < text.index("\nrun\n") < text.index("wrdata")
    plain = dtc.deck("h.spice", "c.spice", 1, "w.txt", 217, 3.9e-9)
    assert "stop when" not in plain and "\nrun\n" in plain


def test_a_checked_run_pauses_after_its_first_edge_and_goes_on_only_past_the_aim():
    lines = dtc.control(2.4e-9, 0.35, 3.2424e-9)
    text = "\n".join(lines)
    assert lines[:2] == ["stop when time > 3.24240e-09", "run"]
    assert "meas tran linestart when v(xdtc.tap0)=0.35 rise=1" in text
    assert "meas tran lineend when v(tap16)=0.35 rise=1" in text
    assert "if lineend - linestart < 2.400000e-09" in text
    # short: say so and stop there; long enough: clear the pause and run on
    assert text.index(dtc.SHORT) < text.index("else") < text.index("delete all") < text.index("resume")
    deck = dtc.deck("h.spice", "c.spice", 1, "w.txt", 217, 149.3e-9, check=(2.4e-9, 0.35, 3.2424e-9))
    assert "\n".join(lines) in deck and deck.count("\nrun\n") == 1


def test_the_pause_fits_the_six_digits_that_ngspice_expands():
    # ngspice expanded 1.150023e-07 as 1.15002e-07 and paused short of it
    text = "\n".join(dtc.control(2.4e-9, 0.35, 1.150023e-07))
    assert "stop when time > 1.15002e-07" in text and "if reached > 1.150010e-07" in text


def records_of_line(codes, line_ns):
    """Ideal edge records (s) whose line from tap0 to tap16 is line_ns."""
    cell = line_ns * 1000 / 16
    records = []
    for code in codes:
        tap, bit = divmod(code, 32)
        record = {f"tap{k}": (FIRST + k * cell) * 1e-12 for k in range(17)}
        record["fin"] = record[f"tap{tap}"] + POINTER * 1e-12
        record["out"] = record["fin"] + (155.0 + bit * cell / 32) * 1e-12
        records.append(record)
    return records


def searched(monkeypatch, tmp_path, first, **shape):
    runs = []

    def fake_simulate(self, name, edges, gain, tail, until=None, check=None, kind="run"):
        length = line(gain, **shape)
        short = check is not None and length < check[0] * 1e9
        runs.append((gain, edges, bool(check), short))
        return records_of_line(dtc.SWEEP[:1 if short else edges], length)

    monkeypatch.setattr(dtc.Seed, "simulate", fake_simulate)
    seed = dtc.Seed("h.spice", "c.spice", tmp_path, 0.7, 1, first)
    return seed, seed.run(), runs


def test_the_likely_trim_runs_as_the_whole_measurement(monkeypatch, tmp_path):
    # line(214) = 2.383 ns and line(215) = 2.408 ns, so the trim is 215
    seed, result, runs = searched(monkeypatch, tmp_path, 214)
    assert result["gain"] == 215
    assert [run[:3] for run in runs[:2]] == [(214, 1, False), (215, len(dtc.SWEEP), True)]
    assert len(runs) == 3 and runs[2][0] == 0
    # from above the search ends on a probe below, and the trim then runs unchecked
    seed, result, runs = searched(monkeypatch, tmp_path, 216)
    assert result["gain"] == 215
    assert [run[0] for run in runs if run[1] == len(dtc.SWEEP)] == [215]
    assert seed.probes[214] < dtc.LINE_AIM_NS <= seed.probes[215]


def test_a_short_first_edge_ends_the_measurement_and_the_search_goes_on(monkeypatch, tmp_path):
    seed, result, runs = searched(monkeypatch, tmp_path, 213)
    assert result["gain"] == 215
    assert [run[0] for run in runs if run[1] == len(dtc.SWEEP) and not run[3]] == [215]
    assert any(run[0] == 214 and run[2] and run[3] for run in runs)
    assert seed.probes[214] < dtc.LINE_AIM_NS <= seed.probes[215]


def test_a_checked_run_reads_one_edge_where_ngspice_says_the_line_is_short(monkeypatch, tmp_path):
    def fake_run(text, folder, name, minutes=30):
        return f"{dtc.SHORT}\nTotal analysis time (seconds) = 20.5\n", 20.5

    edges = []
    monkeypatch.setattr(dtc.spicerun, "run", fake_run)
    monkeypatch.setattr(dtc.spicerun, "read_table", lambda path, columns: {"time": []} | {c: [] for c in columns})
    monkeypatch.setattr(dtc, "rising_edges", lambda times, values, level: [])
    monkeypatch.setattr(dtc, "edge_record", lambda refs, found, codes: edges.append(len(codes)) or [])
    seed = dtc.Seed("h.spice", "c.spice", tmp_path, 0.7, 1, 216)
    seed.simulate("sweep", 32, 216, dtc.HIGH, check=(2.4e-9, 0.35, 3.2e-9))
    seed.simulate("sweep", 32, 216, dtc.HIGH)
    assert edges == [1, 32] and seed.cpu == 41.0


def test_cpu_comes_from_the_process_by_run_kind(monkeypatch, tmp_path):
    # the log's analysis time counts the wait for a core, so the CPU time of the run itself is kept
    def fake_run(text, folder, name, minutes=30):
        return "Total analysis time (seconds) = 99.0\n", 20.5 if "probe" in name else 30.0

    monkeypatch.setattr(dtc.spicerun, "run", fake_run)
    monkeypatch.setattr(dtc.spicerun, "read_table", lambda path, columns: {"time": []} | {c: [] for c in columns})
    monkeypatch.setattr(dtc, "rising_edges", lambda times, values, level: [])
    monkeypatch.setattr(dtc, "edge_record", lambda refs, found, codes: [])
    seed = dtc.Seed("h.spice", "c.spice", tmp_path, 0.7, 1, 216)
    seed.simulate("dtc_seed1_probe216", 1, 216, dtc.PROBE_STOP, kind="probe")
    seed.simulate("dtc_seed1_probe217", 1, 217, dtc.PROBE_STOP, kind="probe")
    seed.simulate("dtc_seed1_gain217", 32, 217, dtc.HIGH, kind="code run")
    assert seed.cpu == pytest.approx(71.0)
    assert seed.spent == {"probe": (41.0, 2), "code run": (30.0, 1)}


# spans at one gain code

def test_span_figures_pick_the_least_and_largest_in_either_order():
    spans = {1: 2.51, 2: 2.38, 3: 2.64}
    for order in (spans, dict(reversed(list(spans.items())))):
        figures = dtc.span_figures(order)
        assert figures["span_least_ns"] == 2.38 and figures["span_least_seed"] == 2
        assert figures["span_most_ns"] == 2.64 and figures["span_most_seed"] == 3


def test_span_figures_refuse_no_seed_or_a_span_that_is_not_a_positive_number():
    with pytest.raises(ValueError):
        dtc.span_figures({})
    for bad in (float("nan"), -1.2, 0.0, None, "2.4"):
        with pytest.raises(ValueError, match="seed 2"):
            dtc.span_figures({1: 2.4, 2: bad})


def test_span_gain_reads_the_code_after_the_flag():
    assert dtc.span_gain(["--span", "255"]) == 255 and dtc.span_gain(["--span", "0"]) == 0
    assert dtc.span_gain([]) is None
    for bad in (["--span"], ["--span", "256"], ["--span", "-1"], ["--span", "fast"]):
        with pytest.raises(ValueError, match="--span"):
            dtc.span_gain(bad)


def test_span_is_the_second_edge_less_the_first_on_the_span_testbench(monkeypatch, tmp_path):
    calls = []

    def fake_simulate(self, name, edges, gain, tail, until=None, check=None, kind="run", codes=dtc.SWEEP,
                      testbench=dtc.TESTBENCH, stop=None):
        calls.append((edges, gain, codes, testbench, stop))
        return [{"out": 0.95e-9}, {"out": 3.35e-9}]

    monkeypatch.setattr(dtc.Seed, "simulate", fake_simulate)
    seed = dtc.Seed("h.spice", "c.spice", tmp_path, 0.7, 2, 220)
    assert seed.span(255) == pytest.approx(2.4)
    assert calls == [(2, 255, dtc.SPAN_CODES, dtc.SPAN_TESTBENCH, dtc.SPAN_STOP)]


def test_span_deck_includes_the_span_testbench():
    text = dtc.deck("h.spice", "c.spice", 3, "w.txt", 255, dtc.SPAN_STOP, testbench=dtc.SPAN_TESTBENCH)
    assert f".include {dtc.SPAN_TESTBENCH}" in text and f".include {dtc.TESTBENCH}\n" not in text


def test_span_testbench_runs_code_0_then_full_code_and_stops_before_the_reference_falls():
    text = dtc.SPAN_TESTBENCH.read_text()
    params = dict(pair.split("=") for pair in re.search(r"^\.param t0=.*$", text, re.M).group(0).split()[1:])
    assert spice_number(params["t0"]) == pytest.approx(dtc.T0)
    assert spice_number(params["high"]) == pytest.approx(dtc.SPAN_HIGH)
    assert spice_number(params["low"]) == pytest.approx(dtc.SPAN_LOW)
    period = dtc.SPAN_HIGH + dtc.SPAN_LOW
    codes = [0, 0]
    for bit in range(9):
        points = re.search(rf"^Vcode{bit} code{bit} 0 pwl\((.*?)\)", text, re.M).group(1).split()
        pairs = [(spice_number(t), v != "0") for t, v in zip(points[::2], points[1::2])]
        for edge in range(2):
            when = dtc.T0 + edge * period - 0.1e-9
            codes[edge] |= [high for t, high in pairs if t <= when][-1] << bit
    assert tuple(codes) == dtc.SPAN_CODES
    assert dtc.T0 + period < dtc.SPAN_STOP < dtc.T0 + period + dtc.SPAN_HIGH
    assert ".include tb_dtc_fixture.sp" in text and ".include tb_dtc_fixture.sp" in dtc.TESTBENCH.read_text()
