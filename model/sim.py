"""Runs of the SV loop model in Icarus: lock from enable, spur traces after LMS, and the phase step."""

import argparse
import re
import resource
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
RTL = ROOT / "rtl"
DEFAULT_PARAMS = MODEL / "params_tt.svh"

F_REF = 26e6
WORD = 1 << 20
LOCK_WORD = (28, 374261)
CHANNELS = [(18, 948558), (23, 661409), (28, 374261)]
SWEEP = [(28, 1), (28, 4096), (28, 1 << 16), (28, 1 << 19), (28, WORD - 1)] + CHANNELS

# Window of the spur trace in reference cycles, and the wait after lock before it opens. The LMS keeps
# tracking after calibration, so the wait lets its dither settle. A power of two keeps the FFT bins on
# multiples of fref/4096, where the lines of F = 4096, 2^16 and 2^19 fall exactly.
SPUR_WINDOW = 4096
SPUR_SETTLE_US = 20.0
LOCK_LIMIT_US = 150.0

# Step run: the fixed codes of the transistor settling run, a phase step once the loop has settled.
# The step lands a quarter cycle after a reference edge, because the crystal schedules its next edge
# at the falling edge and a shift at that very time would race it.
STEP_AT = (1560 + 0.25) / F_REF
STEP_CYCLES = 60
STEP_BEFORE = 4

# Words whose fractional pattern repeats too slowly for the event-driven window are traced by the
# per-cycle run (tb_cycles) over one whole period, with the codes that LMS and the offset loop left in
# the event-driven run. It costs about 0.12 ms of CPU a cycle against 0.7 ms.
CYCLES_SKIP = 2000
CODES_WINDOW = 256
CYCLES_TIMEOUT_S = 1800

TIMEOUT_S = 600
NAME_VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SimError(RuntimeError):
    pass


def check_params(params):
    path = Path(params) if params is not None else DEFAULT_PARAMS
    if not path.is_file():
        raise SimError(f"model params file {path} not found")
    return path.resolve()


def compile_bench(top, sources, params, folder):
    """iverilog -g2012 of one testbench, with the params file named by COOT_PARAMS."""
    params = check_params(params)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    missing = [str(source) for source in sources if not Path(source).is_file()]
    if missing:
        raise SimError(f"model sources not found: {', '.join(missing)}")
    output = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, f'-DCOOT_PARAMS="{params}"', "-o", str(output)]
    command += [str(source) for source in sources]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise SimError("iverilog not found: install Icarus Verilog 13") from error
    errors = [line for line in (done.stdout + done.stderr).splitlines() if "sorry:" not in line and line.strip()]
    if done.returncode != 0 or not output.is_file():
        detail = "\n".join(errors[:12])
        raise SimError(f"{top} does not compile with params {params}:\n{detail}")
    return output


def run_bench(vvp, plusargs, folder, timeout=TIMEOUT_S):
    """vvp of a compiled bench: its output and the CPU seconds it took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["vvp", "-n", str(vvp)] + [f"+{arg}" for arg in plusargs], cwd=folder,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimError(f"{Path(vvp).name} ran past {timeout} s") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"\b(FATAL|ERROR)\b|\$fatal|error:", text, re.I):
        tail = "\n".join(text.splitlines()[-12:])
        raise SimError(f"{Path(vvp).name} failed (exit {done.returncode}):\n{tail}")
    return text, cpu


def values(text, names):
    """The last 'name = value' of each name, as floats; 'none' and a missing name both raise."""
    found = {}
    for line in text.splitlines():
        match = NAME_VALUE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    result = {}
    for name in names:
        if name not in found:
            raise SimError(f"model output has no '{name} = ...' line")
        try:
            result[name] = float(found[name])
        except ValueError as error:
            raise SimError(f"model output gives {name} = {found[name]}") from error
    return result


def status(text):
    """The last status line of tb_loop as a dict of integers and floats."""
    lines = [line for line in text.splitlines() if line.startswith("at_us = ")]
    if not lines:
        raise SimError("model output has no status line")
    words = lines[-1].split()
    result = {}
    for index in range(0, len(words) - 2, 3):
        name, equals, value = words[index:index + 3]
        if equals != "=":
            raise SimError(f"status line not understood: {lines[-1]}")
        result[name] = float(value)
    return result


TRACE_COLUMNS = ("time_s", "error_s", "code", "gain", "vctrl_v", "trim")


def read_trace(path, columns=TRACE_COLUMNS):
    """Per-reference-cycle record of the model: time, error (s), code, gain, vctrl and trim columns.

    The step run's fixed codes leave the trim out, so it reads the first five columns alone."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"trace {path} not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(columns):
            raise SimError(f"{path}:{number}: expected {len(columns)} columns ({' '.join(columns)}), "
                           f"found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise SimError(f"{path}:{number}: not a number: {line.strip()}") from error
    if not rows:
        raise SimError(f"trace {path} holds no cycle")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SimError(f"trace {path} holds a value that is not finite")
    return {name: table[:, column] for column, name in enumerate(columns)}


def loop_sources():
    logic = sorted(RTL.glob("coot_*.sv"))
    if not (RTL / "coot_logic.sv").is_file():
        raise SimError(f"{RTL / 'coot_logic.sv'} not found: the lock and spur runs close the loop through the logic")
    return [MODEL / "coot_model.sv", MODEL / "tb_loop.sv"] + logic


def cycles_sources():
    return [MODEL / "coot_model.sv", MODEL / "tb_cycles.sv", RTL / "coot_accum.sv"]


def pattern_period(fraction):
    """Reference cycles after which the accumulator's residue repeats."""
    if not 0 <= fraction < WORD:
        raise SimError(f"fraction {fraction} outside 0 to 2^20 - 1")
    return WORD // np.gcd(fraction, WORD) if fraction else 1


def needs_cycles(fraction, window=SPUR_WINDOW):
    """True where the window holds fewer than two periods of the fraction's lowest line."""
    lowest = min(fraction, WORD - fraction)
    return lowest * window < 2 * WORD


def fixed_sources():
    return [MODEL / "coot_model.sv", MODEL / "tb_fixed.sv", RTL / "coot_accum.sv"]


def work_folder(folder):
    if folder is None:
        return Path(tempfile.mkdtemp(prefix="coot_model_"))
    # vvp runs inside the folder, so a relative name would be taken twice
    return Path(folder).resolve()


def lock(params=None, folder=None, n=LOCK_WORD[0], fraction=LOCK_WORD[1], limit_us=LOCK_LIMIT_US):
    """Enable to lock through coot_logic: lock time in us and the codes the logic settled on."""
    folder = work_folder(folder)
    vvp = compile_bench("tb_loop", loop_sources(), params, folder)
    text, cpu = run_bench(vvp, ["no_clk_out", f"n={n}", f"f={fraction}", f"limit_us={limit_us}"], folder)
    (folder / f"lock_{n}_{fraction}.log").write_text(text)
    if re.search(r"^lock_us = none", text, re.M):
        raise SimError(f"no lock within {limit_us} us of enable at N = {n}, F = {fraction}")
    result = values(text, ["lock_us", "enable_us"])
    result.update(status(text))
    result["cpu_s"] = cpu
    return result


def spur(params=None, folder=None, n=28, fraction=374261, window=SPUR_WINDOW, settle_us=SPUR_SETTLE_US,
         limit_us=LOCK_LIMIT_US):
    """Lock, wait for LMS, then the time-error trace over a window of reference cycles."""
    folder = work_folder(folder)
    vvp = compile_bench("tb_loop", loop_sources(), params, folder)
    trace = folder / f"spur_{n}_{fraction}.txt"
    event_window = CODES_WINDOW if needs_cycles(fraction, window) else window
    args = ["no_clk_out", f"n={n}", f"f={fraction}", f"limit_us={limit_us}", f"window={event_window}",
            f"settle_us={settle_us}", f"record={trace}"]
    text, cpu = run_bench(vvp, args, folder)
    (folder / f"spur_{n}_{fraction}.log").write_text(text)
    if re.search(r"^lock_us = none", text, re.M):
        raise SimError(f"no lock within {limit_us} us of enable at N = {n}, F = {fraction}")
    if not re.search(r"^done$", text, re.M):
        raise SimError(f"spur run at N = {n}, F = {fraction} did not finish")
    result = values(text, ["lock_us"])
    result.update(status(text))
    result["cpu_s"] = cpu
    result["mode"] = "events"
    if needs_cycles(fraction, window):
        trace, cpu = spur_cycles(params, folder, n, fraction, result)
        result["cpu_s"] += cpu
        result["mode"] = "cycles"
        window = pattern_period(fraction)
    record = read_trace(trace)
    if len(record["error_s"]) != window:
        raise SimError(f"trace {trace} holds {len(record['error_s'])} cycles of the {window} asked for")
    result["error_s"] = record["error_s"]
    result["record"] = record
    result["trace"] = trace
    return result


def spur_cycles(params, folder, n, fraction, codes):
    """One whole period of the word, per cycle, with the codes of the event-driven run."""
    vvp = compile_bench("tb_cycles", cycles_sources(), params, folder)
    trace = folder / f"spur_{n}_{fraction}_cycles.txt"
    args = [f"n={n}", f"f={fraction}", f"band={codes['band']:.0f}", f"icp={codes['icp']:.0f}",
            f"trim={codes['trim']:.0f}", f"gain={codes['gain']:.0f}", f"vctrl={codes['vctrl_v']:.6f}",
            f"cycles={pattern_period(fraction)}", f"skip={CYCLES_SKIP}", f"record={trace}"]
    text, cpu = run_bench(vvp, args, folder, timeout=CYCLES_TIMEOUT_S)
    (folder / f"spur_{n}_{fraction}_cycles.log").write_text(text)
    if not re.search(r"^done$", text, re.M):
        raise SimError(f"per-cycle run at N = {n}, F = {fraction} did not finish")
    return trace, cpu


def step(params=None, folder=None, size=300e-12, at=STEP_AT, cycles=STEP_CYCLES, band=22, gain=150, icp=10,
         trim=16):
    """Phase step of the reference in lock at 737.28 MHz with fixed codes: the per-cycle time error."""
    folder = work_folder(folder)
    vvp = compile_bench("tb_fixed", fixed_sources(), params, folder)
    trace = folder / "step.txt"
    start = at - STEP_BEFORE / F_REF
    stop = at + (cycles + 1) / F_REF
    args = ["no_clk_out", f"band={band}", f"gain={gain}", f"icp={icp}", f"trim={trim}", f"stop={stop:.9e}",
            f"phase_step={size:.6e}", f"phase_step_at={at:.9e}", f"trace_from={start:.9e}", f"trace={trace}"]
    text, cpu = run_bench(vvp, args, folder)
    (folder / "step.log").write_text(text)
    record = read_trace(trace, TRACE_COLUMNS[:5])
    after = record["time_s"] >= at
    if after.sum() < cycles or (~after).sum() < 1:
        raise SimError(f"step trace {trace} holds {(~after).sum()} cycles before and {after.sum()} after the step")
    before = record["error_s"][~after].mean()
    return {"size_s": size, "before_s": before, "errors_s": record["error_s"][after][:cycles],
            "response_s": record["error_s"][after][:cycles] - before, "trace": trace, "cpu_s": cpu}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["lock", "spur", "step"])
    parser.add_argument("--params", type=Path, default=DEFAULT_PARAMS)
    parser.add_argument("--out", type=Path, required=True, help="run folder")
    parser.add_argument("--n", type=int)
    parser.add_argument("--f", type=int)
    parser.add_argument("--step-ps", type=float, default=300.0)
    args = parser.parse_args(argv)
    started = time.monotonic()
    if args.mode == "lock":
        n, fraction = args.n or LOCK_WORD[0], args.f if args.f is not None else LOCK_WORD[1]
        result = lock(args.params, args.out, n, fraction)
        for name in ("lock_us", "band", "gain", "trim", "icp", "vctrl_v", "cal_done", "cal_fail", "cpu_s"):
            print(f"{name} = {result[name]:g}")
    elif args.mode == "spur":
        words = [(args.n, args.f)] if args.n is not None else SWEEP
        for n, fraction in words:
            result = spur(args.params, args.out, n, fraction)
            error = result["error_s"]
            print(f"N = {n} F = {fraction} ({result['mode']}): lock {result['lock_us']:.2f} us, gain {result['gain']:.0f}, "
                  f"{len(error)} cycles, error mean {error.mean() * 1e12:.3f} ps, rms about it "
                  f"{error.std() * 1e12:.3f} ps, trace {result['trace']}, {result['cpu_s']:.1f} CPU s")
    else:
        result = step(args.params, args.out, args.step_ps * 1e-12)
        print(f"time error before the step = {result['before_s'] * 1e12:.3f} ps")
        print("time errors after the step (ps): " + " ".join(f"{e * 1e12:.1f}" for e in result["errors_s"]))
        print(f"cpu_s = {result['cpu_s']:.2f}")
    print(f"# {time.monotonic() - started:.1f} s wall")


if __name__ == "__main__":
    try:
        main()
    except SimError as error:
        sys.exit(f"model/sim.py: {error}")
