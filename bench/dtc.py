#!/usr/bin/env python3
"""DTC bench: trim each mismatch seed to the shortest range of at least 2.4 ns, then sweep taps and fine codes."""

import math
import os
import re
import sys
import threading
from collections import deque
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

SEEDS = (1, 2, 3, 4, 5)
WORKERS = 4
TARGET_NS = 2.4

# First trim probe by process corner. Near 2.4 ns the range grows by about 0.3 % a gain step, and the
# starving devices leave saturation toward low codes, so later probes follow a secant instead.
FIRST_GAIN = {"ss": 185, "tt": 209, "ff": 225}
SLOPE = 0.003

# Timing. The reference runs at 172 MHz instead of 26 MHz: 3.1 ns high covers the longest code, and
# 2.7 ns low lets the falling edge reach tap16 (1.7 ns at ss) and a new code settle at the fine stage.
# The second cycle of a trim run stays high for 4.2 ns so that a probe far from the target still reads.
T0 = 2.0e-9
PERIOD, HIGH = 5.8e-9, 3.1e-9
PROBE_HIGH = 4.2e-9
EDGE = 25e-12
CODE_SETTLE = 50e-12

# The kit card stops larger steps with "timestep too small"; a run that still stops reruns at 3 ps.
STEPS = ("6p", "3p")


def tap_codes():
    """Trim run: the reset code, full code, then both ends of every tap in code order."""
    codes = [0, 511]
    for tap in range(15):
        codes += [32 * tap + 31, 32 * (tap + 1)]
    return codes


def fine_codes():
    """Fine run on tap 0, ending on the reset code again to show drift."""
    return list(range(32)) + [0]


def edge_times(count, probe):
    """Rising reference edges and their high times. In a trim run the second cycle stays high longer."""
    times, highs, t = [], [], T0
    for i in range(count):
        high = PROBE_HIGH if probe and i == 1 else HIGH
        times.append(t)
        highs.append(high)
        t += high + PERIOD - HIGH
    return times, highs


# ---- measurement -----------------------------------------------------------------------------

def rising_edges(times, values, level):
    """Times where values cross level going up, interpolated linearly."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("rising_edges needs two equal-length series of at least two points")
    edges = []
    for i in range(1, len(times)):
        a, b = values[i - 1], values[i]
        if a < level <= b:
            edges.append(times[i - 1] + (level - a) / (b - a) * (times[i] - times[i - 1]))
    return edges


def edge_delays(ref_edges, out_edges):
    """Delay from each reference edge to the output edge that follows it, before the next reference edge."""
    if not ref_edges:
        raise ValueError("no reference edges")
    delays = []
    for i, start in enumerate(ref_edges):
        stop = ref_edges[i + 1] if i + 1 < len(ref_edges) else math.inf
        found = [t for t in out_edges if start <= t < stop]
        if len(found) != 1:
            raise ValueError(f"reference edge {i} at {start:.4e} s has {len(found)} output edges")
        delays.append(found[0] - start)
    return delays


def delays_by_code(codes, delays):
    """Map each code to its first delay, and return the drift of any code measured twice."""
    if len(codes) != len(delays):
        raise ValueError(f"{len(delays)} delays for {len(codes)} codes")
    first, drift = {}, 0.0
    for code, delay in zip(codes, delays):
        if code in first:
            drift = max(drift, abs(delay - first[code]))
        else:
            first[code] = delay
    return first, drift


def transfer(taps, fine):
    """Range, steps in code order and their parts (seconds in, ps out).

    taps holds both ends of every tap (codes 32k and 32k + 31), fine the 32 fine codes on tap 0 from a
    run of its own. The fine steps are scaled to each tap's own fine full scale, because the fine
    stage follows the pointer and only its gain may differ from tap to tap.
    """
    missing = [c for c in [32 * k for k in range(16)] + [32 * k + 31 for k in range(16)] if c not in taps]
    missing += [f"fine {f}" for f in range(32) if f not in fine]
    if missing:
        raise ValueError(f"not measured: {missing[:5]}")
    tap = {c: d * 1e12 for c, d in taps.items()}
    rel = [(fine[f] - fine[0]) * 1e12 for f in range(32)]
    if rel[31] <= 0:
        raise ValueError("fine full scale is not positive")
    fine_steps = [b - a for a, b in zip(rel, rel[1:])]
    steps, boundaries, cells = [], [], []
    for k in range(16):
        scale = (tap[32 * k + 31] - tap[32 * k]) / rel[31]
        steps += [s * scale for s in fine_steps]
        if k < 15:
            boundary = tap[32 * (k + 1)] - tap[32 * k + 31]
            boundaries.append(boundary)
            cells.append(tap[32 * (k + 1)] - tap[32 * k])
            steps.append(boundary)
    return {
        "range_ns": (tap[511] - tap[0]) / 1000,
        "steps": steps,
        "boundaries": boundaries,
        "fine_steps": fine_steps,
        "cell_ps": sum(cells) / len(cells),
        "fine_full_scale_ps": rel[31] * 32 / 31,
        "fine_check_ps": abs(tap[31] - tap[0] - rel[31]),
    }


def worst(values, pick):
    """The worst of per-seed values (pick is max or min) and the seed it came from."""
    if not values:
        raise ValueError("no seeds")
    seed = pick(values, key=lambda s: values[s])
    return values[seed], seed


def trim_choice(probes, target_ns=TARGET_NS):
    """Smallest probed gain code whose range reaches the target, with the code below it probed short.

    probes maps gain code to range in ns. A code of 0 needs no lower neighbour.
    """
    reached = sorted(code for code, rng in probes.items() if rng >= target_ns)
    for code in reached:
        if code == 0 or (code - 1 in probes and probes[code - 1] < target_ns):
            return code
    raise ValueError(f"no probed gain code brackets {target_ns} ns: {sorted(probes.items())}")


def parse_probes(text):
    """Trim probes (gain code to range in ns) and the code that the search chose."""
    probes = {}
    for code, r0, r511 in re.findall(r"^PROBE\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M):
        r0, r511 = float(r0), float(r511)
        if r0 <= 0 or r511 <= 0:
            raise ValueError(f"trim probe at gain {code} found no output edge")
        probes[int(float(code))] = (r511 - r0) * 1e9
    chosen = re.search(r"^CHOSEN\s+(\S+)", text, re.M)
    if not probes or not chosen:
        raise ValueError("trim search printed no result")
    return probes, int(float(chosen.group(1)))


def analysis_seconds(text):
    """CPU seconds that ngspice reports for its analyses."""
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text)
    if not found:
        raise ValueError("ngspice reported no analysis time")
    return float(found[-1])


# ---- deck --------------------------------------------------------------------------------------

def pwl(points):
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def gain_bits(vdd, indent="", value="code"):
    """Control lines that set the gain sources to the bits of a vector."""
    lines = [f"{indent}let rest = {value}"]
    for b in range(8):
        lines += [
            f"{indent}let volt = (rest - 2 * floor(rest / 2)) * {vdd}",
            f"{indent}let rest = floor(rest / 2)",
            f"{indent}alter vgain{b} dc = $&volt",
        ]
    return lines


def deck(header, netlist, seed, vdd, wave, codes, gain=None, first_gain=120, step=STEPS[0]):
    """One seed's deck. Without a gain it runs the trim search on codes 0 and 511 instead."""
    probe = gain is None
    edges, highs = edge_times(len(codes), probe)
    stop = edges[-1] + highs[-1] + 0.3e-9
    half = vdd / 2

    # reference: the kit inverter in front of the DTC inverts this source
    ref = [(0.0, vdd)]
    for t, high in zip(edges, highs):
        ref += [(t - EDGE, vdd), (t, 0.0), (t + high - EDGE, 0.0), (t + high, vdd)]

    # code bits: the code for edge i+1 is applied just after edge i
    bits = []
    for b in range(9):
        points, level = [(0.0, 0.0)], 0.0
        for i in range(len(codes) - 1):
            value = vdd * ((codes[i + 1] >> b) & 1)
            if value != level:
                t = edges[i] + CODE_SETTLE
                points += [(t, level), (t + 20e-12, value)]
                level = value
        bits.append(points)

    gains = " ".join(f"gain{i}" for i in range(7, -1, -1))
    code_ports = " ".join(f"code{i}" for i in range(8, -1, -1))
    lines = [
        f"* coot-pointer dtc bench, seed {seed}",
        # ngspice keeps the first seed option it reads and the header sets seed=1, so this goes first
        f".option seed={seed}",
        f".include {header}",
        f".include {netlist}",
        ".param mc=1",
        ".option method=trap chgtol=1e-16 trtol=3",
        "",
        "* supply and bias, with the other two bias outputs loaded like their blocks",
        "Vdd vdd 0 {vdd}",
        "Ven en 0 {vdd}",
        "Xbias vdd 0 en ibn_cp ibn_dtc ibn_vco vpre ok bias",
        "NNlcp ibn_cp ibn_cp 0 0 nmos_lvt nfin=4 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}",
        "NNlvco ibn_vco ibn_vco 0 0 nmos_lvt nfin=4 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}",
        "",
        "* reference through 200 ohm and a kit inverter",
        f"Vref refs 0 pwl({pwl(ref)})",
        "Rref refs refi 200",
        "NPref ref refi vdd vdd pmos_lvt nfin=20 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(20)}",
        "NNref ref refi 0 0 nmos_lvt nfin=20 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(20)}",
        "",
        "* reset, codes and gain",
        "Vrst rstb 0 pwl(0 0 1n 0 1.02n {vdd})",
    ]
    for b, points in enumerate(bits):
        lines.append(f"Vcode{b} code{b} 0 pwl({pwl(points)})")
    for b in range(8):
        level = 0 if probe else vdd * ((gain >> b) & 1)
        lines.append(f"Vgain{b} gain{b} 0 {level}")
    lines += [
        "",
        "* DTC loaded by the PFD",
        f"Xdtc vdd 0 ref {gains} {code_ports} ibn_dtc rstb out tap16 dtc",
        "Vdiv div 0 0",
        "Xpfd vdd 0 out div rstb up upb dn dnb lead wide pfd",
        "",
        "* wire loads on ports",
    ]
    for net in ["ibn_cp", "ibn_dtc", "ibn_vco", "vpre", "ok", "refi", "ref", "rstb", "out", "tap16",
                "up", "upb", "dn", "dnb", "lead", "wide"] + [f"code{b}" for b in range(9)] + [f"gain{b}" for b in range(8)]:
        lines.append(f"Cw_{net} {net} 0 {{cwire}}")

    ctl = [".control"]
    if probe:
        # Trim search. Each probe reads codes 0 and 511 on the first two edges. The second probe
        # assumes SLOPE, later ones follow the secant through the last two, always inside the bracket
        # found so far, until neighbouring codes straddle the target.
        ctl += [
            f"let tgt = {TARGET_NS}e-9",
            f"let code = {first_gain}",
            "let lo = -1",
            "let hi = 256",
            "let pcode = -1",
            "let prng = 0",
            "let n = 0",
            "while n < 14",
            "  let n = n + 1",
        ] + gain_bits(vdd, "  ") + [
            f"  tran 20p {stop:.6e} 0 {step}",
            "  let pr0 = -1",
            "  let pr511 = -1",
            f"  meas tran pr0 trig v(ref) val={half} rise=1 targ v(out) val={half} rise=1",
            f"  meas tran pr511 trig v(ref) val={half} rise=2 targ v(out) val={half} rise=2",
            "  echo PROBE $&code $&pr0 $&pr511",
            "  let rng = pr511 - pr0",
            "  if rng >= tgt",
            "    let hi = code",
            "  else",
            "    let lo = code",
            "  end",
            "  if hi - lo <= 1",
            "    break",
            "  end",
            f"  let next = ceil(code + (tgt - rng) / ({SLOPE} * rng))",
            "  if pcode >= 0",
            "    let next = floor((lo + hi) / 2)",
            "    if rng <> prng",
            "      let next = ceil(code + (tgt - rng) * (code - pcode) / (rng - prng))",
            "    end",
            "  end",
            "  let pcode = code",
            "  let prng = rng",
            "  if next <= lo",
            "    let next = lo + 1",
            "  end",
            "  if next >= hi",
            "    let next = hi - 1",
            "  end",
            "  let code = next",
            "end",
            "echo CHOSEN $&hi",
        ]
    else:
        ctl += [f"tran 20p {stop:.6e} 0 {step}", f"wrdata {wave} v(ref) v(out)"]
    ctl += ["rusage time", ".endc", ".end"]
    return "\n".join(lines + [""] + ctl) + "\n"


# ---- runs --------------------------------------------------------------------------------------

def read_vdd(header):
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.M | re.I)
    if not match:
        raise spicerun.SpiceError(f"{header} sets no vdd")
    return float(match.group(1))


def simulate(folder, name, make_deck):
    """Run a deck at the first step that does not stop; return its log, CPU seconds and step."""
    cpu = 0.0
    for step in STEPS:
        try:
            text, _ = spicerun.run(make_deck(step), folder, name, minutes=120)
            return text, cpu + analysis_seconds(text), step
        except spicerun.SpiceError as error:
            log = folder / f"{name}.log"
            text = log.read_text() if log.exists() else ""
            if "Timestep too small" not in text or step == STEPS[-1]:
                raise
            if "Total analysis time" in text:
                cpu += analysis_seconds(text)
            log.rename(folder / f"{name}-{step}.log")
            print(f"{name}: stopped at a {step} step, rerun ({error})", file=sys.stderr)


def measure(folder, name, vdd, codes, text):
    table = spicerun.read_table(folder / f"{name}.txt", ["ref", "out"])
    ref = rising_edges(table["time"], table["ref"], vdd / 2)
    out = rising_edges(table["time"], table["out"], vdd / 2)
    if len(ref) != len(codes):
        raise spicerun.SpiceError(f"{name}: {len(ref)} reference edges for {len(codes)} codes")
    return delays_by_code(codes, edge_delays(ref, out))


class Seed:
    """One seed: the trim search, then the tap run and the fine run at the trimmed gain."""

    def __init__(self, header, netlist, folder, vdd, seed, first_gain):
        self.args = header, netlist, folder, vdd
        self.seed, self.first_gain = seed, first_gain
        self.cpu, self.edges, self.steps = 0.0, 0, []
        self.lock = threading.Lock()

    def account(self, cpu, edges, step):
        with self.lock:
            self.cpu += cpu
            self.edges += edges
            self.steps.append(step)

    def trim(self):
        header, netlist, folder, vdd = self.args
        name = f"dtc_seed{self.seed}_trim"
        text, cpu, step = simulate(folder, name, lambda s: deck(header, netlist, self.seed, vdd, "", [0, 511],
                                                                first_gain=self.first_gain, step=s))
        probes, chosen = parse_probes(text)
        if chosen > 255:
            raise spicerun.SpiceError(f"seed {self.seed}: no gain code reaches {TARGET_NS} ns")
        if trim_choice(probes) != chosen:
            raise spicerun.SpiceError(f"seed {self.seed}: search chose {chosen}, the probes give {trim_choice(probes)}")
        self.probes, self.gain = probes, chosen
        self.account(cpu, 2 * len(probes), step)
        return [self.taps, self.fine]

    def run_codes(self, kind, codes):
        header, netlist, folder, vdd = self.args
        name = f"dtc_seed{self.seed}_{kind}"
        text, cpu, step = simulate(folder, name, lambda s: deck(header, netlist, self.seed, vdd, f"{name}.txt",
                                                                codes, gain=self.gain, step=s))
        self.account(cpu, len(codes), step)
        return measure(folder, name, vdd, codes, text)

    def taps(self):
        self.tap_delays, _ = self.run_codes("taps", tap_codes())
        return []

    def fine(self):
        self.fine_delays, self.drift = self.run_codes("fine", fine_codes())
        return []

    def result(self):
        result = transfer(self.tap_delays, self.fine_delays)
        # the tap run repeats the chosen probe on its first two edges
        result["trim_check_ps"] = abs(result["range_ns"] - self.probes[self.gain]) * 1000
        result.update(seed=self.seed, gain=self.gain, drift_ps=self.drift * 1e12)
        return result


def run_all(seeds):
    """Trim searches first, then the tap and fine runs they release, at most WORKERS runs at once."""
    jobs = deque(seed.trim for seed in seeds)
    state = {"pending": len(seeds) * 3, "error": None}
    cond = threading.Condition()

    def worker():
        while True:
            with cond:
                while not jobs and state["pending"] > 0 and state["error"] is None:
                    cond.wait()
                if not jobs or state["error"] is not None:
                    return
                job = jobs.popleft()
            try:
                follow = job()
            except Exception as error:  # noqa: BLE001 - raised again below
                with cond:
                    state["error"] = error
                    cond.notify_all()
                return
            with cond:
                state["pending"] -= 1
                jobs.extend(follow)
                cond.notify_all()

    threads = [threading.Thread(target=worker) for _ in range(WORKERS)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if state["error"] is not None:
        raise state["error"]


def main():
    header, netlist, folder = spicerun.environment()
    for cell in ("bias", "dtc", "pfd"):
        if not re.search(rf"^\.subckt\s+{cell}\s", netlist.read_text(), re.M | re.I):
            raise spicerun.SpiceError(f"the netlist holds no {cell} cell")
    vdd = read_vdd(header)
    first_gain = FIRST_GAIN.get(os.environ.get("SIGNOFF_PROCESS", "tt"), FIRST_GAIN["tt"])
    folder.mkdir(parents=True, exist_ok=True)
    seeds = [Seed(header, netlist, folder, vdd, seed, first_gain) for seed in SEEDS]
    run_all(seeds)

    results = [s.result() for s in seeds]
    for r, s in zip(results, seeds):
        print(f"seed {r['seed']}: gain {r['gain']} ({len(s.probes)} probes), range {r['range_ns']:.4f} ns, "
              f"steps {min(r['steps']):.2f} to "
              f"{max(r['steps']):.2f} ps, boundaries {min(r['boundaries']):.2f} to {max(r['boundaries']):.2f} ps, "
              f"cpu {s.cpu:.0f} s at {'/'.join(s.steps)}", file=sys.stderr)
    by_seed = {r["seed"]: r for r in results}
    range_ns, _ = worst({k: r["range_ns"] for k, r in by_seed.items()}, min)
    step_max, _ = worst({k: max(r["steps"]) for k, r in by_seed.items()}, max)
    step_min, _ = worst({k: min(r["steps"]) for k, r in by_seed.items()}, min)
    boundary_max, _ = worst({k: max(r["boundaries"]) for k, r in by_seed.items()}, max)
    boundary_min, _ = worst({k: min(r["boundaries"]) for k, r in by_seed.items()}, min)
    cpu = sum(s.cpu for s in seeds)
    edges = sum(s.edges for s in seeds)
    figures = {
        "range_ns": range_ns,
        "step_max_ps": step_max,
        "step_min_ps": step_min,
        "seeds": len(results),
        "gain_code_min": min(r["gain"] for r in results),
        "gain_code_max": max(r["gain"] for r in results),
        "cell_ps": sum(r["cell_ps"] for r in results) / len(results),
        "boundary_step_max_ps": boundary_max,
        "boundary_step_min_ps": boundary_min,
        "fine_step_ps": sum(sum(r["fine_steps"]) / len(r["fine_steps"]) for r in results) / len(results),
        "fine_step_max_ps": max(max(r["fine_steps"]) for r in results),
        "fine_step_min_ps": min(min(r["fine_steps"]) for r in results),
        "fine_full_scale_ps": sum(r["fine_full_scale_ps"] for r in results) / len(results),
        "drift_ps": max(r["drift_ps"] for r in results),
        "trim_check_ps": max(r["trim_check_ps"] for r in results),
        "fine_check_ps": max(r["fine_check_ps"] for r in results),
        "cpu_s": cpu,
        "cpu_s_per_edge": cpu / edges,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SpiceError, ValueError, OSError) as error:
        print(f"dtc bench: {error}", file=sys.stderr)
        sys.exit(1)
