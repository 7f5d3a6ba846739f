"""Loop model of tileclock: block parameters, the edge-by-edge loop and its linear gain."""

from loopmodel.edges import Edge, Loop, LoopModelError, locked
from loopmodel.linear import Gain, gain_at
from loopmodel.parameters import (Dtc, Filter, LoopParameters, ParameterError, Pfd, Pump, Ring, Sampler,
                                  TuningCurve)
