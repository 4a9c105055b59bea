"""The model bench: block figures at the corner, the SV model's runs, and the loop, spur and noise rows."""

import importlib.util
import json
import math
import os
import resource
import sys
import time
import traceback
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# Python puts this script's folder first on the path, where this file would hide the model package.
sys.path[0] = str(ROOT)

from model import budget, loop, spur  # noqa: E402

F_REF = 26e6
WORD = 1 << 20
# fraction sweep: near-integer words and powers of two at N = 28, then the channels
SWEEP = [(28, 1), (28, 4096), (28, 1 << 16), (28, 1 << 19), (28, WORD - 1)] + sorted(loop.CHANNELS.values())

SCALARS = ("F_REF", "VCTRL_REF", "VCTRL_MIN", "VCTRL_MAX", "VPRE", "ICP_STEP", "TRIM_STEP", "CP_MISMATCH",
           "R1", "C1", "C2", "PFD_RESET", "ARBITER_OFFSET", "DIV_DELAY", "BIAS_SETTLE", "DTC_CELL_AT_GAIN0",
           "DTC_CELL_SLOPE", "DTC_FINE_RATIO", "DTC_OFFSET")
ARRAYS = {"BAND_F0": 32, "BAND_KV": 32, "DTC_TAP_ERR": 16, "DTC_CELL": 256}


class BenchError(RuntimeError):
    pass


# params file

def _real(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"measured {name} = {value!r} is not a number")
    return f"{float(value):.6e}"


def params_text(measured, corner):
    """The SV model's include file for the corner, from the measured dict."""
    missing = [name for name in (*SCALARS, *ARRAYS) if name not in measured]
    if missing:
        raise BenchError(f"measured figures lack {', '.join(missing)}")
    lines = [f"// Block figures at corner {corner}, measured on transistors by model/measure.py in this run"]
    # The model then reads the cell of every gain code from the table. The tangent at the trim stays
    # for the noise budget, but it falls short of the slowest channel's cell at ss.
    lines.append("`define COOT_DTC_CELL_TABLE")
    for name in SCALARS:
        lines.append(f"localparam real {name} = {_real(measured[name], name)};")
    for name, size in ARRAYS.items():
        values = measured[name]
        if not isinstance(values, list) or len(values) != size:
            raise BenchError(f"measured {name} must be a list of {size}")
        body = ", ".join(_real(value, f"{name}[{index}]") for index, value in enumerate(values))
        lines.append(f"real {name} [0:{size - 1}] = '{{{body}}};")
    return "\n".join(lines) + "\n"


# runs

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run this bench through 'signoff sim signoff/coot.toml model'")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]),
            os.environ.get("SIGNOFF_CORNER", "unknown"))


# parts of the block figures, by run name
PARTS = (("bands", "vco_b"), ("vco noise", "vconoise"), ("kicks", "isf"), ("dtc", "dtc"), ("pfd", "pfd"),
         ("pump", "pump"), ("bias", "bias"), ("edges", "divedge"), ("edges", "outedge"), ("divider", "div"),
         ("common noise", "vcostep"), ("common noise", "vcoline"))


def cpu_parts(runs):
    """CPU seconds of the block runs {name: s} summed by part; a run of no known part fails."""
    parts = {name: 0.0 for name, _ in PARTS}
    for run, seconds in runs.items():
        if run == "total":
            continue
        part = next((name for name, prefix in PARTS if run.startswith(prefix)), None)
        if part is None:
            raise BenchError(f"block run {run} belongs to no part")
        parts[part] += seconds
    return parts


def logic_bench():
    """bench/logic.py, loaded by path because this folder on the path would hide the model package."""
    path = ROOT / "bench" / "logic.py"
    spec = importlib.util.spec_from_file_location("coot_logic_bench", path)
    if spec is None or not path.is_file():
        raise BenchError(f"{path} not found")
    module = importlib.util.module_from_spec(spec)
    path_before = list(sys.path)
    try:
        spec.loader.exec_module(module)
    finally:
        sys.path[:] = path_before
    return module


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def spur_case(measured, n, fraction, run):
    """Worst output spur of one word from the model's divider edges, its lines against the
    predicted positions, and the worst line that the PFD error alone would give through the loop."""
    record = run.get("record")
    if record is not None:
        trace = {"time": record["time_s"], "error": record["error_s"], "code": record["code"],
                 "gain": record.get("gain"), "trim": record.get("trim")}
    else:
        trace = spur.read_trace(run["trace"])
    fvco = F_REF * (n + fraction / WORD)
    deviation = spur.output_deviation(trace, n, fraction)
    lines = spur.output_spurs(deviation, fvco)
    if not lines:
        raise BenchError(f"no line in the output of N = {n}, F = {fraction}")
    predicted = spur.predicted_fundamental(n, fraction)
    bin_hz = F_REF / len(deviation)
    check = spur.check_positions(lines, predicted["f_spur_hz"], bin_hz)

    # Sign-LMS toggles the gain, and the offset loop the trim, in limit cycles of their own that the
    # accumulator's pattern does not predict. Lines off the word's grid must sit on the grid of all
    # these patterns together, or among the lines of a toggling that does not repeat.
    toggles = None
    if check and check["off_grid"]:
        missing = [name for name in spur.TOGGLES if trace.get(name) is None]
        if missing:
            raise BenchError(f"trace of N = {n}, F = {fraction} has no {' or '.join(missing)} column")
        toggles = spur.explain_off_grid(check["off_grid"], predicted["Y"] * predicted["R"], bin_hz, trace["code"],
                                        {name: trace[name] for name in spur.TOGGLES}, deviation=deviation,
                                        fvco=fvco, error=trace["error"])

    model = loop.band_loop(measured, int(run["band"]), fvco, int(run["icp"]))
    linear = spur.worst_spur(trace["error"], fvco, model)
    return {"n": n, "fraction": fraction, "band": int(run["band"]), "icp": int(run["icp"]),
            "gain": int(run["gain"]), "lock_us": run["lock_us"], "cycles": len(deviation), "worst": lines[0],
            "linear": linear, "predicted": predicted, "check": check, "toggles": toggles, "deviation": deviation}


def print_spur_table(cases):
    print("# spur sweep after LMS: SV model, output wander at the divider edges, lines from 10 kHz")
    print("# (PFD column: the PFD error alone through the linear loop, which leaves out the pump charge")
    print("#  of the mismatch and the offset loop, so it reads high below the bandwidth)")
    print(f"# {'N':>3s} {'F':>8s} {'band':>4s} {'Icp':>3s} {'gain':>4s} {'lock us':>7s} {'cycles':>6s} "
          f"{'dBc':>7s} {'at Hz':>10s} {'PFD dBc':>7s} {'f_spur Hz':>12s} {'Y':>5s} {'R':>4s}  positions")
    for case in cases:
        check = case["check"]
        if check is None:
            positions = "f_spur below two bins, not resolved"
        else:
            positions = f"{len(check['checked']) - len(check['off_grid'])} of {len(check['checked'])} on the grid"
        predicted = case["predicted"]
        print(f"# {case['n']:3d} {case['fraction']:8d} {case['band']:4d} {case['icp']:3d} {case['gain']:4d} "
              f"{case['lock_us']:7.2f} {case['cycles']:6d} {case['worst']['dbc']:7.2f} "
              f"{case['worst']['frequency_hz']:10.0f} {case['linear']['dbc']:7.2f} {predicted['f_spur_hz']:12.2f} "
              f"{predicted['Y']:5d} {predicted['R']:4d}  {positions}")
        if check and check["off_grid"]:
            print_toggles(check["off_grid"], case["toggles"])


def print_toggles(off_grid, toggles):
    """Which of the gain's and the trim's patterns explain the lines off the word's grid."""
    worst = off_grid[0]
    periods = toggles["periods"]
    patterns = ", ".join(f"{name} {'constant' if periods[name] == 1 else f'cycle {periods[name]}'}"
                         if periods[name] else f"{name} not repeating" for name in spur.TOGGLES)
    if toggles["grid"] is not None:
        where = (f"on the grid of {toggles['common']} reference cycles (word {toggles['word_period']}, "
                 f"{patterns})")
    elif toggles["common"] is not None:
        where = (f"among the {toggles['dither_lines']} lines of the gain's and the trim's dither, as their common "
                 f"period of {toggles['common']} reference cycles ({patterns}) is finer than two bins")
    else:
        where = f"among the {toggles['dither_lines']} lines of the gain's and the trim's dither ({patterns})"
    print(f"#     {len(off_grid)} lines off the grid (largest {worst['dbc']:.2f} dBc at {worst['frequency_hz']:.0f} Hz), "
          f"all but {len(toggles['unexplained'])} {where}")
    for line in toggles["unexplained"][:5]:
        print(f"#       on none: {line['frequency_hz']:.0f} Hz, {line['dbc']:.2f} dBc")


def print_loop_table(rows, measured):
    print("# loop: every band that band search can select, at the gain measured 10 mV either side of its lock")
    print("# voltage on transistors, linear model with the half-period sampling delay")
    print(f"# {'channel MHz':>11s} {'band':>4s} {'at vpre':>8s} {'vctrl V':>7s} {'MHz/V':>6s} {'Icp':>3s} "
          f"{'fc MHz':>7s} {'bw MHz':>7s} {'PM deg':>7s} {'peak dB':>7s}")
    entries = [(case["channel_hz"], case["band"], case) for case in rows["cases"]]
    entries += [(case["channel_hz"], case["band"], case) for case in rows["left_out"]]
    for channel_hz, band, case in sorted(entries, key=lambda item: (item[0], item[1])):
        channel = measured["channels"][f"{channel_hz / 1e6:g}"]
        entry = next(item for item in channel["bands"] if item["band"] == band)
        offset = f"{100 * (entry['f_vpre_hz'] / channel['target_hz'] - 1):+7.2f}%"
        if "bandwidth_hz" in case:
            print(f"# {channel_hz / 1e6:11.2f} {band:4d} {offset:>8s} {case['vctrl']:7.3f} {case['kv'] / 1e6:6.0f} "
                  f"{case['icp_code']:3d} {case['crossover_hz'] / 1e6:7.3f} {case['bandwidth_hz'] / 1e6:7.3f} "
                  f"{case['phase_margin_deg']:7.2f} {case['peaking_db']:7.2f}")
        else:
            print(f"# {channel_hz / 1e6:11.2f} {band:4d} {offset:>8s}  left out: {case['reason']}")
    windows = ", ".join(f"{name} MHz {100 * (low - 1):+.2f} to {100 * (high - 1):+.2f} %"
                        for name, (low, high) in ((name, channel["count_window"])
                                                  for name, channel in measured["channels"].items()))
    print(f"# count threshold reads either way between: {windows}")
    for name, case in (("bw_min", rows["bw_min_case"]), ("bw_max", rows["bw_max_case"]), ("pm_min", rows["pm_min_case"])):
        print(f"# {name} set by band {case['band']} at {case['channel_hz'] / 1e6:.2f} MHz")


def print_common(noise, result):
    """Gains behind the budget's common rows, their sum and the free-running noise they give."""
    gains = noise["vco_line_gain"]
    print(f"# VCO common rows: Kv {noise['vco_common_kv'] / 1e6:.0f} MHz/V from a {noise['vco_line_step'] * 1e3:g} mV "
          f"step on vctrl; gate lines vbn {gains['vbn'] / 1e6:+.0f}, vbp {gains['vbp'] / 1e6:+.0f}, "
          f"vtn {gains['vtn'] / 1e6:+.0f} and vtp {gains['vtp'] / 1e6:+.0f} MHz/V from steps with the other lines held")
    print(f"# the lines' gains give {noise['vco_common_gain']:.3f} of that Kv from vctrl (one where they agree)")
    common = math.sqrt(sum(sigma**2 for name, sigma, _ in result["rows"] if name.startswith("VCO common")))
    print(f"# VCO common rows together {common * 1e12:.3f} ps; free-running L(1 MHz) from them "
          f"{budget.common_free_running_dbc(noise, 1e6):.1f} dBc/Hz")


def measure_edges(measured, header, netlist, folder, corner):
    """The divider's and the output path's stages, added to the block figures' noise and CPU seconds."""
    from model import edges, measure
    if not isinstance(measured.get("noise"), dict) or not isinstance(measured.get("cpu_s"), dict):
        raise BenchError("measured figures lack their noise or CPU seconds")
    session = measure.Session(header, netlist, folder, corner)
    try:
        measured["noise"]["edges"] = edges.measure_edges(session)
    finally:
        session.runs.shutdown()
    measured["cpu_s"].update(session.cpu)
    measured["cpu_s"]["total"] = sum(seconds for run, seconds in measured["cpu_s"].items() if run != "total")


def main():
    started = time.monotonic()
    header, netlist, folder, corner = environment()
    folder.mkdir(parents=True, exist_ok=True)
    failures = []
    figures = {}

    # block figures
    from model import measure
    before = cpu_seconds()
    measured = measure.measure(header, netlist, folder, corner)
    measure_edges(measured, header, netlist, folder, corner)
    block_cpu = cpu_seconds() - before
    (folder / "measured.json").write_text(json.dumps(measured, indent=1))
    params = folder / "params.svh"
    params.write_text(params_text(measured, corner))
    if not isinstance(measured.get("cpu_s"), dict):
        raise BenchError("measured figures lack their CPU seconds")
    # A run's CPU is that of the children reaped while it ran, so two runs that overlap count each
    # other and the parts can add up to more than the whole. Retried attempts count in the whole only.
    parts = cpu_parts(measured["cpu_s"])
    print(f"# block figures: schematic (transistors) at {corner} by model/measure.py, {block_cpu:.0f} CPU s")
    print("# block runs by part, CPU s: " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in parts.items()))
    cells = measured.get("DTC_CELLS", {})
    if "DTC_FIT_ERROR" in measured:
        print(f"# dtc cells at gains {', '.join(sorted(cells, key=int))}: line model within "
              f"{measured['DTC_FIT_ERROR'] * 100:.2f} %, trim {measured.get('DTC_TRIM_GAIN')} at 737.28 MHz, "
              f"{measured.get('DTC_WIDE_GAIN')} at 491.52 MHz")

    if "BIAS_OK" in measured:
        print(f"# bias from a cold supply ramp: BIAS_SETTLE {measured['BIAS_SETTLE'] * 1e6:.3f} us (ok "
              f"{measured['BIAS_OK'] * 1e6:.3f} us, ibn_cp within 2 % {measured.get('BIAS_CURRENT_SETTLE', 0) * 1e6:.3f} us)")

    # SV model: lock, then each word of the sweep from enable
    from model import sim
    runs = {}
    model_cpu = {"lock": 0.0, "spur": 0.0}
    try:
        lock_run = sim.lock(params, folder / "lock")
        runs[sim.LOCK_WORD] = lock_run
        model_cpu["lock"] += lock_run["cpu_s"]
        print(f"# lock run at N = {sim.LOCK_WORD[0]}, F = {sim.LOCK_WORD[1]}: {lock_run['lock_us']:.2f} us, "
              f"{lock_run['cpu_s']:.1f} CPU s")
    except Exception as error:  # noqa: BLE001
        failures.append(f"lock run: {error}")
    cases = []
    for n, fraction in SWEEP:
        try:
            run = sim.spur(params, folder / "spur", n, fraction)
            model_cpu["spur"] += run["cpu_s"]
            cases.append(spur_case(measured, n, fraction, run))
        except Exception as error:  # noqa: BLE001
            failures.append(f"spur run N = {n}, F = {fraction}: {error}")
    print(f"# SV model runs: lock {model_cpu['lock']:.1f} CPU s, spur sweep {model_cpu['spur']:.1f} CPU s")
    if cases:
        print_spur_table(cases)
    for case in cases:
        if case["toggles"] and case["toggles"]["unexplained"]:
            failures.append(f"spur positions at N = {case['n']}, F = {case['fraction']}: lines on neither "
                            "the predicted grid nor those of the LMS gain and the offset trim")
    if len(cases) == len(SWEEP):
        figures["spur_dbc"] = max(case["worst"]["dbc"] for case in cases)
    if runs and len(cases) == len(SWEEP):
        figures["lock_us"] = max([run["lock_us"] for run in runs.values()] + [case["lock_us"] for case in cases])

    # loop rows, with the pump code that the logic applied at each channel
    by_word = {(case["n"], case["fraction"]): case for case in cases}
    codes = {}
    for channel, word in loop.CHANNELS.items():
        if word in by_word:
            codes[channel] = by_word[word]["icp"]
        else:
            codes[channel] = loop.ICP_CODES[channel]
            failures.append(f"no run at {channel / 1e6:.2f} MHz: its loop row takes Icp code {codes[channel]}")
    (folder / "runs.json").write_text(json.dumps(
        {f"{channel / 1e6:g}": {"band": by_word[word]["band"], "icp": by_word[word]["icp"]}
         for channel, word in loop.CHANNELS.items() if word in by_word}, indent=1))
    rows = loop.measured_rows(measured, codes)
    print_loop_table(rows, measured)
    band_cpu = sum(seconds for run, seconds in measured["cpu_s"].items() if run.startswith("vco_b"))
    band_runs = sum(1 for run in measured["cpu_s"] if run.startswith("vco_b"))
    print(f"# band points: {band_runs} VCO runs, {band_cpu:.0f} CPU s")
    figures["bw_min_mhz"] = rows["bw_min_mhz"]
    figures["bw_max_mhz"] = rows["bw_max_mhz"]
    figures["pm_min_deg"] = rows["pm_min_deg"]

    # noise budget at 737.28 MHz
    channel = by_word.get(loop.CHANNELS[737.28e6])
    result = budget.budget(measured, codes[737.28e6], channel["deviation"] if channel else None,
                           band_choice=channel["band"] if channel else None)
    print(budget.table(result))
    print_common(measured["noise"], result)
    figures["jitter_ps"] = result["total_s"] * 1e12

    # the logic bench's cases on the parameters fitted here
    before = cpu_seconds()
    try:
        cases_run, misses = logic_bench().run_cases(params, folder / "logic")
        figures["logic_failures"] = len(misses)
        print(f"# logic cases on the fitted model: {cases_run} cases, {len(misses)} failed checks, "
              f"{cpu_seconds() - before:.0f} CPU s")
        for miss in misses:
            print(f"#   miss {miss}")
    except Exception as error:  # noqa: BLE001
        failures.append(f"logic cases: {error}")

    for name in ("jitter_ps", "spur_dbc", "bw_min_mhz", "bw_max_mhz", "pm_min_deg", "lock_us"):
        if name in figures:
            print(f"{name} = {figures[name]:.4f}")
    if "logic_failures" in figures:
        print(f"logic_failures = {figures['logic_failures']}")
    print(f"# model bench at {corner}: {time.monotonic() - started:.0f} s wall, {cpu_seconds():.0f} CPU s "
          f"(block figures {block_cpu:.0f}, SV runs {sum(model_cpu.values()):.0f})")
    print(f"bench_cpu_s = {cpu_seconds():.6g}")
    print(f"bench_wall_s = {time.monotonic() - started:.6g}")

    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # noqa: BLE001
        traceback.print_exc()
        print(f"error: model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
