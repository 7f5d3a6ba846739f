"""Edge-by-edge time-domain model of the loop around a logic that supplies modulus and code."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from loopmodel.parameters import LoopParameters, ParameterError

# Gauss-Legendre nodes for the ring's phase; a piece never spans more than a quarter of the
# filter's inner time constant, so the phase is exact to far below a femtosecond.
QUADRATURE_NODES, QUADRATURE_WEIGHTS = np.polynomial.legendre.leggauss(8)
PIECES_PER_TAU = 4


class LoopModelError(RuntimeError):
    """The model left the conditions it describes (edges out of order, the ring outside its curve)."""


@dataclass
class Edge:
    """One DIV cycle: the REF edge at the pfd, the DIV and FB edges, and what the pfd and sampler did."""
    ref: float
    div: float
    fb: float
    error: float
    sign: int
    charge: float
    vctrl: float


class Loop:
    """The loop from the pfd round to the DTC output, one DIV cycle a call of step().

    State: the charge q on C1 + C2, the voltage d across R (vctrl - v1), the time t of the last
    event and the ring's phase theta in cycles since the last edge that the mmd counted."""

    def __init__(self, parameters, band, vctrl, first_ref=0.0, phase_error=0.0, code=0):
        """The loop in lock at VCTRL on BAND, the last FB edge PHASE_ERROR after the REF edge at
        FIRST_REF plus the pump's balance point, that edge delayed by CODE."""
        if not isinstance(parameters, LoopParameters):
            raise ParameterError("the loop needs LoopParameters")
        self.parameters = parameters
        self.band = band
        self.ring = parameters.ring.curve(band)
        self.ring.frequency(vctrl)
        filt = parameters.filter
        self.q = (filt.c1 + filt.c2) * vctrl
        self.d = 0.0
        self.cycle = 0
        self.ref_phase = 0.0
        self.first_ref = first_ref

        # last counted ring edge, placed so that its FB edge lands where asked
        ref = self.ref_time(-1)
        fb = ref + parameters.pump.offset_at(vctrl) + phase_error
        self.t = fb - parameters.mmd_delay - parameters.dtc.delay(code)
        self.theta = 0.0

    # filter

    @property
    def vctrl(self):
        filt = self.parameters.filter
        return (self.q + filt.c1 * self.d) / (filt.c1 + filt.c2)

    def _filter(self, q, d, current, h):
        """q and d after H seconds of a constant pump CURRENT into vctrl.

        C2 dvctrl/dt = i - d / R and C1 dv1/dt = d / R, so q rises by i h, and d relaxes
        with tau = R C1 C2 / (C1 + C2) towards i R C1 / (C1 + C2)."""
        filt = self.parameters.filter
        tau = filt.r * filt.series
        settled = current * filt.r * filt.c1 / (filt.c1 + filt.c2)
        return q + current * h, settled + (d - settled) * np.exp(-np.asarray(h) / tau)

    def _vctrl_at(self, current, h):
        filt = self.parameters.filter
        q, d = self._filter(self.q, self.d, current, h)
        return (q + filt.c1 * d) / (filt.c1 + filt.c2)

    # ring

    def _phase(self, current, h):
        """Ring cycles run in H seconds from now with the pump at CURRENT: the integral of f(vctrl)."""
        if h <= 0:
            return 0.0
        filt = self.parameters.filter
        pieces = max(1, math.ceil(h * PIECES_PER_TAU / (filt.r * filt.series)))
        edges = np.linspace(0.0, h, pieces + 1)
        middle = 0.5 * (edges[1:] + edges[:-1])
        half = 0.5 * np.diff(edges)
        times = (middle[:, None] + half[:, None] * QUADRATURE_NODES[None, :]).ravel()
        vctrl = self._vctrl_at(current, times)
        try:
            freq = self.ring.frequency(vctrl)
        except ParameterError as error:
            raise LoopModelError(f"band {self.band}: {error}") from None
        return float(np.sum(freq.reshape(pieces, -1) * QUADRATURE_WEIGHTS[None, :] * half[:, None]))

    def _advance(self, current, h):
        if h < 0:
            raise LoopModelError(f"edges out of order by {-h:.3g} s")
        self.theta += self._phase(current, h)
        self.q, self.d = self._filter(self.q, self.d, current, h)
        self.t += h

    def _time_to(self, cycles, current):
        """Seconds from now until the ring's phase reaches CYCLES, the pump at CURRENT."""
        left = cycles - self.theta
        if left <= 0:
            return 0.0
        slowest = float(np.min(self.ring.freq))
        limit = 2 * left / slowest
        if self._phase(current, limit) < left:
            raise LoopModelError(f"the ring does not reach {cycles} cycles within {limit:.3g} s")
        return brentq(lambda h: self._phase(current, h) - left, 0.0, limit, xtol=1e-17, rtol=4 * np.finfo(float).eps)

    # one cycle

    def ref_time(self, cycle):
        """REF edge of CYCLE at the pfd."""
        parameters = self.parameters
        return self.first_ref + cycle * parameters.ref_period + parameters.refbuf_delay + self.ref_phase

    def step(self, modulus, code, band, icode, ofs=8):
        """Run one DIV cycle of MODULUS ring cycles whose edge the DTC delays by CODE; BAND and
        ICODE hold through it. Returns the cycle's Edge."""
        if isinstance(modulus, bool) or not isinstance(modulus, (int, np.integer)) or not 16 <= modulus <= 32:
            raise ParameterError(f"modulus {modulus!r} is not one of 16 to 32")
        parameters = self.parameters
        if band != self.band:
            self.ring = parameters.ring.curve(band)
            self.band = band
        icp = parameters.pump.current(icode)
        delay = parameters.mmd_delay + parameters.dtc.delay(code)
        balance = parameters.pump.offset_at(self.vctrl)
        if delay <= balance:
            raise LoopModelError("the mmd and dtc delay is shorter than the pump's offset")
        threshold = parameters.sampler.threshold(ofs)
        ref = self.ref_time(self.cycle)
        if ref < self.t:
            raise LoopModelError(f"cycle {self.cycle}: REF at {ref:.6g} s comes before the last pump pulse ended")

        # ring edge with the pump idle; UP starts first if REF comes before it
        ring_edge = self.t + self._time_to(modulus, 0.0)
        if ref < ring_edge:
            self._advance(0.0, ref - self.t)
            ring_edge = self.t + self._time_to(modulus, icp)
            self._advance(icp, ring_edge - self.t)
            self.theta -= modulus
            fb = ring_edge + delay
            self._advance(icp, fb - balance - self.t)
            charge = icp * (fb - balance - ref)
        else:
            self._advance(0.0, ring_edge - self.t)
            self.theta -= modulus
            fb = ring_edge + delay
            start, stop = sorted((ref, fb - balance))
            current = icp if fb - balance > ref else -icp
            self._advance(0.0, start - self.t)
            self._advance(current, stop - start)
            charge = current * (stop - start)

        self.cycle += 1
        error = fb - ref
        return Edge(ref=ref, div=ring_edge + parameters.mmd_delay, fb=fb, error=error,
                    sign=1 if error > threshold else -1, charge=charge, vctrl=self.vctrl)


def locked(parameters, band, word, phase_error=0.0, code=0):
    """The loop in lock at WORD on BAND, at the control voltage where the band runs at WORD / T."""
    curve = parameters.ring.curve(band)
    vctrl = curve.vctrl_for(word / parameters.ref_period)
    return Loop(parameters, band, vctrl, phase_error=phase_error, code=code)
