#!/usr/bin/env python3
"""Supply power of the whole IP at 737.28 MHz on transistors, block by block."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import spicerun  # noqa: E402
from measure import MeasureError, fill, frequency, line_fit  # noqa: E402
from waveform import crossings, mean_between  # noqa: E402

TESTBENCH = ROOT / "bench" / "tb_power.sp"
VCO_TESTBENCH = ROOT / "bench" / "tb_model_vco.sp"
DRIVE = ROOT / "bench" / "behav" / "drive.sp"

F_REF = 26e6
T_REF = 1 / F_REF
N, F = 28, 374261
WORD = 1 << 20
F_VCO = F_REF * (N + F / WORD)
T_VCO = 1 / F_VCO
# the pump code of the channels
ICP_CODE = 5
TRIM_CODE = 16

# Lock conditions from the settling runs (loop bench): band and DTC gain at the 737.28 MHz channel.
# The lock voltage is fitted here on two points of that band.
LOCK = {"tt": {"band": 22, "gain": 150}, "ss": {"band": 22, "gain": 195}}
FIT_VCTRL = (0.28, 0.34)

# Placement. The mmd's first edge after reset depends on the level of its input at the release: it
# came 0.13 ns after a release with outp high, and with the next VCO edge after a release with outp
# low. A short run with the dividers in reset gives the VCO edges, the long run releases them
# RELEASE_LEAD ahead of the last of those edges, and the reference is placed from that edge, as the
# accumulator and the DTC would have it in lock.
START_PERIODS = 4.5
RELEASE_LEAD = 0.18e-9
DIV_DELAY = 125e-12
# DTC delay at code 0 and the trim near one VCO period (the model measurements at tt: 0.23 ns)
DTC_OFFSET = 230e-12
CODE_SETTLE = 3e-9
# The averaging window lasts one reference period and closes this long after the code and modulus
# changes that follow the counted edges. It then holds one of every event of a reference cycle, and
# it opens a few VCO periods after the first divider edge, so no lead-in cycle is simulated.
CHANGE_SETTLE = 1e-9
RELEASE_SETTLE = 2
MAX_STEP = T_VCO / 50

BLOCKS = ("bias", "dtc", "pfd", "cp", "vco", "mmd", "postdiv", "outbuf")
COLUMNS = ["outp", "div", "refd", "clk_out", "vctrl"] + [f"i_{block}" for block in BLOCKS]


# ---- arithmetic ---------------------------------------------------------------------------------

def accumulate(word, additions, residue=0, bits=20):
    """Residues and carries of a first-order accumulator after each addition."""
    if not 0 <= word < 1 << bits or not 0 <= residue < 1 << bits:
        raise ValueError(f"word {word} or residue {residue} does not fit {bits} bits")
    out = []
    for _ in range(additions):
        residue += word
        carry = residue >> bits
        residue &= (1 << bits) - 1
        out.append((residue, carry))
    return out


def schedule(vco_edge, period, n=N, word=F):
    """Edge and change times of a run that starts in lock, and the codes and moduli it applies.

    The dividers leave reset just ahead of vco_edge, which gives the first divider edge. The
    addition there sets the modulus of the cycle that follows and the code of the next reference
    edge, which must then meet the next divider edge. The reference falls half a period before that
    edge, where the DTC latches the code.
    """
    (residue0, carry0), (residue1, carry1) = accumulate(word, 2)
    code_first, code_next = 511 - (residue0 >> 11), 511 - (residue1 >> 11)
    div_first = vco_edge + DIV_DELAY
    div_next = div_first + (n + carry0) * period
    ref_next = div_next - DTC_OFFSET - code_first * T_VCO / 512
    fall = ref_next - T_REF / 2
    if fall <= div_first:
        raise ValueError(f"the reference would fall at {fall:.4g} s, before the first divider edge")
    tcode, tmodulus = ref_next + CODE_SETTLE, div_next + CODE_SETTLE
    stop = max(tcode, tmodulus) + CHANGE_SETTLE
    start = stop - T_REF
    if start < div_first + RELEASE_SETTLE * period:
        raise ValueError(f"the window would open {(start - div_first) * 1e9:.3g} ns after the first "
                         f"divider edge, {RELEASE_SETTLE} VCO periods needed")
    return {
        "trel": vco_edge - RELEASE_LEAD,
        "tfall": fall,
        "tpfd": fall,
        "code_first": code_first,
        "code_next": code_next,
        "tcode": tcode,
        "modulus_first": n + carry0,
        "modulus_next": n + carry1,
        "tmodulus": tmodulus,
        "window": (start, stop),
        "ref_next": ref_next,
        "div_first": div_first,
        "div_next": div_next,
    }


def lock_voltage(points, target):
    """Control voltage at target frequency on the line through (vctrl, Hz) points."""
    slope, intercept = line_fit([v for v, _ in points], [f for _, f in points])
    if not slope > 0:
        raise MeasureError(f"frequency does not rise with vctrl: {points}")
    vctrl = (target - intercept) / slope
    if not 0.20 <= vctrl <= 0.45:
        raise MeasureError(f"lock voltage {vctrl:.3f} V lies outside 0.20 to 0.45 V")
    return vctrl


def block_power(table, window, vdd):
    """Mean power of each block over the window, in W, from its supply current."""
    start, stop = window
    found = {}
    for block in BLOCKS:
        column = table.get(f"i_{block}")
        if column is None:
            raise MeasureError(f"no supply current for {block}")
        found[block] = vdd * mean_between(table["time"], column, start, stop, f"{block} supply")
    return found


# ---- runs ---------------------------------------------------------------------------------------

def vco_point(header, netlist, folder, band, vctrl, vdd):
    stop = 5.5 / (0.8 * F_VCO)
    name = f"power_vco_{vctrl:.2f}"
    deck = fill(VCO_TESTBENCH, {"header.spice": header, "cells.spice": netlist},
                {"band": band, "vctrl": vctrl, "tstep": T_VCO / 50, "tstop": stop})
    deck = deck.replace("wrdata vco.txt", f"wrdata {name}.txt")
    text, cpu = spicerun.run(deck, folder, name, minutes=20)
    table = spicerun.read_table(Path(folder) / f"{name}.txt", ["outp", "ivco"])
    edges = crossings(table["time"], table["outp"], vdd / 2, True, "outp")
    return frequency(edges, skip=1, periods=3), cpu


def power_run(header, netlist, folder, params, name):
    includes = {"header.spice": header, "cells.spice": netlist, "drive.sp": DRIVE}
    deck = fill(TESTBENCH, includes, params).replace("wrdata power.txt", f"wrdata {name}.txt")
    try:
        return spicerun.run(deck, folder, name, minutes=80)
    except spicerun.SpiceError:
        # KLU saves about a fifth, but some operating points converge only without it
        log = Path(folder) / f"{name}.log"
        if not log.exists() or "operating point could not be simulated" not in log.read_text():
            raise
        log.rename(Path(folder) / f"{name}-klu.log")
        return spicerun.run(deck.replace(".option klu\n", ""), folder, name, minutes=80)


def start_figures(table, vdd):
    """Last VCO rising edge of the start run and the period before it. The first edge belongs to the
    kick and is never used."""
    edges = crossings(table["time"], table["outp"], vdd / 2, True, "outp")[1:]
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} VCO edges in the start run, 3 needed")
    return edges[-1], (edges[-1] - edges[-3]) / 2


def main():
    header, netlist, folder = spicerun.environment()
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_PROCESS") or spicerun.corner_name()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise MeasureError("SIGNOFF_VDD is not set to a supply voltage")
    if corner not in LOCK:
        raise MeasureError(f"no lock conditions recorded for corner {corner}")
    band, gain = LOCK[corner]["band"], LOCK[corner]["gain"]

    fits = [vco_point(header, netlist, folder, band, vctrl, vdd) for vctrl in FIT_VCTRL]
    vctrl = lock_voltage([(v, hertz) for v, (hertz, _) in zip(FIT_VCTRL, fits)], F_VCO)
    fit_cpu = sum(cpu for _, cpu in fits)

    # The start run holds the dividers in reset and every later event beyond its end, so it is the
    # exact start of the long run up to the release.
    (residue, carry), _ = accumulate(F, 2)
    params = {"band": band, "gain": gain, "icp": ICP_CODE, "trim": TRIM_CODE, "vctrl": vctrl,
              "trel": 1.0, "tstep": MAX_STEP, "tfall": 1.0, "tpfd": 1.0,
              "code_first": 511 - (residue >> 11), "code_next": 511, "tcode": 1.0,
              "modulus_first": N + carry, "modulus_next": N, "tmodulus": 1.0,
              "tstop": START_PERIODS * T_VCO}
    _, start_cpu = power_run(header, netlist, folder, params, "power_start")
    vco_edge, period = start_figures(spicerun.read_table(Path(folder) / "power_start.txt", COLUMNS), vdd)

    plan = schedule(vco_edge, period)
    start, stop = plan["window"]
    params.update({key: plan[key] for key in ("trel", "tfall", "tpfd", "code_first", "code_next", "tcode",
                                              "modulus_first", "modulus_next", "tmodulus")})
    params["tstop"] = stop + 0.2e-9
    _, run_cpu = power_run(header, netlist, folder, params, "power")
    table = spicerun.read_table(Path(folder) / "power.txt", COLUMNS)
    powers = block_power(table, (start, stop), vdd)

    # checks that the run was the loop at its channel
    edges = [t for t in crossings(table["time"], table["outp"], vdd / 2, True, "outp") if start <= t <= stop]
    vco_hz = frequency(edges, skip=0, periods=len(edges) - 1, spread=0.05)
    out_edges = [t for t in crossings(table["time"], table["clk_out"], vdd / 2, True, "clk_out")
                 if start <= t <= stop]
    if len(out_edges) < 0.9 * len(edges):
        raise MeasureError(f"clk_out rose {len(out_edges)} times against {len(edges)} VCO edges")
    div = [t for t in crossings(table["time"], table["div"], vdd / 2, True, "div") if start <= t <= stop]
    refd = [t for t in crossings(table["time"], table["refd"], vdd / 2, True, "refd") if start <= t <= stop]
    if len(div) != 1 or len(refd) != 1:
        raise MeasureError(f"{len(div)} divider and {len(refd)} delayed reference edges in the window, 1 each expected")

    figures = {"total_mw": 1e3 * sum(powers.values())}
    figures.update({f"{block}_mw": 1e3 * value for block, value in powers.items()})
    figures.update(vco_mhz=vco_hz / 1e6, pfd_error_ps=(refd[0] - div[0]) * 1e12, vctrl_v=vctrl, band=band,
                   dtc_gain=gain, fit_cpu_s=fit_cpu, start_cpu_s=start_cpu, run_cpu_s=run_cpu)
    print("power bench: transistor run (schematic) over one reference cycle that opens "
          f"{(start - plan['div_first']) * 1e9:.2f} ns after the first divider edge; "
          "the logic's power (0.3 mW budget) is not simulated and is not in total_mw; "
          f"band and DTC gain from the settling run at {corner}, lock voltage from a two-point fit",
          file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    spicerun.print_cost()


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SpiceError, MeasureError, ValueError, OSError) as error:
        print(f"power bench: {error}", file=sys.stderr)
        sys.exit(1)
