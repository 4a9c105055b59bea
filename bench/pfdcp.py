"""Bias, PFD and charge pump on transistors, with the loop filter as the pump's load."""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH))
sys.path.insert(0, str(BENCH.parent / "model"))
import spicerun  # noqa: E402
from measure import fill  # noqa: E402
from mmd import pwl_points, spice_number  # noqa: E402
from waveform import check, crossings, level_at, threshold  # noqa: E402

FREF = 26e6
# the pump code that the three channels use
ICP_CODE = 5
TRIM_ZERO = 16
CYCLE = 4e-9
VCTRL_POINTS = (0.20, 0.32, 0.45)
WIDE_ERRORS = (-0.5e-9, -0.3e-9, 0.3e-9, 0.5e-9)
LEAD_SKEWS = (-2e-12, -1e-12, -0.5e-12, -0.25e-12, 0.0, 0.25e-12, 0.5e-12, 1e-12, 2e-12)
ALIGNED = 3
MISMATCH_SKEWS = tuple(k * 1e-12 for k in range(-4, 5))
MISMATCH_SEED = 1
SAMPLES = 2
BALANCE_SKEWS = (-8e-12, -4e-12, 0.0, 4e-12, 8e-12)
BALANCE_FIRST = 20e-9


class MeasureError(ValueError):
    pass


# measurement


def settle_time(time, values, final, tolerance, name="trace"):
    """First time after which the trace stays within final +/- tolerance."""
    check(time, values, name)
    if tolerance <= 0:
        raise MeasureError(f"{name}: tolerance must be positive")
    if abs(values[-1] - final) > tolerance:
        raise MeasureError(f"{name}: ends {values[-1]:.4g}, not within {tolerance:.3g} of {final:.4g}")
    last_out = None
    for k in range(len(values)):
        if abs(values[k] - final) > tolerance:
            last_out = k
    if last_out is None:
        return time[0]
    return time[last_out + 1]


def overlaps(time, up, dn, level, name="pfd"):
    """Time that up and dn are both high, one entry a pulse pair, from the later rise to the first fall."""
    up_rise = crossings(time, up, level, True, name + " up")
    up_fall = crossings(time, up, level, False, name + " up")
    dn_rise = crossings(time, dn, level, True, name + " dn")
    dn_fall = crossings(time, dn, level, False, name + " dn")
    widths = []
    for start in up_rise:
        later = [t for t in dn_rise if abs(t - start) < 1e-9]
        if not later:
            continue
        both = max(start, later[0])
        ends = [t for t in up_fall + dn_fall if t > both]
        if not ends:
            raise MeasureError(f"{name}: a pulse pair at {both:.4g} s never resets")
        widths.append(min(ends) - both)
    if not widths:
        raise MeasureError(f"{name}: no pulse pair found")
    return widths


def mismatch_pct(up, dn):
    """Up against down current as a share of their mean, in percent."""
    if up <= 0 or dn <= 0:
        raise MeasureError(f"currents must be positive (up {up}, dn {dn})")
    return 100.0 * (up - dn) / (0.5 * (up + dn))


def worst(values, name="worst"):
    """The entry of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise MeasureError(f"{name}: nothing to compare")
    for value in values:
        if not math.isfinite(value):
            raise MeasureError(f"{name}: value {value}")
    return max(values, key=abs)


def energy(time, current, supply, start, stop, name="supply"):
    """Energy drawn between two times from a supply at a fixed voltage, trapezoidal."""
    check(time, current, name)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"{name}: {start:.4g} to {stop:.4g} s is not inside the trace")
    total = 0.0
    for k in range(1, len(time)):
        if start <= time[k - 1] and time[k] <= stop:
            total += 0.5 * (current[k] + current[k - 1]) * supply * (time[k] - time[k - 1])
    return total


def balance_skew(skews, charges, name="balance"):
    """Skew (div minus refd) at which a cycle's pump charge crosses zero, by linear interpolation.

    The charge must grow with the skew, since a later div lengthens UP. Where every charge has one
    sign, the nearest pair is extended, and the answer lies outside the skews run.
    """
    skews, charges = list(skews), list(charges)
    if len(skews) != len(charges) or len(skews) < 2:
        raise MeasureError(f"{name}: {len(skews)} skews for {len(charges)} charges, two or more of each needed")
    for value in skews + charges:
        if not math.isfinite(value):
            raise MeasureError(f"{name}: value {value}")
    if any(b <= a for a, b in zip(skews, skews[1:])):
        raise MeasureError(f"{name}: skews must rise")
    if charges[-1] <= charges[0]:
        raise MeasureError(f"{name}: the charge does not grow with the skew")
    crossings_found = [k for k in range(len(skews) - 1) if charges[k] <= 0 < charges[k + 1]]
    if crossings_found:
        k = min(crossings_found, key=lambda k: abs(skews[k] + skews[k + 1]))
    else:
        k = 0 if charges[0] > 0 else len(skews) - 2
    slope = (charges[k + 1] - charges[k]) / (skews[k + 1] - skews[k])
    if slope <= 0:
        raise MeasureError(f"{name}: the charge falls between {skews[k]:.3g} and {skews[k + 1]:.3g} s")
    return skews[k] - charges[k] / slope


def trim_step_ps(i_low, i_high, icp, reset_ps, steps=1):
    """Move of the PFD balance point for one trim step: the extra UP charge over the reset time."""
    if icp <= 0 or reset_ps <= 0 or steps <= 0:
        raise MeasureError("trim step needs a positive Icp, reset time and step count")
    return (i_high - i_low) / steps / icp * reset_ps


# decks

def _bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def testbench(name, header, netlist, params=None):
    """A pump testbench with the corner's header and netlist in place of its includes."""
    return fill(BENCH / f"tb_pfdcp_{name}.sp", {"header.spice": header, "cells.spice": netlist}, params or {})


def add_control(deck, lines):
    """The deck with lines added at the end of its .control block."""
    if deck.count("\n.endc\n") != 1:
        raise MeasureError("the testbench needs exactly one .endc line")
    return deck.replace("\n.endc\n", "\n" + "\n".join(lines) + "\n.endc\n")


def falling_edges(deck, source):
    """Times where a PWL source starts to fall from {vdd}, read from the deck text."""
    points = pwl_points(deck, source)
    return [time for (time, level), (_, after) in zip(points, points[1:])
            if level == "{vdd}" and after != "{vdd}" and spice_number(after) == 0]


def check_edges(deck, source, edges):
    """The clock edges of the testbench must be those that the figures assume."""
    found = falling_edges(deck, source)
    if len(found) != len(edges) or any(abs(a - b) > 1e-15 for a, b in zip(found, edges)):
        raise MeasureError(f"{source} of the testbench does not follow the bench's edge plan")


def bias_deck(header, netlist):
    return testbench("bias", header, netlist)


def static_deck(header, netlist):
    """Pump currents with vctrl held, from the bias block at its operating point."""

    # one op a point, with the pump switched by hand to UP alone or DN alone
    def point(tag, vctrl, up, trim=TRIM_ZERO, icp=ICP_CODE):
        out = [f"alter Vc dc = {vctrl}"]
        for name, high in (("Vup", up), ("Vupb", not up), ("Vdn", not up), ("Vdnb", up)):
            out.append(f"alter {name} dc = {'$vhigh' if high else 0}")
        for prefix, value in (("Vtrim", trim), ("Vicp", icp)):
            for position, bit in zip(reversed(range(5)), _bits(value, 5)):
                out.append(f"alter {prefix}{position} dc = {'$vhigh' if bit else 0}")
        sign = "" if up else "-"
        out += ["op", f"let value = {sign}i(Vc)", f"echo {tag} = $&value",
                "let supply = -i(Vcp)", f"echo {tag}_supply = $&supply"]
        return out

    lines = []
    for vctrl in VCTRL_POINTS:
        tag = f"{int(round(vctrl * 100)):03d}"
        lines += point(f"iup_{tag}", vctrl, True)
        lines += point(f"idn_{tag}", vctrl, False)
    lines += point("iup_trim_low", 0.32, True, trim=TRIM_ZERO - 1)
    lines += point("iup_trim_high", 0.32, True, trim=TRIM_ZERO + 1)
    lines += point("iup_trim_min", 0.32, True, trim=0)
    lines += point("iup_trim_max", 0.32, True, trim=31)
    lines += point("idn_code_min", 0.32, False, icp=0)
    lines += point("idn_code_max", 0.32, False, icp=31)
    lines += point("iup_code_min", 0.32, True, icp=0)
    lines += point("iup_code_max", 0.32, True, icp=31)
    return add_control(testbench("static", header, netlist), lines)


STATIC_POINTS = ([f"{kind}_{int(round(v * 100)):03d}" for v in VCTRL_POINTS for kind in ("iup", "idn")]
                 + ["iup_trim_low", "iup_trim_high", "iup_trim_min", "iup_trim_max",
                    "idn_code_min", "idn_code_max", "iup_code_min", "iup_code_max"])


def dynamic_plan():
    """Edge times of refd and div, one pair a cycle, and what each cycle tests."""
    plan = []
    t = 3 * CYCLE
    for _ in range(ALIGNED):
        plan.append(("aligned", t, t, 0.0))
        t += CYCLE
    for error in WIDE_ERRORS:
        # positive error: refd first
        plan.append(("wide", t, t + error, error))
        t += CYCLE
    for skew in LEAD_SKEWS:
        plan.append(("lead", t, t + skew, skew))
        t += CYCLE
    return plan, t + CYCLE


def dynamic_deck(header, netlist, vctrl=0.32):
    plan, stop = dynamic_plan()
    deck = testbench("dynamic", header, netlist, {"vctrl": vctrl, "tstop": f"{stop:.6e}"})
    check_edges(deck, "Vrefsrc", [ref for _, ref, _, _ in plan])
    check_edges(deck, "Vdivsrc", [div for _, _, div, _ in plan])
    return deck, plan


def mismatch_plan():
    """Edge times of refd and div in the mismatch run, half a cycle apart, and its stop time."""
    ref_edges, div_edges = [], []
    t = 3 * CYCLE
    for skew in MISMATCH_SKEWS:
        ref_edges.append(t)
        div_edges.append(t + skew)
        t += CYCLE / 2
    return ref_edges, div_edges, t + CYCLE


def mismatch_deck(header, netlist):
    """Several PFDs with mismatch drawn, on the same clocks, each loaded by copies of the pump switches."""
    ref_edges, div_edges, stop = mismatch_plan()
    deck = testbench("mismatch", header, netlist, {"tstop": f"{stop:.6e}"})
    check_edges(deck, "Vrefsrc", ref_edges)
    check_edges(deck, "Vdivsrc", div_edges)
    if f"\n.option seed={MISMATCH_SEED}\n" not in deck:
        raise MeasureError(f"the mismatch testbench does not draw seed {MISMATCH_SEED}")
    found = len(re.findall(r"^XP\d+ ", deck, re.M))
    if found != SAMPLES:
        raise MeasureError(f"the mismatch testbench holds {found} PFDs, {SAMPLES} expected")
    return deck, ref_edges


def balance_deck(header, netlist, vctrl):
    """PFD and pump into a held vctrl, div following refd by each of BALANCE_SKEWS in turn."""
    deck = testbench("balance", header, netlist, {"vctrl": vctrl})
    aligned = [BALANCE_FIRST - 2 * CYCLE, BALANCE_FIRST - CYCLE]
    ref_edges = aligned + [BALANCE_FIRST + k * CYCLE for k in range(len(BALANCE_SKEWS))]
    check_edges(deck, "Vrefsrc", ref_edges)
    check_edges(deck, "Vdivsrc", aligned + [BALANCE_FIRST + k * CYCLE + skew for k, skew in enumerate(BALANCE_SKEWS)])
    return deck


BALANCE_NAMES = ("charge_m8", "charge_m4", "charge_0", "charge_p4", "charge_p8")


def lead_decisions(table, ref_edges, name="v(lead)"):
    """Level of lead just before each next pair of edges."""
    time = table["time"]
    level = table["v(vdd)"][-1] / 2
    ends = [b for b in ref_edges[1:]] + [ref_edges[-1] + (ref_edges[-1] - ref_edges[-2] if len(ref_edges) > 1 else CYCLE)]
    return [level_at(time, table[name], end - 0.2e-9, name) > level for end in ends]


# figures

def bias_figures(table):
    time = table["time"]
    vdd = table["v(vdd)"][-1]
    final_cp = table["i(vmcp)"][-1]
    figures = {}
    figures["bias_settle_us"] = settle_time(time, table["i(vmcp)"], final_cp, 0.02 * abs(final_cp), "ibn_cp") * 1e6
    figures["ibn_cp_ua"] = final_cp * 1e6
    figures["ibn_dtc_ua"] = table["i(vmdtc)"][-1] * 1e6
    figures["ibn_vco_ua"] = table["i(vmvco)"][-1] * 1e6
    ok_rise = crossings(time, table["v(ok)"], vdd / 2, True, "ok")
    if not ok_rise:
        raise MeasureError("ok never rises")
    figures["ok_us"] = ok_rise[0] * 1e6
    vpre = table["v(vpre)"][-1]
    figures["vpre_v"] = vpre
    figures["preset_settle_us"] = settle_time(time, table["v(vctrl)"], vpre, 0.005, "vctrl") * 1e6
    figures["bias_power_uw"] = -table["i(vbias)"][-1] * vdd * 1e6
    figures["ok_off_v"] = max(table["v(okoff)"])
    return figures


def static_figures(found):
    figures = {}
    mismatches = []
    for vctrl in VCTRL_POINTS:
        tag = f"{int(round(vctrl * 100)):03d}"
        up, dn = found[f"iup_{tag}"], found[f"idn_{tag}"]
        mismatches.append(mismatch_pct(up, dn))
        figures[f"cp_mismatch_{tag}_pct"] = mismatches[-1]
    figures["icp_up_ua"] = found["iup_032"] * 1e6
    figures["icp_dn_ua"] = found["idn_032"] * 1e6
    figures["cp_mismatch_pct"] = worst(mismatches, "mismatch")
    figures["icp_min_ua"] = found["idn_code_min"] * 1e6
    figures["icp_max_ua"] = found["idn_code_max"] * 1e6
    figures["trim_range_low_pct"] = 100 * (found["iup_trim_min"] / found["iup_032"] - 1)
    figures["trim_range_high_pct"] = 100 * (found["iup_trim_max"] / found["iup_032"] - 1)
    figures["iup_min_ua"] = found["iup_code_min"] * 1e6
    figures["iup_max_ua"] = found["iup_code_max"] * 1e6
    figures["cp_power_uw"] = found["iup_032_supply"] * found["vdd_v"] * 1e6
    return figures


def dynamic_figures(table, plan):
    time = table["time"]
    vdd = table["v(vdd)"][-1]
    level = vdd / 2
    figures = {}

    starts = [min(r, d) for _, r, d, _ in plan]
    aligned = [k for k, entry in enumerate(plan) if entry[0] == "aligned"]
    widths = overlaps(time, table["v(up)"], table["v(dn)"], level)
    if len(widths) < len(aligned):
        raise MeasureError(f"{len(widths)} reset pulses for {len(aligned)} aligned cycles")
    reset = widths[:len(aligned)]
    figures["pfd_reset_ps"] = sum(reset) / len(reset) * 1e12

    # a cycle's wide and lead are read just before the next cycle
    def settled(name, k):
        return level_at(time, table[name], starts[k] + CYCLE - 0.2e-9, name) > level

    wide_rows = [(entry[3], settled("v(wide)", k)) for k, entry in enumerate(plan) if entry[0] == "wide"]
    passes = sum(1 for error, flag in wide_rows if flag == (abs(error) > 0.4e-9))
    figures["wide_pass"] = passes
    figures["wide_cases"] = len(wide_rows)

    lead_rows = [(entry[3], settled("v(lead)", k)) for k, entry in enumerate(plan) if entry[0] == "lead"]
    # skew is div minus refd: lead is high for a positive skew
    figures["lead_offset_ps"] = threshold([s for s, _ in lead_rows], [f for _, f in lead_rows], "lead") * 1e12

    # the PFD supply current enters the source at its negative end
    drawn = [-value for value in table["i(vpfd)"]]
    used = energy(time, drawn, vdd, starts[0], starts[-1] + CYCLE, "PFD supply")
    figures["pfd_power_uw"] = used / len(plan) * FREF * 1e6
    return figures


def main():
    try:
        header, netlist, folder = spicerun.environment()
        figures = {}

        # The mismatch and balance decks need nothing from the others, so they run beside the bias,
        # static and dynamic chain. Runs that overlap share the children's CPU count, so the bench
        # prints its CPU as a whole only.
        mismatch, ref_edges = mismatch_deck(header, netlist)
        balance = {vctrl: balance_deck(header, netlist, vctrl) for vctrl in VCTRL_POINTS}
        with ThreadPoolExecutor(1 + len(balance)) as pool:
            mismatch_job = pool.submit(spicerun.run, mismatch, folder, "mismatch")
            balance_jobs = {vctrl: pool.submit(spicerun.run, deck, folder, f"balance_{int(round(vctrl * 100)):03d}")
                            for vctrl, deck in balance.items()}

            text, _ = spicerun.run(bias_deck(header, netlist), folder, "bias")
            table = spicerun.read_table(Path(folder) / "bias.txt",
                                        ["v(vdd)", "i(vmcp)", "i(vmdtc)", "i(vmvco)", "v(vpre)", "v(vctrl)",
                                         "v(ok)", "i(vbias)", "v(okoff)", "i(vcp)"])
            found = spicerun.values(text, ["ibn_off_a"])
            figures.update(bias_figures(table))
            figures["ibn_off_na"] = found["ibn_off_a"] * 1e9

            text, _ = spicerun.run(static_deck(header, netlist), folder, "static")
            found = spicerun.values(text, STATIC_POINTS + [n + "_supply" for n in STATIC_POINTS] + ["vdd_v"])
            figures.update(static_figures(found))

            deck, plan = dynamic_deck(header, netlist)
            spicerun.run(deck, folder, "dynamic")
            table = spicerun.read_table(Path(folder) / "pfd.txt",
                                        ["v(refd)", "v(div)", "v(up)", "v(dn)", "v(lead)", "v(wide)", "v(vctrl)",
                                         "i(vpfd)", "v(vdd)"])
            figures.update(dynamic_figures(table, plan))
            figures["trim_step_ps"] = trim_step_ps(found["iup_trim_low"], found["iup_trim_high"],
                                                   found["iup_032"], figures["pfd_reset_ps"], steps=2)

            mismatch_job.result()
            names = [f"v(lead{k})" for k in range(1, SAMPLES + 1)]
            table = spicerun.read_table(Path(folder) / "lead.txt", ["v(vdd)"] + names)
            offsets = []
            for k, name in enumerate(names, 1):
                decisions = lead_decisions(table, ref_edges, name)
                offsets.append(threshold(MISMATCH_SKEWS, decisions, f"arbiter decision of sample {k}") * 1e12)
                figures[f"lead_offset_mc{k}_ps"] = offsets[-1]
            figures["lead_offset_mc_ps"] = worst(offsets, "lead offset")

            # balance point, the divider's lead at zero net charge, at each vctrl
            balances = []
            for vctrl, job in balance_jobs.items():
                text, _ = job.result()
                found = spicerun.values(text, BALANCE_NAMES)
                skew = balance_skew(BALANCE_SKEWS, [found[name] for name in BALANCE_NAMES], f"balance at {vctrl} V")
                balances.append(-skew * 1e12)
                figures[f"balance_{int(round(vctrl * 100)):03d}_ps"] = balances[-1]
            figures["balance_ps"] = worst(balances, "balance")

        figures["power_uw"] = figures["bias_power_uw"] + figures["cp_power_uw"] + figures["pfd_power_uw"]
    except (spicerun.SpiceError, ValueError, KeyError) as error:
        print(f"pfdcp: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    spicerun.print_cost()
    return 0


if __name__ == "__main__":
    sys.exit(main())
