import hashlib
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import pfdcp  # noqa: E402
from pfdcp import MeasureError  # noqa: E402

NUMBER = re.compile(r"(?<![\w.])[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|[tgkmunpf])?(?![\w.])")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(word):
    unit = re.search(r"(meg|[tgkmunpf])$", word)
    return float(word[:unit.start()]) * SCALE[unit.group(1)] if unit else float(word)


def rendered(deck):
    """The lines of a deck as the simulator reads them, less its seed, .param lines and the includes
    of the corner.

    Continuations are joined, the testbench parts (tb_*.sp) included, comments and blank lines
    dropped, a {name} of a plain .param replaced by its value, a code bit {vdd*(floor(c/k)-2*floor(c/2k))}
    written {vdd} or 0, and every zero written 0. Other numbers keep their spelling, because ngspice
    reads 12n and 1.200000e-08 as doubles one bit apart.
    """
    lines = []
    for raw in deck.splitlines():
        include = re.fullmatch(r"\.include\s+(\S+)", raw.strip())
        if include and Path(include.group(1)).name.startswith("tb_") and Path(include.group(1)).exists():
            lines += Path(include.group(1)).read_text().splitlines()
        elif raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    circuit = []
    for line in lines[1:]:
        line = line.strip().lower()
        if line and not line.startswith("*") and line != ".end":
            circuit.append(line)
    params = {}
    for line in circuit:
        if line.startswith(".param"):
            params.update(re.findall(r"(\w+)=([^\s{}]+)(?=\s|$)", line))
    kept = []
    for line in circuit:
        if line.startswith((".param", ".include", ".option seed")):
            continue
        line = re.sub(r"\{(\w+)\}", lambda m: params.get(m.group(1), m.group(0)), line)
        line = re.sub(r"\{vdd\*\(floor\((\w+)/(\d+)\)-2\*floor\(\1/\d+\)\)\}",
                      lambda m: "{vdd}" if int(params[m.group(1)]) // int(m.group(2)) % 2 else "0", line)
        line = NUMBER.sub(lambda m: "0" if value(m.group(0)) == 0 else m.group(0), line)
        kept.append(" ".join(line.replace("(", " ( ").replace(")", " ) ").split()))
    return kept


def digest(deck):
    return hashlib.sha256("\n".join(rendered(deck)).encode()).hexdigest()[:16]


# Digests of the decks that the bench built in Python before its testbenches moved into files, for
# the header and netlist paths below. A change to a testbench that the simulator would see fails here.
# Seed options are left out: the old mismatch deck set seed=7 after the header's seed=1, which
# ngspice keeps, so it drew seed 1, and the testbench now sets seed=1 ahead of the header.
HEADER, NETLIST = "header.spice", "cells.spice"
BEFORE = {
    "bias": "e268dd4a6e06ea2b",
    "static": "56e594f15ab58db7",
    "dynamic": "801e5c4956ae7c5c",
    "mismatch": "035d53743e8c5c79",
}


def decks():
    return {"bias": pfdcp.bias_deck(HEADER, NETLIST), "static": pfdcp.static_deck(HEADER, NETLIST),
            "dynamic": pfdcp.dynamic_deck(HEADER, NETLIST)[0], "mismatch": pfdcp.mismatch_deck(HEADER, NETLIST)[0]}


@pytest.mark.parametrize("name", sorted(BEFORE))
def test_testbench_renders_the_deck_of_the_python_bench(name):
    assert digest(decks()[name]) == BEFORE[name]


def test_mismatch_deck_draws_its_seed_ahead_of_the_header():
    deck, _ = pfdcp.mismatch_deck(HEADER, NETLIST)
    assert deck.index(f".option seed={pfdcp.MISMATCH_SEED}\n") < deck.index(f".include {HEADER}\n")


def test_testbench_codes_are_the_bench_codes():
    for deck in (pfdcp.bias_deck(HEADER, NETLIST), pfdcp.dynamic_deck(HEADER, NETLIST)[0]):
        for prefix, code in (("icp", pfdcp.ICP_CODE), ("trim", pfdcp.TRIM_ZERO)):
            levels = {int(bit): net for bit, net in re.findall(rf"^V{prefix}(\d) {prefix}\d (\w+) 0$", deck, re.M)}
            assert sorted(levels) == [0, 1, 2, 3, 4]
            assert sum(1 << bit for bit, net in levels.items() if net == "vddc") == code


def test_falling_edges_known_answer():
    deck = "* t\nVs s 0 pwl(0 {vdd} 12n {vdd} 12.025n 0 14n 0\n+ 14.025n {vdd} 39.998n {vdd} 40.023n 0)\n"
    assert pfdcp.falling_edges(deck, "Vs") == [12e-9, 39.998e-9]


@pytest.mark.parametrize("deck", ["* t\nVs s 0 pwl(0 {vdd} 12n)\n", "* t\nVs s 0 pwl(0 {vdd} 12q 0)\n",
                                  "* t\nVt s 0 pwl(0 {vdd} 12n 0)\n"])
def test_garbled_source_fails(deck):
    with pytest.raises(ValueError):
        pfdcp.falling_edges(deck, "Vs")


def test_edge_off_the_plan_fails():
    deck = "* t\nVs s 0 pwl(0 {vdd} 12n {vdd} 12.025n 0 14n 0 14.025n {vdd})\n"
    pfdcp.check_edges(deck, "Vs", [12e-9])
    with pytest.raises(MeasureError, match="edge plan"):
        pfdcp.check_edges(deck, "Vs", [12.001e-9])
    with pytest.raises(MeasureError, match="edge plan"):
        pfdcp.check_edges(deck, "Vs", [12e-9, 16e-9])


def test_static_deck_adds_every_point_inside_control():
    deck = pfdcp.static_deck(HEADER, NETLIST)
    control = deck[deck.index(".control\n"):deck.index(".endc\n")]
    for tag in pfdcp.STATIC_POINTS:
        assert f"echo {tag} = $&value" in control
    with pytest.raises(MeasureError, match="endc"):
        pfdcp.add_control("* t\n.control\nop\n.endc\n.control\n.endc\n", ["op"])


def test_balance_deck_follows_the_skews_and_codes():
    deck = pfdcp.balance_deck(HEADER, NETLIST, 0.25)
    assert re.search(r"^\.param vctrl=0\.25$", deck, re.M)
    assert len(re.findall(r"^meas tran charge_\w+ integ i\(Vc\)", deck, re.M)) == len(pfdcp.BALANCE_SKEWS)
    for prefix, code in (("icp", pfdcp.ICP_CODE), ("trim", pfdcp.TRIM_ZERO)):
        levels = {int(bit): net for bit, net in re.findall(rf"^V{prefix}(\d) {prefix}\d (\w+) 0$", deck, re.M)}
        assert sorted(levels) == [0, 1, 2, 3, 4]
        assert sum(1 << bit for bit, net in levels.items() if net == "vdd") == code
    windows = [(float(a), float(b)) for a, b in re.findall(r"from=([\d.]+)n to=([\d.]+)n", deck)]
    for (start, stop), k in zip(windows, range(len(pfdcp.BALANCE_SKEWS))):
        edge = (pfdcp.BALANCE_FIRST + k * pfdcp.CYCLE) * 1e9
        assert start < edge < stop


def test_balance_deck_off_the_plan_fails(monkeypatch):
    monkeypatch.setattr(pfdcp, "BALANCE_SKEWS", (-8e-12, -4e-12, 0.0, 4e-12, 9e-12))
    with pytest.raises(MeasureError, match="Vdivsrc"):
        pfdcp.balance_deck(HEADER, NETLIST, 0.32)
