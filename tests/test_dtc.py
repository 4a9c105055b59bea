import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import dtc  # noqa: E402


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


def model_delays(cell=150.0, fine_scale=151.7, first=400.0):
    """Delays in seconds of an ideal DTC: code = 32 * tap + fine."""
    delays = {}
    for code in range(512):
        tap, fine = divmod(code, 32)
        delays[code] = (first + tap * cell + fine * fine_scale / 32) * 1e-12
    return delays


def split(delays, offset=37e-12):
    """Tap ends and fine codes of a model, the fine run shifted as a run of its own would be."""
    taps = {c: d for c, d in delays.items() if c % 32 in (0, 31)}
    fine = {f: delays[f] + offset for f in range(32)}
    return taps, fine


# edges

def test_rising_edge_is_interpolated_at_half_supply():
    times = [i * 1e-12 for i in range(200)]
    values = ramp(times, 50e-12, 150e-12)
    edges = dtc.rising_edges(times, values, 0.35)
    assert edges == pytest.approx([100e-12], abs=1e-16)


def test_falling_edges_are_not_counted():
    times = [i * 1e-12 for i in range(300)]
    values = ramp(times, 50e-12, 60e-12)
    values = [v if t < 200e-12 else 0.0 for t, v in zip(times, values)]
    assert len(dtc.rising_edges(times, values, 0.35)) == 1


def test_rising_edges_rejects_unequal_series():
    with pytest.raises(ValueError):
        dtc.rising_edges([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


def test_edge_delays_pair_each_reference_edge_with_its_own_output_edge():
    ref = [1e-9, 6e-9, 11e-9]
    out = [1.4e-9, 8.9e-9, 11.2e-9]
    assert dtc.edge_delays(ref, out) == pytest.approx([0.4e-9, 2.9e-9, 0.2e-9])


def test_edge_delays_fail_on_a_missing_output_edge():
    with pytest.raises(ValueError, match="reference edge 1"):
        dtc.edge_delays([1e-9, 6e-9, 11e-9], [1.4e-9, 11.2e-9])


def test_edge_delays_fail_on_an_extra_output_edge():
    with pytest.raises(ValueError):
        dtc.edge_delays([1e-9, 6e-9], [1.4e-9, 1.5e-9, 6.3e-9])


# code order and transfer

def test_tap_and_fine_runs_hold_every_code_they_need():
    taps, fine = dtc.tap_codes(), dtc.fine_codes()
    assert taps[:2] == [0, 511] and len(taps) == 32
    assert set(taps) == {32 * k for k in range(16)} | {32 * k + 31 for k in range(16)}
    assert fine[:32] == list(range(32)) and fine[-1] == 0


def test_edge_times_hold_the_probe_cycle_high_longer():
    times, highs = dtc.edge_times(3, probe=True)
    assert highs == pytest.approx([dtc.HIGH, dtc.PROBE_HIGH, dtc.HIGH])
    low = dtc.PERIOD - dtc.HIGH
    assert times[1] - times[0] == pytest.approx(dtc.PERIOD)
    assert times[2] - times[1] == pytest.approx(dtc.PROBE_HIGH + low)
    times, highs = dtc.edge_times(3, probe=False)
    assert times[2] - times[1] == pytest.approx(dtc.PERIOD)


def test_delays_by_code_keeps_the_first_and_reports_drift():
    delay, drift = dtc.delays_by_code([0, 511, 0], [400e-12, 2800e-12, 400.3e-12])
    assert delay == {0: 400e-12, 511: 2800e-12}
    assert drift == pytest.approx(0.3e-12)


def test_delays_by_code_rejects_a_short_list():
    with pytest.raises(ValueError):
        dtc.delays_by_code([0, 511, 0], [400e-12, 2800e-12])


def test_transfer_of_an_ideal_dtc():
    result = dtc.transfer(*split(model_delays()))
    # range: 15 cells plus 31/32 of the fine full scale
    assert result["range_ns"] == pytest.approx((15 * 150 + 31 * 151.7 / 32) / 1000)
    assert result["cell_ps"] == pytest.approx(150.0)
    assert result["fine_full_scale_ps"] == pytest.approx(151.7)
    assert len(result["steps"]) == 511
    assert min(result["fine_steps"]) == pytest.approx(151.7 / 32)
    # the boundary step is the cell less 31/32 of the fine full scale
    assert result["boundaries"] == pytest.approx([150 - 31 * 151.7 / 32] * 15)
    assert result["fine_check_ps"] == pytest.approx(0, abs=1e-9)


def test_transfer_sees_a_swapped_tap_as_a_negative_step():
    delays = model_delays()
    for fine in range(32):
        delays[32 * 7 + fine], delays[32 * 8 + fine] = delays[32 * 8 + fine], delays[32 * 7 + fine]
    result = dtc.transfer(*split(delays))
    # tap 8 now follows tap 6 a cell too late, and tap 7 follows tap 8 two cells too early
    assert min(result["steps"]) == pytest.approx(150 - 31 * 151.7 / 32 - 2 * 150)
    assert max(result["steps"]) == pytest.approx(150 - 31 * 151.7 / 32 + 150)


def test_transfer_scales_fine_steps_to_each_tap():
    delays = model_delays()
    # tap 3 has a fine stage 10 % steeper: its own steps grow, the boundary into tap 4 shrinks
    for fine in range(32):
        delays[96 + fine] = delays[96] + fine * 1.1 * 151.7 / 32 * 1e-12
    result = dtc.transfer(*split(delays))
    tap3 = result["steps"][3 * 32:3 * 32 + 31]
    assert tap3 == pytest.approx([1.1 * 151.7 / 32] * 31)
    assert result["boundaries"][3] == pytest.approx(150 - 1.1 * 31 * 151.7 / 32)


def test_transfer_needs_every_code_it_uses():
    taps, fine = split(model_delays())
    del taps[480]
    with pytest.raises(ValueError, match="480"):
        dtc.transfer(taps, fine)
    taps, fine = split(model_delays())
    del fine[17]
    with pytest.raises(ValueError, match="fine 17"):
        dtc.transfer(taps, fine)


# worst over seeds and trim

def test_worst_picks_in_both_orders():
    assert dtc.worst({1: 2.41, 2: 2.43}, min) == (2.41, 1)
    assert dtc.worst({1: 2.43, 2: 2.41}, min) == (2.41, 2)
    assert dtc.worst({1: 5.2, 2: 4.9}, max) == (5.2, 1)
    assert dtc.worst({1: 4.9, 2: 5.2}, max) == (5.2, 2)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        dtc.worst({}, max)


def test_trim_choice_takes_the_bracketing_code():
    probes = {100: 2.31, 120: 2.52, 110: 2.402, 109: 2.391, 111: 2.413}
    assert dtc.trim_choice(probes) == 110


def test_trim_choice_needs_the_code_below_probed():
    with pytest.raises(ValueError, match="brackets"):
        dtc.trim_choice({100: 2.31, 110: 2.402})


def test_trim_choice_fails_when_no_code_reaches():
    with pytest.raises(ValueError):
        dtc.trim_choice({200: 2.1, 255: 2.3, 254: 2.29})


def test_parse_probes_reads_search_lines():
    text = "PROBE 96 4.0E-10 2.7E-09\nPROBE 97 4.0e-10 2.81e-09\nCHOSEN 97\n"
    probes, chosen = dtc.parse_probes(text)
    assert chosen == 97
    assert probes[96] == pytest.approx(2.3) and probes[97] == pytest.approx(2.41)


def test_parse_probes_rejects_a_failed_measure():
    with pytest.raises(ValueError, match="gain 96"):
        dtc.parse_probes("PROBE 96 -1 2.7E-09\nCHOSEN 96\n")


def test_parse_probes_rejects_a_garbled_log():
    with pytest.raises(ValueError):
        dtc.parse_probes("PROBE 96 4e-10\n")


def test_deck_names_the_seed_and_mismatch():
    text = dtc.deck("header.spice", "cells.spice", 4, 0.7, "w.txt", dtc.fine_codes(), gain=201)
    assert ".option seed=4" in text and ".param mc=1" in text
    assert text.index(".option seed=4") < text.index(".include header.spice")
    assert "Xpfd vdd 0 out" in text and "Xbias vdd 0 en" in text
    # gain 201 is 11001001 in binary
    assert "Vgain0 gain0 0 0.7" in text and "Vgain1 gain1 0 0.0" in text and "Vgain7 gain7 0 0.7" in text
    assert "PROBE" not in text


def test_trim_deck_searches_and_writes_no_waveform():
    text = dtc.deck("header.spice", "cells.spice", 4, 0.7, "", [0, 511], first_gain=90)
    assert "let code = 90" in text and "echo CHOSEN" in text and "wrdata" not in text


def test_analysis_seconds_takes_the_last_total():
    log = "Total analysis time (seconds) = 12.5\nTotal analysis time (seconds) = 30.25\n"
    assert dtc.analysis_seconds(log) == 30.25
    with pytest.raises(ValueError):
        dtc.analysis_seconds("no time here")
