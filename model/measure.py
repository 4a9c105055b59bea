"""Block figures for the loop model, measured on transistors at one corner."""

import json
import math
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench"
sys.path.insert(0, str(BENCH))
import spicerun  # noqa: E402
from waveform import check, crossings, delay_after, level_at, mean_between, threshold  # noqa: E402

F_REF = 26e6
WORD = 1 << 20
# modulus and fraction by channel
CHANNELS = {"491.52": (18, 948558), "614.4": (23, 661409), "737.28": (28, 374261)}
VCTRL_MIN, VCTRL_MAX = 0.20, 0.45
BANDS = 32

NOTE = ("simulated small-signal sensitivities and device noise densities (.noise at bias points, and "
        "phase shifts from charge kicks in a noiseless transient); ngspice's devices are silent in "
        "transient, so no figure here is a noise measurement")


class MeasureError(ValueError):
    pass


# ---- decks --------------------------------------------------------------------------------------

def fill(template, includes, params):
    """Deck text from a testbench: include names swapped for paths, and .param values replaced.

    Every include name and every parameter given must appear in the testbench exactly once, so a
    renamed parameter fails here rather than silently running the default.
    """
    text = Path(template).read_text()
    for name, path in includes.items():
        pattern = re.compile(rf"^\.include\s+{re.escape(name)}\s*$", re.M | re.I)
        if len(pattern.findall(text)) != 1:
            raise MeasureError(f"{Path(template).name}: no single '.include {name}' line")
        text = pattern.sub(lambda _: f".include {path}", text)
    for name, value in params.items():
        pattern = re.compile(rf"^(\.param\s+(?:.*\s)?){re.escape(name)}=\S+", re.M | re.I)
        if len(pattern.findall(text)) != 1:
            raise MeasureError(f"{Path(template).name}: no single .param {name}")
        text = pattern.sub(lambda match: f"{match.group(1)}{name}={format_value(value)}", text)
    return text


def format_value(value):
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise MeasureError(f"parameter value {value}")
        return f"{value:.9g}"
    return str(value)


# ---- waveforms ----------------------------------------------------------------------------------

def frequency(edges, skip=1, periods=2, spread=0.02):
    """Frequency over the last whole periods of a list of rising edges.

    The first skip edges belong to the start and are never used, and the periods used must agree
    within spread, or the ring has not settled.
    """
    if len(edges) < skip + periods + 1:
        raise MeasureError(f"{len(edges)} rising edges, {skip + periods + 1} needed: "
                           "the run is too short or the ring did not start")
    window = edges[-(periods + 1):]
    lengths = [later - earlier for earlier, later in zip(window, window[1:])]
    if max(lengths) > (1 + spread) * min(lengths):
        raise MeasureError(f"periods from {min(lengths):.4g} to {max(lengths):.4g} s: not settled")
    return periods / (window[-1] - window[0])


def line_fit(xs, ys):
    """Slope and intercept of the least-squares line through the points."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise MeasureError("a line needs at least two points")
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise MeasureError("a line through points at one abscissa")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


# ---- bands ----------------------------------------------------------------------------------------

# Each VCO run lasts SKIP + PERIODS + 1.5 periods of a floor under every corner's frequency, as in
# the VCO bench, so a band slower than its floor shows too few edges and fails.
FLOOR_HZ, FLOOR_SPAN, FLOOR_TUNE = 310e6, 27.0, 0.5
SKIP, PERIODS = 1, 2


def floor_period(band, vctrl):
    return 1 / (FLOOR_HZ * (1 + band / FLOOR_SPAN) * (1 + FLOOR_TUNE * (vctrl - VCTRL_MIN)))


def band_search(frequency_at, target, width=5):
    """Band that a binary search picks, and the bands it visits on the way.

    Each step sets the next bit and keeps it while the band runs slow of the target, so the search
    ends on the highest band below the target (or band 0). frequency_at(band) gives the frequency
    at the preset voltage.
    """
    code, visited = 0, []
    for bit in range(width - 1, -1, -1):
        trial = code | 1 << bit
        hertz = frequency_at(trial)
        visited.append((trial, hertz))
        if hertz < target:
            code = trial
    return code, visited


def interpolate(xs, ys, x):
    """Piecewise-linear value at x through sorted points, extended by the end segments."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise MeasureError("interpolation needs at least two points")
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise MeasureError(f"abscissas {xs} do not increase")
    index = 1
    while index < len(xs) - 1 and x > xs[index]:
        index += 1
    x0, x1, y0, y1 = xs[index - 1], xs[index], ys[index - 1], ys[index]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def lock_vctrl(points, target):
    """Control voltage at which a band's measured points [(vctrl, Hz), ...] reach target."""
    points = sorted(points)
    freqs = [hertz for _, hertz in points]
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise MeasureError(f"frequency does not rise with vctrl: {points}")
    return interpolate(freqs, [vctrl for vctrl, _ in points], target)


def local_gain(points, vctrl):
    """Slope of the segment of a band's points [(vctrl, Hz), ...] that holds vctrl (end segments
    beyond the ends)."""
    points = sorted(points)
    if len(points) < 2:
        raise MeasureError("a gain needs two points")
    index = 1
    while index < len(points) - 1 and vctrl > points[index][0]:
        index += 1
    (v0, f0), (v1, f1) = points[index - 1], points[index]
    return (f1 - f0) / (v1 - v0)


def band_table(points, vctrl_ref):
    """BAND_F0 and BAND_KV for every band from the measured points {band: {vctrl: Hz}}.

    F0 is the point at vctrl_ref and KV the slope from there to the next point above, where the
    bands lock (the ring tunes faster at the top of the range). Bands without a point at vctrl_ref
    take F0 by interpolation in the band code, and bands without a point above it take KV as the
    ratio KV/F0 of the bands that have it, interpolated between them and held beyond the outermost.
    """
    f0 = {band: pairs[vctrl_ref] for band, pairs in points.items() if vctrl_ref in pairs}
    kv = {}
    for band, pairs in points.items():
        above = sorted(v for v in pairs if v > vctrl_ref)
        if band in f0 and above:
            kv[band] = (pairs[above[0]] - f0[band]) / (above[0] - vctrl_ref)
    if len(f0) < 2:
        raise MeasureError(f"{len(f0)} bands measured at {vctrl_ref} V, two needed")
    if not kv:
        raise MeasureError(f"no band measured at {vctrl_ref} V and above")
    codes = sorted(f0)
    table_f0 = [f0[band] if band in f0 else interpolate(codes, [f0[c] for c in codes], band)
                for band in range(BANDS)]
    ratio_codes = sorted(band for band in kv if band in f0)
    if not ratio_codes:
        raise MeasureError("no band has both F0 and KV")
    ratios = [kv[band] / f0[band] for band in ratio_codes]
    table_kv = []
    for band in range(BANDS):
        if band in kv:
            table_kv.append(kv[band])
        elif len(ratio_codes) == 1 or band <= ratio_codes[0] or band >= ratio_codes[-1]:
            nearest = min(range(len(ratio_codes)), key=lambda k: abs(ratio_codes[k] - band))
            table_kv.append(ratios[nearest] * table_f0[band])
        else:
            table_kv.append(interpolate(ratio_codes, ratios, band) * table_f0[band])
    return table_f0, table_kv, [band in f0 for band in range(BANDS)], [band in kv for band in range(BANDS)]


# ---- bands that band search can select ----------------------------------------------------------------

COUNT_CYCLES = 64
GAIN_STEP = 0.010
LOCK_TOLERANCE = 0.003
LOCK_ROUNDS = 4


def count_window(n, fraction):
    """Frequency ratios to the target between which band search's count can read either way.

    The search counts divider edges at modulus n over 64 reference cycles and calls a band fast above
    T = 64 (n + F) / n edges. A ring at f counts floor or ceil of 64 f / (n fref), depending on its
    phase against the window, so a band can read fast above floor(T) / T of the target and slow
    below (floor(T) + 1) / T."""
    if not isinstance(n, int) or not isinstance(fraction, int) or n < 1 or not 0 <= fraction < WORD:
        raise MeasureError(f"no channel word N = {n}, F = {fraction}")
    threshold = COUNT_CYCLES * (n * WORD + fraction) / (n * WORD)
    whole = math.floor(threshold)
    return whole / threshold, (whole + 1) / threshold


def search_outcome(band, frequency_at, target, window):
    """Whether band search can end on a band, and the reason in words.

    The search ends on band b after reading b slow and b + 1 fast. Band 0 needs only band 1 fast,
    because band 0 itself is never tried, and band 31 needs only itself slow."""
    low, high = window
    if band > 0:
        ratio = frequency_at(band) / target
        if not ratio < high:
            return False, f"always reads fast, {100 * (ratio - 1):+.2f} % at vpre against {100 * (high - 1):+.2f} %"
    if band < BANDS - 1:
        ratio = frequency_at(band + 1) / target
        if band > 0 and not frequency_at(band + 1) > frequency_at(band):
            raise MeasureError(f"band {band + 1} does not run faster than band {band} at vpre")
        if not ratio > low:
            return False, (f"band {band + 1} always reads slow, {100 * (ratio - 1):+.2f} % at vpre against "
                           f"{100 * (low - 1):+.2f} %")
    return True, "selectable"


def selectable_bands(frequency_at, target, window, start):
    """Every band that band search can end on, walking out from the band that an exact comparison
    picks (start), and the first band either side that it cannot end on, with the reason.

    frequency_at(band) gives the band's frequency at vpre and must rise with the band. Returns
    ([band, ...], {band: reason}) for the bands examined."""
    if not 0 <= start < BANDS:
        raise MeasureError(f"band {start} outside 0 to {BANDS - 1}")
    seen = {}
    ok, reason = search_outcome(start, frequency_at, target, window)
    if not ok:
        raise MeasureError(f"band {start} from the search cannot be selected: {reason}")
    chosen = [start]
    for direction in (-1, 1):
        band = start + direction
        while 0 <= band < BANDS:
            ok, reason = search_outcome(band, frequency_at, target, window)
            if not ok:
                seen[band] = reason
                break
            chosen.append(band)
            band += direction
    return sorted(chosen), seen


def lock_point(frequencies_at, target, estimate, step=GAIN_STEP, tolerance=LOCK_TOLERANCE, rounds=LOCK_ROUNDS,
               low=VCTRL_MIN, high=VCTRL_MAX):
    """Lock voltage of a band and its gain over a pair of points step either side of it.

    frequencies_at([v1, v2]) gives the band's frequencies there. Each round centres the pair, on a
    1 mV grid held inside the control range, on the lock voltage that the last pair gave, until that
    lies within tolerance of the centre. A band that needs a control voltage outside the range shows
    it from the pair at the range's end. Returns (vctrl, gain, centre, [[v, Hz], ...])."""
    centre, measured = None, []
    for _ in range(rounds):
        wanted = round(min(max(estimate, low), high), 3)
        if wanted == centre:
            break
        centre = wanted
        below, above = frequencies_at([centre - step, centre + step])
        measured += [[centre - step, below], [centre + step, above]]
        gain = (above - below) / (2 * step)
        if not gain > 0:
            raise MeasureError(f"frequency does not rise over {centre - step:.3f} to {centre + step:.3f} V")
        estimate = centre - step + (target - below) / gain
        if abs(estimate - centre) <= tolerance:
            return estimate, gain, centre, measured
    if centre in (round(low, 3), round(high, 3)) and not low <= estimate <= high:
        return estimate, gain, centre, measured
    raise MeasureError(f"no lock voltage within {tolerance * 1e3:.0f} mV of a pair's centre in {rounds} rounds "
                       f"(last {estimate:.4f} V against {centre:.3f} V)")


# ---- pump, PFD, divider, bias -------------------------------------------------------------------------

PUMP_POINTS = ("low", "mid", "high")
PUMP_KEYS = (["vpre_v", "vdd_v", "r1_ohm", "c1_f", "c2_f", "idn_code0", "idn_code31", "iup_trim15", "iup_trim17"]
             + [f"{kind}_{tag}" for tag in PUMP_POINTS for kind in ("iup", "idn")])
ICP_CODE, TRIM_CODE = 5, 16


def mismatch(up, down):
    """(up - down) over their mean."""
    if not up > 0 or not down > 0:
        raise MeasureError(f"pump currents must be positive (up {up}, down {down})")
    return (up - down) / (0.5 * (up + down))


def worst_signed(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to pick a worst from")
    return max(values, key=abs)


def pump_figures(found):
    figures = {
        "VPRE": found["vpre_v"],
        "R1": found["r1_ohm"],
        "C1": found["c1_f"],
        "C2": found["c2_f"],
        "ICP_STEP": (found["idn_code31"] - found["idn_code0"]) / 31,
        "TRIM_STEP": (found["iup_trim17"] - found["iup_trim15"]) / 2,
        "CP_MISMATCH": worst_signed(mismatch(found[f"iup_{tag}"], found[f"idn_{tag}"]) for tag in PUMP_POINTS),
        "ICP_NOMINAL": found["idn_mid"],
    }
    if not figures["ICP_STEP"] > 0 or not figures["TRIM_STEP"] > 0:
        raise MeasureError(f"pump steps must be positive: {figures['ICP_STEP']:.4g} A, {figures['TRIM_STEP']:.4g} A")
    return figures


def zero_crossing(xs, ys):
    """Abscissa where the points change sign, by linear interpolation between the two either side."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise MeasureError("a zero crossing needs at least two points")
    pairs = sorted(zip(xs, ys))
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if y0 == 0:
            return x0
        if (y0 < 0) != (y1 < 0):
            return x0 + (x1 - x0) * (-y0) / (y1 - y0)
    if pairs[-1][1] == 0:
        return pairs[-1][0]
    raise MeasureError(f"no sign change between {pairs[0][0]:.4g} and {pairs[-1][0]:.4g}")


def overlap_widths(times, up, down, level):
    """Time that up and down are both high, one entry a pulse pair."""
    up_rise, up_fall = crossings(times, up, level, True, "up"), crossings(times, up, level, False, "up")
    down_rise, down_fall = crossings(times, down, level, True, "dn"), crossings(times, down, level, False, "dn")
    widths = []
    for start in up_rise:
        near = [t for t in down_rise if abs(t - start) < 1e-9]
        if not near:
            continue
        both = max(start, near[0])
        ends = [t for t in up_fall + down_fall if t > both]
        if not ends:
            raise MeasureError(f"the pulse pair at {both:.6g} s never resets")
        widths.append(min(ends) - both)
    return widths


PFD_ALIGNED = 2
PFD_SKEWS = (-16e-12, -8e-12, -4e-12, -1e-12, 0.0, 0.5e-12, 1e-12, 4e-12)
PFD_START, PFD_CYCLE = 4e-9, 2e-9
# The pump pulse of a cycle lies between these times around its reference edge.
CHARGE_WINDOW = (-0.5e-9, 1.0e-9)


def pfd_figures(table, vdd, skews=PFD_SKEWS, aligned=PFD_ALIGNED, start=PFD_START, cycle=PFD_CYCLE):
    """Reset pulse, arbiter threshold and balance point from the skew sweep.

    Skews are divider edge less reference edge: lead must be high for a positive skew, and the net
    pump charge rises with the skew.
    """
    times, level = table["time"], vdd / 2
    count = aligned + len(skews)
    edges = [start + k * cycle for k in range(count)]
    refd = crossings(times, table["refd"], level, True, "refd")
    if len(refd) != count:
        raise MeasureError(f"{len(refd)} reference edges at the PFD, {count} expected")
    widths = overlap_widths(times, table["up"], table["dn"], level)
    if len(widths) < aligned:
        raise MeasureError(f"{len(widths)} reset pulses for {aligned} aligned cycles")
    reset = sum(widths[:aligned]) / aligned

    decisions, charges = [], []
    for k, skew in enumerate(skews, aligned):
        # lead is read just before the next pair of edges
        decisions.append(level_at(times, table["lead"], edges[k] + cycle - 0.1e-9, "lead") > level)
        low, high = refd[k] + CHARGE_WINDOW[0], refd[k] + CHARGE_WINDOW[1]
        charges.append(mean_between(times, table["ic"], low, high, "pump current") * (high - low))
    slope = line_fit(list(skews), charges)[0]
    if not slope > 0:
        raise MeasureError(f"net pump charge falls with the skew ({slope:.3g} C/s): UP and DN swapped")
    return {
        "PFD_RESET": reset,
        "ARBITER_OFFSET": threshold(list(skews), decisions),
        "BALANCE_OFFSET": zero_crossing(list(skews), charges),
        "LEAD_SIGN": 1,
        "pfd_charge": charges,
        "pfd_skews": list(skews),
    }


def settle_time(times, values, start, tolerance):
    """Time after start from which a trace stays within tolerance (a fraction) of its last value."""
    check(times, values, "settling trace")
    final = values[-1]
    band = abs(final) * tolerance
    if not band > 0:
        raise MeasureError("the trace ends at zero, so it has no settling band")
    last_out = None
    for index, value in enumerate(values):
        if abs(value - final) > band:
            last_out = index
    if last_out is None:
        return 0.0
    if last_out + 1 >= len(times):
        raise MeasureError("the trace never settles")
    return max(0.0, times[last_out + 1] - start)


# ---- DTC ------------------------------------------------------------------------------------------

DTC_SEED = 1
DTC_POLE = 300.0
# first two gains by process, bracketing the trims of the settling runs
DTC_GAINS = {"tt": (128, 160), "ss": (128, 160), "ff": (128, 160)}
TAPS, FINE = 16, 32


def line_model(points, pole=DTC_POLE):
    """a and b of delay = a + b / (pole - gain), least squares through {gain: delay}."""
    if len(points) < 2:
        raise MeasureError(f"the line model needs two gains, not {len(points)}")
    slope, intercept = line_fit([1 / (pole - gain) for gain in points], list(points.values()))
    if not slope > 0:
        raise MeasureError(f"the delay does not lengthen with the gain code: {sorted(points.items())}")
    return intercept, slope


def trim_gain(points, aim, pole=DTC_POLE):
    """Gain code whose delay comes nearest aim on the line model."""
    a, b = line_model(points, pole)
    if not aim > a:
        raise MeasureError(f"no gain code reaches {aim:.4g} s (fixed part {a:.4g} s)")
    gain = round(pole - b / (aim - a))
    if not 0 <= gain <= 255:
        raise MeasureError(f"{aim:.4g} s needs gain code {gain}")
    return gain


def reach_gain(points, aim, pole=DTC_POLE):
    """Gain code for aim on the line model, held at the top code where the line needs more."""
    a, b = line_model(points, pole)
    if not aim > a:
        raise MeasureError(f"no gain code reaches {aim:.4g} s (fixed part {a:.4g} s)")
    gain = round(pole - b / (aim - a))
    if gain < 0:
        raise MeasureError(f"{aim:.4g} s needs gain code {gain}")
    return min(gain, 255)


def fit_error(points, pole=DTC_POLE):
    """Largest departure of the measured cells from the line model, as a share of the cell."""
    a, b = line_model(points, pole)
    return max(abs(a + b / (pole - gain) - cell) / cell for gain, cell in points.items())


def code_cell(record):
    """Mean cell between tap 0 and tap 15, the cells that the codes use. Cell 16 drives only the
    retime clock and runs about 7 ps short at tt, so it is left out."""
    return (record[f"tap{TAPS - 1}"] - record["tap0"]) / (TAPS - 1)


def dtc_transfer(first, second):
    """Cell, tap errors, fine ratio and offset from the records of code 0 and code 511.

    A record holds each node's rising edge time after its reference edge (tap0 to tap16, fin, out).
    Tap errors are tap k less k mean cells from tap 0.
    """
    for name in [f"tap{k}" for k in range(TAPS + 1)] + ["fin", "out"]:
        if name not in first or name not in second:
            raise MeasureError(f"edge record lacks {name}")
    taps = [first[f"tap{k}"] for k in range(TAPS + 1)]
    if any(b <= a for a, b in zip(taps, taps[1:])):
        raise MeasureError("taps do not follow each other along the line")
    cell = code_cell(first)
    fine0 = first["out"] - first["fin"]
    fine31 = second["out"] - second["fin"]
    full_scale = (fine31 - fine0) * FINE / (FINE - 1)
    if not full_scale > 0:
        raise MeasureError(f"fine stage full scale {full_scale:.4g} s is not positive")
    return {
        "line": taps[TAPS] - taps[0],
        "cell": cell,
        "tap_err": [taps[k] - taps[0] - k * cell for k in range(TAPS)],
        "fine_ratio": full_scale / cell,
        "offset": first["out"],
        "range": second["out"] - first["out"],
        "pointer_spread": abs((second["fin"] - second[f"tap{TAPS - 1}"]) - (first["fin"] - first["tap0"])),
    }


def cell_table(points, trim, pole=DTC_POLE):
    """Mean cell delay at every gain code from {gain: cell}, and the tangent at the trim code (value
    at code 0, slope)."""
    a, b = line_model(points, pole)
    table = [a + b / (pole - gain) for gain in range(256)]
    slope = b / (pole - trim) ** 2
    return table, table[trim] - slope * trim, slope


# ---- impulse sensitivity ----------------------------------------------------------------------------

KICKS = 20
KICK_SPACING = 3
KICK_FIRST = 5
KICK_SETTLE = 1.5
KICK_WIDTH, KICK_RISE = 10e-12, 2e-12
# kick charge as a share of the charge that the ring draws from its supply in one period
KICK_SHARE = 0.002
NOISE_PHASES = 8


def kick_times(period, kicks=KICKS, spacing=KICK_SPACING, first=KICK_FIRST):
    """Kick times that step through the cycle by 1/kicks of a period from one kick to the next."""
    return [(first + k * spacing + k / kicks) * period for k in range(kicks)]


def kick_shifts(edges, kicks, settle):
    """Pooled period and the shift of the edges that each kick causes (positive: later).

    The edges are split into windows between kicks, leaving out those within settle after a kick.
    All windows share one period, and each has its own offset, so a kick's shift is the offset of
    the window after it less the one before it.
    """
    if not kicks:
        raise MeasureError("no kicks")
    if any(b <= a for a, b in zip(kicks, kicks[1:])):
        raise MeasureError("kick times do not increase")
    bounds = [-math.inf] + list(kicks)
    windows = []
    for k in range(len(kicks) + 1):
        low = bounds[k] + (settle if k else 0.0)
        high = kicks[k] if k < len(kicks) else math.inf
        members = [(index, edge) for index, edge in enumerate(edges) if low <= edge < high]
        if not members:
            raise MeasureError(f"no edge between kick {k - 1} and kick {k}: the kicks are too close")
        windows.append(members)
    numerator = denominator = 0.0
    for members in windows:
        mean_index = sum(i for i, _ in members) / len(members)
        mean_edge = sum(e for _, e in members) / len(members)
        numerator += sum((i - mean_index) * (e - mean_edge) for i, e in members)
        denominator += sum((i - mean_index) ** 2 for i, _ in members)
    if denominator == 0:
        raise MeasureError("no window holds two edges, so the period is unknown")
    period = numerator / denominator
    offsets = [sum(e - i * period for i, e in members) / len(members) for members in windows]
    return period, [later - earlier for earlier, later in zip(offsets, offsets[1:])]


def kick_phases(kicks, reference_edges, period):
    """Each kick's time after the last rising crossing of the kicked node before it, in periods."""
    phases = []
    for kick in kicks:
        before = [edge for edge in reference_edges if edge <= kick]
        if not before:
            raise MeasureError(f"no crossing of the kicked node before the kick at {kick:.6g} s")
        phases.append(((kick - before[-1]) / period) % 1.0)
    return phases


def isf_rms(phases, sensitivities):
    """Root mean square of a sensitivity over the cycle, trapezoids over the phases sorted and wrapped."""
    if len(phases) != len(sensitivities) or len(phases) < 2:
        raise MeasureError("the ISF needs at least two phases with one value each")
    pairs = sorted(zip(phases, sensitivities))
    pairs.append((pairs[0][0] + 1.0, pairs[0][1]))
    area = sum((p1 - p0) * (s0 * s0 + s1 * s1) / 2 for (p0, s0), (p1, s1) in zip(pairs, pairs[1:]))
    return math.sqrt(area)


# ---- runs ---------------------------------------------------------------------------------------

# MEASURE_PROCESSES (for example 1) narrows a hand run beside other simulations
PROCESSES = int(os.environ.get("MEASURE_PROCESSES", 2))


def read_noise(path):
    """Frequencies and one-sided densities (squared, per hertz) from a spectrum that ngspice wrote."""
    table = spicerun.read_table(path, ["density"])
    return table["time"], [value * value for value in table["density"]]


class Session:
    """One corner's runs, at most PROCESSES ngspice processes at a time, with their CPU seconds.

    Any thread may simulate, and the slots hold the count of ngspice processes. Work handed to the
    pool never waits on other work in the pool.
    """

    def __init__(self, header, netlist, folder, corner):
        self.header, self.netlist, self.folder, self.corner = Path(header), Path(netlist), Path(folder), corner
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = dtc_bench().read_vdd(self.header)
        self.cpu = {}
        self.guard = threading.Lock()
        self.slots = threading.BoundedSemaphore(PROCESSES)
        self.runs = ThreadPoolExecutor(max_workers=8)
        self.points = {}

    def includes(self):
        return {"header.spice": self.header, "cells.spice": self.netlist, "drive.sp": BENCH / "behav" / "drive.sp"}

    def deck(self, testbench, params, outputs=()):
        template = BENCH / f"tb_model_{testbench}.sp"
        wanted = {name: path for name, path in self.includes().items()
                  if re.search(rf"^\.include\s+{re.escape(name)}\s*$", template.read_text(), re.M)}
        text = fill(template, wanted, params)
        for old, new in outputs:
            if f"wrdata {old} " not in text:
                raise MeasureError(f"{template.name} writes no {old}")
            text = text.replace(f"wrdata {old} ", f"wrdata {new} ")
        return text

    def simulate(self, name, text, minutes=30):
        with self.slots:
            log, cpu = spicerun.run(text, self.folder, name, minutes=minutes)
        with self.guard:
            self.cpu[name] = self.cpu.get(name, 0.0) + cpu
        return log

    def run(self, name, testbench, params, outputs=(), minutes=30):
        return self.simulate(name, self.deck(testbench, params, outputs), minutes)

    def simulate_tried(self, name, text, option_sets):
        """Run a deck under each set of options in turn while it stops on the time step. The deck's
        first .option line is the one replaced, and each stopped run's log is kept as NAME-K.log."""
        first = re.search(r"^\.option .*$", text, re.M)
        if not first:
            raise MeasureError(f"{name} has no .option line")
        for attempt, options in enumerate(option_sets):
            try:
                return self.simulate(name, text.replace(first.group(0), f".option {options}"))
            except spicerun.SpiceError as error:
                log = self.folder / f"{name}.log"
                said = str(error) + (log.read_text() if log.exists() else "")
                if "timestep too small" not in said.lower() or attempt + 1 == len(option_sets):
                    raise
                log.rename(self.folder / f"{name}-{attempt}.log")

    # VCO points, each run once however many ask for it
    def request(self, band, vctrl):
        key = (band, round(vctrl, 4))
        with self.guard:
            if key not in self.points:
                self.points[key] = self.runs.submit(self.vco_point, band, vctrl)
            return self.points[key]

    def point(self, band, vctrl):
        return self.request(band, vctrl).result()

    def vco_point(self, band, vctrl):
        period = floor_period(band, vctrl)
        name = f"vco_b{band}_v{vctrl:.4f}"
        text = self.deck("vco", {"band": band, "vctrl": vctrl, "tstep": period / 50,
                                 "tstop": (SKIP + PERIODS + 1.5) * period}, [("vco.txt", f"{name}.txt")])
        # A point that stops on the time step runs again under the VCO bench's later integration
        # settings, which it needed at -40 C.
        self.simulate_tried(name, text, VCO_OPTIONS)
        table = spicerun.read_table(self.folder / f"{name}.txt", ["outp", "ivco"])
        edges = crossings(table["time"], table["outp"], self.vdd / 2, True, "outp")
        try:
            hertz = frequency(edges, SKIP, PERIODS)
        except MeasureError as error:
            raise MeasureError(f"band {band} at {vctrl:.3f} V: {error}") from None
        window = edges[-(PERIODS + 1)], edges[-1]
        current = -mean_between(table["time"], table["ivco"], *window, "VCO supply")
        return hertz, current


def dtc_bench():
    import dtc
    return dtc


def vco_options():
    import vco
    return vco.OPTIONS


VCO_OPTIONS = vco_options()


def measure_pump(session):
    log = session.run("pump", "pump", {"icp": ICP_CODE, "trim": TRIM_CODE, "vlow": VCTRL_MIN, "vhigh": VCTRL_MAX})
    found = spicerun.values(log, PUMP_KEYS)
    figures = pump_figures(found)
    noise = {}
    for key in ("cp_on", "cp_off", "lf"):
        noise["frequencies"], noise[key] = read_noise(session.folder / f"noise_{key}.txt")
    return figures, noise


def measure_bias(session):
    """Bias start from a cold supply ramp, times counted from the start of the ramp.

    The SV model raises ok BIAS_SETTLE after enable, so it takes the later of the pump bias within
    2 % and the bias block's own ok."""
    ramp = 1e-6
    session.run("bias", "bias", {"tramp": ramp, "tstop": 4e-6})
    table = spicerun.read_table(session.folder / "bias.txt", ["en", "ok", "vpre", "icp", "idtc", "ivco"])
    return bias_figures(table, session.vdd)


def bias_figures(table, vdd):
    times = table["time"]
    ok = crossings(times, table["ok"], vdd / 2, True, "ok")
    if not ok:
        raise MeasureError("ok never rises on the supply ramp")
    current = settle_time(times, table["icp"], 0.0, 0.02)
    return {"BIAS_SETTLE": max(current, ok[0]), "BIAS_CURRENT_SETTLE": current, "BIAS_OK": ok[0],
            "VPRE_SETTLE": settle_time(times, table["vpre"], 0.0, 0.015)}


# Step control of the PFD deck, tried in order while a run stops on the time step. At ff, -40 C the
# deck stopped at xbias.enb, a static node, under trap at both charge tolerances.
PFD_OPTIONS = ("method=trap rshunt=1e10 chgtol=1e-17", "method=trap rshunt=1e10 chgtol=1e-18",
               "method=gear rshunt=1e10 chgtol=1e-18")


def measure_pfd(session, vpre):
    text = session.deck("pfd", {"icp": ICP_CODE, "trim": TRIM_CODE, "vctrl": vpre})
    session.simulate_tried("pfd", text, PFD_OPTIONS)
    table = spicerun.read_table(session.folder / "pfd.txt", ["refd", "div", "up", "dn", "lead", "ic"])
    return pfd_figures(table, session.vdd)


def measure_div(session):
    n, word = CHANNELS["737.28"]
    fvco = F_REF * (n + word / WORD)
    modulus, release = 16, 0.5e-9
    session.run("div", "div", {"fvco": fvco, "modulus": modulus, "trel": release,
                               "tstop": release + (modulus + 2) / fvco})
    table = spicerun.read_table(session.folder / "div.txt", ["in", "out"])
    inputs = crossings(table["time"], table["in"], session.vdd / 2, True, "mmd input")
    outputs = crossings(table["time"], table["out"], session.vdd / 2, True, "mmd output")
    # the first edge out of reset comes early, so the delay is read on the second
    if len(outputs) < 2:
        raise MeasureError(f"{len(outputs)} divider edges, 2 needed")
    return {"DIV_DELAY": delay_after(inputs, outputs)[1]}


PROBE_TAIL = 2.6e-9


def dtc_records(session, name, gain, edges, full_tail=False):
    """Edge records of a DTC run at one gain over its first edges (codes 0, then 511)."""
    dtc = dtc_bench()
    stop = dtc.stop_after(edges, PROBE_TAIL if gain <= 200 and not full_tail else dtc.PROBE_STOP)
    for klu in (True, False):
        text = dtc.deck(session.header, session.netlist, DTC_SEED, f"{name}.txt", gain, stop, klu)
        try:
            session.simulate(name, text, minutes=30)
            break
        except spicerun.SpiceError:
            # as in the DTC bench, an operating point that fails under KLU runs once more without it
            log = session.folder / f"{name}.log"
            if not klu or not log.exists() or dtc.OP_FAILED not in log.read_text():
                raise
            log.rename(session.folder / f"{name}-klu.log")
    table = spicerun.read_table(session.folder / f"{name}.txt", dtc.WAVE_COLUMNS)
    found = {node: dtc.rising_edges(table["time"], table[node], session.vdd / 2) for node in dtc.WAVE_COLUMNS}
    return dtc.edge_record(found.pop("ref"), found, dtc.SWEEP[:edges])


def channel_aim(name):
    """Cell that puts sixteen cells at the channel's period less one code step."""
    n, word = CHANNELS[name]
    return 1 / (F_REF * (n + word / WORD)) * 511 / 512 / TAPS


def measure_dtc(session):
    """Cells at two probe gains, the trim for one 737.28 MHz period, the transfer there, the cell at
    the gain that one 491.52 MHz period needs, and the noise at the trim.

    The aim is sixteen cells to the period less one code step, which the range from code 0 to 511
    spans when the fine full scale equals a cell.
    """
    process = session.corner if session.corner in DTC_GAINS else "tt"
    aim = channel_aim("737.28")
    probes = list(session.runs.map(lambda gain: (gain, dtc_records(session, f"dtc_probe{gain}", gain, 1)[0]),
                                   DTC_GAINS[process]))
    cells = {gain: code_cell(record) for gain, record in probes}
    lines = {gain: record[f"tap{TAPS}"] - record["tap0"] for gain, record in probes}
    trim = trim_gain(cells, aim)

    # The slowest channel needs 1.5 times the trim's cell, far up the curve from the probes, so the
    # curve is probed there as well rather than extrapolated.
    wide = reach_gain(cells, channel_aim("491.52"))
    transfer_job = session.runs.submit(dtc_records, session, f"dtc_gain{trim}", trim, 2)
    wide_job = None
    if wide not in cells and wide != trim:
        wide_job = session.runs.submit(dtc_records, session, f"dtc_probe{wide}", wide, 1, True)
    first, second = transfer_job.result()
    transfer = dtc_transfer(first, second)
    cells[trim], lines[trim] = transfer["cell"], transfer["line"]
    if wide_job is not None:
        record = wide_job.result()[0]
        cells[wide], lines[wide] = code_cell(record), record[f"tap{TAPS}"] - record["tap0"]
    table, at_zero, slope = cell_table(cells, trim)
    figures = {
        "DTC_CELL": table,
        "DTC_CELL_AT_GAIN0": at_zero,
        "DTC_CELL_SLOPE": slope,
        "DTC_FINE_RATIO": transfer["fine_ratio"],
        "DTC_TAP_ERR": transfer["tap_err"],
        "DTC_OFFSET": transfer["offset"],
        "DTC_TRIM_GAIN": trim,
        "DTC_TRIM_AIM": aim,
        "DTC_WIDE_GAIN": wide,
        "DTC_FIT_ERROR": fit_error(cells),
        "DTC_RANGE": transfer["range"],
        "DTC_CELLS": {str(gain): cell for gain, cell in sorted(cells.items())},
        "DTC_LINE": {str(gain): line for gain, line in sorted(lines.items())},
        "DTC_POINTER_SPREAD": transfer["pointer_spread"],
        "DTC_SEED": DTC_SEED,
    }

    log = session.runs.submit(session.run, "dtcnoise", "dtcnoise",
                              {"gain": trim, "vramp": session.vdd / 2}).result()
    found = spicerun.values(log, ["cell_a", "cell_gm_a_per_v", "vbn_v"])
    noise = {"dtc_cell_current": found["cell_a"], "dtc_cell_gm": found["cell_gm_a_per_v"]}
    for key in ("cell", "vbn"):
        _, noise[f"dtc_{key}"] = read_noise(session.folder / f"noise_dtc_{key}.txt")
    return figures, noise


def band_plan(searches, vpre):
    """Points beyond the search: the band that each search picks and the one above it, at vpre and
    at the top of the control range.

    The loop locks above vpre in the band picked, or below vpre in the band above where the divider
    count of band search rounds a band just over the target down to it, so these are the two bands
    whose gains the model and the loop rows read. Other bands take KV by interpolation."""
    wanted = set()
    for band, _ in searches.values():
        for member in (band, band + 1):
            if 0 <= member < BANDS:
                wanted |= {(member, vpre), (member, VCTRL_MAX)}
    return wanted


def band_lock(session, band, target, estimate):
    """Lock point of one band, or the reason it cannot lock inside the control range."""
    def frequencies_at(levels):
        jobs = [session.request(band, level) for level in levels]
        return [job.result()[0] for job in jobs]

    vctrl, gain, centre, points = lock_point(frequencies_at, target, estimate)
    entry = {"vctrl": vctrl, "kv": gain, "centre": centre, "points": points}
    if not VCTRL_MIN <= vctrl <= VCTRL_MAX:
        entry["reason"] = f"needs {vctrl:.3f} V, outside {VCTRL_MIN:.2f} to {VCTRL_MAX:.2f} V"
    return entry


def channel_bands(session, vpre, name, start, table_kv):
    """Every band that band search can select for a channel, each with its lock point."""
    n, word = CHANNELS[name]
    target = F_REF * (n + word / WORD)
    window = count_window(n, word)
    at_vpre = lambda band: session.point(band, vpre)[0]  # noqa: E731
    chosen, others = selectable_bands(at_vpre, target, window, start)
    bands = []
    for band in chosen:
        f_vpre = at_vpre(band)
        entry = {"band": band, "f_vpre_hz": f_vpre, "selectable": True}
        entry.update(band_lock(session, band, target, vpre + (target - f_vpre) / table_kv[band]))
        bands.append(entry)
    for band, reason in others.items():
        bands.append({"band": band, "f_vpre_hz": at_vpre(band), "selectable": False, "reason": reason})
    return {"window": list(window), "bands": sorted(bands, key=lambda entry: entry["band"])}


def measure_bands(session, vpre):
    """Band search at vpre for each channel, the bands in use at two control voltages for the SV
    model's table, then the lock point of every band that band search can select."""
    searches = {}
    with ThreadPoolExecutor(max_workers=len(CHANNELS)) as chains:
        jobs = {name: chains.submit(band_search, lambda band: session.point(band, vpre)[0],
                                    F_REF * (n + word / WORD))
                for name, (n, word) in CHANNELS.items()}
        for name, job in jobs.items():
            searches[name] = job.result()

    for point in sorted(band_plan(searches, vpre)):
        session.request(*point)
    with session.guard:
        done = dict(session.points)
    points = {}
    # the keys are rounded, so points at vpre are filed under vpre itself
    for (band, vctrl), future in done.items():
        level = vpre if abs(vctrl - vpre) < 1e-4 else vctrl
        points.setdefault(band, {})[level] = future.result()[0]
    table_f0, table_kv, f0_measured, kv_measured = band_table(points, vpre)

    with ThreadPoolExecutor(max_workers=len(CHANNELS)) as chains:
        jobs = {name: chains.submit(channel_bands, session, vpre, name, band, table_kv)
                for name, (band, _) in searches.items()}
        found = {name: job.result() for name, job in jobs.items()}

    channels = {}
    for name, (band, visited) in searches.items():
        n, word = CHANNELS[name]
        searched = next(entry for entry in found[name]["bands"] if entry["band"] == band)
        channels[name] = {
            "N": n, "F": word, "target_hz": F_REF * (n + word / WORD), "band": band,
            "search": [[code, hertz] for code, hertz in visited],
            "vctrl": searched["vctrl"], "kv": searched["kv"],
            "count_window": found[name]["window"], "bands": found[name]["bands"],
        }
    with session.guard:
        done = dict(session.points)
    figures = {
        "BAND_F0": table_f0, "BAND_KV": table_kv,
        "BAND_F0_MEASURED": f0_measured, "BAND_KV_MEASURED": kv_measured,
        "band_points": {},
        "channels": channels,
    }
    for (band, vctrl), future in sorted(done.items()):
        figures["band_points"].setdefault(str(band), []).append([vctrl, future.result()[0]])
    return figures


def measure_isf(session, band, vctrl, target):
    """Kicked run at one band and control voltage, and device noise into p1 at eight points of its cycle."""
    period = 1 / target
    _, current = session.point(band, session.vpre)
    charge = KICK_SHARE * current * period
    kicks = kick_times(period)
    params = {"band": band, "vctrl": vctrl, "tstep": period / 200,
              "tstop": kicks[-1] + (KICK_SPACING + 0.5) * period, "q": charge,
              "width": KICK_WIDTH, "rise": KICK_RISE}
    params.update({f"kick{k}": time for k, time in enumerate(kicks)})
    session.runs.submit(session.run, "isf", "isf", params, minutes=60).result()
    nodes = ["p1", "p2", "p3", "p4", "n1", "n2", "n3", "n4"]
    table = spicerun.read_table(session.folder / "isf.txt", ["outp"] + nodes)
    level = session.vdd / 2
    edges = crossings(table["time"], table["outp"], level, True, "outp")
    # drop the start, so the first window is the settled ring before the first kick
    edges = [edge for edge in edges if edge > (KICK_FIRST - 3) * period]
    centres = [kick + KICK_RISE + KICK_WIDTH / 2 for kick in kicks]
    measured, shifts = kick_shifts(edges, centres, KICK_SETTLE * period)
    p1_edges = crossings(table["time"], table["p1"], level, True, "p1")
    phases = kick_phases(centres, p1_edges, measured)
    isf = [shift / charge for shift in shifts]

    # ring held at points of one settled cycle, the last p1 crossing a period before the first kick
    start = [edge for edge in p1_edges if edge < kicks[0] - measured][-1]
    held = []
    for step in range(NOISE_PHASES):
        at = start + step * measured / NOISE_PHASES
        held.append({f"v{node}": level_at(table["time"], table[node], at, node) for node in nodes})
    jobs = [session.runs.submit(session.run, f"vconoise{step}", "vconoise",
                                dict(band=band, vctrl=vctrl, **levels),
                                [("noise_vco.txt", f"noise_vco{step}.txt")])
            for step, levels in enumerate(held)]
    node_noise, node_current = [], []
    for step, job in enumerate(jobs):
        log = job.result()
        node_current.append(spicerun.values(log, ["ip1_a"])["ip1_a"])
        _, density = read_noise(session.folder / f"noise_vco{step}.txt")
        node_noise.append(density)
    return {
        "vco_band": band, "vco_vctrl": vctrl, "vco_period": measured,
        "isf_charge": charge, "isf_phase": phases, "isf_shift": shifts, "isf": isf,
        "isf_rms": isf_rms(phases, isf),
        "vco_node_phase": [step / NOISE_PHASES for step in range(NOISE_PHASES)],
        "vco_node": node_noise, "vco_node_current": node_current,
    }


# ---- sources common to every stage ------------------------------------------------------------------

# Steps on vctrl and on the gate lines (V), and the periods of the windows around them. The lines
# behind the V-to-I settle within a few nanoseconds, so the window after the vctrl step starts later.
LINE_STEP = 0.005
LINE_HOLD = 1e-8
STEP_START, STEP_WINDOW, STEP_SETTLE, KV_SETTLE = 4, 8, 2, 10
# noise per device in the line deck, grouped by where it sits; the stages' own devices stay with the
# impulse sensitivity and are left out of the common part
COMMON_GROUPS = (
    ("ring stages", re.compile(r"^xvco\.xst")),
    ("bias block", re.compile(r"^xbias\.")),
    ("fixed current", re.compile(r"^xvco\.(nnibn|nna|nnb|npa|npb|rtail|npfix|rfix|npfm)$")),
    ("fixed-line diodes", re.compile(r"^xvco\.(nndf|nnmf|npdf)$")),
    ("fixed-line filters", re.compile(r"^xvco\.(rfn|rfp|nnbyn|npbyn|nnbyp|npbyp|nnbi|npbi)$")),
    ("band switches", re.compile(r"^xvco\.xsw\d")),
    ("V-to-I", re.compile(r"^xvco\.(nnvi\d?|rdeg\d?|nnsw\d?|npvq|npvm)$")),
    ("tuning diodes", re.compile(r"^xvco\.nndt$")),
    ("other loads", re.compile(r".")),
)
NOISE_PARTS = ("1overf", "corl", "id", "igb", "igbd", "igbs", "igd", "igs", "rd", "rg", "rs", "thermal")
LEG = re.compile(r"^N\w+\s+(tp|tn)\s+(g[pn]\d?)\s+(vdd|vss)\s+\S+\s+\S+\s+nfin=(\d+)", re.I | re.M)


def leg_fins(netlist):
    """Fins of the starving legs of one stage by gate line (gp, gp0 to gp4, gn, gn0 to gn4)."""
    text = Path(netlist).read_text()
    stage = re.search(r"^\.subckt\s+vco_stage\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not stage:
        raise MeasureError(f"{netlist} holds no vco_stage")
    fins = {}
    for _, gate, _, count in LEG.findall(stage.group(1)):
        gate = gate.lower()
        if gate in fins:
            raise MeasureError(f"vco_stage has two legs on {gate}")
        fins[gate] = int(count)
    wanted = {f"{kind}{bit}" for kind in ("gp", "gn") for bit in ("", "0", "1", "2", "3", "4")}
    if set(fins) != wanted:
        raise MeasureError(f"vco_stage legs on {sorted(fins)}, expected {sorted(wanted)}")
    return fins


def line_weights(fins, band, gain_n, gain_p, kv, gain_tn=0.0, gain_tp=0.0):
    """Each gate line's frequency gain over Kv, for the line deck.

    A step on every fixed nmos (pmos) line at once moves all four stages, so gain_n (gain_p) is the
    whole ring's gain. Legs in parallel share their drain and source and sit at one gate voltage, so
    each line takes its legs' share of the fins in use. Lines of bands that are off carry no weight.
    The tuning lines vtn and vtp each drive one leg a stage, so they take their own gains whole."""
    if not 0 <= band < BANDS:
        raise MeasureError(f"band {band} outside 0 to {BANDS - 1}")
    for value, name in ((gain_n, "nmos line gain"), (gain_p, "pmos line gain"), (gain_tn, "nmos tuning gain"),
                        (gain_tp, "pmos tuning gain"), (kv, "Kv")):
        if not math.isfinite(value):
            raise MeasureError(f"{name} {value}")
    if kv <= 0:
        raise MeasureError(f"Kv {kv} is not positive")
    weights = {}
    for kind, base, gain in (("n", "vbn", gain_n), ("p", "vbp", gain_p)):
        used = {base: fins[f"g{kind}"]}
        used.update({f"g{kind}{bit}": fins[f"g{kind}{bit}"] for bit in range(5) if band >> bit & 1})
        total = sum(used.values())
        weights[f"w{base}"] = gain * used[base] / total / kv
        for bit in range(5):
            line = f"g{kind}{bit}"
            weights[f"w{line}"] = gain * used[line] / total / kv if line in used else 0.0
    weights["wvtn"] = gain_tn / kv
    weights["wvtp"] = gain_tp / kv
    return weights


def window_frequency(edges, start, stop):
    """Frequency from the least-squares slope of the rising edges inside [start, stop)."""
    inside = [edge for edge in edges if start <= edge < stop]
    if len(inside) < 4:
        raise MeasureError(f"{len(inside)} edges from {start:.4g} to {stop:.4g} s, four needed")
    period, _ = line_fit(list(range(len(inside))), inside)
    if period <= 0:
        raise MeasureError("edges that do not advance")
    return 1 / period


def step_windows(step, period, settle, window=STEP_WINDOW):
    """Windows just before a step and after it settles, (start, stop) each."""
    return (step - window * period, step), (step + settle * period, step + (settle + window) * period)


def step_gain(edges, step, size, period, settle, window=STEP_WINDOW):
    """Frequency change over the step size, from windows just before the step and after it settles."""
    if size == 0:
        raise MeasureError("a step of zero")
    early, late = step_windows(step, period, settle, window)
    before = window_frequency(edges, *early)
    after = window_frequency(edges, *late)
    return (after - before) / size, before


STEP_LINES = ("vbn", "vbp", "vtn", "vtp")


def line_steps(table, step, period, settle, window=STEP_WINDOW):
    """Change of the mean of each line in the table (vbn, vbp, vtn, vtp) across a step, from the same
    windows as its frequency."""
    early, late = step_windows(step, period, settle, window)
    return {line: mean_between(table["time"], table[line], *late, line)
            - mean_between(table["time"], table[line], *early, line) for line in STEP_LINES if line in table}


def held_step(moved, line, size, spread=0.1):
    """The step that reached a held line; every other line must stay put."""
    others = [other for other in moved if other != line]
    if abs(moved[line] - size) > spread * abs(size) or any(abs(moved[other]) > spread * abs(size) for other in others):
        said = " and ".join(f"{name} by {moved[name] * 1e3:.3g} mV" for name in moved)
        raise MeasureError(f"a {size * 1e3:g} mV step on the {line} lines moved {said}: the hold failed")
    return moved[line]


def read_noise_raw(path):
    """Frequencies, output and input densities and each device's output density (squared, per hertz)
    from an ASCII raw file of a noise run with one summary a point."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} was not written")
    text = path.read_text()
    if "\nVariables:\n" not in text or "\nValues:\n" not in text:
        raise MeasureError(f"{path} is not an ASCII raw file")
    head, body = text.split("\nValues:\n", 1)
    names = []
    for line in head.split("\nVariables:\n", 1)[1].splitlines():
        parts = line.split()
        if len(parts) < 2 or not parts[0].isdigit() or int(parts[0]) != len(names):
            raise MeasureError(f"{path}: unreadable variable line {line[:80]!r}")
        names.append(parts[1].lower())
    try:
        numbers = [float(word) for word in body.split()]
    except ValueError:
        raise MeasureError(f"{path}: unreadable value") from None
    width = len(names) + 1
    if not numbers or len(numbers) % width:
        raise MeasureError(f"{path}: {len(numbers)} values for {len(names)} variables")
    rows = [numbers[start:start + width] for start in range(0, len(numbers), width)]
    if [row[0] for row in rows] != list(range(len(rows))):
        raise MeasureError(f"{path}: points out of order")
    columns = {name: [row[index + 1] for row in rows] for index, name in enumerate(names)}
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in columns:
            raise MeasureError(f"{path} holds no {name}")
    devices = {}
    for name, values in columns.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        device = name[len("onoise_"):]
        if "_" in device and device.rsplit("_", 1)[1] in NOISE_PARTS:
            continue
        devices[device.split(".", 1)[1] if re.match(r"^[nr]\.", device) else device] = [v * v for v in values]
    total = [v * v for v in columns["onoise_spectrum"]]
    summed = [sum(column) for column in zip(*devices.values())] if devices else [0.0] * len(total)
    if any(abs(a - b) > 1e-3 * b for a, b in zip(summed, total)):
        raise MeasureError(f"{path}: device densities do not add up to the output density")
    return (columns["frequency"], total, [v * v for v in columns["inoise_spectrum"]], devices)


def common_groups(devices):
    """Device densities summed by group (COMMON_GROUPS), each device in the first group it matches."""
    groups = {name: None for name, _ in COMMON_GROUPS}
    for device, density in devices.items():
        name = next(name for name, pattern in COMMON_GROUPS if pattern.search(device))
        old = groups[name]
        groups[name] = density if old is None else [a + b for a, b in zip(old, density)]
    return {name: density for name, density in groups.items() if density is not None}


def line_agreement(output, referred, spread=0.25):
    """Gain from vctrl to the weighted lines, from the line deck's output and input-referred noise.

    The lines' step gains over Kv make it one when they agree with the vctrl step, so a gain outside
    1 -+ spread means that a step or a hold went wrong."""
    if not (output > 0 and referred > 0 and math.isfinite(output) and math.isfinite(referred)):
        raise MeasureError(f"line deck noise {output!r} out and {referred!r} referred to vctrl")
    gain = math.sqrt(output / referred)
    if abs(gain - 1) > spread:
        raise MeasureError(f"the lines' step gains give {gain:.3f} of the Kv from the vctrl step")
    return gain


def measure_common(session, band, vctrl, target):
    """Gains of vctrl and of the four gate-line groups from voltage steps, then the noise of every
    device outside the stages on the lines, referred to vctrl through those gains."""
    period = 1 / target
    tkv = (STEP_START + STEP_WINDOW) * period
    gap = (STEP_SETTLE + STEP_WINDOW) * period
    tn, tp, ttn, ttp = (tkv + k * gap for k in range(4))
    held = {"band": band, "vctrl": vctrl, "tstep": period / 100, "hold": LINE_HOLD, "dn": LINE_STEP, "tn": tn,
            "dp": LINE_STEP, "tp": tp, "dtn": LINE_STEP, "ttn": ttn, "dtp": LINE_STEP, "ttp": ttp,
            "tkv": tn, "dkv": 0.0, "tstop": ttp + (STEP_SETTLE + STEP_WINDOW + 0.5) * period}
    free = {"band": band, "vctrl": vctrl, "tstep": period / 100, "hold": 1e-18, "dn": 0.0, "dp": 0.0,
            "dtn": 0.0, "dtp": 0.0, "tn": tkv, "tp": tkv, "ttn": tkv, "ttp": tkv, "tkv": tkv, "dkv": LINE_STEP,
            "tstop": tkv + (KV_SETTLE + STEP_WINDOW + 0.5) * period}
    # At ff the held run stopped on the time step at xbias.enb, a static node, 36 ns in, so the step
    # runs take the VCO points' later settings as well.
    jobs = {name: session.runs.submit(session.simulate_tried, f"vcostep_{name}",
                                      session.deck("vcostep", params, [("vcostep.txt", f"vcostep_{name}.txt")]),
                                      VCO_OPTIONS)
            for name, params in (("held", held), ("free", free))}
    edges, tables = {}, {}
    for name, job in jobs.items():
        job.result()
        tables[name] = spicerun.read_table(session.folder / f"vcostep_{name}.txt", ["outp", *STEP_LINES])
        edges[name] = crossings(tables[name]["time"], tables[name]["outp"], session.vdd / 2, True, "outp")
    kv, _ = step_gain(edges["free"], tkv, LINE_STEP, period, KV_SETTLE)
    gains = {}
    for line, at in zip(STEP_LINES, (tn, tp, ttn, ttp)):
        size = held_step(line_steps(tables["held"], at, period, STEP_SETTLE), line, LINE_STEP)
        gains[line], _ = step_gain(edges["held"], at, size, period, STEP_SETTLE)

    weights = line_weights(leg_fins(session.netlist), band, gains["vbn"], gains["vbp"], kv, gains["vtn"], gains["vtp"])
    log = session.run("vcoline", "vcoline", dict(band=band, vctrl=vctrl, **weights))
    lines = spicerun.values(log, [f"{line}_v" for line in STEP_LINES])
    frequencies, total, referred_input, devices = read_noise_raw(session.folder / "noise_line.raw")
    gain = line_agreement(total[0], referred_input[0])
    return {
        "vco_common_frequencies": frequencies,
        "vco_common": common_groups(devices),
        "vco_common_kv": kv,
        "vco_common_gain": gain,
        "vco_line_gain": gains,
        "vco_line_weight": weights,
        "vco_line_level": {line: lines[f"{line}_v"] for line in STEP_LINES},
        "vco_line_step": LINE_STEP,
    }


def measure(header, netlist, folder, corner):
    """Every block figure at one corner, as a JSON-able dict in SI units.

    Every figure comes from the schematic (transistors) at the corner, through the decks
    bench/tb_model_*.sp (and bench/tb_dtc.sp for the DTC).

    Loop parameters, named as in the SV model's params file:

    | key | unit | what |
    |---|---|---|
    | F_REF | Hz | 26e6 |
    | VPRE | V | preset voltage from the bias block (operating point) |
    | VCTRL_REF | V | control voltage at which BAND_F0 is given (VPRE) |
    | VCTRL_MIN, VCTRL_MAX | V | ends of the control range (0.20, 0.45) |
    | BAND_F0 | Hz, 32 | band frequency at VCTRL_REF |
    | BAND_KV | Hz/V, 32 | band gain, slope from VCTRL_REF to VCTRL_MAX |
    | ICP_STEP | A per code | pump current step, Icp = (code + 1) ICP_STEP |
    | TRIM_STEP | A per code | UP trim step at Icp code 10 |
    | CP_MISMATCH | fraction | (Iup - Idn) over their mean, worst of vctrl 0.20, VPRE, 0.45, sign kept |
    | R1, C1, C2 | ohm, F | loop filter elements as the netlist sets them at the corner |
    | PFD_RESET | s | both pump inputs high, mean of two aligned cycles |
    | ARBITER_OFFSET | s | skew (div edge less refd edge) at which lead flips, no mismatch |
    | DIV_DELAY | s | mmd input rising edge to div rising edge, modulus 16 at 737.28 MHz |
    | BIAS_SETTLE | s | from the start of a cold 1 us supply ramp (enable held high) to the later of ok rising and ibn_cp within 2 % of its final value |
    | DTC_CELL | s, 256 | mean cell of taps 0 to 15 at each gain code, from a + b / (300 - code) through every probed gain |
    | DTC_CELL_AT_GAIN0, DTC_CELL_SLOPE | s, s per code | tangent of DTC_CELL at the trim code |
    | DTC_FINE_RATIO | fraction | fine full scale (32/31 of fine codes 0 to 31) over the mean cell |
    | DTC_TAP_ERR | s, 16 | tap k less k mean cells from tap 0, at the trim |
    | DTC_OFFSET | s | DTC input (ref) to output at code 0, at the trim |

    Further figures:

    | key | unit | what |
    |---|---|---|
    | corner, source | | corner name, and "schematic (transistors), ngspice" |
    | BAND_F0_MEASURED, BAND_KV_MEASURED | bool, 32 | False where the value is interpolated |
    | band_points | V, Hz | band: [[vctrl, Hz], ...] as measured, vctrl rounded to 0.1 mV |
    | channels | | per "491.52", "614.4", "737.28": N, F, target_hz, band (picked by an exact comparison at VPRE), search ([band, Hz at VPRE] in visiting order), vctrl and kv (lock point of that band), count_window (ratios to the target between which the count can read either way), bands (below) |

    Each entry of a channel's bands holds band, f_vpre_hz and selectable. A band that band search
    can select also holds vctrl (lock voltage), kv (Hz/V over the points GAIN_STEP either side of
    centre, the 1 mV point nearest the lock voltage) and points ([[vctrl, Hz], ...] of every round);
    reason says why a band cannot be selected, or why a selectable band cannot lock.
    | ICP_NOMINAL | A | DN current at code 10, vctrl = VPRE |
    | BIAS_OK, BIAS_CURRENT_SETTLE | s | the two parts of BIAS_SETTLE, ok rising and ibn_cp within 2 % |
    | VPRE_SETTLE | s | ramp start to vpre within 1.5 % of its final value (1 pF load) |
    | BALANCE_OFFSET | s | skew (div less refd) at which PFD and pump give no net charge, trim 16 |
    | LEAD_SIGN | | 1: lead is high when refd comes first (the arbiter figure fails otherwise) |
    | pfd_skews, pfd_charge | s, C | the sweep behind BALANCE_OFFSET |
    | DTC_SEED | | mismatch seed of the DTC runs |
    | DTC_TRIM_GAIN, DTC_TRIM_AIM | code, s | gain whose cell is nearest the aim, 511/512 of a 737.28 MHz period over 16 |
    | DTC_WIDE_GAIN | code | gain for 511/512 of a 491.52 MHz period over 16 on the probes' line (255 at most), also probed |
    | DTC_FIT_ERROR | fraction | largest departure of a probed cell from a + b / (300 - code) |
    | DTC_CELLS, DTC_LINE | s | gain: mean cell and line (tap0 to tap16) of each run |
    | DTC_RANGE, DTC_POINTER_SPREAD | s | code 0 to 511, pointer delay of tap 15 less tap 0, at the trim |
    | noise | | below |
    | cpu_s | s | CPU seconds by run, and total |

    noise holds simulated sensitivities and device noise densities. ngspice's devices are silent in
    transient, so none of it comes from a noisy run. Densities are one-sided, in A^2/Hz or V^2/Hz, at
    noise["frequencies"] (Hz).

    | key | unit | what |
    |---|---|---|
    | note | | the caveat above, in words |
    | cp_on, cp_off | A^2/Hz | pump output current noise, UP and DN both on (reset pulse), both off, vctrl = VPRE |
    | lf | V^2/Hz | filter noise at vctrl with the pump port open |
    | dtc_cell, dtc_cell_current | A^2/Hz, A | ramp current of a lone cell at the trim's gate voltage, node s at vdd/2 |
    | dtc_cell_gm | A/V | the lone cell's ramp current against its gate voltage, over 1 mV at the gate line's level |
    | dtc_vbn | V^2/Hz | the DTC's gate line, common to every cell, with its gain DAC and reference |
    | vco_band, vco_vctrl, vco_period | , V, s | point of the kicked run (737.28 MHz channel) |
    | isf_charge | C | charge of each kick into node p1 |
    | isf_phase | periods | kick time after the rising crossing of p1 |
    | isf_shift, isf | s, s/C | delay of the later edges caused by each kick (positive: later), and over the charge |
    | isf_rms | s/C | rms of isf over the cycle |
    | vco_node_phase | periods | points of the cycle at which the ring is held |
    | vco_node, vco_node_current | A^2/Hz, A | current noise into p1 from the ring's own devices (gate lines held for AC) and its DC current, ring held at each phase (one row a phase) |
    | vco_common_frequencies | Hz | frequencies of vco_common |
    | vco_common | V^2/Hz | noise of the devices outside the stages, referred to vctrl through the gate lines' gains (summed with their signs), by group (COMMON_GROUPS); "ring stages" is left out of the budget |
    | vco_common_kv | Hz/V | Kv from a LINE_STEP step on vctrl, lines free |
    | vco_common_gain | | vctrl to the weighted lines in the line deck, one where the line gains and Kv agree |
    | vco_line_gain | Hz/V | vbn, vbp, vtn, vtp: whole-ring gain of a LINE_STEP step on every fixed nmos (pmos) gate line, or on a tuning line, the others held |
    | vco_line_weight, vco_line_level | , V | each line's gain over Kv in the line deck, and the lines' operating points |

    The other seven ring nodes have the same functions shifted by multiples of an eighth of a period.
    """
    session = Session(header, netlist, folder, corner)
    with ThreadPoolExecutor(max_workers=4) as chains:
        pump = chains.submit(measure_pump, session)
        bias = chains.submit(measure_bias, session)
        pump_result, noise = pump.result()
        session.vpre = pump_result["VPRE"]
        pfd = chains.submit(measure_pfd, session, session.vpre)
        div = chains.submit(measure_div, session)
        dtc = chains.submit(measure_dtc, session)
        bands = measure_bands(session, session.vpre)
        channel = bands["channels"]["737.28"]
        vctrl = min(max(channel["vctrl"], VCTRL_MIN), VCTRL_MAX)
        isf = measure_isf(session, channel["band"], vctrl, channel["target_hz"])
        isf.update(measure_common(session, channel["band"], vctrl, channel["target_hz"]))
        dtc_figures, dtc_noise = dtc.result()
        results = [pump_result, bias.result(), pfd.result(), div.result(), dtc_figures, bands]
    session.runs.shutdown()

    figures = {"corner": corner, "source": "schematic (transistors), ngspice", "F_REF": F_REF,
               "VCTRL_REF": session.vpre, "VCTRL_MIN": VCTRL_MIN, "VCTRL_MAX": VCTRL_MAX}
    for part in results:
        figures.update(part)
    noise.update(dtc_noise)
    noise.update(isf)
    noise["note"] = NOTE
    figures["noise"] = noise
    figures["cpu_s"] = dict(sorted(session.cpu.items()))
    figures["cpu_s"]["total"] = sum(session.cpu.values())
    json.dumps(figures)
    return figures


def main():
    header, netlist, folder = spicerun.environment()
    corner = os.environ.get("SIGNOFF_PROCESS") or spicerun.corner_name()
    figures = measure(header, netlist, folder, corner)
    (Path(folder) / "measure.json").write_text(json.dumps(figures, indent=1) + "\n")
    for key, value in figures.items():
        if isinstance(value, (int, float)):
            print(f"{key} = {value:.6g}")
    print(f"cpu_s = {figures['cpu_s']['total']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SpiceError, ValueError, OSError) as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
