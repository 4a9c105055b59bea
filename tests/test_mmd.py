import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import mmd  # noqa: E402


def square(period, high, count, step=None, vdd=0.7, start=0.0):
    """Piecewise-linear square wave, rising at start + k * period, high for `high` seconds."""
    step = step or period / 100
    times, volts = [], []
    t = start
    for _ in range(count):
        for edge, level in ((t, vdd), (t + high, 0.0)):
            times += [edge - step / 2, edge + step / 2]
            volts += [vdd - level, level]
        t += period
    return times, volts


def divider_edges(moduli, period, delay):
    """Input edges and the output edges of an ideal divider that counts the given moduli."""
    total = sum(moduli) + 1
    in_edges = [k * period for k in range(total)]
    out_edges, index = [delay], 0
    for modulus in moduli:
        index += modulus
        out_edges.append(index * period + delay)
    return in_edges, out_edges


# ---- edges -------------------------------------------------------------------------------------


def test_code_at_reads_msb_first():
    times = [0, 1]
    bits = [[0.7, 0.7], [0.0, 0.0], [0.7, 0.7], [0.0, 0.0], [0.7, 0.7]]
    assert mmd.code_at(times, bits, 0.5, 0.35) == 21


def test_code_at_outside_waveform_fails():
    with pytest.raises(ValueError, match="outside"):
        mmd.code_at([0, 1], [[0.7, 0.7]], 2, 0.35)
    with pytest.raises(ValueError, match="no bits"):
        mmd.code_at([0, 1], [], 0.5, 0.35)


# ---- divider counts ----------------------------------------------------------------------------

def test_periods_between_counts_known_moduli():
    in_edges, out_edges = divider_edges([16, 17, 31], 1.0, 0.3)
    assert mmd.periods_between(in_edges, out_edges) == [16, 17, 31]


def test_periods_between_needs_two_output_edges():
    with pytest.raises(ValueError, match="no whole output period"):
        mmd.periods_between([0, 1, 2], [0.5])
    with pytest.raises(ValueError, match="no input edges"):
        mmd.periods_between([], [0.5, 1.5])


def test_count_errors_counts_mismatches_and_checks_lengths():
    assert mmd.count_errors([16, 17, 16], [16, 17, 16]) == 0
    assert mmd.count_errors([17, 16, 16], [16, 17, 16]) == 2
    with pytest.raises(ValueError, match="counts for"):
        mmd.count_errors([16, 17], [16, 17, 16])
    with pytest.raises(ValueError, match="no cycles"):
        mmd.count_errors([], [])


def p_waveforms(moduli, out_edges, lag, width=5):
    """p bits (MSB first) that take moduli[j] a lag after out edge j, as the accumulator does."""
    times = [0.0]
    codes = [moduli[0]]
    for edge, modulus in zip(out_edges, moduli):
        times += [edge + lag, edge + lag + 1e-3]
        codes += [codes[-1], modulus]
    times.append(out_edges[-1] + 10)
    codes.append(codes[-1])
    bits = [[0.7 * ((code >> bit) & 1) for code in codes] for bit in reversed(range(width))]
    return times, bits


def test_modulus_check_passes_a_divider_that_follows_the_pipeline():
    moduli = [20, 20, 16, 17, 30, 31]
    in_edges, out_edges = divider_edges(moduli, 1.0, 0.2)
    times, bits = p_waveforms(moduli, out_edges, 0.3)
    assert mmd.modulus_check(in_edges, out_edges, times, bits, 0.35, 2, [16, 17, 30, 31]) == 0


def test_modulus_check_catches_a_divider_one_cycle_late():
    # the divider applies each modulus one cycle later than p asks for (the fault of taking p at
    # the output edge)
    wanted = [20, 20, 16, 17, 16, 17]
    applied = [20, 20, 20, 16, 17, 16]
    in_edges, out_edges = divider_edges(applied, 1.0, 0.2)
    times, bits = p_waveforms(wanted, out_edges, 0.3)
    assert mmd.modulus_check(in_edges, out_edges, times, bits, 0.35, 2, [16, 17, 16, 17]) == 4


def test_modulus_check_fails_when_the_driver_is_out_of_step():
    moduli = [20, 20, 16, 17]
    in_edges, out_edges = divider_edges(moduli, 1.0, 0.2)
    times, bits = p_waveforms(moduli, out_edges, 0.3)
    with pytest.raises(ValueError, match="driver was set"):
        mmd.modulus_check(in_edges, out_edges, times, bits, 0.35, 2, [17, 16])


def test_modulus_check_fails_when_cycles_are_missing():
    moduli = [20, 20, 16]
    in_edges, out_edges = divider_edges(moduli, 1.0, 0.2)
    times, bits = p_waveforms(moduli, out_edges, 0.3)
    with pytest.raises(ValueError, match="wanted"):
        mmd.modulus_check(in_edges, out_edges, times, bits, 0.35, 2, [16, 17])


def test_delay_is_measured_from_the_causing_edge():
    in_edges, out_edges = divider_edges([16, 17], 1e-9, 150e-12)
    assert mmd.delay(in_edges, out_edges, 1e-9) == pytest.approx(150e-12)


def test_delay_rejects_scattered_pairs():
    with pytest.raises(ValueError, match="spread"):
        mmd.delay([0, 1e-9, 2e-9], [0.1e-9, 1.9e-9], 1e-9)
    with pytest.raises(ValueError, match="no edges"):
        mmd.delay([], [1e-9], 1e-9)


# ---- duty and edges ----------------------------------------------------------------------------

def test_duty_cycles_of_a_known_square():
    times, volts = square(10.0, 3.0, 4)
    rises = mmd.crossings(times, volts, 0.35)
    falls = mmd.crossings(times, volts, 0.35, rising=False)
    assert mmd.duty_cycles(rises, falls) == pytest.approx([30.0, 30.0, 30.0])


def test_duty_cycles_need_one_fall_a_period():
    with pytest.raises(ValueError, match="falling edges"):
        mmd.duty_cycles([0, 10, 20], [3, 5, 13])
    with pytest.raises(ValueError, match="no whole period"):
        mmd.duty_cycles([0], [3])


def test_worst_duty_in_both_orders():
    assert mmd.worst_duty([49.0, 52.0, 50.5]) == 52.0
    assert mmd.worst_duty([52.0, 49.0, 50.5]) == 52.0
    assert mmd.worst_duty([47.0, 51.0]) == 47.0
    assert mmd.worst_duty([51.0, 47.0]) == 47.0
    with pytest.raises(ValueError):
        mmd.worst_duty([])


def test_transition_times_of_known_ramps():
    # rise 0 to 1 over 10, fall 1 to 0 over 20: 10-90 % takes 8 and 16
    times = [0, 10, 50, 70, 100]
    volts = [0, 1, 1, 0, 0]
    assert sorted(mmd.transition_times(times, volts, 0.1, 0.9)) == pytest.approx([8.0, 16.0])


def test_transition_times_reject_bad_levels_and_flat_input():
    with pytest.raises(ValueError, match="low level"):
        mmd.transition_times([0, 1], [0, 1], 0.9, 0.1)
    with pytest.raises(ValueError, match="no complete edge"):
        mmd.transition_times([0, 1, 2], [0, 0, 0], 0.1, 0.9)


def test_worst_edge_pct_in_both_orders():
    period = 1 / 737.28e6
    assert mmd.worst_edge_pct([100e-12, 150e-12], period) == pytest.approx(11.06, abs=0.01)
    assert mmd.worst_edge_pct([150e-12, 100e-12], period) == pytest.approx(11.06, abs=0.01)
    with pytest.raises(ValueError):
        mmd.worst_edge_pct([], period)


# ---- power and hold ----------------------------------------------------------------------------


def test_stays_low():
    times, volts = square(10.0, 5.0, 2)
    assert mmd.stays_low(times, volts, 5.0, 9.96, 0.07)
    assert not mmd.stays_low(times, volts, 0, 20, 0.07)
    with pytest.raises(ValueError, match="no points"):
        mmd.stays_low(times, volts, 100, 200, 0.07)


# ---- driver --------------------------------------------------------------------------------------

def test_state_file_inverts_bits_and_holds_the_first_and_last_states():
    lines = mmd.state_file([16, 27]).splitlines()
    settle = mmd.SETTLE_CYCLES + 1
    assert len(lines) == 2 * (settle + 2)
    assert lines[0] == "0 1s 1s 1s 1s 0 -> 1"
    # 27 is 1 1011: p3..p0 = 1 0 1 1, inverted for the kit inverters
    last = settle + 1
    assert lines[-2] == f"{last} 0s 1s 0s 0s 0 -> {last}"
    assert lines[-1] == f"{last} 0s 1s 0s 0s 1 -> {last}"


def test_sequence_covers_every_modulus_and_switches_each_cycle():
    assert set(mmd.SEQUENCE) == set(range(16, 32))
    assert all(a != b for a, b in zip(mmd.SEQUENCE, mmd.SEQUENCE[1:]))


def test_analysis_seconds_reads_the_rusage_line():
    log = "No. of Data Rows : 1125\nTotal analysis time (seconds) = 12.5\nNote: done\n"
    assert mmd.analysis_seconds(log) == pytest.approx(12.5)
    with pytest.raises(ValueError, match="no analysis time"):
        mmd.analysis_seconds("Total elapsed time (seconds) = 3\n")
