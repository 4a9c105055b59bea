"""Ring VCO bench: every band at both ends of the control range, in one ngspice session."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicerun import SpiceError, environment, read_table, run  # noqa: E402
from waveform import mean_between, rising_edges  # noqa: E402

BANDS = 32
VCTRL = (0.20, 0.45)
TARGETS_MHZ = (737.28, 614.4, 491.52)
SKIP = 1
PERIODS = 3
STEPS_PER_PERIOD = 50

# At -40 C trap stops on the time step at static bias nodes (xbias.enb, xbias.gp, ibn_vco) in a few
# bands at 0.20 V, and Gear at the same tolerances in others. The points that stop run again with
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

# Each run lasts SKIP + PERIODS + 1.5 periods of a floor under every corner's frequency:
# FLOOR_MHZ * (1 + code / FLOOR_SPAN) * (1 + FLOOR_TUNE * (vctrl - 0.2)). A band slower than its
# floor shows too few edges, and the bench fails rather than report it.
FLOOR_MHZ = 310.0
FLOOR_SPAN = 27.0
FLOOR_TUNE = 0.5


# ---- measurement --------------------------------------------------------------------------------


def frequency(times, volts, level, skip=SKIP, periods=PERIODS):
    """Frequency over the last whole periods of a run, with the window it used.

    The first skip rising edges belong to the start-up and are never used. The periods in the window
    must agree within 2 %, or the oscillator has not settled and the run is void.
    """
    edges = rising_edges(times, volts, level)
    if len(edges) < skip + periods + 1:
        raise ValueError(f"{len(edges)} rising edges, {skip + periods + 1} wanted: "
                         "the run is too short or the ring did not start")
    window = edges[-(periods + 1):]
    lengths = [later - earlier for earlier, later in zip(window, window[1:])]
    if max(lengths) > 1.02 * min(lengths):
        raise ValueError(f"periods from {min(lengths):.4g} to {max(lengths):.4g} s: not settled")
    return periods / (window[-1] - window[0]), window[0], window[-1]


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

def point_span(code, vctrl):
    """Largest step and stop time of one point's transient."""
    period = 1 / (FLOOR_MHZ * 1e6 * (1 + code / FLOOR_SPAN) * (1 + FLOOR_TUNE * (vctrl - VCTRL[0])))
    return period / STEPS_PER_PERIOD, (SKIP + PERIODS + 1.5) * period


def point_lines(code, vctrl, vdd):
    """Control lines that run one band at one control voltage, write its waveform and say how far the
    transient got."""
    step, stop = point_span(code, vctrl)
    lines = [f"* band {code} at {vctrl:.2f} V"]
    lines += [f"alter Vb{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(4, -1, -1)]
    lines += [
        f"alter Vctrl dc = {vctrl:.2f}",
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        f"wrdata point-{code}-{vctrl:.2f}.txt v(outp) i(Vvco)",
        "let reached = time[length(time) - 1]",
        f"echo point {code} {vctrl:.2f} reached $&reached",
    ]
    return lines


def deck(header, netlist, vdd, points, options=OPTIONS[0]):
    control = "\n".join(line for code, vctrl in points for line in point_lines(code, vctrl, vdd) + [""])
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

* control and band code
Vctrl vctrl 0 {VCTRL[0]}
Vb4 band4 0 0
Vb3 band3 0 0
Vb2 band2 0 0
Vb1 band1 0 0
Vb0 band0 0 0

Xvco vdd_vco 0 vctrl band4 band3 band2 band1 band0 ibn_vco outp outn vco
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
{control}
rusage
.endc
.end
"""


# ---- run ----------------------------------------------------------------------------------------

def measure(folder, vdd):
    """Frequency and VCO supply power of every point, from the files that the deck wrote."""
    frequencies, powers = {}, {}
    for code in range(BANDS):
        pair_f, pair_p = [], []
        for vctrl in VCTRL:
            path = Path(folder) / f"point-{code}-{vctrl:.2f}.txt"
            data = read_table(path, ["outp", "ivco"])
            try:
                hertz, start, stop = frequency(data["time"], data["outp"], vdd / 2)
            except ValueError as error:
                raise SpiceError(f"band {code} at vctrl {vctrl:.2f} V: {error}") from None
            current = mean_between(data["time"], data["ivco"], start, stop)
            pair_f.append(hertz / 1e6)
            pair_p.append(-current * vdd * 1e3)
        frequencies[code] = tuple(pair_f)
        powers[code] = tuple(pair_p)
    return frequencies, powers


REACHED_TOLERANCE = 2e-3


def stopped_points(text, points):
    """Points whose transient ended short of its stop time, from the lines that the sweep echoes."""
    reached = {}
    # a transient whose operating point failed leaves no time vector, and echo prints nothing for it
    for code, vctrl, when in re.findall(r"^point (\d+) ([0-9.]+) reached ?([-+0-9.eE]*)\s*$", text, re.M):
        reached[(int(code), round(float(vctrl), 2))] = float(when) if when else 0.0
    stopped = []
    for point in points:
        if point not in reached:
            raise SpiceError(f"the sweep did not report band {point[0]} at {point[1]:.2f} V")
        # echo prints four digits, so a run that got to its end can read up to 0.05 % short
        if reached[point] < point_span(*point)[1] * (1 - REACHED_TOLERANCE):
            stopped.append(point)
    return stopped


def unsettled(folder, points, vdd):
    """Points whose waveform is missing or too short for a frequency, as a run that stopped leaves them."""
    left = []
    for code, vctrl in points:
        try:
            data = read_table(Path(folder) / f"point-{code}-{vctrl:.2f}.txt", ["outp", "ivco"])
            frequency(data["time"], data["outp"], vdd / 2)
        except (SpiceError, ValueError):
            left.append((code, vctrl))
    return left


def sweep(header, netlist, vdd, folder):
    """Every point under the first options, then the points that stopped on the time step under the
    next. Returns the CPU seconds and the points that needed each later pass."""
    points = [(code, vctrl) for code in range(BANDS) for vctrl in VCTRL]
    cpu, reruns = 0.0, []
    for attempt, options in enumerate(OPTIONS):
        start = os.times()
        try:
            run(deck(header, netlist, vdd, points, options), folder, f"vco_bands{attempt}", minutes=85)
            stopped = None
        except SpiceError as error:
            # The error names only the first error word of the log. A point that stops on the time
            # step, or whose operating point fails ("Transient op failed, timestep too small"), says
            # so in the log, and the points that did not reach their end run again.
            written = Path(folder) / f"vco_bands{attempt}.log"
            said = str(error) + (written.read_text() if written.exists() else "")
            if "timestep too small" not in said.lower():
                raise
            stopped = error
        end = os.times()
        cpu += (end.children_user - start.children_user) + (end.children_system - start.children_system)
        log = (Path(folder) / f"vco_bands{attempt}.log").read_text()
        left = unsettled(folder, points, vdd)
        left += [point for point in stopped_points(log, points) if point not in left]
        if not left:
            return cpu, reruns
        if stopped is None:
            raise SpiceError(f"no frequency at {left[:4]} although the run did not stop")
        if attempt + 1 == len(OPTIONS):
            raise SpiceError(f"{len(left)} points still stop on the time step: {left[:4]} ({stopped})")
        reruns.append(left)
        points = left
    raise SpiceError("no integration options to run")


def main():
    header, netlist, folder = environment()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise SpiceError("SIGNOFF_VDD is not set to a supply voltage")
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("point-*.txt"):
        old.unlink()

    cpu, reruns = sweep(header, netlist, vdd, folder)
    for points in reruns:
        print(f"vco bench: {len(points)} points stopped on the time step and ran again with Gear: "
              + ", ".join(f"band {code} at {vctrl:.2f} V" for code, vctrl in points), file=sys.stderr)
    frequencies, powers = measure(folder, vdd)
    figures = summary(frequencies)

    low, high = VCTRL
    band, vctrl = locate(frequencies, TARGETS_MHZ[0])
    start, end = frequencies[band]
    figures["kv_mhz_per_v"] = (end - start) / (high - low)
    figures["power_mw"] = interpolate(start, powers[band][0], end, powers[band][1], TARGETS_MHZ[0])
    for target in TARGETS_MHZ:
        band, vctrl = locate(frequencies, target)
        figures[f"band_{int(target)}"] = band
        figures[f"vctrl_{int(target)}"] = vctrl
    figures["cpu_s_per_point"] = cpu / (BANDS * len(VCTRL))
    figures["rerun_points"] = sum(len(points) for points in reruns)

    for name in ("fmin_mhz", "fmax_mhz", "overlap_min_pct", "overlap_min_band", "band_step_max_pct",
                 "band_step_max_band", "band_step_min_pct", "tune_min_pct", "kv_mhz_per_v", "power_mw"):
        print(f"{name} = {figures[name]:.4g}")
    for target in TARGETS_MHZ:
        print(f"band_{int(target)} = {figures[f'band_{int(target)}']}")
        print(f"vctrl_{int(target)} = {figures[f'vctrl_{int(target)}']:.3f}")
    print(f"cpu_s_per_point = {figures['cpu_s_per_point']:.3g}")
    print(f"rerun_points = {figures['rerun_points']}")
    for code in range(BANDS):
        print(f"band {code:2d}: {frequencies[code][0]:7.1f} {frequencies[code][1]:7.1f} MHz, "
              f"{powers[code][0]:5.2f} {powers[code][1]:5.2f} mW", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError) as error:
        print(f"vco bench: {error}", file=sys.stderr)
        sys.exit(1)
