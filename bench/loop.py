"""Settling run of the closed loop, with a behavioural oscillator and divider fitted here, and the loop
model's phase step against it."""

import argparse
import importlib.util
import math
import os
import re
import resource
import subprocess
import sys
import time
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
from waveform import delay_after, level_at, rising_edges  # noqa: E402
from spicerun import SpiceError, environment, read_table, run, values  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BEHAV = ROOT / "bench" / "behav"

FREF = 26e6
TREF = 1 / FREF
WORD = 1 << 20
# modulus and fraction by VCO frequency in MHz
CHANNELS = {"737.28": (28, 374261), "491.52": (18, 948558)}
CHANNEL = "737.28"
N, F = CHANNELS[CHANNEL]
FVCO = FREF * (N + F / WORD)
TVCO = 1 / FVCO

INITIAL_ERROR = 300e-12
# the pump code of the 737.28 MHz channel (60 uA), sized from the band's measured gain of about
# 790 MHz/V for a bandwidth near 1 MHz
ICP_CODE = 5
TRIM_CODE = 16
EDGE = 25e-12
# trim decks: the first reference edge, and the divider edge after each reference edge
TRIM_FIRST = 1e-9
TRIM_DIV = 3.5e-9
# The truncation check lets the step double through the edges of kit transistors until a Newton
# iteration fails, and no shorter step converges after that. A charge tolerance far below the default
# lets the 0.15 fF wire loads on every local net hold the step back through each edge. At ff, -40 C
# the kit's off currents are too small to fix some static nodes. A 10 Gohm shunt on every node gives
# them an operating point (band 26 with the divider loads needed it; 100 Gohm left it without one) and
# draws 35 pA from the loop filter, which moves the balance point by about 0.01 ps.
# At ff the settling deck with 10 Gohm node shunts stopped on the time step at 619.9 ns, inside a DTC
# edge, and with 1 Gohm ran past it. A 1 Gohm shunt draws 0.7 nA from the loop filter, under 0.3 ps of
# phase offset at the 60 uA pump.
SHUNT = "rshunt=1e9" if os.environ.get("SIGNOFF_PROCESS") == "ff" else "rshunt=1e10"
OPTIONS = f"method=trap chgtol=1e-17 klu {SHUNT}"
MAX_STEP = 100e-12
# the kicked VCO start stops the time step at any longer step, with or without the charge tolerance
FAST_MAX_STEP = 3e-12


class Steps(namedtuple("Steps", "method trtol chgtol max_step klu", defaults=(True,))):
    def options(self):
        return f"method={self.method} chgtol={self.chgtol:g} trtol={self.trtol}{' klu' if self.klu else ''} {SHUNT}"


# A deck whose operating point fails under KLU runs once more without it, as the trim deck at tt, gain
# 48 needed (the DTC bench met the same at tt, seed 2, gain 219).
OP_FAILED = "operating point could not be simulated"


# Step control of the decks with the DTC, tried in order until one runs. Each DTC cell ramps quietly
# and then snaps its output within a few picoseconds. A Newton iteration that meets a snap at a step of
# 15 ps or more diverges, and ngspice then starts every shorter step from the diverged solution, so
# the run stops on the time step. Only the truncation check can shorten the step ahead of a snap, and
# trtol 2 with chgtol 1e-17 is the loosest that ran every deck. Decks with d_cosim need the trtol again
# as xtrtol, because ngspice sets it to 1 for XSPICE devices.
DTC_STEPS = (Steps("trap", 2, 1e-17, 200e-12), Steps("trap", 1, 1e-17, 100e-12))
# The mmd deck ran at a 100 ps largest step at tt and ss, and at ff stopped on the time step at the
# driver's input (17.8 ns) until the step was held to 20 ps.
MMD_STEPS = (Steps("trap", 7, 1e-17, 100e-12), Steps("trap", 7, 1e-17, 20e-12))
# The first output edge leaves reset early (0.5 ns after the release at tt), so the delay is read on the
# second, N input periods later, and the mmd deck ends this many periods after that.
MMD_TAIL = 3
# The DTC stand-in's comparator also snaps after a quiet ramp, and its decks ran at 20 ps.
STAND_IN_STEPS = (Steps("trap", 1, 1e-17, 20e-12),)

# settling run, counted in reference cycles
# The run stops once the loop holds the lock window of the specification's lock rows: every time error
# of the last ten cycles within 100 ps and the mean of the last five within 20 ps of the five before.
# Lock itself is shown by the DTC fit against the ideal loop model, so the run needs no more cycles than
# these rows and the fit take. The loop's slow tail (about -50 ps near cycle 20) sets the drift, and
# the loop model foretells the first cycle at which both rows hold; the deck checks there first and then
# every cycle.
# With a check every cycle stopping 0.3 of a period after each source edge, the ff run stopped on the
# time step inside the DTC edges of cycle 20. Every check now stops at the source's own breakpoint half
# a period after the edge, ahead of the falling reference edge, where the DTC and PFD are idle.
RUN_FIRST = 15
RUN_CHUNK = 1
RUN_LIMIT = 30
# A check stops the run this many reference periods after the source edge of its last cycle, and the
# last whole cycle of a table is the one whose source edge lies a period before that stop.
CHECK_AFTER = 1.5
LAST_EDGE_SHARE = 1.0
SETTLED_ERROR = 100e-12
SETTLED_DRIFT = 20e-12
# ngspice's measures differ from the bench's own by a few tenths of a picosecond, and the figure must
# not sit on the window's edge, so the run stops a margin inside the window (2 ps of the drift)
STOP_MARGIN = 0.9

# Run in lock. The static offset is read from a second run that starts on the ideal loop's lock
# position, by the pump's charge of each cycle against its time error. The fit of the settling run
# takes the step response's own differences into its offset term: at ss the pump's DN side charged
# as if the balance sat at +2.5 ps while the divider led by tens of picoseconds, and the fit gave
# +3.7 ps where the loop held +1.6 ps in lock. The first cycle after the PFD release is left out.
# The run is a bench of its own, so that a run that stops voids only its row. It starts where the
# step run's first error, less the wanted one, puts it, and a line whose charges all have one sign
# runs once more from the balance it read, because its zero is then an extrapolation, which read
# 2.65 ps for 3 ps in a loop model with the pump's flatter slope near balance.
HOLD_CYCLES = 12
HOLD_SKIP = 1
HOLD_LEAST = 8
HOLD_SPREAD = 1e-12
HOLD_EACH_SIGN = 2
HOLD_RUNS = 2
HOLD_PRIOR_LIMIT = 10e-12
# the reference source crosses mid-level half an edge after its delay
STEP_START = INITIAL_ERROR - EDGE / 2
# every node's shunt draws its voltage over this from the filter, which the pump makes up
SHUNT_OHM = float(SHUNT.split("=")[1])

# DTC fit. The first cycles after the PFD release are left out, and the fit needs this many after them.
FIT_FROM = 3
FIT_CYCLES = 12
DTC_CODES = 512
# The trim decks' cost a reference edge foretells the settling run's cost a reference cycle, times
# this ratio for the charge pump, filter and logic. The bench stops before a settling run that would
# pass the budget at RUN_FIRST cycles.
SETTLE_COST_RATIO = 1.7
SETTLE_BUDGET_S = 6000
# Wall time for the settling deck, inside the bench's own limit in the sign-off. With the transistor
# DTC it runs about 170 s a reference cycle on a loaded machine, so RUN_LIMIT cycles take about 85
# minutes.
SETTLE_MINUTES = 90

# Trim search: codes of the reference edges of a trim deck, the first gain by process and the most
# probes. The range is taken between the last two edges. The first edge leaves reset at code 0, so two
# edges are the fewest, and each edge costs as much as a reference cycle of the settling run. The first
# gains are near the trims that the settling runs found at 737.28 MHz.
TRIM_CODES = (0, 511)
TRIM_START = {"tt": 142, "ss": 140, "ff": 142}
TRIM_PROBES = 5
# Share by which the reciprocal of the range falls a gain code, for the second probe when the first
# misses: 0.53, 0.48 and 0.55 % at tt, ss and ff between codes 130 and 150 of two-edge DTC decks.
TRIM_SLOPE = 0.005
# A range short by 1 % leaves about 14 ps of the fraction's sawtooth in the time error. A code moves
# the range about 0.5 %, so the search stops only at a probe within about half a code of the target.
TRIM_TOLERANCE = 0.003
# The settling run's fit reads the slope of the DTC's delay against its code, which is a mean cell
# over 32 codes. The fine stage's full scale sits a few per cent above a cell at the 737.28 MHz trim
# (1.037 of it at tt), which puts the range from code 0 to 511 about 0.2 to 0.3 % above 511/32
# cells. Sign-LMS settles on the slope, so the search aims 511/32 of the first edge's mean cell
# (tap 0 to tap 15 over 15) at the target.
SLOPE_CODES = 511 / 32

# The table is the chord through two points either side of the lock voltage. Band search leaves the
# lock voltage within half a band step of BAND_VCTRL (0.311, 0.326 and 0.313 V at tt, ss and ff), and
# vctrl moves about 1.5 mV in a settling run, so the run stays on this one segment, as it did on the
# four-point table of 0.25 to 0.40 V.
VCTRL_POINTS = [0.30, 0.35]
BAND_VCTRL = 0.32
# Band search starts from the pair of bands that bracketed the channel at 0.32 V in the runs by process
# (band 22 at tt and ss, 24 at ff) and widens from there.
BAND_START = {"tt": (21, 22), "ss": (22, 23), "ff": (23, 24)}
NOMINAL_KVCO = 450e6
NOMINAL_MMD_DELAY = 40e-12
NOMINAL_DTC_OFFSET = 100e-12

# Figures of the loop model that the step run needs and this bench does not measure. The reset pulse
# (the pfdcp bench's at tt) and the pump mismatch set only the static offset, which the step response
# leaves out, the arbiter drives nothing at fixed codes, and the bias needs only to start before the
# model's release at 4 us. The settling run draws no mismatch, so the DTC taps carry no error.
MODEL_PFD_RESET = 86e-12
MODEL_ARBITER_OFFSET = 0.0
MODEL_BIAS_SETTLE = 1e-6
MODEL_FINE_RATIO = 1.0
DTC_CELLS_IN_RANGE = 15 + 31 / 32

STAND_IN_BLOCKS = ("bias", "pfd", "cp", "dtc", "vco", "mmd")
CORE_BLOCKS = ("bias", "dtc", "pfd", "cp")
# decks with these stand-ins stopped within 1.2 us behind kit-transistor drivers and ran 5 us behind
# drivers without them
BRIDGED_STAND_INS = ("pfd", "cp", "dtc")


def use_channel(name):
    """Set the modulus, fraction and VCO period of one channel."""
    global CHANNEL, N, F, FVCO, TVCO
    if name not in CHANNELS:
        raise ValueError(f"no channel at {name} MHz; known: {', '.join(CHANNELS)}")
    CHANNEL = name
    N, F = CHANNELS[name]
    FVCO = FREF * (N + F / WORD)
    TVCO = 1 / FVCO


# ---- measurement --------------------------------------------------------------------------------


def drop_repeats(table):
    """The table without points that repeat the time before them, as a stop and resume leaves them."""
    times = table["time"]
    if not times:
        raise ValueError("empty waveform table")
    keep = [index for index in range(len(times)) if index == 0 or times[index] != times[index - 1]]
    return {name: [column[index] for index in keep] for name, column in table.items()}


def pair_edges(refd, div, window):
    """Each refd edge with the one div edge within window of it, in order.

    A refd edge with no div edge in reach, or with two, is an error: the loop has slipped a cycle or an
    edge is missing, and no time error can be stated for it.
    """
    if not refd or not div:
        raise ValueError("no refd or no div edges to pair")
    pairs = []
    used = set()
    for ref_time in refd:
        near = [index for index, div_time in enumerate(div) if abs(div_time - ref_time) <= window]
        if len(near) != 1:
            raise ValueError(f"refd edge at {ref_time:.6g} s has {len(near)} div edges within {window:.3g} s")
        if near[0] in used:
            raise ValueError(f"div edge at {div[near[0]]:.6g} s pairs with two refd edges")
        used.add(near[0])
        pairs.append((ref_time, div[near[0]]))
    return pairs


def edges_between(edges, start, stop):
    """Edges strictly after start and before stop."""
    if start >= stop:
        raise ValueError(f"empty window {start:.4g} s to {stop:.4g} s")
    return [edge for edge in edges if start < edge < stop]


def time_errors(pairs):
    """refd less div for each pair: positive when the divider edge comes first."""
    return [ref_time - div_time for ref_time, div_time in pairs]


def worst_error(errors, count=10):
    """Largest magnitude over the last count errors."""
    if len(errors) < count:
        raise ValueError(f"{len(errors)} time errors, {count} needed")
    return max(abs(error) for error in errors[-count:])


def drift(errors, group=5):
    """Mean of the last group of errors less the mean of the group before it."""
    if len(errors) < 2 * group:
        raise ValueError(f"{len(errors)} time errors, {2 * group} needed")
    last = errors[-group:]
    before = errors[-2 * group:-group]
    return sum(last) / group - sum(before) / group


def run_pairs(table, ref_delay, level):
    """refd and div edge pairs of every reference cycle from the PFD release to the last whole cycle
    of the run, and every div edge of the run.

    Reference source edges fall at ref_delay plus whole periods, the first of them before the release.
    The last whole cycle is the one that the run's own settled check reads last.
    """
    refd = rising_edges(table["time"], table["refd"], level)
    div = rising_edges(table["time"], table["div"], level)
    last = math.floor((table["time"][-1] - ref_delay) / TREF - LAST_EDGE_SHARE)
    refd = edges_between(refd, ref_delay + TREF / 3, ref_delay + (last + 1) * TREF - TREF / 4)
    return pair_edges(refd, div, TREF / 4), div


def run_errors(table, ref_delay, level):
    """Time error of every reference cycle from the PFD release to the last whole cycle of the run."""
    return time_errors(run_pairs(table, ref_delay, level)[0])


def run_codes(pairs, div, fraction=None):
    """DTC code behind the refd edge of each pair, from the accumulator.

    The accumulator starts from a zero residue and adds the fraction at every div edge, and the DTC's
    flops take its code on the falling reference edge half a period ahead of their own edge. So the
    code of a pair follows from the div edges before that half period. Worked out here from the edge
    times, which costs nothing, where saving the nine code nodes would add to every time point.
    """
    fraction = F if fraction is None else fraction
    codes = []
    for ref_time, _ in pairs:
        count = sum(1 for edge in div if edge < ref_time - TREF / 2)
        residue = count * fraction % WORD
        codes.append(DTC_CODES - 1 - (residue >> 11))
    return codes


def is_settled(errors, error_limit=SETTLED_ERROR, drift_limit=SETTLED_DRIFT):
    return worst_error(errors) < error_limit and abs(drift(errors)) < drift_limit


def frequency(edges, skip):
    """Mean frequency of the rising edges after the first skip."""
    used = edges[skip:]
    if len(used) < 3:
        raise ValueError(f"{len(edges)} edges, more than {skip + 2} needed")
    return (len(used) - 1) / (used[-1] - used[0])


def lock_voltage(points, freqs, target):
    """Control voltage at which the piecewise-linear table reaches target.

    The table must rise with the voltage and hold the target, since the loop can't lock outside it.
    """
    if len(points) != len(freqs) or len(points) < 2:
        raise ValueError("the table needs two or more points, one frequency a voltage")
    for index in range(1, len(points)):
        if not (points[index] > points[index - 1] and freqs[index] > freqs[index - 1]):
            raise ValueError(f"the table does not rise between {points[index - 1]} V and {points[index]} V")
    if not freqs[0] <= target <= freqs[-1]:
        raise ValueError(f"{target / 1e6:.2f} MHz lies outside {freqs[0] / 1e6:.2f} to {freqs[-1] / 1e6:.2f} MHz")
    for index in range(1, len(points)):
        if target <= freqs[index]:
            share = (target - freqs[index - 1]) / (freqs[index] - freqs[index - 1])
            return points[index - 1] + share * (points[index] - points[index - 1])
    return points[-1]


def gain_for(range_low, range_high, code_low, code_high, target):
    """Gain code where the delay range reaches target, through two measured codes.

    The gain DAC takes current out of the cells in equal steps, so the range goes nearly as one over
    a line in the code, and its reciprocal is interpolated on the line through the two codes.
    """
    if range_high == range_low:
        raise ValueError(f"gain codes {code_low} and {code_high} give the same range")
    if min(range_low, range_high, target) <= 0:
        raise ValueError(f"ranges {range_low:.4g} and {range_high:.4g} s and target {target:.4g} s must be positive")
    return code_low + (1 / target - 1 / range_low) * (code_high - code_low) / (1 / range_high - 1 / range_low)


def step_disagreement(run, model):
    """Largest cycle-by-cycle difference of the model's time errors from the settling run's, in percent
    of the settling run's peak, with the cycle where it falls.

    The model must cover every cycle of the run, and both must be finite numbers.
    """
    try:
        run = [float(value) for value in run]
        model = [float(value) for value in model]
    except (TypeError, ValueError) as error:
        raise ValueError(f"time errors are not numbers ({error})") from None
    if not run:
        raise ValueError("the settling run gives no time errors to compare")
    if len(model) < len(run):
        raise ValueError(f"the model gives {len(model)} cycles, the settling run {len(run)}")
    if not all(math.isfinite(value) for value in run + model):
        raise ValueError("a time error is not finite")
    peak = max(abs(value) for value in run)
    if peak == 0:
        raise ValueError("the settling run's time errors are all zero")
    differences = [abs(ours - theirs) for theirs, ours in zip(run, model)]
    worst = max(range(len(differences)), key=differences.__getitem__)
    return 100 * differences[worst] / peak, worst


def numbers(values, name):
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} are not numbers ({error})") from None
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"one of the {name} is not finite")
    return values


def dtc_fit(errors, response, codes, first=FIT_FROM, least=FIT_CYCLES):
    """DTC range error and static offset from the settling run less the ideal loop's step response.

    response is the loop model's answer, with an ideal DTC, to a step of errors[0]. With a range error
    g, every code k adds g times its ideal delay to the reference edge, and the loop answers that as it
    answers the step. The balance point b holds from the release on. So the run less the response is

        g * (sum over i <= k of d_i (u[k-i] - u[k-i-1]) - d_0 u_k) + b (1 - u_k)

    with u the response over its step and d the ideal delays, and any delay common to every code drops
    out. A least-squares fit over cycles first on gives g, b and the rms of what is left.
    """
    errors = numbers(errors, "time errors")
    response = numbers(response, "model time errors")
    codes = numbers(codes, "DTC codes")
    count = len(errors)
    if len(response) < count or len(codes) < count:
        raise ValueError(f"{count} time errors, but {len(response)} model cycles and {len(codes)} codes")
    if any(code < 0 or code >= DTC_CODES or code != int(code) for code in codes):
        raise ValueError("a DTC code lies outside 0 to 511")
    if count - first < least:
        raise ValueError(f"{count} time errors leave {count - first} after cycle {first}, {least} needed")
    size = errors[0]
    if abs(size) < 1e-12:
        raise ValueError("the settling run starts without a time error")
    unit = [value / size for value in response[:count]]
    delays = [code * TVCO / DTC_CODES for code in codes[:count]]

    rows = []
    for k in range(first, count):
        swept = sum(delays[i] * (unit[k - i] - (unit[k - i - 1] if k - i > 0 else 0.0)) for i in range(k + 1))
        rows.append((swept - delays[0] * unit[k], 1 - unit[k], errors[k] - size * unit[k]))
    sxx = sum(x * x for x, _, _ in rows)
    sxw = sum(x * w for x, w, _ in rows)
    sww = sum(w * w for _, w, _ in rows)
    sxy = sum(x * y for x, _, y in rows)
    swy = sum(w * y for _, w, y in rows)
    determinant = sxx * sww - sxw * sxw
    if sxx < len(rows) * (TVCO / DTC_CODES) ** 2 or determinant <= 1e-6 * sxx * sww:
        raise ValueError("the codes move too little to tell the range error apart from the offset")
    gain_error = (sxy * sww - swy * sxw) / determinant
    offset = (swy * sxx - sxy * sxw) / determinant
    left = [y - gain_error * x - offset * w for x, w, y in rows]
    rms = math.sqrt(sum(value * value for value in left) / len(left))
    return gain_error, offset, rms


def cycle_charges(table, pairs, c1, c2, ref_delay, shunt_ohm=None):
    """Pump charge of each pair's reference cycle, from a quarter period before its source edge to
    three quarters after, so the windows tile the run and hold the cycle's edges and no other.

    The series branch carries C1 times the slope of its inner node and the shunt capacitor C2 times
    the slope of vctrl, so a window's charge into the filter is C1 dv(nz) + C2 dv(vctrl). Node shunts
    of shunt_ohm draw (v(nz) + v(vctrl)) / shunt_ohm besides, which the pump makes up, so that is
    added back.
    """
    if not (c1 > 0 and c2 > 0):
        raise ValueError(f"filter capacitors {c1:.4g} and {c2:.4g} F must be positive")
    if shunt_ohm is not None and not shunt_ohm > 0:
        raise ValueError(f"shunt of {shunt_ohm:.4g} ohm must be positive")
    times = table["time"]
    charges = []
    for ref_time, div_time in pairs:
        source = ref_delay + math.floor((ref_time - ref_delay) / TREF) * TREF
        if abs(div_time - ref_time) > TREF / 4:
            raise ValueError(f"refd at {ref_time:.6g} s and div at {div_time:.6g} s are not one cycle's edges")
        start, stop = source - TREF / 4, source + 3 * TREF / 4
        inner = [level_at(times, table["nz"], when, "nz") for when in (start, stop)]
        outer = [level_at(times, table["vctrl"], when, "vctrl") for when in (start, stop)]
        charge = c1 * (inner[1] - inner[0]) + c2 * (outer[1] - outer[0])
        if shunt_ohm is not None:
            charge += TREF * (sum(inner) + sum(outer)) / 2 / shunt_ohm
        charges.append(charge)
    return charges


def charge_balance(errors, charges, least=HOLD_LEAST, spread=HOLD_SPREAD):
    """Time error at which the line through each cycle's charge against its error crosses zero, and
    the line's slope (charge a second of error).

    A divider edge ahead of refd (a positive error) draws charge out of the filter, so the slope must
    be negative.
    """
    errors = numbers(errors, "time errors")
    charges = numbers(charges, "charges")
    if len(errors) != len(charges):
        raise ValueError(f"{len(errors)} time errors for {len(charges)} charges")
    if len(errors) < least:
        raise ValueError(f"{len(errors)} cycles in lock, {least} needed")
    if max(errors) - min(errors) < spread:
        raise ValueError(f"the time errors span {(max(errors) - min(errors)) * 1e12:.2f} ps, "
                         f"too little for a line through the charges")
    count = len(errors)
    mean_error = sum(errors) / count
    mean_charge = sum(charges) / count
    sxx = sum((error - mean_error) ** 2 for error in errors)
    sxy = sum((error - mean_error) * (charge - mean_charge) for error, charge in zip(errors, charges))
    slope = sxy / sxx
    if not slope < 0:
        raise ValueError(f"the charge rises with the time error ({slope * 1e3:.3g} mA), so the pump runs backwards")
    return mean_error - mean_charge / slope, slope


def first_settled(errors, margin=STOP_MARGIN, error_limit=SETTLED_ERROR, drift_limit=SETTLED_DRIFT):
    """Fewest cycles after which the errors hold both lock rows a margin inside their limits."""
    errors = numbers(errors, "time errors")
    for count in range(10, len(errors) + 1):
        if is_settled(errors[:count], margin * error_limit, margin * drift_limit):
            return count
    raise ValueError(f"the errors do not settle within {len(errors)} cycles")


def segment_gain(points, freqs, vctrl):
    """Slope of the table's segment that holds vctrl."""
    for index in range(1, len(points)):
        if points[index - 1] <= vctrl <= points[index]:
            return (freqs[index] - freqs[index - 1]) / (points[index] - points[index - 1])
    raise ValueError(f"{vctrl:.4g} V lies outside the table's {points[0]} to {points[-1]} V")


def pump_figures(found, code=None):
    """Pump step and mismatch at one code, as the model takes them: Icp = (code + 1) x step."""
    code = ICP_CODE if code is None else code
    up, down = found["iup"], found["idn"]
    if not (up > 0 and down > 0):
        raise ValueError(f"pump currents must be positive (up {up:.4g} A, down {down:.4g} A)")
    mean = 0.5 * (up + down)
    for name in ("r1_ohm", "c1_f", "c2_f"):
        if not found[name] > 0:
            raise ValueError(f"filter value {name} = {found[name]:.4g} is not positive")
    return {"ICP_STEP": mean / (code + 1), "CP_MISMATCH": (up - down) / mean,
            "R1": found["r1_ohm"], "C1": found["c1_f"], "C2": found["c2_f"]}


def model_params(corner, band, points, freqs, lock_vctrl, pump, mmd_delay, gain, span, dtc_low):
    """The loop model's include file from this bench's fits.

    The step run holds the band, so every band carries the one in use, which reaches the channel at
    the lock voltage. The DTC line passes through the trimmed gain's cell, and its slope only keeps
    the line positive, because the gain is held as well.
    """
    if not (span > 0 and dtc_low > 0 and mmd_delay > 0):
        raise ValueError(f"DTC range {span:.4g} s, code 0 delay {dtc_low:.4g} s and mmd delay "
                         f"{mmd_delay:.4g} s must be positive")
    cell = span / DTC_CELLS_IN_RANGE
    slope = cell * TRIM_SLOPE
    scalars = {
        "F_REF": FREF, "VCTRL_REF": lock_vctrl, "VCTRL_MIN": points[0], "VCTRL_MAX": points[-1],
        "VPRE": lock_vctrl, "ICP_STEP": pump["ICP_STEP"], "TRIM_STEP": 0.0, "CP_MISMATCH": pump["CP_MISMATCH"],
        "R1": pump["R1"], "C1": pump["C1"], "C2": pump["C2"], "PFD_RESET": MODEL_PFD_RESET,
        "ARBITER_OFFSET": MODEL_ARBITER_OFFSET, "DIV_DELAY": mmd_delay, "BIAS_SETTLE": MODEL_BIAS_SETTLE,
        "DTC_CELL_AT_GAIN0": cell - slope * gain, "DTC_CELL_SLOPE": slope, "DTC_FINE_RATIO": MODEL_FINE_RATIO,
        "DTC_OFFSET": dtc_low,
    }
    arrays = {"BAND_F0": [FVCO] * 32,
              "BAND_KV": [segment_gain(points, freqs, lock_vctrl)] * 32, "DTC_TAP_ERR": [0.0] * 16}
    source = f"band {band}" if band is not None else "oscillator stand-in"
    lines = [f"// Block figures of the settling run at {corner} ({source}, gain {gain}, pump code {ICP_CODE})"]
    for name, value in scalars.items():
        if not math.isfinite(value):
            raise ValueError(f"model figure {name} = {value}")
        lines.append(f"localparam real {name} = {value:.9e};")
    for name, row in arrays.items():
        lines.append(f"real {name} [0:{len(row) - 1}] = '{{{', '.join(f'{value:.9e}' for value in row)}}};")
    return "\n".join(lines) + "\n"


def model_sim():
    """The model's run script, loaded by path because bench/model.py takes the package's name here."""
    path = ROOT / "model" / "sim.py"
    spec = importlib.util.spec_from_file_location("coot_model_sim", path)
    if spec is None or not path.is_file():
        raise ValueError(f"{path} not found")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ---- decks --------------------------------------------------------------------------------------

def step_plan(stand_ins):
    return STAND_IN_STEPS if "dtc" in stand_ins else DTC_STEPS


def bits(value, width, name):
    """DC sources for a static code, MSB first."""
    lines = []
    for bit in range(width - 1, -1, -1):
        level = "{vdd}" if value >> bit & 1 else "0"
        lines.append(f"V{name}{bit} {name}{bit} 0 {level}")
    return "\n".join(lines)


def bus(name, width):
    return " ".join(f"{name}{bit}" for bit in range(width - 1, -1, -1))


def head(title, header, netlist, extra=(), options=OPTIONS):
    includes = [f".include {header}", ".param mc=0", f".include {netlist}"]
    includes += [f".include {path}" for path in extra]
    return f"* {title}\n" + "\n".join(includes) + f"\n.option {options}\nVdd vdd 0 {{vdd}}\n"


def vco_deck(header, netlist, band, points, stand_ins, stop, first, last):
    """Transistor VCO at DC control voltages, loaded by the mmd and the post-divider."""
    level = 0.5 * supply(header)
    core = "Xbias vdd 0 vdd ibn_cp ibn_dtc ibn_vco vpre ok bias\n" if "bias" not in stand_ins else \
        "Xbias vdd 0 vdd ibn_cp ibn_dtc ibn_vco vpre ok behav_bias\n"
    extra = [BEHAV / "bias.sp"] if "bias" in stand_ins else []
    deck = head("VCO points for the oscillator table", header, netlist, extra) + core
    deck += """NMcp ibn_cp ibn_cp 0 0 nmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NMdtc ibn_dtc ibn_dtc 0 0 nmos_lvt nfin=4 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
Cvpre vpre 0 1p
Vc vctrl 0 0.3
"""
    deck += bits(band, 5, "band") + "\n" + bits(N, 5, "p") + "\n" + bits(0, 3, "sel") + "\n"
    deck += f"""Vrst rstb 0 {{vdd}}
Vbypass bypass 0 0
Xvco vdd 0 vctrl {bus('band', 5)} bypass ibn_vco outp outn vco
Xmmd vdd 0 outp {bus('p', 5)} rstb div mmd
Xpd vdd 0 outn {bus('sel', 3)} rstb pdo postdiv
Cdiv div 0 1f
Cpdo pdo 0 1f
.ic v(outp)=0 v(outn)={{vdd}}
.control
"""
    for index, point in enumerate(points):
        deck += f"""alter vc dc={point}
tran 1p {stop} 0 {FAST_MAX_STEP}
meas tran vco_a{index} when v(outp)={level} rise={first}
meas tran vco_b{index} when v(outp)={level} rise={last}
"""
    deck += "rusage\n.endc\n.end\n"
    return deck


def vco_frequencies(text, count, periods):
    found = values(text, [f"vco_{edge}{index}" for index in range(count) for edge in "ab"])
    return [periods / (found[f"vco_b{index}"] - found[f"vco_a{index}"]) for index in range(count)]


def mmd_deck(header, netlist, steps=None):
    """Transistor mmd at the channel's VCO frequency and modulus N, fed like the VCO feeds it."""
    steps = steps or MMD_STEPS[0]
    deck = head("mmd delay for the divider", header, netlist, [BEHAV / "drive.sp"], steps.options())
    deck += bits(N, 5, "p") + "\n"
    deck += f"""Vin src 0 pulse(0 {{vdd}} 0.2n {EDGE} {EDGE} {TVCO / 2 - EDGE} {TVCO})
Xin vdd 0 src in behav_drive
Vrst rstb 0 pwl(0 0 0.5n 0 0.525n {{vdd}})
Xmmd vdd 0 in {bus('p', 5)} rstb out mmd
Xload vdd 0 out behav_load
.control
save v(in) v(out)
tran 1p {0.5e-9 + (N + MMD_TAIL) * TVCO:.6g} 0 {steps.max_step:.6g}
option numdgt=15
wrdata mmd.txt v(in) v(out)
rusage
.endc
.end
"""
    return deck


def dtc_deck(header, netlist, gain, codes, stand_ins, steps):
    """Transistor DTC at one gain, fed like the loop feeds it and loaded by the PFD, with one reference
    edge a reference period for each code.

    The first code must be 0, since the retime flops leave reset at 0. Each later code reaches the
    flops a quarter period after the edge before it, as the accumulator's code does in the loop. A
    divider edge follows every reference edge, so the PFD resets as it does in lock, and the bench
    times the divider driver as well, which the settling run uses to place the first divider edge.
    """
    if not codes or codes[0] != 0:
        raise ValueError("the first code of a trim deck must be 0")
    level = 0.5 * supply(header)
    dtc = "behav_dtc" if "dtc" in stand_ins else "dtc"
    pfd = "behav_pfd" if "pfd" in stand_ins else "pfd"
    bias = "behav_bias" if "bias" in stand_ins else "bias"
    extra = [drive_file(stand_ins)] + [BEHAV / f"{block}.sp" for block in ("bias", "pfd", "dtc") if block in stand_ins]
    taps = [] if "dtc" in stand_ins else ["xdtc.tap0", "xdtc.tap15"]
    deck = head(f"DTC delays at gain {gain}", header, netlist, extra, steps.options())
    deck += f".param behav_dtc_offset={NOMINAL_DTC_OFFSET} behav_dtc_step={TVCO / 512}\n"
    deck += bits(gain, 8, "gain") + "\n"

    # the drivers invert, so the sources carry the complement
    for bit in range(8, -1, -1):
        points = ["0", "0" if codes[0] >> bit & 1 else "{vdd}"]
        for index in range(1, len(codes)):
            before, after = codes[index - 1] >> bit & 1, codes[index] >> bit & 1
            if before != after:
                at = TRIM_FIRST + (index - 1) * TREF + TREF / 4
                points += [f"{at:.6g}", "0" if before else "{vdd}", f"{at + EDGE:.6g}", "0" if after else "{vdd}"]
        deck += f"Vcode{bit} code_s{bit} 0 pwl({' '.join(points)})\nXcode{bit} vdd 0 code_s{bit} code{bit} behav_drive\n"

    stop = TRIM_FIRST + (len(codes) - 1) * TREF + TRIM_DIV + 1e-9
    deck += f"""Xbias vdd 0 vdd ibn_cp ibn_dtc ibn_vco vpre ok {bias}
NMcp ibn_cp ibn_cp 0 0 nmos_lvt nfin=8 l=42n delvtrand={{mc*agauss(0,sigvt,1)/sqrt(8)}}
NMvco ibn_vco ibn_vco 0 0 nmos_lvt nfin=4 l=42n delvtrand={{mc*agauss(0,sigvt,1)/sqrt(4)}}
Cvpre vpre 0 1p
Vrst rstb 0 pwl(0 0 0.5n 0 0.525n {{vdd}})
Vref src 0 pulse({{vdd}} 0 {TRIM_FIRST:.6g} {EDGE} {EDGE} {TREF / 2 - EDGE:.6g} {TREF:.9g})
Xref vdd 0 src ref behav_drive
Xdtc vdd 0 ref {bus('gain', 8)} {bus('code', 9)} ibn_dtc rstb refd tap16 {dtc}
Xpfd vdd 0 refd div rstb up upb dn dnb lead wide {pfd}
Vdiv div_s 0 pulse({{vdd}} 0 {TRIM_FIRST + TRIM_DIV:.6g} {EDGE} {EDGE} {TREF / 2 - EDGE:.6g} {TREF:.9g})
Xdiv vdd 0 div_s div behav_drive
Cup up 0 1f
Cupb upb 0 1f
Cdn dn 0 1f
Cdnb dnb 0 1f
Clead lead 0 1f
Cwide wide 0 1f
Ctap tap16 0 1f
.control
save v(refd) v(div){''.join(f' v({tap})' for tap in taps)}
tran 1p {stop:.6g} 0 {steps.max_step:.6g}
"""
    for index in range(len(codes)):
        deck += f"meas tran dtc_refd{index} when v(refd)={level} rise={index + 1}\n"
    for tap in taps:
        deck += f"meas tran dtc_{tap.split('.')[-1]} when v({tap})={level} rise=1\n"
    deck += f"""meas tran dtc_div when v(div)={level} rise=1
rusage
.endc
.end
"""
    return deck


def pump_deck(header, netlist, vctrl, stand_ins):
    """Pump currents at the settling run's codes into a held vctrl, and the filter's elements."""
    vdd = supply(header)
    bias = "behav_bias" if "bias" in stand_ins else "bias"
    pump = "behav_cp" if "cp" in stand_ins else "cp"
    extra = [BEHAV / f"{block}.sp" for block in ("bias", "cp") if block in stand_ins]
    deck = head(f"pump currents at code {ICP_CODE} and the filter", header, netlist, extra,
                f"method=trap {SHUNT}")
    deck += bits(ICP_CODE, 5, "icp") + "\n" + bits(TRIM_CODE, 5, "trim") + "\n"
    deck += f"""Xbias vdd 0 vdd ibn_cp ibn_dtc ibn_vco vpre ok {bias}
NMdtc ibn_dtc ibn_dtc 0 0 nmos_lvt nfin=4 l=42n delvtrand={{mc*agauss(0,sigvt,1)/sqrt(4)}}
NMvco ibn_vco ibn_vco 0 0 nmos_lvt nfin=4 l=42n delvtrand={{mc*agauss(0,sigvt,1)/sqrt(4)}}
Cvpre vpre 0 1p
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vpreset preset 0 0
Vc vctrl 0 {vctrl:.6g}
Xcp vdd 0 up upb dn dnb {bus('icp', 5)} {bus('trim', 5)} ibn_cp preset vpre vctrl {pump}
Vlf lfin 0 0
Xlf lfin 0 lf
.control
op
let value = i(vc)
echo iup = $&value
let value = @r.xlf.r1[resistance]
echo r1_ohm = $&value
let value = @c.xlf.c1[capacitance]
echo c1_f = $&value
let value = @c.xlf.c2[capacitance]
echo c2_f = $&value
alter vup dc = 0
alter vupb dc = {vdd}
alter vdn dc = {vdd}
alter vdnb dc = 0
op
let value = -i(vc)
echo idn = $&value
rusage
.endc
.end
"""
    return deck


def dtc_delays(text, count):
    """Delay of each reference edge through the driver and DTC, and of the divider driver, from the
    middle of their source edges."""
    found = values(text, [f"dtc_refd{index}" for index in range(count)] + ["dtc_div"])
    delays = [found[f"dtc_refd{index}"] - (TRIM_FIRST + index * TREF + EDGE / 2) for index in range(count)]
    return delays, found["dtc_div"] - (TRIM_FIRST + TRIM_DIV + EDGE / 2)


def dtc_slope_range(text):
    """511/32 of the first edge's mean cell (tap 0 to tap 15 over 15): the range that the slope of
    the DTC's delay against its code gives."""
    found = values(text, ["dtc_tap0", "dtc_tap15"])
    cell = (found["dtc_tap15"] - found["dtc_tap0"]) / 15
    if not cell > 0:
        raise SpiceError(f"tap 15 does not follow tap 0 ({found['dtc_tap0']:.4g} and {found['dtc_tap15']:.4g} s)")
    return SLOPE_CODES * cell


def core_netlist(stand_ins):
    """coot_top_core with the chosen blocks replaced by their stand-ins, under its own name."""
    text = (ROOT / "spice" / "coot_top.sp").read_text()
    match = re.search(r"^\.subckt coot_top_core\b.*?^\.ends coot_top_core", text, re.S | re.M)
    if not match:
        raise SpiceError("spice/coot_top.sp holds no coot_top_core")
    lines = []
    for line in match.group(0).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    out = []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx" and words[-1] in stand_ins:
            words[-1] = "behav_" + words[-1]
            line = " ".join(words)
        out.append(line)
    return "\n".join(out).replace("coot_top_core", "loop_core") + "\n"


def settle_deck(header, netlist, core_path, table, lock_vctrl, divider_delay, ref_delay, gain,
                stand_ins, cycles, steps, first=RUN_FIRST, data="settle.txt", filter_node=False):
    """The settling run, checked every RUN_CHUNK reference cycles from the first until settled or cycles.

    With filter_node set the deck also writes the loop filter's inner node, from which the pump's
    charge of every cycle is read.
    """
    level = 0.5 * supply(header)
    nodes = "v(xcore.refd) v(div) v(vctrl)" + (" v(xcore.xlf.nz)" if filter_node else "")
    extra = [core_path, drive_file(stand_ins), BEHAV / "oscdiv.sp"]
    extra += [BEHAV / f"{block}.sp" for block in CORE_BLOCKS if block in stand_ins]
    points, freqs = table
    deck = head("closed loop from a preset vctrl with a phase error", header, netlist, extra, steps.options())
    deck += f".param behav_dtc_offset={NOMINAL_DTC_OFFSET} behav_dtc_step={TVCO / 512}\n"
    deck += (f".model behav_osc_table d_osc cntl_array=[{' '.join(f'{p:.6g}' for p in points)}] "
             f"freq_array=[{' '.join(f'{f:.9g}' for f in freqs)}] duty_cycle=0.5 init_phase=0 "
             "rise_delay=1e-12 fall_delay=1e-12\n")
    deck += '.model behav_logic d_cosim simulation="ivlng" sim_args=["loop_logic"] delay=1e-12\n'
    deck += f".model behav_div_delay d_buffer rise_delay={divider_delay:.6g} fall_delay={divider_delay:.6g}\n"

    release = 4 * TVCO
    pfd_release = ref_delay + TREF / 3
    stop = ref_delay + TREF * (cycles + CHECK_AFTER)
    deck += f"""Ven en 0 {{vdd}}
Vpreset preset 0 0
Vrst rstb 0 pwl(0 0 0.5n 0 0.525n {{vdd}})
Vlrst lrstb 0 pwl(0 0 {release - EDGE / 2:.6g} 0 {release + EDGE / 2:.6g} {{vdd}})
Vprst prstb 0 pwl(0 0 {pfd_release:.6g} 0 {pfd_release + EDGE:.6g} {{vdd}})
Vref src 0 pulse({{vdd}} 0 {ref_delay:.6g} {EDGE} {EDGE} {TREF / 2 - EDGE:.6g} {TREF:.9g})
Xref vdd 0 src ref behav_drive
"""
    deck += bits(gain, 8, "gain") + "\n" + bits(ICP_CODE, 5, "icp") + "\n" + bits(TRIM_CODE, 5, "trim") + "\n"
    deck += f"""Xcore vdd 0 en ref rstb prstb preset {bus('gain', 8)} {bus('code', 9)} {bus('icp', 5)}
+ {bus('trim', 5)} div ibn_vco vctrl ok lead wide tap16 loop_core
Xosc vdd 0 vctrl lrstb div {bus('code', 9)} behav_oscdiv
NMvco ibn_vco ibn_vco 0 0 nmos_lvt nfin=4 l=42n delvtrand={{mc*agauss(0,sigvt,1)/sqrt(4)}}
Xlead vdd 0 lead behav_load
Xwide vdd 0 wide behav_load
Xtap vdd 0 tap16 behav_load
Cok ok 0 1f
Cw_ref ref 0 {{cwire}}
Cw_div div 0 {{cwire}}
Cw_vctrl vctrl 0 {{cwire}}
Cw_ibn_vco ibn_vco 0 {{cwire}}
.ic v(vctrl)={lock_vctrl:.6g} v(xcore.xlf.nz)={lock_vctrl:.6g}
.control
set xtrtol={steps.trtol}
save {nodes}
"""
    if not 10 <= first <= cycles:
        raise ValueError(f"first check at cycle {first}, outside 10 to {cycles}")
    chunks = (cycles - first) // RUN_CHUNK
    first = ref_delay + TREF * (first + CHECK_AFTER)
    deck += f"""stop when time > {first:.6g}
tran 1p {stop:.6g} 0 {steps.max_step:.6g}
let chunk = 0
"""
    # Settled when the last ten errors are small and the last two groups of five agree. Each pair is
    # found from a quarter period before its edge on the reference source's own grid.
    checks = [f"  let last = floor((tnow - {ref_delay:.6g}) / {TREF:.9g} - {LAST_EDGE_SHARE})"]
    for index in range(10):
        checks.append(f"""  let from = {ref_delay:.6g} + (last - {9 - index}) * {TREF:.9g} - {TREF / 4:.6g}
  meas tran er{index} when v(xcore.refd)={level} rise=1 td=$&from
  meas tran ed{index} when v(div)={level} rise=1 td=$&from
  let e{index} = er{index} - ed{index}""")
    deck += f"""let tnow = time[length(time) - 1]
let chunks = {chunks}
while chunk < chunks
{chr(10).join(checks)}
  let errs = vector(10) * 0
  let errs[0] = e0
  let errs[1] = e1
  let errs[2] = e2
  let errs[3] = e3
  let errs[4] = e4
  let errs[5] = e5
  let errs[6] = e6
  let errs[7] = e7
  let errs[8] = e8
  let errs[9] = e9
  let worst = vecmax(abs(errs))
  let drift = mean(errs[5,9]) - mean(errs[0,4])
  if worst < {STOP_MARGIN * SETTLED_ERROR:.3g} & abs(drift) < {STOP_MARGIN * SETTLED_DRIFT:.3g}
    break
  end
  delete all
  let chunk = chunk + 1
  let next = tnow + {RUN_CHUNK * TREF:.6g}
  stop when time > $&next
  resume
  let tnow = time[length(time) - 1]
end
rusage all
option numdgt=15
wrdata {data} {nodes}
.endc
.end
"""
    return deck


# ---- runs ---------------------------------------------------------------------------------------

def log(message):
    print(message, file=sys.stderr, flush=True)


def compile_logic(folder):
    folder.mkdir(parents=True, exist_ok=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "loop_logic"), f"-Ploop_logic.N={N}",
                    f"-Ploop_logic.F={F}", str(ROOT / "bench" / "loop_logic.sv"),
                    str(ROOT / "rtl" / "coot_accum.sv")], check=True)


def fit_vco(header, netlist, folder, stand_ins):
    """Band whose frequency at BAND_VCTRL is nearest FVCO, as band search picks it, and its table."""
    if "vco" in stand_ins:
        freqs = [FVCO + NOMINAL_KVCO * (point - 0.325) for point in VCTRL_POINTS]
        return None, VCTRL_POINTS, freqs, 0.0

    cpu = 0.0
    found = {}

    # A VCO nanosecond costs about 5 CPU seconds, so two points run at once, the band search counts one
    # period and each guess comes from the geometric line between the nearest bands on either side.
    def measure(bands, stop):
        nonlocal cpu
        bands = [band for band in dict.fromkeys(bands) if band not in found]
        jobs = [(vco_deck(header, netlist, band, [BAND_VCTRL], stand_ins, stop, 2, 3), f"vco_band{band}")
                for band in bands]
        for band, (text, seconds) in zip(bands, run_pair(jobs, folder)):
            cpu += seconds
            found[band] = vco_frequencies(text, 1, 1)[0]

    start = BAND_START.get(os.environ.get("SIGNOFF_PROCESS", "tt"), BAND_START["tt"])
    measure(start, 5e-9)
    rising = found[start[1]] > found[start[0]]
    while True:
        below = [band for band in found if (found[band] < FVCO) == rising]
        above = [band for band in found if (found[band] < FVCO) != rising]
        if not below or not above:
            wider = widen(found, FVCO)
            if not wider:
                raise ValueError(f"no band reaches {FVCO / 1e6:.2f} MHz at {BAND_VCTRL} V")
            # the longer run serves the slow bands
            measure(wider, 7e-9)
            continue
        low, high = max(below), min(above)
        if high - low <= 1:
            break
        guess = low + band_guess(found[low], found[high], FVCO, high - low + 1)
        guess = min(high - 1, max(low + 1, guess))
        measure([guess, guess + 1 if guess + 1 < high else guess - 1], 5e-9)
    band = min((low, high), key=lambda code: abs(found[code] - FVCO))

    jobs = [(vco_deck(header, netlist, band, [point], stand_ins, 7e-9, 2, 5), f"vco_table{index}")
            for index, point in enumerate(VCTRL_POINTS)]
    freqs = []
    for text, seconds in run_pair(jobs, folder):
        cpu += seconds
        freqs += vco_frequencies(text, 1, 3)
    log(f"vco: band {band}, " + ", ".join(f"{p:.2f} V {f / 1e6:.1f} MHz" for p, f in zip(VCTRL_POINTS, freqs)))
    return band, VCTRL_POINTS, freqs, cpu


def widen(found, target, bands=32):
    """Next two bands to run where every band run so far lies on one side of target: the pair around
    the band where the line through the two outermost bands reaches it, or else the two next bands
    outward, leaving out bands already run and bands that do not exist."""
    codes = sorted(found)
    frequencies = [found[code] for code in codes]
    # outward is up when the target lies beyond the top band's frequency
    upward = (target - frequencies[-1]) * (frequencies[-1] - frequencies[0]) > 0
    edge, inner = (codes[-1], codes[-2]) if upward else (codes[0], codes[1])
    step = (found[edge] - found[inner]) / (edge - inner)
    direction = 1 if upward else -1
    pairs = []
    if step:
        reach = edge + (target - found[edge]) / step
        near = math.floor(reach) if upward else math.ceil(reach)
        pairs.append([near, near + direction])
    pairs.append([edge + direction, edge + 2 * direction])
    for pair in pairs:
        pair = [code for code in pair if 0 <= code < bands and code not in found]
        if pair:
            return pair
    return []


def band_guess(f_low, f_high, target, bands=32):
    """Band code where target falls if the frequency is geometric in the code, clamped to leave a
    neighbour above it."""
    if f_low <= 0 or f_high <= 0 or f_low == f_high:
        raise ValueError(f"band end frequencies {f_low:.4g} and {f_high:.4g} Hz give no slope")
    share = math.log(target / f_low) / math.log(f_high / f_low)
    return min(bands - 2, max(0, int(share * (bands - 1))))


def run_pair(jobs, folder):
    """Run decks two at a time, the most that one bench may hold at once, with each one's CPU seconds.

    The seconds come from ngspice's own count, since two runs at once share the child-process times.
    """
    with ThreadPoolExecutor(max_workers=2) as pool:
        texts = list(pool.map(lambda job: run(job[0], folder, job[1])[0], jobs))
    return [(text, analysis_seconds(text)) for text in texts]


def settle_forecast(edge_cpu, cycles=RUN_FIRST):
    """CPU seconds of a settling run of cycles reference periods, from the trim decks' cost an edge."""
    if edge_cpu < 0 or cycles <= 0:
        raise ValueError(f"no forecast from {edge_cpu} s an edge over {cycles} cycles")
    return SETTLE_COST_RATIO * edge_cpu * cycles


def run_stepped(build, folder, name, plan, minutes=30):
    """Run the deck that build(steps) writes with each step control of plan in turn, until one runs
    without stopping on the time step.

    Returns the log, the CPU seconds of every attempt and the step control of the one that ran. The
    seconds are ngspice's own count, because two decks may run at once.
    """
    cpu = 0.0
    plan = list(plan)
    index = 0
    while index < len(plan):
        steps = plan[index]
        began = time.monotonic()
        try:
            text, _ = run(build(steps), folder, name, minutes=minutes)
        except SpiceError as error:
            stopped = folder / f"{name}.log"
            cpu += attempt_seconds(stopped, time.monotonic() - began)
            if steps.klu and stopped.exists() and OP_FAILED in stopped.read_text():
                stopped.rename(folder / f"{name}-klu.log")
                log(f"{name}: no operating point with KLU, once more without it")
                plan[index] = steps._replace(klu=False)
                continue
            if "Timestep too small" not in str(error) or index == len(plan) - 1:
                raise
            following = plan[index + 1]
            # ngspice's own words stay in the log file: quoted here they would void the whole run
            log(f"{name}: stopped on the time step (see {stopped.name}); once more with {following.method}, "
                f"trtol {following.trtol}, "
                f"chgtol {following.chgtol:g} and a {following.max_step * 1e12:.0f} ps step")
            index += 1
            continue
        return text, cpu + analysis_seconds(text), steps
    raise SpiceError(f"{name}: no step control to run")


def attempt_seconds(log_path, wall):
    """CPU seconds of a failed run: ngspice's count where it printed one, else the wall time, which a
    run on one thread can't exceed."""
    try:
        return analysis_seconds(Path(log_path).read_text())
    except (OSError, SpiceError):
        return wall


def run_many(jobs, folder):
    """run_stepped on (build, name, plan) jobs, two at a time, the most that one bench may hold."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(lambda job: run_stepped(job[0], folder, job[1], job[2]), jobs))


def analysis_seconds(text):
    match = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", text)
    if not match:
        raise SpiceError("ngspice printed no analysis time")
    return float(match.group(1))


def supply(header):
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.M)
    if not match:
        raise SpiceError(f"{header} sets no vdd")
    return float(match.group(1))


def drive_file(stand_ins):
    return BEHAV / ("drive_ideal.sp" if any(block in stand_ins for block in BRIDGED_STAND_INS) else "drive.sp")


def fit_mmd(header, netlist, folder, stand_ins):
    if "mmd" in stand_ins:
        return NOMINAL_MMD_DELAY, 0.0
    _, cpu, _ = run_stepped(lambda steps: mmd_deck(header, netlist, steps), folder, "mmd", MMD_STEPS)
    table = read_table(folder / "mmd.txt", ["in", "out"])
    level = 0.5 * supply(header)
    inputs = rising_edges(table["time"], table["in"], level)
    outputs = rising_edges(table["time"], table["out"], level)
    if len(outputs) < 2:
        raise ValueError(f"the mmd deck gives {len(outputs)} output edges, 2 needed")
    delays = delay_after(inputs, outputs[1:])
    log(f"mmd: in to out {', '.join(f'{d * 1e12:.1f}' for d in delays)} ps")
    return sum(delays) / len(delays), cpu


def trim_dtc(header, netlist, folder, stand_ins):
    """Gain code whose slope range (SLOPE_CODES mean cells) is nearest 511/512 of a VCO period, with
    the code 0 to 511 range and the delays there, and the slope range.

    The first gain is the corner's earlier trim, and the second, where the first misses, comes from
    TRIM_SLOPE. After them the secant through the two probes nearest the target picks the next gain,
    until a probe lands within TRIM_TOLERANCE, a guess is a gain already run, or TRIM_PROBES have run.
    A DTC stand-in has no taps, so its range stands for the slope.
    """
    target = TVCO * 511 / 512
    cpu = 0.0
    edges = 0
    measured = {}

    def probe(gains):
        nonlocal cpu, edges
        gains = [gain for gain in dict.fromkeys(gains) if gain not in measured]
        jobs = [(lambda steps, gain=gain: dtc_deck(header, netlist, gain, TRIM_CODES, stand_ins, steps),
                 f"dtc_g{gain}", step_plan(stand_ins)) for gain in gains]
        for gain, (text, seconds, _) in zip(gains, run_many(jobs, folder)):
            cpu += seconds
            edges += len(TRIM_CODES)
            delays, div_delay = dtc_delays(text, len(TRIM_CODES))
            span = delays[-1] - delays[-2]
            slope = span if "dtc" in stand_ins else dtc_slope_range(text)
            measured[gain] = (span, delays[-1], div_delay, slope)
            log(f"dtc: gain {gain} delays {', '.join(f'{delay * 1e12:.1f}' for delay in delays)} ps, "
                f"range {span * 1e12:.1f} ps, slope range {slope * 1e12:.1f} ps, {seconds:.0f} CPU s")

    if "dtc" in stand_ins:
        probe([128])
        span, high, div_delay, slope = measured[128]
        return 128, span, high, div_delay, cpu, cpu / edges, slope

    probe([TRIM_START.get(os.environ.get("SIGNOFF_PROCESS", "tt"), TRIM_START["tt"])])
    forecast = settle_forecast(cpu / edges)
    if forecast > SETTLE_BUDGET_S:
        raise SpiceError(f"the DTC trim decks foretell {forecast:.0f} CPU seconds for the settling run, "
                         f"over the {SETTLE_BUDGET_S} s budget")
    while len(measured) < TRIM_PROBES:
        nearest = sorted(measured.items(), key=lambda item: abs(item[1][3] - target))
        first = nearest[0][0]
        if abs(measured[first][3] - target) < TRIM_TOLERANCE * target:
            break
        if len(nearest) == 1:
            guess = first + (1 - measured[first][3] / target) / TRIM_SLOPE
        else:
            second = nearest[1][0]
            guess = gain_for(measured[first][3], measured[second][3], first, second, target)
        guess = min(255, max(0, round(guess)))
        if guess in measured:
            break
        probe([guess])
    best = min(measured, key=lambda gain: abs(measured[gain][3] - target))
    span, high, div_delay, slope = measured[best]
    return best, span, high, div_delay, cpu, cpu / edges, slope


def fit_pump(header, netlist, folder, vctrl, stand_ins):
    text, cpu = run(pump_deck(header, netlist, vctrl, stand_ins), folder, "pump")
    figures = pump_figures(values(text, ["iup", "idn", "r1_ohm", "c1_f", "c2_f"]))
    log(f"pump: code {ICP_CODE} at {vctrl:.3f} V, {figures['ICP_STEP'] * (ICP_CODE + 1) * 1e6:.2f} uA, "
        f"mismatch {figures['CP_MISMATCH'] * 100:.2f} %, filter {figures['R1']:.4g} ohm, "
        f"{figures['C1'] * 1e12:.4g} pF, {figures['C2'] * 1e12:.4g} pF")
    return figures, cpu


def model_response(folder, fits, pump, size, cycles, ideal=False, name="model_step"):
    """The loop model's time errors after a phase step of size in lock, at the settling run's codes,
    and its CPU seconds.

    With ideal set the DTC spans exactly 511/512 of a VCO period and the pump has no mismatch, so the
    model holds no range error and no static offset of its own.
    """
    band, points, freqs, mmd_delay, gain, span, dtc_high = fits
    sim = model_sim()
    if (N, F) != tuple(sim.LOCK_WORD):
        raise ValueError(f"the model's step run holds N = {sim.LOCK_WORD[0]}, F = {sim.LOCK_WORD[1]}, "
                         f"not the channel's {N}, {F}")
    run_folder = folder / name
    run_folder.mkdir(parents=True, exist_ok=True)
    params = run_folder / "params.svh"
    corner = os.environ.get("SIGNOFF_PROCESS") or os.environ.get("SIGNOFF_CORNER", "unknown")
    lock_vctrl = lock_voltage(points, freqs, FVCO)
    dtc_low = dtc_high - span
    if ideal:
        span = TVCO * (DTC_CODES - 1) / DTC_CODES
        pump = dict(pump, CP_MISMATCH=0.0)
    params.write_text(model_params(corner, band, points, freqs, lock_vctrl, pump, mmd_delay, gain, span, dtc_low))
    result = sim.step(params, run_folder, size=size, cycles=cycles, band=band or 0, gain=gain,
                      icp=ICP_CODE, trim=TRIM_CODE)
    return [float(value) for value in result["response_s"]], result["cpu_s"]


def model_step(folder, fits, pump, errors):
    """The loop model's response to the settling run's first time error as a phase step in lock, at the
    same codes, against the settling run: the disagreement in percent, its cycle, the model's errors
    and the model's CPU seconds."""
    model, cpu = model_response(folder, fits, pump, errors[0], len(errors))
    share, worst = step_disagreement(errors, model)
    return share, worst, model, cpu


def run_schedule(folder, fits, pump):
    """First check of the settling deck: the cycle at which the ideal loop model, stepped by the run's
    nominal initial error, holds both lock rows inside the stop margin, and no earlier than the fit
    needs. The model's CPU seconds come with it."""
    response, cpu = model_response(folder, fits, pump, INITIAL_ERROR, RUN_LIMIT, ideal=True, name="model_schedule")
    try:
        first = first_settled(response)
    except ValueError:
        first = RUN_LIMIT
    return max(first, FIT_FROM + FIT_CYCLES, 10), cpu


def step_timing(folder, fits, stand_ins):
    """Lock voltage, core netlist, divider delay and reference delay of the settling deck's step."""
    band, points, freqs, mmd_delay, gain, dtc_high, div_drive = fits
    lock_vctrl = lock_voltage(points, freqs, FVCO)
    core_path = folder / "loop_core.sp"
    core_path.write_text(core_netlist([block for block in CORE_BLOCKS if block in stand_ins]))

    # the d_osc, d_cosim, d_inverter and driver delays come in front of the buffer
    divider_delay = max(1e-12, mmd_delay - div_drive - 3e-12)
    first_div = (4.5 + N - 1) * TVCO + 3e-12 + divider_delay + div_drive
    ref_delay = first_div + INITIAL_ERROR - dtc_high - TREF - EDGE / 2
    while ref_delay < 2e-9:
        ref_delay += TREF
    return lock_vctrl, core_path, divider_delay, ref_delay


def settle(header, netlist, folder, fits, stand_ins, first=RUN_FIRST):
    band, points, freqs, mmd_delay, gain, dtc_high, div_drive = fits
    lock_vctrl, core_path, divider_delay, ref_delay = step_timing(folder, fits, stand_ins)

    def build(steps):
        return settle_deck(header, netlist, core_path, (points, freqs), lock_vctrl, divider_delay, ref_delay,
                           gain, stand_ins, RUN_LIMIT, steps, first)

    # A settling deck that stops on the time step runs once more under the next step control, from
    # zero. At ff with the split ring's fits the first stopped at 543 ns (13 cycles, 14 CPU minutes)
    # inside a DTC edge. What the last one ran is logged before the bench fails.
    # The deck runs alone, so the CPU time of the children reaped meanwhile is its own.
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        text, _, steps = run_stepped(build, folder, "settle", step_plan(stand_ins), SETTLE_MINUTES)
    except SpiceError:
        log_partial_run(folder / "settle.txt", ref_delay, 0.5 * supply(header))
        raise
    table = drop_repeats(read_table(folder / "settle.txt", ["refd", "div", "vctrl"]))
    match = re.search(r"Accepted timepoints\s*=\s*(\d+)", text)
    if not match:
        raise SpiceError("settle: ngspice printed no count of accepted time points")
    points_run = int(match.group(1))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    return table, cpu, cpu, points_run, lock_vctrl, ref_delay, steps


def hold(header, netlist, folder, fits, stand_ins, prior=0.0, name="hold", cycles=HOLD_CYCLES):
    """The settling deck started in lock, with the first error at prior less half a DTC step.

    The DTC's truncated residue is 0 to 1/512 of a VCO period and an ideal loop holds its mean, so the
    first cycle (residue 0) lies half a step early, and a loop whose balance lies at prior holds its
    errors prior later. Returns the table, the reference delay and the CPU seconds.
    """
    band, points, freqs, mmd_delay, gain, dtc_high, div_drive = fits
    lock_vctrl, core_path, divider_delay, ref_delay = step_timing(folder, fits, stand_ins)
    hold_delay = ref_delay - STEP_START + prior - TVCO / DTC_CODES / 2
    while hold_delay < 2e-9:
        hold_delay += TREF

    def build(steps):
        return settle_deck(header, netlist, core_path, (points, freqs), lock_vctrl, divider_delay, hold_delay,
                           gain, stand_ins, cycles, steps, cycles, data=f"{name}.txt", filter_node=True)

    # A stop on the time step costs less here than in the step run, so the next step control follows.
    # At ff the first stopped 43 ns in, ahead of the first DTC edge.
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_stepped(build, folder, name, step_plan(stand_ins), SETTLE_MINUTES)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    table = drop_repeats(read_table(folder / f"{name}.txt", ["refd", "div", "vctrl", "nz"]))
    return table, hold_delay, after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime


def hold_balance(header, netlist, folder, fits, stand_ins, pump, runs=HOLD_RUNS):
    """Static offset from runs in lock, the next starting from the balance that the last one read
    while its charges all had one sign. Returns the figures and the CPU seconds."""
    level = 0.5 * supply(header)
    prior, cpu = 0.0, 0.0
    for attempt in range(1, runs + 1):
        name = "hold" if attempt == 1 else f"hold{attempt}"
        table, delay, seconds = hold(header, netlist, folder, fits, stand_ins, prior, name)
        cpu += seconds
        pairs = run_pairs(table, delay, level)[0]
        errors = time_errors(pairs)
        charges = cycle_charges(table, pairs, pump["C1"], pump["C2"], delay, SHUNT_OHM)
        log(f"{name}: from {prior * 1e12:+.2f} ps, time errors (ps): " + " ".join(f"{e * 1e12:.2f}" for e in errors))
        log(f"{name}: charges (fC): " + " ".join(f"{charge * 1e15:.3f}" for charge in charges))
        errors, charges = errors[HOLD_SKIP:], charges[HOLD_SKIP:]
        balance, slope = charge_balance(errors, charges)
        above = sum(1 for charge in charges if charge > 0)
        below = sum(1 for charge in charges if charge < 0)
        if min(above, below) >= HOLD_EACH_SIGN:
            return {"offset_ps": balance * 1e12, "hold_slope_ua": -slope * 1e6, "hold_cycles": len(errors),
                    "hold_runs": attempt, "hold_start_err_ps": time_errors(pairs)[0] * 1e12,
                    "hold_mean_err_ps": sum(errors) / len(errors) * 1e12}, cpu
        log(f"{name}: {above} charges above zero and {below} below, so the line's zero at "
            f"{balance * 1e12:+.2f} ps is an extrapolation")
        prior = max(-HOLD_PRIOR_LIMIT, min(HOLD_PRIOR_LIMIT, balance))
    raise ValueError(f"no run in lock held {HOLD_EACH_SIGN} charges of each sign in {runs} runs")


def log_partial_run(path, ref_delay, level):
    """Log the time errors of a settling run that stopped early, where its waveforms were written."""
    try:
        table = drop_repeats(read_table(path, ["refd", "div", "vctrl"]))
        errors = run_errors(table, ref_delay, level)
    except (OSError, ValueError, SpiceError) as error:
        log(f"settle: no time errors from the stopped run ({error})")
        return
    log(f"settle: stopped at {table['time'][-1] * 1e9:.1f} ns; time errors so far (ps): "
        + " ".join(f"{error * 1e12:.1f}" for error in errors))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stand-in", default=os.environ.get("COOT_LOOP_STAND_INS", ""),
                        help="comma list of blocks replaced by their bench/behav stand-ins "
                             f"({', '.join(STAND_IN_BLOCKS)}); also COOT_LOOP_STAND_INS")
    parser.add_argument("--hold", action="store_true",
                        help="read the static offset from runs started in lock, in place of the step run")
    parser.add_argument("--vco-mhz", default=CHANNEL, choices=sorted(CHANNELS),
                        help=f"channel by VCO frequency (default {CHANNEL})")
    args = parser.parse_args()
    use_channel(args.vco_mhz)
    stand_ins = [block for block in args.stand_in.split(",") if block]
    unknown = [block for block in stand_ins if block not in STAND_IN_BLOCKS]
    if unknown:
        parser.error(f"no stand-in for {', '.join(unknown)}")

    header, netlist, folder = environment()
    # the settling run is the sign-off's longest, so its decks may take the reserved core tokens
    if not args.hold:
        spicerun.claim_priority()
    compile_logic(folder)

    band, points, freqs, vco_cpu = fit_vco(header, netlist, folder, stand_ins)
    mmd_delay, mmd_cpu = fit_mmd(header, netlist, folder, stand_ins)
    gain, span, dtc_high, div_drive, dtc_cpu, edge_cpu, slope_range = trim_dtc(header, netlist, folder, stand_ins)
    pump, pump_cpu = fit_pump(header, netlist, folder, lock_voltage(points, freqs, FVCO), stand_ins)
    fits = (band, points, freqs, mmd_delay, gain, dtc_high, div_drive)
    if args.hold:
        figures, hold_cpu = hold_balance(header, netlist, folder, fits, stand_ins, pump)
        show(dict(figures, hold_cpu_s=hold_cpu, fit_cpu_s=vco_cpu + mmd_cpu + dtc_cpu + pump_cpu,
                  bench_cpu_s=hold_cpu + vco_cpu + mmd_cpu + dtc_cpu + pump_cpu))
        return
    model_fits = (band, points, freqs, mmd_delay, gain, span, dtc_high)
    first, schedule_cpu = run_schedule(folder, model_fits, pump)
    log(f"settle: first check at cycle {first}, from the ideal loop model")
    table, settle_cpu, last_cpu, points_run, lock_vctrl, ref_delay, steps = settle(header, netlist, folder,
                                                                                  fits, stand_ins, first)
    cycles_run = table["time"][-1] / TREF

    pairs, div = run_pairs(table, ref_delay, 0.5 * supply(header))
    errors = time_errors(pairs)
    codes = run_codes(pairs, div)

    figures = {
        "phase_err_ps": worst_error(errors) * 1e12,
        # the row bounds the size of the change, whichever way the error moves
        "phase_drift_ps": abs(drift(errors)) * 1e12,
        "initial_err_ps": errors[0] * 1e12,
        "run_cycles": len(errors),
        "settled": int(is_settled(errors)),
        "first_check": first,
        "behavioural_osc_div": 1,
        "behavioural_blocks": len([block for block in CORE_BLOCKS if block in stand_ins]),
        "vco_mhz": FVCO / 1e6,
        "cpu_s_per_step": last_cpu / points_run,
        "cpu_s_per_cycle": last_cpu / cycles_run,
        "settle_trtol": steps.trtol,
        "settle_chgtol": steps.chgtol,
        "settle_max_step_ps": steps.max_step * 1e12,
        "settle_cpu_s": settle_cpu,
        "trim_cpu_s": dtc_cpu,
        "trim_cpu_s_per_edge": edge_cpu,
        "vco_cpu_s": vco_cpu,
        "mmd_cpu_s": mmd_cpu,
        "pump_cpu_s": pump_cpu,
        "fit_cpu_s": vco_cpu + mmd_cpu + dtc_cpu + pump_cpu,
        "bench_cpu_s": settle_cpu + vco_cpu + mmd_cpu + dtc_cpu + pump_cpu,
        "lock_vctrl_v": lock_vctrl,
        "vco_band": band if band is not None else -1,
        "mmd_delay_ps": mmd_delay * 1e12,
        "dtc_gain": gain,
        "dtc_range_ps": span * 1e12,
        "dtc_slope_range_ps": slope_range * 1e12,
        "icp_ua": pump["ICP_STEP"] * (ICP_CODE + 1) * 1e6,
        "cp_mismatch_pct": pump["CP_MISMATCH"] * 100,
    }
    log("time errors (ps): " + " ".join(f"{error * 1e12:.1f}" for error in errors))
    show(figures)

    # the settling run's figures stand before the model runs, and a model that fails still fails the bench
    share, worst, model, model_cpu = model_step(folder, model_fits, pump, errors)
    log("model time errors (ps): " + " ".join(f"{error * 1e12:.1f}" for error in model[:len(errors)]))
    show({"step_err_pct": share, "step_err_ps": share / 100 * max(abs(error) for error in errors) * 1e12,
          "step_err_cycle": worst})

    ideal, ideal_cpu = model_response(folder, model_fits, pump, errors[0], len(errors), ideal=True,
                                      name="model_ideal")
    log("DTC codes: " + " ".join(str(code) for code in codes))
    log("run less the ideal model (ps): " + " ".join(f"{(ours - theirs) * 1e12:.1f}"
                                                    for ours, theirs in zip(errors, ideal)))
    gain_error, offset, rms = dtc_fit(errors, ideal, codes)
    show({"dtc_range_err_pct": 100 * gain_error, "fit_offset_ps": offset * 1e12, "fit_rms_ps": rms * 1e12,
          "fit_cycles": len(errors) - FIT_FROM, "model_cpu_s": model_cpu + ideal_cpu + schedule_cpu})



def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError, RuntimeError, OSError, subprocess.CalledProcessError) as error:
        log(f"loop: {error}")
        sys.exit(1)
