"""Ten reference cycles of the whole loop on transistors, started in lock at 737.28 MHz."""

import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent
sys.path.insert(0, str(BENCH))
sys.path.insert(0, str(ROOT / "model"))
from measure import fill  # noqa: E402
from mmd import check_source, spice_number  # noqa: E402
from spicerun import SpiceError, environment, read_table, run  # noqa: E402
from waveform import crossings, level_at, mean_between  # noqa: E402

# frequency plan
FREF = 26e6
TREF = 1 / FREF
N = 28
F = 374261
BITS = 20
FVCO = FREF * (N + F / (1 << BITS))
TVCO = 1 / FVCO

# loop settings
CYCLES = 10
# The ten cycles run as two runs of five side by side, each started in lock, the second with the
# accumulator five additions on. A run costs about 20 CPU seconds a nanosecond at tt.
RUNS = 2
# COOT_CYCLES sets fewer cycles for a cost run, for example 2 as two runs of one.
CYCLES_VARIABLE = "COOT_CYCLES"
TRIM_CODE = 16
EDGE = 25e-12
# Icp follows the measured VCO gain for a loop gain of 110 uA at 440 MHz/V, which at the fitted
# 790 MHz/V is the pump code of the channels (code 5, 60 uA). At 110 uA and 810 MHz/V the error
# crossed the pump's balance point within eight cycles.
LOOP_GAIN = 110e-6 * 440e6
ICP_UNIT = 10e-6

# The first counted refd edge comes this far ahead of the divider edge, or behind it when the VCO runs
# fast, so that the drift of the VCO carries the error away from zero.
START_ERROR = 100e-12

# vctrl windows, clear of the pump pulses
PUMP_BEFORE = 100e-12
PUMP_AFTER = 400e-12

MAX_STEP = TVCO / 50
FINE_STEP = 5e-12
LOOP_MINUTES = 100

# solver
# The testbenches run under KLU, which cost a fifth less than the default solver on the loop deck at
# tt and moved no edge by more than 0.01 ps. chgtol stays at 1e-17, because 5e-17 moved tap16 by
# 0.88 ps at 491.52 MHz and stopped four of five decks on the time step.
OPTIONS = ".option method=trap chgtol=1e-17 trtol=3 rshunt=1e10 klu"
OP_FAILED = "operating point could not be simulated"
# At ff (-40 C) the off currents leave the ring, the bias block and the divider's dynamic nodes
# without a DC state at 10 Gohm shunts. The settling run holds them with 1 Gohm and the DTC bench with
# 100 Mohm. A 1 Gohm shunt draws 0.7 nA from the loop filter, under 0.3 ps of phase at the 60 uA pump.
SHUNTS = {"ff": (1e9, 1e8)}
DEFAULT_SHUNTS = (1e10,)

# The mmd gives its first edge one VCO period after it leaves reset, and that edge clocks the first
# addition. The ring has settled by then, so its period is known when the reference is placed.
RELEASE = 15e-9

# band search at the preset voltage, as the chip does it
BAND_VCTRL = 0.32
SEARCH_STOP = 15e-9
# Band 0 runs at 387 MHz at ff, -40 C, so the first pair of the search runs long enough for four
# whole periods after the settling.
FIRST_SEARCH_STOP = 20e-9
LOCK_STOP = 20e-9
SETTLE = 4e-9
LOCK_STEP = 0.01
NOMINAL_KV = 800e6

# The fits run side by side, two ngspice processes at most.
PROCESSES = 2

# DTC trim
DTC_PERIOD = 8e-9
DTC_FIRST = 1e-9
DTC_GAINS = (136, 152)
DTC_CODES = (0, 511)
DTC_TRIES = 5
RANGE_TARGET = TVCO * 511 / 512
# A trim further off leaves a pattern of several picoseconds on the phase error, and the run would not
# start in lock.
RANGE_TOLERANCE = 0.01


# ---- measurement --------------------------------------------------------------------------------


def frequency(edges, start):
    """Mean frequency of the rising edges after start.

    Four whole periods at least, agreeing within 2 %, or the ring has not settled and the point is void.
    """
    used = [edge for edge in edges if edge > start]
    if len(used) < 5:
        raise ValueError(f"{len(used)} rising edges after {start:.3g} s, 5 needed: the run is too short or the "
                         "ring did not start")
    periods = [later - earlier for earlier, later in zip(used, used[1:])]
    if max(periods) > 1.02 * min(periods):
        raise ValueError(f"periods from {min(periods):.4g} to {max(periods):.4g} s: not settled")
    return (len(used) - 1) / (used[-1] - used[0])


def band_guess(low_band, f_low, high_band, f_high, target):
    """Band code where target falls on the line through two measured bands."""
    if f_low == f_high or low_band == high_band:
        raise ValueError(f"bands {low_band} and {high_band} at {f_low:.4g} and {f_high:.4g} Hz give no slope")
    return low_band + (target - f_low) * (high_band - low_band) / (f_high - f_low)


def nearest_band(found, target):
    """The measured band nearest target, once the bands on either side of it are both measured."""
    if not found:
        raise ValueError("no band measured")
    below = [band for band, hertz in found.items() if hertz <= target]
    above = [band for band, hertz in found.items() if hertz > target]
    if not below or not above:
        raise ValueError(f"no measured band reaches {target / 1e6:.2f} MHz from both sides")
    low, high = max(below), min(above)
    if found[low] >= found[high] or low > high:
        raise ValueError(f"frequency does not rise from band {low} to band {high}")
    if high - low > 1:
        return None, (low, high)
    return min((low, high), key=lambda band: abs(found[band] - target)), (low, high)


def lock_voltage(v_low, f_low, v_high, f_high, target):
    """Control voltage for target on the line through two points, which must rise with vctrl."""
    if not v_high > v_low:
        raise ValueError(f"control voltages {v_low} and {v_high} V are not in order")
    if not f_high > f_low:
        raise ValueError(f"frequency falls from {f_low / 1e6:.2f} to {f_high / 1e6:.2f} MHz as vctrl rises")
    return v_low + (target - f_low) * (v_high - v_low) / (f_high - f_low)


def gain_for(gain_a, range_a, gain_b, range_b, target):
    """Gain code where the DTC range reaches target.

    The gain DAC takes current out of the cells in equal steps, so the range goes as one over a line in
    the code, and its reciprocal is interpolated on the line through two measured codes.
    """
    if gain_a == gain_b or range_a == range_b:
        raise ValueError(f"gain codes {gain_a} and {gain_b} give no slope")
    if min(range_a, range_b, target) <= 0:
        raise ValueError("DTC ranges must be positive")
    return gain_a + (1 / target - 1 / range_a) * (gain_b - gain_a) / (1 / range_b - 1 / range_a)


def icp_code(kv, loop_gain=LOOP_GAIN, unit=ICP_UNIT):
    """Icp code, (code + 1) units, nearest the loop gain at the VCO gain kv."""
    if not kv > 0:
        raise ValueError(f"VCO gain {kv:.4g} Hz/V is not positive")
    return min(31, max(0, round(loop_gain / kv / unit) - 1))


def accumulator_moduli(n, word, cycles, residue=0, bits=BITS):
    """Modulus of each cycle that ends at divider edges 1 to cycles.

    The addition at edge j (0 first) gives the carry that sets the cycle ending at edge j+1.
    """
    if not 0 <= word < 1 << bits or not 0 <= residue < 1 << bits:
        raise ValueError(f"word {word} or residue {residue} does not fit {bits} bits")
    if cycles < 1:
        raise ValueError("no cycles")
    moduli = []
    for _ in range(cycles):
        residue += word
        moduli.append(n + (residue >> bits))
        residue &= (1 << bits) - 1
    return moduli


def dtc_code(word, additions, residue=0, bits=BITS):
    """DTC code after the given number of additions: 511 less the top nine bits of the residue."""
    if additions < 1:
        raise ValueError("the code follows an addition")
    value = (residue + additions * word) % (1 << bits)
    return 511 - (value >> (bits - 9))


def periods_between(vco_edges, div_edges):
    """VCO rising edges in each interval (d_j, d_j+1] between successive divider edges."""
    if len(div_edges) < 2:
        raise ValueError(f"{len(div_edges)} divider edges: no whole cycle")
    if not vco_edges:
        raise ValueError("no VCO edges")
    if vco_edges[0] > div_edges[0] or vco_edges[-1] < div_edges[-1]:
        raise ValueError("the VCO edges do not span the divider cycles")
    counts = []
    for first, last in zip(div_edges, div_edges[1:]):
        if last <= first:
            raise ValueError("divider edges out of order")
        counts.append(sum(1 for edge in vco_edges if first < edge <= last))
    return counts


def levels_between(times, volts, edges, level):
    """Logic level of a waveform in the middle of each interval between successive edges."""
    if len(edges) < 2:
        raise ValueError(f"{len(edges)} edges: no interval")
    return [int(level_at(times, volts, (first + last) / 2) > level) for first, last in zip(edges, edges[1:])]


def count_errors(counts, expected):
    """Cycles whose count differs from the modulus that set them."""
    if not counts:
        raise ValueError("no cycles to check")
    if len(counts) != len(expected):
        raise ValueError(f"{len(counts)} counts for {len(expected)} moduli")
    return sum(1 for got, want in zip(counts, expected) if got != want)


def pair_edges(refd, div, window):
    """Each divider edge with the one refd edge within window of it, in order.

    A divider edge with no refd edge in reach, or two, means a slipped cycle or a lost edge.
    """
    if not refd or not div:
        raise ValueError("no refd or no div edges to pair")
    pairs, used = [], set()
    for div_time in div:
        near = [index for index, ref_time in enumerate(refd) if abs(ref_time - div_time) <= window]
        if len(near) != 1:
            raise ValueError(f"div edge at {div_time:.6g} s has {len(near)} refd edges within {window:.3g} s")
        if near[0] in used:
            raise ValueError(f"refd edge at {refd[near[0]]:.6g} s pairs with two div edges")
        used.add(near[0])
        pairs.append((refd[near[0]], div_time))
    return pairs


def phase_errors(pairs):
    """refd less div for each pair: negative when refd comes first and the VCO is slow."""
    return [ref_time - div_time for ref_time, div_time in pairs]


def pump_steps(times, vctrl, pairs, before, after, span, lead=4):
    """Change of vctrl across the pump pulses of each pair.

    vctrl is averaged over span, ending before the first edge of the pair, and again starting after
    the second, so the ripple of the ring at that span's frequency averages out. Between pulses C2
    shares its charge with C1, so vctrl drifts. The drift is taken from a second average lead spans
    earlier and removed.
    """
    steps = []
    for ref_time, div_time in pairs:
        first, last = min(ref_time, div_time), max(ref_time, div_time)
        end = first - before
        earlier = mean_between(times, vctrl, end - (lead + 1) * span, end - lead * span)
        start = mean_between(times, vctrl, end - span, end)
        stop = mean_between(times, vctrl, last + after, last + after + span)
        drift = (start - earlier) / (lead * span)
        steps.append(stop - start - drift * (last + after - end + span))
    return steps


def sign_errors(errors, steps):
    """Cycles whose vctrl step does not oppose the phase error (refd less div).

    refd first means the VCO is slow, so vctrl must rise. A zero step is an error too.
    """
    if not errors:
        raise ValueError("no cycles to judge")
    if len(errors) != len(steps):
        raise ValueError(f"{len(errors)} phase errors for {len(steps)} steps")
    return sum(1 for error, step in zip(errors, steps) if error * step >= 0)


# CPU time of the ngspice process at the placement of the reference and at the end of the transient,
# read from /proc by a shell that ngspice starts. The children's time that spicerun reads counts every
# run that ends meanwhile, so it overstates a run beside another one. ngspice's own rusage gives elapsed time, and ngspice reads a dollar sign in a shell
# line as one of its own variables, so the reading sits in a script beside the deck.
CPU_SCRIPT_NAME = "cycles_cpu.sh"
CPU_SCRIPT = """pid=$$
while [ "$pid" -gt 1 ]; do
  if [ "$(cat /proc/$pid/comm)" = ngspice ]; then
    awk -v ticks="$(getconf CLK_TCK)" '{ printf "process_cpu_s = %.2f\\n", ($14 + $15) / ticks }' /proc/$pid/stat
    exit 0
  fi
  pid=$(awk '{ print $4 }' /proc/$pid/stat)
done
echo "no ngspice process above this shell"
"""


def process_cpu(text):
    """The CPU readings that the loop deck prints at the placement and at the end, which must rise."""
    found = [float(value) for value in re.findall(r"process_cpu_s = ([0-9.]+)", text)]
    if len(found) != 2:
        raise SpiceError(f"{len(found)} CPU readings of the ngspice process, 2 expected")
    if not 0 < found[0] < found[1]:
        raise SpiceError(f"CPU readings {found[0]} and {found[1]} s do not rise")
    return found


def accepted_steps(text):
    match = re.findall(r"Accepted timepoints\s*=\s*(\d+)", text)
    if not match:
        raise SpiceError("ngspice printed no count of accepted time points")
    return int(match[-1])


# ---- decks --------------------------------------------------------------------------------------

def testbench(name, header, netlist, params=None):
    """A testbench of this bench with the corner's header, netlist and shared parts in place."""
    includes = {"header.spice": header, "cells.spice": netlist, "tb_cycles_parts.sp": BENCH / "tb_cycles_parts.sp"}
    if name == "loop":
        includes["coot_top.sp"] = ROOT / "spice" / "coot_top.sp"
    return fill(BENCH / f"tb_cycles_{name}.sp", includes, params or {})


def insert_before(deck, line, lines):
    """The deck with lines put in ahead of its one control line equal to line."""
    if deck.count(f"\n{line}\n") != 1:
        raise SpiceError(f"the testbench needs exactly one '{line}' line")
    return deck.replace(f"\n{line}\n", "\n" + "".join(lines) + f"{line}\n")


def rename_output(deck, default, name):
    if deck.count(f"wrdata {default} ") != 1:
        raise SpiceError(f"the testbench needs exactly one 'wrdata {default}' line")
    return deck.replace(f"wrdata {default} ", f"wrdata {name} ")


def solver(deck, klu=True, shunt=1e10):
    """The deck with its option line set to the given solver and node shunt."""
    if deck.count(f"\n{OPTIONS}\n") != 1:
        raise SpiceError(f"the testbench needs exactly one '{OPTIONS}' line")
    shunt = re.sub(r"e\+?0*(\d)", r"e\1", f"{shunt:.3g}")
    line = f".option method=trap chgtol=1e-17 trtol=3 rshunt={shunt}" + (" klu" if klu else "")
    return deck.replace(f"\n{OPTIONS}\n", f"\n{line}\n")


def solver_plan(corner):
    """Solver settings to try in order while the operating point fails: KLU, then the default
    solver, at each node shunt of the corner."""
    return [(klu, shunt) for shunt in SHUNTS.get(corner, DEFAULT_SHUNTS) for klu in (True, False)]


def cycle_plan(text):
    """Cycles and runs from the COOT_CYCLES setting, or ten as two runs of five."""
    if text is None or text == "":
        return CYCLES, RUNS
    try:
        cycles = int(text)
    except ValueError:
        raise ValueError(f"{CYCLES_VARIABLE}={text!r} is not a whole number") from None
    if not 1 <= cycles <= CYCLES:
        raise ValueError(f"{CYCLES_VARIABLE}={cycles} is outside 1 to {CYCLES}")
    return cycles, RUNS if cycles % RUNS == 0 else 1


def alter_bits(value, width, name, vdd):
    return "".join(f"alter V{name}{bit} dc = {vdd if value >> bit & 1 else 0}\n" for bit in range(width - 1, -1, -1))


def oscillator_deck(header, netlist, vdd, points, stop, name, step=MAX_STEP):
    """The VCO with its loads at DC control voltages, one run a (band, vctrl) point."""
    runs = []
    for index, (band, vctrl) in enumerate(points):
        runs.append(alter_bits(band, 5, "band", vdd))
        runs.append(f"alter Vctrl dc = {vctrl:.6f}\n")
        runs.append(f"tran 1p {stop:.6g} 0 {step:.4g}\n")
        runs.append(f"wrdata {name}-{index}.txt v(outp)\n")
    return insert_before(testbench("vco", header, netlist), "rusage all", runs)


def dtc_plan(count):
    """Reference rising edges (source edge middles) and code change times of a DTC run.

    Edge k + 1 takes the code that the falling edge after edge k latched, so code j is set a
    nanosecond before the falling edge that follows edge j.
    """
    rises = [DTC_FIRST + EDGE / 2 + k * DTC_PERIOD for k in range(count + 1)]
    changes = [DTC_FIRST + j * DTC_PERIOD + DTC_PERIOD / 2 - 1e-9 for j in range(1, count)]
    return rises, changes


def dtc_deck(header, netlist, gain, name, step=MAX_STEP):
    """Transistor DTC fed by the reference driver and loaded by the PFD, at one gain, codes 0 and 511."""
    rises, (change,) = dtc_plan(len(DTC_CODES))
    stop = rises[-1] + 3.5e-9
    deck = testbench("dtc", header, netlist, {"gain": gain, "tstep": f"{step:.4g}", "tstop": f"{stop:.6g}"})
    # levels inverted, because the drivers invert
    for bit in range(8, -1, -1):
        levels = ["0" if code >> bit & 1 else "{vdd}" for code in DTC_CODES]
        check_source(deck, f"Vc{bit}", [(0, levels[0]), (change, levels[0]), (change + EDGE, levels[1])], 1e-15)
    return rename_output(deck, "dtc.txt", f"{name}.txt")


def dtc_delays(times, refd, level, codes):
    """Delay from the reference source to refd for each code of a DTC run."""
    rises, _ = dtc_plan(len(codes))
    edges = crossings(times, refd, level)
    if len(edges) != len(rises):
        raise ValueError(f"{len(edges)} refd edges, {len(rises)} expected")
    delays = [edge - rise for edge, rise in zip(edges, rises)]
    if any(not 0 < delay < DTC_PERIOD / 2 for delay in delays):
        raise ValueError(f"refd edges do not follow the reference: delays {delays}")
    return delays[1:]


def delay_at(code, low, high):
    """Delay at a code on the line between the delays at codes 0 and 511."""
    if not 0 <= code <= 511:
        raise ValueError(f"code {code} outside 0 to 511")
    if not high > low:
        raise ValueError(f"delay at code 511 ({high:.4g} s) is not above code 0 ({low:.4g} s)")
    return low + code * (high - low) / 511


def loop_deck(header, netlist, vdd, band, vctrl, gain, icp, refd_delay, first_modulus, stop, name="cycles",
              logic="cycles_logic"):
    """The reference path and filter from coot_top_core, the VCO and mmd as coot_top wires them, and
    the accumulator in d_cosim, started in lock.

    ref starts high, and the run pauses after the first divider edge. The VCO period measured up to
    there and that edge place the reference, whose first falling edge makes the DTC latch the code
    of the first addition and whose next rising edge is the first one counted.
    """
    pause = RELEASE + 3 * TVCO
    first, last = math.ceil(SETTLE / TVCO), math.floor((pause - 0.3e-9) / TVCO)
    width = TREF / 2 - EDGE
    deck = testbench("loop", header, netlist, {"band": band, "vctrl": f"{vctrl:.6f}", "gain": gain, "icp": icp,
                                               "trim": TRIM_CODE})
    check_source(deck, "Vrst", [(0, "0"), (RELEASE, "0"), (RELEASE + EDGE, "{vdd}")], 1e-15)
    # the pause is written to six digits
    check_source(deck, "Vprst", [(0, "0"), (pause, "0"), (pause + EDGE, "{vdd}")], 1e-13)
    held = re.search(r"^Vref src 0 pulse\(0 \{vdd\} (\S+) ", deck, re.M)
    if not held or not spice_number(held.group(1)) > stop:
        raise SpiceError("the loop testbench must hold the reference high beyond the end of the run")
    if deck.count('sim_args=["cycles_logic"]') != 1:
        raise SpiceError("the loop testbench names no cycles_logic library")
    deck = deck.replace('sim_args=["cycles_logic"]', f'sim_args=["{logic}"]')
    procedure = f"""stop when time > {pause:.6g}
tran 1p {stop:.6g} 0 {MAX_STEP:.4g}

* placement
let div_first = 0
let vco_last = 0
meas tran div_first when v(div)={vdd / 2} rise=1 td={RELEASE:.6g}
meas tran vco_first when v(outp)={vdd / 2} rise={first}
meas tran vco_last when v(outp)={vdd / 2} rise={last}
if div_first = 0 | vco_last = 0
  echo "no divider edge or too few VCO edges before the pause"
  quit
end
let period = (vco_last - vco_first) / {last - first}
let error = {START_ERROR:.6g}
if period > {TVCO:.9g}
  let error = {-START_ERROR:.6g}
end
let delay = div_first + {first_modulus} * period + error - {refd_delay + TREF / 2 + EDGE / 2:.9g}
echo "placement: divider edge $&div_first s, VCO period $&period s, start error $&error s"
shell sh {CPU_SCRIPT_NAME}
alter @vref[pulse] = [ 0 {vdd} $&delay {EDGE:.4g} {EDGE:.4g} {width:.6g} {TREF:.9g} ]
delete all
resume
shell sh {CPU_SCRIPT_NAME}

"""
    return rename_output(insert_before(deck, "rusage all", [procedure]), "cycles.txt", f"{name}.txt")


# ---- runs ---------------------------------------------------------------------------------------

def log(message):
    print(message, file=sys.stderr, flush=True)


def supply(header):
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.M)
    if not match:
        raise SpiceError(f"{header} sets no vdd")
    return float(match.group(1))


class Bench:
    def __init__(self, header, netlist, folder, corner="tt"):
        self.header, self.netlist, self.folder = header, netlist, folder
        self.vdd = supply(header)
        self.level = self.vdd / 2
        self.solvers = solver_plan(corner)
        self.cpu = 0.0
        self.found = {}
        self.slots = threading.Semaphore(PROCESSES)
        self.count = threading.Lock()

    def charge(self, seconds):
        with self.count:
            self.cpu += seconds

    def attempt(self, deck, name, minutes=30, first=0):
        """Run a deck under each solver setting in turn, from the first given, while its operating
        point fails. Each failed attempt keeps its log under a name of its own. The solver that found
        the operating point is noted in self.found[name]."""
        for index, (klu, shunt) in enumerate(self.solvers[first:], first):
            try:
                self.found[name] = index
                text, cpu = run(solver(deck, klu, shunt), self.folder, name, minutes=minutes)
                self.charge(cpu)
                return text, cpu
            except SpiceError:
                stopped = self.folder / f"{name}.log"
                if index == len(self.solvers) - 1 or not stopped.exists() or OP_FAILED not in stopped.read_text():
                    raise
                stopped.rename(self.folder / f"{name}-op{index}.log")
                klu, shunt = self.solvers[index + 1]
                log(f"{name}: no operating point, once more {'with' if klu else 'without'} KLU and "
                    f"{shunt:g} ohm node shunts")

    def simulate(self, build, name):
        """Run the deck that build(step) makes, again at FINE_STEP if the kit stops it on the time step.
        The finer run starts from the solver that found the operating point of the coarse one."""
        for step in (MAX_STEP, FINE_STEP):
            try:
                with self.slots:
                    text, _ = self.attempt(build(step), name, first=self.found.get(name, 0))
                return text
            except SpiceError as error:
                if "Timestep too small" not in str(error) or step == FINE_STEP:
                    raise
                (self.folder / f"{name}.log").rename(self.folder / f"{name}-coarse.log")
                log(f"{name}: stopped on the time step at {step * 1e12:.3g} ps (see {name}-coarse.log), "
                    f"run again at {FINE_STEP * 1e12:.3g} ps")

    def run_pair(self, jobs):
        """Decks (build, name), two at a time at most."""
        with ThreadPoolExecutor(max_workers=2) as pool:
            return list(pool.map(lambda job: self.simulate(*job), jobs))

    def table(self, name, columns):
        return read_table(self.folder / name, columns)

    def oscillator(self, points, stop, name):
        """Frequency at each (band, vctrl) point, split over two decks."""
        halves = [points[0::2], points[1::2]]
        jobs = [(partial(oscillator_deck, self.header, self.netlist, self.vdd, half, stop, f"{name}{side}"),
                 f"{name}{side}") for side, half in enumerate(halves) if half]
        self.run_pair(jobs)
        found = {}
        for side, half in enumerate(halves):
            for index, point in enumerate(half):
                data = self.table(f"{name}{side}-{index}.txt", ["outp"])
                edges = crossings(data["time"], data["outp"], self.level)
                found[point] = frequency(edges, SETTLE)
        return found

    def find_band(self):
        found = {band: hertz for (band, _), hertz in
                 self.oscillator([(0, BAND_VCTRL), (31, BAND_VCTRL)], FIRST_SEARCH_STOP, "band").items()}
        while True:
            band, (low, high) = nearest_band(found, FVCO)
            if band is not None:
                break
            # the bands bend below the line, so the pair is taken at and below the guess
            guess = math.floor(band_guess(low, found[low], high, found[high], FVCO))
            pair = [code for code in (guess - 1, guess) if low < code < high and code not in found]
            pair = pair or [min(high - 1, max(low + 1, guess))]
            measured = self.oscillator([(code, BAND_VCTRL) for code in pair], SEARCH_STOP, "band")
            found.update({code: hertz for (code, _), hertz in measured.items()})
        log("bands at 0.32 V: " + ", ".join(f"{code} {found[code] / 1e6:.1f}" for code in sorted(found)) + " MHz")
        return band, found[band]

    def find_lock(self, band, f_band):
        guess = BAND_VCTRL + (FVCO - f_band) / NOMINAL_KV
        points = [(band, guess - LOCK_STEP), (band, guess + LOCK_STEP)]
        measured = self.oscillator(points, LOCK_STOP, "lock")
        (v_low, f_low), (v_high, f_high) = [(vctrl, measured[(band, vctrl)]) for _, vctrl in points]
        slope = (f_high - f_low) / (v_high - v_low)
        vctrl = lock_voltage(v_low, f_low, v_high, f_high, FVCO)
        log(f"band {band}: {f_low / 1e6:.3f} MHz at {v_low:.4f} V, {f_high / 1e6:.3f} MHz at {v_high:.4f} V")
        return vctrl, slope

    def trim_dtc(self):
        """Gain code whose code 0 to 511 range is nearest 511/512 of a VCO period, with the delays
        from the reference source to refd at both ends."""
        measured = {}

        def measure(gains):
            gains = [gain for gain in gains if gain not in measured]
            jobs = [(partial(dtc_deck, self.header, self.netlist, gain, f"dtc{gain}"), f"dtc{gain}") for gain in gains]
            self.run_pair(jobs)
            for gain in gains:
                data = self.table(f"dtc{gain}.txt", ["refd"])
                try:
                    measured[gain] = dtc_delays(data["time"], data["refd"], self.level, DTC_CODES)
                except ValueError as error:
                    raise SpiceError(f"DTC at gain {gain}: {error}") from None
                low, high = measured[gain]
                log(f"dtc gain {gain}: {low * 1e12:.1f} to {high * 1e12:.1f} ps from the source, "
                    f"range {(high - low) * 1e12:.1f} ps")

        def span(gain):
            return measured[gain][1] - measured[gain][0]

        measure(DTC_GAINS)
        tried = list(DTC_GAINS)
        for _ in range(DTC_TRIES):
            guess = gain_for(tried[-2], span(tried[-2]), tried[-1], span(tried[-1]), RANGE_TARGET)
            guess = min(255, max(0, round(guess)))
            if guess in measured:
                break
            measure([guess])
            tried.append(guess)
        gain = min(measured, key=lambda code: abs(span(code) - RANGE_TARGET))
        if abs(span(gain) / RANGE_TARGET - 1) > RANGE_TOLERANCE:
            raise SpiceError(f"no DTC gain code trims the range to {RANGE_TARGET * 1e12:.1f} ps: the nearest is "
                             f"{span(gain) * 1e12:.1f} ps at gain {gain}")
        return gain, measured[gain]

    def compile_logic(self, skip, name):
        self.folder.mkdir(parents=True, exist_ok=True)
        subprocess.run(["iverilog", "-g2012", "-o", str(self.folder / name), f"-Pcycles_logic.N={N}",
                        f"-Pcycles_logic.F={F}", f"-Pcycles_logic.SKIP={skip}", str(ROOT / "bench" / "cycles_logic.sv"),
                        str(ROOT / "rtl" / "coot_accum.sv")], check=True)

    def loop(self, part, lock, trim, length=CYCLES // RUNS):
        """One run of length cycles, started in lock after part runs' worth of additions."""
        band, vctrl, icp = lock
        gain, low, high = trim
        skip = part * length
        name = f"cycles{part}"
        self.compile_logic(skip, f"{name}_logic")
        (self.folder / CPU_SCRIPT_NAME).write_text(CPU_SCRIPT)
        residue = skip * F % (1 << BITS)
        moduli = accumulator_moduli(N, F, length, residue)
        refd_delay = delay_at(dtc_code(F, skip + 1), low, high)
        stop = RELEASE + length * TREF + 4e-9
        deck = loop_deck(self.header, self.netlist, self.vdd, band, vctrl, gain, icp, refd_delay, moduli[0], stop,
                         name, f"{name}_logic")
        began = time.monotonic()
        text, _ = self.attempt(deck, name, minutes=LOOP_MINUTES)
        wall = time.monotonic() - began
        placement = re.search(r"^placement: .*$", text, re.M)
        if not placement:
            raise SpiceError(f"{name}: the run did not reach the reference placement")
        log(f"{name}: {placement.group(0)}")
        placed, cpu = process_cpu(text)
        log(f"{name}: {cpu:.0f} CPU s, {placed:.0f} of them up to the placement, {wall:.0f} s of wall time")

        data = self.table(f"{name}.txt", ["vco", "div", "refd", "vctrl", "p0"])
        vco = crossings(data["time"], data["vco"], self.level)
        div = [edge for edge in crossings(data["time"], data["div"], self.level) if edge > RELEASE]
        refd = crossings(data["time"], data["refd"], self.level)
        if len(div) < length + 1:
            raise SpiceError(f"{name}: {len(div)} divider edges after the reset, {length + 1} needed")
        div = div[:length + 1]
        pairs = pair_edges(refd, div[1:], TREF / 4)
        return {
            "counts": periods_between(vco, div),
            "moduli": moduli,
            "seen": [N + bit for bit in levels_between(data["time"], data["p0"], div, self.level)],
            "errors": phase_errors(pairs),
            "steps": pump_steps(data["time"], data["vctrl"], pairs, PUMP_BEFORE, PUMP_AFTER, TVCO),
            "cpu": cpu,
            "start_cpu": placed,
            "wall": wall,
            "points": accepted_steps(text),
        }


def process_seconds():
    """CPU seconds of this process and of its children that have ended."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    began, spent = time.monotonic(), process_seconds()
    cycles, runs = cycle_plan(os.environ.get(CYCLES_VARIABLE))
    length = cycles // runs
    header, netlist, folder = environment()
    corner = os.environ.get("SIGNOFF_PROCESS") or os.environ.get("SIGNOFF_CORNER", "tt")
    bench = Bench(header, netlist, folder, corner)

    # DTC trim beside the band search and lock point
    with ThreadPoolExecutor(max_workers=1) as pool:
        trim = pool.submit(bench.trim_dtc)
        band, f_band = bench.find_band()
        vctrl, slope = bench.find_lock(band, f_band)
        gain, (low, high) = trim.result()
    icp = icp_code(slope)
    log(f"lock point: band {band}, {vctrl:.5f} V, {slope / 1e6:.0f} MHz/V, icp code {icp}; dtc gain {gain}, "
        f"range {(high - low) * 1e12:.1f} ps for {RANGE_TARGET * 1e12:.1f} ps")
    # every fit has ended here, failed attempts included
    fit_cpu = process_seconds() - spent
    fit_wall = time.monotonic() - began
    log(f"fits: {fit_cpu:.0f} CPU s, {fit_wall:.0f} s of wall time")

    with ThreadPoolExecutor(max_workers=runs) as pool:
        parts = list(pool.map(lambda part: bench.loop(part, (band, vctrl, icp), (gain, low, high), length),
                              range(runs)))
    joined = {key: [value for part in parts for value in part[key]]
              for key in ("counts", "moduli", "seen", "errors", "steps")}
    loop_cpu = sum(part["cpu"] for part in parts)
    start_cpu = sum(part["start_cpu"] for part in parts)
    points = sum(part["points"] for part in parts)

    log("counts:  " + " ".join(str(count) for count in joined["counts"]))
    log("moduli:  " + " ".join(str(modulus) for modulus in joined["moduli"]))
    log("p shows: " + " ".join(str(modulus) for modulus in joined["seen"]))
    log("errors (ps):   " + " ".join(f"{error * 1e12:.1f}" for error in joined["errors"]))
    log("vctrl (uV):    " + " ".join(f"{step * 1e6:.1f}" for step in joined["steps"]))

    figures = {
        "count_errors": count_errors(joined["counts"], joined["moduli"]),
        "sign_errors": sign_errors(joined["errors"], joined["steps"]),
        "cycles": len(joined["counts"]),
        "runs": runs,
        "phase_err_first_ps": joined["errors"][0] * 1e12,
        "phase_err_last_ps": joined["errors"][-1] * 1e12,
        "fit_cpu_s": fit_cpu,
        "fit_wall_s": fit_wall,
        "loop_cpu_s": loop_cpu,
        "loop_start_cpu_s": start_cpu / runs,
        "loop_cpu_s_per_cycle": (loop_cpu - start_cpu) / cycles,
        "loop_wall_s": max(part["wall"] for part in parts),
        "loop_steps": points,
        "cpu_s_per_step": loop_cpu / points,
        "vco_band": band,
        "lock_vctrl_v": vctrl,
        "dtc_gain": gain,
        "icp_code": icp,
        "bench_cpu_s": process_seconds() - spent,
        "bench_wall_s": time.monotonic() - began,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError, subprocess.CalledProcessError) as error:
        log(f"cycles: {error}")
        sys.exit(1)
