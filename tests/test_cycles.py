import math
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import cycles  # noqa: E402
from spicerun import SpiceError  # noqa: E402

PS = 1e-12
NS = 1e-9


def square(edges, high=0.7, rise=20 * PS, width=5 * NS, stop=None):
    """Piecewise-linear clock that rises through 0.35 V exactly at each given time."""
    times, volts = [0.0], [0.0]
    for edge in edges:
        times += [edge - rise / 2, edge + rise / 2, edge + width - rise / 2, edge + width + rise / 2]
        volts += [0.0, high, high, 0.0]
    times.append(stop or times[-1] + NS)
    volts.append(0.0)
    return times, volts


# edges and levels


# oscillator fit

def test_frequency_of_a_settled_ring():
    edges = [1 * NS + k * 1.25 * NS for k in range(12)]
    assert cycles.frequency(edges, 3 * NS) == pytest.approx(800e6)


def test_frequency_refuses_short_or_unsettled_runs():
    with pytest.raises(ValueError, match="did not start"):
        cycles.frequency([1 * NS, 2 * NS, 3 * NS], 0)
    edges = [0, 1 * NS, 2 * NS, 3 * NS, 4 * NS, 5.2 * NS]
    with pytest.raises(ValueError, match="not settled"):
        cycles.frequency(edges, -1)


def test_the_first_band_pair_runs_long_enough_for_band_0_at_ff():
    # band 0 at 0.32 V ran at 387.3 MHz at ff, -40 C, and gave 4 edges after the settling in 15 ns
    period = 1 / 387.3e6
    edges = [0.091e-9 + k * period for k in range(20)]
    with pytest.raises(ValueError, match="too short"):
        cycles.frequency([edge for edge in edges if edge < cycles.SEARCH_STOP], cycles.SETTLE)
    used = [edge for edge in edges if edge < cycles.FIRST_SEARCH_STOP]
    assert cycles.frequency(used, cycles.SETTLE) == pytest.approx(387.3e6)
    assert cycles.FIRST_SEARCH_STOP >= cycles.SETTLE + 5 * period


def test_band_guess_is_linear_in_the_code():
    assert cycles.band_guess(0, 400e6, 31, 865e6, 632.5e6) == pytest.approx(15.5)
    with pytest.raises(ValueError, match="no slope"):
        cycles.band_guess(3, 500e6, 3, 600e6, 550e6)


def test_nearest_band_needs_neighbours_on_both_sides():
    assert cycles.nearest_band({0: 414e6, 31: 866e6}, 737.28e6) == (None, (0, 31))
    assert cycles.nearest_band({0: 414e6, 21: 730.9e6, 22: 744.8e6, 31: 866e6}, 737.28e6) == (21, (21, 22))
    assert cycles.nearest_band({21: 733e6, 22: 738e6}, 737.28e6) == (22, (21, 22))
    assert cycles.nearest_band({22: 738e6, 21: 733e6}, 737.28e6) == (22, (21, 22))


@pytest.mark.parametrize("found, message", [
    ({}, "no band"),
    ({20: 700e6, 21: 710e6}, "both sides"),
    ({20: 760e6, 21: 750e6}, "both sides"),
])
def test_nearest_band_refuses(found, message):
    with pytest.raises(ValueError, match=message):
        cycles.nearest_band(found, 737.28e6)


def test_nearest_band_refuses_a_falling_table():
    with pytest.raises(ValueError, match="does not rise"):
        cycles.nearest_band({20: 750e6, 25: 700e6}, 737.28e6)


def test_lock_voltage_on_the_line():
    assert cycles.lock_voltage(0.30, 720e6, 0.34, 752e6, 737.28e6) == pytest.approx(0.3216)
    with pytest.raises(ValueError, match="falls"):
        cycles.lock_voltage(0.30, 752e6, 0.34, 720e6, 737.28e6)
    with pytest.raises(ValueError, match="not in order"):
        cycles.lock_voltage(0.34, 720e6, 0.30, 752e6, 737.28e6)


def test_gain_for_follows_the_cell_current():
    # range = 20 ns / (27 - 0.1 code): 1.176 ns at 100 and 2.857 ns at 200, 1.667 ns at 150
    def span(code):
        return 20 * NS / (27 - 0.1 * code)
    assert cycles.gain_for(100, span(100), 200, span(200), span(150)) == pytest.approx(150)
    assert cycles.gain_for(200, span(200), 100, span(100), span(150)) == pytest.approx(150)
    assert cycles.gain_for(100, span(100), 200, span(200), span(60)) == pytest.approx(60)
    with pytest.raises(ValueError, match="no slope"):
        cycles.gain_for(64, 1.0 * NS, 192, 1.0 * NS, 1.5 * NS)
    with pytest.raises(ValueError, match="positive"):
        cycles.gain_for(64, 1.0 * NS, 192, -1.0 * NS, 1.5 * NS)


def test_icp_code_holds_the_loop_gain():
    assert cycles.icp_code(440e6) == 10
    assert cycles.icp_code(818e6) == 5
    assert cycles.icp_code(20e6) == 31
    assert cycles.icp_code(1e12) == 0
    with pytest.raises(ValueError, match="not positive"):
        cycles.icp_code(-400e6)


# accumulator and counts

def test_moduli_follow_the_carry_of_the_same_edge():
    # F = 374261: the third addition is the first to carry, so the third cycle is 29 periods
    assert cycles.accumulator_moduli(28, 374261, 6) == [28, 28, 29, 28, 28, 29]
    assert cycles.accumulator_moduli(28, 1 << 19, 4) == [28, 29, 28, 29]
    assert cycles.accumulator_moduli(28, 1 << 19, 2, residue=1 << 19) == [29, 28]


def test_moduli_refuse_a_word_too_wide():
    with pytest.raises(ValueError, match="fit"):
        cycles.accumulator_moduli(28, 1 << 20, 3)
    with pytest.raises(ValueError, match="no cycles"):
        cycles.accumulator_moduli(28, 1, 0)


def test_dtc_code_counts_down_and_never_wraps():
    assert cycles.dtc_code(374261, 1) == 511 - (374261 >> 11)
    assert cycles.dtc_code(374261, 1) == 329
    assert cycles.dtc_code(1 << 19, 2) == 511
    assert cycles.dtc_code(1 << 19, 1) == 255
    with pytest.raises(ValueError, match="follows an addition"):
        cycles.dtc_code(374261, 0)


def test_periods_between_counts_each_cycle():
    vco = [k * 1.0 for k in range(0, 60)]
    div = [0.5, 28.5, 57.5]
    assert cycles.periods_between(vco, div) == [28, 29]
    # an edge exactly on a divider edge belongs to the cycle that ends there
    assert cycles.periods_between(vco, [1.0, 29.0]) == [28]


def test_periods_between_refuses_bad_input():
    with pytest.raises(ValueError, match="no whole cycle"):
        cycles.periods_between([1, 2, 3], [1.5])
    with pytest.raises(ValueError, match="no VCO"):
        cycles.periods_between([], [1, 2])
    with pytest.raises(ValueError, match="do not span"):
        cycles.periods_between([2, 3, 4], [1, 3])
    with pytest.raises(ValueError, match="out of order"):
        cycles.periods_between([k * 1.0 for k in range(10)], [2.5, 1.5, 4.5])


def test_levels_between_read_each_cycle():
    times, volts = square([10 * NS], width=30 * NS, stop=100 * NS)
    assert cycles.levels_between(times, volts, [5 * NS, 20 * NS, 50 * NS, 90 * NS], 0.35) == [1, 1, 0]
    with pytest.raises(ValueError, match="no interval"):
        cycles.levels_between(times, volts, [5 * NS], 0.35)


def test_count_errors_catch_a_cycle_one_edge_late():
    moduli = cycles.accumulator_moduli(28, 374261, 10)
    assert cycles.count_errors(moduli, moduli) == 0
    late = [28] + moduli[:-1]
    assert cycles.count_errors(late, moduli) == cycles.count_errors(moduli, late) == 6
    with pytest.raises(ValueError, match="3 counts for 2"):
        cycles.count_errors([28, 28, 29], [28, 28])
    with pytest.raises(ValueError, match="no cycles"):
        cycles.count_errors([], [])


# phase errors and the pump

def test_pair_edges_and_the_sign_of_the_error():
    div = [40 * NS, 78.5 * NS]
    refd = [1 * NS, 39.9 * NS, 78.6 * NS]
    pairs = cycles.pair_edges(refd, div, 9 * NS)
    assert pairs == [(39.9 * NS, 40 * NS), (78.6 * NS, 78.5 * NS)]
    assert cycles.phase_errors(pairs) == pytest.approx([-0.1 * NS, 0.1 * NS])


def test_pair_edges_refuses_lost_or_doubled_edges():
    with pytest.raises(ValueError, match="0 refd edges"):
        cycles.pair_edges([1 * NS], [40 * NS], 9 * NS)
    with pytest.raises(ValueError, match="2 refd edges"):
        cycles.pair_edges([39 * NS, 41 * NS], [40 * NS], 9 * NS)
    with pytest.raises(ValueError, match="pairs with two"):
        cycles.pair_edges([40 * NS], [39 * NS, 41 * NS], 1.5 * NS)
    with pytest.raises(ValueError, match="no refd"):
        cycles.pair_edges([], [40 * NS], 9 * NS)


def vctrl_with_steps(pairs, steps, ripple=0.002, period=1.356 * NS, drift=0.0):
    """vctrl at 0.33 V with a ring ripple, a drift, and a step a little after the later edge of each pair."""
    times = [k * 5 * PS for k in range(int(200 * NS / (5 * PS)))]
    volts = []
    for t in times:
        level = 0.33 + ripple * math.sin(2 * math.pi * t / period) + drift * t
        for (ref_time, div_time), step in zip(pairs, steps):
            if t > max(ref_time, div_time) + 150 * PS:
                level += step
        volts.append(level)
    return times, volts


def test_pump_steps_see_each_correction_through_the_ripple():
    pairs = [(40 * NS, 40.1 * NS), (78.6 * NS, 78.5 * NS), (117.1 * NS, 117.1 * NS)]
    times, volts = vctrl_with_steps(pairs, [400e-6, -300e-6, 20e-6])
    found = cycles.pump_steps(times, volts, pairs, 100 * PS, 400 * PS, 1.356 * NS)
    assert found == pytest.approx([400e-6, -300e-6, 20e-6], abs=2e-6)


def test_pump_steps_remove_the_drift_of_the_filter():
    pairs = [(40 * NS, 40.1 * NS), (78.6 * NS, 78.5 * NS)]
    # 5 uV/ns, as C2 shares a recent correction with C1
    times, volts = vctrl_with_steps(pairs, [30e-6, -20e-6], drift=-5e3)
    found = cycles.pump_steps(times, volts, pairs, 100 * PS, 400 * PS, 1.356 * NS)
    assert found == pytest.approx([30e-6, -20e-6], abs=1e-6)


def test_sign_errors_in_both_orders():
    assert cycles.sign_errors([-100 * PS, 80 * PS], [400e-6, -300e-6]) == 0
    assert cycles.sign_errors([-100 * PS, 80 * PS], [-400e-6, -300e-6]) == 1
    assert cycles.sign_errors([80 * PS, -100 * PS], [-300e-6, -400e-6]) == 1
    assert cycles.sign_errors([-100 * PS, 80 * PS], [-400e-6, 300e-6]) == 2
    assert cycles.sign_errors([-100 * PS], [0.0]) == 1


def test_sign_errors_refuse_bad_input():
    with pytest.raises(ValueError, match="no cycles"):
        cycles.sign_errors([], [])
    with pytest.raises(ValueError, match="2 phase errors for 1"):
        cycles.sign_errors([1, 2], [1])


# DTC trim

def test_dtc_delays_in_code_order():
    codes = [0, 511, 329]
    rises, changes = cycles.dtc_plan(len(codes))
    assert len(rises) == 4 and len(changes) == 2
    # each code change lies between the edge it follows and the falling edge that latches it
    for index, change in enumerate(changes, start=1):
        assert rises[index] < change < rises[index] + cycles.DTC_PERIOD / 2
    delays = [0.3 * NS, 0.35 * NS, 1.7 * NS, 1.2 * NS]
    times, volts = square([rise + delay for rise, delay in zip(rises, delays)], width=2 * NS)
    assert cycles.dtc_delays(times, volts, 0.35, codes) == pytest.approx(delays[1:], abs=1e-15)


def test_dtc_delays_refuse_missing_or_early_edges():
    codes = [0, 511, 329]
    rises, _ = cycles.dtc_plan(len(codes))
    times, volts = square(rises[:3], width=2 * NS)
    with pytest.raises(ValueError, match="3 refd edges, 4 expected"):
        cycles.dtc_delays(times, volts, 0.35, codes)
    times, volts = square([rise - 0.1 * NS for rise in rises], width=2 * NS)
    with pytest.raises(ValueError, match="do not follow"):
        cycles.dtc_delays(times, volts, 0.35, codes)


def test_delay_at_interpolates_between_the_ends():
    assert cycles.delay_at(0, 0.3 * NS, 1.65 * NS) == pytest.approx(0.3 * NS)
    assert cycles.delay_at(511, 0.3 * NS, 1.65 * NS) == pytest.approx(1.65 * NS)
    assert cycles.delay_at(329, 0.3 * NS, 1.65 * NS) == pytest.approx(0.3 * NS + 329 * 1.35 * NS / 511)
    with pytest.raises(ValueError, match="outside"):
        cycles.delay_at(512, 0.3 * NS, 1.65 * NS)
    with pytest.raises(ValueError, match="not above"):
        cycles.delay_at(329, 1.65 * NS, 0.3 * NS)


def test_alter_bits_are_msb_first():
    assert cycles.alter_bits(20, 5, "band", 0.7).splitlines() == [
        "alter Vband4 dc = 0.7", "alter Vband3 dc = 0", "alter Vband2 dc = 0.7", "alter Vband1 dc = 0",
        "alter Vband0 dc = 0"]


# logs

def test_log_figures_and_their_absence():
    text = "Accepted timepoints = 120\nTotal analysis time (seconds) = 1.5\n" \
           "Accepted timepoints = 4521\nTotal analysis time (seconds) = 33.25\n"
    assert cycles.accepted_steps(text) == 4521
    with pytest.raises(SpiceError, match="time points"):
        cycles.accepted_steps("no figures")


def test_process_cpu_takes_the_two_readings():
    # ngspice's progress lines end in a carriage return, so a reading can follow one on its line
    text = "placement: divider edge 1.5e-08 s\n Reference value :  1.9e-08\rprocess_cpu_s = 412.37\n" \
           " Reference value :  5.7e-08\rprocess_cpu_s = 1103.50\n"
    assert cycles.process_cpu(text) == [pytest.approx(412.37), pytest.approx(1103.5)]
    with pytest.raises(SpiceError, match="0 CPU readings"):
        cycles.process_cpu("no ngspice process above this shell\n")
    with pytest.raises(SpiceError, match="1 CPU readings"):
        cycles.process_cpu("process_cpu_s = 1.00\n")
    with pytest.raises(SpiceError, match="do not rise"):
        cycles.process_cpu("process_cpu_s = 2.00\nprocess_cpu_s = 1.00\n")


BURN = """
import os, subprocess, sys, time
end = time.process_time() + 0.6
while time.process_time() < end:
    pass
before = sum(os.times()[:2])
text = subprocess.run(["sh", sys.argv[1]], capture_output=True, text=True).stdout
print(before, text)
"""


@pytest.mark.parametrize("name, found", [("ngspice", True), ("python3", False)])
def test_cpu_script_reads_the_ngspice_process_above_it(tmp_path, name, found):
    # a Python process whose name is ngspice stands in for ngspice
    (tmp_path / name).symlink_to(sys.executable)
    (tmp_path / cycles.CPU_SCRIPT_NAME).write_text(cycles.CPU_SCRIPT)
    (tmp_path / "burn.py").write_text(BURN)
    text = subprocess.run([str(tmp_path / name), str(tmp_path / "burn.py"), str(tmp_path / cycles.CPU_SCRIPT_NAME)],
                          capture_output=True, text=True, check=True).stdout
    before, reading = text.split(" ", 1)
    if not found:
        assert "process_cpu_s" not in reading
        return
    assert 0.6 <= cycles.process_cpu(reading + "process_cpu_s = 99999.0\n")[0] == pytest.approx(float(before), abs=0.03)


# solver settings and the cost run

def test_solver_sets_klu_and_the_shunt():
    deck = f"* t\n{cycles.OPTIONS}\nR1 a 0 1\n"
    assert ".option method=trap chgtol=1e-17 trtol=3 rshunt=1e9 klu\n" in cycles.solver(deck, True, 1e9)
    assert ".option method=trap chgtol=1e-17 trtol=3 rshunt=1e10\n" in cycles.solver(deck, False, 1e10)
    with pytest.raises(SpiceError, match="exactly one"):
        cycles.solver("* t\n.option method=trap\n", True, 1e10)
    with pytest.raises(SpiceError, match="exactly one"):
        cycles.solver(deck + cycles.OPTIONS + "\n", True, 1e10)


def test_solver_plan_tries_klu_first_and_the_lower_shunt_last():
    assert cycles.solver_plan("tt") == [(True, 1e10), (False, 1e10)]
    assert cycles.solver_plan("ss") == cycles.solver_plan("tt")
    assert cycles.solver_plan("ff") == [(True, 1e9), (False, 1e9), (True, 1e8), (False, 1e8)]


@pytest.mark.parametrize("text, plan", [(None, (10, 2)), ("", (10, 2)), ("2", (2, 2)), ("1", (1, 1)),
                                        ("3", (3, 1)), ("10", (10, 2))])
def test_cycle_plan(text, plan):
    assert cycles.cycle_plan(text) == plan


@pytest.mark.parametrize("text", ["0", "11", "-2", "two", "2.5"])
def test_cycle_plan_refuses(text):
    with pytest.raises(ValueError, match="COOT_CYCLES"):
        cycles.cycle_plan(text)


# the d_cosim wrapper against the bench's own pipeline model

TESTBENCH = """
`timescale 1ps/1fs
module tb;
  logic [1:0] in;
  logic [13:0] out;
  cycles_logic #(.N({number}), .F({word}), .SKIP({skip})) dut (.in(in), .out(out));
  integer edge_index;
  initial begin
    in = 2'b00;
    #10 in[1] = 1'b1;
    #100 $display("reset %0d %0d", out[13:9], out[8:0]);
    for (edge_index = 0; edge_index < 12; edge_index = edge_index + 1) begin
      #100 in[0] = 1'b1;
      #10 $display("edge %0d %0d %0d", edge_index, out[13:9], out[8:0]);
      #100 in[0] = 1'b0;
    end
    $finish;
  end
endmodule
"""


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
@pytest.mark.parametrize("skip", [0, 5])
def test_logic_wrapper_matches_the_pipeline_model(tmp_path, skip):
    # iverilog's -P reaches only the root module, so the parameters go into the testbench
    (tmp_path / "tb.sv").write_text(TESTBENCH.format(number=cycles.N, word=cycles.F, skip=skip))
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(tmp_path / "tb.sv"),
                    str(ROOT / "bench" / "cycles_logic.sv"), str(ROOT / "rtl" / "coot_accum.sv")],
                   check=True, capture_output=True, text=True)
    text = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    lines = [line.split() for line in text.splitlines() if line.startswith(("reset", "edge"))]
    residue = skip * cycles.F % (1 << cycles.BITS)
    start = cycles.dtc_code(cycles.F, skip) if skip else 511
    assert lines[0] == ["reset", str(cycles.accumulator_moduli(cycles.N, cycles.F, skip)[-1] if skip else cycles.N),
                        str(start)]
    edges = [(int(p), int(code)) for _, _, p, code in lines[1:]]
    moduli = cycles.accumulator_moduli(cycles.N, cycles.F, len(edges), residue=residue)
    codes = [cycles.dtc_code(cycles.F, skip + index + 1) for index in range(len(edges))]
    # p after edge j is the modulus of the cycle ending at edge j+1
    assert [p for p, _ in edges] == moduli
    assert [code for _, code in edges] == codes


# scheduling of the fits

def test_fits_hold_two_processes_at_most(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    bench = cycles.Bench(header, tmp_path / "cells.spice", tmp_path)
    busy, peak = [0], [0]
    guard = cycles.threading.Lock()

    def fake_run(deck, folder, name, minutes=30):
        with guard:
            busy[0] += 1
            peak[0] = max(peak[0], busy[0])
        time.sleep(0.05)
        with guard:
            busy[0] -= 1
        return "Total analysis time (seconds) = 9.0\n", 2.5

    monkeypatch.setattr(cycles, "run", fake_run)
    jobs = [(lambda step: f"* deck\n{cycles.OPTIONS}\n", f"deck{index}") for index in range(3)]
    with cycles.ThreadPoolExecutor(max_workers=1) as pool:
        other = pool.submit(bench.run_pair, jobs)
        bench.run_pair(jobs)
        other.result()
    assert peak[0] == cycles.PROCESSES == 2
    assert bench.cpu == pytest.approx(6 * 2.5)


def test_a_fit_that_stops_on_the_time_step_is_run_again_finer(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    bench = cycles.Bench(header, tmp_path / "cells.spice", tmp_path)
    steps = []

    def fake_run(deck, folder, name, minutes=30):
        steps.append(float(deck.split()[1]))
        (tmp_path / f"{name}.log").write_text("Total analysis time (seconds) = 1.0\n")
        if len(steps) == 1:
            raise SpiceError(f"{name}: doAnalyses: TRAN:  Timestep too small")
        return "Total analysis time (seconds) = 9.0\n", 4.0

    def build(step):
        return f"* {step}\n{cycles.OPTIONS}\n"

    monkeypatch.setattr(cycles, "run", fake_run)
    bench.simulate(build, "band0")
    assert steps == [cycles.MAX_STEP, cycles.FINE_STEP]
    assert (tmp_path / "band0-coarse.log").exists()
    # CPU of the successful run, from the process
    assert bench.cpu == pytest.approx(4.0)

    def broken_run(deck, folder, name, minutes=30):
        raise SpiceError(f"{name}: ngspice exited 1")

    monkeypatch.setattr(cycles, "run", broken_run)
    with pytest.raises(SpiceError, match="exited 1"):
        bench.simulate(build, "band1")


def operating_point_bench(tmp_path, monkeypatch, corner, failures, message=cycles.OP_FAILED):
    """A bench whose first runs fail with message, and the option lines that it ran."""
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    bench = cycles.Bench(header, tmp_path / "cells.spice", tmp_path, corner)
    options = []

    def fake_run(deck, folder, name, minutes=30):
        options.append(next(line for line in deck.splitlines() if line.startswith(".option")))
        if len(options) <= failures:
            (tmp_path / f"{name}.log").write_text(f"Error: The {message}.\n")
            raise SpiceError(f"{name}: Error: the {message}")
        return "done\n", 3.0

    monkeypatch.setattr(cycles, "run", fake_run)
    return bench, options


def test_a_failed_operating_point_runs_again_without_klu(tmp_path, monkeypatch):
    bench, options = operating_point_bench(tmp_path, monkeypatch, "tt", 1)
    assert bench.attempt(f"* t\n{cycles.OPTIONS}\n", "band0") == ("done\n", 3.0)
    assert options == [".option method=trap chgtol=1e-17 trtol=3 rshunt=1e10 klu",
                       ".option method=trap chgtol=1e-17 trtol=3 rshunt=1e10"]
    assert (tmp_path / "band0-op0.log").exists()


def test_ff_takes_the_lower_shunt_last(tmp_path, monkeypatch):
    bench, options = operating_point_bench(tmp_path, monkeypatch, "ff", 3)
    bench.attempt(f"* t\n{cycles.OPTIONS}\n", "band0")
    assert [line.split("rshunt=")[1] for line in options] == ["1e9 klu", "1e9", "1e8 klu", "1e8"]


def test_operating_point_attempts_end(tmp_path, monkeypatch):
    bench, options = operating_point_bench(tmp_path, monkeypatch, "tt", 2)
    with pytest.raises(SpiceError, match="operating point"):
        bench.attempt(f"* t\n{cycles.OPTIONS}\n", "band0")
    assert len(options) == 2


def test_a_finer_run_keeps_the_solver_that_found_the_operating_point(tmp_path, monkeypatch):
    bench, options = operating_point_bench(tmp_path, monkeypatch, "ff", 1)
    fake = cycles.run

    def stopped_once(deck, folder, name, minutes=30):
        text = fake(deck, folder, name, minutes)
        if len(options) == 2:
            (tmp_path / f"{name}.log").write_text("Timestep too small\n")
            raise SpiceError(f"{name}: Timestep too small")
        return text

    monkeypatch.setattr(cycles, "run", stopped_once)
    bench.simulate(lambda step: f"* {step}\n{cycles.OPTIONS}\n", "band1")
    assert [line.split("rshunt=")[1] for line in options] == ["1e9 klu", "1e9", "1e9"]


def test_other_failures_are_not_retried_under_another_solver(tmp_path, monkeypatch):
    bench, options = operating_point_bench(tmp_path, monkeypatch, "ff", 1, "Timestep too small")
    with pytest.raises(SpiceError, match="Timestep"):
        bench.attempt(f"* t\n{cycles.OPTIONS}\n", "band0")
    assert len(options) == 1


def test_the_runs_join_in_order(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    monkeypatch.setattr(cycles, "environment", lambda: (header, tmp_path / "cells.spice", tmp_path))
    monkeypatch.setattr(cycles.Bench, "trim_dtc", lambda self: (143, (250e-12, 1604e-12)))
    monkeypatch.setattr(cycles.Bench, "find_band", lambda self: (21, 731e6))
    monkeypatch.setattr(cycles.Bench, "find_lock", lambda self, band, hertz: (0.328, 812e6))
    length = cycles.CYCLES // cycles.RUNS
    whole = cycles.accumulator_moduli(cycles.N, cycles.F, cycles.CYCLES)

    def fake_loop(self, part, lock, trim, run_length):
        assert lock == (21, 0.328, cycles.icp_code(812e6)) and trim == (143, 250e-12, 1604e-12)
        assert run_length == length
        moduli = cycles.accumulator_moduli(cycles.N, cycles.F, length, part * length * cycles.F % (1 << cycles.BITS))
        counts = list(moduli)
        if part == 1:
            counts[0] += 1
        return {"counts": counts, "moduli": moduli, "seen": moduli, "cpu": 1000.0 * (part + 1),
                "start_cpu": 100.0 * (part + 1), "wall": 50.0 * (part + 1), "points": 1000,
                "errors": [(-100 + part * 10 + k) * PS for k in range(length)],
                "steps": [(50 - 60 * part) * 1e-6] * length}

    monkeypatch.setattr(cycles.Bench, "loop", fake_loop)
    cycles.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["cycles"] == str(cycles.CYCLES)
    assert figures["count_errors"] == "1"
    assert figures["sign_errors"] == str(length)
    assert float(figures["phase_err_first_ps"]) == pytest.approx(-100)
    assert float(figures["phase_err_last_ps"]) == pytest.approx(-90 + length - 1)
    assert float(figures["loop_cpu_s"]) == pytest.approx(3000)
    assert float(figures["loop_start_cpu_s"]) == pytest.approx(150)
    assert float(figures["loop_cpu_s_per_cycle"]) == pytest.approx(2700 / cycles.CYCLES)
    assert float(figures["loop_wall_s"]) == pytest.approx(100)
    assert 0 <= float(figures["bench_cpu_s"]) < 60 and 0 < float(figures["bench_wall_s"]) < 60
    assert whole == cycles.accumulator_moduli(cycles.N, cycles.F, length) + cycles.accumulator_moduli(
        cycles.N, cycles.F, length, length * cycles.F % (1 << cycles.BITS))


@pytest.mark.parametrize("setting, runs, length", [("2", 2, 1), ("3", 1, 3)])
def test_a_cost_run_takes_fewer_cycles(tmp_path, monkeypatch, capsys, setting, runs, length):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    monkeypatch.setenv(cycles.CYCLES_VARIABLE, setting)
    monkeypatch.setattr(cycles, "environment", lambda: (header, tmp_path / "cells.spice", tmp_path))
    monkeypatch.setattr(cycles.Bench, "trim_dtc", lambda self: (143, (250e-12, 1604e-12)))
    monkeypatch.setattr(cycles.Bench, "find_band", lambda self: (21, 731e6))
    monkeypatch.setattr(cycles.Bench, "find_lock", lambda self, band, hertz: (0.328, 812e6))
    seen = []

    def fake_loop(self, part, lock, trim, run_length):
        seen.append((part, run_length))
        moduli = cycles.accumulator_moduli(cycles.N, cycles.F, run_length)
        return {"counts": moduli, "moduli": moduli, "seen": moduli, "cpu": 900.0, "start_cpu": 300.0, "wall": 10.0,
                "points": 100, "errors": [-90 * PS] * run_length, "steps": [1e-4] * run_length}

    monkeypatch.setattr(cycles.Bench, "loop", fake_loop)
    cycles.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert sorted(seen) == [(part, length) for part in range(runs)]
    assert figures["cycles"] == setting and figures["runs"] == str(runs)
    assert float(figures["loop_cpu_s_per_cycle"]) == pytest.approx(600 * runs / int(setting))


def test_a_garbled_cycle_setting_stops_the_bench(tmp_path, monkeypatch):
    monkeypatch.setenv(cycles.CYCLES_VARIABLE, "ten")
    monkeypatch.setattr(cycles.Bench, "trim_dtc", lambda self: pytest.fail("the fits ran"))
    with pytest.raises(ValueError, match="not a whole number"):
        cycles.main()
