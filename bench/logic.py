"""Logic bench: coot_logic closed around the real-number model, and the reset test in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
MODEL = ROOT / "model" / "coot_model.sv"
PARAMS = ROOT / "model" / "params_tt.svh"
TESTBENCH = ROOT / "bench" / "tb_logic.sv"
RESET_TESTBENCH = ROOT / "tests" / "cases" / "logic_reset_tb.sv"

CASES = ("lock_491", "lock_614", "lock_737", "near_integer", "near_integer_low", "near_integer_high", "gain_rail", "gain_rail_low", "trim_pinned",
         "channel_change", "phase_step", "arbiter_offset", "trim_beyond", "reset", "bad_words", "wide_restart",
         "out_of_range", "bypass")
CASE_MINUTES = 10
# The cases take about 40 CPU seconds in all, so they run two at a time without the benches' core
# tokens: in a whole sign-off the tokens stay with the settling runs and the DTC seeds for an hour,
# and fifteen cases queued behind them ran past the bench's 30 minutes.
WORKERS = 2

# logic outputs and the analog ports that take them, by cell and bus name
BUSES = {"band": "vco", "icp": "cp", "trim": "cp", "gain": "dtc", "code": "dtc", "p": "mmd", "sel": "postdiv"}

CHECK = re.compile(r"^check (\S+) (\S+) (pass|fail)(?: (.*))?$")
DONE = re.compile(r"^done (\S+) checks (\d+) failed (\d+)$")
RESET = re.compile(r"^reset_unknown = (\d+)$")
UNKNOWN = re.compile(r"^unknown (\S+) (\S+)$")
TROUBLE = re.compile(r"VVP ERROR|error:|FATAL|fatal", re.IGNORECASE)


class BenchError(Exception):
    pass


def rtl_files(rtl=RTL):
    files = sorted(Path(rtl).glob("coot_*.sv"))
    if not files:
        raise BenchError(f"no RTL under {rtl}")
    return files


# testbench output

def parse_case(text, name):
    """The checks of one case as (item, passed, detail), after the run's own count agrees."""
    checks, done, started = [], None, False
    for line in text.splitlines():
        line = line.strip()
        if TROUBLE.search(line):
            raise BenchError(f"{name}: simulation error: {line}")
        if line == f"case {name}":
            started = True
        elif line.startswith("check "):
            match = CHECK.match(line)
            if not match or match.group(1) != name:
                raise BenchError(f"{name}: unreadable check line {line!r}")
            checks.append((match.group(2), match.group(3) == "pass", match.group(4) or ""))
        elif line.startswith("done "):
            match = DONE.match(line)
            if not match or match.group(1) != name:
                raise BenchError(f"{name}: unreadable end line {line!r}")
            done = (int(match.group(2)), int(match.group(3)))
    if not started:
        raise BenchError(f"{name}: the run never started the case")
    if done is None:
        raise BenchError(f"{name}: the run ended without its done line")
    failed = sum(1 for _, passed, _ in checks if not passed)
    if done != (len(checks), failed):
        raise BenchError(f"{name}: done line counts {done[0]} checks and {done[1]} failed, "
                         f"the log holds {len(checks)} and {failed}")
    if not checks:
        raise BenchError(f"{name}: no checks ran")
    return checks


def parse_reset(text):
    """Outputs left unknown by the reset test, and the ports it named."""
    counts, named = [], set()
    for line in text.splitlines():
        line = line.strip()
        if TROUBLE.search(line):
            raise BenchError(f"reset test: simulation error: {line}")
        if line.startswith("reset_unknown"):
            match = RESET.match(line)
            if not match:
                raise BenchError(f"reset test: unreadable line {line!r}")
            counts.append(int(match.group(1)))
        elif line.startswith("unknown "):
            match = UNKNOWN.match(line)
            if not match:
                raise BenchError(f"reset test: unreadable line {line!r}")
            named.add(match.group(2))
    if len(counts) != 1:
        raise BenchError(f"reset test: expected one reset_unknown line, found {len(counts)}")
    if counts[0] != len(named):
        raise BenchError(f"reset test: reset_unknown = {counts[0]} but {len(named)} ports were named")
    return counts[0], sorted(named)


# interface

def logic_widths(top=RTL / "coot_logic.sv"):
    """Width of each output bus of coot_logic, from its port list."""
    text = Path(top).read_text()
    widths = {}
    for msb, name in re.findall(r"^\s*output\s+logic\s+\[(\d+):0\]\s+(\w+)", text, re.M):
        widths[name] = int(msb) + 1
    missing = [name for name in BUSES if name not in widths]
    if missing:
        raise BenchError(f"{top}: no output bus {', '.join(missing)}")
    return widths


def netlist_widths(netlist):
    """Width of each logic-driven bus on the analog cells' port lists (band4 .. band0 is 5)."""
    ports = {}
    for cell, rest in re.findall(r"^\.subckt\s+(\w+)\s+(.*)$", Path(netlist).read_text(), re.M | re.I):
        ports[cell.lower()] = rest.split()
    widths = {}
    for bus, cell in BUSES.items():
        if cell not in ports:
            raise BenchError(f"the netlist holds no {cell} cell")
        bits = sorted(int(port[len(bus):]) for port in ports[cell]
                      if port.startswith(bus) and port[len(bus):].isdigit())
        if bits != list(range(len(bits))) or not bits:
            raise BenchError(f"{cell}: bus {bus} has bits {bits}")
        widths[bus] = len(bits)
    return widths


def interface_misses(logic, analog):
    """Buses whose width differs between the logic and the analog cells."""
    return [f"{bus}: logic {logic[bus]} bits, {BUSES[bus]} {analog[bus]} bits"
            for bus in BUSES if logic[bus] != analog[bus]]


# simulation

def need(tool):
    if shutil.which(tool) is None:
        raise BenchError(f"{tool} is not installed")


def compile_bench(sources, binary, defines=(), top=None):
    need("iverilog")
    command = ["iverilog", "-g2012", "-o", str(binary)]
    command += [f"-D{define}" for define in defines]
    if top:
        command += ["-s", top]
    done = subprocess.run(command + [str(source) for source in sources], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on {Path(binary).name}:\n{done.stdout}{done.stderr}")
    return binary


def simulate(binary, folder, log_name, plusargs=(), minutes=CASE_MINUTES):
    need("vvp")
    try:
        done = subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=folder, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{log_name}: vvp ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    (Path(folder) / f"{log_name}.log").write_text(text)
    if done.returncode != 0:
        raise BenchError(f"{log_name}: vvp exited {done.returncode}")
    return text


def reset_test(folder, rtl=RTL):
    binary = compile_bench([RESET_TESTBENCH, *rtl_files(rtl)], Path(folder) / "logic_reset.vvp")
    return parse_reset(simulate(binary, folder, "logic_reset"))


def bench_binary(folder, rtl=RTL, model=MODEL, params=PARAMS):
    return compile_bench([TESTBENCH, *rtl_files(rtl), model], Path(folder) / "tb_logic.vvp",
                         defines=[f'COOT_PARAMS="{Path(params).resolve()}"'])


def run_case(binary, folder, name):
    return parse_case(simulate(binary, folder, name, [f"+case={name}"]), name)


def run_each(binary, folder, names=CASES):
    """Each case's checks, or the error that stopped it."""
    def one(name):
        try:
            return name, run_case(binary, folder, name), None
        except BenchError as error:
            return name, None, str(error)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(one, names))


def run_cases(params, folder, cases=None):
    """The cases on the model of one params file, as (cases_run, failures), each failure naming its
    case and check. A case that can't compile, run or be read raises BenchError."""
    params = Path(params)
    if not params.is_file():
        raise BenchError(f"model params file {params} not found")
    names = CASES if cases is None else tuple(cases)
    unknown = [name for name in names if name not in CASES]
    if unknown or not names:
        raise BenchError(f"no such logic case: {', '.join(unknown)}" if unknown else "no logic case asked for")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    results = run_each(bench_binary(folder, params=params), folder, names)
    broken = [error for _, _, error in results if error]
    if broken:
        raise BenchError("; ".join(broken))
    failures = [f"{name} {item}: {detail}" for name, checks, _ in results
                for item, passed, detail in checks if not passed]
    return len(results), failures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR not set: run this bench through 'signoff sim signoff/coot.toml logic'",
              file=sys.stderr)
        return 2
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    netlist = os.environ.get("SIGNOFF_NETLIST")
    try:
        if not netlist or not Path(netlist).is_file():
            raise BenchError("SIGNOFF_NETLIST names no netlist, so the logic's buses can't be checked "
                             "against the analog cells")
        interface = interface_misses(logic_widths(), netlist_widths(netlist))
        unknown, ports = reset_test(folder)
        binary = bench_binary(folder)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    results = run_each(binary, folder)

    # A case that could not finish counts as one failure and is not a case run.
    failures, cases, broken = len(interface), 0, []
    for miss in interface:
        print(f"interface miss {miss}")
    for name, checks, error in results:
        if error:
            failures += 1
            broken.append(name)
            print(f"case {name}: did not finish: {error}")
            continue
        cases += 1
        missed = [(item, detail) for item, passed, detail in checks if not passed]
        failures += len(missed)
        print(f"case {name}: {len(checks)} checks, {len(missed)} failed")
        for item, detail in missed:
            print(f"  miss {item}: {detail}")
    if ports:
        print(f"reset test: unknown after reset: {', '.join(ports)}")

    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"reset_unknown = {unknown}")
    spicerun.print_cost()
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
