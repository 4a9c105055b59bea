import importlib.util
import json
import math
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
# Other tests put bench/ first on the path, where the model bench's script would shadow the package.
sys.path.insert(0, str(ROOT))
if "model" in sys.modules and not hasattr(sys.modules["model"], "__path__"):
    del sys.modules["model"]

from model import budget, loop, spur  # noqa: E402

CASES = ROOT / "tests" / "cases"
MEASURED = CASES / "model_py_measured.json"


def measured():
    return json.loads(MEASURED.read_text())


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


# loop: second order, closed forms

def second_order(icp=100e-6, kv=500e6, n=28.0, r1=2.5e3, c1=390e-12):
    # C2 a million times below C1 leaves the pole far above the reference
    return loop.Loop(icp=icp, r1=r1, c1=c1, c2=c1 * 1e-6, kv=kv, n=n, sampling="none")


def test_second_order_crossover_margin_and_bandwidth():
    model = second_order()
    k = model.icp * model.kv / (model.n * model.c1)
    tau = model.r1 * model.c1
    wc = math.sqrt((k**2 * tau**2 + math.sqrt(k**4 * tau**4 + 4 * k**2)) / 2)
    assert model.crossover() == pytest.approx(wc / (2 * math.pi), rel=1e-4)
    assert model.phase_margin() == pytest.approx(math.degrees(math.atan(wc * tau)), abs=0.01)

    wn = math.sqrt(k)
    zeta = tau * wn / 2
    a = 1 + 2 * zeta**2
    w3db = wn * math.sqrt(a + math.sqrt(a**2 + 1))
    assert model.bandwidth() == pytest.approx(w3db / (2 * math.pi), rel=1e-3)


def test_pump_current_doubles_crossover_term():
    low, high = second_order(icp=50e-6), second_order(icp=100e-6)
    assert high.crossover() > 1.5 * low.crossover()


def test_third_order_peak_margin():
    c1, c2, r1, kv, n = 390e-12, 26e-12, 2.5e3, 790e6, 28.357
    tau_zero, tau_pole = r1 * c1, r1 * c1 * c2 / (c1 + c2)
    w = 1 / math.sqrt(tau_zero * tau_pole)
    b = 1 + c1 / c2
    # |Z(jw)| = sqrt(b) / (w (C1 + C2)) at the geometric mean of zero and pole
    icp = w**2 * n * (c1 + c2) / (kv * math.sqrt(b))
    model = loop.Loop(icp=icp, r1=r1, c1=c1, c2=c2, kv=kv, n=n, sampling="none")
    assert model.crossover() == pytest.approx(w / (2 * math.pi), rel=1e-6)
    expected = math.degrees(math.atan(math.sqrt(b)) - math.atan(1 / math.sqrt(b)))
    assert model.phase_margin() == pytest.approx(expected, abs=1e-6)

    # half a reference period of delay takes w T / 2 off the margin and leaves the crossover
    delayed = loop.Loop(icp=icp, r1=r1, c1=c1, c2=c2, kv=kv, n=n, sampling="delay")
    assert delayed.crossover() == pytest.approx(model.crossover(), rel=1e-9)
    assert delayed.phase_margin() == pytest.approx(expected - math.degrees(w / (2 * 26e6)), abs=1e-6)

    # the hold has the same phase and a sinc magnitude below one
    held = loop.Loop(icp=icp, r1=r1, c1=c1, c2=c2, kv=kv, n=n, sampling="zoh")
    assert held.crossover() < model.crossover()
    assert abs(held.sampling_factor(1e6)) == pytest.approx(abs(np.sinc(1e6 / 26e6)), rel=1e-9)


def test_loop_rejects_bad_values():
    with pytest.raises(ValueError, match="r1"):
        loop.Loop(icp=1e-4, r1=-1, c1=1e-10, c2=1e-11, kv=5e8, n=28)
    with pytest.raises(ValueError, match="kv"):
        loop.Loop(icp=1e-4, r1=1e3, c1=1e-10, c2=1e-11, kv=float("nan"), n=28)
    with pytest.raises(ValueError, match="sampling"):
        loop.Loop(icp=1e-4, r1=1e3, c1=1e-10, c2=1e-11, kv=5e8, n=28, sampling="hold")


# loop: bands and the worst over them

def two_band_params(kv_low, kv_high):
    params = measured()
    params["BAND_F0"] = [None] * 32
    params["BAND_KV"] = [None] * 32
    # bands 3 and 4 both cover 737.28 MHz, and nothing else covers any channel
    params["BAND_F0"][3], params["BAND_KV"][3] = 730e6, kv_low
    params["BAND_F0"][4], params["BAND_KV"][4] = 745e6, kv_high
    return params


def test_selectable_bands_and_edges():
    params = two_band_params(600e6, 900e6)
    # 730 and 745 MHz at 0.32 V bracket the channel
    assert loop.selectable_bands(params, 737.28e6) == [3, 4]
    # above both, only the upper one is a candidate, and it must reach: 745 + 900 * 0.13 = 862 MHz
    assert loop.selectable_bands(params, 861.9e6) == [4]
    assert loop.selectable_bands(params, 862.1e6) == []
    # below both, the lower one reaches down to 730 - 600 * 0.12 = 658 MHz
    assert loop.selectable_bands(params, 658.1e6) == [3]
    assert loop.selectable_bands(params, 491.52e6) == []
    # band 3 locks at 0.332 V, band 4 at 0.312 V: band 4 is nearer 0.32 V
    assert loop.search_band(params, 737.28e6) == 4
    # a third band between them takes the bracket's place
    params["BAND_F0"][5], params["BAND_KV"][5] = 736e6, 700e6
    assert loop.selectable_bands(params, 737.28e6) == [4, 5]


@pytest.mark.parametrize("order", ["gain in the lower band", "gain in the upper band"])
def test_worst_over_bands_in_both_orders(order):
    kv_low, kv_high = (500e6, 900e6) if order == "gain in the lower band" else (900e6, 500e6)
    params = two_band_params(kv_low, kv_high)
    rows = loop.corner_rows(params, 5, channels={737.28e6: (28, 374261)})
    by_band = {case["band"]: case for case in rows["cases"]}
    fast_band = 3 if kv_low > kv_high else 4
    slow_band = 4 if fast_band == 3 else 3
    assert rows["bw_max_case"]["band"] == fast_band
    assert rows["bw_min_case"]["band"] == slow_band
    assert rows["bw_max_mhz"] == pytest.approx(by_band[fast_band]["bandwidth_hz"] / 1e6)
    assert rows["bw_min_mhz"] == pytest.approx(by_band[slow_band]["bandwidth_hz"] / 1e6)
    assert rows["bw_min_mhz"] < rows["bw_max_mhz"]
    assert rows["pm_min_deg"] == pytest.approx(min(case["phase_margin_deg"] for case in rows["cases"]))


def test_corner_rows_from_the_case():
    rows = loop.corner_rows(measured(), loop.ICP_CODES)
    assert 0.6 < rows["bw_min_mhz"] <= rows["bw_max_mhz"] < 1.6
    assert rows["pm_min_deg"] > 45
    # pump current is (code + 1) steps
    assert loop.pump_current(measured(), 5) == pytest.approx(60e-6)


def test_garbled_or_missing_loop_figures_fail():
    params = measured()
    del params["R1"]
    with pytest.raises(ValueError, match="R1 is missing"):
        loop.corner_rows(params, 5)
    params = measured()
    params["BAND_KV"][21] = "fast"
    with pytest.raises(ValueError):
        loop.corner_rows(params, 5)
    params = measured()
    params["C1"] = "390p"
    with pytest.raises(ValueError, match="C1"):
        loop.corner_rows(params, 5)
    with pytest.raises(ValueError, match="no measured band covers"):
        loop.corner_rows(two_band_params(600e6, 900e6), 5)
    with pytest.raises(ValueError, match="Icp code"):
        loop.pump_current(measured(), 32)


# loop rows over the bands that band search can select, each at its own measured gain

def band_entry(band, kv, vctrl=0.33, **extra):
    return {"band": band, "f_vpre_hz": 737e6, "selectable": True, "vctrl": vctrl, "kv": kv, **extra}


def searched_params(entries, channel="737.28"):
    params = measured()
    params["channels"] = {channel: {"N": 28, "F": 374261, "target_hz": 737.28e6, "band": 21,
                                    "count_window": [0.98742, 1.00284], "bands": entries}}
    return params


ONE_CHANNEL = {737.28e6: (28, 374261)}


@pytest.mark.parametrize("order", ["higher gain in the lower band", "higher gain in the upper band"])
def test_measured_rows_pick_the_worst_band_in_both_orders(order):
    low, high = (900e6, 500e6) if order == "higher gain in the lower band" else (500e6, 900e6)
    params = searched_params([band_entry(20, low, 0.348), band_entry(21, high, 0.31)])
    rows = loop.measured_rows(params, 5, channels=ONE_CHANNEL)
    fast_band = 20 if low > high else 21
    slow_band = 41 - fast_band
    assert rows["bw_max_case"]["band"] == fast_band
    assert rows["bw_min_case"]["band"] == slow_band
    # the rows take the measured gain, not BAND_KV
    by_band = {case["band"]: case for case in rows["cases"]}
    expected = loop.band_loop(params, slow_band, 737.28e6, 5, gain=min(low, high)).bandwidth()
    assert rows["bw_min_mhz"] == pytest.approx(expected / 1e6)
    assert by_band[fast_band]["kv"] == max(low, high)
    # a gain 1.8 times higher widens the loop by far more than a tenth
    assert rows["bw_max_mhz"] > 1.3 * rows["bw_min_mhz"]
    assert rows["pm_min_deg"] == pytest.approx(min(case["phase_margin_deg"] for case in rows["cases"]))
    assert rows["left_out"] == []


def test_measured_rows_leave_out_bands_that_cannot_lock_or_be_selected():
    entries = [band_entry(20, 600e6, 0.47, reason="needs 0.470 V, outside 0.20 to 0.45 V"),
               band_entry(21, 700e6),
               {"band": 22, "f_vpre_hz": 760e6, "selectable": False, "reason": "always reads fast"}]
    rows = loop.measured_rows(searched_params(entries), {737.28e6: 7}, channels=ONE_CHANNEL)
    assert [case["band"] for case in rows["cases"]] == [21]
    assert rows["cases"][0]["icp_code"] == 7
    assert [(case["band"], case["selectable"]) for case in rows["left_out"]] == [(20, True), (22, False)]
    assert "outside" in rows["left_out"][0]["reason"]
    with pytest.raises(ValueError, match="no band that band search can select locks"):
        loop.measured_rows(searched_params([entries[0], entries[2]]), 5, channels=ONE_CHANNEL)


@pytest.mark.parametrize("change, message", [
    (lambda params: params.pop("channels"), "channels is missing"),
    (lambda params: params["channels"].pop("737.28"), "has no bands"),
    (lambda params: params["channels"]["737.28"]["bands"].clear(), "has no bands"),
    (lambda params: params["channels"]["737.28"]["bands"][0].pop("kv"), "kv is missing"),
    (lambda params: params["channels"]["737.28"]["bands"][0].update(kv="fast"), "kv"),
    (lambda params: params["channels"]["737.28"]["bands"][0].update(kv=-5e8), "not positive"),
    (lambda params: params["channels"]["737.28"]["bands"][0].pop("selectable"), "garbled"),
    (lambda params: params["channels"]["737.28"]["bands"][0].update(vctrl=None), "vctrl"),
    (lambda params: params["channels"]["737.28"]["bands"][0].update(vctrl=0.47), "outside the control range"),
    (lambda params: params["channels"]["737.28"]["bands"][0].update(selectable=False), "without a reason"),
])
def test_measured_rows_fail_on_missing_or_garbled_bands(change, message):
    params = searched_params([band_entry(21, 700e6)])
    change(params)
    with pytest.raises(ValueError, match=message):
        loop.measured_rows(params, 5, channels=ONE_CHANNEL)


# budget: the cell-noise accumulation law

def test_accumulation_law_hand_case():
    # F = fc / (j f + fc) at f = fc is (1 - j) / 2: |F|^2 = 1/2, Re F = 1/2, so cell 8 of 16
    # carries 8 (16 + 8 (1/2 - 1)) / 16 = 6 cells' noise
    correction = budget.first_order_correction(1e6, 1e6)
    assert correction == pytest.approx(0.5 - 0.5j)
    assert budget.cell_noise_factor(8, 16, correction) == pytest.approx(6.0)
    assert budget.tap_density(8, 16, 2.0, 3.0, correction) == pytest.approx(2.0 + 18.0)


@pytest.mark.parametrize("tap", [1, 5, 16])
def test_accumulation_law_in_and_out_of_band(tap):
    # in band the loop removes (Nc - i) / Nc of it, out of band none
    assert budget.cell_noise_factor(tap, 16, 1.0) == pytest.approx(tap * (16 - tap) / 16)
    assert budget.cell_noise_factor(tap, 16, 0.0) == pytest.approx(tap)


def test_accumulation_law_against_its_sum():
    # the law is the sum over independent cells of |1[k <= i] - i F / Nc|^2
    cells = 16
    for f in (1e4, 3e5, 2e6):
        correction = complex(budget.first_order_correction(f, 5e5))
        for tap in range(cells + 1):
            direct = sum(abs((1 if k <= tap else 0) - tap * correction / cells) ** 2 for k in range(1, cells + 1))
            assert budget.cell_noise_factor(tap, cells, correction) == pytest.approx(direct, rel=1e-12)
    with pytest.raises(ValueError, match="outside"):
        budget.cell_noise_factor(17, 16)


def test_open_line_mean_over_taps():
    # open line: taps 1 to 16 weigh 8.5 cells on average, and the fine stage one more
    assert budget.dtc_line_density(1.0) == pytest.approx(9.5)


# budget: sources

def test_vco_density_known_answer():
    noise = measured()["noise"]
    count = 16
    noise["isf_phase"] = [k / count for k in range(count)]
    noise["isf"] = [2e3] * count
    noise["vco_node"] = [[1e-23] * len(noise["frequencies"]) for _ in range(count)]
    f = np.array([1e5, 1e6])
    f0 = 1 / noise["vco_period"]
    # eight nodes, each (f0 / f)^2 isf^2 S_i
    expected = 8 * (f0 / f) ** 2 * 4e6 * 1e-23
    assert budget.vco_density(noise, f) == pytest.approx(expected, rel=1e-9)


def test_source_common_to_every_stage_adds_coherently():
    # One bias line feeds four stages, each moving the ring by 200 MHz/V. The frequency noise is the
    # whole ring's gain squared, 16 times one stage's share in power, where independent stages give 4.
    stage_gain, line = 200e6, 1e-16
    share = stage_gain**2 * line
    coherent = budget.coherent_density([stage_gain] * 4, line)
    assert coherent == pytest.approx(16 * share)
    assert coherent != pytest.approx(4 * share)
    # gains of opposite sign cancel, as a line that speeds the nmos legs and slows the pmos ones
    assert budget.coherent_density([stage_gain, -stage_gain], line) == pytest.approx(0.0)


def test_common_path_of_a_source_that_feeds_every_stage():
    # The line deck refers the line noise to vctrl by the whole ring's gain over Kv. Through the budget
    # that must come back as (4 g / f)^2 S_v |E|^2, four stages of gain g in phase.
    params = measured()
    noise = params["noise"]
    stage_gain, line, kv = 200e6, 1e-16, 8e8
    frequencies = noise["vco_common_frequencies"]
    noise["vco_common"] = {"bias block": [(4 * stage_gain / kv) ** 2 * line] * len(frequencies)}
    noise["vco_common_kv"] = kv
    result = budget.budget(params, 5)
    f = result["frequencies"]
    expected = 16 * stage_gain**2 * line / f**2 * np.abs(result["loop"].error_transfer(f)) ** 2
    got = result["densities"]["VCO common: bias block (through Kv)"]
    assert got == pytest.approx(expected, rel=1e-9)
    assert got != pytest.approx(expected / 4, rel=0.5)


def test_control_path_gives_back_the_measured_kv():
    # noise at vctrl itself, referred with weight one, is the filter resistor's path at the same Kv
    params = measured()
    noise = params["noise"]
    noise["vco_common_frequencies"] = noise["frequencies"]
    noise["vco_common"] = {"V-to-I": noise["lf"]}
    result = budget.budget(params, 5)
    loop_model = result["loop"]
    noise["vco_common_kv"] = loop_model.kv
    result = budget.budget(params, 5)
    assert result["densities"]["VCO common: V-to-I (through Kv)"] == \
        pytest.approx(result["densities"]["loop filter resistor"], rel=1e-9)
    # twice the Kv gives four times the power
    noise["vco_common_kv"] = 2 * loop_model.kv
    doubled = budget.budget(params, 5)["densities"]["VCO common: V-to-I (through Kv)"]
    assert doubled == pytest.approx(4 * result["densities"]["loop filter resistor"], rel=1e-9)


def test_common_rows_leave_out_the_stages():
    params = measured()
    rows = dict((name, sigma) for name, sigma, _ in budget.budget(params, 5)["rows"])
    assert "VCO common: bias block (through Kv)" in rows
    assert "VCO common: fixed current (through Kv)" in rows
    assert not any("ring stages" in name for name in rows)
    # the two groups are typed in equal, so their rows are equal
    assert rows["VCO common: bias block (through Kv)"] == pytest.approx(rows["VCO common: fixed current (through Kv)"])


def test_free_running_common_noise_known_answer():
    noise = measured()["noise"]
    # two groups of 2e-16 V^2/Hz at 1 MHz through 800 MHz/V: S_f = 2.56e2 Hz^2/Hz
    expected = 10 * math.log10(2 * 2e-16 * 8e8**2 / 1e6**2 / 2)
    assert budget.common_free_running_dbc(noise, 1e6) == pytest.approx(expected, abs=1e-9)


def test_white_time_noise_known_answer():
    # 1 ps rms a cycle spread over 13 MHz, all of it passed: (2 pi f0 1 ps)^2 in phase
    density = budget.white_time_density(1e-12, 26e6)
    f = np.linspace(1.0, 13e6, 10001)
    assert budget.jitter_from_density(f, np.full_like(f, density) * (2 * math.pi * 737.28e6) ** 2, 737.28e6) == \
        pytest.approx(1e-12, rel=1e-6)


def test_budget_rows_and_total():
    result = budget.budget(measured(), 5)
    names = [name for name, _, _ in result["rows"]]
    for name in ("VCO stages' own devices (impulse sensitivity)", "VCO common: bias block (through Kv)",
                 "loop filter resistor", "PFD and pump",
                 "DTC cells and fine stage", "DTC quantisation, mismatch and LMS dither", "reference crystal",
                 "DTC bias current", "divider output edge and PFD input", "post-divider (1) and buffer",
                 "bias block outputs", "DTC retime flops"):
        assert name in names
    total = math.sqrt(sum(sigma**2 for _, sigma, _ in result["rows"]))
    assert result["total_s"] == pytest.approx(total)
    assert not any("allocation" in basis for _, _, basis in result["rows"])
    assert "estimate" in budget.table(result)


def test_dtc_bias_row_known_answer():
    noise = {"frequencies": [1e3, 1e7], "dtc_cell_current": 2e-5, "dtc_cell_gm": 4e-4, "dtc_vbn": [1e-16, 1e-16]}
    density = budget.dtc_bias_time_density(noise, 100e-12, np.array([1e4, 1e6]))
    # relative current noise 1e-16 V^2/Hz * (20 / V)^2, over a line of 16 cells, line^2 / 3
    assert density == pytest.approx([(1.6e-9) ** 2 / 3 * 4e-14] * 2)
    # twice the gm over the same current is four times the density
    noise["dtc_cell_gm"] = 8e-4
    assert budget.dtc_bias_time_density(noise, 100e-12, np.array([1e5]))[0] == pytest.approx(4 * density[0])


def test_dtc_bias_row_missing_or_garbled_fails():
    for key in ("dtc_cell_gm", "dtc_vbn"):
        params = measured()
        del params["noise"][key]
        with pytest.raises(ValueError, match=f"noise {key} is missing"):
            budget.budget(params, 5)
    for gm in (0.0, -4e-4, "4e-4", float("nan")):
        params = measured()
        params["noise"]["dtc_cell_gm"] = gm
        with pytest.raises(ValueError, match="dtc_cell_gm"):
            budget.budget(params, 5)
    params = measured()
    params["noise"]["dtc_vbn"] = params["noise"]["dtc_vbn"][:3]
    with pytest.raises(ValueError, match="dtc_vbn"):
        budget.budget(params, 5)


def test_budget_missing_or_garbled_noise_fails():
    params = measured()
    del params["noise"]["isf"]
    with pytest.raises(ValueError, match="noise isf is missing"):
        budget.budget(params, 5)
    params = measured()
    params["noise"]["cp_on"][2] = -1e-24
    with pytest.raises(ValueError, match="cp_on"):
        budget.budget(params, 5)
    params = measured()
    params["noise"]["vco_node"] = params["noise"]["vco_node"][:3]
    with pytest.raises(ValueError, match="vco_node"):
        budget.budget(params, 5)
    for key in ("vco_common", "vco_common_frequencies", "vco_common_kv"):
        params = measured()
        del params["noise"][key]
        with pytest.raises(ValueError, match=f"noise {key} is missing"):
            budget.budget(params, 5)
    params = measured()
    params["noise"]["vco_common"]["bias block"] = params["noise"]["vco_common"]["bias block"][:4]
    with pytest.raises(ValueError, match="vco_common bias block"):
        budget.budget(params, 5)
    params = measured()
    params["noise"]["vco_common"]["fixed current"][1] = float("nan")
    with pytest.raises(ValueError, match="fixed current"):
        budget.budget(params, 5)
    params = measured()
    params["noise"]["vco_common"] = {"ring stages": params["noise"]["vco_common"]["ring stages"]}
    with pytest.raises(ValueError, match="no group outside the stages"):
        budget.budget(params, 5)
    for kv in (0.0, -8e8, "8e8"):
        params = measured()
        params["noise"]["vco_common_kv"] = kv
        with pytest.raises(ValueError, match="vco_common_kv"):
            budget.budget(params, 5)
    params = measured()
    params["noise"]["vco_common_frequencies"] = params["noise"]["vco_common_frequencies"][::-1]
    with pytest.raises(ValueError, match="vco_common_frequencies"):
        budget.budget(params, 5)
    with pytest.raises(FileNotFoundError):
        budget.load_measured(CASES / "model_py_absent.json")


def test_budget_command_prints_jitter(capsys):
    assert budget.main([str(MEASURED)]) == 0
    out = capsys.readouterr().out
    assert "jitter_ps = " in out and "estimate" in out


# spurs

N_CYCLES = 65536
F_VCO = 737.28e6


def sine(frequency, amplitude, phase=0.0, cycles=N_CYCLES):
    n = np.arange(cycles)
    return amplitude * np.sin(2 * math.pi * frequency * n / 26e6 + phase)


@pytest.mark.parametrize("frequency", [1.2345e6, 26e6 * 2000 / N_CYCLES])
def test_sine_gives_its_dbc_and_bin(frequency):
    worst = spur.worst_spur(sine(frequency, 1e-12), F_VCO)
    # 1 ps of time error at 737.28 MHz is beta = 4.63 mrad, a sideband of -52.70 dBc
    assert worst["dbc"] == pytest.approx(20 * math.log10(math.pi * F_VCO * 1e-12), abs=0.01)
    assert worst["dbc"] == pytest.approx(-52.70, abs=0.01)
    assert worst["bin"] == round(frequency / (26e6 / N_CYCLES))
    assert worst["frequency_hz"] == pytest.approx(frequency, abs=26e6 / N_CYCLES / 10)


def test_sine_through_the_loop():
    model = loop.Loop(icp=60e-6, r1=2.5e3, c1=390e-12, c2=26e-12, kv=790e6, n=28.357)
    worst = spur.worst_spur(sine(3e6, 1e-12), F_VCO, model)
    expected = 20 * math.log10(math.pi * F_VCO * abs(model.open_loop(3e6)) * 1e-12)
    assert worst["dbc"] == pytest.approx(expected, abs=0.02)
    as_input = spur.worst_spur(sine(3e6, 1e-12), F_VCO, model, referred="input")
    assert as_input["dbc"] == pytest.approx(20 * math.log10(math.pi * F_VCO * abs(model.closed_loop(3e6)) * 1e-12),
                                            abs=0.02)


def test_line_at_half_the_reference():
    worst = spur.worst_spur(0.5e-12 * (-1.0) ** np.arange(N_CYCLES), F_VCO)
    assert worst["frequency_hz"] == pytest.approx(13e6)
    assert worst["dbc"] == pytest.approx(20 * math.log10(math.pi * F_VCO * 0.5e-12), abs=0.01)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_of_two_lines_in_both_orders(swap):
    big, small = 1e-12, 0.25e-12
    first, second = (small, big) if swap else (big, small)
    trace = sine(2e6, first) + sine(5e6, second, 1.0)
    worst = spur.worst_spur(trace, F_VCO)
    assert worst["frequency_hz"] == pytest.approx(5e6 if swap else 2e6, rel=1e-3)
    assert worst["trace_amplitude"] == pytest.approx(big, rel=1e-3)


def test_drift_skirt_counts_but_has_no_position():
    # 4096 cycles, as the model's spur runs: a drift at 0.8 of a bin leaves a skirt peak at bin 7
    # whose lobe power centres near bin 3
    cycles = 4096
    bin_hz = 26e6 / cycles
    drift = 50e-12 * np.sin(2 * np.pi * 0.8 * bin_hz * np.arange(cycles) / 26e6 + 0.3)
    grid = 26e6 / 128
    spurs = spur.output_spurs(drift + sine(grid, 1e-12, cycles=cycles), F_VCO)
    skirt = [line for line in spurs if line["bin"] < 10]
    assert len(skirt) == 1 and abs(skirt[0]["frequency_hz"] - skirt[0]["bin"] * bin_hz) > bin_hz
    assert skirt[0]["trace_amplitude"] > 1e-12
    result = spur.check_positions(spurs, grid, bin_hz, range_db=80)
    assert result["off_grid"] == []
    assert [round(line["frequency_hz"]) for line in result["checked"]] == [round(grid)]
    # a real line off the grid is still caught beside the skirt
    off = spur.output_spurs(drift + sine(grid, 1e-12, cycles=cycles) + sine(300e3, 0.5e-12, cycles=cycles), F_VCO)
    result = spur.check_positions(off, grid, bin_hz, range_db=80)
    assert [round(line["frequency_hz"] / 1e3) for line in result["off_grid"]] == [300]


def test_salomon_examples():
    # Ph = 9 + 1/4 over 16 cells at 250 MHz: R = 16, a 148 ns period, 6.76 MHz
    example = spur.salomon_fundamental(250e6, 4, Fraction(37, 4))
    assert (example["Y"], example["R"]) == (4, 16)
    assert example["f_spur_hz"] == pytest.approx(6.7568e6, rel=1e-4)
    # Ph = 13 + 1/3: gcd(16, 40) = 8 groups, R = 2
    assert spur.salomon_fundamental(250e6, 4, Fraction(40, 3))["R"] == 2


@pytest.mark.parametrize("fraction, expected", [(4096, 26e6 / 256), (1 << 16, 26e6 / 16), (1 << 19, 13e6),
                                                (1, 26e6 / (1 << 20)), (374261, 26e6 / (1 << 20))])
def test_predicted_positions(fraction, expected):
    # the code pattern of the 20-bit word repeats after 2^20 / gcd(F, 2^20) reference cycles
    assert spur.predicted_fundamental(28, fraction)["f_spur_hz"] == pytest.approx(expected, rel=1e-12)
    assert 26e6 / (1 << 20) * math.gcd(fraction, 1 << 20) == pytest.approx(expected)


def test_position_check():
    bin_hz = 26e6 / N_CYCLES
    on_grid = spur.output_spurs(sine(101562.5, 1e-12) + sine(2 * 101562.5, 0.3e-12), F_VCO)
    assert spur.check_positions(on_grid, 101562.5, bin_hz)["off_grid"] == []
    off_grid = spur.output_spurs(sine(101562.5, 1e-12) + sine(150e3, 0.3e-12), F_VCO)
    result = spur.check_positions(off_grid, 101562.5, bin_hz)
    assert [round(line["frequency_hz"] / 1e3) for line in result["off_grid"]] == [150]
    assert spur.check_positions(on_grid, 24.8, bin_hz) is None


def test_dither_lines_of_a_gain_toggle():
    cycles = np.arange(4096)
    bin_hz = 26e6 / len(cycles)
    # one tone of gain, codes alternating as at F = 2^19
    gain = 100 + np.sin(2 * np.pi * 700e3 * cycles / 26e6)
    code = np.where(cycles % 2, 511, 255)
    found = spur.dither_lines(gain, code, range_db=20)
    assert len(found) == 2
    assert abs(found[0] - 700e3) < bin_hz
    assert abs(found[1] - (13e6 - 700e3)) < bin_hz
    # a fixed code leaves the gain's own line alone
    only = spur.dither_lines(gain, np.full(len(cycles), 511), range_db=20)
    assert len(only) == 1 and abs(only[0] - 700e3) < bin_hz
    assert spur.dither_lines(np.full(len(cycles), 100), code) == []


def test_dither_lines_keep_the_range_from_the_largest():
    cycles = np.arange(4096)
    code = np.full(len(cycles), 400)
    for big, small in ((26e6 / 32, 26e6 / 128), (26e6 / 128, 26e6 / 32)):
        gain = 100 + np.sin(2 * np.pi * big * cycles / 26e6) + 1e-4 * np.sin(2 * np.pi * small * cycles / 26e6)
        bin_hz = 26e6 / len(cycles)
        wide = spur.dither_lines(gain, code, range_db=100)
        narrow = spur.dither_lines(gain, code, range_db=40)
        assert min(abs(f - small) for f in wide) < bin_hz
        assert min(abs(f - big) for f in narrow) < bin_hz
        assert all(abs(f - small) > bin_hz for f in narrow)


def test_dither_lines_reject_bad_input():
    with pytest.raises(ValueError, match="differ in length"):
        spur.dither_lines(np.ones(100), np.ones(99))
    gain = 100 + (np.arange(256) % 8 < 3).astype(float)
    gain[5] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        spur.dither_lines(gain, np.ones(256))


def off_word_grid(wander, fraction=1 << 16):
    bin_hz = 26e6 / len(wander)
    spurs = spur.output_spurs(wander, F_VCO)
    predicted = spur.predicted_fundamental(28, fraction)
    check = spur.check_positions(spurs, predicted["f_spur_hz"], bin_hz)
    return check["off_grid"], predicted["Y"] * predicted["R"], bin_hz


def test_trim_cycle_explains_the_lines_on_its_grid():
    cycles = 4096
    trim = planted_trim_cycle(cycles)
    gain = np.full(cycles, 150)
    code = np.full(cycles, 300)
    off_grid, word_period, bin_hz = off_word_grid(sine(1.625e6, 1e-12, cycles=cycles) + 0.2e-12 * (trim - trim.mean()))
    assert min(abs(line["frequency_hz"] - 406250) for line in off_grid) < bin_hz
    result = spur.explain_off_grid(off_grid, word_period, bin_hz, code, {"gain": gain, "trim": trim})
    assert result["periods"] == {"gain": 1, "trim": 64} and result["common"] == 64
    assert result["unexplained"] == []

    # a planted 200 kHz line stays unexplained, and a constant trim explains nothing
    wander = sine(1.625e6, 1e-12, cycles=cycles) + 0.2e-12 * (trim - trim.mean()) + sine(200e3, 0.3e-12, cycles=cycles)
    off_grid, word_period, bin_hz = off_word_grid(wander)
    result = spur.explain_off_grid(off_grid, word_period, bin_hz, code, {"gain": gain, "trim": trim})
    assert [round(line["frequency_hz"] / 1e3) for line in result["unexplained"]] == [200]
    result = spur.explain_off_grid(off_grid, word_period, bin_hz, code, {"gain": gain, "trim": np.full(cycles, 16)})
    assert len(result["unexplained"]) == len(off_grid)


def test_trim_without_a_cycle_explains_its_own_lines():
    # a trim that steps every 16 cycles at random has no period, so its own lines stand in for the grid
    cycles = 4096
    steps = np.random.default_rng(3).choice([-1, 1], cycles // 16)
    trim = 16 + np.repeat(np.clip(np.cumsum(steps), -3, 3), 16)
    assert spur.repeat_period(trim) is None
    gain = np.full(cycles, 150)
    code = np.full(cycles, 300)
    for stray in (0.0, 0.3e-12):
        wander = 0.2e-12 * (trim - trim.mean()) + sine(1.625e6, 1e-12, cycles=cycles) + sine(1.1e6, stray, cycles=cycles)
        off_grid, word_period, bin_hz = off_word_grid(wander)
        result = spur.explain_off_grid(off_grid, word_period, bin_hz, code, {"gain": gain, "trim": trim})
        assert result["common"] is None and result["dither_lines"] > 0
        assert [round(line["frequency_hz"] / 1e3) for line in result["unexplained"]] == ([1100] if stray else [])


def periodic_wander(seed, cycles=4096, period=768, harmonics=100):
    """An exactly periodic time error: harmonics of fref / period with random sizes and phases."""
    rng = np.random.default_rng(seed)
    k = np.arange(cycles)
    sizes = 1e-12 * np.exp(rng.normal(-3, 1.5, harmonics))
    return sum(size * np.cos(2 * np.pi * h * k / period + rng.uniform(0, 2 * np.pi))
               for h, size in zip(range(1, harmonics + 1), sizes))


@pytest.mark.parametrize("seed", [19, 26])
def test_a_period_that_does_not_divide_the_window_is_checked_on_whole_periods(seed):
    # a trim cycle of 768 over a 4096-cycle window: the lobes of neighbouring harmonics raise a peak
    # more than a bin from both, which only the whole-period window puts right
    cycles = 4096
    trim = 16 + (np.arange(cycles) % 768 < 384).astype(float)
    gain = np.full(cycles, 148)
    code = np.full(cycles, 300)
    wander = periodic_wander(seed)
    bin_hz = 26e6 / cycles
    off_grid = spur.check_positions(spur.output_spurs(wander, F_VCO), 26e6 / 256, bin_hz)["off_grid"]
    plain = spur.explain_off_grid(off_grid, 256, bin_hz, code, {"gain": gain, "trim": trim})
    assert plain["common"] == 768 and plain["unexplained"]
    whole = spur.explain_off_grid(off_grid, 256, bin_hz, code, {"gain": gain, "trim": trim}, deviation=wander,
                                  fvco=F_VCO)
    assert whole["unexplained"] == []

    # a line off the grid of 768 cycles (220 kHz, between its 6th and 7th harmonics) stays unexplained
    planted = wander + 0.2e-12 * np.sin(2 * np.pi * 220e3 * np.arange(cycles) / 26e6)
    off_grid = spur.check_positions(spur.output_spurs(planted, F_VCO), 26e6 / 256, bin_hz)["off_grid"]
    result = spur.explain_off_grid(off_grid, 256, bin_hz, code, {"gain": gain, "trim": trim}, deviation=planted,
                                   fvco=F_VCO)
    assert [round(line["frequency_hz"] / 1e4) for line in result["unexplained"]] == [22]
    with pytest.raises(ValueError, match="fvco"):
        spur.explain_off_grid(off_grid, 256, bin_hz, code, {"gain": gain, "trim": trim}, deviation=planted)


def test_the_trim_times_the_time_error_explains_its_lines():
    # a trim that toggles at random scales the pump's charge on an 812.5 kHz time error, which puts
    # lines at 812.5 kHz either side of the trim's own; a planted 2.21 MHz line stays unexplained
    cycles = 4096
    k = np.arange(cycles)
    trim = 14 + np.repeat(np.random.default_rng(7).integers(0, 2, cycles // 16), 16).astype(float)
    error = 2e-12 * np.sin(2 * np.pi * 812.5e3 * k / 26e6)
    gain = np.full(cycles, 150.0)
    code = np.full(cycles, 300.0)
    product = sine(1.625e6, 1e-12, cycles=cycles) + 0.3 * (trim - trim.mean()) * error
    off_grid, word_period, bin_hz = off_word_grid(product)
    alone = spur.explain_off_grid(off_grid, word_period, bin_hz, code, {"gain": gain, "trim": trim})
    assert alone["periods"]["trim"] is None and len(alone["unexplained"]) > 10
    both = spur.explain_off_grid(off_grid, word_period, bin_hz, code, {"gain": gain, "trim": trim}, error=error)
    assert both["unexplained"] == []
    planted = product + sine(2.21e6, 0.05e-12, cycles=cycles)
    off_grid, word_period, bin_hz = off_word_grid(planted)
    result = spur.explain_off_grid(off_grid, word_period, bin_hz, code, {"gain": gain, "trim": trim}, error=error)
    assert [round(line["frequency_hz"] / 1e4) for line in result["unexplained"]] == [221]
    with pytest.raises(ValueError, match="error and code differ"):
        spur.explain_off_grid(off_grid, word_period, bin_hz, code, {"gain": gain, "trim": trim}, error=error[:-1])


def test_explain_off_grid_rejects_bad_columns():
    code = np.full(256, 300)
    with pytest.raises(ValueError, match="no trim column"):
        spur.explain_off_grid([], 16, 1e5, code, {"gain": np.full(256, 150)})
    with pytest.raises(ValueError, match="differ in length"):
        spur.explain_off_grid([], 16, 1e5, code, {"gain": np.full(256, 150), "trim": np.full(255, 16)})


def test_off_lines():
    spurs = [{"frequency_hz": 812500.0, "dbc": -44}, {"frequency_hz": 400000.0, "dbc": -80}]
    assert spur.off_lines(spurs, [812480.0], 6347.0) == [spurs[1]]
    assert spur.off_lines(spurs, [400003.0, 812500.0], 6347.0) == []
    assert spur.off_lines(spurs, [], 6347.0) == spurs


def test_trace_reading(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("# time_s error_s code gain vctrl_v\n1e-6 1.5e-12 100 150 0.33\n1.04e-6 -2e-12 90 150 0.331\n")
    trace = spur.read_trace(path)
    assert list(trace["error"]) == [1.5e-12, -2e-12]
    assert list(trace["code"]) == [100, 90]
    with pytest.raises(ValueError, match="not a number"):
        spur.read_trace(CASES / "model_py_trace_garbled.txt")
    with pytest.raises(ValueError, match="4 fields, expected 5"):
        spur.read_trace(CASES / "model_py_trace_short_row.txt")
    with pytest.raises(FileNotFoundError):
        spur.read_trace(tmp_path / "absent.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("# time_s error_s code gain vctrl_v\n")
    with pytest.raises(ValueError, match="no cycle"):
        spur.read_trace(empty)
    with pytest.raises(ValueError, match="too short"):
        spur.worst_spur(np.zeros(10), F_VCO)


# output wander from the divider edges

def synthetic_run(n, fraction, wander, first_residue=123457, cycles=N_CYCLES, seed=1):
    """Rows as the SV model writes them, for a VCO whose edges wander by the given sequence."""
    word = 1 << 20
    period = 1 / 26e6
    vco_period = period / (n + fraction / word)
    k = np.arange(cycles)
    residue = (first_residue + k * fraction) % word
    divider = 1e-6 + k * period - (residue - residue[0]) * vco_period / word + wander
    error = np.random.default_rng(seed).normal(0, 3e-12, cycles)
    return {"time": divider + error, "error": error, "code": 511 - (residue >> 11)}


@pytest.mark.parametrize("fraction", [374261, 4096, 1 << 19])
def test_output_deviation_recovers_the_wander(fraction):
    wander = sine(200e3, 1e-12)
    trace = synthetic_run(28, fraction, wander)
    deviation = spur.output_deviation(trace, 28, fraction)
    assert deviation == pytest.approx(wander - wander.mean(), abs=1e-18)
    worst = spur.worst_spur(deviation, 26e6 * (28 + fraction / (1 << 20)))
    assert worst["frequency_hz"] == pytest.approx(200e3, rel=1e-3)
    assert worst["trace_amplitude"] == pytest.approx(1e-12, rel=1e-6)


def test_output_deviation_rejects_a_wrong_word_or_a_gap():
    trace = synthetic_run(28, 374261, np.zeros(N_CYCLES))
    with pytest.raises(ValueError, match="do not follow"):
        spur.output_deviation(trace, 28, 374262)
    garbled = dict(trace, code=trace["code"].copy())
    garbled["code"][100] = (garbled["code"][100] + 7) % 512
    with pytest.raises(ValueError, match="do not follow"):
        spur.output_deviation(garbled, 28, 374261)
    gap = {name: np.delete(values, 50) for name, values in trace.items()}
    with pytest.raises(ValueError, match="skips or repeats"):
        spur.output_deviation(gap, 28, 374261)
    with pytest.raises(ValueError, match="no time column"):
        spur.output_deviation({"error": trace["error"], "code": trace["code"]}, 28, 374261)


# the model bench, with the block measurement and the SV model stood in for

def planted_trim_cycle(cycles, period=64):
    """A trim that tracks 16 cycles a step, up and down by one code over a cycle of the given period."""
    return 16 + (np.arange(cycles) % period >= period // 2).astype(int)


class StandIn:
    """measure() and the SV model's lock() and spur() with fixed answers."""

    LOCK_WORD = (28, 374261)

    def __init__(self, fail_word=None, stray_word=None, trim_word=None, columns=("gain", "trim")):
        self.fail_word = fail_word
        self.stray_word = stray_word
        self.trim_word = trim_word
        self.columns = columns

    def measure(self, header, netlist, folder, corner):
        return measured()

    def lock(self, params, folder):
        assert Path(params).is_file()
        return {"lock_us": 41.0, "cpu_s": 1.0}

    def spur(self, params, folder, n, fraction):
        if (n, fraction) == self.fail_word:
            raise RuntimeError("no lock within 150 us")
        # each word wanders at its own predicted spur frequency where a 4096-cycle trace resolves it
        line = spur.predicted_fundamental(n, fraction)["f_spur_hz"]
        line = line if line >= 2 * 26e6 / 4096 and (n, fraction) != self.stray_word else 200e3
        wander = sine(line, 1e-12 if (n, fraction) == (28, 4096) else 0.1e-12, cycles=4096)
        trim = np.full(4096, 16)
        if (n, fraction) == self.trim_word:
            trim = planted_trim_cycle(4096)
            wander = wander + 0.2e-12 * (trim - trim.mean())
        trace = synthetic_run(n, fraction, wander, cycles=4096)
        record = {"time_s": trace["time"], "error_s": trace["error"], "code": trace["code"]}
        record.update({name: {"gain": np.full(4096, 150), "trim": trim}[name] for name in self.columns})
        return {"record": record, "trace": None, "lock_us": 45.0 if fraction == 1 else 40.0, "band": 21,
                "icp": 5, "gain": 150, "cpu_s": 2.0}


class LogicStandIn:
    """run_cases with fixed answers, or a run that can't be read."""

    def __init__(self, misses=(), broken=False):
        self.misses = list(misses)
        self.broken = broken

    def run_cases(self, params, folder, cases=None):
        assert Path(params).is_file()
        if self.broken:
            raise RuntimeError("lock_737: the run ended without its done line")
        return 17, self.misses


def run_bench(monkeypatch, tmp_path, stand_in, logic=None):
    import model
    bench = load_bench()
    monkeypatch.setattr(bench, "logic_bench", lambda: logic or LogicStandIn())
    # the figures already hold the edge paths
    monkeypatch.setattr(bench, "measure_edges", lambda *args: None)
    monkeypatch.setitem(sys.modules, "model.measure", stand_in)
    monkeypatch.setitem(sys.modules, "model.sim", stand_in)
    monkeypatch.setattr(model, "measure", stand_in, raising=False)
    monkeypatch.setattr(model, "sim", stand_in, raising=False)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / "none"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return bench.main()


def test_bench_counts_logic_misses(monkeypatch, tmp_path, capsys):
    misses = ["near_integer_high restored_gain: gain 188, ideal 189.9", "trim_beyond trim_rail: trim 29"]
    assert run_bench(monkeypatch, tmp_path, StandIn(), LogicStandIn(misses)) == 0
    out = capsys.readouterr().out
    assert "logic_failures = 2" in out.splitlines()
    assert "#   miss trim_beyond trim_rail: trim 29" in out


def test_bench_fails_when_logic_cases_cannot_run(monkeypatch, tmp_path, capsys):
    assert run_bench(monkeypatch, tmp_path, StandIn(), LogicStandIn(broken=True)) == 1
    captured = capsys.readouterr()
    assert "logic_failures" not in captured.out
    assert "logic cases: lock_737" in captured.err


def test_bench_prints_every_figure(monkeypatch, tmp_path, capsys):
    assert run_bench(monkeypatch, tmp_path, StandIn()) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line and not line.startswith("#"))
    assert set(figures) == {"jitter_ps", "spur_dbc", "bw_min_mhz", "bw_max_mhz", "pm_min_deg", "lock_us",
                            "logic_failures", "bench_cpu_s", "bench_wall_s"}
    assert figures["logic_failures"] == "0"
    # the 1 ps wander at F = 4096 is the worst line, and the slowest lock is the one at F = 1
    assert float(figures["spur_dbc"]) == pytest.approx(20 * math.log10(math.pi * 26e6 * (28 + 4096 / (1 << 20)) * 1e-12),
                                                       abs=0.01)
    assert "30 of 30 on the grid" not in out and "1 of 1 on the grid" in out
    assert float(figures["lock_us"]) == pytest.approx(45.0)
    params = (tmp_path / "run" / "params.svh").read_text()
    assert "localparam real R1 = 2.500000e+03;" in params
    assert "real BAND_F0 [0:31] = '{" in params
    assert "`define COOT_DTC_CELL_TABLE" in params
    assert "real DTC_CELL [0:255] = '{5.000000e-11, 5.040000e-11," in params
    # the block parts add up to the measured total, and the SV runs are counted
    assert ("by part, CPU s: bands 20, vco noise 5, kicks 100, dtc 30, pfd 70, pump 7, bias 20, edges 0, divider 30, "
            "common noise 12") in out
    assert f"spur sweep {2.0 * len(load_bench().SWEEP):.1f} CPU s" in out
    # the common rows' gains and their free-running noise: two groups of 2e-16 V^2/Hz through 800 MHz/V
    assert ("Kv 800 MHz/V from a 5 mV step on vctrl; gate lines vbn +1500, vbp -2500, vtn +400 and vtp -600 MHz/V"
            in out)
    assert f"free-running L(1 MHz) from them {10 * math.log10(4e-16 * 8e8**2 / 1e12 / 2):.1f} dBc/Hz" in out


def test_bench_fails_when_a_run_fails(monkeypatch, tmp_path, capsys):
    assert run_bench(monkeypatch, tmp_path, StandIn(fail_word=(28, 4096))) == 1
    captured = capsys.readouterr()
    assert "spur_dbc" not in captured.out and "lock_us" not in captured.out
    assert "N = 28, F = 4096" in captured.err


def test_bench_fails_on_a_line_off_the_predicted_grid(monkeypatch, tmp_path, capsys):
    # 200 kHz is no multiple of the 1.625 MHz grid of F = 2^16, and the stand-in has no gain cycle
    assert run_bench(monkeypatch, tmp_path, StandIn(stray_word=(28, 1 << 16))) == 1
    assert "spur positions at N = 28, F = 65536" in capsys.readouterr().err


def test_bench_takes_lines_on_the_trim_cycle_grid(monkeypatch, tmp_path, capsys):
    # A trim cycle of 64 cycles puts lines at odd multiples of 406.25 kHz, off the 1.625 MHz grid of
    # F = 2^16 but on that of their common period of 64 cycles.
    assert run_bench(monkeypatch, tmp_path, StandIn(trim_word=(28, 1 << 16))) == 0
    out = capsys.readouterr().out
    assert "on the grid of 64 reference cycles (word 16, gain constant, trim cycle 64)" in out
    assert "all but 0 on the grid of 64" in out


def test_bench_fails_on_a_line_off_the_trim_cycle_grid(monkeypatch, tmp_path, capsys):
    # 200 kHz is no multiple of 406.25 kHz either
    assert run_bench(monkeypatch, tmp_path, StandIn(trim_word=(28, 1 << 16), stray_word=(28, 1 << 16))) == 1
    captured = capsys.readouterr()
    assert "spur positions at N = 28, F = 65536" in captured.err
    assert "on none: 200" in captured.out


def test_bench_fails_without_the_trim_column(monkeypatch, tmp_path, capsys):
    assert run_bench(monkeypatch, tmp_path, StandIn(trim_word=(28, 1 << 16), columns=("gain",))) == 1
    assert "has no trim column" in capsys.readouterr().err


def test_params_file_needs_every_figure():
    bench = load_bench()
    figures = measured()
    del figures["DTC_OFFSET"]
    with pytest.raises(bench.BenchError, match="DTC_OFFSET"):
        bench.params_text(figures, "tt")
    figures = measured()
    figures["DTC_TAP_ERR"] = [0.0] * 15
    with pytest.raises(bench.BenchError, match="DTC_TAP_ERR"):
        bench.params_text(figures, "tt")


def test_params_file_needs_the_whole_cell_table():
    bench = load_bench()
    figures = measured()
    figures["DTC_CELL"] = figures["DTC_CELL"][:255]
    with pytest.raises(bench.BenchError, match="DTC_CELL"):
        bench.params_text(figures, "tt")
    figures["DTC_CELL"] = None
    with pytest.raises(bench.BenchError, match="DTC_CELL"):
        bench.params_text(figures, "tt")


def test_cpu_parts_by_run_name():
    bench = load_bench()
    parts = bench.cpu_parts({"vco_b4_v0.3198": 10.0, "vco_b5_v0.4500": 5.0, "vconoise3": 2.0, "dtc_gain146": 40.0,
                             "dtc_probe120": 1.0, "isf": 3.0, "div": 7.0, "divedge_held": 4.0, "outedge": 2.0,
                             "total": 74.0})
    assert parts["bands"] == 15.0 and parts["vco noise"] == 2.0 and parts["dtc"] == 41.0
    assert parts["kicks"] == 3.0 and parts["divider"] == 7.0 and parts["pfd"] == 0.0
    assert parts["edges"] == 6.0
    with pytest.raises(bench.BenchError, match="mystery"):
        bench.cpu_parts({"mystery": 1.0})


def test_bench_fails_without_block_cpu_seconds(monkeypatch, tmp_path, capsys):
    class NoSeconds(StandIn):
        def measure(self, header, netlist, folder, corner):
            figures = measured()
            del figures["cpu_s"]
            return figures

    with pytest.raises(Exception, match="CPU seconds"):
        run_bench(monkeypatch, tmp_path, NoSeconds())


def test_budget_from_a_run_folder(tmp_path, capsys):
    (tmp_path / "measured.json").write_text(MEASURED.read_text())
    (tmp_path / "runs.json").write_text(json.dumps({"737.28": {"band": 22, "icp": 7}}))
    (tmp_path / "spur").mkdir()
    trace = synthetic_run(28, 374261, sine(500e3, 1e-12, cycles=4096), cycles=4096)
    rows = np.column_stack([trace["time"], trace["error"], trace["code"], np.full(4096, 150), np.full(4096, 0.33)])
    np.savetxt(tmp_path / "spur" / "spur_28_374261.txt", rows, header="time_s error_s code gain vctrl_v")
    assert budget.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "band 22, Icp code 7" in out
    # a 1 ps sine at the output is 0.707 ps rms, all of it inside the band
    line = next(line for line in out.splitlines() if "DTC quantisation" in line)
    assert float(line.split()[7]) == pytest.approx(0.707, abs=0.01)
