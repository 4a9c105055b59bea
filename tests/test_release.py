import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402
import spicerun  # noqa: E402
from measure import MeasureError  # noqa: E402

sys.path.insert(0, str(ROOT))
from model import sim  # noqa: E402

CASES = ROOT / "tests" / "cases"
KNOWN = CASES / "model_sv_known.svh"


# ---- drift from the drops -------------------------------------------------------------------------

def test_drift_known_answer():
    # 1.5 GHz/V x -1 mV and -2.5 GHz/V x +0.8 mV: 3.5 MHz slower at 737.28 MHz
    drift = measure.release_drift(1e-3, -0.8e-3, 1.5e9, -2.5e9, 737.28e6)
    assert drift == pytest.approx(-3.5e6 / 737.28e6, rel=1e-9)


def test_each_line_alone_slows_the_ring():
    nmos = measure.release_drift(1e-3, 0.0, 1.5e9, -2.5e9, 737.28e6)
    pmos = measure.release_drift(0.0, -0.8e-3, 1.5e9, -2.5e9, 737.28e6)
    assert nmos == pytest.approx(-1.5e6 / 737.28e6, rel=1e-9)
    assert pmos == pytest.approx(-2.0e6 / 737.28e6, rel=1e-9)


def test_drift_rejects_swapped_or_garbled_input():
    with pytest.raises(MeasureError, match="vbn must speed"):
        measure.release_drift(1e-3, -0.8e-3, -2.5e9, 1.5e9, 737.28e6)
    with pytest.raises(MeasureError, match="lock frequency"):
        measure.release_drift(1e-3, -0.8e-3, 1.5e9, -2.5e9, 0.0)
    with pytest.raises(MeasureError, match="millivolts"):
        measure.release_drift(0.3, -0.8e-3, 1.5e9, -2.5e9, 737.28e6)
    for bad in (float("nan"), None, "1e-3", True):
        with pytest.raises(MeasureError, match="not a number"):
            measure.release_drift(bad, -0.8e-3, 1.5e9, -2.5e9, 737.28e6)


# ---- time constant --------------------------------------------------------------------------------

def test_tau_known_answer():
    assert measure.release_tau(50e3, 400e-12, 50e3, 400e-12) == pytest.approx(20e-6, rel=1e-12)
    # rscale 1.2 and cscale 0.9
    assert measure.release_tau(60e3, 360e-12, 60e3, 360e-12) == pytest.approx(21.6e-6, rel=1e-12)


def test_tau_rejects_unequal_or_garbled_filters():
    with pytest.raises(MeasureError, match="differ"):
        measure.release_tau(50e3, 400e-12, 25e3, 400e-12)
    with pytest.raises(MeasureError, match="differ"):
        measure.release_tau(25e3, 400e-12, 50e3, 400e-12)
    with pytest.raises(MeasureError, match="positive"):
        measure.release_tau(50e3, -400e-12, 50e3, 400e-12)
    with pytest.raises(MeasureError, match="not a number"):
        measure.release_tau(50e3, float("inf"), 50e3, 400e-12)


def test_filters_in_the_netlist_give_20_us_at_unit_scales():
    text = (ROOT / "spice" / "vco.sp").read_text()
    found = {}
    for name in ("Rfn", "Cfn", "Rfp", "Cfp"):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{(\d+)([kp])\*[rc]scale\}}", text, re.M)
        assert match, f"{name} not found as the deck reads it"
        found[name] = float(match.group(1)) * {"k": 1e3, "p": 1e-12}[match.group(2)]
    assert measure.release_tau(found["Rfn"], found["Cfn"], found["Rfp"], found["Cfp"]) == pytest.approx(20e-6)


# ---- the deck's values ----------------------------------------------------------------------------

LOG = """drop_n_v = 1.0e-03
drop_p_v = -8.0e-04
rfn_ohm = 50000
cfn_f = 4e-10
rfp_ohm = 50000
cfp_f = 4e-10
"""


def test_figures_from_a_log():
    found = spicerun.values(LOG, measure.RELEASE_KEYS)
    figures = measure.release_figures(found, {"vbn": 1.5e9, "vbp": -2.5e9}, 737.28e6)
    assert figures["RELEASE_DRIFT"] == pytest.approx(-3.5e6 / 737.28e6, rel=1e-9)
    assert figures["RELEASE_TAU"] == pytest.approx(20e-6)
    assert figures["RELEASE_DROP_N"] == 1e-3 and figures["RELEASE_DROP_P"] == -8e-4


def test_figures_fail_on_a_missing_or_garbled_value():
    with pytest.raises(spicerun.SpiceError):
        spicerun.values(LOG.replace("cfp_f = 4e-10\n", ""), measure.RELEASE_KEYS)
    with pytest.raises(spicerun.SpiceError):
        spicerun.values(LOG.replace("drop_n_v = 1.0e-03", "drop_n_v = nan"), measure.RELEASE_KEYS)
    found = spicerun.values(LOG, measure.RELEASE_KEYS)
    del found["rfp_ohm"]
    with pytest.raises(MeasureError, match="rfp_ohm"):
        measure.release_figures(found, {"vbn": 1.5e9, "vbp": -2.5e9}, 737.28e6)
    with pytest.raises(MeasureError, match="line gains"):
        measure.release_figures(spicerun.values(LOG, measure.RELEASE_KEYS), {"vbn": 1.5e9}, 737.28e6)


def test_deck_takes_the_point_and_opens_the_bypass():
    text = measure.fill(ROOT / "bench" / "tb_model_release.sp", {"header.spice": "/x/h", "cells.spice": "/x/c"},
                        {"band": 21, "vctrl": 0.3312})
    assert ".param band=21 vctrl=0.3312" in text
    # shorted first, then opened, each line's drop taken between the two operating points
    assert "\nVbypass bypass 0 {vdd}\n" in text
    assert text.count("\nop\n") == 2 and ".tran" not in text
    assert text.index("\nop\n") < text.index("alter vbypass dc=0") < text.rindex("\nop\n")
    for key in measure.RELEASE_KEYS:
        assert f"echo {key} = $&value" in text


# ---- the SV model's drift -------------------------------------------------------------------------

def drift_params(tmp_path, drift, tau):
    path = tmp_path / "drift.svh"
    path.write_text(KNOWN.read_text() + f"`define COOT_RELEASE_DRIFT\nlocalparam real RELEASE_DRIFT = {drift};\n"
                    f"localparam real RELEASE_TAU = {tau};\n")
    return path


def known_period(tmp_path, params, *args):
    vvp = sim.compile_bench("tb_known", [ROOT / "model" / "coot_model.sv", ROOT / "model" / "tb_known.sv"], params,
                            tmp_path)
    text, _ = sim.run_bench(vvp, ["no_clk_out", "band=3", *args], tmp_path)
    found = sim.values(text, ["div_period_s", "div_start_s"])
    if "release_s" in text:
        found.update(sim.values(text, ["release_s"]))
    return found


def expected_period(start, release, drift, tau, hertz=600e6, cycles=16 * 64):
    """Mean period of 64 counts from start, with the ring at hertz times the drift factor."""
    def phase(t):
        elapsed = t - release
        return hertz * (elapsed + drift * (elapsed - tau * (1 - math.exp(-elapsed / tau))))
    length = cycles / hertz
    for _ in range(50):
        length -= (phase(start + length) - phase(start) - cycles) / (hertz * (1 + drift))
    return length / 64


def test_model_settles_to_the_drift(tmp_path):
    # 600 MHz in band 3 at the preset, 1 % slower once the filters charge (twenty time constants)
    found = known_period(tmp_path, drift_params(tmp_path, -0.01, 1e-6), "release_us=20")
    assert found["div_period_s"] == pytest.approx(16 / (600e6 * 0.99), rel=1e-7)


def test_model_follows_the_drift_while_it_builds(tmp_path):
    found = known_period(tmp_path, drift_params(tmp_path, -0.01, 20e-6), "release_us=20")
    wanted = expected_period(found["div_start_s"], found["release_s"], -0.01, 20e-6)
    assert found["div_period_s"] == pytest.approx(wanted, rel=2e-6)
    # about 0.63 % slow here, so a drift of the wrong sign or twice the size is far off
    assert 16 / found["div_period_s"] / 600e6 - 1 == pytest.approx(-0.0063, abs=0.0005)


def test_model_recovers_when_the_bypass_closes(tmp_path):
    found = known_period(tmp_path, drift_params(tmp_path, -0.01, 1e-6), "release_us=20", "reclose")
    assert found["div_period_s"] == pytest.approx(16 / 600e6, rel=1e-9)


def test_model_without_the_drift_figures_keeps_the_ring(tmp_path):
    found = known_period(tmp_path, KNOWN, "release_us=20")
    assert found["div_period_s"] == pytest.approx(16 / 600e6, rel=1e-9)


def test_model_rejects_a_garbled_drift(tmp_path):
    with pytest.raises(sim.SimError):
        known_period(tmp_path, drift_params(tmp_path, -0.01, -1e-6), "release_us=1")
    with pytest.raises(sim.SimError):
        known_period(tmp_path, drift_params(tmp_path, -0.5, 1e-6), "release_us=1")
