"""Fractional spurs: the spectrum of the model's per-cycle time error, carried to the output."""

import math
from fractions import Fraction
from pathlib import Path

import numpy as np

F_REF = 26e6
WORD_BITS = 20
CODE_BITS = 9

# Lines below the jitter band's lower edge are left out. The PFD error carried through the loop
# can't be read there anyway, because the femtosecond rounding of the model's edge times, times the
# large loop gain, would stand for a spur.
F_MIN = 10e3
# half-width of a Blackman-Harris line, in bins
LOBE = 4
# lines this far below the worst are not checked against the predicted positions
CHECK_RANGE_DB = 40.0
CHECK_FLOOR_DBC = -100.0
# The loop shapes a dither line by up to this much against the largest one, so the dither's lines
# are taken this much further down than the output's.
DITHER_MARGIN_DB = 10.0
# lines kept from a spectrum, largest first
MOST_LINES = 4000

TRACE_COLUMNS = ("error", "code", "gain", "vctrl")
# toggling codes of the loop's own calibration, which the accumulator's pattern does not predict
TOGGLES = ("gain", "trim")


# trace

def _column_name(word):
    for unit in ("_s", "_v"):
        if word.endswith(unit):
            return word[: -len(unit)]
    return word


def read_trace(path):
    """Per-reference-cycle record of the SV model: time error at the PFD (s), code, gain, vctrl (V).

    A header comment names the columns (as "# time_s error_s code gain vctrl_v trim"). Without one the
    columns are taken as error, code, gain and vctrl."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"time-error trace {path} not found")
    names = list(TRACE_COLUMNS)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith(("#", "//")):
            words = [_column_name(word) for word in text.lstrip("#/").split()]
            if not rows and set(TRACE_COLUMNS) <= set(words):
                names = words
            continue
        fields = text.replace(",", " ").split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(names)} ({' '.join(names)})")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line!r}") from None
    if not rows:
        raise ValueError(f"time-error trace {path} holds no cycle")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"time-error trace {path} holds a value that is not finite")
    return {name: table[:, column] for column, name in enumerate(names)}


# spectrum

def blackman_harris(length):
    n = np.arange(length)
    a = (0.35875, 0.48829, 0.14128, 0.01168)
    x = 2 * np.pi * n / length
    return a[0] - a[1] * np.cos(x) + a[2] * np.cos(2 * x) - a[3] * np.cos(3 * x)


def lines(trace, fref=F_REF, f_min=F_MIN):
    """Sine lines of a per-cycle sequence: frequency (Hz) and peak amplitude (same unit as the trace).

    Each line's amplitude is taken from the power of its whole window lobe, so it does not depend on
    where the line falls between bins."""
    x = np.asarray(trace, dtype=float)
    if x.ndim != 1 or len(x) < 16 * LOBE:
        raise ValueError(f"trace of {x.size} cycles is too short for a spectrum")
    if not np.all(np.isfinite(x)):
        raise ValueError("trace holds a value that is not finite")

    length = len(x)
    window = blackman_harris(length)
    spectrum = np.fft.rfft((x - x.mean()) * window)
    power = np.abs(spectrum) ** 2
    frequency = np.fft.rfftfreq(length, 1 / fref)
    scale = length * np.sum(window**2)

    # peaks, largest first, each far enough from a larger one to be a line of its own
    first = max(LOBE + 1, int(math.ceil(f_min / (fref / length))))
    last = len(power) - 1
    padded = np.concatenate(([0.0], power, [0.0]))
    index = np.arange(first, last + 1)
    is_peak = (power[index] > 0) & (power[index] >= padded[index]) & (power[index] > padded[index + 2])
    peaks = index[is_peak]
    peaks = peaks[np.argsort(power[peaks])[::-1]][:MOST_LINES]
    blocked = np.zeros(len(power) + 2 * LOBE + 1, dtype=bool)
    taken = []
    for k in peaks:
        if not blocked[k + LOBE]:
            taken.append(int(k))
            blocked[k - LOBE: k + 3 * LOBE + 1] = True

    found = []
    for k in taken:
        # A line at exactly half the reference frequency (an error that alternates every cycle)
        # has one bin and no mirror, so its amplitude is read from that bin alone.
        if length % 2 == 0 and k == last:
            found.append((float(frequency[k]), float(abs(spectrum[k]) / window.sum()), k))
            continue
        lobe = slice(max(k - LOBE, 1), min(k + LOBE + 1, last))
        lobe_power = power[lobe].sum()
        centre = float(np.sum(frequency[lobe] * power[lobe]) / lobe_power)
        found.append((centre, 2 * math.sqrt(lobe_power / scale), k))
    return found


def to_output(line_frequency, amplitude, fvco, transfer):
    """Phase-modulation sideband in dBc at the VCO for a time-error line of the given amplitude (s)."""
    carried = abs(complex(transfer(line_frequency))) * amplitude
    beta = 2 * math.pi * fvco * carried
    return 20 * math.log10(beta / 2) if beta > 0 else -math.inf


def output_spurs(trace, fvco, loop=None, referred="pfd", fref=F_REF, f_min=F_MIN):
    """Output spurs of a time-error trace, largest first.

    A trace taken at the PFD inside the closed loop ("pfd") reaches the VCO through the open-loop
    gain, because the pump charge of each cycle is what moves the oscillator. An error injected at
    the loop's input ("input") reaches it through the closed loop. Without a loop the trace is taken
    as the output's own time error."""
    if referred not in ("pfd", "input"):
        raise ValueError(f"referred must be 'pfd' or 'input', got {referred!r}")
    if loop is None:
        transfer = lambda f: 1.0  # noqa: E731
    elif referred == "pfd":
        transfer = loop.open_loop
    else:
        transfer = loop.closed_loop

    spurs = []
    for frequency, amplitude, bin_index in lines(trace, fref, f_min):
        spurs.append({
            "frequency_hz": frequency,
            "bin": bin_index,
            "trace_amplitude": amplitude,
            "dbc": to_output(frequency, amplitude, fvco, transfer),
        })
    spurs.sort(key=lambda spur: spur["dbc"], reverse=True)
    return spurs


def worst_spur(trace, fvco, loop=None, referred="pfd", fref=F_REF, f_min=F_MIN):
    spurs = output_spurs(trace, fvco, loop, referred, fref, f_min)
    if not spurs:
        raise ValueError("no line found in the trace above the lowest frequency")
    return spurs[0]


# output from the divider edges

def residues(code, n, fraction, word_bits=WORD_BITS, code_bits=CODE_BITS):
    """Accumulator residue behind each row of a trace, from the codes that the rows applied.

    Row k applied code 511 - r[19:11] of the residue left by divider edge k - 1, and r steps by F a
    cycle. Each row bounds the first residue to 2^11 values, and the rows together pin it. Several
    first residues can remain when F leaves the low bits alone; they differ by a constant, which no
    spectrum sees, and the lowest is taken."""
    code = np.asarray(code, dtype=np.int64)
    word = 1 << word_bits
    low_bits = word_bits - code_bits
    span = 1 << low_bits
    top = (1 << code_bits) - 1
    if np.any((code < 0) | (code > top)):
        raise ValueError(f"trace holds a code outside 0 to {top}")
    steps = np.arange(len(code), dtype=np.int64) * int(fraction) % word
    first_top = (top - int(code[0])) << low_bits
    # offset of each row's window of first residues from the first row's window
    offset = (((top - code) << low_bits) - steps - first_top) % word
    starts = offset <= span - 1
    ends = offset >= word - (span - 1)
    if not np.all(starts | ends):
        raise ValueError(f"the trace's codes do not follow a 20-bit accumulator stepping by F = {fraction}")
    lowest = int(np.max(offset[starts], initial=0))
    highest = int(np.min(offset[ends] - word + span - 1, initial=span - 1))
    if lowest > highest:
        raise ValueError(f"the trace's codes do not follow a 20-bit accumulator stepping by F = {fraction}")
    return (first_top + lowest + steps) % word


def output_deviation(trace, n, fraction, fref=F_REF, word_bits=WORD_BITS):
    """Time deviation of the VCO at each divider edge of a trace, in seconds, mean removed.

    Divider edge k lands early by its residue r_(k-1) in VCO periods on purpose, so adding that back
    to the edge time leaves the oscillator's own wander, which is the output's phase in time."""
    for name in ("time", "error", "code"):
        if name not in trace:
            raise ValueError(f"trace has no {name} column")
    reference_edge = np.asarray(trace["time"], dtype=float)
    if len(reference_edge) < 2:
        raise ValueError("trace holds fewer than two cycles")
    period = 1 / fref
    gaps = np.diff(reference_edge)
    if np.any(np.abs(gaps - period) > period / 4):
        where = int(np.argmax(np.abs(gaps - period) > period / 4))
        raise ValueError(f"trace skips or repeats a reference cycle after row {where + 1}")

    divider_edge = reference_edge - np.asarray(trace["error"], dtype=float)
    residue = residues(trace["code"], n, fraction, word_bits)
    word = 1 << word_bits
    vco_period = period / (n + fraction / word)
    cycles = np.arange(len(divider_edge))
    deviation = divider_edge - cycles * period + (residue - residue[0]) * vco_period / word
    return deviation - deviation.mean()


# predicted positions

def salomon_fundamental(f_clock, phase_bits, increment):
    """Spur fundamental of a pointer of 2^M phases over one period of f_clock, stepping Ph phases
    an event, after *Characterisation of the jitter and spectral spreading of the DDPS circuit*,
    sections 4.1 and 4.2: Ph = W + X/Y, R = 2^M / gcd(2^M, W Y + X), f_spur = f_clock 2^M / (Y Ph R)."""
    increment = Fraction(increment)
    if increment <= 0:
        raise ValueError(f"phase increment {increment} must be positive")
    phases = 1 << int(phase_bits)
    y = increment.denominator
    repeats = phases // math.gcd(phases, increment.numerator)
    return {
        "f_spur_hz": f_clock * phases / (y * float(increment) * repeats),
        "Y": y,
        "Ph": increment,
        "R": repeats,
    }


def predicted_fundamental(n, fraction, fref=F_REF, code_bits=CODE_BITS, word_bits=WORD_BITS):
    """The DTC line spans one VCO period with 2^9 codes, and each reference cycle moves the pointer
    by (N + F / 2^20) VCO periods, so Ph = 2^9 (N + F / 2^20) and the line's clock is the VCO."""
    if not 0 <= fraction < (1 << word_bits):
        raise ValueError(f"fraction word {fraction} outside 0 to 2^{word_bits} - 1")
    ratio = Fraction(int(n) * (1 << word_bits) + int(fraction), 1 << word_bits)
    fvco = fref * float(ratio)
    return salomon_fundamental(fvco, code_bits, ratio * (1 << code_bits))


def repeat_period(values, longest=None):
    """Smallest period with which a sequence repeats over its whole length, or None."""
    values = np.asarray(values)
    longest = longest or len(values) // 2
    for period in range(1, longest + 1):
        if np.array_equal(values[period:], values[:-period]):
            return period
    return None


def check_positions(spurs, f_spur, bin_hz, range_db=CHECK_RANGE_DB, floor_dbc=CHECK_FLOOR_DBC):
    """Lines within range_db of the worst (and above floor_dbc) that sit off every multiple of f_spur.

    Returns the lines checked and those off the grid, or None when f_spur is finer than two bins, so
    that the trace can't tell the positions apart."""
    if f_spur < 2 * bin_hz:
        return None
    if not spurs:
        return {"checked": [], "off_grid": []}
    level = max(spurs[0]["dbc"] - range_db, floor_dbc)
    # A peak whose lobe power centres more than a bin away from it is the skirt of stronger content
    # nearby (a drift below f_min, say). It still counts in the level, but it has no position of its own.
    checked = [spur for spur in spurs if spur["dbc"] >= level
               and ("bin" not in spur or abs(spur["frequency_hz"] - spur["bin"] * bin_hz) <= bin_hz)]
    off_grid = []
    for spur in checked:
        harmonic = round(spur["frequency_hz"] / f_spur)
        if abs(spur["frequency_hz"] - harmonic * f_spur) > bin_hz:
            off_grid.append(spur)
    return {"checked": checked, "off_grid": off_grid}


def dither_lines(gain, code, range_db=CHECK_RANGE_DB + DITHER_MARGIN_DB, fref=F_REF, f_min=F_MIN):
    """Frequencies of the lines that a gain dither without a repeating cycle puts on the time error.

    A gain off by dg delays the code's edge by dg times the code, so the lines are those of the
    product (gain - mean) * code, within range_db of its largest."""
    gain = np.asarray(gain, dtype=float)
    code = np.asarray(code, dtype=float)
    if gain.shape != code.shape:
        raise ValueError(f"gain and code differ in length ({gain.size} and {code.size})")
    if not np.any(gain != gain[0]):
        return []
    found = lines((gain - gain.mean()) * code, fref, f_min)
    largest = max(amplitude for _, amplitude, _ in found)
    return sorted(frequency for frequency, amplitude, _ in found if amplitude >= largest * 10 ** (-range_db / 20))


def trim_lines(trim, range_db=CHECK_RANGE_DB + DITHER_MARGIN_DB, fref=F_REF, f_min=F_MIN):
    """Frequencies of the lines of a trim that wanders without a repeating cycle.

    A trim code moves the pump's balance, so the time error follows the trim itself, within
    range_db of its largest line."""
    trim = np.asarray(trim, dtype=float)
    if not np.any(trim != trim[0]):
        return []
    found = lines(trim, fref, f_min)
    largest = max(amplitude for _, amplitude, _ in found)
    return sorted(frequency for frequency, amplitude, _ in found if amplitude >= largest * 10 ** (-range_db / 20))


def explain_off_grid(off_grid, word_period, bin_hz, code, toggles, fref=F_REF, deviation=None, fvco=None,
                     error=None):
    """Lines off the word's grid, set against the LMS gain's and the offset trim's own toggling.

    toggles maps "gain" and "trim" to their per-cycle columns. Where every one repeats, a line may
    sit on the grid of the common period of the word and their cycles. A column without a repeating
    cycle, or a common grid finer than two bins, leaves the lines of the columns' dither instead
    (the gain's times the code, the trim's alone). Returns the periods found (1 for a constant
    column, None where none repeats), the common period, the grid's verdict, the number of dither
    lines and the lines that none of these explains.

    Where the common period does not divide the window, the lines of a pattern with that period
    fall between bins, and the lobes of neighbouring ones can raise a peak more than a bin from
    both. So with the trace's deviation (and fvco) given, the grid is checked again on the last
    whole number of common periods, where every such line sits on a bin.

    The trim steps the pump's UP current, so it also scales the charge that each cycle's time error
    drives: with the trace's time error given, the lines of the trim's dither times that error count
    among the dither lines as well."""
    unknown = sorted(set(toggles) - set(TOGGLES))
    if unknown:
        raise ValueError(f"no toggling column called {', '.join(unknown)}")
    columns = {}
    for name in TOGGLES:
        if toggles.get(name) is None:
            raise ValueError(f"trace has no {name} column")
        columns[name] = np.asarray(toggles[name], dtype=float)
        if columns[name].shape != np.shape(code):
            raise ValueError(f"{name} and code differ in length ({columns[name].size} and {np.size(code)})")
    periods = {name: repeat_period(values) for name, values in columns.items()}

    common = None
    grid = None
    if all(periods.values()):
        common = int(word_period)
        for period in periods.values():
            common = common * period // math.gcd(common, period)
        grid = check_positions(off_grid, fref / common, bin_hz)
        length = 0 if deviation is None else len(deviation)
        whole = length // common * common
        if grid["off_grid"] and whole < length and whole >= 16 * LOBE:
            if fvco is None:
                raise ValueError("a deviation needs its fvco")
            spurs = output_spurs(np.asarray(deviation, dtype=float)[-whole:], fvco, fref=fref)
            grid = check_positions(spurs, fref / common, fref / whole)
    left = grid["off_grid"] if grid is not None else list(off_grid)

    dither = []
    if grid is None:
        if np.any(columns["gain"] != columns["gain"][0]):
            dither += dither_lines(columns["gain"], code, fref=fref)
        dither += trim_lines(columns["trim"], fref=fref)
        if error is not None:
            error = np.asarray(error, dtype=float)
            if error.shape != np.shape(code):
                raise ValueError(f"error and code differ in length ({error.size} and {np.size(code)})")
            dither += dither_lines(columns["trim"], error - error.mean(), fref=fref)
        if dither:
            left = off_lines(left, dither, bin_hz)
    return {"word_period": int(word_period), "periods": periods, "common": common, "grid": grid,
            "dither_lines": len(dither), "unexplained": left}


def off_lines(spurs, frequencies, bin_hz):
    """The spurs that lie more than a bin from every given frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    if not frequencies.size:
        return list(spurs)
    return [spur for spur in spurs if np.min(np.abs(frequencies - spur["frequency_hz"])) > bin_hz]
