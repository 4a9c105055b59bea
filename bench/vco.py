"""Ring VCO bench: every band at both ends of the control range, in one ngspice session."""

import bisect
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicerun import SpiceError, environment, print_cost, read_table, run, values  # noqa: E402
from waveform import crossings, mean_between, rising_edges  # noqa: E402

BANDS = 32
VCTRL = (0.20, 0.45)
TARGETS_MHZ = (737.28, 614.4, 491.52)
PERIODS = 1
STEPS_PER_PERIOD = 50

# One transient walks the bands down at 0.20 V and up at 0.45 V, so each point starts from the
# oscillation of the one before and needs no operating point or start-up of its own. Only the first
# point of a sweep starts from the kick, in the top band, because at -40 C the kicked starts of the
# low bands at 0.20 V stop on the time step (four of eight in bands 0 to 7 at tt).
SWEEP = [(code, VCTRL[0]) for code in reversed(range(BANDS))] + [(code, VCTRL[1]) for code in range(BANDS)]
EDGE = 10e-12

# At -40 C trap stops on the time step at static bias nodes (xbias.enb, xbias.gp, ibn_vco) in a few
# bands at 0.20 V, and Gear at the same tolerances in others. A point that stops runs again alone with
# Gear and a looser current tolerance, which ran every such point and moved no frequency by more than
# 0.01 %. At ff, -40 C the kit's off currents are too small to fix some static nodes, and band 23 at
# 0.45 V had no operating point under either set. A 100 Gohm shunt on every node (7 pA at the supply)
# gave it one and moved band 22 at 0.45 V by under 0.001 %, but the same shunt in the first set
# stopped band 31 at 0.45 V at tt, 125 C under both sets, so it comes third, for what still stops.
OPTIONS = (
    "method=trap chgtol=1e-17 trtol=3 vntol=1e-5 gmin=1e-15",
    "method=gear chgtol=1e-17 trtol=3 abstol=1e-10 vntol=1e-5 gmin=1e-15",
    "method=trap chgtol=1e-17 trtol=3 vntol=1e-5 gmin=1e-15 rshunt=1e11",
)

# Each point lasts a number of periods of a floor under every corner's frequency:
# FLOOR_MHZ * (1 + code / FLOOR_SPAN) * (1 + FLOOR_TUNE * (vctrl - 0.2)). A band slower than its
# floor shows too few edges, and the bench fails rather than report it.
FLOOR_MHZ = 310.0
FLOOR_SPAN = 27.0
FLOOR_TUNE = 0.5

# Floor periods of a point that starts from the kick, and settling floor periods after a switch whose
# highest band bit is 0 or 1, is 2, or is 3 or 4, or after a switch of vctrl. The larger legs move
# the starving lines further: at -40 C the first periods after band 15 to 16 were 6 %, 0.7 % and
# 0.1 % long, and at 125 C band 24 read 0.06 % low after two settling periods. The upper bands
# settle more slowly and get UPPER_SETTLE more: with one settling period band 29 at 0.20 V, 125 C
# read 0.08 % under the point run on its own.
START_PERIODS = 5.5
SETTLE_PERIODS = (1, 2, 3)
UPPER_SETTLE = 0.5

# stops on the time step after which the sweeps go on under the next options
ESCALATE = 2


# ---- measurement --------------------------------------------------------------------------------


def frequency(times, volts, level, periods=PERIODS):
    """Frequency over the last whole periods between rising edges, with the window it used.

    As many periods between the last falling edges, half a period away, must agree within 2 %, or
    the oscillator has not settled and the run is void.
    """
    rising = rising_edges(times, volts, level)
    falling = crossings(times, volts, level, rising=False)
    if min(len(rising), len(falling)) < periods + 1:
        raise ValueError(f"{len(rising)} rising and {len(falling)} falling edges, {periods + 1} of each "
                         "wanted: the run is too short or the ring did not start")
    window = rising[-(periods + 1):]
    measured = window[-1] - window[0]
    checked = falling[-1] - falling[-(periods + 1)]
    if max(measured, checked) > 1.02 * min(measured, checked):
        raise ValueError(f"{periods} periods of {measured:.4g} s between rising edges and {checked:.4g} s "
                         "between falling edges: not settled")
    return periods / measured, window[0], window[-1]


def overlap_pct(low_start, low_end, high_start):
    """Overlap of band k and k+1 as a share of band k's tuning range, in percent.

    low_start and low_end are band k at the bottom and top of vctrl, high_start is band k+1 at the
    bottom. A gap between the bands gives a negative overlap.
    """
    if not low_end > low_start:
        raise ValueError(f"band tunes from {low_start:.4g} to {low_end:.4g}: not upwards")
    return 100 * (low_end - high_start) / (low_end - low_start)


def check_table(table):
    """Every band from 0 to BANDS - 1 with a positive frequency at both ends of vctrl."""
    missing = [code for code in range(BANDS) if code not in table]
    if missing:
        raise ValueError(f"bands {missing} missing from the table")
    for code in range(BANDS):
        pair = table[code]
        if len(pair) != 2 or not all(value > 0 for value in pair):
            raise ValueError(f"band {code}: {pair} is not two positive frequencies")


def worst(values, largest=False):
    """Smallest value and its index, or the largest."""
    if not values:
        raise ValueError("nothing to pick from")
    pick = max if largest else min
    index = pick(range(len(values)), key=lambda k: values[k])
    return values[index], index


def summary(table):
    """Range, overlap, step and tuning figures of a table {code: (f at vctrl low, f at vctrl high)}."""
    check_table(table)
    overlaps = [overlap_pct(table[k][0], table[k][1], table[k + 1][0]) for k in range(BANDS - 1)]
    steps = [100 * (table[k + 1][0] / table[k][0] - 1) for k in range(BANDS - 1)]
    tunes = [100 * (table[k][1] / table[k][0] - 1) for k in range(BANDS)]
    overlap, overlap_band = worst(overlaps)
    step_max, step_band = worst(steps, largest=True)
    return {
        "fmin_mhz": table[0][0],
        "fmax_mhz": table[BANDS - 1][1],
        "overlap_min_pct": overlap,
        "overlap_min_band": overlap_band,
        "band_step_max_pct": step_max,
        "band_step_max_band": step_band,
        "band_step_min_pct": worst(steps)[0],
        "tune_min_pct": worst(tunes)[0],
    }


def locate(table, target):
    """Band that holds target nearest the middle of its vctrl range, with vctrl by linear interpolation."""
    check_table(table)
    low, high = VCTRL
    best = None
    for code in range(BANDS):
        start, end = table[code]
        if not start <= target <= end:
            continue
        vctrl = low + (high - low) * (target - start) / (end - start)
        if best is None or abs(vctrl - (low + high) / 2) < abs(best[1] - (low + high) / 2):
            best = (code, vctrl)
    if best is None:
        raise ValueError(f"no band holds {target} MHz")
    return best


def interpolate(x0, y0, x1, y1, x):
    if x1 == x0:
        raise ValueError("interpolation between equal abscissas")
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


# ---- deck ---------------------------------------------------------------------------------------

def floor_period(code, vctrl):
    return 1 / (FLOOR_MHZ * 1e6 * (1 + code / FLOOR_SPAN) * (1 + FLOOR_TUNE * (vctrl - VCTRL[0])))


def segment_periods(previous, point):
    """Floor periods that a point lasts after the point before it, or from the kick for None."""
    if previous is None:
        return START_PERIODS
    flipped = previous[0] ^ point[0]
    if point[1] != previous[1] or flipped >> 3:
        settle = SETTLE_PERIODS[2]
    elif flipped >> 2:
        settle = SETTLE_PERIODS[1]
    else:
        settle = SETTLE_PERIODS[0]
    if point[0] >= BANDS // 2:
        settle += UPPER_SETTLE
    # the window, and half a period for the falling edges of the check
    return settle + PERIODS + 0.5


def schedule(points):
    """Start and end time of each point of one continuous sweep."""
    spans, time, previous = [], 0.0, None
    for point in points:
        length = segment_periods(previous, point) * floor_period(*point)
        spans.append((time, time + length))
        time += length
        previous = point
    return spans


def stepped_source(name, node, values, spans):
    """A source that holds each point's value over its span, with EDGE-long steps between them."""
    if all(value == values[0] for value in values):
        return f"{name} {node} 0 {values[0]}"
    pairs = [(0.0, values[0])]
    for (start, _), value, before in zip(spans[1:], values[1:], values):
        if value != before:
            pairs += [(start, before), (start + EDGE, value)]
    rows = [" ".join(f"{time:.6e} {value:g}" for time, value in pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
    return f"{name} {node} 0 pwl(\n+ " + "\n+ ".join(rows) + ")"


def deck(header, netlist, vdd, points, options=OPTIONS[0], name="sweep", bypass=0.0):
    spans = schedule(points)
    sources = [stepped_source("Vctrl", "vctrl", [vctrl for _, vctrl in points], spans)]
    sources += [stepped_source(f"Vb{bit}", f"band{bit}", [vdd if code >> bit & 1 else 0 for code, _ in points], spans)
                for bit in range(4, -1, -1)]
    step = min(floor_period(*point) for point in points) / STEPS_PER_PERIOD
    order = "\n".join(f"* {start * 1e9:8.3f} ns: band {code} at {vctrl:.2f} V"
                      for (code, vctrl), (start, _) in zip(points, spans))
    sources = "\n".join(sources)
    return f"""coot-pointer ring VCO band sweep
.include {header}
.include {netlist}
.param mc=0

* The kit's charges are far below the default chgtol, so the step control would pass over the
* output edges and Newton then fails. The looser vntol and smaller gmin let the operating point
* converge at the cold corners.
.option {options}

* supplies, the VCO on its own
Vdd vdd 0 {{vdd}}
Vvco vdd_vco 0 {{vdd}}

* bias, enabled, with the other outputs in their receivers' diodes
Xbias vdd 0 vdd ibn_cp ibn_dtc ibn_vco vpre ok bias
NNcp ibn_cp ibn_cp 0 0 nmos_lvt nfin=4 l=42n
NNdtc ibn_dtc ibn_dtc 0 0 nmos_lvt nfin=4 l=42n
Cw_ibn_cp ibn_cp 0 {{cwire}}
Cw_ibn_dtc ibn_dtc 0 {{cwire}}
Cw_ibn_vco ibn_vco 0 {{cwire}}
Cw_vpre vpre 0 {{cwire}}
Cw_ok ok 0 {{cwire}}

* control and band code, stepped from point to point
{order}
{sources}

* fixed-line filters in use, as in lock (the sequencer opens their bypass when band search ends)
Vbypass bypass 0 {bypass:g}
Xvco vdd_vco 0 vctrl band4 band3 band2 band1 band0 bypass ibn_vco outp outn vco
Cw_outp outp 0 {{cwire}}
Cw_outn outn 0 {{cwire}}

* loads: the divider's and the post-divider's own input buffers
* The 2/3 cell and the toggle flop behind them are kit inverters of the same clock-input size
* (18 and 11 fins) into 1 fF. Their dynamic nodes have no DC solution, and the operating point
* failed at -40 C with them in the deck.
Xmmdin1 vdd 0 outp mmd_inb mmd_inv2
Xmmdin2 vdd 0 mmd_inb mmd_ck mmd_inv4
NNmmdck mmd_ckb mmd_ck 0 0 nmos_lvt nfin=9 l=21n
NPmmdck mmd_ckb mmd_ck vdd vdd pmos_lvt nfin=9 l=21n
Cmmdck mmd_ckb 0 {{1f*cscale}}
Xpdin1 vdd 0 outn pd_inb postdiv_inv2
Xpdin2 vdd 0 pd_inb pd_ck postdiv_inv2
NNpdck pd_ckb pd_ck 0 0 nmos_lvt nfin=5 l=21n
NPpdck pd_ckb pd_ck vdd vdd pmos_lvt nfin=6 l=21n
Cpdck pd_ckb 0 {{1f*cscale}}
Cw_mmd_inb mmd_inb 0 {{cwire}}
Cw_mmd_ck mmd_ck 0 {{cwire}}
Cw_mmd_ckb mmd_ckb 0 {{cwire}}
Cw_pd_inb pd_inb 0 {{cwire}}
Cw_pd_ck pd_ck 0 {{cwire}}
Cw_pd_ckb pd_ckb 0 {{cwire}}

* kicked start, p1 low and n1 high, the rest of the ring at the levels that follow
.ic v(xvco.p1)=0 v(xvco.n1)={{vdd}}
.nodeset v(xvco.p2)={{vdd}} v(xvco.p3)=0 v(xvco.p4)={{vdd}} v(xvco.n2)=0 v(xvco.n3)={{vdd}} v(xvco.n4)=0
.save v(outp) i(Vvco)

.control
tran {step:.4g} {spans[-1][1]:.9g} 0 {step:.4g}
wrdata {name}.txt v(outp) i(Vvco)
rusage
.endc
.end
"""


# ---- fixed-line filters ---------------------------------------------------------------------------

# The drop across each filter resistor with the bypass open, and the frequency that it moves, at the
# band and control voltage of the 737.28 MHz channel. The resistors carry the legs' gate leakage, and
# band search runs with them shorted, so this is how far the band moves after release.
DROP_POINT = (21, 0.33)


def drop_deck(header, netlist, vdd):
    code, vctrl = DROP_POINT
    bits = "\n".join(f"Vb{bit} band{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(4, -1, -1))
    return f"""coot-pointer ring VCO fixed-line filter drop with the bypass open
.include {header}
.include {netlist}
.param mc=0
.option {OPTIONS[0]}
Vdd vdd 0 {{vdd}}
Xbias vdd 0 vdd ibn_cp ibn_dtc ibn_vco vpre ok bias
NNcp ibn_cp ibn_cp 0 0 nmos_lvt nfin=4 l=42n
NNdtc ibn_dtc ibn_dtc 0 0 nmos_lvt nfin=4 l=42n
Vctrl vctrl 0 {vctrl}
{bits}
Vbypass bypass 0 0
Xvco vdd 0 vctrl band4 band3 band2 band1 band0 bypass ibn_vco outp outn vco
.control
op
let value = v(xvco.fn) - v(xvco.vbn)
echo drop_n_v = $&value
let value = v(xvco.fp) - v(xvco.vbp)
echo drop_p_v = $&value
rusage time
.endc
.end
"""


DROPS = ("drop_n_v", "drop_p_v")


def worst_drop(found):
    """The larger of the filter drops, by magnitude, with its sign, in volts."""
    return max((found[name] for name in DROPS), key=abs)


def release_shift_pct(closed_mhz, open_mhz):
    """Frequency change when the bypass opens, in per cent of the bypassed frequency."""
    if not closed_mhz > 0 or not open_mhz > 0:
        raise ValueError(f"frequencies {closed_mhz!r} and {open_mhz!r} MHz")
    return 100 * (open_mhz - closed_mhz) / closed_mhz


def release_shift(header, netlist, vdd, folder):
    """The drop point run twice, bypass shorted and open, each from its own operating point. Both
    runs take the same options, the first set under which neither stops on the time step."""
    for attempt, options in enumerate(OPTIONS):
        found = {}
        for name, level in (("closed", vdd), ("open", 0.0)):
            frequencies, _, left, _, _ = run_sweep(header, netlist, vdd, folder, [DROP_POINT], options,
                                                   f"vco_release_{name}_{attempt}", level)
            if left:
                break
            found[name] = frequencies[DROP_POINT]
        else:
            return release_shift_pct(found["closed"], found["open"])
    raise SpiceError("the drop point stops on the time step under every option set")


# ---- run ----------------------------------------------------------------------------------------

def measure(data, points, vdd):
    """Frequency and VCO supply power of each point whose span the waveform covers, and the points
    that it leaves without a frequency."""
    times = data["time"]
    frequencies, powers, left = {}, {}, []
    for point, (start, end) in zip(points, schedule(points)):
        if times[-1] < end - 1e-4 * (end - start):
            left.append(point)
            continue
        first = bisect.bisect_left(times, start)
        last = bisect.bisect_right(times, end)
        span = times[first:last]
        try:
            hertz, window_start, window_end = frequency(span, data["outp"][first:last], vdd / 2)
            current = mean_between(span, data["ivco"][first:last], window_start, window_end)
        except ValueError as error:
            left.append(point)
            frequencies[point] = error
            continue
        frequencies[point] = hertz / 1e6
        powers[point] = -current * vdd * 1e3
    return frequencies, powers, left


def run_sweep(header, netlist, vdd, folder, points, options, name, bypass=0.0):
    """One continuous sweep. Returns frequencies, powers, the points left without a frequency, whether
    the run stopped short, and its CPU seconds."""
    wave = Path(folder) / f"{name}.txt"
    wave.unlink(missing_ok=True)
    start = os.times()
    try:
        run(deck(header, netlist, vdd, points, options, name, bypass), folder, name, minutes=85)
        stopped = False
    except SpiceError as error:
        # The error names only the first error word of the log. A run that stops on the time step, or
        # whose operating point fails ("Transient op failed, timestep too small"), says so in the log.
        written = Path(folder) / f"{name}.log"
        said = str(error) + (written.read_text() if written.exists() else "")
        if "timestep too small" not in said.lower():
            raise
        stopped = True
    end = os.times()
    cpu = (end.children_user - start.children_user) + (end.children_system - start.children_system)
    try:
        data = read_table(wave, ["outp", "ivco"])
    except SpiceError:
        # a run whose operating point failed writes no waveform, or an empty one
        if not stopped:
            raise
        return {}, {}, list(points), True, cpu
    frequencies, powers, left = measure(data, points, vdd)
    if left and not stopped:
        code, vctrl = left[0]
        raise SpiceError(f"band {code} at vctrl {vctrl:.2f} V: {frequencies.get(left[0], 'no waveform')}")
    return frequencies, powers, left, stopped, cpu


def resumed(points):
    """Order of a new sweep over the points that a stop left: down the bands at one control voltage and
    up at the other, starting from the highest band, so that its kicked start is in a high band."""
    low = [point for point in points if point[1] != VCTRL[1]]
    high = [point for point in points if point[1] == VCTRL[1]]
    orders = [sorted(low, reverse=True) + sorted(high), sorted(high, reverse=True) + sorted(low)]
    return max(orders, key=lambda order: order[0][0]) if points else []


def sweep(header, netlist, vdd, folder):
    """Every point in continuous sweeps under the first options. Where a sweep stops on the time step, its
    first point without a frequency runs alone under the later options and a new sweep takes the
    rest. Returns frequencies and powers by point, the CPU seconds and the points that ran again."""
    pending, frequencies, powers, cpu, reruns, level = list(SWEEP), {}, {}, 0.0, [], 0
    while pending:
        name = f"vco_sweep{len(reruns)}"
        found, power, left, stopped, seconds = run_sweep(header, netlist, vdd, folder, pending, OPTIONS[level], name)
        cpu += seconds
        frequencies.update({point: found[point] for point in power})
        powers.update(power)
        if not left:
            break
        stuck, pending = left[0], resumed(left[1:])
        for attempt, options in enumerate(OPTIONS[level + 1:], level + 1):
            found, power, still, stopped, seconds = run_sweep(header, netlist, vdd, folder, [stuck], options,
                                                              f"{name}_{attempt}")
            cpu += seconds
            if not still:
                break
        else:
            raise SpiceError(f"band {stuck[0]} at {stuck[1]:.2f} V stops on the time step under every option set")
        frequencies.update(found)
        powers.update(power)
        reruns.append(stuck)
        # Each stop costs a point alone and a new kicked start, and at ff, -40 C trap stopped in eight
        # of the first 41 points, so after ESCALATE stops the rest sweeps under Gear.
        if len(reruns) >= ESCALATE and level + 2 < len(OPTIONS):
            level += 1
    return frequencies, powers, cpu, reruns


def main():
    header, netlist, folder = environment()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise SpiceError("SIGNOFF_VDD is not set to a supply voltage")
    folder.mkdir(parents=True, exist_ok=True)

    found, power, cpu, reruns = sweep(header, netlist, vdd, folder)
    log, _ = run(drop_deck(header, netlist, vdd), folder, "vco_drop", minutes=5)
    drop = worst_drop(values(log, DROPS))
    shift = release_shift(header, netlist, vdd, folder)
    if reruns:
        print(f"vco bench: {len(reruns)} points stopped on the time step and ran again alone: "
              + ", ".join(f"band {code} at {vctrl:.2f} V" for code, vctrl in reruns), file=sys.stderr)
    frequencies = {code: tuple(found[(code, vctrl)] for vctrl in VCTRL) for code in range(BANDS)}
    powers = {code: tuple(power[(code, vctrl)] for vctrl in VCTRL) for code in range(BANDS)}
    figures = summary(frequencies)

    # the bands and the range rows first, so that a ring that misses a channel still reports them
    for code in range(BANDS):
        print(f"band {code:2d}: {frequencies[code][0]:9.3f} {frequencies[code][1]:9.3f} MHz, "
              f"{powers[code][0]:5.2f} {powers[code][1]:5.2f} mW", file=sys.stderr)
    for name in ("fmin_mhz", "fmax_mhz", "overlap_min_pct", "overlap_min_band", "band_step_max_pct",
                 "band_step_max_band", "band_step_min_pct", "tune_min_pct"):
        print(f"{name} = {figures[name]:.4g}")

    low, high = VCTRL
    band, vctrl = locate(frequencies, TARGETS_MHZ[0])
    start, end = frequencies[band]
    figures["kv_mhz_per_v"] = (end - start) / (high - low)
    figures["power_mw"] = interpolate(start, powers[band][0], end, powers[band][1], TARGETS_MHZ[0])
    for target in TARGETS_MHZ:
        band, vctrl = locate(frequencies, target)
        figures[f"band_{int(target)}"] = band
        figures[f"vctrl_{int(target)}"] = vctrl
    figures["cpu_s_per_point"] = cpu / len(SWEEP)
    figures["rerun_points"] = len(reruns)

    for name in ("kv_mhz_per_v", "power_mw"):
        print(f"{name} = {figures[name]:.4g}")
    for target in TARGETS_MHZ:
        print(f"band_{int(target)} = {figures[f'band_{int(target)}']}")
        print(f"vctrl_{int(target)} = {figures[f'vctrl_{int(target)}']:.3f}")
    print(f"line_drop_uv = {drop * 1e6:.4g}")
    print(f"release_shift_pct = {shift:.4g}")
    print(f"cpu_s_per_point = {figures['cpu_s_per_point']:.3g}")
    print(f"rerun_points = {figures['rerun_points']}")
    print_cost()


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError) as error:
        print(f"vco bench: {error}", file=sys.stderr)
        sys.exit(1)
