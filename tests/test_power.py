import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import power  # noqa: E402
import spicerun  # noqa: E402

PERIOD = 1.3588e-9
EDGE = 5.5396e-9


def test_window_holds_one_of_every_event_of_a_reference_cycle():
    plan = power.schedule(EDGE, PERIOD)
    start, stop = plan["window"]
    assert stop - start == pytest.approx(power.T_REF)
    inside = ("tfall", "tpfd", "ref_next", "div_next", "tcode", "tmodulus")
    assert all(start < plan[event] < stop for event in inside)
    # the edges one cycle before and after stay outside
    assert plan["div_first"] < start
    assert plan["tfall"] + power.T_REF > stop
    assert plan["div_next"] + power.N * PERIOD > stop
    assert start - plan["div_first"] >= power.RELEASE_SETTLE * PERIOD


def test_window_closes_after_the_later_change():
    plan = power.schedule(EDGE, PERIOD)
    assert plan["tmodulus"] > plan["tcode"]
    assert plan["window"][1] == pytest.approx(plan["tmodulus"] + power.CHANGE_SETTLE)
    assert plan["window"][1] - plan["ref_next"] < 6e-9


def test_window_too_near_the_release_is_refused():
    with pytest.raises(ValueError, match="VCO periods needed"):
        power.schedule(EDGE, 1.30e-9)


PARAMS = {"band": 22, "gain": 150, "icp": 5, "trim": 16, "vctrl": 0.31, "trel": 1.0, "tstep": power.MAX_STEP,
          "tfall": 1.0, "tpfd": 1.0, "code_first": 329, "code_next": 511, "tcode": 1.0, "modulus_first": 28,
          "modulus_next": 28, "tmodulus": 1.0, "tstop": 6e-9}


def failing_once(tmp_path, message, decks):
    def fake_run(deck, folder, name, minutes=30):
        decks.append(deck)
        if len(decks) == 1:
            (tmp_path / f"{name}.log").write_text(message)
            raise spicerun.SpiceError(f"{name}: {message}")
        return "", 12.0
    return fake_run


def test_a_failed_operating_point_runs_again_without_klu(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(spicerun, "run", failing_once(tmp_path, "operating point could not be simulated", decks))
    power.power_run("h.spice", "c.spice", tmp_path, PARAMS, "power")
    assert ".option klu" in decks[0] and ".option klu" not in decks[1]
    assert (tmp_path / "power-klu.log").exists()


def test_another_error_is_not_run_again(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(spicerun, "run", failing_once(tmp_path, "Error: no such vector", decks))
    with pytest.raises(spicerun.SpiceError):
        power.power_run("h.spice", "c.spice", tmp_path, PARAMS, "power")
    assert len(decks) == 1

