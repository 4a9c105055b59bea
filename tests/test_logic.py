"""The logic: every module in Icarus, the reset test, the logic bench's parser and a Yosys synthesis."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import logic  # noqa: E402

MODULES = ["coot_accum", "coot_band", "coot_lms", "coot_lock", "coot_logic", "coot_offset", "coot_regs",
           "coot_seq"]


def tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not installed")


# every module on its own, as top

@pytest.mark.parametrize("module", MODULES)
def test_module_compiles(tmp_path, module):
    tool("iverilog")
    assert (ROOT / "rtl" / f"{module}.sv").exists()
    logic.compile_bench(logic.rtl_files(), tmp_path / f"{module}.vvp", top=module)


def test_every_file_is_listed():
    assert sorted(path.stem for path in logic.rtl_files()) == sorted(MODULES)


# reset test

def test_reset_leaves_nothing_unknown(tmp_path):
    tool("iverilog")
    assert logic.reset_test(tmp_path) == (0, [])


def test_reset_test_finds_a_register_without_reset(tmp_path):
    tool("iverilog")
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    offset = rtl / "coot_offset.sv"
    text = offset.read_text()
    assert text.count("      trim      <= 5'd16;\n") == 2
    offset.write_text(text.replace("      trim      <= 5'd16;\n", "", 1))
    unknown, ports = logic.reset_test(tmp_path, rtl)
    assert (unknown, ports) == (2, ["reg_rdata_scan", "trim"])


# parsers

KNOWN = """case lock_737
check lock_737 startup_lock_time pass lock 40.25 us after enable, limit 60 us
check lock_737 startup_gain fail gain 140, ideal 149.2
check lock_737 startup_held pass lock low in 0 of 512 cycles
done lock_737 checks 3 failed 1
"""


def test_parse_case_known_answer():
    checks = logic.parse_case(KNOWN, "lock_737")
    assert [item for item, _, _ in checks] == ["startup_lock_time", "startup_gain", "startup_held"]
    assert [passed for _, passed, _ in checks] == [True, False, True]
    assert checks[1][2] == "gain 140, ideal 149.2"


@pytest.mark.parametrize("text, message", [
    (KNOWN.replace("startup_gain fail", "startup_gain maybe"), "unreadable check"),
    (KNOWN.replace("check lock_737 startup_held", "check lock_491 startup_held"), "unreadable check"),
    (KNOWN.replace("done lock_737 checks 3 failed 1\n", ""), "without its done line"),
    (KNOWN.replace("failed 1", "failed 0"), "counts"),
    (KNOWN.replace("checks 3", "checks x"), "unreadable end"),
    (KNOWN.replace("case lock_737\n", ""), "never started"),
    (KNOWN + "VVP ERROR: %cmp/u operand width mismatch\n", "simulation error"),
    ("case lock_737\ndone lock_737 checks 0 failed 0\n", "no checks"),
    ("", "never started"),
])
def test_parse_case_rejects_garbled_output(text, message):
    with pytest.raises(logic.BenchError, match=message):
        logic.parse_case(text, "lock_737")


def test_parse_reset_known_answer():
    text = "unknown in_reset trim\nunknown after_reset trim\nunknown after_reset gain\nreset_unknown = 2\n"
    assert logic.parse_reset(text) == (2, ["gain", "trim"])
    assert logic.parse_reset("reset_unknown = 0\n") == (0, [])


@pytest.mark.parametrize("text, message", [
    ("reset_unknown = two\n", "unreadable"),
    ("unknown trim\nreset_unknown = 1\n", "unreadable"),
    ("reset_unknown = 1\n", "ports were named"),
    ("reset_unknown = 0\nreset_unknown = 0\n", "found 2"),
    ("", "found 0"),
])
def test_parse_reset_rejects_garbled_output(text, message):
    with pytest.raises(logic.BenchError, match=message):
        logic.parse_reset(text)


# one case of the bench, and the same case with the planted pairing fault

def bench_case(tmp_path, rtl, name):
    tool("iverilog")
    folder = tmp_path / "run"
    folder.mkdir()
    binary = logic.bench_binary(folder, rtl)
    return logic.run_case(binary, folder, name)


def test_bench_case_passes(tmp_path):
    checks = bench_case(tmp_path, ROOT / "rtl", "lock_737")
    missed = [(item, detail) for item, passed, detail in checks if not passed]
    assert len(checks) >= 10 and not missed


def missed_with_patch(tmp_path, patch, name):
    """Checks of one case that miss on a copy of the RTL with a planted fault patch."""
    tool("patch")
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    fault = ROOT / "tests" / "faults" / patch
    subprocess.run(["patch", "-p1", "-i", str(fault)], cwd=copy, check=True, capture_output=True)
    checks = bench_case(tmp_path, copy / "rtl", name)
    return {item for item, passed, _ in checks if not passed}


def test_bench_catches_the_pairing_fault(tmp_path):
    missed = missed_with_patch(tmp_path, "lms_lead_pairing.patch", "lock_737")
    # with the pump at code 5 the mispaired LMS keeps the loop from locking at all; at code 10 it
    # locked with the gain far from its trim
    assert missed & {"startup_lock_time", "startup_gain"}


# synthesis

def test_synthesis_has_no_latch_or_unknown_cell(tmp_path):
    tool("yosys")
    sources = " ".join(str(path) for path in logic.rtl_files())
    script = (f"read_slang {sources} --top coot_logic; hierarchy -check -top coot_logic; "
              "synth -top coot_logic; select -assert-none t:$dlatch t:$adlatch t:$_DLATCH_* t:$_DLATCHSR_*; "
              "stat")
    done = subprocess.run(["yosys", "-q", "-p", script, "-l", str(tmp_path / "yosys.log")],
                          capture_output=True, text=True, timeout=120)
    log = (tmp_path / "yosys.log").read_text() if (tmp_path / "yosys.log").exists() else ""
    assert done.returncode == 0, done.stdout + done.stderr
    cells = [cell for cell in re.findall(r"^\s+\d+\s+(\S+)$", log, re.MULTILINE)
             if cell not in ("wires", "ports", "cells", "memories", "processes")]
    assert cells, "no cell list in the Yosys statistics"
    unknown = [cell for cell in cells if not cell.startswith("$_")]
    assert not unknown, f"cells other than Yosys gates: {unknown}"


# logic buses against the analog cells

NETLIST = """.subckt vco vdd vss vctrl band4 band3 band2 band1 band0 bypass ibn outp outn
.ends
.subckt cp vdd vss up upb dn dnb icp4 icp3 icp2 icp1 icp0 trim4 trim3 trim2 trim1 trim0 ibn preset vpre vctrl
.ends
.subckt dtc vdd vss ref gain7 gain6 gain5 gain4 gain3 gain2 gain1 gain0 code8 code7 code6 code5 code4 code3 code2 code1 code0 ibn rstb out tap16
.ends
.subckt mmd vdd vss in p4 p3 p2 p1 p0 rstb out
.ends
.subckt postdiv vdd vss in sel2 sel1 sel0 rstb out
.ends
"""


def test_logic_widths_of_the_top():
    widths = logic.logic_widths()
    assert {bus: widths[bus] for bus in logic.BUSES} == {
        "band": 5, "icp": 5, "trim": 5, "gain": 8, "code": 9, "p": 5, "sel": 3}


def test_netlist_widths_and_misses_both_ways(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    analog = logic.netlist_widths(netlist)
    assert analog["gain"] == 8 and analog["code"] == 9 and analog["sel"] == 3
    assert logic.interface_misses(logic.logic_widths(), analog) == []
    narrow = dict(analog, gain=7)
    assert logic.interface_misses(logic.logic_widths(), narrow) == ["gain: logic 8 bits, dtc 7 bits"]
    assert logic.interface_misses(narrow, analog) == ["gain: logic 7 bits, dtc 8 bits"]


def test_netlist_widths_refuse_a_missing_cell_or_a_gap(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.replace(".subckt postdiv", ".subckt divider"))
    with pytest.raises(logic.BenchError, match="no postdiv cell"):
        logic.netlist_widths(netlist)
    netlist.write_text(NETLIST.replace(" band2 ", " "))
    with pytest.raises(logic.BenchError, match="bus band has bits"):
        logic.netlist_widths(netlist)


def test_the_repository_netlists_match_the_logic():
    text = "".join(path.read_text() for path in sorted((ROOT / "spice").glob("*.sp")))
    found = {bus: len(re.findall(rf"\b{bus}\d+\b", line))
             for bus, cell in logic.BUSES.items()
             for line in text.splitlines() if line.lower().startswith(f".subckt {cell} ")}
    assert found == {bus: logic.logic_widths()[bus] for bus in logic.BUSES}


# the cases on any params file

def test_run_cases_on_the_typed_params(tmp_path):
    tool("iverilog")
    assert logic.run_cases(logic.PARAMS, tmp_path, ["lock_737"]) == (1, [])


def test_run_cases_names_case_and_check(tmp_path):
    tool("iverilog")
    params = tmp_path / "offset.svh"
    text = logic.PARAMS.read_text()
    assert text.count("localparam real ARBITER_OFFSET = -0.5e-12;") == 1
    params.write_text(text.replace("ARBITER_OFFSET = -0.5e-12", "ARBITER_OFFSET = -15e-12"))
    cases, failures = logic.run_cases(params, tmp_path / "run", ["lock_737"])
    assert cases == 1 and failures
    assert all(failure.startswith("lock_737 startup_") for failure in failures)


def test_run_cases_refuses_a_missing_params_file(tmp_path):
    with pytest.raises(logic.BenchError, match="params file .* not found"):
        logic.run_cases(tmp_path / "nothing.svh", tmp_path)


@pytest.mark.parametrize("cases, message", [(["lock_999"], "no such logic case: lock_999"), ([], "no logic case")])
def test_run_cases_refuses_unknown_cases(tmp_path, cases, message):
    with pytest.raises(logic.BenchError, match=message):
        logic.run_cases(logic.PARAMS, tmp_path, cases)


@pytest.mark.parametrize("log", [
    KNOWN.replace("lock_737", "lock_614").replace("startup_gain fail", "startup_gain maybe"),
    "case lock_614\ncheck lock_614 startup_lock_time pass lock 40.25 us after enable\n",
    "",
])
def test_run_cases_fails_on_a_garbled_log(tmp_path, monkeypatch, log):
    monkeypatch.setattr(logic, "bench_binary", lambda folder, params: tmp_path / "tb_logic.vvp")
    monkeypatch.setattr(logic, "simulate", lambda binary, folder, name, plusargs: log)
    with pytest.raises(logic.BenchError, match="lock_614"):
        logic.run_cases(logic.PARAMS, tmp_path, ["lock_614"])


def test_run_cases_fails_when_a_run_breaks(tmp_path, monkeypatch):
    def crash(binary, folder, name, plusargs):
        raise logic.BenchError(f"{name}: vvp exited 255")

    monkeypatch.setattr(logic, "bench_binary", lambda folder, params: tmp_path / "tb_logic.vvp")
    monkeypatch.setattr(logic, "simulate", crash)
    with pytest.raises(logic.BenchError, match="lock_491: vvp exited 255"):
        logic.run_cases(logic.PARAMS, tmp_path, ["lock_491", "lock_614"])


# a wide cycle in the lock count

def test_wide_restart_catches_a_count_that_ignores_wide(tmp_path):
    # Deliberate test bug on a copy: the lock count no longer clears on a wide cycle.
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    detector = copy / "coot_lock.sv"
    text = detector.read_text()
    assert text.count("if (wide_sync)          clean <= '0;") == 1
    detector.write_text(text.replace("if (wide_sync)          clean <= '0;", "if (1'b0)               clean <= '0;"))
    checks = bench_case(tmp_path, copy, "wide_restart")
    missed = {item for item, passed, _ in checks if not passed}
    assert "count_restarts" in missed


# words outside 450 to 800 MHz

def test_out_of_range_catches_a_sequencer_that_starts_anyway(tmp_path):
    # Deliberate test bug on a copy: the sequencer ignores the range flag.
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    sequencer = copy / "coot_seq.sv"
    text = sequencer.read_text()
    assert text.count("enable && !out_of_range") == 1 and text.count("!enable || out_of_range") == 1
    text = text.replace("enable && !out_of_range", "enable").replace("!enable || out_of_range", "!enable")
    sequencer.write_text(text)
    checks = bench_case(tmp_path, copy, "out_of_range")
    missed = {item for item, passed, _ in checks if not passed}
    assert {"above_800", "below_450", "stopped"} <= missed


# the offset that trim_beyond plants, from the params' own pump figures

def typed_param(name):
    match = re.search(rf"localparam real {name} = ([-0-9.e+]+);", logic.PARAMS.read_text())
    assert match, f"{name} not in the typed params"
    return float(match.group(1))


def test_trim_beyond_plants_an_offset_past_the_rail(tmp_path):
    tool("iverilog")
    checks = bench_case(tmp_path, ROOT / "rtl", "trim_beyond")
    details = {item: detail for item, _, detail in checks}
    assert all(passed for _, passed, _ in checks), checks
    planted = re.match(r"arbiter offset (-?[\d.]+) ps needs trim ([\d.]+)$", details["planted"])
    assert planted, details["planted"]

    # balance 8 codes past the top rail with the register's pump code 5
    icp = 6 * typed_param("ICP_STEP")
    up = icp * (1 + 0.5 * typed_param("CP_MISMATCH"))
    down = icp * (1 - 0.5 * typed_param("CP_MISMATCH"))
    reset = typed_param("PFD_RESET")
    want = down * reset / (up + 23 * typed_param("TRIM_STEP")) - reset
    assert float(planted.group(1)) == pytest.approx(want * 1e12, abs=0.01)
    assert float(planted.group(1)) == pytest.approx(-11.22, abs=0.01)
    assert float(planted.group(2)) == pytest.approx(39.0, abs=0.05)


# the near-integer average, with a planted offset

def test_near_integer_gain_catches_an_average_two_codes_high(tmp_path):
    # Deliberate test bug on a copy: the averaged gain is loaded two codes high.
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    lms = copy / "coot_lms.sv"
    text = lms.read_text()
    assert text.count("integrator <= {mean_code, 8'h00};") == 1
    lms.write_text(text.replace("integrator <= {mean_code, 8'h00};",
                                "integrator <= {mean_code + 8'd2, 8'h00};"))
    checks = bench_case(tmp_path, copy, "near_integer")
    missed = {item for item, passed, _ in checks if not passed}
    assert "restored_gain" in missed


# the offset loop's tracking in lock

def test_trim_spread_catches_a_short_tracking_vote(tmp_path):
    assert "startup_trim_spread" in missed_with_patch(tmp_path, "offset_short_vote.patch", "lock_737")


# the VCO filter bypass through band search, a channel change and a drop of ok

def test_bypass_case_passes(tmp_path):
    checks = bench_case(tmp_path, ROOT / "rtl", "bypass")
    missed = [(item, detail) for item, passed, detail in checks if not passed]
    assert len(checks) >= 18 and not missed


def test_bypass_case_catches_a_release_at_the_end_of_bias(tmp_path):
    missed = missed_with_patch(tmp_path, "seq_bypass_early.patch", "bypass")
    assert {"start_held", "start_released", "channel_change_raised", "ok_drop_held", "states"} <= missed
