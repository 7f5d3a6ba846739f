"""Block parameters of the loop model, in seconds, volts, amperes, ohms and farads."""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import CubicSpline

REF_PERIOD = 10e-9
BANDS = 64
ICODES = 64
ICP_STEP = 6.25e-6
DTC_CODES = 256
OFS_CODES = 16
BAL_BITS = 9


class ParameterError(ValueError):
    """A block parameter that is missing, not finite, of the wrong shape or out of its range."""


def _number(value, name, low=-math.inf, high=math.inf, open_low=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ParameterError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{name} must be finite, not {value}")
    if value < low or (open_low and value == low) or value > high:
        raise ParameterError(f"{name} = {value:g} is outside its range")
    return value


def _points(x, y, name, least=2):
    try:
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"{name}: points must be numbers") from None
    if x.ndim != 1 or x.shape != y.shape or x.size < least:
        raise ParameterError(f"{name}: need {least} or more matching points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ParameterError(f"{name}: points must be finite")
    if np.any(np.diff(x) <= 0):
        raise ParameterError(f"{name}: abscissae must rise")
    return x, y


def _plain(values):
    return float(values) if np.ndim(values) == 0 else values


@dataclass
class TuningCurve:
    """Measured frequency (Hz) of one band at control voltages (V), interpolated by a not-a-knot
    cubic spline, which through three points is the parabola whose slope rises linearly."""
    vctrl: np.ndarray
    freq: np.ndarray

    def __post_init__(self):
        self.vctrl, self.freq = _points(self.vctrl, self.freq, "tuning curve", least=3)
        if np.any(self.freq <= 0) or np.any(np.diff(self.freq) <= 0):
            raise ParameterError("tuning curve: frequency must be positive and rise with vctrl")
        self._curve = CubicSpline(self.vctrl, self.freq, bc_type="not-a-knot", extrapolate=False)
        self._slope = self._curve.derivative()
        if np.any(self._slope(np.linspace(self.vctrl[0], self.vctrl[-1], 201)) <= 0):
            raise ParameterError("tuning curve: the interpolated gain is not positive over the measured points")

    def _inside(self, vctrl):
        vctrl = np.asarray(vctrl, dtype=float)
        if np.any(~np.isfinite(vctrl)) or np.any(vctrl < self.vctrl[0]) or np.any(vctrl > self.vctrl[-1]):
            raise ParameterError(f"vctrl {vctrl} V is outside the measured {self.vctrl[0]:g} to {self.vctrl[-1]:g} V")
        return vctrl

    def frequency(self, vctrl):
        return _plain(self._curve(self._inside(vctrl)))

    def gain(self, vctrl):
        """Local Kvco in Hz/V."""
        return _plain(self._slope(self._inside(vctrl)))

    def vctrl_for(self, frequency):
        """Control voltage at which the band runs at FREQUENCY."""
        frequency = _number(frequency, "frequency", 0, open_low=True)
        if not self.freq[0] <= frequency <= self.freq[-1]:
            raise ParameterError(f"{frequency / 1e9:.5g} GHz is outside this band's "
                                 f"{self.freq[0] / 1e9:.5g} to {self.freq[-1] / 1e9:.5g} GHz")
        return float(self.vctrls_for([frequency])[0])

    def vctrls_for(self, frequencies):
        """vctrl_for of each of FREQUENCIES, bisected together."""
        try:
            frequencies = np.asarray(frequencies, dtype=float)
        except (TypeError, ValueError):
            raise ParameterError("frequencies must be numbers") from None
        if frequencies.ndim != 1 or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
            raise ParameterError("frequencies must be a list of finite positive numbers")
        outside = frequencies[(frequencies < self.freq[0]) | (frequencies > self.freq[-1])]
        if outside.size:
            raise ParameterError(f"{outside[0] / 1e9:.5g} GHz is outside this band's "
                                 f"{self.freq[0] / 1e9:.5g} to {self.freq[-1] / 1e9:.5g} GHz")
        low = np.full(frequencies.size, self.vctrl[0])
        high = np.full(frequencies.size, self.vctrl[-1])
        for _ in range(100):
            middle = 0.5 * (low + high)
            below = self._curve(middle) < frequencies
            low = np.where(below, middle, low)
            high = np.where(below, high, middle)
        return 0.5 * (low + high)


@dataclass
class Ring:
    """Tuning curves by band."""
    curves: dict

    def __post_init__(self):
        if not isinstance(self.curves, dict) or not self.curves:
            raise ParameterError("ring: need a tuning curve for one band or more")
        for band, curve in self.curves.items():
            if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < BANDS:
                raise ParameterError(f"ring: band {band!r} is not one of 0 to {BANDS - 1}")
            if not isinstance(curve, TuningCurve):
                raise ParameterError(f"ring: band {band} has no tuning curve")

    def curve(self, band):
        if band not in self.curves:
            raise ParameterError(f"ring: no tuning curve for band {band}")
        return self.curves[band]


@dataclass
class Pump:
    """Charge pump: current of each code and static phase offset against vctrl.

    The offset is the FB-minus-REF delay at which the net charge of a cycle is zero."""
    icp: dict
    offset_vctrl: np.ndarray = field(default_factory=lambda: np.array([0.3, 0.9]))
    offset: np.ndarray = field(default_factory=lambda: np.zeros(2))

    def __post_init__(self):
        if not isinstance(self.icp, dict) or not self.icp:
            raise ParameterError("pump: need the current of one code or more")
        for code, current in self.icp.items():
            if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < ICODES:
                raise ParameterError(f"pump: code {code!r} is not one of 0 to {ICODES - 1}")
            _number(current, f"pump current of code {code}", 0, 1e-3, open_low=True)
        self.offset_vctrl, self.offset = _points(self.offset_vctrl, self.offset, "pump offset", least=1)
        if np.any(np.abs(self.offset) > 1e-9):
            raise ParameterError("pump: an offset beyond 1 ns is not a static phase offset")

    def current(self, code):
        if code not in self.icp:
            raise ParameterError(f"pump: no current for code {code}")
        return float(self.icp[code])

    def offset_at(self, vctrl):
        return float(np.interp(vctrl, self.offset_vctrl, self.offset))


@dataclass
class Filter:
    """Loop filter: R in series with C1, and C2 in parallel, from vctrl to ground."""
    r: float
    c1: float
    c2: float

    def __post_init__(self):
        self.r = _number(self.r, "R", 0, 1e7, open_low=True)
        self.c1 = _number(self.c1, "C1", 0, 1e-9, open_low=True)
        self.c2 = _number(self.c2, "C2", 0, 1e-9, open_low=True)

    @property
    def series(self):
        """C1 and C2 in series, which sets the filter's inner time constant R Cs."""
        return self.c1 * self.c2 / (self.c1 + self.c2)

    def impedance(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return (1 + s * self.r * self.c1) / (s * (self.c1 + self.c2) * (1 + s * self.r * self.series))


@dataclass
class Dtc:
    """DTC delay (s) from the divider edge, measured at some codes and linear between them."""
    codes: np.ndarray
    delays: np.ndarray

    def __post_init__(self):
        self.codes, self.delays = _points(self.codes, self.delays, "dtc grid")
        if self.codes[0] != 0 or self.codes[-1] < DTC_CODES - 1:
            raise ParameterError("dtc grid: must span codes 0 to 255")
        if np.any(self.delays < 0) or np.any(np.diff(self.delays) <= 0):
            raise ParameterError("dtc grid: delays must be positive and rise with code")

    def delay(self, code):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < DTC_CODES:
            raise ParameterError(f"dtc code {code!r} is not one of 0 to {DTC_CODES - 1}")
        return float(np.interp(code, self.codes, self.delays))


@dataclass
class Sampler:
    """Sampler: decision threshold (FB minus REF delay at ofs = 7.5) and the ofs step."""
    offset: float = 0.0
    ofs_step: float = 2e-12

    def __post_init__(self):
        self.offset = _number(self.offset, "sampler offset", -1e-9, 1e-9)
        self.ofs_step = _number(self.ofs_step, "ofs step", 0, 10e-12, open_low=True)

    def threshold(self, ofs):
        """FB-minus-REF delay above which the sampler calls FB late; ofs moves it by (2 ofs - 15) ps."""
        if isinstance(ofs, bool) or not isinstance(ofs, (int, np.integer)) or not 0 <= ofs < OFS_CODES:
            raise ParameterError(f"ofs {ofs!r} is not one of 0 to {OFS_CODES - 1}")
        return self.offset + (ofs - (OFS_CODES - 1) / 2) * self.ofs_step


@dataclass
class Pfd:
    """pfd: its reset pulse, the margin past it at which an UP or DN pulse flags wide, and the bal trim.

    A higher bal code moves the pump's balance point later, so the loop holds FB later against
    REF, by BAL_STEP a code from the middle code (no shift)."""
    reset_pulse: float = 150e-12
    wide_margin: float = 30e-12
    bal_step: float = 0.5e-12
    bal_bits: int = BAL_BITS

    def __post_init__(self):
        self.reset_pulse = _number(self.reset_pulse, "reset pulse", 0, 2e-9, open_low=True)
        self.wide_margin = _number(self.wide_margin, "wide margin", 0, 1e-9, open_low=True)
        self.bal_step = _number(self.bal_step, "bal step", 0, 10e-12, open_low=True)
        if isinstance(self.bal_bits, bool) or not isinstance(self.bal_bits, (int, np.integer)) or not 2 <= self.bal_bits <= 16:
            raise ParameterError(f"bal bits {self.bal_bits!r} is not one of 2 to 16")

    @property
    def middle(self):
        return 1 << (self.bal_bits - 1)

    def shift(self, bal):
        """Seconds by which bal moves the pump's balance point later."""
        if isinstance(bal, bool) or not isinstance(bal, (int, np.integer)) or not 0 <= bal < 1 << self.bal_bits:
            raise ParameterError(f"bal {bal!r} is not one of 0 to {(1 << self.bal_bits) - 1}")
        return (int(bal) - self.middle) * self.bal_step

    def wide(self, error):
        """Whether an FB - REF of ERROR at the pfd's inputs gives an UP or DN pulse longer than the
        reset pulse plus the margin."""
        return abs(error) + self.reset_pulse > self.reset_pulse + self.wide_margin


@dataclass
class LoopParameters:
    """Every block parameter of the loop model at one corner."""
    ring: Ring
    pump: Pump
    filter: Filter
    dtc: Dtc
    sampler: Sampler = field(default_factory=Sampler)
    pfd: Pfd = field(default_factory=Pfd)
    refbuf_delay: float = 0.0
    mmd_delay: float = 0.0
    ref_period: float = REF_PERIOD
    hold_tau: float = 0.65e-6       # C1 through R1 and the vmid path while hold ties vctrl to vmid

    def __post_init__(self):
        for name, kind in (("ring", Ring), ("pump", Pump), ("filter", Filter), ("dtc", Dtc), ("sampler", Sampler),
                           ("pfd", Pfd)):
            if not isinstance(getattr(self, name), kind):
                raise ParameterError(f"{name} is missing or not a {kind.__name__}")
        self.refbuf_delay = _number(self.refbuf_delay, "refbuf delay", 0, 5e-9)
        self.mmd_delay = _number(self.mmd_delay, "mmd delay", 0, 5e-9)
        self.ref_period = _number(self.ref_period, "reference period", 0, 1e-6, open_low=True)
        self.hold_tau = _number(self.hold_tau, "hold time constant", 0, 1e-4, open_low=True)
