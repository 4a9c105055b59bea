"""Edges, levels and averages that every bench reads from its waveforms."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import waveform  # noqa: E402

NS = 1e-9


def square(rises, width=5 * NS, edge=0.1 * NS, high=0.7):
    """Pulses of the given width, with linear edges centred on the listed times."""
    times, volts = [0.0], [0.0]
    for rise in rises:
        for start, low_to_high in ((rise, True), (rise + width, False)):
            times += [start - edge / 2, start + edge / 2]
            volts += [0.0, high] if low_to_high else [high, 0.0]
    times.append(times[-1] + NS)
    volts.append(0.0)
    return times, volts


# edges

def test_crossings_known_times_both_directions():
    times, volts = square([10 * NS, 48.5 * NS, 87 * NS])
    assert waveform.crossings(times, volts, 0.35) == pytest.approx([10 * NS, 48.5 * NS, 87 * NS], abs=1e-15)
    assert waveform.crossings(times, volts, 0.35, rising=False) == pytest.approx(
        [15 * NS, 53.5 * NS, 92 * NS], abs=1e-15)
    assert waveform.rising_edges(times, volts, 0.35) == waveform.crossings(times, volts, 0.35)


def test_crossings_follow_the_level():
    times, volts = [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 0.0, 1.0]
    assert waveform.crossings(times, volts, 0.25) == pytest.approx([0.25, 2.25])
    assert waveform.crossings(times, volts, 0.75) == pytest.approx([0.75, 2.75])
    assert waveform.crossings(times, volts, 0.25, rising=False) == pytest.approx([1.75])


def test_inverted_waveform_swaps_the_edges():
    times, volts = square([10 * NS])
    assert waveform.rising_edges(times, [-v for v in volts], -0.35) == pytest.approx([15 * NS], abs=1e-15)


def test_repeated_time_points_are_accepted():
    assert waveform.crossings([0, 1, 1, 2], [0, 0.2, 0.6, 1], 0.5) == pytest.approx([1.0])


@pytest.mark.parametrize("times, volts, message", [
    (None, [0, 1], "missing"),
    ([0, 1], None, "missing"),
    ([0, 1, 2], [0, 1], "3 times for 2"),
    ([0], [0], "at least two"),
    ([0, 2, 1], [0, 1, 0], "goes back"),
    ([0, 1, 2], [0, float("nan"), 1], "not a number"),
    ([0, 1, 2], [0, math.inf, 1], "not a number"),
])
def test_garbled_waveforms_fail(times, volts, message):
    with pytest.raises(ValueError, match=message):
        waveform.crossings(times, volts, 0.35)


def test_messages_name_the_waveform():
    with pytest.raises(ValueError, match="^div: "):
        waveform.crossings([0, 1, 2], [0, 1], 0.5, name="div")


# levels and averages

def test_level_at_interpolates_and_refuses_outside():
    assert waveform.level_at([0, 1, 2], [0, 1, 0], 0.25) == pytest.approx(0.25)
    assert waveform.level_at([0, 1, 2], [0, 1, 0], 1.5) == pytest.approx(0.5)
    assert waveform.level_at([0.0, 2.0], [1.0, 3.0], 0.5) == pytest.approx(1.5)
    with pytest.raises(ValueError, match="outside"):
        waveform.level_at([0, 1, 2], [0, 1, 0], 3)
    with pytest.raises(ValueError, match="missing"):
        waveform.level_at(None, None, 0)


def test_mean_between_a_ramp_a_triangle_and_a_sine():
    assert waveform.mean_between([0, 1, 2], [0, 1, 2], 0.5, 1.5) == pytest.approx(1.0)
    assert waveform.mean_between([0, 1, 2, 3, 4], [0, 2, 0, 2, 0], 0, 4) == pytest.approx(1.0)
    assert waveform.mean_between([0, 1, 2, 3, 4], [0, 2, 0, 2, 0], 0.5, 1.5) == pytest.approx(1.5)
    times = [k * 1e-3 for k in range(2001)]
    volts = [0.3 + 0.01 * math.sin(2 * math.pi * t) for t in times]
    assert waveform.mean_between(times, volts, 0.25, 1.25) == pytest.approx(0.3, abs=1e-7)


def test_mean_between_refuses_empty_and_outside_windows():
    with pytest.raises(ValueError, match="empty"):
        waveform.mean_between([0, 1], [0, 1], 0.5, 0.5)
    with pytest.raises(ValueError, match="outside"):
        waveform.mean_between([0, 1], [0, 1], 0.5, 1.5)
    with pytest.raises(ValueError, match="outside"):
        waveform.mean_between([0, 1], [1, 1], -0.5, 0.5)
