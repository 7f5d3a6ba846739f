"""Linear loop gain: phase margin, closed-loop bandwidth and step response."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import signal
from scipy.optimize import brentq

from loopmodel.parameters import REF_PERIOD, Filter, LoopParameters, ParameterError, _number

PADE_ORDER = 6
STEP_POINTS = 20001


@dataclass
class Gain:
    """What sets the loop gain: pump current (A), Kvco / N (Hz/V), filter and reference period."""
    icp: float
    kvco_n: float
    filter: Filter
    ref_period: float = REF_PERIOD

    def __post_init__(self):
        self.icp = _number(self.icp, "Icp", 0, 1e-3, open_low=True)
        self.kvco_n = _number(self.kvco_n, "Kvco / N", 0, 1e9, open_low=True)
        if not isinstance(self.filter, Filter):
            raise ParameterError("the loop gain needs a Filter")
        self.ref_period = _number(self.ref_period, "reference period", 0, 1e-6, open_low=True)

    @property
    def delay(self):
        """The sampled phase detector acts about half a reference period late."""
        return self.ref_period / 2

    def open_loop(self, frequency):
        """G(f) = Icp Kvco / N Z(f) / s exp(-s T / 2), from REF phase to FB phase."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.icp * self.kvco_n * self.filter.impedance(frequency) / s * np.exp(-s * self.delay)

    def closed_loop(self, frequency):
        g = self.open_loop(frequency)
        return g / (1 + g)

    def phase(self, frequency):
        """Phase of G in degrees, unwrapped: two integrators, the zero, the pole and the delay."""
        filt = self.filter
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        radians = (-np.pi + np.arctan(omega * filt.r * filt.c1) - np.arctan(omega * filt.r * filt.series)
                   - omega * self.delay)
        return np.degrees(radians)

    def crossover(self):
        """Frequency at which |G| falls through 1."""
        low, high = 1e2, 0.5 / self.ref_period
        if not abs(self.open_loop(low)) > 1 > abs(self.open_loop(high)):
            raise ParameterError("the loop gain does not cross unity below half the reference frequency")
        return brentq(lambda f: math.log(abs(self.open_loop(f))), low, high, rtol=1e-12)

    def phase_margin(self):
        return float(180.0 + self.phase(self.crossover()))

    def bandwidth(self):
        """Closed-loop -3 dB bandwidth: the highest frequency at which |H| falls through 1 / sqrt 2."""
        grid = np.geomspace(1e3, 0.5 / self.ref_period, 4000)
        above = np.abs(self.closed_loop(grid)) >= 1 / math.sqrt(2)
        if not above[0] or above[-1]:
            raise ParameterError("the closed loop has no -3 dB point below half the reference frequency")
        last = np.flatnonzero(above)[-1]
        return brentq(lambda f: abs(self.closed_loop(f)) - 1 / math.sqrt(2), grid[last], grid[last + 1], rtol=1e-12)

    def transfer(self):
        """H(s) as numerator and denominator polynomials, the delay by a Pade approximant."""
        filt = self.filter
        tau_z = filt.r * filt.c1
        tau_p = filt.r * filt.series
        k = self.icp * self.kvco_n / (filt.c1 + filt.c2)
        delay_num, delay_den = pade_delay(self.delay, PADE_ORDER)
        num = np.polymul(k * np.array([tau_z, 1.0]), delay_num)
        den = np.polymul(np.array([tau_p, 1.0, 0.0, 0.0]), delay_den)
        return num, np.polyadd(den, num)

    def step_response(self, times):
        """FB phase over a unit step of REF phase at time 0, at TIMES (s)."""
        times = np.asarray(times, dtype=float)
        if times.ndim != 1 or times.size < 1 or not np.all(np.isfinite(times)) or np.any(times < 0):
            raise ParameterError("step response: times must be finite and not negative")
        grid = np.linspace(0.0, max(float(times.max()), self.ref_period), STEP_POINTS)
        # Time in reference periods keeps the coefficients within range: in seconds scipy 1.18's
        # step gives NaN after the first point.
        num, den = self.transfer()
        num = num / self.ref_period ** np.arange(len(num))[::-1]
        den = den / self.ref_period ** np.arange(len(den))[::-1]
        _, response = signal.step(signal.lti(num, den), T=grid / self.ref_period)
        return np.interp(times, grid, response)


def pade_delay(delay, order):
    """Numerator and denominator of the [ORDER/ORDER] Pade approximant of exp(-s DELAY)."""
    coefficients = [math.factorial(2 * order - k) * math.factorial(order)
                    / (math.factorial(2 * order) * math.factorial(k) * math.factorial(order - k))
                    for k in range(order + 1)]
    num = [c * (-delay) ** k for k, c in enumerate(coefficients)][::-1]
    den = [c * delay ** k for k, c in enumerate(coefficients)][::-1]
    return np.array(num), np.array(den)


def gain_at(parameters, band, word, icode):
    """The loop gain in lock at WORD on BAND with pump code ICODE, Kvco taken at the locked vctrl."""
    if not isinstance(parameters, LoopParameters):
        raise ParameterError("gain_at needs LoopParameters")
    word = _number(word, "word", 16.0, 31.0)
    curve = parameters.ring.curve(band)
    vctrl = curve.vctrl_for(word / parameters.ref_period)
    kvco = float(curve.gain(vctrl))
    return Gain(icp=parameters.pump.current(icode), kvco_n=kvco / word,
                filter=parameters.filter, ref_period=parameters.ref_period), vctrl
