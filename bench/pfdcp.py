"""Bias, PFD and charge pump on transistors, with the loop filter as the pump's load."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
from waveform import check, crossings, level_at, threshold  # noqa: E402

FREF = 26e6
# the pump code that the three channels use
ICP_CODE = 5
TRIM_ZERO = 16
CYCLE = 4e-9
EDGE = 25e-12
VCTRL_POINTS = (0.20, 0.32, 0.45)
WIDE_ERRORS = (-0.5e-9, -0.3e-9, 0.3e-9, 0.5e-9)
LEAD_SKEWS = (-2e-12, -1e-12, -0.5e-12, -0.25e-12, 0.0, 0.25e-12, 0.5e-12, 1e-12, 2e-12)
ALIGNED = 3
MISMATCH_SKEWS = tuple(k * 1e-12 for k in range(-4, 5))
MISMATCH_SEED = 7
SAMPLES = 2


# The 10 Gohm shunts let the operating point of the flops converge at the fast corner, and the
# tight charge tolerance keeps the transient clear of the step failures met there.
OPTIONS = ".option method=trap rshunt=1e10 chgtol=1e-18"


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


def trim_step_ps(i_low, i_high, icp, reset_ps, steps=1):
    """Move of the PFD balance point for one trim step: the extra UP charge over the reset time."""
    if icp <= 0 or reset_ps <= 0 or steps <= 0:
        raise MeasureError("trim step needs a positive Icp, reset time and step count")
    return (i_high - i_low) / steps / icp * reset_ps


# decks

def _bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def _code_sources(prefix, value, width, supply):
    lines = []
    for position, bit in zip(reversed(range(width)), _bits(value, width)):
        level = supply if bit else "vss"
        lines.append(f"V{prefix}{position} {prefix}{position} {level} 0")
    return lines


def _nets(prefix, width):
    return " ".join(f"{prefix}{k}" for k in reversed(range(width)))


def _device(name, drain, gate, source, kind, nfin, length="42n"):
    body = "vss" if kind == "n" else "vdd"
    model = "nmos_lvt" if kind == "n" else "pmos_lvt"
    return (f"{name} {drain} {gate} {source} {body} {model} nfin={nfin} l={length} "
            f"delvtrand={{mc*agauss(0,sigvt,1)/sqrt({nfin})}}")


def _driver(name, source_net, out, supply="vdd"):
    """Bench clock driver: the pulse source behind 500 ohm into a kit inverter.

    The drivers carry no mismatch, so a mismatch run measures the PFD alone.
    """
    return [
        f"R{name} {source_net} {name}_in 500",
        f"N{name}P {out} {name}_in {supply} {supply} pmos_lvt nfin=2 l=21n delvtrand=0",
        f"N{name}N {out} {name}_in vss vss nmos_lvt nfin=2 l=21n delvtrand=0",
    ]


def _gate_load(name, net):
    """A kit inverter standing for the synchroniser input that reads a logic output."""
    return [_device(f"N{name}P", f"{name}_out", net, "vdd", "p", 1, "21n"),
            _device(f"N{name}N", f"{name}_out", net, "vss", "n", 1, "21n")]


def _pwl(edges, high, width):
    """A source that falls at each given time and rises again after width, so the driver output rises there."""
    points = [(0.0, high)]
    for t in edges:
        points += [(t, high), (t + EDGE, 0.0), (t + width, 0.0), (t + width + EDGE, high)]
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def bias_deck(header, netlist):
    lines = [
        "* pfdcp bias start-up from a cold supply",
        f".include {header}",
        f".include {netlist}",
        ".param mc=0",
        OPTIONS,
        "Vramp vdd 0 pwl(0 0 1u {vdd})",
        "Vbias vddb vdd 0",
        "Vcp vddc vdd 0",
        "Vss vss 0 0",
        "Ven en vddb 0",
        "XB vddb vss en ibcp ibdtc ibvco vpre ok bias",
        "Vmcp ibcp ibcpx 0",
        "Vmdtc ibdtc ldtc 0",
        "Vmvco ibvco lvco 0",
        _device("NLDTC", "ldtc", "ldtc", "vss", "n", 8),
        _device("NLVCO", "lvco", "lvco", "vss", "n", 8),
        "Vup up vss 0",
        "Vupb upb vddc 0",
        "Vdn dn vss 0",
        "Vdnb dnb vddc 0",
        "Vpreset preset vddc 0",
        *_code_sources("icp", ICP_CODE, 5, "vddc"),
        *_code_sources("trim", TRIM_ZERO, 5, "vddc"),
        f"XC vddc vss up upb dn dnb {_nets('icp', 5)} {_nets('trim', 5)} ibcpx preset vpre vctrl cp",
        "XL vctrl vss lf",
        "* a second reference held off",
        "XB2 vddb vss vss ofcp ofdtc ofvco ofpre okoff bias",
        "Vmof ofcp ofcpl 0",
        _device("NOF1", "ofcpl", "ofcpl", "vss", "n", 8),
        _device("NOF2", "ofdtc", "ofdtc", "vss", "n", 8),
        _device("NOF3", "ofvco", "ofvco", "vss", "n", 8),
        ".tran 1n 6u 0 2n",
        ".control",
        "run",
        "wrdata bias.txt v(vdd) i(Vmcp) i(Vmdtc) i(Vmvco) v(vpre) v(vctrl) v(ok) i(Vbias) v(okoff) i(Vcp)",
        "meas tran ibn_off_a find i(Vmof) at=5.9u",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def static_deck(header, netlist):
    """Pump currents with vctrl held, from the bias block at its operating point."""
    lines = [
        "* pfdcp pump currents",
        f".include {header}",
        f".include {netlist}",
        ".param mc=0",
        OPTIONS,
        "Vdd vdd 0 {vdd}",
        "Vbias vddb vdd 0",
        "Vcp vddc vdd 0",
        "Vss vss 0 0",
        "Ven en vddb 0",
        "XB vddb vss en ibcp ibdtc ibvco vpre ok bias",
        _device("NLDTC", "ibdtc", "ibdtc", "vss", "n", 8),
        _device("NLVCO", "ibvco", "ibvco", "vss", "n", 8),
        "Vup up 0 0",
        "Vupb upb 0 0",
        "Vdn dn 0 0",
        "Vdnb dnb 0 0",
        "Vpreset preset vss 0",
    ]
    lines += [f"Vicp{k} icp{k} 0 0" for k in reversed(range(5))]
    lines += [f"Vtrim{k} trim{k} 0 0" for k in reversed(range(5))]
    lines += [
        "Vc vctrl 0 0.32",
        f"XC vddc vss up upb dn dnb {_nets('icp', 5)} {_nets('trim', 5)} ibcp preset vpre vctrl cp",
        ".control",
        "op",
        "let vh = v(vdd)",
        "echo vdd_v = $&vh",
        "set vhigh = \"$&vh\"",
    ]

    # One op a point, with the pump switched by hand to UP alone or DN alone.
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
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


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
    ref_edges = [r for _, r, _, _ in plan]
    div_edges = [d for _, _, d, _ in plan]
    lines = [
        "* pfdcp PFD and pump into the loop filter",
        f".include {header}",
        f".include {netlist}",
        ".param mc=0",
        OPTIONS,
        "Vdd vdd 0 {vdd}",
        "Vbias vddb vdd 0",
        "Vpfd vddp vdd 0",
        "Vcp vddc vdd 0",
        "Vss vss 0 0",
        "Ven en vddb 0",
        "XB vddb vss en ibcp ibdtc ibvco vpre ok bias",
        _device("NLDTC", "ibdtc", "ibdtc", "vss", "n", 8),
        _device("NLVCO", "ibvco", "ibvco", "vss", "n", 8),
        f"Vrefsrc refsrc 0 {_pwl(ref_edges, '{vdd}', CYCLE / 2)}",
        f"Vdivsrc divsrc 0 {_pwl(div_edges, '{vdd}', CYCLE / 2)}",
        "Vrstsrc rstsrc 0 pwl(0 {vdd} 2n {vdd} 2.025n 0)",
        *_driver("DR", "refsrc", "refd"),
        *_driver("DD", "divsrc", "div"),
        *_driver("DS", "rstsrc", "rstb"),
        "XP vddp vss refd div rstb up upb dn dnb lead wide pfd",
        *_gate_load("LL", "lead"),
        *_gate_load("LW", "wide"),
        "Vpreset preset vss 0",
        *_code_sources("icp", ICP_CODE, 5, "vddc"),
        *_code_sources("trim", TRIM_ZERO, 5, "vddc"),
        f"XC vddc vss up upb dn dnb {_nets('icp', 5)} {_nets('trim', 5)} ibcp preset vpre vctrl cp",
        "XL vctrl vss lf",
        f".ic v(vctrl)={vctrl} v(XL.nz)={vctrl}",
        f".tran 1p {stop:.6e} 0 5p",
        ".control",
        "run",
        "wrdata pfd.txt v(refd) v(div) v(up) v(dn) v(lead) v(wide) v(vctrl) i(Vpfd) v(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", plan


def mismatch_deck(header, netlist, seed=MISMATCH_SEED, samples=SAMPLES):
    """Several PFDs with mismatch drawn, on the same clocks, each loaded by copies of the pump switches."""
    ref_edges, div_edges = [], []
    t = 3 * CYCLE
    for skew in MISMATCH_SKEWS:
        ref_edges.append(t)
        div_edges.append(t + skew)
        t += CYCLE / 2
    lines = [
        "* pfdcp arbiter offset with mismatch",
        f".include {header}",
        f".include {netlist}",
        f".option seed={seed}",
        ".param mc=1",
        OPTIONS,
        "* The supply ramps up because the flops with mismatch have no reliable operating point.",
        "Vdd vdd 0 pwl(0 0 1n {vdd})",
        "Vss vss 0 0",
        f"Vrefsrc refsrc 0 {_pwl(ref_edges, '{vdd}', CYCLE / 4)}",
        f"Vdivsrc divsrc 0 {_pwl(div_edges, '{vdd}', CYCLE / 4)}",
        "Vrstsrc rstsrc 0 pwl(0 {vdd} 2n {vdd} 2.025n 0)",
        *_driver("DR", "refsrc", "refd"),
        *_driver("DD", "divsrc", "div"),
        *_driver("DS", "rstsrc", "rstb"),
    ]
    for k in range(1, samples + 1):
        lines += [
            f"XP{k} vdd vss refd div rstb up{k} upb{k} dn{k} dnb{k} lead{k} wide{k} pfd",
            *_gate_load(f"LL{k}", f"lead{k}"),
            *_gate_load(f"LW{k}", f"wide{k}"),
            _device(f"NLUP{k}", "vdd", f"up{k}", "vdd", "p", 32, "21n"),
            _device(f"NLUPB{k}", "vdd", f"upb{k}", "vdd", "p", 32, "21n"),
            _device(f"NLDN{k}", "vss", f"dn{k}", "vss", "n", 32, "21n"),
            _device(f"NLDNB{k}", "vss", f"dnb{k}", "vss", "n", 32, "21n"),
        ]
    leads = " ".join(f"v(lead{k})" for k in range(1, samples + 1))
    lines += [
        f".tran 1p {t + CYCLE:.6e} 0 5p",
        ".control",
        "run",
        f"wrdata lead.txt v(vdd) {leads}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", ref_edges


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
        cpu = {}

        text, cpu["bias"] = spicerun.run(bias_deck(header, netlist), folder, "bias")
        table = spicerun.read_table(Path(folder) / "bias.txt",
                                    ["v(vdd)", "i(vmcp)", "i(vmdtc)", "i(vmvco)", "v(vpre)", "v(vctrl)",
                                     "v(ok)", "i(vbias)", "v(okoff)", "i(vcp)"])
        found = spicerun.values(text, ["ibn_off_a"])
        figures.update(bias_figures(table))
        figures["ibn_off_na"] = found["ibn_off_a"] * 1e9

        text, cpu["static"] = spicerun.run(static_deck(header, netlist), folder, "static")
        found = spicerun.values(text, STATIC_POINTS + [n + "_supply" for n in STATIC_POINTS] + ["vdd_v"])
        figures.update(static_figures(found))

        deck, plan = dynamic_deck(header, netlist)
        text, cpu["dynamic"] = spicerun.run(deck, folder, "dynamic")
        table = spicerun.read_table(Path(folder) / "pfd.txt",
                                    ["v(refd)", "v(div)", "v(up)", "v(dn)", "v(lead)", "v(wide)", "v(vctrl)",
                                     "i(vpfd)", "v(vdd)"])
        figures.update(dynamic_figures(table, plan))
        figures["trim_step_ps"] = trim_step_ps(found["iup_trim_low"], found["iup_trim_high"],
                                               found["iup_032"], figures["pfd_reset_ps"], steps=2)

        deck, ref_edges = mismatch_deck(header, netlist)
        text, cpu["mismatch"] = spicerun.run(deck, folder, "mismatch")
        names = [f"v(lead{k})" for k in range(1, SAMPLES + 1)]
        table = spicerun.read_table(Path(folder) / "lead.txt", ["v(vdd)"] + names)
        offsets = []
        for k, name in enumerate(names, 1):
            decisions = lead_decisions(table, ref_edges, name)
            offsets.append(threshold(MISMATCH_SKEWS, decisions, f"arbiter decision of sample {k}") * 1e12)
            figures[f"lead_offset_mc{k}_ps"] = offsets[-1]
        figures["lead_offset_mc_ps"] = worst(offsets, "lead offset")

        figures["power_uw"] = figures["bias_power_uw"] + figures["cp_power_uw"] + figures["pfd_power_uw"]
        for name, seconds in cpu.items():
            figures[f"cpu_{name}_s"] = seconds
    except (spicerun.SpiceError, ValueError, KeyError) as error:
        print(f"pfdcp: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
