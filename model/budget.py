"""Output phase-noise budget at 737.28 MHz from the measured device noise, shaped by the loop."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from model import edges as edge_model
from model import loop as loop_model
from model import spur as spur_model

BAND = (10e3, 13e6)
CHANNEL = 737.28e6
CELLS = 16

ESTIMATE_NOTE = ("estimate from simulated device noise and sensitivities (.noise and charge kicks); "
                 "ngspice devices are silent in transient, so no noise comes from a transient")

# Sources that the budget carries with no density of their own, and why.
COUNTED_ELSEWHERE = {
    "bias block outputs": "counted in the pump, DTC bias and VCO common rows, whose decks hold the bias block",
    "DTC retime flops": "they set the code half a cycle before the reference edge enters the line, so they move "
                        "no edge",
}
# The crystal oscillator is outside the IP and is not simulated. The datasheet states the flat
# -150 dBc/Hz at 26 MHz that the jitter figure assumes, a usual floor for a handset reference.
REFERENCE_FLOOR_DBC = -150.0


# cell-noise accumulation

def first_order_correction(f, corner):
    """F(f) = fc / (j f + fc) of a delay line locked by a first-order loop; zero for an open line."""
    f = np.asarray(f, dtype=float)
    if corner <= 0:
        return np.zeros_like(f, dtype=complex)
    return corner / (1j * f + corner)


def cell_noise_factor(tap, cells, correction=0.0):
    """Weight of one cell's noise at the output of cell i of an Nc-cell line:
    i (Nc + i (|F|^2 - 2 Re F)) / Nc, after *Applications of delay-locked loops to frequency synthesis
    in circuits for mobile communications*, section 3.2.2 and appendix A."""
    if not 0 <= tap <= cells:
        raise ValueError(f"cell {tap} outside a line of {cells} cells")
    correction = np.asarray(correction, dtype=complex)
    return tap * (cells + tap * (np.abs(correction) ** 2 - 2 * correction.real)) / cells


def tap_density(tap, cells, reference_density, cell_density, correction=0.0):
    """S_i(f) = S_ref(f) + i (Nc + i (|F|^2 - 2 Re F)) / Nc S(f)."""
    return reference_density + cell_noise_factor(tap, cells, correction) * cell_density


# helpers

def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} = {value!r} is not a positive number")
    return float(value)


def _density(values, frequencies, name):
    """A one-sided density given at the noise frequencies, as a function of offset (log-log, ends held)."""
    values = np.asarray(values, dtype=float)
    if values.shape != frequencies.shape:
        raise ValueError(f"noise {name} has {values.size} values for {frequencies.size} frequencies")
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError(f"noise {name} holds a negative or non-finite density")
    floor = np.maximum(values, 1e-300)
    logf, logv = np.log(frequencies), np.log(floor)
    return lambda f: np.exp(np.interp(np.log(f), logf, logv))


def _white_and_rest(values):
    """Split a density into its white part (the value at the highest frequency) and the excess below."""
    values = np.asarray(values, dtype=float)
    white = values[..., -1:]
    return white[..., 0], np.maximum(values - white, 0.0)


def _periodic_mean(phase, values):
    """Mean over one period of samples at the given phases (in periods), by the trapezoid rule."""
    order = np.argsort(phase)
    phase = np.asarray(phase, dtype=float)[order]
    values = np.asarray(values, dtype=float)[order]
    closed_phase = np.concatenate((phase, [phase[0] + 1]))
    closed = np.concatenate((values, values[:1]), axis=0)
    return np.trapezoid(closed, closed_phase, axis=0)


# sources, each an output phase density S_phi(f) in rad^2/Hz, one-sided

def _periodic_log_interpolation(at, phase, rows):
    """Rows given at phases of one period, at other phases, by straight lines of their logarithms."""
    phase = np.asarray(phase, dtype=float) % 1.0
    order = np.argsort(phase)
    phase = phase[order]
    logs = np.log(np.maximum(np.asarray(rows, dtype=float)[order], 1e-300))
    closed_phase = np.concatenate((phase[-1:] - 1, phase, phase[:1] + 1))
    closed = np.concatenate((logs[-1:], logs, logs[:1]), axis=0)
    at = np.asarray(at, dtype=float) % 1.0
    columns = [np.interp(at, closed_phase, closed[:, column]) for column in range(closed.shape[1])]
    return np.exp(np.stack(columns, axis=1))


def vco_density(noise, f):
    """Ring phase noise from the impulse sensitivity and the current noise into a ring node.

    The excess time grows as isf(t) i(t), so white current noise gives S_phi = (f0/f)^2 mean(isf^2 S_i),
    and the excess below the white level (flicker) reaches the phase through the mean of
    isf sqrt(S_i). Eight nodes see the same functions shifted, with noise of their own."""
    frequencies = np.asarray(noise["frequencies"], dtype=float)
    isf = np.asarray(noise["isf"], dtype=float)
    phase = np.asarray(noise["isf_phase"], dtype=float)
    node = np.asarray(noise["vco_node"], dtype=float)
    if isf.ndim != 1 or isf.size < 4 or phase.shape != isf.shape:
        raise ValueError("noise isf and isf_phase must be lists of equal length, four or more")
    if not np.all(np.isfinite(isf)) or not np.all(np.isfinite(node)) or np.any(node < 0):
        raise ValueError("noise isf or vco_node holds a non-finite or negative value")
    if "vco_node_phase" in noise:
        node_phase = np.asarray(noise["vco_node_phase"], dtype=float)
        if node.ndim != 2 or node.shape != (node_phase.size, frequencies.size) or node_phase.size < 2:
            raise ValueError(f"noise vco_node must be {node_phase.size} rows of {frequencies.size}, got {node.shape}")
        # the ring was held at fewer phases than it was kicked
        node = _periodic_log_interpolation(phase, node_phase, node)
    elif node.shape != (isf.size, frequencies.size):
        raise ValueError(f"noise vco_node must be {isf.size} rows of {frequencies.size}, got {node.shape}")
    f0 = 1 / _positive(noise["vco_period"], "noise vco_period")

    white, excess = _white_and_rest(node)
    white_term = _periodic_mean(phase, isf**2 * white)
    flicker_term = _periodic_mean(phase, isf[:, None] * np.sqrt(excess)) ** 2
    flicker = _density(np.maximum(flicker_term, 0.0), frequencies, "vco flicker")
    nodes = 8
    return nodes * (f0 / f) ** 2 * (white_term + flicker(f))


# group of the line deck's noise that belongs to the stages, whose own path is the impulse sensitivity
STAGE_GROUP = "ring stages"


def coherent_density(gains, density):
    """Frequency noise (Hz^2/Hz) of one source that reaches the ring through several paths at once,
    each with its signed gain (Hz per unit of the source): the paths add before squaring."""
    return float(np.sum(gains)) ** 2 * np.asarray(density, dtype=float)


def common_sources(noise):
    """Kv of the common path and its groups {name: density at vctrl as a function of offset}, without
    the stages' own devices."""
    for key in ("vco_common", "vco_common_frequencies", "vco_common_kv"):
        if key not in noise:
            raise ValueError(f"noise {key} is missing")
    frequencies = np.asarray(noise["vco_common_frequencies"], dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2 or np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("noise vco_common_frequencies must rise and be positive, two or more")
    kv = _positive(noise["vco_common_kv"], "noise vco_common_kv")
    groups = noise["vco_common"]
    if not isinstance(groups, dict):
        raise ValueError("noise vco_common is not a dict of groups")
    densities = {name: _density(values, frequencies, f"vco_common {name}")
                 for name, values in groups.items() if name != STAGE_GROUP}
    if not densities:
        raise ValueError("noise vco_common holds no group outside the stages")
    return kv, densities


def common_density(kv, referred, loop, f):
    """A source outside the stages, referred to vctrl with the lines' signed gains, reaches the phase
    through Kv / f and is suppressed by the loop like the filter resistor."""
    return coherent_density([kv], referred(f)) / f**2 * np.abs(loop.error_transfer(f)) ** 2


def common_free_running_dbc(noise, offset):
    """L(offset) of the free-running ring from every source outside the stages, dBc/Hz."""
    kv, densities = common_sources(noise)
    frequency = sum(coherent_density([kv], referred(offset)) for referred in densities.values())
    return 10 * math.log10(frequency / offset**2 / 2)


def resistor_density(noise, loop, f):
    """Filter noise at vctrl, reaching the VCO phase through kv / f and suppressed by the loop."""
    voltage = _density(noise["lf"], np.asarray(noise["frequencies"], dtype=float), "lf")
    return voltage(f) * (loop.kv / f) ** 2 * np.abs(loop.error_transfer(f)) ** 2


def pump_density(noise, loop, f, reset_pulse, fref):
    """Pump current noise, on during the reset pulse of every cycle and off for the rest of it."""
    frequencies = np.asarray(noise["frequencies"], dtype=float)
    duty = min(max(reset_pulse * fref, 0.0), 1.0)
    on = _density(noise["cp_on"], frequencies, "cp_on")(f)
    off = _density(noise["cp_off"], frequencies, "cp_off")(f)
    current = duty * on + (1 - duty) * off
    # the pump current is not sampled, so its path to the output has no sampling delay
    through = loop.closed_loop(f) / loop.sampling_factor(f)
    return (2 * math.pi * loop.n / loop.icp) ** 2 * np.abs(through) ** 2 * current


def input_time_to_output(density, loop, fvco, f):
    """A time-error density at the PFD input (s^2/Hz) as output phase."""
    return (2 * math.pi * fvco) ** 2 * np.abs(loop.closed_loop(f)) ** 2 * density


def dtc_cell_time_density(noise, cell_delay, fref, f):
    """Delay noise of one cell, s^2/Hz. A cell's delay is its ramp charge over the ramp current, so
    slow current noise moves it by cell_delay dI / I, and white noise averages over the ramp to a
    variance S_i cell_delay / (2 I^2) an edge, sampled once a reference cycle."""
    frequencies = np.asarray(noise["frequencies"], dtype=float)
    current = _positive(noise["dtc_cell_current"], "noise dtc_cell_current")
    values = np.asarray(noise["dtc_cell"], dtype=float)
    white, excess = _white_and_rest(values)
    slow = _density(excess, frequencies, "dtc_cell excess")(f)
    edge_variance = white * cell_delay / (2 * current**2)
    return cell_delay**2 * slow / current**2 + 2 * edge_variance / fref


def dtc_line_density(cell_density, cells=CELLS, reference_density=0.0, correction=0.0):
    """Mean over the taps in use of the accumulation law, with the fine stage as one more cell.

    LMS moves the gain far more slowly than 10 kHz, so the line is open across the band and the
    correction F is zero unless one is given. A fraction spread over the word uses every tap alike."""
    weights = [cell_noise_factor(tap, cells, correction) for tap in range(1, cells + 1)]
    return reference_density + (np.mean(weights, axis=0) + 1) * cell_density


def dtc_bias_time_density(noise, cell_delay, f):
    """Every cell takes its current from the gate line vbn, so the line's voltage noise times the
    cell's gm over its current is a relative current noise common to the cells, and it moves the whole
    delay in use, on average half the line."""
    frequencies = np.asarray(noise["frequencies"], dtype=float)
    current = _positive(noise["dtc_cell_current"], "noise dtc_cell_current")
    gm = _positive(noise["dtc_cell_gm"], "noise dtc_cell_gm")
    relative = _density(noise["dtc_vbn"], frequencies, "dtc_vbn")(f) * (gm / current) ** 2
    line = CELLS * cell_delay
    # mean of (tap delay)^2 over a uniform pointer is line^2 / 3
    return line**2 / 3 * relative


def output_time_to_phase(density, fvco):
    """A time-error density of the output edges (s^2/Hz), outside the loop, as output phase."""
    return (2 * math.pi * fvco) ** 2 * np.asarray(density, dtype=float)


def white_time_density(sigma, fref):
    """A white per-cycle time error of rms sigma, as a one-sided density up to fref / 2."""
    return 2 * sigma**2 / fref


# budget

def integrate(f, density):
    return float(np.trapezoid(density, f))


def jitter_from_density(f, density, fvco):
    return math.sqrt(max(integrate(f, density), 0.0)) / (2 * math.pi * fvco)


def budget(params, icp_code, deviation=None, band_choice=None, points=2000, sampling="delay"):
    """Rows of (source, rms jitter in s, basis) and the total, at the 737.28 MHz channel.

    params holds the measured loop figures and their noise dict. The SV model's output deviation at
    this channel, when given, replaces the analytic row for the DTC's quantisation and the dither of
    the calibration loops, because it holds all of the model's deterministic error."""
    noise = params.get("noise")
    if not isinstance(noise, dict):
        raise ValueError("the measured figures hold no noise dict")
    for key in ("frequencies", "cp_on", "cp_off", "lf", "dtc_cell", "dtc_cell_current", "dtc_cell_gm", "dtc_vbn",
                "isf", "isf_phase",
                "vco_node", "vco_period", "vco_common", "vco_common_frequencies", "vco_common_kv"):
        if key not in noise:
            raise ValueError(f"noise {key} is missing")
    frequencies = np.asarray(noise["frequencies"], dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2 or np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("noise frequencies must rise and be positive, two or more")

    fref = float(params.get("F_REF", loop_model.F_REF))
    band = band_choice if band_choice is not None else _channel_band(params)
    loop = loop_model.band_loop(params, band, CHANNEL, icp_code, sampling)
    fvco = CHANNEL
    f = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), points)

    cell_delay = _cell_delay_at_trim(params, fvco)
    step = 1 / fvco / 512
    gain_step = 16 * _positive(params.get("DTC_CELL_SLOPE"), "DTC_CELL_SLOPE")

    densities = {}
    basis = {}

    name = "VCO stages' own devices (impulse sensitivity)"
    densities[name] = vco_density(noise, f) * np.abs(loop.error_transfer(f)) ** 2
    basis[name] = "simulated device noise, gate lines held"

    kv_common, common = common_sources(noise)
    for group, referred in common.items():
        name = f"VCO common: {group} (through Kv)"
        densities[name] = common_density(kv_common, referred, loop, f)
        basis[name] = f"simulated device noise on the gate lines, {kv_common / 1e6:.0f} MHz/V from a step"

    densities["loop filter resistor"] = resistor_density(noise, loop, f)
    basis["loop filter resistor"] = "simulated device noise"

    densities["PFD and pump"] = pump_density(noise, loop, f, _positive(params.get("PFD_RESET"), "PFD_RESET"), fref)
    basis["PFD and pump"] = "simulated device noise"

    cells = dtc_line_density(dtc_cell_time_density(noise, cell_delay, fref, f))
    densities["DTC cells and fine stage"] = input_time_to_output(cells, loop, fvco, f)
    basis["DTC cells and fine stage"] = "simulated device noise"

    bias = dtc_bias_time_density(noise, cell_delay, f)
    densities["DTC bias current"] = input_time_to_output(bias, loop, fvco, f)
    basis["DTC bias current"] = "simulated device noise on the gate line, through the cell's gm"

    name = "DTC quantisation, mismatch and LMS dither"
    if deviation is not None:
        densities[name] = deviation_density(deviation, fvco, fref, f)
        basis[name] = "SV model run, all of its deterministic error"
    else:
        # code truncation to a 512th of a period, and the gain toggling by one DAC code
        quantisation = step / math.sqrt(12)
        dither = gain_step / 2 / math.sqrt(12)
        sigma = math.hypot(quantisation, dither)
        densities[name] = input_time_to_output(white_time_density(sigma, fref), loop, fvco, f)
        basis[name] = "analytic, white"

    reference = 2 * 10 ** (REFERENCE_FLOOR_DBC / 10) * (fvco / fref) ** 2
    densities["reference crystal"] = reference * np.abs(loop.closed_loop(f)) ** 2
    basis["reference crystal"] = f"datasheet input: {REFERENCE_FLOOR_DBC:g} dBc/Hz floor at 26 MHz, not simulated"

    paths = noise.get("edges")
    if not isinstance(paths, dict) or any(name not in paths for name in ("divider", "output")):
        raise ValueError("noise edges is missing or lacks the divider or the output path")
    name = "divider output edge and PFD input"
    densities[name] = input_time_to_output(edge_model.path_time_density(paths["divider"], f), loop, fvco, f)
    basis[name] = "stage noise over slew, bench/tb_model_divedge.sp, inside the loop"
    name = "post-divider (1) and buffer"
    densities[name] = output_time_to_phase(edge_model.path_time_density(paths["output"], f), fvco)
    basis[name] = "stage noise over slew, bench/tb_model_outedge.sp, outside the loop"

    for name, reason in COUNTED_ELSEWHERE.items():
        densities[name] = np.zeros_like(f)
        basis[name] = reason

    rows = [(name, jitter_from_density(f, density, fvco), basis[name]) for name, density in densities.items()]
    total = math.sqrt(sum(sigma**2 for _, sigma, _ in rows))
    return {
        "rows": rows,
        "total_s": total,
        "frequencies": f,
        "densities": densities,
        "loop": loop,
        "band": band,
        "icp_code": icp_code,
        "note": ESTIMATE_NOTE,
    }


def deviation_density(deviation, fvco, fref, f):
    """Output phase density of the model's own output wander, one sample a reference cycle.

    The sequence is integrated over the band by FFT, and its power is spread flat over the grid so
    that integrate() gives the same sum; its lines are shown by the spur sweep, not here."""
    x = np.asarray(deviation, dtype=float)
    if x.ndim != 1 or x.size < 256:
        raise ValueError(f"output deviation of {x.size} cycles is too short for the budget")
    window = spur_model.blackman_harris(x.size)
    spectrum = np.fft.rfft((x - x.mean()) * window)
    bins = np.fft.rfftfreq(x.size, 1 / fref)
    # one-sided density of the time deviation, normalised by the window's power
    density = 2 * np.abs(spectrum) ** 2 / (fref * np.sum(window**2))
    inside = (bins >= BAND[0]) & (bins <= BAND[1])
    power = float(np.sum(density[inside]) * fref / x.size)
    return np.full_like(f, (2 * math.pi * fvco) ** 2 * power / (BAND[1] - BAND[0]))


def _channel_band(params):
    channels = params.get("channels")
    if isinstance(channels, dict):
        for key in ("737.28", 737.28, "737.28e6"):
            if key in channels and "band" in channels[key]:
                return int(channels[key]["band"])
    return loop_model.search_band(params, CHANNEL)


def _cell_delay_at_trim(params, fvco):
    """At the trim the sixteen cells span one VCO period."""
    return 1 / fvco / CELLS


# report

def table(result):
    lines = [f"# noise budget at 737.28 MHz, band {result['band']}, Icp code {result['icp_code']}, "
             f"10 kHz to 13 MHz: {result['note']}",
             f"# {'source':48s} {'ps rms':>8s} {'share':>7s}  basis"]
    total = result["total_s"]
    for name, sigma, basis in sorted(result["rows"], key=lambda row: -row[1]):
        lines.append(f"# {name:48s} {sigma * 1e12:8.3f} {100 * (sigma / total) ** 2:6.1f} %  {basis}")
    lines.append(f"# {'total (root sum of squares)':48s} {total * 1e12:8.3f}")
    return "\n".join(lines)


PLOTTED_SOURCES = 6
PLOT_COMMAND = "make budget CORNER=tt"


def plot(result, path, corner=None):
    """Phase noise of the total and of the largest sources. Returns False, and writes nothing, when
    matplotlib is not installed."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        return False
    f = result["frequencies"]
    largest = sorted((row for row in result["rows"] if row[1] > 0), key=lambda row: -row[1])[:PLOTTED_SOURCES]
    total = sum(result["densities"].values())
    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=80)
    axes.semilogx(f, 10 * np.log10(total / 2), color="black", linewidth=2,
                  label=f"total, {result['total_s'] * 1e12:.2f} ps")
    for name, sigma, _ in largest:
        density = result["densities"][name]
        axes.semilogx(f, 10 * np.log10(np.maximum(density / 2, 1e-30)), label=f"{name}, {sigma * 1e12:.2f} ps")
    axes.set_xlim(BAND)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    where = f" at {corner}" if corner else ""
    axes.set_title(f"737.28 MHz{where}: {result['total_s'] * 1e12:.2f} ps rms, 10 kHz to 13 MHz (estimate)", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6, loc="lower left")
    figure.text(0.01, 0.01, f"Generated by {PLOT_COMMAND} (model/budget.py) from the model bench's run; "
                            "simulated device noise, not a noise measurement.", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)
    return True


def load_measured(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"measured figures {path} not found")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"measured figures {path} are not JSON: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise budget at 737.28 MHz from the block figures of one corner.")
    parser.add_argument("figures", help="a model bench run folder, or the JSON of block figures that "
                                        "model/measure.py returns")
    parser.add_argument("--icp-code", type=int, default=None, help="pump code at 737.28 MHz")
    parser.add_argument("--trace", help="SV model time-error trace at 737.28 MHz (N = 28, F = 374261)")
    parser.add_argument("--plot", help="write the phase noise by source to this PNG")
    args = parser.parse_args(argv)

    # A run folder holds the figures, the codes that the logic applied and the channel's trace.
    source = Path(args.figures)
    runs = {}
    trace = args.trace
    if source.is_dir():
        runs_file = source / "runs.json"
        if runs_file.is_file():
            runs = json.loads(runs_file.read_text()).get("737.28", {})
        default_trace = source / "spur" / "spur_28_374261.txt"
        if trace is None and default_trace.is_file():
            trace = default_trace
        source = source / "measured.json"
    params = load_measured(source)

    code = args.icp_code if args.icp_code is not None else int(runs.get("icp", loop_model.ICP_CODES[CHANNEL]))
    band = int(runs["band"]) if "band" in runs else None
    deviation = None
    if trace:
        n, fraction = loop_model.CHANNELS[CHANNEL]
        deviation = spur_model.output_deviation(spur_model.read_trace(trace), n, fraction)
    result = budget(params, code, deviation, band_choice=band)
    print(f"# block figures: {params.get('source', 'source not given')}, corner {params.get('corner', 'not given')}")
    print(table(result))
    print(f"jitter_ps = {result['total_s'] * 1e12:.4f}")
    if args.plot:
        if plot(result, args.plot, params.get("corner")):
            print(f"# plot written to {args.plot}")
        else:
            print("# matplotlib is not installed: no plot written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
