"""The edge loop of loopmodel closed around tileclock_ctrl in Icarus through cocotb, and the relock
and spur figures taken from its edges."""

import json
import math
import os
import pickle
import random
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Event, FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from loopmodel.closed import VMID, EventLoop
from tileclock.logicbench import CTRL, DITHER_EN, EN, FRAC, GRID0, INT, STATUS, word_fields

ROOT = Path(__file__).resolve().parent.parent
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "tileclock_ctrl"
SETUP = "RTLLOOP_SETUP"
RESULTS = "RTLLOOP_RESULTS"

REF_NS = 10.0
FIRST_REF = 5e-9            # the first rising edge of a clock that starts low at a whole period
DIV_HIGH = 3.3e-9           # the mmd holds DIV high 3.28 or 3.69 ns by modulus
SETTLED_PPM = 100.0
WINDOW = 20
RUN_LIMIT = 12e-6           # from a word write to RUN
TRAIN_LIMIT = 400e-6        # from reset to RUN through the training, both passes and a restart


class RtlLoopError(RuntimeError):
    """The loop around the logic did not run, or its edges cannot give the figure asked for."""


# figures from the edges

def _edges(times, moduli):
    times = np.asarray(times, dtype=float)
    moduli = np.asarray(moduli, dtype=float)
    if times.ndim != 1 or times.shape != moduli.shape or times.size < 2:
        raise RtlLoopError("need two or more ring edges, each with the modulus of the period it ends")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(moduli))):
        raise RtlLoopError("an edge time or modulus is not finite")
    if np.any(np.diff(times) <= 0):
        raise RtlLoopError("ring edges do not rise in time")
    if np.any((moduli < 16) | (moduli > 32)):
        raise RtlLoopError("a modulus is outside 16 to 32")
    return times, moduli


def period_ppm(times, moduli, word, ref_period=10e-9, window=WINDOW):
    """Mean ring frequency over the WINDOW DIV periods ending at each edge from edge WINDOW on,
    against WORD / REF_PERIOD, in ppm; MODULI[k] is the length of the period ending at TIMES[k].

    A single period moves by a few hundred ppm with each pump pulse, so the frequency is taken
    over 20 periods, as the settling run takes it."""
    times, moduli = _edges(times, moduli)
    if not 16 <= word <= 31:
        raise RtlLoopError(f"word {word} is outside 16 to 31")
    if not isinstance(window, int) or not 1 <= window < times.size:
        raise RtlLoopError(f"a window of {window} periods needs more than {times.size} edges")
    cycles = np.cumsum(moduli)
    frequency = (cycles[window:] - cycles[:-window]) / (times[window:] - times[:-window])
    return (frequency * ref_period / word - 1) * 1e6


def relock_time(times, ppm, written, restarted, limit=SETTLED_PPM):
    """Seconds from the word write at WRITTEN until the frequency stays within LIMIT ppm.

    PPM[k] is the error of the period ending at TIMES[k]. Before RESTARTED (the mmd's restart
    after the last search) the ring ran on trial bands or held, which counts as outside. None
    if the last period is still outside."""
    times = np.asarray(times, dtype=float)
    ppm = np.asarray(ppm, dtype=float)
    if times.ndim != 1 or times.shape != ppm.shape or times.size < 1:
        raise RtlLoopError("need one frequency error for each period end")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(ppm))):
        raise RtlLoopError("a period end or frequency error is not finite")
    if not written <= restarted <= times[0]:
        raise RtlLoopError("the write, the restart and the periods are out of order")
    outside = np.flatnonzero(np.abs(ppm) > limit)
    if outside.size and outside[-1] == times.size - 1:
        return None
    settled = times[outside[-1]] if outside.size else restarted
    return float(settled - written)


def timing_error(times, moduli, word, ref_period=10e-9, period=1):
    """The ring's timing error at each counted edge against the ideal train of periods REF_PERIOD / WORD,
    less a straight line through the means of the first and last PERIOD edges.

    This is FB - REF converted to CLK_OUT: the same error without the DTC's delay, and with the
    residue's ideal delay put back. The record must be a whole number of PERIOD edges, so the
    line takes out drift and no part of the periodic error."""
    times, moduli = _edges(times, moduli)
    if not 16 <= word <= 31:
        raise RtlLoopError(f"word {word} is outside 16 to 31")
    if not isinstance(period, int) or period < 1 or times.size % period or times.size < 2 * period:
        raise RtlLoopError(f"{times.size} edges are not two or more whole periods of {period}")
    ideal = np.concatenate(([0.0], np.cumsum(moduli[1:]))) * ref_period / word
    error = times - times[0] - ideal
    first, last = np.mean(error[:period]), np.mean(error[-period:])
    slope = (last - first) / (times.size - period)
    return error - first - slope * (np.arange(times.size) - (period - 1) / 2)


def worst_spur(error, carrier, ref_period=10e-9):
    """(dBc, offset in Hz) of the largest line in the spectrum of a timing error sampled once a
    REF period, at a carrier of CARRIER Hz: a sine of amplitude dt gives 20 log10(pi f dt).

    The record must hold a whole number of periods of every line, so each falls on a bin."""
    error = np.asarray(error, dtype=float)
    if error.ndim != 1 or error.size < 8 or not np.all(np.isfinite(error)):
        raise RtlLoopError("the spur needs eight or more finite timing errors")
    if not carrier > 0:
        raise RtlLoopError(f"carrier {carrier!r} Hz is not positive")
    spectrum = np.fft.rfft(error - np.mean(error)) / error.size
    amplitude = 2 * np.abs(spectrum[1:])
    if error.size % 2 == 0:
        amplitude[-1] /= 2
    line = int(np.argmax(amplitude))
    peak = float(amplitude[line])
    if peak <= 0:
        return -math.inf, 0.0
    return 20 * math.log10(math.pi * carrier * peak), (line + 1) / (error.size * ref_period)


def residue_period(word, longest=1000):
    """Edges in one period of the residue of WORD, up to LONGEST; the word's FRAC must repeat within it."""
    n_int = math.floor(word)
    frac = round((word - n_int) * 2**32)
    for length in range(1, longest + 1):
        cycles = frac * length / 2**32
        if abs(cycles - round(cycles)) * 2**32 < length * 2:
            return length
    raise RtlLoopError(f"the residue of word {word} does not repeat within {longest} edges")


# band map at vmid for the search

def middle_map(middles, bands=64):
    """Frequency of every band at vmid from the measured ones {band: Hz}, the rest placed uniform
    in period between them, as the bank is, and straight on beyond them."""
    known = sorted((int(band), float(hertz)) for band, hertz in middles.items())
    if len(known) < 2 or any(not hertz > 0 for _, hertz in known):
        raise RtlLoopError("the band map needs two or more bands with a positive frequency")
    index = np.array([band for band, _ in known], dtype=float)
    period = np.array([1 / hertz for _, hertz in known])
    if np.any(np.diff(period) <= 0):
        raise RtlLoopError("the bands' periods must rise with the band")
    result = {}
    for band in range(bands):
        if band < index[0]:
            value = period[0] + (band - index[0]) * (period[1] - period[0]) / (index[1] - index[0])
        elif band > index[-1]:
            value = period[-1] + (band - index[-1]) * (period[-1] - period[-2]) / (index[-1] - index[-2])
        else:
            value = float(np.interp(band, index, period))
        result[band] = 1 / value
    return result


# the setup of one run and what it gives back

@dataclass
class Step:
    """A word written after the loop runs, held for SETTLE and then RECORD edges; the DTC's
    gain scaled by DTC_SCALE from the write on. With WRITE false the word is not written: the
    loop stays at the word it runs and only the DTC's gain changes, as when the die warms."""
    word: float
    record: int = 0
    settle: int = 200
    dtc_scale: float = 1.0
    note: str = ""
    write: bool = True


@dataclass
class Case:
    """From reset through training at 16.37 with the DTC's gain scaled by TRAIN_SCALE, then each step."""
    name: str
    parameters: object
    middles: dict
    steps: list = field(default_factory=list)
    train_scale: float = 1.0
    seed: int = 1
    trace: str = ""
    calibrate: bool = True


# the harness inside the simulator

class LoopHarness:
    """tileclock_ctrl with the loop model around it: the DIV edges, the sampler and fcnt."""

    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.parameters = case.parameters
        self.dtc_delays = np.asarray(case.parameters.dtc.delays, dtype=float)
        self.dtc_scale = case.train_scale
        self.random = random.Random(case.seed)
        self.search_phase = self.random.random() * 4
        self.search_time = None
        self.search_band = None
        self.loop = None
        self.hold_rose = None
        self.edges = []             # (ring edge, modulus of the period it ends, FB - REF)
        self.restarts = []
        self.wanted = None
        self.reached = None
        self.costs = {"edges": 0, "searches": 0, "model_s": 0.0}

        # handles of every pin that the DIV task touches once an edge, looked up once
        self.sync, self.searching = dut.sync, dut.sequencer.searching
        self.sign = None
        self.wide = None

    def now(self):
        return get_sim_time(unit="ps") * 1e-12

    async def start(self):
        """Reset, with the REF clock already running from time 0."""
        dut = self.dut
        dut.rst_n.value = 0
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "div", "sign", "wide", "count"):
            getattr(dut, name).value = 0
        self.sign = self.wide = 0

        # the tasks start once the reset holds the mmd, so none sees the loop of a case before
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        await RisingEdge(dut.ref_clk)
        self.tasks = [cocotb.start_soon(self._div()), cocotb.start_soon(self._fcnt()),
                      cocotb.start_soon(self._watch_hold())]
        for _ in range(2):
            await RisingEdge(dut.ref_clk)
        await Timer(2, unit="ns")
        dut.rst_n.value = 1

    def stop(self):
        for task in self.tasks:
            task.cancel()

    # APB

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = data & 0xFFFFFFFF
        dut.penable.value = 0
        await FallingEdge(dut.ref_clk)
        dut.penable.value = 1
        await RisingEdge(dut.ref_clk)
        self.written = self.now()
        error = int(dut.pslverr.value)
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        if error:
            raise RtlLoopError(f"APB write of {data:#x} to {address:#x} refused")

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address
        dut.penable.value = 0
        await FallingEdge(dut.ref_clk)
        dut.penable.value = 1
        await RisingEdge(dut.ref_clk)
        value, error = int(dut.prdata.value), int(dut.pslverr.value)
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 0
        dut.penable.value = 0
        if error:
            raise RtlLoopError(f"APB read of {address:#x} refused")
        return value

    async def state(self):
        """The learned grid (GRID0 to GRID8), ofs, bal, lms's gain and CAL_FAIL, as the registers and lms hold them."""
        grid = [await self.read(GRID0 + 4 * index) for index in range(9)]
        status = await self.read(STATUS)
        return {"grid": grid, "ofs": int(self.dut.ofs.value), "bal": int(self.dut.bal.value),
                "gain": int(self.dut.calibration.gain.value), "cal_fail": status >> 2 & 1}

    async def write_word(self, word):
        n_int, frac = word_fields(word)
        await self.write(FRAC, frac)
        await self.write(INT, n_int)

    # the analog side

    def dtc_delay(self, code):
        """Delay of CODE with the dtc's gain scaled by dtc_scale about code 0."""
        first = self.dtc_delays[0]
        return float(first + (self.dtc_delays[code] - first) * self.dtc_scale)

    def _running(self):
        return str(self.sync.value) == "0" and str(self.searching.value) == "0"

    async def _watch_hold(self):
        while True:
            await RisingEdge(self.dut.hold)
            self.hold_rose = self.now()

    async def _div(self):
        dut = self.dut
        searching = self.searching
        div, sign, wide, p_pin, ext_pin = dut.div, dut.sign, dut.wide, dut.p, dut.ext
        code_pin, ofs_pin, bal_pin = dut.code, dut.ofs, dut.bal
        high = round(DIV_HIGH * 1e12)
        while True:
            while not self._running():
                # searching falls with the same REF edge that raises sync, so both are read
                # once every update of that edge is in
                await First(FallingEdge(self.sync), FallingEdge(searching))
                await ReadOnly()
            start = self.now()
            band, icode = int(dut.band.value), int(dut.icode.value)
            if self.loop is None:
                self.loop = EventLoop(self.parameters, band, icode, vctrl=VMID, first_ref=FIRST_REF, start=start)
                self.loop.hold(start)
            else:
                if not self.loop.held:
                    raise RtlLoopError(f"the mmd restarts at {start:.4g} s with hold low")
                self.loop.restart(start)
                self.loop.set_band(band)
                self.loop.set_icode(icode)
            self.loop.theta = 0.0
            self.restarts.append(start)
            modulus = int(p_pin.value) + 32 * int(ext_pin.value)
            first = True
            while True:
                clock = time.perf_counter()
                saved = self.loop.save()
                ring = self.loop.ring_edge(modulus)
                rise = ring + self.parameters.mmd_delay
                wait = round(rise * 1e12) - round(self.now() * 1e12)
                if wait <= 0:
                    raise RtlLoopError(f"DIV edge at {rise:.6g} s is not after the last one")
                self.costs["model_s"] += time.perf_counter() - clock
                await Timer(wait, unit="ps")
                if not self._running():
                    # The mmd stopped at the REF edge that raised hold, before this edge. The pump's
                    # last FB edge may follow that REF edge by less than the refbuf and mmd delays,
                    # and the pin then starts at that FB edge.
                    if self.hold_rose is None or self.hold_rose <= start:
                        raise RtlLoopError(f"the mmd stopped before {self.now():.6g} s with hold low")
                    self.loop.load(saved)
                    self.loop.hold(max(self.hold_rose, self.loop.t))
                    self.hold_rose = None
                    break
                clock = time.perf_counter()
                code = int(code_pin.value)
                ofs, bal = int(ofs_pin.value), int(bal_pin.value)
                feedback = self.loop.feedback(rise + self.dtc_delay(code), ofs, bal)
                self.costs["model_s"] += time.perf_counter() - clock
                # sign and wide change only at DIV edges, so an equal value is not written again
                if feedback.sign != self.sign:
                    sign.value = feedback.sign
                    self.sign = feedback.sign
                if feedback.wide != self.wide:
                    wide.value = feedback.wide
                    self.wide = feedback.wide
                div.value = 1
                self.edges.append((ring, modulus, feedback.error, feedback.vctrl, self.loop.pfd))
                self.costs["edges"] += 1
                modulus = int(p_pin.value) + 32 * int(ext_pin.value)
                await Timer(high, unit="ps")
                div.value = 0
                if first:
                    self.loop.release(self.now())
                    first = False
                if self.wanted is not None and len(self.edges) >= self.wanted:
                    self.wanted = None
                    self.reached.set()

    async def _fcnt(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.gate)
            opened = self.now()
            band = int(dut.band.value)
            self._search_phase(opened, band)
            before = self.search_phase
            await FallingEdge(dut.gate)
            self._search_phase(self.now(), band)
            count = math.floor(self.search_phase / 4) - math.floor(before / 4)
            self.costs["searches"] += 1
            await Timer(1, unit="ns")
            dut.count.value = min(count, 1023)

    def _search_phase(self, time, band):
        """The ring's phase during the search, with vctrl held at vmid; a band change between gates
        counts from the last gate's end."""
        if self.search_time is not None:
            self.search_phase += self.case.middles[band] * (time - self.search_time)
        self.search_time = time

    async def edges_after(self, count):
        """Wait until COUNT more DIV edges have run."""
        self.reached = Event()
        self.wanted = len(self.edges) + count
        await self.reached.wait()


async def run_case(dut, case):
    """One case from reset: the record of each step."""
    started = time.process_time()
    h = LoopHarness(dut, case)
    await h.start()
    records = []
    try:
        if not case.calibrate:
            await h.write(CTRL, EN | DITHER_EN)
        lock = RisingEdge(dut.lock)
        if int(dut.lock.value) == 0:
            await First(lock, Timer(round(TRAIN_LIMIT * 1e12), unit="ps"))
        if int(dut.lock.value) == 0:
            raise RtlLoopError(f"{case.name}: no lock through the training within {TRAIN_LIMIT * 1e6:.0f} us")
        records.append({"case": case.name, "word": 16.37, "note": "trained", "edges": len(h.edges),
                        "time_us": h.now() * 1e6, **await h.state()})
        for step in case.steps:
            h.dtc_scale = step.dtc_scale
            if not step.write:
                if records[-1].get("word") != step.word or "error" in records[-1]:
                    raise RtlLoopError(f"{case.name}: the dtc changes at {step.word:g}, which the loop does not run")
                await h.edges_after(step.settle + step.record)
                records.append({"case": case.name, "word": step.word, "note": step.note, "written": False,
                                "lock": int(dut.lock.value), **await h.state()})
                continue
            await h.write_word(step.word)
            written = h.written
            first_edge = len(h.edges)
            await RisingEdge(dut.ref_clk)
            await First(RisingEdge(dut.lock), Timer(round(RUN_LIMIT * 1e12), unit="ps"))
            record = {"case": case.name, "word": step.word, "note": step.note}
            if int(dut.lock.value) == 0:
                record["error"] = f"no lock within {RUN_LIMIT * 1e6:.0f} us of the write"
                records.append(record)
                continue
            record["lock_us"] = (h.now() - written) * 1e6
            locked = (await h.state())["grid"]
            await h.edges_after(step.settle + step.record)
            restart = h.restarts[-1]
            edges = [edge for edge in h.edges[first_edge:] if edge[0] > restart]
            times = [edge[0] for edge in edges]
            moduli = [edge[1] for edge in edges]
            ppm = period_ppm(times, moduli, step.word)
            relock = relock_time(times[WINDOW:], ppm, written, restart)
            record.update({"relock_us": None if relock is None else relock * 1e6,
                           "slips": h.loop.slips, "outside_v": h.loop.outside, "band": int(dut.band.value),
                           "edges": len(edges), "vctrl": float(np.mean([edge[3] for edge in edges[-100:]]))})
            if step.record:
                period = residue_period(step.word)
                length = step.record - step.record % period
                tail = edges[-length:]
                error = timing_error([edge[0] for edge in tail], [edge[1] for edge in tail], step.word, period=period)
                carrier = step.word / (REF_NS * 1e-9) / 2
                dbc, offset = worst_spur(error, carrier)
                fb_error = np.array([edge[2] for edge in tail])
                record.update({"spur_dbc": dbc, "spur_offset_hz": offset, "record": length,
                               "clk_error_ps": float(np.max(np.abs(error)) * 1e12),
                               "fb_mean_ps": float(np.mean(fb_error) * 1e12),
                               "fb_rms_ps": float(np.std(fb_error) * 1e12)})
            record.update(await h.state())
            record["grid_at_lock"] = locked
            records.append(record)
    finally:
        h.stop()
        if case.trace:
            np.savetxt(case.trace, np.array(h.edges), header="ring_edge_s modulus fb_minus_ref_s vctrl_v pfd")
    records.append({"case": case.name, "note": "costs", **h.costs, "time_us": h.now() * 1e6,
                    "cpu_s": time.process_time() - started})
    return records


# the run

def run(cases, folder):
    """Build the logic and run CASES in one Icarus process; the records of every step."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    setup = folder / "rtlloop_setup.pickle"
    results = folder / "rtlloop_results.jsonl"
    results.unlink(missing_ok=True)
    with open(setup, "wb") as out:
        pickle.dump(cases, out)
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=folder / "rtlloop_build", build_args=["-g2012"],
                 timescale=("1ns", "1ps"), always=True, log_file=folder / "rtlloop_build.log")
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    # cocotb rewrites the asserts of every module that is imported under it, and since it writes
    # no bytecode there, scipy was compiled afresh on every run (about 10 s of CPU). The cases
    # raise their own errors, so the rewriting is turned off.
    environment = {SETUP: str(setup), RESULTS: str(results), "COCOTB_REWRITE_ASSERTION_FILES": ""}
    try:
        runner.test(test_module="tileclock.rtlcases", hdl_toplevel=TOP, build_dir=folder / "rtlloop_build",
                    test_dir=folder, seed=1, extra_env=environment, log_file=folder / "rtlloop_sim.log")
    except SystemExit:
        pass
    if not results.exists():
        raise RtlLoopError(f"the loop around the logic wrote no results, see {folder / 'rtlloop_sim.log'}")
    records = [json.loads(line) for line in results.read_text().splitlines()]
    failed = [record for record in records if "failed" in record]
    if failed:
        raise RtlLoopError(f"case {failed[0]['case']} failed: {failed[0]['failed']}")
    finished = {record["case"] for record in records if record.get("note") == "costs"}
    missing = [case.name for case in cases if case.name not in finished]
    if missing:
        raise RtlLoopError(f"case {missing[0]} did not finish, see {folder / 'rtlloop_sim.log'}")
    return records


def setup_from_environment():
    with open(os.environ[SETUP], "rb") as source:
        return pickle.load(source)
