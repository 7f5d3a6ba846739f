"""cocotb harness of tileclock_ctrl in Icarus: clocks, APB, and what stands in for the analog side.

Three objects stand in for the loop around the logic, and the loop model replaces them:
the DIV source (pulses of div in each reference cycle, and the pfd's wide flag), fcnt (the
count of a gate) and the sampler (the sign of each edge). The harness calls them once a
reference cycle, at each fall of gate and once per falling edge of div, with what the logic
drives at that moment.
"""

import random
from dataclasses import dataclass, field

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from loopmodel import Dtc, LoopParameters, Pump, Ring, Sampler, TuningCurve
from tileclock.modelfit import TYPICAL_NODE

REF_NS = 10.0

# APB offsets
CTRL, FRAC, INT, STATUS = 0x00, 0x04, 0x08, 0x0C
GRID0, COUNT, CAL = 0x10, 0x34, 0x38

# CTRL bits
EN, CAL_EN, DITHER_EN, TRIM, OUT_FORCE = 1, 2, 4, 8, 16

# seq states
STATES = {"OFF": 0, "BIAS": 1, "LDO": 2, "STOP": 3, "SEARCH": 4, "SYNC": 5, "ACQUIRE": 6, "TRAIN": 7,
          "RUN": 8, "BALANCE": 9}

# bal's codes, and its field in STATUS
BAL_BITS = 9
BAL_MIDDLE = 1 << (BAL_BITS - 1)
BAL_TOP = (1 << BAL_BITS) - 1
BAL_SHIFT = 20

OUTPUTS = ("prdata", "pready", "pslverr", "p", "ext", "sync", "code", "trim", "band", "icode", "hold", "ofs",
           "bal", "en", "gate", "bias_en", "ldo_en", "lock", "lol")


def word_fields(word):
    """(INT, FRAC) register values of a word."""
    n_int = int(word)
    frac = round((word - n_int) * 2**32)
    if frac == 2**32:
        n_int, frac = n_int + 1, 0
    return n_int, frac


@dataclass
class BandMap:
    """Mid-window frequency of each band, uniform in period as the bank is (typical, 64 bands)."""
    highest: float = 4.3e9
    lowest: float = 1.2e9
    bands: int = 64

    def frequency(self, band):
        if not 0 <= band < self.bands:
            raise ValueError(f"band {band} is outside 0 to {self.bands - 1}")
        period = 1 / self.highest + band * (1 / self.lowest - 1 / self.highest) / (self.bands - 1)
        return 1 / period

    def nearest(self, frequency):
        return min(range(self.bands), key=lambda band: abs(self.frequency(band) - frequency))


@dataclass
class CountStandIn:
    """fcnt: div4 edges (the oscillator over 4) during a gate, from a random gate phase."""
    bands: BandMap = field(default_factory=BandMap)
    seed: int = 1
    scale: float = 1.0

    def __post_init__(self):
        self.random = random.Random(self.seed)

    def count(self, band, gate_ns):
        edges = self.bands.frequency(band) * self.scale / 4 * gate_ns * 1e-9
        return min(int(edges + self.random.random()), 1023)


def typical_loop(bands=None, sampler_offset=0.0, pump_offset=0.0):
    """Loop model parameters for the cases that close the loop around the logic, and the band map.

    Every band of the typical map tunes straight at 13 % of its frequency a volt about 0.6 V
    (Kvco / N of 13 MHz/V), the pump gives 6.25 uA a code, the filter is the vctrl node at
    typical as the model bench fits it (10.67 kohm, 28.07 pF and 1.79 pF, the lpf with the pump,
    the ring and the wire), and the dtc runs 3.64 ps a code from 292 ps with a bow of 3 codes,
    about the INL that the dtc bench finds. PUMP_OFFSET places the pump's balance point (FB
    later than REF by that much at bal's middle code)."""
    bands = bands or BandMap()
    middles = {band: bands.frequency(band) for band in range(bands.bands)}
    volts = np.array([0.3, 0.6, 0.9])
    curves = {band: TuningCurve(volts, hertz * (1 + 0.13 * (volts - 0.6))) for band, hertz in middles.items()}
    codes = np.arange(256)
    delays = 292e-12 + 3.64e-12 * codes + 3 * 3.64e-12 * np.sin(np.pi * codes / 255)
    parameters = LoopParameters(ring=Ring(curves), pump=Pump({code: 6.25e-6 * (code + 1) for code in range(64)}, [0.6], [pump_offset]),
                                filter=TYPICAL_NODE, dtc=Dtc(codes, delays),
                                sampler=Sampler(offset=sampler_offset))
    return parameters, middles


class LockedDiv:
    """div in lock: one pulse a reference cycle, OFFSET_NS after the ref edge, with slips and the
    pfd's wide flag on demand."""

    def __init__(self, offset_ns=0.3, high_ns=3.0):
        self.offset_ns = offset_ns
        self.high_ns = high_ns
        self.extra = {}
        self.wide_cycles = set()
        self.wide_always = False

    def wide(self, cycle):
        return int(self.wide_always or cycle in self.wide_cycles)

    def slip(self, cycle, pulses):
        """Give PULSES pulses (0 or 2) in reference cycle CYCLE instead of one."""
        self.extra[cycle] = pulses

    def pulses(self, cycle):
        count = self.extra.pop(cycle, 1)
        if count == 2:
            return [(self.offset_ns, 2.0), (self.offset_ns + 5.0, 2.0)]
        return [(self.offset_ns, self.high_ns)] * count


class RandomSigns:
    """A sampler at balance: each sign +1 or -1 with equal odds, from a fixed seed."""

    def __init__(self, seed=7):
        self.random = random.Random(seed)

    def sign(self, edge):
        return self.random.getrandbits(1)


class BalanceSampler:
    """A sampler around a loop in lock: FB - REF sits at the pump's balance point, OFFSET plus
    bal's shift (0.5 ps a code, later for a higher code), with JITTER rms from a fixed seed, and
    the sign is taken against ofs's threshold ((ofs - 7.5) 2 ps)."""

    def __init__(self, dut, offset, jitter=3e-12, seed=5):
        self.dut = dut
        self.offset = offset
        self.jitter = jitter
        self.random = random.Random(seed)

    @staticmethod
    def balance_code(offset, ofs):
        """bal code that puts the balance point on the threshold."""
        return BAL_MIDDLE + ((ofs - 7.5) * 2e-12 - offset) / 0.5e-12

    def sign(self, edge):
        bal, ofs = int(self.dut.bal.value), int(self.dut.ofs.value)
        error = self.offset + (bal - BAL_MIDDLE) * 0.5e-12 + self.random.gauss(0, self.jitter)
        return int(error > (ofs - 7.5) * 2e-12)


class StuckSign:
    """A sampler whose output never changes."""

    def __init__(self, value=1):
        self.value = value

    def sign(self, edge):
        return self.value


@dataclass
class Edge:
    """What the logic drives at one falling edge of div."""
    time_ns: float
    modulus: int
    code: int
    state: int


class Checks:
    """Named checks of one case; a miss is kept with what was seen."""

    def __init__(self, case, log):
        self.case = case
        self.log = log
        self.count = 0
        self.misses = []

    def __call__(self, name, ok, detail=""):
        self.count += 1
        if not ok:
            self.misses.append(f"{name}: {detail}")
            self.log.error("%s miss: %s %s", self.case, name, detail)
        return ok


class Harness:
    """tileclock_ctrl with its clocks and stand-ins; every case starts one."""

    def __init__(self, dut, div=None, counts=None, signs=None):
        self.dut = dut
        self.div = div or LockedDiv()
        self.counts = counts or CountStandIn()
        self.signs = signs or RandomSigns()
        self.cycle = 0
        self.edges = []
        self.keep_edges = False
        self.gates = []
        self.div_running = True

    # start and reset

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "div", "sign", "wide", "count"):
            getattr(dut, name).value = 0
        Clock(dut.ref_clk, REF_NS, unit="ns").start(start_high=False)
        cocotb.start_soon(self._cycles())
        cocotb.start_soon(self._div())
        cocotb.start_soon(self._fcnt())
        cocotb.start_soon(self._sampler())
        await self.reset()

    async def reset(self, cycles=3):
        self.dut.rst_n.value = 0
        await self.ref_cycles(cycles)
        await Timer(2, unit="ns")
        self.dut.rst_n.value = 1

    async def _cycles(self):
        while True:
            await RisingEdge(self.dut.ref_clk)
            self.cycle += 1

    async def ref_cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)

    # stand-ins

    async def _div(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.ref_clk)
            if not self.div_running or str(dut.sync.value) != "0":
                continue
            start = get_sim_time(unit="ns")
            wide = self.div.wide(self.cycle)
            for offset, high in self.div.pulses(self.cycle):
                now = get_sim_time(unit="ns") - start
                await Timer(round(offset - now, 3), unit="ns")
                dut.wide.value = wide
                dut.div.value = 1
                await Timer(high, unit="ns")
                dut.div.value = 0

    async def _fcnt(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.gate)
            start = get_sim_time(unit="ns")
            band = int(dut.band.value)
            await FallingEdge(dut.gate)
            length = get_sim_time(unit="ns") - start
            self.gates.append((start, length, band))
            await Timer(1, unit="ns")
            dut.count.value = self.counts.count(band, length)

    async def _sampler(self):
        dut = self.dut
        edge = 0
        while True:
            await FallingEdge(dut.div)
            # The logic took the old sign at this edge, so the new one can be driven at once
            dut.sign.value = self.signs.sign(edge)
            edge += 1
            if self.keep_edges:
                await ReadOnly()
                modulus = int(dut.p.value) + 32 * int(dut.ext.value)
                self.edges.append(Edge(get_sim_time(unit="ns"), modulus, int(dut.code.value), self.state))

    # APB

    async def _access(self, address, write, data=0):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 1
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = data
        dut.penable.value = 0
        await FallingEdge(dut.ref_clk)
        dut.penable.value = 1
        await RisingEdge(dut.ref_clk)
        error = int(dut.pslverr.value)
        value = int(dut.prdata.value)
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return value, error

    async def write(self, address, data):
        """PSLVERR of a write."""
        _, error = await self._access(address, True, data & 0xFFFFFFFF)
        return error

    async def read(self, address):
        """(PRDATA, PSLVERR) of a read."""
        return await self._access(address, False)

    async def write_word(self, word):
        n_int, frac = word_fields(word)
        return (await self.write(FRAC, frac)) | (await self.write(INT, n_int))

    async def registers(self):
        """Every register of the map, offset to value."""
        values = {}
        for address in [CTRL, FRAC, INT, STATUS] + [GRID0 + 4 * j for j in range(9)] + [COUNT, CAL]:
            values[address], _ = await self.read(address)
        return values

    async def grid(self):
        return [(await self.read(GRID0 + 4 * j))[0] for j in range(9)]

    def bank(self, trim):
        """lms's own grid of one trim, GRID(1) to GRID(8) with their fraction bits."""
        words = int(self.dut.calibration.bank.value)
        return [words >> (30 * (8 * trim + j)) & (2**30 - 1) for j in range(8)]

    # state

    @property
    def state(self):
        return int(self.dut.sequencer.current.value)

    async def wait_state(self, name, limit):
        """Reference cycles until seq is in state NAME, or None after LIMIT cycles."""
        target = STATES[name]
        for waited in range(limit):
            if self.state == target:
                return waited
            await RisingEdge(self.dut.ref_clk)
        return None

    async def wait_leave(self, name, limit):
        target = STATES[name]
        for waited in range(limit):
            if self.state != target:
                return waited
            await RisingEdge(self.dut.ref_clk)
        return None

    def unknown_outputs(self):
        """Output ports with a bit at X or Z."""
        return [name for name in OUTPUTS
                if any(bit in "xzXZ" for bit in str(getattr(self.dut, name).value))]
