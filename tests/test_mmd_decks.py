import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import mmd  # noqa: E402
from test_pfdcp_decks import digest  # noqa: E402

HEADER, NETLIST = "header.spice", "cells.spice"

# Digests of the decks that the bench built in Python before its testbenches moved into files. The
# old decks ran their transient with a 'tran' command in .control, and the testbenches hold the same
# analysis as a .tran card that 'run' starts, so the old decks were read with that one change. The
# post-divider's select levels {0*vdd} and {1*vdd} are written 0 and {vdd}.
BEFORE = {
    "count_tt_2p": "437317e99918a92a",
    "count_ss_1p": "45f8dcd66be492d9",
    "chain_2p": "bff23b37a4550e74",
    "postdiv_1p": "bf455c6fb3603f71",
}


def decks():
    return {
        "count_tt_2p": mmd.count_deck(HEADER, NETLIST, mmd.fmax("tt"), mmd.SEQUENCE, "2p"),
        "count_ss_1p": mmd.count_deck(HEADER, NETLIST, mmd.fmax("ss"), mmd.SEQUENCE, "1p"),
        "chain_2p": mmd.chain_deck(HEADER, NETLIST, "2p"),
        "postdiv_1p": mmd.postdiv_deck(HEADER, NETLIST, "1p"),
    }


@pytest.mark.parametrize("name", sorted(BEFORE))
def test_testbench_renders_the_deck_of_the_python_bench(name):
    assert digest(decks()[name]) == BEFORE[name]


def test_count_deck_takes_the_corner_clock():
    deck = mmd.count_deck(HEADER, NETLIST, 1.1e9, mmd.SEQUENCE, "1p")
    assert ".param period=9.09091e-10 high=4.29545e-10 tstep=1p tstop=5.86636e-07" in deck
    assert "Vvco vco_src 0 pulse(0 {vdd} 2e-10 2.5e-11 2.5e-11 {high} {period})" in deck
    assert ".include header.spice" in deck and ".include cells.spice" in deck


def test_pwl_points_read_continuations_and_units():
    deck = "* t\nVrst rstb 0 pwl(0 0 3n 0\n+ 3.025n {vdd})\n"
    assert mmd.pwl_points(deck, "Vrst") == [(0, "0"), (3e-9, "0"), (pytest.approx(3.025e-9), "{vdd}")]


@pytest.mark.parametrize("deck", ["* t\nVrst rstb 0 pwl(0 0 3n)\n", "* t\nVrst rstb 0 pwl(0 0 3x 0)\n",
                                  "* t\nVother rstb 0 pwl(0 0 3n 0)\n"])
def test_garbled_source_fails(deck):
    with pytest.raises(ValueError):
        mmd.pwl_points(deck, "Vrst")


def test_moved_release_fails():
    deck = "* t\nVrst rstb 0 pwl(0 0 4n 0 4.03n {vdd})\n"
    with pytest.raises(ValueError, match="does not match"):
        mmd.check_source(deck, "Vrst", mmd.release(mmd.RESET), 1e-15)
    deck = "* t\nVrst rstb 0 pwl(0 0 3n 0 3.03n 0)\n"
    with pytest.raises(ValueError, match="does not match"):
        mmd.check_source(deck, "Vrst", mmd.release(mmd.RESET), 1e-15)


def test_postdiv_select_follows_the_plan():
    sources = mmd.postdiv_sources(mmd.RESET)
    starts = [start for _, _, start, _ in mmd.postdiv_plan(mmd.RESET)]
    assert starts == pytest.approx([3e-9, 11e-9, 22.75e-9, 42e-9, 76.25e-9])
    # sel0 is high for ratios 2 and 8 (sel 1 and 3)
    assert [time for time, _ in sources["Vsel0"]] == pytest.approx([0, 10e-9, 10.025e-9, 21.75e-9, 21.775e-9,
                                                                   41e-9, 41.025e-9, 75.25e-9, 75.275e-9])
