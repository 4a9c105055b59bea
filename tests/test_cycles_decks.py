import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import cycles  # noqa: E402
from spicerun import SpiceError  # noqa: E402
from test_pfdcp_decks import digest  # noqa: E402

HEADER, NETLIST = "header.spice", "cells.spice"

# Digests of the decks that the bench built in Python before its testbenches moved into files, at
# the lock point below. The DTC decks ran their transient with a 'tran' command in .control and now
# hold it as a .tran card that 'run' starts, and their code sources gave the supply as a number
# where the testbench writes {vdd}, so the old decks were read with those two changes. The old decks
# ran without KLU and without the CPU reading at the placement, so the testbenches are compared under
# the default solver and with that line taken out.
BEFORE = {
    "vco_band1": "eb5bd0071adcb0a7",
    "dtc150": "57dc25461558d327",
    "dtc136_fine": "11d0e2e9f80345e1",
    "loop0": "825bef65b24d76c0",
    "loop1": "61deeea9aac54fba",
}


def loop(part):
    length = cycles.CYCLES // cycles.RUNS
    skip = part * length
    moduli = cycles.accumulator_moduli(cycles.N, cycles.F, length, skip * cycles.F % (1 << cycles.BITS))
    refd = cycles.delay_at(cycles.dtc_code(cycles.F, skip + 1), 0.2e-9, 1.55e-9)
    stop = cycles.RELEASE + length * cycles.TREF + 4e-9
    return cycles.loop_deck(HEADER, NETLIST, 0.7, 21, 0.32777, 150, 5, refd, moduli[0], stop, f"cycles{part}",
                            f"cycles{part}_logic")


def decks():
    return {
        "vco_band1": cycles.oscillator_deck(HEADER, NETLIST, 0.7, [(20, 0.32), (21, 0.32)], cycles.SEARCH_STOP, "band1"),
        "dtc150": cycles.dtc_deck(HEADER, NETLIST, 150, "dtc150"),
        "dtc136_fine": cycles.dtc_deck(HEADER, NETLIST, 136, "dtc136", cycles.FINE_STEP),
        "loop0": loop(0),
        "loop1": loop(1),
    }


# The VCO has since gained its filter bypass input, which these decks tie low. The comparison takes
# that source and port out again.
BYPASS = "* fixed-line filters in use, as in lock\nVbypass bypass 0 0\n"


@pytest.mark.parametrize("name", sorted(BEFORE))
def test_testbench_renders_the_deck_of_the_python_bench(name):
    deck = cycles.solver(decks()[name], klu=False, shunt=1e10).replace(f"shell sh {cycles.CPU_SCRIPT_NAME}\n", "")
    if name.startswith(("vco", "loop")):
        assert deck.count(BYPASS) == 1 and deck.count(" band0 bypass ibn_vco ") == 1
        deck = deck.replace(BYPASS, "").replace(" band0 bypass ibn_vco ", " band0 ibn_vco ")
    assert digest(deck) == BEFORE[name]


@pytest.mark.parametrize("name", sorted(BEFORE))
def test_testbenches_run_under_klu(name):
    assert decks()[name].count(f"\n{cycles.OPTIONS}\n") == 1


def test_loop_deck_fills_the_lock_point():
    deck = loop(1)
    assert ".param band=21 vctrl=0.327770 gain=150 icp=5 trim=16" in deck
    assert 'sim_args=["cycles1_logic"]' in deck
    assert "wrdata cycles1.txt v(outp)" in deck
    control = deck[deck.index(".control\n"):]
    assert control.index("stop when time > 1.9069e-08") < control.index("resume") < control.index("rusage all")
    assert "let delay = div_first + 29 * period + error - 2.0603054e-08" in control
    reading = f"shell sh {cycles.CPU_SCRIPT_NAME}\n"
    assert control.count(reading) == 2
    assert control.index('echo "placement:') < control.index(reading) < control.index("resume\n" + reading) < \
        control.index("rusage all")


def test_oscillator_deck_runs_every_point_before_rusage():
    deck = cycles.oscillator_deck(HEADER, NETLIST, 0.7, [(3, 0.3), (4, 0.31)], 15e-9, "band0")
    control = deck[deck.index(".control\n"):]
    assert control.count("tran 1p 1.5e-08 0 2.713e-11") == 2
    assert control.index("wrdata band0-1.txt v(outp)") < control.index("rusage all")
    assert "alter Vctrl dc = 0.310000" in control


def test_dtc_testbench_follows_the_plan():
    deck = cycles.dtc_deck(HEADER, NETLIST, 150, "dtc150")
    rises, changes = cycles.dtc_plan(len(cycles.DTC_CODES))
    assert changes == [pytest.approx(12e-9)]
    assert rises[-1] + 3.5e-9 == pytest.approx(20.5125e-9)
    assert re.search(r"^Vref src 0 pulse\(\{vdd\} 0 1e-09 2.5e-11 2.5e-11 3.975e-09 8e-09\)$", deck, re.M)
    assert cycles.DTC_FIRST == 1e-9 and cycles.DTC_PERIOD == 8e-9


def test_control_edits_need_their_anchor():
    with pytest.raises(SpiceError, match="rusage all"):
        cycles.insert_before("* t\n.control\nrun\n.endc\n", "rusage all", ["op\n"])
    with pytest.raises(SpiceError, match="wrdata"):
        cycles.rename_output("* t\n.control\nrun\n.endc\n", "dtc.txt", "dtc150.txt")
