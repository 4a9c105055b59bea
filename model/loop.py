"""Linear model of the charge-pump loop, and its bandwidth and margin over the bands in use."""

import math
from dataclasses import dataclass

import numpy as np

F_REF = 26e6
WORD = 1 << 20

# modulus and fraction of each channel, by VCO frequency
CHANNELS = {
    491.52e6: (18, 948558),
    614.4e6: (23, 661409),
    737.28e6: (28, 374261),
}

SAMPLING = ("delay", "zoh", "none")

# Pump code for each channel where no model run tells the code that the logic applied. A ring's gain
# grows with its frequency, so Kv / N and with it the bandwidth stay close over the channels, and one
# code serves all three. Code 5 (60 uA) puts every band in use at 1.00 to 1.07 MHz with the typed tt
# figures of the SV model (linear model), near the middle of the 0.6 to 1.6 MHz window.
ICP_CODES = {491.52e6: 5, 614.4e6: 5, 737.28e6: 5}


@dataclass
class Loop:
    """Type II, third order: pump Icp into R1 + C1 in parallel with C2, VCO gain kv in Hz/V, divider n.

    The PFD samples the phase error once a reference period. Its delay is taken as half a period
    ("delay"), or as a zero-order hold ("zoh"), which has the same phase and a sinc magnitude."""

    icp: float
    r1: float
    c1: float
    c2: float
    kv: float
    n: float
    fref: float = F_REF
    sampling: str = "delay"

    def __post_init__(self):
        for name in ("icp", "r1", "c1", "c2", "kv", "n", "fref"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"loop {name} must be a positive number, got {value!r}")
        if self.sampling not in SAMPLING:
            raise ValueError(f"sampling must be one of {SAMPLING}, got {self.sampling!r}")

    # time constants
    @property
    def tau_zero(self):
        return self.r1 * self.c1

    @property
    def tau_pole(self):
        return self.r1 * self.c1 * self.c2 / (self.c1 + self.c2)

    # transfers, f in Hz
    def filter_impedance(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return (1 + s * self.tau_zero) / (s * (self.c1 + self.c2) * (1 + s * self.tau_pole))

    def sampling_factor(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        period = 1 / self.fref
        if self.sampling == "delay":
            return np.exp(-s * period / 2)
        if self.sampling == "zoh":
            return np.where(s == 0, 1.0, (1 - np.exp(-s * period)) / np.where(s == 0, 1.0, s * period))
        return np.ones_like(s)

    def open_loop(self, f):
        """Divider phase over PFD phase error: (Icp / 2 pi) Z(s) (2 pi kv / s) / N."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.icp * self.kv * self.filter_impedance(f) / (s * self.n) * self.sampling_factor(f)

    def closed_loop(self, f):
        """Output time error over input time error (reference, DTC, PFD input)."""
        g = self.open_loop(f)
        return g / (1 + g)

    def error_transfer(self, f):
        """Output phase over the VCO's own phase noise."""
        return 1 / (1 + self.open_loop(f))

    def open_loop_phase(self, f):
        """Phase of the open loop in degrees, unwrapped: two integrators, the zero, the pole, the delay."""
        w = 2 * np.pi * np.asarray(f, dtype=float)
        phase = -np.pi + np.arctan(w * self.tau_zero) - np.arctan(w * self.tau_pole)
        if self.sampling != "none":
            phase = phase - w / (2 * self.fref)
        return np.degrees(phase)

    # figures
    def crossover(self):
        """Frequency where the open-loop gain falls through one."""
        return _falling_crossing(lambda f: abs(self.open_loop(f)) - 1, 1.0, self.fref / 2, "open-loop gain")

    def phase_margin(self):
        return 180.0 + float(self.open_loop_phase(self.crossover()))

    def bandwidth(self):
        """Closed-loop -3 dB frequency: where |H| falls through 1/sqrt(2) above its peak."""
        grid = np.logspace(0, math.log10(self.fref / 2), 2000)
        magnitude = np.abs(self.closed_loop(grid))
        peak = int(np.argmax(magnitude))
        below = np.nonzero(magnitude[peak:] < 1 / math.sqrt(2))[0]
        if not len(below):
            raise ValueError("closed loop stays above -3 dB up to half the reference frequency")
        high = grid[peak + below[0]]
        low = grid[peak + below[0] - 1] if below[0] else grid[peak]
        return _falling_crossing(lambda f: abs(self.closed_loop(f)) - 1 / math.sqrt(2), low, high, "closed-loop gain")

    def peaking_db(self):
        grid = np.logspace(0, math.log10(self.fref / 2), 2000)
        return float(20 * np.log10(np.max(np.abs(self.closed_loop(grid)))))

    def figures(self):
        return {
            "crossover_hz": self.crossover(),
            "bandwidth_hz": self.bandwidth(),
            "phase_margin_deg": self.phase_margin(),
            "peaking_db": self.peaking_db(),
        }


def _falling_crossing(function, low, high, what):
    """Bisection on a log scale for a function positive at low and negative at high."""
    if not (function(low) > 0 > function(high)):
        raise ValueError(f"{what} does not fall through its level between {low:.4g} and {high:.4g} Hz")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if function(middle) > 0:
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-12:
            break
    return math.sqrt(low * high)


# bands and channels

def _per_band(table, name):
    """Band figures as {band: value}, from a 32-entry list (None or NaN where not measured) or a dict."""
    if table is None:
        raise ValueError(f"{name} is missing")
    items = table.items() if isinstance(table, dict) else enumerate(table)
    result = {}
    for band, value in items:
        if value is None:
            continue
        band = int(band)
        if not 0 <= band <= 31:
            raise ValueError(f"{name} has band {band}, outside 0 to 31")
        value = float(value)
        if math.isnan(value):
            continue
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name}[{band}] = {value!r} is not a positive number")
        result[band] = value
    if not result:
        raise ValueError(f"{name} has no measured band")
    return result


def _number(params, name):
    if name not in params:
        raise ValueError(f"{name} is missing")
    value = params[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} = {value!r} is not a number")
    return float(value)


def pump_current(params, code):
    """Icp is (code + 1) steps: code 0 is the first 10 uA step."""
    if not 0 <= int(code) <= 31:
        raise ValueError(f"Icp code {code} outside 0 to 31")
    return (int(code) + 1) * _number(params, "ICP_STEP")


def lock_voltage(params, band, frequency):
    f0 = _per_band(params.get("BAND_F0"), "BAND_F0")
    kv = _per_band(params.get("BAND_KV"), "BAND_KV")
    return _number(params, "VCTRL_REF") + (frequency - f0[band]) / kv[band]


def selectable_bands(params, frequency):
    """Bands that band search can end in: it compares each band at VCTRL_REF with the target, so it
    stops in one of the two bands whose frequencies there bracket the target. Each must also reach
    the target within the control range."""
    f0 = _per_band(params.get("BAND_F0"), "BAND_F0")
    kv = _per_band(params.get("BAND_KV"), "BAND_KV")
    low, high = _number(params, "VCTRL_MIN"), _number(params, "VCTRL_MAX")
    if not low < high:
        raise ValueError(f"VCTRL_MIN {low} is not below VCTRL_MAX {high}")
    reference = _number(params, "VCTRL_REF")
    known = sorted(set(f0) & set(kv))
    below = [band for band in known if f0[band] <= frequency]
    above = [band for band in known if f0[band] > frequency]
    bracket = []
    if below:
        bracket.append(max(below, key=lambda band: f0[band]))
    if above:
        bracket.append(min(above, key=lambda band: f0[band]))

    bands = []
    for band in sorted(bracket):
        bottom = f0[band] + kv[band] * (low - reference)
        top = f0[band] + kv[band] * (high - reference)
        if bottom <= frequency <= top:
            bands.append(band)
    return bands


def search_band(params, frequency):
    """The selectable band whose lock voltage lies nearest VCTRL_REF, where band search compares."""
    bands = selectable_bands(params, frequency)
    if not bands:
        raise ValueError(f"no measured band covers {frequency / 1e6:.2f} MHz")
    reference = _number(params, "VCTRL_REF")
    return min(bands, key=lambda band: (abs(lock_voltage(params, band, frequency) - reference), band))


def band_loop(params, band, frequency, icp_code, sampling="delay", gain=None):
    """Loop at one band, with the band's gain from BAND_KV unless a measured gain is given."""
    if gain is None:
        kv = _per_band(params.get("BAND_KV"), "BAND_KV")
        if band not in kv:
            raise ValueError(f"band {band} has no measured gain")
        gain = kv[band]
    fref = _number(params, "F_REF") if "F_REF" in params else F_REF
    return Loop(
        icp=pump_current(params, icp_code),
        r1=_number(params, "R1"),
        c1=_number(params, "C1"),
        c2=_number(params, "C2"),
        kv=gain,
        n=frequency / fref,
        fref=fref,
        sampling=sampling,
    )


def icp_code_for(icp_codes, channel, band):
    """Icp code from a single code, or a table by channel frequency or by band."""
    if isinstance(icp_codes, dict):
        for key in (channel, band):
            if key in icp_codes:
                return int(icp_codes[key])
        raise ValueError(f"no Icp code for channel {channel / 1e6:.2f} MHz or band {band}")
    return int(icp_codes)


def nearest_channel_code(icp_codes, frequency):
    """Icp code of the channel nearest the frequency, for words between the channels."""
    if not isinstance(icp_codes, dict):
        return int(icp_codes)
    return int(icp_codes[min(icp_codes, key=lambda channel: abs(channel - frequency))])


def corner_rows(params, icp_codes, channels=CHANNELS, sampling="delay"):
    """Every band that band search can select for every channel, and the worst of each row.

    Returns the rows bw_min, bw_max and phase_margin (with the band and channel that set each) and
    the table of every case."""
    cases = []
    for frequency in channels:
        bands = selectable_bands(params, frequency)
        if not bands:
            raise ValueError(f"no measured band covers {frequency / 1e6:.2f} MHz")
        for band in bands:
            code = icp_code_for(icp_codes, frequency, band)
            figures = band_loop(params, band, frequency, code, sampling).figures()
            cases.append({"channel_hz": frequency, "band": band, "icp_code": code, **figures})

    return _worst(cases)


def _worst(cases, left_out=()):
    if not cases:
        raise ValueError("no band locks at any channel")
    narrowest = min(cases, key=lambda case: case["bandwidth_hz"])
    widest = max(cases, key=lambda case: case["bandwidth_hz"])
    least = min(cases, key=lambda case: case["phase_margin_deg"])
    return {
        "bw_min_mhz": narrowest["bandwidth_hz"] / 1e6,
        "bw_max_mhz": widest["bandwidth_hz"] / 1e6,
        "pm_min_deg": least["phase_margin_deg"],
        "bw_min_case": narrowest,
        "bw_max_case": widest,
        "pm_min_case": least,
        "cases": cases,
        "left_out": list(left_out),
    }


def measured_rows(params, icp_codes, channels=CHANNELS, sampling="delay"):
    """The rows over every band that band search can select at every channel, each band at the gain
    measured around its own lock voltage.

    params["channels"] holds, per channel name ("491.52", ...), the bands examined (see
    model/measure.py). A selectable band that cannot lock inside the control range goes to
    left_out with its reason, as does a band the search cannot select. A channel with no band that
    locks fails."""
    table = params.get("channels")
    if not isinstance(table, dict):
        raise ValueError("channels is missing")
    low, high = _number(params, "VCTRL_MIN"), _number(params, "VCTRL_MAX")
    cases, left_out = [], []
    for frequency in channels:
        name = f"{frequency / 1e6:g}"
        entries = table.get(name, {}).get("bands") if isinstance(table.get(name), dict) else None
        if not isinstance(entries, list) or not entries:
            raise ValueError(f"channel {name} has no bands")
        locked = 0
        for entry in entries:
            if not isinstance(entry, dict) or "band" not in entry or not isinstance(entry.get("selectable"), bool):
                raise ValueError(f"channel {name}: garbled band entry {entry!r}")
            band = int(entry["band"])
            if not entry["selectable"] or "reason" in entry:
                if not isinstance(entry.get("reason"), str) or not entry["reason"]:
                    raise ValueError(f"channel {name}: band {band} is left out without a reason")
                left_out.append({"channel_hz": frequency, "band": band, "selectable": entry["selectable"],
                                 "vctrl": entry.get("vctrl"), "kv": entry.get("kv"), "reason": entry["reason"]})
                continue
            vctrl, gain = _number(entry, "vctrl"), _number(entry, "kv")
            if not gain > 0:
                raise ValueError(f"channel {name}, band {band}: gain {gain!r} is not positive")
            if not low <= vctrl <= high:
                raise ValueError(f"channel {name}, band {band}: lock voltage {vctrl:.3f} V outside the control range")
            code = icp_code_for(icp_codes, frequency, band)
            figures = band_loop(params, band, frequency, code, sampling, gain).figures()
            cases.append({"channel_hz": frequency, "band": band, "icp_code": code, "vctrl": vctrl, "kv": gain,
                          **figures})
            locked += 1
        if not locked:
            raise ValueError(f"no band that band search can select locks at {name} MHz")
    return _worst(cases, left_out)
