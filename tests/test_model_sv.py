from pathlib import Path

import numpy as np
import pytest

from model import sim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KNOWN = CASES / "model_sv_known.svh"
MODEL = ROOT / "model" / "coot_model.sv"
KNOWN_BENCH = ROOT / "model" / "tb_known.sv"


def known_run(tmp_path, params=KNOWN, **settings):
    vvp = sim.compile_bench("tb_known", [MODEL, KNOWN_BENCH], params, tmp_path)
    text, _ = sim.run_bench(vvp, ["no_clk_out"] + [f"{name}={value}" for name, value in settings.items()], tmp_path)
    return sim.values(text, ["div_period_s", "dtc_delay_s"])


# compile

def test_model_compiles_with_tt_params(tmp_path):
    assert sim.compile_bench("tb_fixed", sim.fixed_sources(), sim.DEFAULT_PARAMS, tmp_path).is_file()


# known answers, from the round figures of the case file

def test_vco_period_from_band_and_vctrl(tmp_path):
    # band 3: 500 MHz at 0.30 V and 1 GHz/V, vctrl preset to 0.40 V, so 600 MHz and 16 periods a count.
    # A swapped sign gives 400 MHz and a doubled gain 700 MHz.
    found = known_run(tmp_path, band=3)
    assert found["div_period_s"] == pytest.approx(16 / 600e6, abs=1e-15)


def test_vco_period_other_band(tmp_path):
    # band 5: 450 MHz and 0.5 GHz/V, so 500 MHz at 0.40 V
    found = known_run(tmp_path, band=5)
    assert found["div_period_s"] == pytest.approx(16 / 500e6, abs=1e-15)


@pytest.mark.parametrize("code, expected", [
    # tap 5, fine 8: 200 + 150 x (5 + 8/32 x 1.02) + (1 + 2 + 3 + 4 + 5) ps
    (0b0101_01000, 1003.25e-12),
    # code 0 is the offset alone
    (0, 200e-12),
    # tap 15, fine 31: the cell errors of cells 0 to 14 add 120 ps
    (511, 200e-12 + 150e-12 * (15 + 31 / 32 * 1.02) + 120e-12),
])
def test_dtc_delay_of_a_code(tmp_path, code, expected):
    # gain 50 makes the cell 100 + 50 x 1 ps
    found = known_run(tmp_path, code=code, gain=50)
    assert found["dtc_delay_s"] == pytest.approx(expected, abs=0.01e-12)


def test_dtc_delay_follows_gain(tmp_path):
    low = known_run(tmp_path, code=0b0101_01000, gain=0)["dtc_delay_s"]
    high = known_run(tmp_path, code=0b0101_01000, gain=100)["dtc_delay_s"]
    assert high - low == pytest.approx(100e-12 * (5 + 8 / 32 * 1.02), abs=0.01e-12)


# params file

def test_missing_params_file_fails(tmp_path):
    with pytest.raises(sim.SimError, match="not found"):
        sim.compile_bench("tb_fixed", sim.fixed_sources(), tmp_path / "absent.svh", tmp_path)


def test_garbled_params_file_fails(tmp_path):
    text = sim.DEFAULT_PARAMS.read_text().replace("localparam real R1 = 2.5e3;", "localparam real R1 = 2.5e3 ohm")
    garbled = tmp_path / "garbled.svh"
    garbled.write_text(text)
    with pytest.raises(sim.SimError, match="does not compile"):
        sim.compile_bench("tb_fixed", sim.fixed_sources(), garbled, tmp_path)


def test_params_file_without_a_figure_fails(tmp_path):
    lines = [line for line in sim.DEFAULT_PARAMS.read_text().splitlines() if "DIV_DELAY" not in line]
    short = tmp_path / "short.svh"
    short.write_text("\n".join(lines) + "\n")
    with pytest.raises(sim.SimError, match="does not compile"):
        sim.compile_bench("tb_fixed", sim.fixed_sources(), short, tmp_path)


def test_out_of_range_figure_stops_the_run(tmp_path):
    text = KNOWN.read_text().replace("localparam real C2 = 26e-12;", "localparam real C2 = -26e-12;")
    bad = tmp_path / "negative.svh"
    bad.write_text(text)
    vvp = sim.compile_bench("tb_known", [MODEL, KNOWN_BENCH], bad, tmp_path)
    with pytest.raises(sim.SimError, match="failed"):
        sim.run_bench(vvp, [], tmp_path)


# output parsing

def test_values_missing_or_none_fail():
    with pytest.raises(sim.SimError, match="lock_us"):
        sim.values("cycles = 3\n", ["lock_us"])
    with pytest.raises(sim.SimError, match="none"):
        sim.values("lock_us = none\n", ["lock_us"])
    assert sim.values("lock_us = 1\nlock_us = 2.5\n", ["lock_us"]) == {"lock_us": 2.5}


def test_garbled_trace_fails():
    with pytest.raises(sim.SimError, match="not a number"):
        sim.read_trace(CASES / "model_sv_trace_trim_garbled.txt")
    with pytest.raises(sim.SimError, match="not a number"):
        sim.read_trace(CASES / "model_sv_trace_garbled.txt", sim.TRACE_COLUMNS[:5])


def test_trace_needs_the_trim_column(tmp_path):
    with pytest.raises(sim.SimError, match="expected 6 columns .* found 5"):
        sim.read_trace(CASES / "model_sv_trace_five_columns.txt")
    trace = tmp_path / "trace.txt"
    trace.write_text("# time_s error_s code gain vctrl_v trim\n1e-6 1.5e-12 200 150 0.3114 17\n"
                     "1.04e-6 -2e-12 198 151 0.3115 16\n")
    record = sim.read_trace(trace)
    assert list(record["trim"]) == [17, 16] and list(record["gain"]) == [150, 151]
    assert list(record["error_s"]) == [1.5e-12, -2e-12]


def test_missing_trace_fails(tmp_path):
    with pytest.raises(sim.SimError, match="not found"):
        sim.read_trace(tmp_path / "absent.txt")


# closed loop

def test_fixed_codes_lock_at_737_mhz(tmp_path):
    vvp = sim.compile_bench("tb_fixed", sim.fixed_sources(), sim.DEFAULT_PARAMS, tmp_path)
    text, _ = sim.run_bench(vvp, ["no_clk_out", "stop=30e-6"], tmp_path)
    found = sim.values(text, ["lock_us", "vco_mhz"])
    assert 0 < found["lock_us"] < 30
    assert found["vco_mhz"] == pytest.approx(26 * (28 + 374261 / 2 ** 20), rel=1e-5)


def test_phase_step_response(tmp_path):
    # A later reference gives a positive error (refd less div) that the loop pulls back toward zero.
    result = sim.step(folder=tmp_path, size=300e-12, cycles=40)
    response = result["response_s"]
    assert response[0] == pytest.approx(300e-12, abs=15e-12)
    assert response[1] < response[0]
    assert np.max(np.abs(response[-10:])) < 50e-12

    negative = sim.step(folder=tmp_path, size=-300e-12, cycles=5)["response_s"]
    assert negative[0] == pytest.approx(-300e-12, abs=15e-12)


def test_dtc_cell_table_replaces_the_line(tmp_path):
    cells = ", ".join("300e-12" if code == 50 else "1e-12" for code in range(256))
    table = tmp_path / "table.svh"
    table.write_text(KNOWN.read_text() + f"`define COOT_DTC_CELL_TABLE\nreal DTC_CELL [0:255] = '{{{cells}}};\n")
    found = known_run(tmp_path, params=table, code=0b0101_01000, gain=50)
    assert found["dtc_delay_s"] == pytest.approx(200e-12 + 300e-12 * (5 + 8 / 32 * 1.02) + 15e-12, abs=0.01e-12)


# per-cycle runs

@pytest.mark.parametrize("fraction, period", [(1, 2 ** 20), (2 ** 20 - 1, 2 ** 20), (4096, 256), (2 ** 19, 2),
                                              (948558, 2 ** 19), (0, 1)])
def test_pattern_period(fraction, period):
    assert sim.pattern_period(fraction) == period


def test_slow_words_take_the_per_cycle_run():
    assert sim.needs_cycles(1) and sim.needs_cycles(2 ** 20 - 1)
    assert not sim.needs_cycles(4096) and not sim.needs_cycles(2 ** 20 - 4096)
    assert not any(sim.needs_cycles(fraction) for _, fraction in sim.CHANNELS)
    with pytest.raises(sim.SimError):
        sim.pattern_period(2 ** 20)


def test_per_cycle_run_matches_the_event_run(tmp_path):
    # same fixed codes at 737.28 MHz, both settled: the time errors must share mean and spread
    events = tmp_path / "events"
    vvp = sim.compile_bench("tb_fixed", sim.fixed_sources(), sim.DEFAULT_PARAMS, events)
    sim.run_bench(vvp, ["no_clk_out", "stop=80e-6", "trace_from=40e-6", f"trace={events / 'trace.txt'}"], events)
    event_errors = sim.read_trace(events / "trace.txt", sim.TRACE_COLUMNS[:5])["error_s"]

    cycles = tmp_path / "cycles"
    vvp = sim.compile_bench("tb_cycles", sim.cycles_sources(), sim.DEFAULT_PARAMS, cycles)
    text, _ = sim.run_bench(vvp, ["f=374261", "band=22", "gain=150", "trim=19", "vctrl=0.3114", "cycles=1000",
                                  "skip=1500", f"record={cycles / 'trace.txt'}"], cycles)
    record = sim.read_trace(cycles / "trace.txt")
    cycle_errors = record["error_s"]
    assert len(cycle_errors) == 1000
    assert np.all(record["trim"] == 19) and np.all(record["gain"] == 150)
    assert cycle_errors.mean() == pytest.approx(event_errors.mean(), abs=1e-12)
    assert cycle_errors.std() == pytest.approx(event_errors.std(), rel=0.2)


# slowest channel

def short_line_params(tmp_path, table):
    """tt figures with a DTC line that ends at 124 ps, short of the 126.9 ps cell of 491.52 MHz,
    and optionally a table along 1 / (300 - gain) through the same cell at gain 150."""
    text = sim.DEFAULT_PARAMS.read_text().replace("DTC_CELL_SLOPE = 0.4332e-12", "DTC_CELL_SLOPE = 0.4073e-12")
    assert "0.4073e-12" in text
    if table:
        at_trim = 20.14e-12 + 0.4073e-12 * 150
        b = (at_trim - 15e-12) * 150
        cells = ", ".join(f"{15e-12 + b / (300 - gain):.6e}" for gain in range(256))
        text += f"`define COOT_DTC_CELL_TABLE\nreal DTC_CELL [0:255] = '{{{cells}}};\n"
    path = tmp_path / ("table.svh" if table else "line.svh")
    path.write_text(text)
    return path


def test_slowest_channel_locks_on_the_cell_table(tmp_path):
    result = sim.lock(short_line_params(tmp_path, True), tmp_path / "table", 18, 948558)
    assert result["cal_fail"] == 0 and result["lock_us"] < 60
    # 126.9 ps on the table is gain 211, well off the rail
    assert 195 <= result["gain"] <= 220


def test_slowest_channel_rails_on_a_short_line(tmp_path):
    with pytest.raises(sim.SimError, match="no lock"):
        sim.lock(short_line_params(tmp_path, False), tmp_path / "line", 18, 948558, limit_us=80)
    text = (tmp_path / "line" / "lock_18_948558.log").read_text()
    assert "gain = 255" in text and "cal_fail = 1" in text


# lock time from a cold bias

def cold_params(tmp_path):
    text = sim.DEFAULT_PARAMS.read_text()
    assert text.count("localparam real BIAS_SETTLE = 1.28e-6;") == 1
    path = tmp_path / "cold.svh"
    path.write_text(text.replace("BIAS_SETTLE = 1.28e-6", "BIAS_SETTLE = 1e-6"))
    return path


@pytest.mark.parametrize("n, fraction, low, high", [(28, 4096, 45.0, 50.0), (28, 374261, 33.0, 38.0)])
def test_lock_from_a_cold_bias_leaves_room_for_two_restarts(tmp_path, n, fraction, low, high):
    result = sim.lock(cold_params(tmp_path), tmp_path / "run", n, fraction)
    assert low < result["lock_us"] < high
    assert result["cal_done"] == 1 and result["cal_fail"] == 0


def test_lock_runs_in_a_relative_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    result = sim.lock(cold_params(tmp_path), "run", 28, 374261)
    assert (tmp_path / "run" / "lock_28_374261.log").is_file() and result["lock_us"] > 0


def test_loop_trace_records_the_trim(tmp_path):
    # The trim of the trace's last window must be the one the logic reports after it.
    result = sim.spur(folder=tmp_path, n=28, fraction=1 << 19, window=64, settle_us=2.0)
    trim = result["record"]["trim"]
    assert len(trim) == 64
    assert np.all((trim >= 0) & (trim <= 31) & (trim == np.round(trim)))
    assert result["trim"] in set(trim[-16:])
