"""The loop one event at a time, with a tri-state pfd that takes cycle slips and flags wide pulses, its
bal trim, the pump's hold and the mmd's restart."""

import bisect
import math
from dataclasses import dataclass

import numpy as np

from scipy.interpolate import CubicSpline

from loopmodel.edges import LoopModelError
from loopmodel.parameters import LoopParameters, ParameterError

VMID = 0.6
NODES = [(float(node), float(weight)) for node, weight in zip(*np.polynomial.legendre.leggauss(4))]
NEWTON_STEPS = 30
TIME_TOLERANCE = 1e-16
CLEAR_MARGIN = 0.01
ROUNDING = 1e-18        # events this close count as simultaneous
SLOWEST = 0.25          # a ring extrapolated below this share of its slowest point has left the model


class _Curve:
    """A tuning curve's spline as plain coefficients, straight with its end slopes outside its points."""

    def __init__(self, curve):
        spline = CubicSpline(curve.vctrl, curve.freq, bc_type="not-a-knot")
        self.knots = [float(x) for x in spline.x]
        self.coefficients = [tuple(float(c) for c in spline.c[:, piece]) for piece in range(len(self.knots) - 1)]
        self.low, self.high = self.knots[0], self.knots[-1]
        self.f_low, self.f_high = float(curve.freq[0]), float(curve.freq[-1])
        slope = spline.derivative()
        self.slope_low, self.slope_high = float(slope(self.low)), float(slope(self.high))
        self.slowest = float(np.min(curve.freq))

    def frequency(self, vctrl):
        """(Hz, volts beyond the measured points)."""
        if vctrl <= self.low:
            return self.f_low + self.slope_low * (vctrl - self.low), self.low - vctrl
        if vctrl >= self.high:
            return self.f_high + self.slope_high * (vctrl - self.high), vctrl - self.high
        piece = bisect.bisect_right(self.knots, vctrl) - 1
        a, b, c, d = self.coefficients[piece]
        x = vctrl - self.knots[piece]
        return ((a * x + b) * x + c) * x + d, 0.0


@dataclass
class Feedback:
    """One FB edge: its time, the REF edge nearest it at the sampler, FB minus REF, the sampler's level
    and the pfd's wide flag."""
    fb: float
    ref: float
    error: float
    sign: int
    vctrl: float
    wide: int = 0


class EventLoop:
    """pfd, pump, filter and ring between the events that the logic and the mmd make.

    REF edges reach the pfd at FIRST_REF + k T + the refbuf delay, and the pfd is the usual
    tri-state one: REF sets UP unless DN is on, which it clears, and FB the other way round,
    so a second REF edge while UP is on is a cycle slip that the pfd ignores. FB reaches the
    pump less its static phase offset and less bal's shift of the balance point. While hold
    is high the pump ties vctrl to vmid, C1 settles toward vmid through R1 and the vmid path,
    and the pfd keeps running. On release C1 keeps the voltage it reached. The ring's phase counts cycles since the last counted edge or the
    mmd's restart. Outside its measured points a tuning curve goes on straight with its end
    slope, and the widest excursion is kept in `outside`."""

    def __init__(self, parameters, band, icode, vctrl=VMID, vmid=VMID, first_ref=0.0, start=0.0):
        if not isinstance(parameters, LoopParameters):
            raise ParameterError("the loop needs LoopParameters")
        self.parameters = parameters
        self.vmid = float(vmid)
        self.first_ref = float(first_ref)
        self.t = float(start)
        self.theta = 0.0
        self.pfd = 0
        self.held = False
        self.slips = 0
        self.outside = 0.0
        filt = parameters.filter
        self.tau = filt.r * filt.series
        self.total = filt.c1 + filt.c2
        self.settled_per_amp = filt.r * filt.c1 / self.total
        self.q = (filt.c1 + filt.c2) * vctrl
        self.d = 0.0
        self.c1_held = float(vctrl)
        self.set_band(band)
        self.set_icode(icode)
        period = parameters.ref_period
        self.next_ref = math.floor((self.t - self.first_ref - parameters.refbuf_delay) / period) + 1

    # settings

    def set_band(self, band):
        self.band = band
        self.curve = _Curve(self.parameters.ring.curve(band))

    def set_icode(self, icode):
        self.icode = icode
        self.icp = self.parameters.pump.current(icode)

    def save(self):
        return dict(self.__dict__)

    def load(self, saved):
        self.__dict__.update(saved)

    # filter and ring, in plain floats because the arrays here are a few numbers long

    @property
    def vctrl(self):
        if self.held:
            return self.vmid
        filt = self.parameters.filter
        return (self.q + filt.c1 * self.d) / (filt.c1 + filt.c2)

    @property
    def current(self):
        return 0.0 if self.held else self.pfd * self.icp

    def frequency(self, vctrl):
        freq, excess = self.curve.frequency(vctrl)
        if excess > self.outside:
            self.outside = excess
        if freq < SLOWEST * self.curve.slowest:
            raise LoopModelError(f"band {self.band}: vctrl {vctrl:.3f} V runs the ring far below its curve")
        return freq

    def _vctrl_after(self, current, h):
        filt = self.parameters.filter
        settled = current * self.settled_per_amp
        d = settled + (self.d - settled) * math.exp(-h / self.tau)
        return (self.q + current * h + filt.c1 * d) / self.total

    def _phase(self, current, h):
        """Ring cycles in H seconds from now with the pump at CURRENT, by Gauss-Legendre over
        pieces of at most one inner time constant of the filter."""
        if h <= 0:
            return 0.0
        if self.held:
            return self.frequency(self.vmid) * h
        c1, tau, total = self.parameters.filter.c1, self.tau, self.total
        settled = current * self.settled_per_amp
        start = self.d - settled
        pieces = max(1, math.ceil(h / tau))
        half = 0.5 * h / pieces
        curve = self.curve
        phase = 0.0
        lowest = highest = self.vctrl

        # the curve's frequency written out, because this loop is most of the model's time
        q, exp = self.q, math.exp
        low, high, knots, coefficients = curve.low, curve.high, curve.knots, curve.coefficients
        for piece in range(pieces):
            middle = (2 * piece + 1) * half
            for node, weight in NODES:
                time = middle + half * node
                vctrl = (q + current * time + c1 * (settled + start * exp(-time / tau))) / total
                if vctrl < lowest:
                    lowest = vctrl
                if vctrl > highest:
                    highest = vctrl
                if vctrl <= low:
                    frequency = curve.f_low + curve.slope_low * (vctrl - low)
                elif vctrl >= high:
                    frequency = curve.f_high + curve.slope_high * (vctrl - high)
                else:
                    index = bisect.bisect_right(knots, vctrl) - 1
                    a, b, c, d = coefficients[index]
                    x = vctrl - knots[index]
                    frequency = ((a * x + b) * x + c) * x + d
                phase += weight * frequency
        self.frequency(lowest)
        self.frequency(highest)
        return phase * half

    def _advance(self, h, phase=None):
        """Run H seconds with the pump as it is; PHASE, when the ring's cycles over them are known already."""
        if h < 0:
            raise LoopModelError(f"events out of order by {-h:.3g} s")
        current = self.current
        self.theta += self._phase(current, h) if phase is None else phase
        if self.held:
            self.c1_held = self.vmid + (self.c1_held - self.vmid) * math.exp(-h / self.parameters.hold_tau)
        else:
            settled = current * self.settled_per_amp
            self.q += current * h
            self.d = settled + (self.d - settled) * math.exp(-h / self.tau)
        self.t += h

    def _time_to(self, left, span):
        """Seconds from now until the ring runs LEFT more cycles, known to lie within SPAN; Newton's
        steps kept inside a bracket that bisection narrows when a step leaves it."""
        current = self.current
        low, high = 0.0, span
        h = min(left / self.frequency(self.vmid if self.held else self._vctrl_after(current, 0.5 * left / self.frequency(self.vctrl))), span)
        for _ in range(NEWTON_STEPS):
            miss = self._phase(current, h) - left
            if miss > 0:
                high = h
            else:
                low = h
            frequency = self.frequency(self.vmid if self.held else self._vctrl_after(current, h))
            h_next = h - miss / frequency
            if not low <= h_next <= high:
                h_next = 0.5 * (low + high)
            if abs(h_next - h) < TIME_TOLERANCE:
                return h_next
            h = h_next
        raise LoopModelError(f"the ring's edge was not found within {NEWTON_STEPS} steps")

    # events

    def ref_time(self, index):
        parameters = self.parameters
        return self.first_ref + index * parameters.ref_period + parameters.refbuf_delay

    def _ref_edge(self):
        if self.pfd == 1 and not self.held:
            self.slips += 1
        self.pfd = 0 if self.pfd == -1 else 1
        self.next_ref += 1

    def advance_to(self, time):
        """Run to TIME, taking every REF edge on the way."""
        if time < self.t - ROUNDING:
            raise LoopModelError(f"events out of order by {self.t - time:.3g} s")
        while self.ref_time(self.next_ref) <= time:
            self._advance(max(self.ref_time(self.next_ref) - self.t, 0.0))
            self._ref_edge()
        self._advance(max(time - self.t, 0.0))

    def hold(self, time):
        self.advance_to(time)
        if not self.held:
            self.c1_held = self.vctrl - self.d
        self.held = True

    def release(self, time):
        self.advance_to(time)
        if self.held:
            filt = self.parameters.filter
            self.q = filt.c2 * self.vmid + filt.c1 * self.c1_held
            self.d = self.vmid - self.c1_held
        self.held = False

    def restart(self, time):
        """The mmd starts counting again at TIME."""
        self.advance_to(time)
        self.theta = 0.0

    def ring_edge(self, modulus):
        """Time of the ring edge that ends MODULUS cycles after the last counted one."""
        if isinstance(modulus, bool) or not isinstance(modulus, (int, np.integer)) or not 16 <= modulus <= 32:
            raise ParameterError(f"modulus {modulus!r} is not one of 16 to 32")
        while True:
            left = modulus - self.theta
            span = self.ref_time(self.next_ref) - self.t
            if left <= 0:
                break
            # the edge is surely before the next REF edge when the present frequency reaches it
            # with a margin far beyond what vctrl can move in a period
            clear = left < (1 - CLEAR_MARGIN) * span * self.frequency(self.vctrl)
            if clear or self._phase(self.current, span) >= left:
                h = self._time_to(left, span)
                self._advance(h, phase=left)
                break
            self._advance(span)
            self._ref_edge()
        self.theta -= modulus
        return self.t

    def feedback(self, time, ofs=8, bal=None):
        """The FB edge at TIME: the pump sees it less its static phase offset and bal's shift, the
        sampler and the pfd's wide flag as it is."""
        parameters = self.parameters
        pfd = parameters.pfd
        shift = pfd.shift(pfd.middle if bal is None else bal)
        self.advance_to(time - parameters.pump.offset_at(self.vctrl) - shift)
        if self.pfd == -1 and not self.held:
            self.slips += 1
        self.pfd = 0 if self.pfd == 1 else -1
        period = parameters.ref_period
        ref = self.ref_time(round((time - self.first_ref - parameters.refbuf_delay) / period))
        error = time - ref
        return Feedback(fb=time, ref=ref, error=error, sign=int(error > parameters.sampler.threshold(ofs)),
                        vctrl=self.vctrl, wide=int(pfd.wide(error)))
