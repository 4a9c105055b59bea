import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import vco  # noqa: E402


def square(freq, duty, stop, step, delay=0.0, vdd=0.7):
    """Samples of a clock: low until delay, then high for duty of each period."""
    times = [k * step for k in range(int(round(stop / step)) + 1)]
    volts = []
    for t in times:
        phase = ((t - delay) * freq) % 1 if t >= delay else 1.0
        volts.append(vdd if phase < duty else 0.0)
    return times, volts


def sine(freq, stop, points, vdd=0.7):
    times = [stop * k / points for k in range(points + 1)]
    return times, [vdd / 2 * (1 - math.cos(2 * math.pi * freq * t)) for t in times]


# ---- crossings and frequency ----


def test_frequency_of_a_clean_clock():
    times, volts = sine(737.28e6, 12e-9, 6000)
    hertz, start, stop = vco.frequency(times, volts, 0.35)
    assert hertz == pytest.approx(737.28e6, rel=1e-4)
    assert stop - start == pytest.approx(vco.PERIODS / 737.28e6, rel=1e-4)


def test_frequency_uses_the_settled_periods():
    # two slow periods of start-up, then 800 MHz
    slow_t, slow_v = square(400e6, 0.5, 5e-9 - 1e-12, 1e-12)
    fast_t, fast_v = square(800e6, 0.5, 10e-9, 1e-12)
    times = slow_t + [5e-9 + t for t in fast_t]
    hertz, start, _ = vco.frequency(times, slow_v + fast_v, 0.35)
    assert hertz == pytest.approx(800e6, rel=2e-3)
    assert start > 5e-9


def test_frequency_rejects_a_drifting_clock():
    times = [k * 1e-12 for k in range(14001)]
    volts = [0.35 + 0.35 * math.sin(2 * math.pi * (400e6 * t + 20e15 * t * t)) for t in times]
    with pytest.raises(ValueError, match="not settled"):
        vco.frequency(times, volts, 0.35)


def test_frequency_needs_enough_edges():
    times, volts = square(500e6, 0.5, 8e-9, 1e-12)
    with pytest.raises(ValueError, match="rising edges"):
        vco.frequency(times, volts, 0.35)


def test_frequency_of_a_stopped_ring():
    with pytest.raises(ValueError, match="did not start"):
        vco.frequency([0, 1e-9, 2e-9], [0.7, 0.7, 0.7], 0.35)


# ---- averages ----


# ---- band figures ----

def test_overlap_of_two_bands():
    # band k tunes 500 to 600, band k+1 starts at 520: 80 of 100 MHz overlap
    assert vco.overlap_pct(500, 600, 520) == pytest.approx(80)
    # the share is of the lower band's range, not of the frequency
    assert vco.overlap_pct(500, 520, 510) == pytest.approx(50)


def test_overlap_sign_shows_a_gap():
    assert vco.overlap_pct(500, 600, 650) == pytest.approx(-50)


def test_overlap_needs_a_band_that_tunes_upwards():
    with pytest.raises(ValueError, match="not upwards"):
        vco.overlap_pct(600, 500, 550)


def test_worst_picks_in_either_order():
    assert vco.worst([3.0, 1.0, 2.0]) == (1.0, 1)
    assert vco.worst([1.0, 3.0, 2.0]) == (1.0, 0)
    assert vco.worst([2.0, 3.0, 1.0]) == (1.0, 2)
    assert vco.worst([3.0, 1.0, 2.0], largest=True) == (3.0, 0)
    assert vco.worst([1.0, 2.0, 3.0], largest=True) == (3.0, 2)
    with pytest.raises(ValueError):
        vco.worst([])


def geometric_table(start=430.0, step=0.03, tune=0.15):
    return {k: (start * (1 + step) ** k, start * (1 + step) ** k * (1 + tune)) for k in range(vco.BANDS)}


def test_summary_of_a_geometric_band_set():
    table = geometric_table()
    figures = vco.summary(table)
    assert figures["fmin_mhz"] == pytest.approx(430)
    assert figures["fmax_mhz"] == pytest.approx(430 * 1.03 ** 31 * 1.15)
    assert figures["band_step_max_pct"] == pytest.approx(3)
    assert figures["tune_min_pct"] == pytest.approx(15)
    # (1.15 - 1.03) / 0.15
    assert figures["overlap_min_pct"] == pytest.approx(80)


def test_summary_finds_the_worst_band_in_either_half():
    for bad in (3, 27):
        table = geometric_table()
        # band bad+1 starts higher: a larger step into it and a smaller overlap with band bad
        start, end = table[bad + 1]
        table[bad + 1] = (start * 1.05, end * 1.05)
        figures = vco.summary(table)
        assert figures["overlap_min_band"] == bad
        assert figures["band_step_max_band"] == bad
        assert figures["band_step_max_pct"] == pytest.approx(100 * (1.03 * 1.05 - 1))
        assert figures["overlap_min_pct"] < 80


def test_summary_shows_a_band_out_of_order():
    table = geometric_table()
    table[10], table[11] = table[11], table[10]
    assert vco.summary(table)["band_step_min_pct"] < 0


def test_summary_rejects_a_missing_band():
    table = geometric_table()
    del table[17]
    with pytest.raises(ValueError, match=r"\[17\]"):
        vco.summary(table)


def test_summary_rejects_a_garbled_band():
    table = geometric_table()
    table[4] = (450.0, float("nan"))
    with pytest.raises(ValueError, match="band 4"):
        vco.summary(table)


def test_locate_takes_the_band_nearest_mid_range():
    table = {k: (400.0 + 10 * k, 460.0 + 10 * k) for k in range(vco.BANDS)}
    # 737.28 MHz is held by bands 28 to 31, and band 31 puts it nearest mid-range
    band, vctrl = vco.locate(table, 737.28)
    assert band == 31
    assert vctrl == pytest.approx(0.20 + 0.25 * (737.28 - 710) / 60)
    band, vctrl = vco.locate(table, 500.0)
    assert band == 7
    assert vctrl == pytest.approx(0.325)


def test_locate_fails_outside_the_range():
    with pytest.raises(ValueError, match="no band holds"):
        vco.locate(geometric_table(), 300.0)


def test_interpolate():
    assert vco.interpolate(500, 10, 600, 12, 550) == pytest.approx(11)
    assert vco.interpolate(600, 12, 500, 10, 550) == pytest.approx(11)
    with pytest.raises(ValueError):
        vco.interpolate(500, 10, 500, 12, 550)


# ---- deck ----



# ---- deck and reruns ----

def test_deck_runs_the_points_it_is_given_under_its_options():
    text = vco.deck("header.spice", "cells.spice", 0.7, [(3, 0.20), (17, 0.45)], "method=gear abstol=1e-10")
    assert ".option method=gear abstol=1e-10" in text
    assert text.count("tran ") == 2
    assert "wrdata point-3-0.20.txt" in text and "wrdata point-17-0.45.txt" in text
    # band 17 is 10001 in binary
    block = text[text.index("* band 17"):]
    assert "alter Vb4 dc = 0.7" in block and "alter Vb3 dc = 0" in block and "alter Vb0 dc = 0.7" in block


def test_point_runs_long_enough_for_the_measured_periods():
    lines = vco.point_lines(0, 0.20, 0.7)
    words = [line for line in lines if line.startswith("tran ")][0].split()
    step, stop = float(words[1]), float(words[2])
    period = 1 / (vco.FLOOR_MHZ * 1e6)
    assert stop == pytest.approx((vco.SKIP + vco.PERIODS + 1.5) * period, rel=1e-3)
    assert step == pytest.approx(period / vco.STEPS_PER_PERIOD, rel=1e-3)


def test_unsettled_finds_short_and_missing_points(tmp_path):
    times, volts = square(500e6, 0.5, 12e-9, 1e-12, delay=0.2e-9)
    good = "\n".join(f"{t:.6e} {v:.4f} {t:.6e} -1e-3" for t, v in zip(times, volts))
    short = "\n".join(f"{t:.6e} {v:.4f} {t:.6e} -1e-3" for t, v in zip(times[:2500], volts[:2500]))
    (tmp_path / "point-0-0.20.txt").write_text(good)
    (tmp_path / "point-0-0.45.txt").write_text(short)
    points = [(0, 0.20), (0, 0.45), (1, 0.20)]
    assert vco.unsettled(tmp_path, points, 0.7) == [(0, 0.45), (1, 0.20)]


def test_stopped_points_compare_the_end_with_the_stop_time():
    points = [(3, 0.20), (3, 0.45), (4, 0.20)]
    stops = {point: vco.point_span(*point)[1] for point in points}
    log = "\n".join([
        f"point 3 0.20 reached {0.4 * stops[(3, 0.20)]:.6e}",
        "doAnalyses: TRAN:  Timestep too small",
        f"point 3 0.45 reached {stops[(3, 0.45)]:.6e}",
        f"point 4 0.20 reached {0.99 * stops[(4, 0.20)]:.6e}",
    ])
    assert vco.stopped_points(log, points) == [(3, 0.20), (4, 0.20)]
    assert vco.stopped_points(log, [(3, 0.45)]) == []


def test_a_point_echoed_to_four_digits_has_reached_its_end():
    # ngspice's echo rounds 1.5774e-08 down to 1.577E-08
    for point in [(0, 0.45), (2, 0.45), (3, 0.45), (0, 0.20)]:
        stop = vco.point_span(*point)[1]
        log = f"point {point[0]} {point[1]:.2f} reached {float(f'{stop:.3e}'):.3E}\n"
        assert vco.stopped_points(log, [point]) == []


def test_a_point_without_a_time_vector_has_stopped():
    points = [(23, 0.45), (24, 0.20)]
    log = f"point 23 0.45 reached\npoint 24 0.20 reached {vco.point_span(24, 0.20)[1]:.4E}\n"
    assert vco.stopped_points(log, points) == [(23, 0.45)]


def test_a_point_that_never_reports_fails():
    log = f"point 3 0.20 reached {vco.point_span(3, 0.20)[1]:.6e}\n"
    with pytest.raises(vco.SpiceError, match="band 5"):
        vco.stopped_points(log, [(3, 0.20), (5, 0.45)])


def test_sweep_reruns_what_stops_under_the_next_options(monkeypatch, tmp_path):
    # band 0 at 0.20 V stops under trap, band 1 at 0.45 V loses its operating point under trap and
    # Gear, and the third options run both
    monkeypatch.setattr(vco, "BANDS", 2)
    points = [(code, vctrl) for code in range(2) for vctrl in vco.VCTRL]
    bad = {0: {(0, 0.20), (1, 0.45)}, 1: {(1, 0.45)}, 2: set()}
    runs = []

    def fake_run(deck, folder, name, minutes=30):
        attempt = int(name[-1])
        ran = [point for point in points if f"* band {point[0]} at {point[1]:.2f} V" in deck]
        runs.append((attempt, ran))
        lines = []
        for point in ran:
            stop = vco.point_span(*point)[1]
            if point in bad[attempt]:
                lines.append(f"point {point[0]} {point[1]:.2f} reached")
            else:
                times, volts = square(400e6 * (1 + point[0]), 0.5, stop, 2e-12)
                Path(folder, f"point-{point[0]}-{point[1]:.2f}.txt").write_text(
                    "\n".join(f"{t:.6e} {v:.4f} {t:.6e} -1e-3" for t, v in zip(times, volts)))
                lines.append(f"point {point[0]} {point[1]:.2f} reached {stop:.4E}")
        if bad[attempt] & set(ran):
            lines.append("Error: Transient op failed, timestep too small")
        Path(folder, f"{name}.log").write_text("\n".join(lines) + "\n")
        if bad[attempt] & set(ran):
            # as spicerun.run words it: the first error word, and the log
            raise vco.SpiceError(f"{name}: Error (see {name}.log)")
        return "\n".join(lines), 1.0

    monkeypatch.setattr(vco, "run", fake_run)
    for point in points:
        Path(tmp_path, f"point-{point[0]}-{point[1]:.2f}.txt").unlink(missing_ok=True)
    cpu, reruns = vco.sweep("header", "netlist", 0.7, tmp_path)
    assert [attempt for attempt, _ in runs] == [0, 1, 2]
    assert reruns == [[(0, 0.20), (1, 0.45)], [(1, 0.45)]]
    assert runs[2][1] == [(1, 0.45)] and "rshunt" in vco.OPTIONS[2]


def test_sweep_passes_other_errors(monkeypatch, tmp_path):
    monkeypatch.setattr(vco, "BANDS", 1)

    def fake_run(deck, folder, name, minutes=30):
        raise vco.SpiceError(f"{name}: Error: unknown subckt vco")

    monkeypatch.setattr(vco, "run", fake_run)
    with pytest.raises(vco.SpiceError, match="unknown subckt"):
        vco.sweep("header", "netlist", 0.7, tmp_path)
