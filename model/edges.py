"""Timing noise of the divider's output edge and of the post-divider and buffer, stage by stage."""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import spicerun  # noqa: E402
from waveform import crossings, level_at  # noqa: E402

F_REF = 26e6
F_VCO = 737.28e6


class EdgeError(ValueError):
    pass


# stages of each deck's rising output edge: (input column, output column, output rising)
PATHS = {
    "divider": ("divedge", ["in", "inb", "ck0", "qb0", "ck1", "qb1", "ck2", "qb2", "ck3", "qb3", "last", "lastb",
                            "out", "pfd_y"],
                [False, True, False, True, False, True, False, True, False, True, False, True, False]),
    "output": ("outedge", ["vco", "inb", "ck", "a0", "o1", "mb", "pd_out", "x", "y", "z", "clk_out"],
               [False, True, False, True, False, True, False, True, False, True]),
}
# edges a second at each path's output: one divider edge a reference cycle, and the post-divider at 1
RATES = {"divider": F_REF, "output": F_VCO}
# the second divider edge, as the first one comes out of reset
AFTER = {"divider": 15e-9, "output": 2.0e-9}
SLEW_LEVELS = (0.3, 0.7)


# waveforms

def slew_at(times, values, when, rising, vdd):
    """Slew through 30 % to 70 % of the supply on the edge that crosses the middle at when."""
    low, high = (level * vdd for level in SLEW_LEVELS)
    first, second = (low, high) if rising else (high, low)
    before = [t for t in crossings(times, values, first, rising) if t <= when]
    after = [t for t in crossings(times, values, second, rising) if t >= when]
    if not before or not after:
        raise EdgeError(f"no whole edge around {when:.4g} s")
    span = after[0] - before[-1]
    if not span > 0:
        raise EdgeError(f"an edge of {span:.3g} s around {when:.4g} s")
    return (high - low) / span


def stage_points(table, columns, rising, vdd, after):
    """For each stage, back from the output's first edge after the given time: the input level when
    the output crosses vdd/2, and the output's slew there."""
    if len(columns) != len(rising) + 1:
        raise EdgeError(f"{len(columns)} nodes for {len(rising)} stages")
    times = table["time"]
    level = vdd / 2
    last = [t for t in crossings(times, table[columns[-1]], level, rising[-1], columns[-1]) if t > after]
    if not last:
        raise EdgeError(f"no {'rising' if rising[-1] else 'falling'} edge of {columns[-1]} after {after:.4g} s")
    when = last[0]
    points = []
    for stage in range(len(rising) - 1, -1, -1):
        output, source = columns[stage + 1], columns[stage]
        points.append({"output": output, "time": when,
                       "input_level": level_at(times, table[source], when, source),
                       "slew": slew_at(times, table[output], when, rising[stage], vdd)})
        source_rising = rising[stage - 1] if stage else not rising[0]
        earlier = [t for t in crossings(times, table[source], level, source_rising, source) if t <= when]
        if not earlier:
            raise EdgeError(f"{output} switched with no edge of {source} before it")
        when = earlier[-1]
    return points[::-1]


# noise to timing

def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise EdgeError(f"{name} = {value!r} is not a positive number")
    return float(value)


def stage_variance(white, current, slew, swing):
    """Variance of one edge's crossing time from white current noise S_i (A^2/Hz, one-sided).

    The output reaches the crossing swing / slew after it starts to move, and the noise charge of
    that time, S_i tau / 2, moves the crossing by itself over the charging current."""
    white = float(white)
    if not math.isfinite(white) or white < 0:
        raise EdgeError(f"white noise {white!r} is negative or not a number")
    current = _positive(current, "current")
    slew = _positive(slew, "slew")
    swing = _positive(swing, "swing")
    tau = swing / slew
    return white * tau / (2 * current**2)


def stage_time_density(frequencies, density, current, slew, swing, rate, f):
    """Time-error density (s^2/Hz, one-sided) of one stage's edges at the given offsets.

    White noise gives each edge its own error, sampled at the edge rate, and slow noise (the excess
    over the white level at the highest frequency) moves the delay by tau dI / I."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2 or np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise EdgeError("noise frequencies must rise and be positive, two or more")
    if density.shape != frequencies.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise EdgeError(f"a stage density of {density.size} values for {frequencies.size} frequencies, "
                        "or a negative or non-finite one")
    rate = _positive(rate, "edge rate")
    variance = stage_variance(density[-1], current, slew, swing)
    tau = swing / slew
    excess = np.maximum(density - density[-1], 1e-300)
    slow = np.exp(np.interp(np.log(f), np.log(frequencies), np.log(excess)))
    return 2 * variance / rate + tau**2 * slow / current**2


def path_time_density(path, f):
    """Sum over the stages of one path, which switch one after the other with their own noise."""
    for key in ("frequencies", "swing", "rate", "stages"):
        if key not in path:
            raise EdgeError(f"edge path lacks {key}")
    if not path["stages"]:
        raise EdgeError("edge path holds no stage")
    total = np.zeros_like(np.asarray(f, dtype=float))
    for stage in path["stages"]:
        for key in ("current", "slew", "density"):
            if key not in stage:
                raise EdgeError(f"stage {stage.get('output', '?')} lacks {key}")
        total = total + stage_time_density(path["frequencies"], stage["density"], stage["current"], stage["slew"],
                                           path["swing"], path["rate"], f)
    return total


def path_sigma(path):
    """Edge jitter of the path from white noise alone, rms s."""
    return math.sqrt(sum(stage_variance(stage["density"][-1], stage["current"], stage["slew"], path["swing"])
                         for stage in path["stages"]))


# runs

def measure_path(session, name):
    """Transient of one deck for the stages' levels and slews, then the same deck with each stage held."""
    testbench, columns, rising = PATHS[name]
    # At ss, 125 C the output path's transient stopped on the time step at the clock's first edge
    # under trap, so a stop runs again under Gear.
    text = session.deck(testbench, {"held": 0})
    first = re.search(r"^\.option (.*)$", text, re.M)
    if not first or "method=trap" not in first.group(1):
        raise EdgeError(f"{testbench} has no trap .option line")
    session.simulate_tried(testbench, text, [first.group(1), first.group(1).replace("method=trap", "method=gear")])
    table = spicerun.read_table(session.folder / f"{testbench}.txt", columns)
    points = stage_points(table, columns, rising, session.vdd, AFTER[name])
    levels = {f"v{k}": point["input_level"] for k, point in enumerate(points, 1)}
    log = session.run(f"{testbench}_held", testbench, dict(held=1, **levels))
    currents = spicerun.values(log, [f"i{k}_a" for k in range(1, len(points) + 1)])
    stages, frequencies = [], None
    for k, point in enumerate(points, 1):
        noise = spicerun.read_table(session.folder / f"noise_{testbench}{k}.txt", ["density"])
        if frequencies is None:
            frequencies = noise["time"]
        elif noise["time"] != frequencies:
            raise EdgeError(f"stage {k} of {testbench} has other noise frequencies")
        current = abs(currents[f"i{k}_a"])
        if not current > 0:
            raise EdgeError(f"stage {point['output']} of {testbench} carries no current at its crossing")
        stages.append({"output": point["output"], "input_level": point["input_level"], "slew": point["slew"],
                       "current": current, "density": [value * value for value in noise["density"]]})
    return {"frequencies": frequencies, "swing": session.vdd / 2, "rate": RATES[name], "stages": stages}


def measure_edges(session):
    """Both paths at the session's corner, as noise["edges"]."""
    return {name: measure_path(session, name) for name in PATHS}
