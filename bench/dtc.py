#!/usr/bin/env python3
"""DTC bench: trim each mismatch seed to the shortest range of at least 2.4 ns, then read every code.

With --span GAIN it reads only the span from code 0 to 511 at that gain code for each seed.
"""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
from waveform import rising_edges  # noqa: E402

SEEDS = (1, 2, 3)
# Every seed runs in its own thread, and the core tokens (spicerun) decide how many simulate at once,
# so a corner's seeds take up whatever cores the other benches leave. A seed costs about 17 CPU
# minutes with a run on every core, over 29 with twice as many runs as cores. CI reads three seeds a
# corner, and make dtc-seeds reads twenty through DTC_SEEDS.
TARGET_NS = 2.4

# Trim. The DAC's current falls linearly with the gain code and would reach zero near code 300 at
# every corner, so the line delay follows L = a + b / (300 - code). One-edge probes read the line
# (tap0 to tap16) and follow that model until two adjacent codes bracket the aim, usually after
# three. The range is the line less a cell plus 31/32 of the fine full scale and the pointer, 4 to
# 6 ps more than the line, so the probes aim at the target itself.
POLE = 300.0
FIRST_GAIN = {"ss": 221, "tt": 220, "ff": 220}
LINE_AIM_NS = TARGET_NS
PROBES = 6
RETRIM = 1

# Timing of the testbench, which sets the same values as parameters. A probe stops once the edge has
# passed tap16 and the gain-0 run once full code has reached out.
TESTBENCH = Path(__file__).resolve().parent / "tb_dtc.sp"
T0, HIGH, LOW = 0.5e-9, 3.1e-9, 1.6e-9
PROBE_STOP = 3.4e-9
FAST_STOP = 1.6e-9
# a run that checks its first edge pauses this long after the probe's tap16
CHECK_TAIL = 0.15e-9

TAPS = 16
FINE = 32

# Codes of the testbench: 0, full code, then every fine code once and every tap twice.
SWEEP = (0, 511) + tuple(FINE * (edge % TAPS) + edge for edge in range(1, FINE - 1))

# Span runs: code 0, then full code, with a reference high long enough for the slowest gain code.
# The run stops just before the reference falls on the second edge.
SPAN_TESTBENCH = TESTBENCH.parent / "tb_dtc_span.sp"
SPAN_CODES = (0, FINE * TAPS - 1)
SPAN_HIGH, SPAN_LOW = 8e-9, 2.5e-9
SPAN_STOP = T0 + SPAN_HIGH + SPAN_LOW + SPAN_HIGH - 0.1e-9


# ---- measurement -----------------------------------------------------------------------------


def first_after(edges, start, stop, what):
    """The single edge between start and stop."""
    found = [t for t in edges if start <= t < stop]
    if len(found) != 1:
        raise ValueError(f"{what}: {len(found)} rising edges between {start:.4e} and {stop:.4e} s")
    return found[0]


def edge_record(ref_edges, node_edges, codes):
    """Per reference edge, the delay of each node's rising edge from it (s)."""
    if len(ref_edges) != len(codes):
        raise ValueError(f"{len(ref_edges)} reference edges for {len(codes)} codes")
    records = []
    for i, start in enumerate(ref_edges):
        stop = ref_edges[i + 1] if i + 1 < len(ref_edges) else math.inf
        records.append({node: first_after(edges, start, stop, f"{node} after reference edge {i}") - start
                        for node, edges in node_edges.items()})
    return records


def transfer(codes, records):
    """Every code's delay from the measured edges, and the steps between adjacent codes (ps out).

    An edge at code 32k + f gives the tap times of the whole line, the pointer delay of tap k (tap k
    to fin) and the fine delay of code f (fin to out). Every tap and every fine code is measured at
    least once, so the delay of any code is the mean time of its tap, its pointer delay and its fine
    delay.
    """
    if len(codes) != len(records):
        raise ValueError(f"{len(records)} records for {len(codes)} codes")
    taps = {k: [] for k in range(TAPS + 1)}
    pointer = {k: [] for k in range(TAPS)}
    fine = {f: [] for f in range(FINE)}
    direct = {}
    for code, record in zip(codes, records):
        tap, bit = divmod(code, FINE)
        for k in taps:
            taps[k].append(record[f"tap{k}"] * 1e12)
        pointer[tap].append((record["fin"] - record[f"tap{tap}"]) * 1e12)
        fine[bit].append((record["out"] - record["fin"]) * 1e12)
        direct.setdefault(code, record["out"] * 1e12)
    missing = [f"tap {k}" for k, v in pointer.items() if not v] + [f"fine {f}" for f, v in fine.items() if not v]
    if missing:
        raise ValueError(f"not measured: {missing[:5]}")
    if 0 not in direct or FINE * TAPS - 1 not in direct:
        raise ValueError("codes 0 and 511 must be measured directly")

    def mean(values):
        return sum(values) / len(values)

    tap = {k: mean(v) for k, v in taps.items()}
    point = {k: mean(v) for k, v in pointer.items()}
    fin = {f: mean(v) for f, v in fine.items()}
    delay = [tap[k] + point[k] + fin[f] for k in range(TAPS) for f in range(FINE)]
    steps = [b - a for a, b in zip(delay, delay[1:])]
    boundaries = [steps[FINE * (k + 1) - 1] for k in range(TAPS - 1)]
    # cell 16 drives only the retime clock, so the spread is taken over the cells between taps 0 and 15
    cells = [tap[k + 1] - tap[k] for k in range(TAPS - 1)]
    cell = mean(cells)
    return {
        "range_ns": (direct[FINE * TAPS - 1] - direct[0]) / 1000,
        "steps": steps,
        "boundaries": boundaries,
        "fine_steps": [fin[f + 1] - fin[f] for f in range(FINE - 1)],
        "cell_ps": cell,
        "cell_sigma_pct": 100 * math.sqrt(sum((c - cell) ** 2 for c in cells) / (len(cells) - 1)) / cell,
        "fine_full_scale_ps": (fin[FINE - 1] - fin[0]) * FINE / (FINE - 1),
        "pointer_spread_ps": max(point.values()) - min(point.values()),
        "synthesis_check_ps": max(abs(delay[c] - direct[c]) for c in direct),
        "line_ns": (tap[TAPS] - tap[0]) / 1000,
    }


def worst(values, pick):
    """The worst of per-seed values (pick is max or min) and the seed it came from."""
    if not values:
        raise ValueError("no seeds")
    seed = pick(values, key=lambda s: values[s])
    return values[seed], seed


def line_model(probes):
    """a and b of L = a + b / (POLE - code) through two probes {code: line delay in ns}."""
    if len(probes) != 2:
        raise ValueError(f"the line model needs two probes, not {len(probes)}")
    (c1, l1), (c2, l2) = sorted(probes.items())
    x1, x2 = 1 / (POLE - c1), 1 / (POLE - c2)
    if c1 == c2 or not l2 > l1:
        raise ValueError(f"probes do not rise with the gain code: {sorted(probes.items())}")
    b = (l2 - l1) / (x2 - x1)
    return l1 - b * x1, b


def bracket(probes, aim_ns=LINE_AIM_NS):
    """The highest probed code below the aim and the lowest at or above it (None where there is none)."""
    below = [code for code, line in probes.items() if line < aim_ns]
    above = [code for code, line in probes.items() if line >= aim_ns]
    return (max(below) if below else None), (min(above) if above else None)


def next_probe(probes, aim_ns=LINE_AIM_NS, fixed_ns=0.3):
    """The next gain code to probe, or None once two adjacent codes bracket the aim.

    After one probe the guess takes a typical fixed part of the line; later guesses follow the line
    model through the bracket, or through the two probes nearest the aim.
    """
    if not probes:
        raise ValueError("no probe yet")
    low, high = bracket(probes, aim_ns)
    if high == 0 or (low is not None and high is not None and high - low == 1):
        return None
    if low == 255:
        raise ValueError(f"no gain code reaches {aim_ns} ns: {sorted(probes.items())}")
    if len(probes) == 1:
        ((code, line),) = probes.items()
        guess = POLE - (line - fixed_ns) * (POLE - code) / (aim_ns - fixed_ns)
    else:
        if low is not None and high is not None:
            pair = {low: probes[low], high: probes[high]}
        else:
            pair = dict(sorted(probes.items(), key=lambda item: abs(item[1] - aim_ns))[:2])
        a, b = line_model(pair)
        guess = POLE - b / (aim_ns - a) if aim_ns > a else 0
    code = min(max(math.ceil(guess - 1e-9), 0 if low is None else low + 1), 255 if high is None else high)
    while code in probes:
        code += -1 if probes[code] >= aim_ns else 1
    return code


def analysis_seconds(text):
    """CPU seconds that ngspice reports for its analyses."""
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text)
    if not found:
        raise ValueError("ngspice reported no analysis time")
    return float(found[-1])


# what a run that ends after its first edge on a short line prints
SHORT = "line short of the aim"


# ---- deck --------------------------------------------------------------------------------------

def deck(header, netlist, seed, wave, gain, stop, klu=True, until=None, check=None, testbench=TESTBENCH):
    """One run: the testbench at a seed, a gain code and a stop time, and the waves to read.

    until (node, level) ends the run once that node has risen past the level. check (aim in s,
    level, pause in s) pauses the run at pause and ends it there where the first edge's line (tap0
    to tap16) falls short of the aim.
    """
    nodes = " ".join(f"v({node})" for node in WAVE_NODES)
    if check:
        running = control(*check)
    else:
        running = ([f"stop when v({until[0]}) > {until[1]:.4g}"] if until else []) + ["run"]
    lines = [
        f"* coot-pointer dtc bench, seed {seed}, gain {gain}",
        # ngspice keeps the first seed option it reads and the header sets seed=1, so this goes first
        f".option seed={seed}",
    ] + ([".option klu"] if klu else []) + [
        f".include {header}",
        f".include {netlist}",
        f".param gain={gain} tstop={stop:.6e}",
        f".include {testbench}",
        "",
        ".control",
    ] + running + [
        f"wrdata {wave} {nodes}",
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def control(aim, level, pause):
    """Control lines that pause after the first edge and go on only where its line reaches the aim.

    A resume after a run that stopped on an error starts it again from zero, so the run goes on only
    once it has reached the pause. ngspice writes $&-expanded numbers with six digits, so the pause
    carries no more.
    """
    pause = float(f"{pause:.5e}")
    return [
        f"stop when time > {pause:.5e}",
        "run",
        "let reached = time[length(time) - 1]",
        f"if reached > {pause - 1e-12:.6e}",
        f"  meas tran linestart when v(xdtc.tap0)={level:.4g} rise=1",
        f"  meas tran lineend when v(tap16)={level:.4g} rise=1",
        f"  if lineend - linestart < {aim:.6e}",
        f"    echo {SHORT}",
        "  else",
        "    delete all",
        "    resume",
        "  end",
        "end",
    ]


def stop_after(edges, tail):
    """Stop time that ends tail after the last of a number of reference edges."""
    return T0 + (edges - 1) * (HIGH + LOW) + tail


WAVE_COLUMNS = ["ref", "out", "fin"] + [f"tap{k}" for k in range(TAPS + 1)]
WAVE_NODES = ["ref", "out", "xdtc.fin"] + [f"xdtc.tap{k}" for k in range(TAPS)] + ["tap16"]


# ---- runs --------------------------------------------------------------------------------------

def read_vdd(header):
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.M | re.I)
    if not match:
        raise spicerun.SpiceError(f"{header} sets no vdd")
    return float(match.group(1))


OP_FAILED = "operating point could not be simulated"


def spent(path):
    """Analysis seconds in the log of a run that stopped, where ngspice still reported them."""
    try:
        return analysis_seconds(Path(path).read_text())
    except (OSError, ValueError):
        return 0.0


class Seed:
    """One seed: one-edge trim probes, the measurement run at the trimmed gain, and gain 0."""

    def __init__(self, header, netlist, folder, vdd, seed, first_gain):
        self.header, self.netlist, self.folder, self.vdd = header, netlist, folder, vdd
        self.seed, self.first_gain = seed, first_gain
        self.cpu, self.probes, self.records, self.log = 0.0, {}, {}, []
        self.spent = {}

    def charge(self, kind, seconds):
        self.cpu += seconds
        total, runs = self.spent.get(kind, (0.0, 0))
        self.spent[kind] = (total + seconds, runs + 1)

    def simulate(self, name, edges, gain, tail, until=None, check=None, kind="run", codes=SWEEP,
                 testbench=TESTBENCH, stop=None):
        """Edge records of one run; a run that check ends after its first edge gives that one only.
        stop, where given, replaces the stop that edges and tail make."""
        # KLU cuts a run by a fifth, but at tt, seed 2, gain 219 the operating point failed with KLU and
        # converged without it, so a deck whose operating point fails runs once more without KLU.
        for klu in (True, False):
            text = deck(self.header, self.netlist, self.seed, f"{name}.txt", gain,
                        stop_after(edges, tail) if stop is None else stop, klu, until, check, testbench)
            try:
                log, cpu = spicerun.run(text, self.folder, name, minutes=60)
                break
            except spicerun.SpiceError:
                stopped = self.folder / f"{name}.log"
                if not klu or not stopped.exists() or OP_FAILED not in stopped.read_text():
                    raise
                stopped.rename(self.folder / f"{name}-klu.log")
                # a run that stopped returns no CPU time, so its reported analysis time stands in
                self.charge(kind, spent(self.folder / f"{name}-klu.log"))
                self.log.append(f"{name}: no operating point with KLU, once more without it")
        self.charge(kind, cpu)
        if check and re.search(rf"^{SHORT}\s*$", log, re.M):
            edges = 1
        table = spicerun.read_table(self.folder / f"{name}.txt", WAVE_COLUMNS)
        found = {node: rising_edges(table["time"], table[node], self.vdd / 2) for node in WAVE_COLUMNS}
        return edge_record(found.pop("ref"), found, codes[:edges])

    def probe(self, gain):
        # the probe reads the line only, so it ends once tap16 has risen
        records = self.simulate(f"dtc_seed{self.seed}_probe{gain}", 1, gain, PROBE_STOP,
                                until=("tap16", 0.8 * self.vdd), kind="probe")
        self.note(gain, records[0])

    def note(self, gain, record):
        self.records[gain] = record
        self.probes[gain] = (record[f"tap{TAPS}"] - record["tap0"]) * 1e9

    def sweep(self, gain, check=False):
        """Read every code at a gain, or with check only the first edge where that line falls short
        of the aim. True where every code was read."""
        pause = T0 + self.records[min(self.records, key=lambda probed: abs(probed - gain))][f"tap{TAPS}"] + CHECK_TAIL
        records = self.simulate(f"dtc_seed{self.seed}_gain{gain}", len(SWEEP), gain, HIGH, kind="code run",
                                check=(LINE_AIM_NS * 1e-9, self.vdd / 2, pause) if check else None)
        if check:
            self.note(gain, records[0])
            if len(records) == 1:
                self.log.append(f"gain {gain}: line {self.probes[gain]:.4f} ns, short of the aim after the first edge")
                return False
        self.gain = gain
        self.result = transfer(SWEEP, records)
        return True

    def span(self, gain):
        """Delay from code 0 to full code at one gain code (ns)."""
        records = self.simulate(f"dtc_seed{self.seed}_span{gain}", len(SPAN_CODES), gain, 0.0, kind="span",
                                codes=SPAN_CODES, testbench=SPAN_TESTBENCH, stop=SPAN_STOP)
        return (records[1]["out"] - records[0]["out"]) * 1e9

    def run(self):
        # The search probes one edge at a time. A code whose next lower code is known to fall short
        # is the likely trim, so it runs as the whole measurement at once, which stops after its first
        # edge if the line falls short there too.
        code, done = self.first_gain, False
        while code is not None:
            if len(self.probes) == PROBES:
                raise ValueError(f"seed {self.seed}: no bracket after {PROBES} probes: {sorted(self.probes.items())}")
            if self.probes.get(code - 1, math.inf) < LINE_AIM_NS:
                done = self.sweep(code, check=True)
                if done:
                    break
            else:
                self.probe(code)
            code = next_probe(self.probes)
        if not done:
            self.sweep(bracket(self.probes)[1])
        for attempt in range(RETRIM):
            if self.result["range_ns"] >= TARGET_NS or self.gain == 255:
                break
            self.log.append(f"gain {self.gain} gave {self.result['range_ns']:.4f} ns, one code up")
            self.sweep(self.gain + 1)
        fast = self.simulate(f"dtc_seed{self.seed}_gain0", 2, 0, FAST_STOP, kind="gain 0")
        self.result.update(seed=self.seed, gain=self.gain, cpu_s=self.cpu, probes=dict(self.probes),
                           range_fast_ns=(fast[1]["out"] - fast[0]["out"]) * 1e9,
                           trim_check_ps=(self.probes.get(self.gain, math.nan) - self.result["line_ns"]) * 1000)
        return self.result


def span_figures(spans):
    """Least and largest span over the seeds, {seed: ns}, each with its seed."""
    for seed, span in spans.items():
        if not (isinstance(span, (int, float)) and math.isfinite(span) and span > 0):
            raise ValueError(f"seed {seed}: span {span!r} is not a positive number")
    least, least_seed = worst(spans, min)
    most, most_seed = worst(spans, max)
    return {"span_least_ns": least, "span_least_seed": least_seed, "span_most_ns": most, "span_most_seed": most_seed}


def span_gain(argv):
    """The gain code after --span, or None without it."""
    if "--span" not in argv:
        return None
    index = argv.index("--span")
    if index + 1 >= len(argv) or not re.fullmatch(r"\d+", argv[index + 1]) or int(argv[index + 1]) > 255:
        raise ValueError("--span needs a gain code from 0 to 255")
    return int(argv[index + 1])


def main_span(seeds, gain):
    with ThreadPoolExecutor(max_workers=len(seeds)) as pool:
        spans = dict(zip((s.seed for s in seeds), pool.map(lambda s: s.span(gain), seeds)))
    for s in seeds:
        for line in s.log:
            print(f"seed {s.seed}: {line}", file=sys.stderr)
        print(f"seed {s.seed}: span {spans[s.seed]:.4f} ns at gain {gain}, cpu {s.cpu:.0f} s", file=sys.stderr)
    figures = span_figures(spans)
    figures.update(gain=gain, seeds=len(seeds), cpu_s=sum(s.cpu for s in seeds))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    spicerun.print_cost()


def main():
    header, netlist, folder = spicerun.environment()
    gain = span_gain(sys.argv[1:])
    for bench in (TESTBENCH, SPAN_TESTBENCH, TESTBENCH.parent / "tb_dtc_fixture.sp"):
        if not bench.exists():
            raise spicerun.SpiceError(f"{bench} is missing")
    for cell in ("bias", "dtc", "pfd_inv", "pfd_inv4"):
        if not re.search(rf"^\.subckt\s+{cell}\s", netlist.read_text(), re.M | re.I):
            raise spicerun.SpiceError(f"the netlist holds no {cell} cell")
    vdd = read_vdd(header)
    first_gain = FIRST_GAIN.get(os.environ.get("SIGNOFF_PROCESS", "tt"), FIRST_GAIN["tt"])
    folder.mkdir(parents=True, exist_ok=True)
    # DTC_SEEDS (for example "1") narrows a hand run, and CI leaves it unset
    chosen = [int(seed) for seed in os.environ.get("DTC_SEEDS", "").split(",") if seed] or SEEDS
    seeds = [Seed(header, netlist, folder, vdd, seed, first_gain) for seed in chosen]
    if gain is not None:
        main_span(seeds, gain)
        return
    with ThreadPoolExecutor(max_workers=len(seeds)) as pool:
        results = list(pool.map(Seed.run, seeds))

    for r, s in zip(results, seeds):
        for line in s.log:
            print(f"seed {r['seed']}: {line}", file=sys.stderr)
        probes = ", ".join(f"{code}: {line:.4f}" for code, line in sorted(s.probes.items()))
        print(f"seed {r['seed']}: probes {probes} ns, gain {r['gain']}, range {r['range_ns']:.4f} ns, steps {min(r['steps']):.2f} to {max(r['steps']):.2f} ps, "
              f"boundaries {min(r['boundaries']):.2f} to {max(r['boundaries']):.2f} ps, "
              f"range at gain 0 {r['range_fast_ns']:.4f} ns, cpu {r['cpu_s']:.0f} s",
              file=sys.stderr)
        runs = ", ".join(f"{kind} {seconds:.0f} s in {count}" for kind, (seconds, count) in s.spent.items())
        print(f"seed {r['seed']}: CPU by run kind: {runs}", file=sys.stderr)
    by_seed = {r["seed"]: r for r in results}
    figures = {
        "range_ns": worst({k: r["range_ns"] for k, r in by_seed.items()}, min)[0],
        "step_max_ps": worst({k: max(r["steps"]) for k, r in by_seed.items()}, max)[0],
        "step_min_ps": worst({k: min(r["steps"]) for k, r in by_seed.items()}, min)[0],
        "range_min_ns": worst({k: r["range_fast_ns"] for k, r in by_seed.items()}, max)[0],
        "seeds": len(results),
        "gain_code_min": min(r["gain"] for r in results),
        "gain_code_max": max(r["gain"] for r in results),
        "cell_ps": sum(r["cell_ps"] for r in results) / len(results),
        "cell_sigma_pct": max(r["cell_sigma_pct"] for r in results),
        "boundary_step_max_ps": max(max(r["boundaries"]) for r in results),
        "boundary_step_min_ps": min(min(r["boundaries"]) for r in results),
        "fine_step_max_ps": max(max(r["fine_steps"]) for r in results),
        "fine_step_min_ps": min(min(r["fine_steps"]) for r in results),
        "fine_full_scale_ps": sum(r["fine_full_scale_ps"] for r in results) / len(results),
        "pointer_spread_ps": max(r["pointer_spread_ps"] for r in results),
        "synthesis_check_ps": max(r["synthesis_check_ps"] for r in results),
        "trim_check_ps": max((abs(r["trim_check_ps"]) for r in results if r["gain"] in r["probes"]), default=0.0),
        "cpu_s": sum(r["cpu_s"] for r in results),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    spicerun.print_cost()


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SpiceError, ValueError, OSError) as error:
        print(f"dtc bench: {error}", file=sys.stderr)
        sys.exit(1)
