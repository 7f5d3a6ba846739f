"""Phase noise of the locked loop: each source shaped by its transfer, and rms jitter over a band."""

import math
from dataclasses import dataclass

import numpy as np

from loopmodel.linear import Gain
from loopmodel.parameters import ParameterError, _number

BAND = (1e4, 50e6)
POINTS_PER_DECADE = 40
OUTPUT_DIVIDE = 2

# where each kind of source enters the loop
RING = "ring"          # free-running ring phase noise, rad^2/Hz at the ring
TIMING = "timing"      # timing noise of an edge at the PFD input, s^2/Hz
VCTRL = "vctrl"        # open-loop voltage noise on vctrl, V^2/Hz
OUTPUT = "output"      # timing noise added after the loop (div2, outbuf), s^2/Hz
KINDS = (RING, TIMING, VCTRL, OUTPUT)


def offsets(band=BAND, per_decade=POINTS_PER_DECADE):
    """Offset frequencies (Hz) spaced evenly in log from band[0] to band[1], both ends included."""
    low, high = band
    if not 0 < low < high:
        raise ParameterError(f"band {band} must rise from above zero")
    count = max(int(math.ceil(per_decade * math.log10(high / low))), 1) + 1
    return np.geomspace(low, high, count)


def _spectrum(frequency, psd, name):
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or psd.shape != frequency.shape:
        raise ParameterError(f"{name}: need one density at each of two or more frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise ParameterError(f"{name}: frequencies and densities must be finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ParameterError(f"{name}: frequencies must be positive and rise")
    if np.any(psd < 0):
        raise ParameterError(f"{name}: a noise density is negative")
    return frequency, psd


# the free-running ring

def ring_phase_noise(frequency, white_rate, excess_rate):
    """One-sided S_phi (rad^2/Hz) of the free ring at FREQUENCY from its noise at bias points
    spread evenly over one period.

    white_rate[j] is the white density ((rad/s)^2/Hz) of the phase rate h(tau_j) i(tau_j), the
    device noise weighted by the impulse sensitivity at bias point j, and excess_rate[j, k] its
    density above white at FREQUENCY[k]. The white part turns into phase through the mean of
    h^2 S_i over the cycle. The low-frequency part turns into phase through the cycle's mean of
    its amplitude h sqrt(S_i), which takes every bias point's share with the same sign and so is
    the upper bound of Gamma_dc."""
    frequency = np.asarray(frequency, dtype=float)
    white_rate = np.asarray(white_rate, dtype=float)
    excess_rate = np.asarray(excess_rate, dtype=float)
    if white_rate.ndim != 1 or white_rate.size < 2:
        raise ParameterError("ring noise: need the white rate at two or more bias points")
    if excess_rate.shape != (white_rate.size, frequency.size):
        raise ParameterError("ring noise: the excess rate must hold one row a bias point and one column a frequency")
    if not (np.all(np.isfinite(white_rate)) and np.all(np.isfinite(excess_rate))):
        raise ParameterError("ring noise: rates must be finite")
    if np.any(white_rate < 0) or np.any(excess_rate < 0):
        raise ParameterError("ring noise: a noise density is negative")
    omega = 2 * np.pi * _spectrum(frequency, np.ones_like(frequency), "ring noise")[0]
    white = np.mean(white_rate) / omega ** 2
    excess = np.mean(np.sqrt(excess_rate), axis=0) ** 2 / omega ** 2
    return white, excess


def sampled_white(sigma, rate):
    """One-sided density (s^2/Hz) of a white timing error of SIGMA (s rms) taken RATE times a second."""
    sigma = _number(sigma, "timing sigma", 0)
    rate = _number(rate, "sample rate", 0, open_low=True)
    return 2 * sigma ** 2 / rate


def ramp_timing(white_current, excess_current, current, window, rate):
    """Timing density (s^2/Hz) of an edge that a node's current I sets by charging it over WINDOW
    seconds: white current noise (A^2/Hz) integrated over the window, taken once an edge at RATE,
    and slow current noise moving the edge by WINDOW dI / I."""
    current = _number(abs(current), "charging current", 0, open_low=True)
    window = _number(window, "charging window", 0, open_low=True)
    white_current = _number(white_current, "white current noise", 0)
    excess_current = np.asarray(excess_current, dtype=float)
    if not np.all(np.isfinite(excess_current)) or np.any(excess_current < 0):
        raise ParameterError("ramp timing: excess current noise must be finite and not negative")
    sigma = math.sqrt(white_current * window / 2) / current
    return sampled_white(sigma, rate) + (window / current) ** 2 * excess_current


# shaping by the loop

@dataclass
class Source:
    """One noise source: its name, where it enters (KINDS) and its one-sided density on the offsets."""
    name: str
    kind: str
    psd: np.ndarray

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ParameterError(f"{self.name}: kind {self.kind!r} is not one of {', '.join(KINDS)}")
        self.psd = np.asarray(self.psd, dtype=float)
        if self.psd.ndim != 1 or not np.all(np.isfinite(self.psd)) or np.any(self.psd < 0):
            raise ParameterError(f"{self.name}: density must be finite and not negative")


@dataclass
class Shaping:
    """The locked loop's gain, its ring carrier (Hz) and its local Kvco (Hz/V)."""
    gain: Gain
    ring_hz: float
    kvco: float
    divide: int = OUTPUT_DIVIDE

    def __post_init__(self):
        if not isinstance(self.gain, Gain):
            raise ParameterError("the noise shaping needs the loop's Gain")
        self.ring_hz = _number(self.ring_hz, "ring frequency", 0, open_low=True)
        self.kvco = _number(self.kvco, "Kvco", 0, open_low=True)
        if not isinstance(self.divide, int) or self.divide < 1:
            raise ParameterError("the output divider must be a whole number of one or more")

    @property
    def output_hz(self):
        return self.ring_hz / self.divide

    def output_phase(self, source, frequency):
        """One-sided S_phi (rad^2/Hz) at CLK_OUT of SOURCE over FREQUENCY."""
        frequency = np.asarray(frequency, dtype=float)
        if source.psd.shape != frequency.shape:
            raise ParameterError(f"{source.name}: density and offsets differ in length")
        open_loop = self.gain.open_loop(frequency)
        low_pass = np.abs(open_loop / (1 + open_loop)) ** 2
        high_pass = np.abs(1 / (1 + open_loop)) ** 2
        carrier = (2 * np.pi * self.ring_hz) ** 2
        if source.kind == RING:
            ring = source.psd * high_pass
        elif source.kind == TIMING:
            ring = carrier * source.psd * low_pass
        elif source.kind == VCTRL:
            ring = (self.kvco / frequency) ** 2 * source.psd * high_pass
        else:
            return (2 * np.pi * self.output_hz) ** 2 * source.psd
        return ring / self.divide ** 2


def integrated(frequency, psd, band=BAND):
    """Integral of a one-sided density over BAND, trapezoids in log frequency."""
    frequency, psd = _spectrum(frequency, psd, "integral")
    low, high = band
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise ParameterError(f"band {band} reaches outside the densities' {frequency[0]:g} to {frequency[-1]:g} Hz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    logs = np.log(frequency[inside])
    values = psd[inside] * frequency[inside]
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(logs)))


def jitter(frequency, phase_psd, carrier_hz, band=BAND):
    """rms jitter (s) of a carrier whose one-sided S_phi is PHASE_PSD, integrated over BAND."""
    carrier_hz = _number(carrier_hz, "carrier", 0, open_low=True)
    return math.sqrt(integrated(frequency, phase_psd, band)) / (2 * np.pi * carrier_hz)


def root_sum_square(values):
    values = [_number(value, "jitter share", 0) for value in values]
    if not values:
        raise ParameterError("no jitter share to add")
    return math.sqrt(sum(value ** 2 for value in values))


def dbc(phase_psd):
    """L(f) in dBc/Hz from a one-sided S_phi."""
    return 10 * np.log10(np.asarray(phase_psd, dtype=float) / 2)
