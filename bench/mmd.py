"""Divider bench: multi-modulus divider, post-divider and output buffer on transistors."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from decimal import Decimal
from pathlib import Path

BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH))
sys.path.insert(0, str(BENCH.parent / "model"))
from measure import fill  # noqa: E402
from spicerun import SpiceError, environment, print_cost, read_table, run  # noqa: E402
from waveform import crossings, level_at, mean_between  # noqa: E402

EDGE = 25e-12
STEPS = ("2p", "1p")
PERIOD_737 = 1 / 737.28e6
POSTDIV_FREQ = 800e6
SETTLE_CYCLES = 1

# The testbenches ramp the supplies up from zero by 0.5 ns, release rstb at RESET and enable the
# buffer of the chain 20 periods later.
POWERED = 1e-9
RESET = 3e-9
ENABLE = RESET + 20 * PERIOD_737

# Every modulus, each pair switched cycle by cycle as the accumulator does, then a wrap from 30 to 16
# that drops p3, p2 and p1 together.
PAIR = [28, 29]
SEQUENCE = [m for low in range(16, 32, 2) for m in (low, low + 1, low)] + [16]


# ---- measurement --------------------------------------------------------------------------------


def code_at(times, bits, when, level):
    """Unsigned number that the bit waveforms (MSB first) show at a time."""
    if not bits:
        raise ValueError("no bits")
    value = 0
    for bit in bits:
        value = 2 * value + (level_at(times, bit, when) > level)
    return value


def periods_between(in_edges, out_edges):
    """Input rising edges in each interval (t_j, t_j+1] between successive output rising edges."""
    if len(out_edges) < 2:
        raise ValueError(f"{len(out_edges)} output edges: no whole output period")
    if not in_edges:
        raise ValueError("no input edges")
    counts = []
    start = 0
    for first, last in zip(out_edges, out_edges[1:]):
        if last <= first:
            raise ValueError("output edges out of order")
        while start < len(in_edges) and in_edges[start] <= first:
            start += 1
        stop = start
        while stop < len(in_edges) and in_edges[stop] <= last:
            stop += 1
        counts.append(stop - start)
        start = stop
    return counts


def count_errors(counts, expected):
    """Cycles whose count differs from the modulus that should have set them."""
    if not counts:
        raise ValueError("no cycles to check")
    if len(counts) != len(expected):
        raise ValueError(f"{len(counts)} counts for {len(expected)} expected moduli")
    return sum(1 for got, want in zip(counts, expected) if got != want)


def modulus_check(in_edges, out_edges, times, bits, level, skip, sequence):
    """Count errors of a divider whose modulus p is read at the edge that ends each cycle.

    p changes a little after each output edge, so its value at edge j+1 is the one applied after
    edge j, which must set the cycle from j to j+1. The first skip cycles after reset are left out.
    The moduli read from p must follow sequence, so a driver that fell out of step fails.
    """
    counts = periods_between(in_edges, out_edges)[skip:]
    expected = [code_at(times, bits, edge, level) for edge in out_edges[1:]][skip:]
    if len(counts) < len(sequence):
        raise ValueError(f"{len(counts)} cycles after reset, {len(sequence)} wanted")
    counts, expected = counts[:len(sequence)], expected[:len(sequence)]
    if expected != list(sequence):
        raise ValueError(f"p showed {expected}, the driver was set for {list(sequence)}")
    return count_errors(counts, expected)


def delay(in_edges, out_edges, period):
    """Mean delay from an input rising edge to the output rising edge that it causes.

    The cause is taken as the last input edge before the output edge, so the delay must stay under
    one input period. A spread of more than a quarter period means the pairing is wrong.
    """
    if not in_edges or not out_edges:
        raise ValueError("no edges")
    gaps = []
    for edge in out_edges:
        earlier = [t for t in in_edges if t < edge]
        if not earlier:
            continue
        gaps.append(edge - earlier[-1])
    if not gaps:
        raise ValueError("no output edge follows an input edge")
    if max(gaps) - min(gaps) > period / 4:
        raise ValueError(f"delays spread from {min(gaps):.3g} to {max(gaps):.3g} s")
    return sum(gaps) / len(gaps)


def duty_cycles(rises, falls):
    """High time over period for each whole period between rising edges, in percent."""
    if len(rises) < 2:
        raise ValueError(f"{len(rises)} rising edges: no whole period")
    duties = []
    for first, last in zip(rises, rises[1:]):
        inside = [t for t in falls if first < t < last]
        if len(inside) != 1:
            raise ValueError(f"{len(inside)} falling edges in the period from {first:.4g} s")
        duties.append(100 * (inside[0] - first) / (last - first))
    return duties


def worst_duty(duties):
    """The duty furthest from 50 %."""
    if not duties:
        raise ValueError("no duty values")
    return max(duties, key=lambda duty: abs(duty - 50))


def transition_times(times, volts, low, high):
    """10-90 % times of every rising and falling edge, between the levels low and high."""
    if not low < high:
        raise ValueError("low level must lie under high level")
    up_low = crossings(times, volts, low, rising=True)
    up_high = crossings(times, volts, high, rising=True)
    down_high = crossings(times, volts, high, rising=False)
    down_low = crossings(times, volts, low, rising=False)
    edges = []
    for starts, ends in ((up_low, up_high), (down_high, down_low)):
        for start in starts:
            later = [t for t in ends if t > start]
            if later:
                edges.append(later[0] - start)
    if not edges:
        raise ValueError("no complete edge")
    return edges


def worst_edge_pct(edges, period):
    """Slowest edge as a share of the period, in percent."""
    if not edges:
        raise ValueError("no edges")
    if period <= 0:
        raise ValueError("period must be positive")
    return 100 * max(edges) / period


def stays_low(times, volts, start, stop, limit):
    """True when the waveform stays under limit from start to stop."""
    inside = [v for t, v in zip(times, volts) if start <= t <= stop]
    if not inside:
        raise ValueError("no points in the window")
    return max(inside) < limit


def analysis_seconds(log):
    """CPU seconds of the analyses in an ngspice log (rusage time), summed."""
    found = re.findall(r"Total analysis time \(seconds\) = ([-+0-9.eE]+)", log)
    if not found:
        raise ValueError("the log gives no analysis time")
    return sum(float(value) for value in found)


# ---- decks --------------------------------------------------------------------------------------

def fmax(process):
    """1.3 times the top band: about 1.1 GHz at the slow corner, 1.3 GHz elsewhere."""
    return 1.1e9 if process == "ss" else 1.3e9


def testbench(name, header, netlist, params):
    """A divider testbench with the corner's header and netlist in place of its includes."""
    return fill(BENCH / f"tb_mmd_{name}.sp", {"header.spice": header, "cells.spice": netlist}, params)


def pwl_points(deck, source):
    """(time, level) pairs of a PWL source, as written in the deck."""
    text = re.sub(r"\n\+", " ", deck)
    match = re.search(rf"^{source}\s+\S+\s+\S+\s+pwl\(([^)]*)\)", text, re.M | re.I)
    if not match:
        raise ValueError(f"the testbench has no PWL source {source}")
    words = match.group(1).split()
    if len(words) % 2:
        raise ValueError(f"{source}: odd number of PWL values")
    return [(spice_number(time), level) for time, level in zip(words[0::2], words[1::2])]


def spice_number(word):
    """A number with an optional scale letter (12.025n), rounded once from its decimal value."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([munpf]?)", word)
    if not match:
        raise ValueError(f"{word!r} is not a number")
    exponent = {"": 0, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}[match.group(2)]
    return float(Decimal(match.group(1)).scaleb(exponent))


def check_source(deck, source, expected, tolerance):
    """A source of the testbench must switch where the figures expect it to."""
    found = pwl_points(deck, source)
    if len(found) != len(expected) or any(abs(a - b) > tolerance or level != want
                                          for (a, level), (b, want) in zip(found, expected)):
        raise ValueError(f"{source} of the testbench does not match the bench: {found}")


def release(time):
    """Points of a signal held low and released at time."""
    return [(0, "0"), (time, "0"), (time + 30e-12, "{vdd}")]


def state_file(sequence):
    """d_state table: one state a cycle, outputs p3..p0 inverted for the kit inverters behind them.

    The first modulus is held through reset and the settling cycles, so that the cycle after the
    output edge j of the checked run takes sequence[j]."""
    lines = []
    for index, modulus in enumerate([sequence[0]] * (SETTLE_CYCLES + 1) + list(sequence)):
        bits = " ".join("0s" if (modulus >> bit) & 1 else "1s" for bit in (3, 2, 1, 0))
        following = min(index + 1, len(sequence) + SETTLE_CYCLES)
        lines.append(f"{index} {bits} 0 -> {following}")
        lines.append(f"{index} {bits} 1 -> {following}")
    return "\n".join(lines) + "\n"


def count_deck(header, netlist, freq, sequence, step):
    """The divider alone at freq with p stepping through sequence."""
    period = 1 / freq
    cycles = (SETTLE_CYCLES + 1) * max(sequence) + sum(sequence) + 4
    stop = RESET + cycles * period
    deck = testbench("count", header, netlist, {"period": f"{period:.6g}", "high": f"{period / 2 - EDGE:.6g}",
                                                 "tstep": step, "tstop": f"{stop:.6g}"})
    check_source(deck, "Vrst", release(RESET), 1e-15)
    return deck


def chain_deck(header, netlist, step):
    """Divider, post-divider by 1 and loaded buffer together at 737.28 MHz, each on its own supply."""
    stop = RESET + ((SETTLE_CYCLES + 1) * max(PAIR) + sum(PAIR) + 4) * PERIOD_737
    deck = testbench("chain", header, netlist, {"tstep": step, "tstop": f"{stop:.6g}"})
    check_source(deck, "Vrst", release(RESET), 1e-15)
    # the enable time is written to four digits
    check_source(deck, "Ven", release(ENABLE), 5e-12)
    return deck


def postdiv_plan(reset):
    """Windows of the select sweep: (ratio, sel, start, stop), each starting at a reset release and
    long enough for a settling period and two more."""
    period = 1 / POSTDIV_FREQ
    plan, start = [], reset
    for sel, ratio in enumerate((1, 2, 4, 8, 16)):
        length = (3 * ratio + 1) * period
        plan.append((ratio, sel, start, start + length))
        start += length + 3e-9
    return plan


def postdiv_sources(reset):
    """PWL points of the reset and of each select bit for the plan: the select changes 1 ns ahead of
    each window and reset is asserted 2 ns ahead of it."""
    plan = postdiv_plan(reset)
    sources = {}
    for bit in (2, 1, 0):
        points, level = [(0, "0")], 0
        for ratio, sel, start, stop in plan:
            new = (sel >> bit) & 1
            if new != level:
                points += [(start - 1e-9, "{vdd}" if level else "0"), (start - 1e-9 + EDGE, "{vdd}" if new else "0")]
                level = new
        sources[f"Vsel{bit}"] = points
    resets = [(0, "0"), (reset, "0"), (reset + EDGE, "{vdd}")]
    for ratio, sel, start, stop in plan[1:]:
        resets += [(start - 2e-9, "{vdd}"), (start - 2e-9 + EDGE, "0"), (start - EDGE, "0"), (start, "{vdd}")]
    sources["Vrst"] = resets
    return sources


def postdiv_deck(header, netlist, step):
    """The post-divider at 800 MHz, its select stepped through every ratio, each step in reset."""
    stop = postdiv_plan(RESET)[-1][3]
    deck = testbench("postdiv", header, netlist, {"tstep": step, "tstop": f"{stop:.6g}"})
    for source, points in postdiv_sources(RESET).items():
        check_source(deck, source, points, 1e-15)
    return deck


# ---- figures ------------------------------------------------------------------------------------

def count_figures(folder, vdd, freq, reset):
    table = read_table(Path(folder) / "count.dat", ["vco", "out", "p3", "p2", "p1", "p0"])
    times, half = table["time"], vdd / 2
    if not stays_low(times, table["out"], POWERED, reset, 0.1 * vdd):
        raise SpiceError("mmd: out moved while rstb was low")
    in_edges = crossings(times, table["vco"], half)
    out_edges = crossings(times, table["out"], half)
    bits = [table[name] for name in ("p3", "p2", "p1", "p0")]
    # p4 is a static 1
    bits = [[vdd] * len(times)] + bits
    return modulus_check(in_edges, out_edges, times, bits, half, SETTLE_CYCLES, SEQUENCE)


def chain_figures(folder, vdd, reset, enable):
    columns = ["vco", "out", "p3", "p2", "p1", "p0", "pin", "i_mmd", "i_pd", "i_ob"]
    table = read_table(Path(folder) / "chain.dat", columns)
    times, half = table["time"], vdd / 2
    in_edges = crossings(times, table["vco"], half)
    out_edges = crossings(times, table["out"], half)
    bits = [[vdd] * len(times)] + [table[name] for name in ("p3", "p2", "p1", "p0")]
    errors = modulus_check(in_edges, out_edges, times, bits, half, SETTLE_CYCLES, PAIR)
    figures = {"chain_count_errors": errors}
    figures["mmd_delay_ps"] = 1e12 * delay(in_edges, out_edges[SETTLE_CYCLES:], PERIOD_737)

    if not stays_low(times, table["pin"], reset, enable, 0.1 * vdd):
        raise SpiceError("outbuf: pin moved while en was low")
    edges = transition_times([t for t in times if t > enable + 2 * PERIOD_737],
                             [v for t, v in zip(times, table["pin"]) if t > enable + 2 * PERIOD_737],
                             0.1 * vdd, 0.9 * vdd)
    figures["outbuf_edge_pct"] = worst_edge_pct(edges, PERIOD_737)

    # two whole divider cycles (28 + 29 periods), also whole periods of the post-divider by 1
    start, stop = out_edges[SETTLE_CYCLES], out_edges[SETTLE_CYCLES + 2]
    if start < enable:
        raise SpiceError("power window starts before the buffer is enabled")
    for name, column in (("mmd", "i_mmd"), ("postdiv", "i_pd"), ("outbuf", "i_ob")):
        figures[f"{name}_power_uw"] = -1e6 * vdd * mean_between(times, table[column], start, stop)
    return figures


def postdiv_figures(folder, vdd, reset):
    table = read_table(Path(folder) / "postdiv.dat", ["vco", "pd_out"])
    times, half = table["time"], vdd / 2
    if not stays_low(times, table["pd_out"], POWERED, reset, 0.1 * vdd):
        raise SpiceError("postdiv: out moved while rstb was low")
    in_edges = crossings(times, table["vco"], half)
    rises = crossings(times, table["pd_out"], half, rising=True)
    falls = crossings(times, table["pd_out"], half, rising=False)
    errors, duties = 0, []
    for ratio, sel, start, stop in postdiv_plan(reset):
        # the first output period after a select change is left to settle
        inside = [t for t in rises if start < t <= stop]
        if len(inside) < 3:
            errors += 1
            continue
        counts = periods_between(in_edges, inside[1:])
        errors += count_errors(counts, [ratio] * len(counts))
        duties += duty_cycles(inside[1:], falls)
    return {"postdiv_errors": errors, "postdiv_duty_worst_pct": worst_duty(duties)}


def simulate(build, folder, name):
    """Run a deck, and again at a finer step if ASAP7 stops it with a time step too small.
    Returns the step and the CPU seconds that ngspice reports for the analysis."""
    for step in STEPS:
        try:
            text = run(build(step), folder, name)[0]
            break
        except SpiceError as error:
            if "Timestep too small" not in str(error) or step == STEPS[-1]:
                raise
            (Path(folder) / f"{name}.log").rename(Path(folder) / f"{name}-{step}.log")
            print(f"{name}: time step too small at a {step} step, run again finer", file=sys.stderr)
    return step, analysis_seconds(text)


def main():
    header, netlist, folder = environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    freq = fmax(os.environ.get("SIGNOFF_PROCESS", "tt"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sequence.in").write_text(state_file(SEQUENCE))
    (folder / "pair.in").write_text(state_file(PAIR))

    jobs = {
        "count": lambda step: count_deck(header, netlist, freq, SEQUENCE, step),
        "chain": lambda step: chain_deck(header, netlist, step),
        "postdiv": lambda step: postdiv_deck(header, netlist, step),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(simulate, build, folder, name) for name, build in jobs.items()}
        for name, future in futures.items():
            step, cpu = future.result()
            print(f"{name}: {cpu:.0f} CPU seconds at a {step} step", file=sys.stderr)

    fast_errors = count_figures(folder, vdd, freq, RESET)
    chain = chain_figures(folder, vdd, RESET, ENABLE)
    postdiv = postdiv_figures(folder, vdd, RESET)
    figures = {
        "mmd_count_errors": fast_errors + chain.pop("chain_count_errors"),
        "mmd_delay_ps": chain["mmd_delay_ps"],
        "mmd_fmax_ok": int(fast_errors == 0),
        "postdiv_errors": postdiv["postdiv_errors"],
        "postdiv_duty_worst_pct": postdiv["postdiv_duty_worst_pct"],
        "outbuf_edge_pct": chain["outbuf_edge_pct"],
        "mmd_power_uw": chain["mmd_power_uw"],
        "postdiv_power_uw": chain["postdiv_power_uw"],
        "outbuf_power_uw": chain["outbuf_power_uw"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print_cost()


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError) as error:
        print(f"mmd bench: {error}", file=sys.stderr)
        sys.exit(1)
