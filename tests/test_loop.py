import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import loop  # noqa: E402

PS = 1e-12
NS = 1e-9


def square(edges, high=0.7, rise=20 * PS, stop=None):
    """Piecewise-linear clock that rises through 0.35 V exactly at each given time."""
    times, volts = [0.0], [0.0]
    for edge in edges:
        times += [edge - rise / 2, edge + rise / 2, edge + 5 * NS - rise / 2, edge + 5 * NS + rise / 2]
        volts += [0.0, high, high, 0.0]
    times.append(stop or times[-1] + NS)
    volts.append(0.0)
    return times, volts


# edges


def test_drop_repeats_keeps_one_point_a_time():
    table = {"time": [0.0, 1.0, 1.0, 2.0], "refd": [0, 1, 1, 0]}
    assert loop.drop_repeats(table) == {"time": [0.0, 1.0, 2.0], "refd": [0, 1, 0]}
    with pytest.raises(ValueError, match="empty"):
        loop.drop_repeats({"time": [], "refd": []})


def test_edges_between():
    assert loop.edges_between([1, 2, 3, 4], 1, 4) == [2, 3]
    with pytest.raises(ValueError, match="empty window"):
        loop.edges_between([1, 2], 3, 3)


# pairing and time error

def test_errors_known_answer_and_sign():
    refd = [100 * NS, 138.46 * NS, 176.92 * NS]
    div = [99.7 * NS, 138.51 * NS, 176.92 * NS]
    errors = loop.time_errors(loop.pair_edges(refd, div, 9 * NS))
    # a divider edge that comes first gives a positive error
    assert [e / PS for e in errors] == pytest.approx([300, -50, 0], abs=1e-6)


def test_pairing_takes_the_near_edge_not_the_next_one():
    refd = [100 * NS, 138.46 * NS]
    div = [99.9 * NS, 138.36 * NS, 176.8 * NS]
    pairs = loop.pair_edges(refd, div, 9 * NS)
    assert pairs == [(100 * NS, 99.9 * NS), (138.46 * NS, 138.36 * NS)]


def test_pairing_fails_on_a_missing_divider_edge():
    with pytest.raises(ValueError, match="0 div edges"):
        loop.pair_edges([100 * NS, 138.46 * NS], [99.9 * NS], 9 * NS)


def test_pairing_fails_on_two_divider_edges_in_reach():
    with pytest.raises(ValueError, match="2 div edges"):
        loop.pair_edges([100 * NS], [99 * NS, 101 * NS], 9 * NS)


def test_pairing_fails_on_one_divider_edge_for_two_refd_edges():
    with pytest.raises(ValueError, match="pairs with two"):
        loop.pair_edges([100 * NS, 105 * NS], [102.5 * NS], 3 * NS)


def test_pairing_fails_without_edges():
    with pytest.raises(ValueError, match="no refd"):
        loop.pair_edges([], [1.0], 1.0)


# worst error and drift

def test_worst_error_over_the_last_ten():
    errors = [500 * PS] + [PS * k for k in range(10)]
    assert loop.worst_error(errors) == pytest.approx(9 * PS)


def test_worst_error_in_both_orders_and_signs():
    rising = [PS * k for k in range(10)]
    falling = list(reversed(rising))
    assert loop.worst_error(rising) == loop.worst_error(falling) == pytest.approx(9 * PS)
    negative = [-e for e in rising]
    assert loop.worst_error(negative) == pytest.approx(9 * PS)
    assert loop.worst_error([-40 * PS] + [30 * PS] * 9) == pytest.approx(40 * PS)
    assert loop.worst_error([30 * PS] * 9 + [-40 * PS]) == pytest.approx(40 * PS)


def test_drift_known_answer_and_sign():
    errors = [10 * PS] * 5 + [4 * PS] * 5
    assert loop.drift(errors) == pytest.approx(-6 * PS)
    assert loop.drift(list(reversed(errors))) == pytest.approx(6 * PS)
    # only the last two groups of five count
    assert loop.drift([900 * PS] * 3 + errors) == pytest.approx(-6 * PS)


def test_too_few_errors_fail():
    with pytest.raises(ValueError, match="10 needed"):
        loop.worst_error([PS] * 9)
    with pytest.raises(ValueError, match="10 needed"):
        loop.drift([PS] * 9)


def test_settled():
    assert loop.is_settled([3 * PS] * 10)
    assert loop.is_settled([-50 * PS] * 10)
    assert not loop.is_settled([3 * PS] * 9 + [120 * PS])
    assert not loop.is_settled([-120 * PS] + [3 * PS] * 9)
    assert not loop.is_settled([0.0] * 5 + [25 * PS] * 5)
    assert not loop.is_settled([25 * PS] * 5 + [0.0] * 5)


# fits

def test_frequency_of_edges():
    period = 1 / 737.28e6
    edges = [k * period for k in range(12)]
    assert loop.frequency(edges, 2) == pytest.approx(737.28e6)
    with pytest.raises(ValueError):
        loop.frequency(edges[:4], 2)


def test_lock_voltage_interpolates_the_table():
    points, freqs = [0.2, 0.3, 0.4], [700e6, 740e6, 800e6]
    assert loop.lock_voltage(points, freqs, 737.28e6) == pytest.approx(0.2 + 0.1 * 37.28 / 40)
    assert loop.lock_voltage(points, freqs, 770e6) == pytest.approx(0.35)


@pytest.mark.parametrize("points, freqs, message", [
    ([0.2, 0.3], [700e6, 720e6], "outside"),
    ([0.2, 0.3], [760e6, 700e6], "does not rise"),
    ([0.2], [737e6], "two or more"),
    ([0.2, 0.3], [700e6], "two or more"),
])
def test_lock_voltage_rejects_bad_tables(points, freqs, message):
    with pytest.raises(ValueError, match=message):
        loop.lock_voltage(points, freqs, 737.28e6)


def test_delay_after_the_latest_input_edge():
    inputs = [0.0, 1.356 * NS, 2.712 * NS, 4.068 * NS]
    outputs = [2.752 * NS]
    assert loop.delay_after(inputs, outputs) == pytest.approx([40 * PS])
    with pytest.raises(ValueError, match="no input edge"):
        loop.delay_after([NS], [0.5 * NS])
    with pytest.raises(ValueError, match="no output"):
        loop.delay_after(inputs, [])


def test_gain_for_target_range():
    # range = 300 ns / (300 - code): 1.2 ns at code 50, 2.4 ns at 175, and 1.3537 ns at 78.38
    def span(code):
        return 300e-9 / (300 - code)

    target = 300e-9 / (300 - 78.38)
    assert loop.gain_for(span(50), span(175), 50, 175, target) == pytest.approx(78.38)
    assert loop.gain_for(span(175), span(50), 175, 50, target) == pytest.approx(78.38)
    # a target outside the two codes
    assert loop.gain_for(span(50), span(100), 50, 100, span(200)) == pytest.approx(200)
    with pytest.raises(ValueError, match="same range"):
        loop.gain_for(1e-9, 1e-9, 0, 1, 1e-9)
    with pytest.raises(ValueError, match="positive"):
        loop.gain_for(-1e-9, 1e-9, 0, 1, 1e-9)


# netlist

def test_core_netlist_swaps_only_the_chosen_blocks():
    text = loop.core_netlist(["pfd", "dtc"])
    assert ".subckt loop_core " in text and ".ends loop_core" in text
    instances = {line.split()[0]: line.split()[-1] for line in text.splitlines() if line.startswith("X")}
    assert instances == {"Xbias": "bias", "Xdtc": "behav_dtc", "Xpfd": "behav_pfd", "Xcp": "cp", "Xlf": "lf"}


# loop_logic through d_cosim

COSIM_DECK = """* loop_logic timing through d_cosim
.model osc d_osc cntl_array=[0 1] freq_array=[{freq} {freq}] rise_delay=1e-12 fall_delay=1e-12
.model logic d_cosim simulation="ivlng" sim_args=["loop_logic"] delay=1e-12
.model buffer d_buffer rise_delay=30e-12 fall_delay=30e-12
.model bridge dac_bridge out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12
.model slicer adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12
Vc c 0 0.5
Vr r 0 pwl(0 0 {release} 0 {release_end} 1)
aosc c vco_d osc
arst [r] [rstb_d] slicer
alogic [rstb_d vco_d] [div_d c8 c7 c6 c5 c4 c3 c2 c1 c0] logic
adelay div_d div_e buffer
aout [vco_d div_e c8 c7 c6 c5 c4 c3 c2 c1 c0] [vco div a8 a7 a6 a5 a4 a3 a2 a1 a0] bridge
.control
save vco div a8 a7 a6 a5 a4 a3 a2 a1 a0
tran 1p {stop} 0 10p
option numdgt=15
wrdata cosim.txt vco div a8 a7 a6 a5 a4 a3 a2 a1 a0
.endc
.end
"""


@pytest.mark.skipif(any(shutil.which(tool) is None for tool in ("ngspice", "iverilog")),
                    reason="ngspice or iverilog not installed")
def test_divider_through_d_cosim(tmp_path):
    """Divider edges land 31 ps after their VCO edge, and every cycle holds the accumulator's modulus."""
    period = loop.TVCO
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "loop_logic"), f"-Ploop_logic.N={loop.N}",
                    f"-Ploop_logic.F={loop.F}", str(loop.ROOT / "bench" / "loop_logic.sv"),
                    str(loop.ROOT / "rtl" / "coot_accum.sv")], check=True)
    cycles = 40
    release = 4 * period
    deck = COSIM_DECK.format(freq=1 / period, release=release - 5e-12, release_end=release + 5e-12,
                             stop=release + (cycles + 2) * loop.N * period)
    (tmp_path / "cosim.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "cosim.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert "rror" not in done.stdout + done.stderr
    table = loop.read_table(tmp_path / "cosim.txt", ["vco", "div"] + [f"a{bit}" for bit in range(8, -1, -1)])

    vco = loop.rising_edges(table["time"], table["vco"], 0.5)
    div = loop.rising_edges(table["time"], table["div"], 0.5)
    assert len(div) >= cycles

    # each divider edge follows a VCO edge by the d_cosim 1 ps and the 30 ps buffer, to 10 fs
    for delay in loop.delay_after(vco, div):
        assert delay == pytest.approx(31e-12, abs=1e-14)

    # VCO periods between divider edges against the accumulator, index by index
    counts = [round((later - earlier) / period) for earlier, later in zip(div, div[1:])]
    residue, expected = 0, []
    for _ in range(len(div)):
        residue += loop.F
        expected.append(loop.N + (residue >= loop.WORD))
        residue %= loop.WORD
    assert counts == expected[:len(counts)]

    # code after each divider edge: 511 - r[19:11]
    for index, edge in enumerate(div[:cycles]):
        at = min(range(len(table["time"])), key=lambda k: abs(table["time"][k] - (edge + 0.3 * period)))
        code = sum(round(table[f"a{bit}"][at]) << bit for bit in range(9))
        assert code == 511 - ((index + 1) * loop.F % loop.WORD >> 11)


def test_band_guess_known_answers():
    # 415 MHz at band 0 and 866 MHz at band 31: 737.28 MHz sits at 0.78 of the log span
    assert loop.band_guess(415e6, 866e6, 737.28e6) == 24
    # bands that fall with the code
    assert loop.band_guess(866e6, 415e6, 737.28e6) == 6
    # never the top band, which leaves no neighbour above it
    assert loop.band_guess(415e6, 866e6, 900e6) == 30
    assert loop.band_guess(415e6, 866e6, 300e6) == 0
    with pytest.raises(ValueError, match="no slope"):
        loop.band_guess(700e6, 700e6, 737e6)


def test_analysis_seconds():
    assert loop.analysis_seconds("Total analysis time (seconds) = 12.5\n") == pytest.approx(12.5)
    with pytest.raises(loop.SpiceError, match="no analysis time"):
        loop.analysis_seconds("Total elapsed time (seconds) = 3\n")


def run_table(ref_delay, refd_offsets, errors, stop):
    """refd and div waveforms of a run whose cycle k has the given refd offset and time error."""
    refd_edges = [ref_delay + k * loop.TREF + offset for k, offset in enumerate(refd_offsets)]
    div_edges = [edge - error for edge, error in zip(refd_edges[1:], errors)]
    times = sorted({0.0, stop} | {t for edge in refd_edges + div_edges for t in (edge - 10 * PS, edge + 10 * PS)})

    def wave(edges):
        return [0.7 if any(edge - 10 * PS <= t < edge + 5 * NS for edge in edges) and
                not any(abs(t - (edge - 10 * PS)) < 1e-18 for edge in edges) else 0.0 for t in times]

    return {"time": times, "refd": wave(refd_edges), "div": wave(div_edges)}


def test_run_errors_known_answers():
    ref_delay = 3 * NS
    errors = [300 * PS, -120 * PS, 40 * PS, 0.0]
    # cycle 0 comes before the PFD release and has no divider edge
    table = run_table(ref_delay, [1.4 * NS] * 5, errors, ref_delay + 5.5 * loop.TREF)
    found = loop.run_errors(table, ref_delay, 0.35)
    assert [e / PS for e in found] == pytest.approx([300, -120, 40, 0], abs=1e-3)


def test_run_errors_drop_the_unfinished_last_cycle():
    ref_delay = 3 * NS
    table = run_table(ref_delay, [1.4 * NS] * 5, [300 * PS, -120 * PS, 40 * PS, 10 * PS],
                      ref_delay + 4.2 * loop.TREF)
    assert len(loop.run_errors(table, ref_delay, 0.35)) == 3


def test_run_errors_fail_on_a_missing_divider_edge():
    ref_delay = 3 * NS
    table = run_table(ref_delay, [1.4 * NS] * 5, [300 * PS, -120 * PS], ref_delay + 5.5 * loop.TREF)
    with pytest.raises(ValueError, match="0 div edges"):
        loop.run_errors(table, ref_delay, 0.35)


PLAN = (loop.Steps("trap", 2, 1e-17, 200e-12), loop.Steps("gear", 1, 1e-17, 100e-12))


def test_run_stepped_retries_with_the_next_step_control(monkeypatch, tmp_path):
    tried = []

    def fake_run(deck, folder, name, minutes=30):
        tried.append(deck)
        if deck == "trtol 2":
            (folder / f"{name}.log").write_text("Total analysis time (seconds) = 7\n")
            raise loop.SpiceError(f"{name}: doAnalyses: TRAN:  Timestep too small; time = 5e-09")
        return "Total analysis time (seconds) = 11\n", 11.0

    monkeypatch.setattr(loop, "run", fake_run)
    text, cpu, steps = loop.run_stepped(lambda steps: f"trtol {steps.trtol}", tmp_path, "deck", PLAN)
    assert tried == ["trtol 2", "trtol 1"]
    assert steps == PLAN[1] and "analysis" in text
    # the failed attempt counts too
    assert cpu == pytest.approx(18)


def test_run_stepped_passes_other_errors(monkeypatch, tmp_path):
    def fake_run(deck, folder, name, minutes=30):
        raise loop.SpiceError(f"{name}: Error: measure failed")

    monkeypatch.setattr(loop, "run", fake_run)
    with pytest.raises(loop.SpiceError, match="measure"):
        loop.run_stepped(lambda steps: "deck", tmp_path, "deck", PLAN)


def test_run_stepped_gives_up_after_the_last_step_control(monkeypatch, tmp_path):
    tried = []

    def fake_run(deck, folder, name, minutes=30):
        tried.append(deck)
        raise loop.SpiceError(f"{name}: Timestep too small")

    monkeypatch.setattr(loop, "run", fake_run)
    with pytest.raises(loop.SpiceError, match="Timestep"):
        loop.run_stepped(lambda steps: f"trtol {steps.trtol}", tmp_path, "deck", PLAN)
    assert tried == ["trtol 2", "trtol 1"]


def test_run_stepped_drops_klu_when_the_operating_point_fails(monkeypatch, tmp_path):
    tried = []

    def fake_run(deck, folder, name, minutes=30):
        tried.append(deck)
        if " klu " in deck:
            (folder / f"{name}.log").write_text(
                "Error: The operating point could not be simulated successfully.\n"
                "Total analysis time (seconds) = 3\n")
            raise loop.SpiceError(f"{name}: Error (see log)")
        return "Total analysis time (seconds) = 11\n", 11.0

    monkeypatch.setattr(loop, "run", fake_run)
    text, cpu, steps = loop.run_stepped(lambda steps: steps.options(), tmp_path, "deck", PLAN)
    assert len(tried) == 2 and " klu " in tried[0] and " klu " not in tried[1]
    assert steps == PLAN[0]._replace(klu=False)
    assert cpu == pytest.approx(14)
    assert (tmp_path / "deck-klu.log").exists()


def test_run_stepped_fails_when_the_operating_point_fails_without_klu(monkeypatch, tmp_path):
    def fake_run(deck, folder, name, minutes=30):
        (folder / f"{name}.log").write_text("Error: The operating point could not be simulated successfully.\n")
        raise loop.SpiceError(f"{name}: Error (see log)")

    monkeypatch.setattr(loop, "run", fake_run)
    with pytest.raises(loop.SpiceError, match="see log"):
        loop.run_stepped(lambda steps: steps.options(), tmp_path, "deck", PLAN)


def test_step_options():
    assert loop.Steps("trap", 2, 1e-17, 200e-12).options() == "method=trap chgtol=1e-17 trtol=2 klu rshunt=1e10"
    assert loop.Steps("gear", 1, 1e-16, 100e-12).options() == "method=gear chgtol=1e-16 trtol=1 klu rshunt=1e10"
    assert loop.Steps("trap", 2, 1e-17, 200e-12, False).options() == "method=trap chgtol=1e-17 trtol=2 rshunt=1e10"
    assert loop.step_plan(["dtc"]) == loop.STAND_IN_STEPS
    assert loop.step_plan([]) == loop.DTC_STEPS


def test_settle_forecast():
    # 10 s an edge is 13 s a reference cycle, 520 s for 40 cycles
    assert loop.settle_forecast(10.0, 40) == pytest.approx(10.0 * loop.SETTLE_COST_RATIO * 40)
    assert loop.settle_forecast(300.0) > loop.SETTLE_BUDGET_S
    with pytest.raises(ValueError):
        loop.settle_forecast(-1.0)


# channels

def test_channels_known_answers():
    try:
        loop.use_channel("491.52")
        assert (loop.N, loop.F) == (18, 948558)
        assert loop.FVCO == pytest.approx(491.52e6, abs=1.0)
        assert loop.TVCO == pytest.approx(2.0345e-9, rel=1e-4)
        loop.use_channel("737.28")
        assert (loop.N, loop.F) == (28, 374261)
        assert loop.FVCO == pytest.approx(737.28e6, abs=1.0)
    finally:
        loop.use_channel("737.28")


def test_unknown_channel_fails():
    with pytest.raises(ValueError, match="no channel"):
        loop.use_channel("600")
    assert loop.CHANNEL == "737.28"


# trim decks and search

def fake_trim_log(deck, delay_of, fine_excess=0.0):
    """The log that a trim deck would print with delay_of(gain, code) from each source edge. Where the
    deck reads taps, the cell is that of a line whose fine full scale is (1 + fine_excess) cells."""
    gain = int(re.search(r"^\* DTC delays at gain (\d+)", deck, re.M).group(1))
    lines = []
    for index, code in enumerate(loop.TRIM_CODES):
        at = loop.TRIM_FIRST + index * loop.TREF + loop.EDGE / 2 + delay_of(gain, code)
        lines.append(f"dtc_refd{index}            =  {at:.9e}")
    if "dtc_tap0" in deck:
        cell = (delay_of(gain, 511) - delay_of(gain, 0)) / (15 + 31 / 32 * (1 + fine_excess))
        lines.append(f"dtc_tap0             =  {loop.TRIM_FIRST + 100 * PS:.9e}")
        lines.append(f"dtc_tap15            =  {loop.TRIM_FIRST + 100 * PS + 15 * cell:.9e}")
    lines.append(f"dtc_div              =  {loop.TRIM_FIRST + loop.TRIM_DIV + loop.EDGE / 2 + 30 * PS:.9e}")
    lines.append("Total analysis time (seconds) = 40")
    return "\n".join(lines) + "\n"


def test_dtc_delays_known_answers():
    deck = "* DTC delays at gain 7\n"
    delays, div_delay = loop.dtc_delays(fake_trim_log(deck, lambda gain, code: 300 * PS + code * 4 * PS),
                                        len(loop.TRIM_CODES))
    assert [d / PS for d in delays] == pytest.approx([300 + code * 4 for code in loop.TRIM_CODES], abs=1e-3)
    assert div_delay / PS == pytest.approx(30, abs=1e-3)


def test_dtc_delays_fail_on_a_missing_edge():
    text = "dtc_refd0 = 1e-9\ndtc_refd1 = 4e-8\ndtc_div = 4.5e-9\n"
    with pytest.raises(loop.SpiceError, match="dtc_refd2"):
        loop.dtc_delays(text, 3)


def test_dtc_deck_codes_reach_the_flops_between_edges(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    deck = loop.dtc_deck(header, tmp_path / "cells.spice", 80, (0, 0, 511), [], loop.DTC_STEPS[0])
    # code bit 0 goes high (its source low, behind the inverting driver) a quarter period after edge 2
    source = re.search(r"^Vcode0 code_s0 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    change = loop.TRIM_FIRST + loop.TREF + loop.TREF / 4
    assert float(source[2]) == pytest.approx(change, rel=1e-5) and source[-1] == "0"
    assert "drive_ideal" not in deck and "trtol=2" in deck
    with pytest.raises(ValueError, match="first code"):
        loop.dtc_deck(header, tmp_path / "cells.spice", 80, (511, 0), [], loop.DTC_STEPS[0])


def fake_trim_runs(monkeypatch, tmp_path, delay_of, fine_excess=0.0):
    """Trim decks answered from delay_of(gain, code) at 40 CPU seconds each; the names of the runs and
    a header."""
    runs = []

    def fake_run(deck, folder, name, minutes=30):
        runs.append(name)
        return fake_trim_log(deck, delay_of, fine_excess), 40.0

    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    monkeypatch.setattr(loop, "run", fake_run)
    return runs, header


@pytest.mark.parametrize("curve", ["line", "bend", "pole"])
def test_trim_search_lands_on_the_nearest_gain(monkeypatch, tmp_path, curve):
    # range against gain: a line, a curve that bends upwards, or a fixed part plus one over a line in
    # the code, as the gain DAC's current falls in equal steps
    def span(gain):
        if curve == "pole":
            return 0.2e-9 + 400e-9 / (300 - gain)
        return 1.8e-9 + 2.9e-12 * gain if curve == "line" else 1.8e-9 + 1.2e-12 * gain + 1.1e-14 * gain ** 2

    def delay_of(gain, code):
        return 0.35e-9 + span(gain) * code / 511

    runs, header = fake_trim_runs(monkeypatch, tmp_path, delay_of)
    try:
        loop.use_channel("491.52")
        target = loop.TVCO * 511 / 512
        gain, found, high, div_delay, cpu, edge_cpu, slope = loop.trim_dtc(header, tmp_path / "cells", tmp_path, [])
        best = min(range(256), key=lambda code: abs(span(code) - target))
    finally:
        loop.use_channel("737.28")
    # the nearest gain, or one within the tolerance that stopped the search
    assert gain == best or abs(span(gain) - target) < loop.TRIM_TOLERANCE * target
    assert abs(span(gain) - target) < 0.01 * target
    assert found == pytest.approx(span(gain), abs=1e-15)
    assert high == pytest.approx(delay_of(gain, 511), abs=1e-15)
    assert div_delay == pytest.approx(30 * PS, abs=1e-15)
    assert len(runs) <= loop.TRIM_PROBES and cpu == pytest.approx(40.0 * len(runs))
    assert edge_cpu == pytest.approx(40.0 / len(loop.TRIM_CODES))


def test_dtc_slope_range_known_answer_and_a_missing_or_swapped_tap():
    text = "dtc_tap0 = 1.0e-9\ndtc_tap15 = 2.275e-9\n"
    # 15 cells of 85 ps, and 511/32 of a cell
    assert loop.dtc_slope_range(text) == pytest.approx(511 / 32 * 85 * PS, rel=1e-9)
    with pytest.raises(loop.SpiceError, match="dtc_tap15"):
        loop.dtc_slope_range("dtc_tap0 = 1.0e-9\n")
    with pytest.raises(loop.SpiceError, match="does not follow"):
        loop.dtc_slope_range("dtc_tap0 = 2.275e-9\ndtc_tap15 = 1.0e-9\n")


def test_trim_deck_reads_taps_only_on_the_transistor_dtc(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    deck = loop.dtc_deck(header, tmp_path / "cells.spice", 80, loop.TRIM_CODES, [], loop.DTC_STEPS[0])
    assert "meas tran dtc_tap0 when v(xdtc.tap0)=0.35 rise=1" in deck
    assert "meas tran dtc_tap15 when v(xdtc.tap15)=0.35 rise=1" in deck
    stand_in = loop.dtc_deck(header, tmp_path / "cells.spice", 80, loop.TRIM_CODES, ["dtc"], loop.DTC_STEPS[0])
    assert "dtc_tap" not in stand_in


def test_trim_search_aims_the_slope_and_not_the_range(monkeypatch, tmp_path):
    # The fine full scale sits 10 % above a cell, so the range runs 0.61 % above 511/32 cells: the
    # search must land on the gain whose slope range, not whose range, is nearest the target.
    target = loop.TVCO * 511 / 512

    def span(gain):
        return 0.2e-9 + 180e-9 / (300 - gain)

    def delay_of(gain, code):
        return 0.35e-9 + span(gain) * code / 511

    excess = 0.10
    slope_of = {gain: span(gain) * 511 / 32 / (15 + 31 / 32 * (1 + excess)) for gain in range(256)}
    runs, header = fake_trim_runs(monkeypatch, tmp_path, delay_of, excess)
    gain, found, high, div_delay, cpu, edge_cpu, slope = loop.trim_dtc(header, tmp_path / "cells", tmp_path, [])
    best = min(range(256), key=lambda code: abs(slope_of[code] - target))
    by_range = min(range(256), key=lambda code: abs(span(code) - target))
    assert best != by_range
    assert gain == best or abs(slope_of[gain] - target) < loop.TRIM_TOLERANCE * target
    assert slope == pytest.approx(slope_of[gain], rel=1e-6) and found == pytest.approx(span(gain), rel=1e-6)


def test_trim_search_stops_within_the_tolerance(monkeypatch, tmp_path):
    # the first gain already lands on the target, so no second probe runs
    target = loop.TVCO * 511 / 512
    first = loop.TRIM_START["tt"]

    def delay_of(gain, code):
        return 0.3e-9 + target * (1 + 0.003 * (gain - first)) * code / 511

    runs, header = fake_trim_runs(monkeypatch, tmp_path, delay_of)
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    gain, found, *_ = loop.trim_dtc(header, tmp_path / "cells", tmp_path, [])
    assert gain == first and runs == [f"dtc_g{first}"]
    assert found == pytest.approx(target, rel=1e-9)


@pytest.mark.parametrize("offset", [-12, 9])
def test_trim_search_second_probe_from_the_slope(monkeypatch, tmp_path, offset):
    # The trim lies offset codes from the first gain, on a reciprocal line of TRIM_SLOPE at the trim,
    # so the second probe lands within a code of it from either side and the secant finishes.
    target = loop.TVCO * 511 / 512
    trim = loop.TRIM_START["ss"] + offset

    def delay_of(gain, code):
        return 0.3e-9 + target / (1 - loop.TRIM_SLOPE * (gain - trim)) * code / 511

    runs, header = fake_trim_runs(monkeypatch, tmp_path, delay_of)
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    gain, found, *_ = loop.trim_dtc(header, tmp_path / "cells", tmp_path, [])
    assert runs[0] == f"dtc_g{loop.TRIM_START['ss']}" and len(runs) <= 3
    assert abs(int(runs[1][5:]) - trim) <= 1
    assert gain == trim and found == pytest.approx(target, rel=1e-9)


def test_log_partial_run(tmp_path, capsys):
    ref_delay = 3 * NS
    table = run_table(ref_delay, [1.4 * NS] * 5, [300 * PS, -120 * PS, 40 * PS, 0.0], ref_delay + 5.5 * loop.TREF)
    rows = [f"{t:.15e} {r} {t:.15e} {d} {t:.15e} 0.3" for t, r, d in zip(table["time"], table["refd"], table["div"])]
    (tmp_path / "settle.txt").write_text("\n".join(rows) + "\n")
    loop.log_partial_run(tmp_path / "settle.txt", ref_delay, 0.35)
    said = capsys.readouterr().err
    assert "time errors so far (ps): 300.0 -120.0 40.0 0.0" in said
    # a missing or garbled file is logged, not raised, since the run has already failed
    loop.log_partial_run(tmp_path / "none.txt", ref_delay, 0.35)
    (tmp_path / "bad.txt").write_text("1 2 x\n")
    loop.log_partial_run(tmp_path / "bad.txt", ref_delay, 0.35)
    said = capsys.readouterr().err
    assert said.count("no time errors from the stopped run") == 2


# band search and oscillator table

def fake_vco_runs(monkeypatch, frequency):
    """VCO decks answered from frequency(band, vctrl); the bands and points of the runs."""
    runs = []

    def fake_run_pair(jobs, folder):
        answers = []
        for deck, name in jobs:
            band = sum(1 << bit for bit in range(5) if re.search(rf"^Vband{bit} \S+ 0 {{vdd}}$", deck, re.M))
            points = [float(value) for value in re.findall(r"^alter vc dc=(\S+)$", deck, re.M)]
            periods = 1 if name.startswith("vco_band") else 3
            lines = []
            for index, point in enumerate(points):
                lines.append(f"vco_a{index} = 2e-9")
                lines.append(f"vco_b{index} = {2e-9 + periods / frequency(band, point):.12e}")
                runs.append((band, point))
            answers.append(("\n".join(lines) + "\n", 10.0))
        return answers

    monkeypatch.setattr(loop, "run_pair", fake_run_pair)
    return runs


@pytest.mark.parametrize("process, shift, searched", [("tt", 0, 2), ("ss", 0, 3), ("tt", 9, 4), ("ff", -8, 4)])
def test_band_search_from_the_start_pair(monkeypatch, tmp_path, process, shift, searched):
    # 14 MHz a band, 800 MHz/V; the channel sits between bands 21 + shift and 22 + shift at 0.32 V
    def frequency(band, vctrl):
        return loop.FVCO + 14e6 * (band - shift - 21.4) + 800e6 * (vctrl - 0.32)

    runs = fake_vco_runs(monkeypatch, frequency)
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    band, points, freqs, cpu = loop.fit_vco(header, tmp_path / "n", tmp_path, [])
    assert band == 21 + shift
    searches = [run for run in runs if run[1] == loop.BAND_VCTRL]
    assert len(searches) == searched and len(runs) == searched + 2
    assert points == [0.30, 0.35]
    assert freqs == pytest.approx([frequency(band, 0.30), frequency(band, 0.35)], rel=1e-9)
    assert cpu == pytest.approx(10.0 * (searched + 2))


def test_band_search_fails_when_no_band_reaches_the_channel(monkeypatch, tmp_path):
    fake_vco_runs(monkeypatch, lambda band, vctrl: 400e6 + 5e6 * band)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    with pytest.raises(ValueError, match="no band reaches"):
        loop.fit_vco(header, tmp_path / "n", tmp_path, [])


# settling deck

def test_settle_deck_checks_every_cycle_from_the_first_check(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    ref_delay = 2.5e-9
    deck = loop.settle_deck(header, tmp_path / "cells", tmp_path / "core", ([0.3, 0.35], [7e8, 7.6e8]), 0.31,
                            50e-12, ref_delay, 150, [], loop.RUN_LIMIT, loop.DTC_STEPS[0], 23)
    first = float(re.search(r"^stop when time > (\S+)$", deck, re.M).group(1))
    stop = float(re.search(r"^tran 1p (\S+) ", deck, re.M).group(1))
    # the first check falls 1.5 periods after the source edge of cycle 23, the end after RUN_LIMIT
    assert (first - ref_delay) / loop.TREF == pytest.approx(23 + 1.5, abs=2e-3)
    assert (stop - ref_delay) / loop.TREF == pytest.approx(loop.RUN_LIMIT + 1.5, abs=2e-3)
    assert re.search(rf"^let chunks = {loop.RUN_LIMIT - 23}$", deck, re.M)
    next_step = float(re.search(r"let next = tnow \+ (\S+)$", deck, re.M).group(1))
    assert next_step / loop.TREF == pytest.approx(1, abs=1e-4)
    # the deck's last cycle at a check is the one that run_errors reads from a table ending there
    for end in (first, stop):
        table = {"time": [0.0, end]}
        assert math.floor((table["time"][-1] - ref_delay) / loop.TREF - loop.LAST_EDGE_SHARE) == \
            round((end - ref_delay) / loop.TREF - 1.5)


@pytest.mark.parametrize("first", [9, loop.RUN_LIMIT + 1])
def test_settle_deck_rejects_a_first_check_out_of_reach(tmp_path, first):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    with pytest.raises(ValueError, match="first check"):
        loop.settle_deck(header, tmp_path / "cells", tmp_path / "core", ([0.3, 0.35], [7e8, 7.6e8]), 0.31,
                         50e-12, 2.5e-9, 150, [], loop.RUN_LIMIT, loop.DTC_STEPS[0], first)


# DTC codes of the run

def test_accumulator_codes_known_answers():
    # residues 0, F, 2F and 3F less 2^20 give 511 less 0, 182, 365 and 36
    div = [10 * NS + index * loop.TREF for index in range(4)]
    pairs = [(edge + 300 * PS, edge) for edge in div]
    assert loop.run_codes(pairs, div) == [511, 329, 146, 475]
    assert loop.run_codes(pairs, div, fraction=1 << 19) == [511, 255, 511, 255]


def test_codes_count_only_div_edges_half_a_period_ahead():
    # a div edge just after its refd edge, or just before it, belongs to the cycle and is not counted
    div = [10 * NS, 10 * NS + loop.TREF + 200 * PS, 10 * NS + 2 * loop.TREF - 200 * PS]
    pairs = [(10 * NS, div[0]), (10 * NS + loop.TREF, div[1]), (10 * NS + 2 * loop.TREF, div[2])]
    assert loop.run_codes(pairs, div) == [511, 329, 146]
    # an edge missing ahead of the run moves every code
    assert loop.run_codes(pairs[1:], div[1:]) == [511, 329]


def test_run_codes_match_the_accumulator_rtl(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog not found")
    root = Path(__file__).resolve().parents[1]
    bench = tmp_path / "accum_codes.sv"
    bench.write_text("""`timescale 1ps/1fs
module accum_codes;
  logic clk = 0, rstb = 1;
  logic [4:0] p;
  logic [8:0] code;
  coot_accum accum (.clk(clk), .rstb(rstb), .N(5'd28), .F(20'd374261), .p(p), .code(code));
  initial begin
    #10 rstb = 0;
    #10 rstb = 1;
    repeat (12) begin
      #10 $display("code %0d", code);
      #10 clk = 1;
      #10 clk = 0;
    end
    $finish;
  end
endmodule
""")
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "accum"), str(bench), str(root / "rtl" / "coot_accum.sv")],
                   check=True)
    out = subprocess.run(["vvp", "-n", str(tmp_path / "accum")], capture_output=True, text=True, check=True).stdout
    rtl = [int(line.split()[1]) for line in out.splitlines() if line.startswith("code ")]
    assert len(rtl) == 12
    div = [index * loop.TREF for index in range(12)]
    assert loop.run_codes([(edge, edge) for edge in div], div, fraction=374261) == rtl


def test_settle_cpu_comes_from_the_process_not_the_log(monkeypatch, tmp_path):
    def busy_run(build, folder, name, plan, minutes):
        subprocess.run([sys.executable, "-c",
                        "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.3: pass"],
                       check=True)
        return "Accepted timepoints = 10\nTotal analysis time (seconds) = 99\n", 99.0, plan[0]

    monkeypatch.setattr(loop, "run_stepped", busy_run)
    monkeypatch.setattr(loop, "read_table", lambda path, columns: {name: [0.0, 1e-6] for name in ["time"] + columns})
    fits = (22, [0.30, 0.35], [728.6e6, 769.4e6], 124.1e-12, 150, 1606.9e-12, 50e-12)
    _, total, last, points, _, _, _ = loop.settle(tmp_path / "header", tmp_path / "cells", tmp_path, fits, [], 22)
    assert 0.25 < total == last < 5 and points == 10


@pytest.mark.parametrize("name, changed, left", [
    ("loop_gain_off", "gain + 3, stand_ins, RUN_LIMIT, steps, first)", "gain + 3"),
    ("loop_trim_off", "\nTRIM_CODE = 27\n", "TRIM_CODE = 27"),
])
def test_loop_patches_apply_to_a_copy(tmp_path, name, changed, left):
    root = Path(__file__).resolve().parents[1]
    patch_file = root / "tests" / "faults" / f"{name}.patch"
    assert patch_file.read_text().startswith("Deliberate test bug:")
    (tmp_path / "bench").mkdir()
    shutil.copy(root / "bench" / "loop.py", tmp_path / "bench" / "loop.py")
    if shutil.which("patch") is None:
        pytest.fail("patch not found")
    subprocess.run(["patch", "-s", "-d", str(tmp_path), "-p1", "-i", str(patch_file)], check=True)
    patched = (tmp_path / "bench" / "loop.py").read_text()
    assert patched.count(changed) == 1
    assert left not in (root / "bench" / "loop.py").read_text()


# static offset in lock

def steps_table(start, stop, steps):
    """Piecewise-linear table of named nodes at 0.3 V that step by the given volts at the given times."""
    times = sorted({start, stop} | {when + offset for when, _, _ in steps for offset in (-PS, PS)})
    table = {"time": times, "nz": [], "vctrl": []}
    for when in times:
        for node in ("nz", "vctrl"):
            table[node].append(0.3 + sum(volts for at, name, volts in steps if name == node and at < when))
    return table


def test_cycle_charges_known_answer():
    ref_delay = 10 * NS
    source = [ref_delay + index * loop.TREF for index in range(3)]
    pairs = [(edge + NS, edge + NS - 2 * PS) for edge in source]
    table = steps_table(0.0, source[2] + loop.TREF, [
        (source[1] - 0.3 * loop.TREF, "nz", 5e-3),     # before window 1 opens, so cycle 0's
        (source[1] + NS - PS / 2, "nz", 1e-3),         # between div and refd
        (source[1] + NS, "vctrl", 2e-3),
        (source[2] + 0.5 * NS, "nz", 3e-3),
        (source[2] + 0.7 * loop.TREF, "nz", -2e-3),    # after the falling edge, still cycle 2's
    ])
    charges = loop.cycle_charges(table, pairs, 400e-12, 30e-12, ref_delay)
    assert charges == pytest.approx([2.0e-12, 0.46e-12, 0.4e-12], abs=1e-20)
    # C1 goes with the inner node
    swapped = loop.cycle_charges(table, pairs, 30e-12, 400e-12, ref_delay)
    assert swapped == pytest.approx([0.15e-12, 0.83e-12, 0.03e-12], abs=1e-20)


def test_cycle_charges_add_back_the_shunts():
    ref_delay = 10 * NS
    table = steps_table(0.0, ref_delay + 2 * loop.TREF, [])
    pairs = [(ref_delay + NS, ref_delay + NS)]
    # 0.3 V on each of nz and vctrl through 1 Gohm for a period
    charges = loop.cycle_charges(table, pairs, 400e-12, 30e-12, ref_delay, 1e9)
    assert charges == pytest.approx([loop.TREF * 0.6 / 1e9], abs=1e-22)
    assert loop.cycle_charges(table, pairs, 400e-12, 30e-12, ref_delay) == pytest.approx([0.0], abs=1e-22)
    assert loop.SHUNT_OHM in (1e9, 1e10)


def test_cycle_charges_fail_on_bad_input():
    table = {"time": [0.0, loop.TREF], "nz": [0.3, 0.3], "vctrl": [0.3, 0.3]}
    with pytest.raises(ValueError, match="outside"):
        loop.cycle_charges(table, [(loop.TREF, loop.TREF)], 400e-12, 30e-12, 0.0)
    with pytest.raises(ValueError, match="positive"):
        loop.cycle_charges(table, [(NS, NS)], 0.0, 30e-12, 0.0)
    with pytest.raises(ValueError, match="positive"):
        loop.cycle_charges(table, [(NS, NS)], 400e-12, 30e-12, 0.0, 0.0)
    with pytest.raises(ValueError, match="not one cycle's edges"):
        loop.cycle_charges(table, [(NS, NS + loop.TREF / 2)], 400e-12, 30e-12, 0.0)


def test_charge_balance_known_answer_and_sign():
    # 60 uA of pump current about a balance at +1.5 ps: a divider 1 ps further ahead draws 60 aC
    errors = [(-1.0 + 0.5 * index) * PS for index in range(10)]
    charges = [-60e-6 * (error - 1.5 * PS) for error in errors]
    balance, slope = loop.charge_balance(errors, charges)
    assert balance == pytest.approx(1.5 * PS, abs=1e-16)
    assert slope == pytest.approx(-60e-6, rel=1e-9)
    # the same cycles in the other order give the same balance
    assert loop.charge_balance(errors[::-1], charges[::-1])[0] == pytest.approx(1.5 * PS, abs=1e-16)
    # a balance below zero keeps its sign
    charges = [-60e-6 * (error + 0.7 * PS) for error in errors]
    assert loop.charge_balance(errors, charges)[0] == pytest.approx(-0.7 * PS, abs=1e-16)


@pytest.mark.parametrize("errors, charges, message", [
    ([0.5 * PS * index for index in range(7)], [-1e-16 * index for index in range(7)], "8 needed"),
    ([0.1 * PS * index for index in range(9)], [-1e-17 * index for index in range(9)], "too little"),
    ([0.5 * PS * index for index in range(9)], [1e-16 * index for index in range(9)], "backwards"),
    ([0.5 * PS * index for index in range(9)], [-1e-16 * index for index in range(8)], "9 time errors for 8"),
    ([0.5 * PS * index for index in range(9)], ["x"] + [-1e-16] * 8, "not numbers"),
    ([float("nan")] + [0.5 * PS * index for index in range(8)], [-1e-16] * 9, "not finite"),
])
def test_charge_balance_rejects_bad_input(errors, charges, message):
    with pytest.raises(ValueError, match=message):
        loop.charge_balance(errors, charges)


def test_settle_deck_in_lock_writes_the_filter_node(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    deck = loop.settle_deck(header, tmp_path / "cells", tmp_path / "core", ([0.3, 0.35], [7e8, 7.6e8]), 0.31,
                            50e-12, 2.5e-9, 150, [], loop.HOLD_CYCLES, loop.DTC_STEPS[0], loop.HOLD_CYCLES,
                            data="hold.txt", filter_node=True)
    assert re.search(r"^wrdata hold\.txt v\(xcore\.refd\) v\(div\) v\(vctrl\) v\(xcore\.xlf\.nz\)$", deck, re.M)
    assert re.search(r"^save v\(xcore\.refd\) v\(div\) v\(vctrl\) v\(xcore\.xlf\.nz\)$", deck, re.M)
    assert re.search(r"^let chunks = 0$", deck, re.M)
    plain = loop.settle_deck(header, tmp_path / "cells", tmp_path / "core", ([0.3, 0.35], [7e8, 7.6e8]), 0.31,
                             50e-12, 2.5e-9, 150, [], loop.RUN_LIMIT, loop.DTC_STEPS[0], 23)
    assert re.search(r"^wrdata settle\.txt v\(xcore\.refd\) v\(div\) v\(vctrl\)$", plain, re.M)


def test_hold_starts_on_the_ideal_lock_position(monkeypatch, tmp_path):
    decks = []

    def fake_run(build, folder, name, plan, minutes):
        decks.append(build(plan[0]))
        return "", 0.0, plan[0]

    monkeypatch.setattr(loop, "run_stepped", fake_run)
    monkeypatch.setattr(loop, "read_table", lambda path, columns: {name: [0.0, 1e-6] for name in ["time"] + columns})
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    fits = (22, [0.30, 0.35], [728.6e6, 769.4e6], 124.1e-12, 150, 1606.9e-12, 50e-12)
    step = loop.step_timing(tmp_path, fits, [])[3]
    # the step run starts 287.5 ps with the divider ahead: refd moves that and half a DTC step earlier
    _, delay, _ = loop.hold(header, tmp_path / "cells", tmp_path, fits, [])
    want = step - 287.5 * PS - loop.TVCO / 1024
    while want < 2e-9:
        want += loop.TREF
    assert delay == pytest.approx(want, abs=1e-16)
    assert loop.TVCO / 1024 == pytest.approx(1.324 * PS, abs=0.001 * PS)
    # the deck writes six digits
    source = re.search(r"^Vref src 0 pulse\(\{vdd\} 0 (\S+) ", decks[0], re.M)
    assert float(source.group(1)) == pytest.approx(delay, abs=0.1 * PS)
    assert re.search(r"^wrdata hold\.txt ", decks[0], re.M)
    # a balance read earlier moves the start later by as much
    _, later, _ = loop.hold(header, tmp_path / "cells", tmp_path, fits, [], 1.5 * PS, "hold2")
    assert later - delay == pytest.approx(1.5 * PS, abs=1e-16)
    assert re.search(r"^wrdata hold2\.txt ", decks[1], re.M)


def fake_holds(monkeypatch, balance, spread=2.6 * PS):
    """Runs in lock of a linear pump about balance, whose errors spread about where each run starts."""
    starts = []

    def fake_hold(header, netlist, folder, fits, stand_ins, prior=0.0, name="hold"):
        starts.append(prior)
        errors = [prior + spread * ((index * 7) % 12 / 11 - 0.5) for index in range(13)]
        return {"errors": errors}, 0.0, 100.0

    monkeypatch.setattr(loop, "hold", fake_hold)
    monkeypatch.setattr(loop, "supply", lambda header: 0.7)
    monkeypatch.setattr(loop, "run_pairs", lambda table, delay, level: ([(e, 0.0) for e in table["errors"]], []))
    monkeypatch.setattr(loop, "cycle_charges",
                        lambda table, pairs, c1, c2, delay, shunt: [-60e-6 * (ref - balance) for ref, _ in pairs])
    return starts


def test_hold_balance_in_one_run(monkeypatch, tmp_path):
    starts = fake_holds(monkeypatch, 0.4 * PS)
    figures, cpu = loop.hold_balance("header", "cells", tmp_path, None, [], {"C1": 1.0, "C2": 1.0})
    assert figures["offset_ps"] == pytest.approx(0.4, abs=1e-9) and figures["hold_runs"] == 1
    assert figures["hold_slope_ua"] == pytest.approx(60.0, rel=1e-9) and figures["hold_cycles"] == 12
    assert cpu == 100.0 and starts == [0.0]


@pytest.mark.parametrize("balance", [3.0 * PS, -3.0 * PS])
def test_hold_balance_runs_again_from_a_one_sided_line(monkeypatch, tmp_path, balance):
    starts = fake_holds(monkeypatch, balance)
    figures, cpu = loop.hold_balance("header", "cells", tmp_path, None, [], {"C1": 1.0, "C2": 1.0})
    assert figures["offset_ps"] == pytest.approx(balance / PS, abs=1e-9) and figures["hold_runs"] == 2
    assert starts == pytest.approx([0.0, balance], abs=1e-18) and cpu == 200.0


def test_hold_balance_fails_when_no_run_straddles_the_balance(monkeypatch, tmp_path):
    fake_holds(monkeypatch, 3.0 * PS, spread=1.2 * PS)
    monkeypatch.setattr(loop, "HOLD_PRIOR_LIMIT", 1 * PS)
    with pytest.raises(ValueError, match="2 charges of each sign in 2 runs"):
        loop.hold_balance("header", "cells", tmp_path, None, [], {"C1": 1.0, "C2": 1.0})
