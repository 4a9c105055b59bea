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


def test_frequency_checks_the_falling_edges_half_a_period_away():
    # the last period 5 % shorter than those before it
    slow_t, slow_v = square(760e6, 0.5, 6 / 760e6 - 1e-12, 1e-12)
    fast_t, fast_v = square(800e6, 0.5, 1.2 / 800e6, 1e-12)
    times = slow_t + [6 / 760e6 + t for t in fast_t]
    with pytest.raises(ValueError, match="not settled"):
        vco.frequency(times, slow_v + fast_v, 0.35)
    # two settled periods at the new frequency pass
    fast_t, fast_v = square(800e6, 0.5, 2.2 / 800e6, 1e-12)
    times = slow_t + [6 / 760e6 + t for t in fast_t]
    hertz, start, stop = vco.frequency(times, slow_v + fast_v, 0.35)
    assert hertz == pytest.approx(800e6, rel=2e-3)


def test_frequency_rejects_a_drifting_clock():
    times = [k * 1e-12 for k in range(14001)]
    volts = [0.35 + 0.35 * math.sin(2 * math.pi * (400e6 * t + 20e15 * t * t)) for t in times]
    with pytest.raises(ValueError, match="not settled"):
        vco.frequency(times, volts, 0.35)


def test_frequency_needs_enough_edges():
    # falling edges at 1 and 3 ns, a rising edge at 2 ns only
    times, volts = square(500e6, 0.5, 3.5e-9, 1e-12)
    with pytest.raises(ValueError, match="1 rising and 2 falling edges"):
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


# ---- sweep schedule and deck ----

def test_segments_follow_the_switch_before_them():
    base = vco.PERIODS + 0.5
    assert vco.segment_periods(None, (0, 0.20)) == vco.START_PERIODS
    # bit 0 alone, bits 0 and 1, bits 0 to 2, bits 0 to 3, bits 0 to 4, and vctrl alone
    assert vco.segment_periods((4, 0.20), (5, 0.20)) == base + vco.SETTLE_PERIODS[0]
    assert vco.segment_periods((6, 0.45), (5, 0.45)) == base + vco.SETTLE_PERIODS[0]
    assert vco.segment_periods((3, 0.20), (4, 0.20)) == base + vco.SETTLE_PERIODS[1]
    assert vco.segment_periods((8, 0.20), (7, 0.20)) == base + vco.SETTLE_PERIODS[2]
    assert vco.segment_periods((16, 0.45), (15, 0.45)) == base + vco.SETTLE_PERIODS[2]
    assert vco.segment_periods((0, 0.20), (0, 0.45)) == base + vco.SETTLE_PERIODS[2]
    # the upper half of the bands settles longer
    assert vco.segment_periods((30, 0.20), (29, 0.20)) == base + vco.SETTLE_PERIODS[0] + vco.UPPER_SETTLE
    assert vco.segment_periods((24, 0.20), (23, 0.20)) == base + vco.SETTLE_PERIODS[2] + vco.UPPER_SETTLE
    assert vco.segment_periods((15, 0.45), (16, 0.45)) == base + vco.SETTLE_PERIODS[2] + vco.UPPER_SETTLE


def test_schedule_is_contiguous_and_sized_by_the_floor():
    points = [(0, 0.20), (1, 0.20), (1, 0.45)]
    spans = vco.schedule(points)
    assert spans[0][0] == 0
    assert spans[0][1] == pytest.approx(vco.START_PERIODS / (vco.FLOOR_MHZ * 1e6))
    assert spans[1][0] == spans[0][1] and spans[2][0] == spans[1][1]
    floor = 1 / (vco.FLOOR_MHZ * 1e6 * (1 + 1 / vco.FLOOR_SPAN) * (1 + vco.FLOOR_TUNE * 0.25))
    assert spans[2][1] - spans[2][0] == pytest.approx(vco.segment_periods(points[1], points[2]) * floor)


def test_sweep_covers_every_band_at_both_ends_once():
    assert sorted(vco.SWEEP) == [(code, vctrl) for code in range(vco.BANDS) for vctrl in vco.VCTRL]
    # neighbours differ by one band or by vctrl alone
    for before, after in zip(vco.SWEEP, vco.SWEEP[1:]):
        assert abs(after[0] - before[0]) + (after[1] != before[1]) == 1


def pwl_pairs(text, source):
    line = text[text.index(f"\n{source} "):]
    body = line[line.index("pwl(") + 4:line.index(")")].replace("\n+", " ")
    words = [float(word) for word in body.split()]
    return list(zip(words[::2], words[1::2]))


def level_at(pairs, when):
    level = pairs[0][1]
    for time, value in pairs:
        if time <= when:
            level = value
    return level


def test_deck_steps_the_band_code_and_vctrl_at_each_span():
    points = [(15, 0.20), (16, 0.20), (17, 0.20), (17, 0.45)]
    text = vco.deck("header.spice", "cells.spice", 0.7, points, "method=gear abstol=1e-10")
    assert ".option method=gear abstol=1e-10" in text
    assert text.count("tran ") == 1
    spans = vco.schedule(points)
    stop = float(text[text.index("tran "):].split()[2])
    assert stop == pytest.approx(spans[-1][1], rel=1e-8)
    for (code, vctrl), (start, end) in zip(points, spans):
        middle = (start + end) / 2
        for bit in range(5):
            assert level_at(pwl_pairs(text, f"Vb{bit}"), middle) == (0.7 if code >> bit & 1 else 0)
        assert level_at(pwl_pairs(text, "Vctrl"), middle) == vctrl


def test_deck_of_one_point_holds_its_sources():
    text = vco.deck("header.spice", "cells.spice", 0.7, [(17, 0.45)])
    assert "Vctrl vctrl 0 0.45\n" in text
    assert "Vb4 band4 0 0.7\n" in text and "Vb3 band3 0 0\n" in text and "Vb0 band0 0 0.7\n" in text


# ---- measuring a sweep ----

def sweep_waveform(points, megahertz, stop=None, step=2e-12):
    """outp and supply current of a sweep whose points run at the given frequencies."""
    spans = vco.schedule(points)
    end = spans[-1][1] if stop is None else stop
    times, volts, currents = [], [], []
    count = int(end / step)
    for t in [k * step for k in range(count + 1)] + [end]:
        index = max(k for k, (start, _) in enumerate(spans) if start <= t)
        start = spans[index][0]
        phase = ((t - start) * megahertz[index] * 1e6 + 0.25) % 1
        times.append(t)
        volts.append(0.7 * (phase < 0.5))
        currents.append(-1e-3 * (index + 1))
    return {"time": times, "outp": volts, "ivco": currents}


def test_measure_reads_each_point_from_its_own_span():
    points = [(3, 0.20), (4, 0.20), (4, 0.45)]
    data = sweep_waveform(points, [420.0, 435.0, 560.0])
    frequencies, powers, left = vco.measure(data, points, 0.7)
    assert left == []
    assert frequencies[(3, 0.20)] == pytest.approx(420, rel=2e-3)
    assert frequencies[(4, 0.20)] == pytest.approx(435, rel=2e-3)
    assert frequencies[(4, 0.45)] == pytest.approx(560, rel=2e-3)
    assert powers[(4, 0.20)] == pytest.approx(2 * 0.7, rel=1e-6)
    assert powers[(4, 0.45)] == pytest.approx(3 * 0.7, rel=1e-6)


def test_measure_leaves_points_past_a_stop():
    points = [(3, 0.20), (4, 0.20), (5, 0.20)]
    spans = vco.schedule(points)
    data = sweep_waveform(points, [420.0, 435.0, 450.0], stop=(spans[1][0] + spans[1][1]) / 2)
    frequencies, _, left = vco.measure(data, points, 0.7)
    assert left == [(4, 0.20), (5, 0.20)]
    assert list(frequencies) == [(3, 0.20)]


def test_measure_leaves_a_point_slower_than_its_floor():
    points = [(3, 0.20), (4, 0.20)]
    frequencies, _, left = vco.measure(sweep_waveform(points, [420.0, 120.0]), points, 0.7)
    assert left == [(4, 0.20)]
    assert "edges" in str(frequencies[(4, 0.20)])


# ---- reruns ----

def test_a_resumed_sweep_starts_in_the_highest_band_left():
    # a stop in band 6 at 0.20 V on the way down
    left = [(5, 0.20), (4, 0.20)] + [(code, 0.45) for code in range(8)]
    assert vco.resumed(left) == [(code, 0.45) for code in range(7, -1, -1)] + [(4, 0.20), (5, 0.20)]
    # a stop in band 11 at 0.45 V in a resumed sweep on the way down
    left = [(code, 0.45) for code in range(10, -1, -1)] + [(code, 0.20) for code in range(23)]
    assert vco.resumed(left) == [(code, 0.20) for code in range(22, -1, -1)] + [(code, 0.45) for code in range(11)]
    assert vco.resumed([(30, 0.45), (31, 0.45)]) == [(31, 0.45), (30, 0.45)]
    assert vco.resumed([(3, 0.20)]) == [(3, 0.20)]
    assert vco.resumed([]) == []


def fake_runner(bad, runs):
    """A run that writes a sweep waveform and stops at the first point listed in bad[options]."""

    def fake_run(deck, folder, name, minutes=30):
        options = deck[deck.index(".option ") + 8:].split("\n")[0]
        ran = [point for point in vco.SWEEP if f"band {point[0]} at {point[1]:.2f} V" in deck]
        ran.sort(key=lambda point: deck.index(f"band {point[0]} at {point[1]:.2f} V"))
        runs.append((options, ran))
        spans = vco.schedule(ran)
        stuck = [k for k, point in enumerate(ran) if point in bad.get(options, ())]
        stop = (spans[stuck[0]][0] + spans[stuck[0]][1]) / 2 if stuck else None
        data = sweep_waveform(ran, [400.0 + 10 * code for code, _ in ran], stop=stop, step=5e-12)
        Path(folder, f"{name}.txt").write_text("\n".join(
            f"{t:.9e} {v:.3f} {t:.9e} {i:.4e}" for t, v, i in zip(data["time"], data["outp"], data["ivco"])))
        if stuck:
            Path(folder, f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
            raise vco.SpiceError(f"{name}: Timestep too small (see {name}.log)")
        return "", 1.0

    return fake_run


def test_sweep_runs_a_stopped_point_alone_and_the_rest_anew(monkeypatch, tmp_path):
    monkeypatch.setattr(vco, "SWEEP", [(0, 0.20), (1, 0.20), (2, 0.20), (2, 0.45)])
    first, gear, shunt = vco.OPTIONS
    runs = []
    monkeypatch.setattr(vco, "run", fake_runner({first: {(1, 0.20)}, gear: {(1, 0.20)}}, runs))
    frequencies, powers, _, reruns = vco.sweep("header", "netlist", 0.7, tmp_path)
    assert runs == [(first, vco.SWEEP), (gear, [(1, 0.20)]), (shunt, [(1, 0.20)]), (first, [(2, 0.20), (2, 0.45)])]
    assert reruns == [(1, 0.20)]
    assert sorted(frequencies) == sorted(vco.SWEEP) == sorted(powers)
    assert frequencies[(1, 0.20)] == pytest.approx(410, rel=2e-3)
    assert frequencies[(2, 0.45)] == pytest.approx(420, rel=2e-3)


def test_sweep_fails_where_every_option_set_stops(monkeypatch, tmp_path):
    monkeypatch.setattr(vco, "SWEEP", [(0, 0.20), (1, 0.20)])
    monkeypatch.setattr(vco, "run", fake_runner({options: {(1, 0.20)} for options in vco.OPTIONS}, []))
    with pytest.raises(vco.SpiceError, match="band 1 at 0.20 V"):
        vco.sweep("header", "netlist", 0.7, tmp_path)


def test_sweep_fails_on_a_point_without_frequency_in_a_whole_run(monkeypatch, tmp_path):
    monkeypatch.setattr(vco, "SWEEP", [(0, 0.20), (1, 0.20)])

    def slow_run(deck, folder, name, minutes=30):
        data = sweep_waveform(vco.SWEEP, [400.0, 150.0])
        Path(folder, f"{name}.txt").write_text("\n".join(
            f"{t:.9e} {v:.3f} {t:.9e} {i:.4e}" for t, v, i in zip(data["time"], data["outp"], data["ivco"])))
        return "", 1.0

    monkeypatch.setattr(vco, "run", slow_run)
    with pytest.raises(vco.SpiceError, match="band 1 at vctrl 0.20 V: .*falling edges"):
        vco.sweep("header", "netlist", 0.7, tmp_path)


def test_sweep_passes_other_errors(monkeypatch, tmp_path):
    monkeypatch.setattr(vco, "SWEEP", [(0, 0.20)])

    def fake_run(deck, folder, name, minutes=30):
        raise vco.SpiceError(f"{name}: Error: unknown subckt vco")

    monkeypatch.setattr(vco, "run", fake_run)
    with pytest.raises(vco.SpiceError, match="unknown subckt"):
        vco.sweep("header", "netlist", 0.7, tmp_path)


def test_sweep_without_an_operating_point_runs_its_first_point_alone(monkeypatch, tmp_path):
    monkeypatch.setattr(vco, "SWEEP", [(1, 0.20), (0, 0.20)])
    first, gear, _ = vco.OPTIONS
    runs = []
    working = fake_runner({}, runs)

    def fake_run(deck, folder, name, minutes=30):
        if len(runs) == 0:
            runs.append((first, "no operating point"))
            Path(folder, f"{name}.txt").write_text("")
            Path(folder, f"{name}.log").write_text("Error: Transient op failed, timestep too small\n")
            raise vco.SpiceError(f"{name}: Error (see {name}.log)")
        return working(deck, folder, name, minutes)

    monkeypatch.setattr(vco, "run", fake_run)
    frequencies, _, _, reruns = vco.sweep("header", "netlist", 0.7, tmp_path)
    assert runs[1:] == [(gear, [(1, 0.20)]), (first, [(0, 0.20)])]
    assert reruns == [(1, 0.20)]
    assert frequencies[(0, 0.20)] == pytest.approx(400, rel=2e-3)


def test_sweeps_go_on_under_gear_after_repeated_stops(monkeypatch, tmp_path):
    monkeypatch.setattr(vco, "SWEEP", [(3, 0.20), (2, 0.20), (1, 0.20), (0, 0.20)])
    first, gear, shunt = vco.OPTIONS
    runs = []
    monkeypatch.setattr(vco, "run", fake_runner({first: {(3, 0.20), (2, 0.20)}, gear: {(1, 0.20)}}, runs))
    frequencies, _, _, reruns = vco.sweep("header", "netlist", 0.7, tmp_path)
    assert runs == [(first, vco.SWEEP), (gear, [(3, 0.20)]),
                    (first, [(2, 0.20), (1, 0.20), (0, 0.20)]), (gear, [(2, 0.20)]),
                    (gear, [(1, 0.20), (0, 0.20)]), (shunt, [(1, 0.20)]),
                    (gear, [(0, 0.20)])]
    assert reruns == [(3, 0.20), (2, 0.20), (1, 0.20)]
    assert sorted(frequencies) == sorted(vco.SWEEP)


@pytest.mark.parametrize("first,second", [(3.2e-5, -4.1e-5), (-4.1e-5, 3.2e-5)])
def test_worst_drop_keeps_the_larger_magnitude_and_its_sign(first, second):
    assert vco.worst_drop({"drop_n_v": first, "drop_p_v": second}) == -4.1e-5


def test_drop_deck_opens_the_bypass_and_reads_both_resistors():
    text = vco.drop_deck("header.spice", "cells.spice", 0.7)
    assert "Vbypass bypass 0 0" in text
    assert "v(xvco.fn) - v(xvco.vbn)" in text and "v(xvco.fp) - v(xvco.vbp)" in text
    # band 21 is 10101
    assert "Vb4 band4 0 0.7" in text and "Vb3 band3 0 0\n" in text and "Vb0 band0 0 0.7" in text


def test_drop_fails_on_a_missing_reading():
    with pytest.raises(vco.SpiceError, match="drop_p_v"):
        vco.worst_drop(vco.values("drop_n_v = 1e-5\n", vco.DROPS))


def test_release_shift_known_answer_and_sign():
    # 740 MHz bypassed, 733.34 MHz with the drop: 0.9 % slow
    assert vco.release_shift_pct(740.0, 733.34) == pytest.approx(-0.9, abs=1e-9)
    assert vco.release_shift_pct(733.34, 740.0) == pytest.approx(100 * 6.66 / 733.34)
    with pytest.raises(ValueError):
        vco.release_shift_pct(0.0, 740.0)
    with pytest.raises(ValueError):
        vco.release_shift_pct(740.0, float("nan"))


def test_deck_sets_the_bypass_level():
    assert "Vbypass bypass 0 0\n" in vco.deck("h", "n", 0.7, [(21, 0.33)])
    assert "Vbypass bypass 0 0.7\n" in vco.deck("h", "n", 0.7, [(21, 0.33)], bypass=0.7)


def test_main_prints_the_range_rows_before_failing_on_a_channel_no_band_holds(monkeypatch, tmp_path, capsys):
    # every band well below 737.28 MHz, 300 to 455 MHz at the low control voltage and 60 MHz more at the high
    found = {(code, vctrl): 300.0 + 5 * code + (60.0 if vctrl == vco.VCTRL[1] else 0.0)
             for code in range(vco.BANDS) for vctrl in vco.VCTRL}
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setattr(vco, "environment", lambda: (tmp_path / "h", tmp_path / "c", tmp_path))
    monkeypatch.setattr(vco, "sweep", lambda *args: (found, {point: 5.0 for point in found}, 100.0, []))
    monkeypatch.setattr(vco, "drop_deck", lambda *args: "deck")
    monkeypatch.setattr(vco, "run", lambda *args, **kwargs: ("log", 1.0))
    monkeypatch.setattr(vco, "values", lambda log, names: {})
    monkeypatch.setattr(vco, "worst_drop", lambda found: 1e-3)
    monkeypatch.setattr(vco, "release_shift", lambda *args: -0.5)
    with pytest.raises(ValueError, match="no band holds 737.28"):
        vco.main()
    out = capsys.readouterr().out
    assert "fmin_mhz = 300" in out and "fmax_mhz = 515" in out
    assert "power_mw" not in out
