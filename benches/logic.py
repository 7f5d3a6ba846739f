#!/usr/bin/env python3
"""Logic bench: self-checking cases of tileclock_ctrl in Icarus through cocotb, and the reset test.

Run as a script, it builds the logic, runs every case and prints the figures. cocotb imports
the same file as the test module.
"""

import json
import os
import random
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "tileclock_ctrl"
RESULTS = "LOGIC_RESULTS"
COUNT_SCALE = "LOGIC_COUNT_SCALE"

# Checks listed as open in signoff/pending, kept out of failures and counted apart: none now.
LISTED_MISSES = ()

# The dtc's gain a kelvin at typical (dtc bench with the bias cell's current: 937.4 ps full scale at
# -40 C, 865.6 ps at 125 C)
DTC_GAIN_PER_KELVIN = -464e-6


# ---- cases (imported by cocotb) ----

if os.environ.get(RESULTS):
    import cocotb
    import numpy as np
    from cocotb.clock import Clock
    from cocotb.triggers import FallingEdge, RisingEdge, Timer
    from cocotb.utils import get_sim_time

    import dataclasses

    from cocotb.triggers import First

    from loopmodel import Ring, TuningCurve
    from tileclock.logicbench import (BAL_MIDDLE, BAL_SHIFT, BAL_TOP, CAL, CAL_EN, CTRL, DITHER_EN, EN, FRAC,
                                      GRID0, INT, STATES, STATUS, TRIM, BalanceSampler, BandMap, Checks,
                                      CountStandIn, Harness, LockedDiv, RandomSigns, StuckSign, typical_loop,
                                      word_fields)
    from tileclock.rtlloop import Case, LoopHarness, Step, run_case

    STOP_WAIT = 8
    TRAINED_LIMIT = 12000
    RUN_LIMIT = 20000

    def case(function):
        """A cocotb test that records its checks for the figures, and fails on any miss."""
        async def run(dut):
            checks = Checks(function.__name__, dut._log)
            unknown = 0
            try:
                unknown = await function(dut, checks) or 0
            except Exception as error:  # the case stops, and counts as a miss
                checks.misses.append(f"raised {type(error).__name__}: {error}")
                raise
            finally:
                with open(os.environ[RESULTS], "a") as results:
                    results.write(json.dumps({"case": function.__name__, "checks": checks.count,
                                              "misses": checks.misses, "unknown": unknown}) + "\n")
            assert not checks.misses, checks.misses
        run.__name__ = run.__qualname__ = function.__name__
        return cocotb.test()(run)

    def harness(dut, **stand_ins):
        if "counts" not in stand_ins:
            stand_ins["counts"] = CountStandIn(scale=float(os.environ.get(COUNT_SCALE, "1")))
        return Harness(dut, **stand_ins)

    async def running(h, checks, cal=True, limit=RUN_LIMIT):
        """From reset to RUN; with cal False, training is skipped."""
        if not cal:
            await h.write(CTRL, EN | DITHER_EN)
        waited = await h.wait_state("RUN", limit)
        checks("reaches RUN", waited is not None and int(h.dut.lock.value) == 1,
               f"state {h.state} after {limit} cycles")
        return waited is not None

    async def acquiring_at(dut, checks, word):
        """A harness on a LockedDiv, from reset to RUN without training and then to ACQUIRE after
        a write of WORD; returns it, the div and the cycle ACQUIRE began, or None before RUN."""
        div = LockedDiv()
        h = harness(dut, div=div)
        await h.start()
        if not await running(h, checks, cal=False):
            return None
        await h.write_word(word)
        await h.ref_cycles(3)
        await h.wait_state("ACQUIRE", RUN_LIMIT)
        return h, div, h.cycle

    async def relock(h, limit=RUN_LIMIT):
        """Cycles from a word write until seq is back in RUN, or None."""
        await h.ref_cycles(3)
        return await h.wait_state("RUN", limit)

    async def running_word(h):
        """(INT, FRAC) that the loop runs at."""
        sequencer = h.dut.sequencer
        return int(sequencer.n_int.value), int(sequencer.frac.value)

    async def search_landing(h, limit=600):
        """Band chosen by the next search, and its length in reference cycles."""
        if await h.wait_state("SEARCH", limit) is None:
            return None, None
        length = await h.wait_leave("SEARCH", limit)
        return int(h.dut.sequencer.band.value), length

    def best_bands(word, bands=BandMap(), tolerance=25e6):
        """Bands whose mid-window frequency is within TOLERANCE of the nearest one's distance."""
        target = word * 100e6
        best = abs(bands.frequency(bands.nearest(target)) - target)
        return {band for band in range(bands.bands) if abs(bands.frequency(band) - target) <= best + tolerance}

    # reset

    @case
    async def reset_in_every_state(dut, checks):
        """RST_N asserted in every seq state: no output at X or Z during or after it."""
        h = harness(dut)
        await h.start()
        await h.ref_cycles(2)
        unknown = len(h.unknown_outputs())
        checks("known after the first reset", unknown == 0, h.unknown_outputs())
        rng = random.Random(11)

        for name in STATES:
            await h.reset()
            if name == "OFF":
                await h.write(CTRL, 0)
            if await h.wait_state(name, RUN_LIMIT) is None:
                checks(f"reaches {name}", False, f"state {h.state}")
                continue
            await Timer(round(rng.uniform(0.5, 9.5), 2), unit="ns")
            dut.rst_n.value = 0
            await Timer(1, unit="ns")
            during = h.unknown_outputs()
            await h.ref_cycles(3)
            await Timer(2, unit="ns")
            dut.rst_n.value = 1
            await h.ref_cycles(2)
            after = h.unknown_outputs()
            unknown += len(during) + len(after)
            checks(f"known in reset from {name}", not during, during)
            checks(f"known after reset from {name}", not after, after)
            checks(f"restarts from {name}",
                   h.state in (STATES["OFF"], STATES["BIAS"]) and int(dut.lock.value) == 0
                   and int(dut.en.value) == 0 and int(dut.lol.value) == 0,
                   f"state {h.state}, lock {dut.lock.value}, en {dut.en.value}")
        return unknown

    # registers

    @case
    async def words_out_of_range(dut, checks):
        """A refused word sets WORD_ERR and the loop keeps its word, lock and band."""
        h = harness(dut)
        await h.start()
        if not await running(h, checks, cal=False):
            return
        await h.write_word(24.37)
        await relock(h)
        kept = await running_word(h)
        band = int(dut.band.value)

        for n_int, frac in [(15, 0xFFFFFFFF), (31, 1), (32, 0), (0, 0), (1 << 20 | 24, 0), (0xFFFFFFFF, 0)]:
            await h.write(STATUS, 0x8)
            await h.write(FRAC, frac)
            error = await h.write(INT, n_int)
            await h.ref_cycles(3)
            status, _ = await h.read(STATUS)
            label = f"INT {n_int:#x} FRAC {frac:#x}"
            checks(f"{label} sets WORD_ERR", status >> 3 & 1 == 1, f"STATUS {status:#x}")
            checks(f"{label} answers without PSLVERR", error == 0)
            checks(f"{label} keeps the word", await running_word(h) == kept and (await h.read(INT))[0] == 24,
                   f"{await running_word(h)}")
            checks(f"{label} keeps lock", h.state == STATES["RUN"] and int(dut.lock.value) == 1
                   and int(dut.band.value) == band, f"state {h.state}")

        # Both ends are in range
        for word in (31.0, 16.0):
            await h.write(STATUS, 0x8)
            await h.write_word(word)
            await relock(h)
            status, _ = await h.read(STATUS)
            checks(f"{word} accepted", await running_word(h) == word_fields(word) and status >> 3 & 1 == 0,
                   f"{await running_word(h)}, STATUS {status:#x}")

    @case
    async def unused_offsets(dut, checks):
        """Unused or misaligned offsets and read-only registers: PSLVERR, and nothing changes."""
        h = harness(dut)
        await h.start()
        if not await running(h, checks, cal=False):
            return
        before = await h.registers()
        state = h.state
        for address in (0x3C, 0x01, 0x06, 0x0B, 0x3A, 0x3F, 0x10, 0x30, 0x34):
            error = await h.write(address, 0xFFFFFFFF)
            checks(f"write {address:#04x} gets PSLVERR", error == 1)
        for address in (0x3C, 0x02, 0x39, 0x3F):
            value, error = await h.read(address)
            checks(f"read {address:#04x} gets PSLVERR", error == 1 and value == 0, f"{value:#x}")
        after = await h.registers()
        changed = {hex(address): (before[address], after[address]) for address in before
                   if before[address] != after[address]}
        checks("no register changed", not changed, changed)
        checks("seq undisturbed", h.state == state and int(dut.lock.value) == 1, f"state {h.state}")

    @case
    async def writes_during_search(dut, checks):
        """A word written during a band search restarts it, and the loop ends at that word."""
        h = harness(dut)
        await h.start()
        if not await running(h, checks, cal=False):
            return
        await h.write_word(20.5)
        await h.wait_state("SEARCH", 100)
        await h.ref_cycles(60)
        checks("still searching", h.state == STATES["SEARCH"], f"state {h.state}")
        await h.write_word(28.125)
        waited = await relock(h)
        checks("locks after the second word", waited is not None)
        checks("runs at the second word", await running_word(h) == word_fields(28.125), f"{await running_word(h)}")
        checks("band of the second word", int(dut.band.value) in best_bands(28.125), f"band {dut.band.value}")
        n_int, _ = await h.read(INT)
        frac, _ = await h.read(FRAC)
        checks("registers hold the second word", (n_int, frac) == word_fields(28.125), f"{n_int}, {frac:#x}")

    @case
    async def two_writes_100ns_apart(dut, checks):
        """Two whole words 100 ns apart: the second wins and nothing of it is lost."""
        h = harness(dut)
        await h.start()
        if not await running(h, checks, cal=False):
            return
        commits = []

        async def watch():
            while True:
                await RisingEdge(dut.ref_clk)
                if int(dut.registers.word_written.value):
                    commits.append(get_sim_time(unit="ns"))

        watcher = cocotb.start_soon(watch())
        await h.write_word(17.25)
        await Timer(50, unit="ns")
        await h.write_word(26.75)
        waited = await relock(h)
        watcher.cancel()
        spacing = commits[1] - commits[0] if len(commits) == 2 else None
        checks("writes 100 ns apart", spacing == 100, f"commits at {commits}")
        checks("locks", waited is not None)
        checks("runs at the second word", await running_word(h) == word_fields(26.75), f"{await running_word(h)}")
        checks("band of the second word", int(dut.band.value) in best_bands(26.75), f"band {dut.band.value}")

        # FRAC alone changes nothing until INT is written
        await h.write(FRAC, word_fields(26.5)[1])
        await h.ref_cycles(20)
        checks("FRAC alone keeps the word", await running_word(h) == word_fields(26.75) and h.state == STATES["RUN"])
        await h.write(INT, 26)
        await relock(h)
        checks("INT commits the last FRAC", await running_word(h) == word_fields(26.5), f"{await running_word(h)}")

    # DR9

    @case
    async def word_write_while_locked(dut, checks):
        """DR9: a word write while locked drops LOCK and CLK_OUT's enable until the new lock,
        and the search waits for outbuf to stop."""
        h = harness(dut)
        await h.start()
        if not await running(h, checks, cal=False):
            return
        await h.write_word(22.2)
        written = h.cycle - 1
        enable_high, lock_fell, search_start, lol = [], None, None, False
        left = False
        while h.cycle - written < RUN_LIMIT:
            await FallingEdge(dut.ref_clk)
            left |= h.state != STATES["RUN"]
            if left and h.state == STATES["RUN"]:
                break
            if lock_fell is None and int(dut.lock.value) == 0:
                lock_fell = h.cycle - written
            if search_start is None and h.state == STATES["SEARCH"]:
                search_start = h.cycle - written
            if int(dut.en.value) == 1 and int(dut.lock.value) == 0:
                enable_high.append(h.cycle - written)
            lol |= int(dut.lol.value) == 1
        checks("relocks", h.state == STATES["RUN"] and int(dut.lock.value) == 1)
        checks("LOCK falls at once", lock_fell is not None and lock_fell <= 2, f"after {lock_fell} cycles")
        checks("enable low until LOCK", not enable_high, f"high at cycles {enable_high[:5]}")
        checks("search after outbuf stops", search_start is not None and search_start >= STOP_WAIT,
               f"search at cycle {search_start}")
        checks("no LOL from the relock", not lol)
        checks("enable high in lock", int(dut.en.value) == 1)

    # R5

    @case
    async def trim_one_training(dut, checks):
        """R5: training at 16.37 with TRIM = 0 and at 30.37 with TRIM = 1, each trim with its own
        grid, and a word longer than the learned short range refused."""
        h = harness(dut)
        await h.start()
        h.keep_edges = True
        if not await running(h, checks):
            return
        checks("trains at 16.37", training_word(h.edges) == 16.37, f"{training_word(h.edges)}")
        # Borrowed periods reach segment 7 (the period alone reaches about code 168 of this grid),
        # and a borrowed edge takes one period from the period before it and gives it to the one
        # after, within moduli 16 to 18
        training = [edge for edge in h.edges if edge.state == STATES["TRAIN"]]
        moduli = {edge.modulus for edge in training}
        highest = max(edge.code for edge in training)
        checks("training at 16.37 reaches segment 7 through borrowed periods", highest >= 224, f"code {highest}")
        checks("moduli 16 to 18 in training at 16.37", moduli <= {16, 17, 18}, f"moduli {sorted(moduli)}")

        # The reset word 16.37 does not fit the short range, so the loop stays at 30.37
        h.edges.clear()
        await h.write(CTRL, EN | CAL_EN | DITHER_EN | TRIM)
        await h.wait_state("SEARCH", 100)
        long_bank = h.bank(0)
        short_grid = await h.grid()
        if not await running(h, checks):
            return
        h.keep_edges = False
        checks("trains at 30.37", training_word(h.edges) == 30.37, f"{training_word(h.edges)}")
        moduli = {edge.modulus for edge in h.edges if edge.state == STATES["TRAIN"]}
        checks("moduli 29 to 32 in training at 30.37", moduli <= {29, 30, 31, 32}, f"moduli {sorted(moduli)}")
        checks("short range has its own grid", short_grid[8] < 0.7 * (long_bank[7] >> 8),
               f"GRID8 {short_grid[8]} against {long_bank[7] >> 8}")
        # Training at 30.37 borrows periods (dtcmap), so its codes reach two periods, 658 ps,
        # past segment 6 of the short range (66 ps a segment of the reset grid)
        segment_6 = 1 << (8 + 6)
        trained = int(dut.calibration.trained.value)
        checks("segment 6 trained at 30.37 through borrowed periods", trained & segment_6 != 0,
               f"trained flags {trained:#06x}")
        status, _ = await h.read(STATUS)
        checks("16.37 after training at TRIM = 1 stays at 30.37", status >> 3 & 1 == 1
               and await running_word(h) == word_fields(30.37), f"STATUS {status:#x}, {await running_word(h)}")

        # DR5: a word that reaches an untrained segment starts mu again at 2^-10 until the segment
        # has had its updates. Training now reaches every segment that a word uses, so segment 6's
        # flag is cleared here, as a training whose codes fell short of it would leave it; 24.37
        # reaches segment 6 of the short range (a 410 ps period).
        dut.calibration.trained.value = int(dut.calibration.trained.value) & ~segment_6
        await h.write(STATUS, 0x8)
        await h.write_word(24.37)
        await relock(h)
        status, _ = await h.read(STATUS)
        checks("24.37 accepted with TRIM = 1", status >> 3 & 1 == 0 and await running_word(h) == word_fields(24.37))
        restarted = False
        for _ in range(5000):
            await RisingEdge(dut.ref_clk)
            restarted |= int(dut.calibration.mu.value) == 10
            if int(dut.calibration.trained.value) & segment_6:
                break
        checks("mu back to 2^-10 on segment 6", restarted)
        checks("segment 6 trained at 24.37", int(dut.calibration.trained.value) & segment_6 != 0)

        await h.write_word(16.37)
        await h.ref_cycles(5)
        status, _ = await h.read(STATUS)
        checks("16.37 refused with TRIM = 1", status >> 3 & 1 == 1 and await running_word(h) == word_fields(24.37)
               and h.state == STATES["RUN"], f"STATUS {status:#x}, word {await running_word(h)}")

        # Back to the long range: its grid is the one it left
        await h.write(CTRL, EN | CAL_EN | DITHER_EN)
        await h.wait_state("SEARCH", 100)
        checks("long range grid kept", h.bank(0) == long_bank, f"{h.bank(0)} against {long_bank}")

    def training_word(edges):
        """Word of the moduli in TRAIN, to two decimals, or None."""
        moduli = [edge.modulus for edge in edges if edge.state == STATES["TRAIN"]][10:]
        if len(moduli) < 1000:
            return None
        return round(sum(moduli) / len(moduli), 2)

    # band search

    @case
    async def band_search(dut, checks):
        """The search lands on the band nearest the word, in 8- and 32-cycle gates with two
        settling cycles after each band change, in about 1.7 us."""
        h = harness(dut)
        await h.start()
        if not await running(h, checks, cal=False):
            return
        for word in (16.0, 16.37, 18.9, 21.3, 24.37, 27.01, 29.5, 30.8765432, 31.0):
            h.gates.clear()
            await h.write_word(word)
            band, length = await search_landing(h)
            expected = best_bands(word)
            checks(f"{word}: band", band in expected, f"band {band}, expected {sorted(expected)}")
            checks(f"{word}: search length", length is not None and length <= 185, f"{length} cycles")
            lengths = [round(gate[1] / 10) for gate in h.gates]
            checks(f"{word}: gates", lengths == [8] * 3 + [32] * 4, f"{lengths}")
            await relock(h)

        # Hold and modulus 16 through the search
        await h.write_word(25.0)
        await h.wait_state("SEARCH", 100)
        seen = set()
        while True:
            await FallingEdge(dut.ref_clk)
            if h.state != STATES["SEARCH"]:
                break
            seen.add((int(dut.hold.value), int(dut.p.value) + 32 * int(dut.ext.value)))
        checks("hold and modulus 16 while searching", seen == {(1, 16)}, f"{seen}")

    # lockdet

    @case
    async def lock_detector(dut, checks):
        """LOCK after 64 reference cycles within plus or minus 1; LOL when the counts part by 2,
        never by 1; LOL armed only once LOCK is set."""
        started = await acquiring_at(dut, checks, 20.5)
        if started is None:
            return
        h, div, enabled = started
        while int(dut.lock_detector.lock.value) == 0 and h.cycle - enabled < 400:
            await RisingEdge(dut.ref_clk)
        # 16 cycles of baseline, then 64 within the window
        checks("LOCK after 64 cycles", 64 + 16 <= h.cycle - enabled <= 64 + 20, f"{h.cycle - enabled} cycles")
        await h.wait_state("RUN", 10)

        # One missing pulse is a difference of 1
        div.slip(h.cycle + 5, 0)
        await h.ref_cycles(300)
        checks("difference 1 keeps LOCK", int(dut.lock.value) == 1 and int(dut.lol.value) == 0)

        # A second one makes 2
        div.slip(h.cycle + 5, 0)
        await h.ref_cycles(12)
        checks("difference 2 gives LOL", int(dut.lol.value) == 1 and int(dut.lock.value) == 0
               and int(dut.en.value) == 0)
        checks("LOL relocks", await relock(h) is not None)
        await h.write(STATUS, 0x2)
        await h.ref_cycles(2)
        checks("LOL clears by writing one", int(dut.lol.value) == 0)

        # Extra pulses the other way
        div.slip(h.cycle + 5, 2)
        await h.ref_cycles(200)
        checks("one extra pulse keeps LOCK", int(dut.lock.value) == 1 and int(dut.lol.value) == 0)
        div.slip(h.cycle + 5, 2)
        await h.ref_cycles(12)
        checks("two extra pulses give LOL", int(dut.lol.value) == 1)
        await h.write(STATUS, 0x2)

        # During acquisition a slip steps the band and sets no LOL
        await h.write_word(24.37)
        await h.ref_cycles(3)
        await h.wait_state("ACQUIRE", RUN_LIMIT)
        band = int(dut.band.value)
        div.slip(h.cycle + 30, 2)
        div.slip(h.cycle + 31, 2)
        await h.ref_cycles(45)
        checks("fast div in acquisition moves the band up", int(dut.band.value) == band + 1,
               f"band {dut.band.value} from {band}")
        checks("no LOL before LOCK", int(dut.lol.value) == 0)

    # the 20 us watchdog, in reference cycles from the end of the band search
    LOCK_WAIT = 2000

    @case
    async def lock_wide_flag(dut, checks):
        """B2 and B5: a wide flag in the qualification starts its 64 cycles again, a flag on every
        cycle keeps LOCK away and gives LOL 20 us after the search, and after LOCK the flag is
        ignored."""
        started = await acquiring_at(dut, checks, 20.5)
        if started is None:
            return
        h, div, enabled = started
        div.wide_cycles = {enabled + 50}
        while int(dut.lock_detector.lock.value) == 0 and h.cycle - enabled < 400:
            await RisingEdge(dut.ref_clk)
        waited = h.cycle - enabled
        checks("a wide flag restarts the 64 cycles", 50 + 64 <= waited <= 50 + 64 + 6, f"LOCK after {waited} cycles")
        checks("LOCK reached", await h.wait_state("RUN", 10) is not None)

        # After LOCK a flag on every cycle changes nothing
        div.wide_always = True
        await h.ref_cycles(300)
        checks("wide ignored after LOCK", int(dut.lock.value) == 1 and int(dut.lol.value) == 0
               and h.state == STATES["RUN"], f"state {h.state}, lock {dut.lock.value}, lol {dut.lol.value}")

        # A relock with a flag on every cycle never gets LOCK, and LOL follows the watchdog
        await h.write_word(24.37)
        await h.wait_state("SEARCH", 100)
        await h.wait_leave("SEARCH", 600)
        searched = h.cycle
        locked, lol_at = False, None
        while h.cycle - searched < LOCK_WAIT + 200:
            await RisingEdge(dut.ref_clk)
            locked |= int(dut.lock.value) == 1 or int(dut.lock_detector.lock.value) == 1
            if lol_at is None and int(dut.lol.value) == 1:
                lol_at = h.cycle - searched
        checks("no LOCK with wide on every cycle", not locked)
        checks("LOL 20 us after the search", lol_at is not None and LOCK_WAIT <= lol_at <= LOCK_WAIT + 5,
               f"LOL after {lol_at} cycles")
        checks("a new search after the watchdog", h.state in (STATES["STOP"], STATES["SEARCH"], STATES["SYNC"],
                                                              STATES["ACQUIRE"]), f"state {h.state}")

        # Without the flag the next attempt locks
        div.wide_always = False
        await h.write(STATUS, 0x2)
        checks("locks once the flag is gone", await h.wait_state("RUN", 1000) is not None, f"state {h.state}")

    # bal

    def status_bal(status):
        return status >> BAL_SHIFT & BAL_TOP

    async def bal_searched(h, limit=60):
        for _ in range(limit):
            if int(h.dut.calibration.bal_searched.value):
                return True
            await h.ref_cycles(100)
        return False

    @case
    async def bal_ends_and_hold(dut, checks):
        """bal holds still from the search through the acquisition of a relock and only then
        moves, and it reaches its top end and stays there with a sampler that always calls FB early."""
        h = harness(dut, signs=BalanceSampler(dut, 20e-12))
        await h.start()
        checks("bal resets to its middle code", int(dut.bal.value) == BAL_MIDDLE, f"bal {dut.bal.value}")
        if not await running(h, checks, cal=False):
            return
        checks("bal searched", await bal_searched(h))
        expected = BalanceSampler.balance_code(20e-12, 8)
        checks("bal on the threshold", abs(int(dut.bal.value) - expected) <= 3, f"bal {dut.bal.value}, expected {expected:.1f}")

        # Late signs from the word write on: nothing moves until the acquisition has ended
        h.signs = StuckSign(1)
        await h.write_word(24.37)
        await h.wait_state("SEARCH", 100)
        before = int(dut.bal.value)
        held, acquiring = set(), set()
        for _ in range(5000):
            await FallingEdge(dut.ref_clk)
            (held if int(dut.hold.value) else acquiring).add(int(dut.bal.value))
            if h.state == STATES["ACQUIRE"] and int(dut.lock_detector.counted.value):
                break
        checks("bal frozen in HOLD", held == {before}, f"{sorted(held)} against {before}")
        checks("bal frozen through the acquisition", len(acquiring) == 1, f"{sorted(acquiring)}")
        start = min(acquiring, default=before)
        await h.wait_state("RUN", 1000)
        await bal_searched(h)
        checks("late signs move bal down after the acquisition", int(dut.bal.value) == start - 16,
               f"bal {dut.bal.value} from {start}")

        # From reset with early signs: the top end, and no wrap past it
        h.signs = StuckSign(0)
        await h.reset()
        if not await running(h, checks, cal=False):
            return
        checks("bal searched from reset", await bal_searched(h))
        await h.ref_cycles(5)
        status, _ = await h.read(STATUS)
        checks("early signs take bal to its top", int(dut.bal.value) == BAL_TOP and status_bal(status) == BAL_TOP,
               f"bal {dut.bal.value}, STATUS {status:#x}")
        await h.ref_cycles(2100)
        checks("bal stays at its top", int(dut.bal.value) == BAL_TOP, f"bal {dut.bal.value}")

    @case
    async def ofs_writes(dut, checks):
        """B3: with the pump's balance 100 ps late, OFS at either end of its range still leaves bal a
        balance point on the threshold, lock held and no CAL_FAIL; an OFS write blanks lms's grid
        updates and bal follows it."""
        for ofs in (0, 15):
            h = harness(dut, signs=BalanceSampler(dut, 100e-12))
            await h.start()
            error = await h.write(CAL, ofs)
            value, _ = await h.read(CAL)
            checks(f"CAL reads back OFS {ofs}", error == 0 and value == ofs and int(dut.ofs.value) == ofs,
                   f"{value}, ofs {dut.ofs.value}")
            if not await running(h, checks, cal=False):
                return
            checks(f"OFS {ofs}: bal searched", await bal_searched(h))
            await h.ref_cycles(5)
            expected = BalanceSampler.balance_code(100e-12, ofs)
            bal = int(dut.bal.value)
            status, _ = await h.read(STATUS)
            checks(f"OFS {ofs}: bal on the threshold", abs(bal - expected) <= 3, f"bal {bal}, expected {expected:.1f}")
            checks(f"OFS {ofs}: lock held, no CAL_FAIL", int(dut.lock.value) == 1 and status >> 2 & 1 == 0,
                   f"STATUS {status:#x}")

        # A write of OFS from the end: grid updates wait, and bal steps toward the new threshold
        before = int(dut.bal.value)
        await h.write(CAL, 8)
        await FallingEdge(dut.div)
        await FallingEdge(dut.div)
        await FallingEdge(dut.div)
        await FallingEdge(dut.div)
        checks("an OFS write blanks lms", int(dut.calibration.blank_timer.value) > 200,
               f"blank timer {dut.calibration.blank_timer.value}")
        await h.ref_cycles(3 * 1024 + 50)
        checks("bal follows OFS down by one code a window", before - 4 <= int(dut.bal.value) <= before - 3,
               f"bal {dut.bal.value} from {before}")
        checks("lock held after the OFS write", int(dut.lock.value) == 1)

    # R2 and R1, the rules alone

    # Gain steps in 1500 edges while the grid is held, one a jump of the delay by a quarter period
    # or more, and none while it learns. Within 2^-10 of an integer about one edge in two
    # borrows, so about half the edges start or end a borrow (a fair coin gives 750 with a
    # spread of 19); elsewhere no edge borrows and the steps are the residue's wraps.
    WRAPS = {24.0: (670, 830), 24.0005: (670, 830), 31.0: (670, 830), 24.005: (6, 9), 30.97: (43, 47),
             24.5025: (1495, 1500), 24.37: (0, 0)}
    BORROWS = {24.0: (670, 830), 24.0005: (670, 830), 31.0: (670, 830), 24.005: (0, 0), 30.97: (0, 0),
               24.5025: (0, 0), 24.37: (0, 0)}

    @case
    async def grid_hold_words(dut, checks):
        """R2: lms holds the grid at words with FRAC within 0.05 of an integer, or k FRAC within
        0.03 of one for k from 2 to 8, and learns elsewhere; R1: while it holds, the gain moves at
        the residue's wraps instead; R7: within 2^-10 of an integer the edges borrow (31.0
        included), and the gain moves at the borrows too."""
        h = harness(dut)
        await h.start()
        if not await running(h, checks):
            return
        cases = [(24.005, True), (30.97, True), (24.5025, True), (24.334, True), (24.2, True), (24.1251, True),
                 (24.04, True), (24.49, True), (24.37, False), (24.06, False), (24.48, False), (24.0, True), (24.0005, True),
                 (31.0, True)]
        for word, held in cases:
            await h.write_word(word)
            await relock(h)
            # bal's search after the relock blanks lms, so the count starts once it has ended
            await bal_searched(h)
            while int(dut.calibration.blank_timer.value):
                await FallingEdge(dut.div)
            checks(f"{word}: hold flag", int(dut.sequencer.grid_hold.value) == int(held))
            start_bank = h.bank(0)
            steps = borrows = 0
            if word in WRAPS:
                for _ in range(1500):
                    await FallingEdge(dut.div)
                    steps += int(dut.calibration.tune_gain.value)
                    borrows += int(dut.path.borrow.value)
            else:
                await h.ref_cycles(1500)
            moved = h.bank(0) != start_bank
            checks(f"{word}: grid {'held' if held else 'learns'}", moved != held, f"moved {moved}")
            if word in WRAPS:
                low, high = WRAPS[word]
                checks(f"{word}: gain steps at the delay's jumps", low <= steps <= high, f"{steps} in 1500 edges")
                low, high = BORROWS[word]
                checks(f"{word}: borrowed edges", low <= borrows <= high, f"{borrows} in 1500 edges")

    # CAL_FAIL

    @case
    async def calibration_cannot_succeed(dut, checks):
        """A sampler stuck at one value: CAL_FAIL, the last good grid kept, and lock held."""
        signs = StuckSign(1)
        h = harness(dut, signs=signs)
        await h.start()
        before = await h.grid()
        waited = await h.wait_state("RUN", RUN_LIMIT)
        await bal_searched(h)
        await h.ref_cycles(5)
        status, _ = await h.read(STATUS)
        checks("failed training sets CAL_FAIL", status >> 2 & 1 == 1, f"STATUS {status:#x}")
        checks("late signs take bal to zero", int(dut.bal.value) == 0 and status_bal(status) == 0,
               f"bal {dut.bal.value}, STATUS {status:#x}")
        checks("failed training keeps the grid", await h.grid() == before, f"{await h.grid()} against {before}")
        checks("lock after the failed training", waited is not None and int(dut.lock.value) == 1)


    @case
    async def grid_checks_fail(dut, checks):
        """A grid that turns non-monotonic, or whose GRID8 no longer covers the period, fails the
        next check: CAL_FAIL, and the grid from the start of the training is put back."""
        h = harness(dut)
        await h.start()
        for trim, word in ((0, 16.37), (1, 30.37)):
            if trim:
                await h.write(CTRL, EN | CAL_EN | DITHER_EN | TRIM)
                await h.wait_state("SEARCH", 100)
            await h.wait_state("TRAIN", RUN_LIMIT)
            await h.ref_cycles(50)
            good = int(dut.calibration.good.value)
            good_points = [good >> (22 * j) & (2**22 - 1) for j in range(8)]
            points = h.bank(trim)
            if trim == 0:
                points[2], points[3] = points[3], points[2]
                broken = "non-monotonic"
            else:
                points = [point // 2 for point in points]
                broken = "short"
            words = int(dut.calibration.bank.value)
            for j, point in enumerate(points):
                shift = 30 * (8 * trim + j)
                words = words & ~((2**30 - 1) << shift) | point << shift
            dut.calibration.bank.value = words
            waited = None
            for cycle in range(3000):
                await RisingEdge(dut.ref_clk)
                if int(dut.calibration.failed.value):
                    waited = cycle
                    break
            await h.ref_cycles(5)
            status, _ = await h.read(STATUS)
            checks(f"{broken} grid fails within a window", waited is not None and status >> 2 & 1 == 1,
                   f"after {waited} cycles, STATUS {status:#x}")
            checks(f"{broken} grid replaced by the last good one",
                   h.bank(trim) == [point << 8 for point in good_points], f"{h.bank(trim)} against {good_points}")
            checks(f"lock after the {broken} grid", await h.wait_state("RUN", RUN_LIMIT) is not None
                   and int(dut.lock.value) == 1)
            await h.write(STATUS, 0x4)

    @case
    async def sampler_sticks_while_running(dut, checks):
        """The sampler sticks after a healthy training: CAL_FAIL, the last good grid kept, lock held."""
        h = harness(dut, signs=RandomSigns(seed=3))
        await h.start()
        if not await running(h, checks):
            return
        status, _ = await h.read(STATUS)
        checks("healthy training leaves CAL_FAIL clear", status >> 2 & 1 == 0, f"STATUS {status:#x}")
        first = await h.grid()
        await h.ref_cycles(2000)
        trained = await h.grid()
        checks("lms moves the grid while running", trained != first)
        # bal tracks one code per 1024 edges, so it is placed two codes from the end that the
        # stuck sign drives it to
        h.signs = StuckSign(0)
        dut.calibration.bal.value = BAL_TOP - 2
        lock_dropped = False
        for _ in range(700):
            await h.ref_cycles(10)
            lock_dropped |= int(dut.lock.value) == 0 or h.state != STATES["RUN"]
            status, _ = await h.read(STATUS)
            if status >> 2 & 1:
                break
        checks("stuck sign while running sets CAL_FAIL", status >> 2 & 1 == 1, f"STATUS {status:#x}")
        checks("bal at its top end", int(dut.bal.value) == BAL_TOP, f"bal {dut.bal.value}")
        checks("lock held", not lock_dropped and int(dut.en.value) == 1)
        kept = await h.grid()
        drift = max(abs(a - b) for a, b in zip(kept, trained))
        checks("last good grid kept", drift < 4096 and all(b > a for a, b in zip(kept, kept[1:])),
               f"{kept} against {trained}")
        await h.ref_cycles(500)
        checks("grid frozen after CAL_FAIL", await h.grid() == kept)

    # cases around the loop model, with the typical band map

    async def model_clock(dut):
        # The model puts REF's rising edges at 5 ns plus whole periods, so the clock starts on a
        # whole period
        late = -get_sim_time(unit="ps") % 10000
        if late:
            await Timer(late, unit="ps")
        Clock(dut.ref_clk, 10, unit="ns", impl="gpi").start(start_high=False)

    async def around_model(dut, case):
        await model_clock(dut)
        return await run_case(dut, case)

    def steps_of(records):
        return [record for record in records if "word" in record and record.get("note") != "trained"]

    def grid_error_ps(record, parameters, points=6):
        """Largest distance of GRID1 to GRID(POINTS) from the model dtc's delays at codes 32, 64, ...;
        training at 16.37 reaches code 200 or so on this dtc, so the points above are barely taught."""
        delays = parameters.dtc.delays - parameters.dtc.delays[0]
        truth = np.array([delays[32 * point] for point in range(1, points + 1)])
        grid = np.array(record["grid"][1:points + 1]) * 10e-9 / 2**24
        return float(np.max(np.abs(grid - truth)) * 1e12)

    def grid_apart_ps(first, second):
        return float(np.max(np.abs(np.subtract(first["grid"], second["grid"]))) * 10e-9 / 2**24 * 1e12)

    @case
    async def model_band_landings(dut, checks):
        """DR1: the search through the model's band map, twice over words across the range and
        so at other gate phases, each word locking inside the fine window within 4 us."""
        parameters, middles = typical_loop()
        words = [16.0, 31.0, 16.37, 30.63, 17.9, 29.1, 19.45, 27.55, 21.2, 25.8, 23.3, 24.37]
        steps = [Step(word, settle=50) for word in words + words[::-1]]
        records = await around_model(dut, Case("landings", parameters, middles, steps, calibrate=False, seed=3))
        for record in steps_of(records):
            word = record["word"]
            if not checks(f"{word} locks", "error" not in record, record.get("error", "")):
                continue
            checks(f"{word} inside the fine window", 0.3 <= record["vctrl"] <= 0.9,
                   f"vctrl {record['vctrl']:.3f} V on band {record['band']}")
            checks(f"{word} within 4 us", record["relock_us"] is not None and record["relock_us"] <= 4,
                   f"{record['relock_us']} us")
            checks(f"{word} no slip", record["slips"] == 0, f"{record['slips']} slips")

    @case
    async def model_off_frequency(dut, checks):
        """M6: a ring held 0.5 % above the word in every band, whose counts stay within one for
        hundreds of cycles, never gets LOCK, and LOL follows 20 us after the first band search,
        through the slips that restart the acquisition."""
        parameters, middles = typical_loop()
        volts = np.array([0.3, 0.6, 0.9])
        target = 16.37 * 100e6 * 1.005
        curves = {band: TuningCurve(volts, target * (1 + 1e-6 * (volts - 0.6))) for band in middles}
        held = dataclasses.replace(parameters, ring=Ring(curves))
        await model_clock(dut)
        h = LoopHarness(dut, Case("off frequency", held, middles, calibrate=False, seed=5))
        await h.start()
        cycles, searched, lol_at, locked, counted = 0, None, None, False, False
        try:
            await h.write(CTRL, EN | DITHER_EN)
            while cycles < 5000:
                await RisingEdge(dut.ref_clk)
                cycles += 1
                if searched is None and int(dut.sequencer.current.value) == STATES["SYNC"]:
                    searched = cycles
                locked |= int(dut.lock.value) == 1
                counted |= int(dut.lock_detector.counted.value) == 1
                if lol_at is None and searched is not None and int(dut.lol.value) == 1:
                    lol_at = cycles - searched
        finally:
            # cocotb fails a task cancelled while it waits on First, which the DIV task does from
            # the search until sync falls, so the tasks stop while the mmd runs
            for _ in range(1000):
                if h._running():
                    break
                await FallingEdge(dut.ref_clk)
            await FallingEdge(dut.ref_clk)
            h.stop()
        checks("counts within one for 64 cycles", counted)
        checks("no LOCK 0.5 % off", not locked)
        # bal's first search can hold the watchdog's end by up to 2304 edges
        checks("LOL 20 us after the search", lol_at is not None and LOCK_WAIT - 2 <= lol_at <= LOCK_WAIT + 2400,
               f"LOL after {lol_at} cycles")

    @case
    async def model_cycle_slip(dut, checks):
        """A ring that loses two cycles in lock (its phase set back by two DIV periods) slips the
        counts by 2: LOL, LOCK and CLK_OUT's enable low at once, and the loop locks again."""
        parameters, middles = typical_loop()
        await model_clock(dut)
        h = LoopHarness(dut, Case("cycle slip", parameters, middles, calibrate=False, seed=11))
        await h.start()
        try:
            await h.write(CTRL, EN | DITHER_EN)
            await First(RisingEdge(dut.lock), Timer(60, unit="us"))
            if not checks("locks before the slip", int(dut.lock.value) == 1):
                return
            await Timer(3, unit="us")
            h.loop.theta -= 2 * (int(dut.p.value) + 32 * int(dut.ext.value))
            lol_at = None
            for cycle in range(40):
                await RisingEdge(dut.ref_clk)
                if int(dut.lol.value):
                    lol_at = cycle
                    break
            checks("the slip gives LOL", lol_at is not None, "no LOL within 40 cycles")
            checks("LOCK and enable low after the slip", int(dut.lock.value) == 0 and int(dut.en.value) == 0)
            await First(RisingEdge(dut.lock), Timer(20, unit="us"))
            checks("locks again", int(dut.lock.value) == 1)
        finally:
            h.stop()

    @case
    async def model_word_locks(dut, checks):
        """B2: with the pump's balance 20 ps late, an integer word (no residue, so every code 0),
        a near-integer word and 24.37 each get LOCK within 4 us of the write."""
        parameters, middles = typical_loop(pump_offset=20e-12)
        steps = [Step(word, settle=300) for word in (24.0, 24.0001, 24.37)]
        records = await around_model(dut, Case("words", parameters, middles, steps, calibrate=False, seed=7))
        for record in steps_of(records):
            word = record["word"]
            if not checks(f"{word} gets LOCK", "error" not in record, record.get("error", "")):
                continue
            checks(f"{word} LOCK within 4 us", record["lock_us"] <= 4, f"{record['lock_us']:.3f} us")
            checks(f"{word} no slip", record["slips"] == 0, f"{record['slips']} slips")

    @case
    async def model_other_band(dut, checks):
        """B1: with the pump's balance 60 ps late, beyond ofs's reach, bal takes it up in training
        without CAL_FAIL, and words in other bands get LOCK from the trained value."""
        parameters, middles = typical_loop(pump_offset=60e-12)
        steps = [Step(24.37, settle=300), Step(30.7, settle=300)]
        records = await around_model(dut, Case("other band", parameters, middles, steps, seed=9))
        expected = BalanceSampler.balance_code(60e-12, 8)
        trained = records[0]
        checks("trained without CAL_FAIL", trained["cal_fail"] == 0)
        checks("bal balances the pump in training", abs(trained["bal"] - expected) <= 8,
               f"bal {trained['bal']}, expected {expected:.1f}")
        for record in steps_of(records):
            word = record["word"]
            if not checks(f"{word} gets LOCK", "error" not in record, record.get("error", "")):
                continue
            checks(f"{word} LOCK within 4 us", record["lock_us"] <= 4, f"{record['lock_us']:.3f} us")
            checks(f"{word} bal kept", abs(record["bal"] - expected) <= 8, f"bal {record['bal']}")
            checks(f"{word} no CAL_FAIL", record["cal_fail"] == 0)

    @case
    async def model_sampler_offsets(dut, checks):
        """DR2: training with the sampler 5 ps late and 5 ps early learns the dtc, not the offset,
        and bal moves the pump's balance point after it."""
        learned = {}
        for offset in (5e-12, -5e-12):
            parameters, middles = typical_loop(sampler_offset=offset)
            records = await around_model(dut, Case(f"offset {offset * 1e12:+.0f} ps", parameters, middles,
                                                   [Step(24.37, settle=500)]))
            trained = learned[offset] = records[0]
            error = grid_error_ps(trained, parameters)
            checks(f"grid within 1.5 ps of the dtc at {offset * 1e12:+.0f} ps", error < 1.5, f"{error:.2f} ps")
            moved = trained["bal"] > BAL_MIDDLE if offset > 0 else trained["bal"] < BAL_MIDDLE
            checks(f"bal follows {offset * 1e12:+.0f} ps", moved, f"bal {trained['bal']}")
        apart = grid_apart_ps(learned[5e-12], learned[-5e-12])
        checks("the 10 ps between the offsets stays out of the grid", apart < 1.0, f"grids {apart:.2f} ps apart")

    @case
    async def model_dtc_gains(dut, checks):
        """A dtc 20 % faster, 15 % slower and 35 % slower than the reset grid, as at the fast and
        slow corners and at slow and -40 C: training gets LOCK without CAL_FAIL, and every grid point
        within its borrowed reach of two periods learns the dtc with no shift common to them, the
        points above the 611 ps period included (at 35 % slower the period reaches only code 124,
        so without the borrowed periods GRID5 to GRID8 would keep the reset grid's widths); 24.37 then gets
        LOCK within 4 us."""
        parameters, middles = typical_loop()
        for scale in (0.8, 1.15, 1.35):
            steps = [Step(24.37, settle=300, dtc_scale=scale)]
            records = await around_model(dut, Case(f"dtc gain {scale}", parameters, middles, steps,
                                                   train_scale=scale, seed=13))
            trained = records[0]
            delays = (parameters.dtc.delays - parameters.dtc.delays[0]) * scale
            delays = np.append(delays, 2 * delays[-1] - delays[-2])
            points = int(np.sum(delays[32 * np.arange(1, 9)] <= 2 * 10e-9 / 16.37))
            truth = np.array([delays[32 * point] for point in range(1, points + 1)])
            grid = np.array(trained["grid"][1:points + 1]) * 10e-9 / 2**24
            shift = float(np.mean(grid - truth) * 1e12)
            error = float(np.max(np.abs(grid - truth)) * 1e12)
            dut._log.info("dtc gain %s: GRID1 to GRID%d %+.2f ps from the dtc on the mean, %.2f ps at most (%s ps)",
                          scale, points, shift, error, " ".join(f"{value:+.2f}" for value in (grid - truth) * 1e12))
            checks(f"trained at a dtc gain of {scale} without CAL_FAIL", trained["cal_fail"] == 0)
            checks(f"no common shift of the grid at a dtc gain of {scale}", abs(shift) < 1.5,
                   f"GRID1 to GRID{points} {shift:+.2f} ps from the dtc on the mean")
            checks(f"grid within 3 ps of the dtc at a dtc gain of {scale}", error < 3,
                   f"GRID1 to GRID{points} up to {error:.2f} ps from the dtc")
            for record in steps_of(records):
                if not checks(f"{record['word']} gets LOCK at a dtc gain of {scale}", "error" not in record,
                              record.get("error", "")):
                    continue
                checks(f"{record['word']} LOCK within 4 us at a dtc gain of {scale}", record["lock_us"] <= 4,
                       f"{record['lock_us']:.3f} us")

    @case
    async def model_near_integer_hold(dut, checks):
        """DR4 and R2: in closed loop lms holds the trained grid at 24.005, 16.003 and 30.995, and
        through a dwell at 24.5025 followed by 24.01, with LOCK held at each."""
        parameters, middles = typical_loop()
        steps = [Step(word, record=2000) for word in (24.005, 16.003, 30.995)]
        steps += [Step(24.5025, settle=3000), Step(24.01, record=2000)]
        records = await around_model(dut, Case("near integer", parameters, middles, steps))
        trained = records[0]
        error = grid_error_ps(trained, parameters)
        checks("trained grid within 1.5 ps of the dtc", error < 1.5, f"{error:.2f} ps")
        for record in steps_of(records):
            word = record["word"]
            if not checks(f"{word} locks", "error" not in record, record.get("error", "")):
                continue
            checks(f"grid held at {word}", record["grid"] == record["grid_at_lock"],
                   f"{record['grid']} against {record['grid_at_lock']} at lock")

    @case
    async def model_cold_to_hot(dut, checks):
        """R1: a grid trained with the dtc's gain at -40 C, run with it at 125 C: lms's gain takes up
        the ratio at 24.5025, where the grid is held and every edge is a wrap, and keeps it at 24.005."""
        parameters, middles = typical_loop()
        cold = 1 + DTC_GAIN_PER_KELVIN * (-40 - 27)
        hot = 1 + DTC_GAIN_PER_KELVIN * (125 - 27)
        steps = [Step(24.5025, settle=1500, dtc_scale=hot), Step(24.005, record=2000, dtc_scale=hot)]
        records = await around_model(dut, Case("cold to hot", parameters, middles, steps, train_scale=cold))
        for record in steps_of(records):
            if not checks(f"{record['word']} locks", "error" not in record, record.get("error", "")):
                continue
            gain = record["gain"] / 65536
            checks(f"gain at {record['word']} within 1 % of {cold / hot:.4f}", abs(gain / (cold / hot) - 1) < 0.01,
                   f"gain {gain:.4f}")
            checks(f"grid held at {record['word']}", record["grid"] == record["grid_at_lock"],
                   f"{record['grid']} against {record['grid_at_lock']} at lock")



# ---- runner ----

def run(folder, cases=None, count_scale=None):
    """Build the logic, run CASES (all by default) and return the records of each case."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.jsonl"
    results.unlink(missing_ok=True)
    (folder / "results.xml").unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=folder / "build", build_args=["-g2012"],
                 timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    # cocotb passes this process's sys.path to the simulator, which imports this file as "logic"
    for path in (ROOT, ROOT / "benches"):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    environment = {RESULTS: str(results)}
    if count_scale is not None:
        environment[COUNT_SCALE] = str(count_scale)
    try:
        runner.test(test_module="logic", hdl_toplevel=TOP, build_dir=folder / "build", test_dir=folder,
                    testcase=cases, seed=1, extra_env=environment, log_file=folder / "sim.log",
                    results_xml=str(folder / "results.xml"))
    except SystemExit:
        # The runner exits when a case fails; the records carry the misses
        pass
    if not results.exists():
        raise RuntimeError(f"the logic bench wrote no results, see {folder / 'sim.log'}")
    records = [json.loads(line) for line in results.read_text().splitlines()]
    return with_cocotb_failures(records, failed_cases(folder / "results.xml"))


def failed_cases(path):
    """Names of the cases that cocotb's results file marks failed or errored."""
    import xml.etree.ElementTree as ElementTree

    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuntimeError(f"cocotb's results {path} cannot be read: {error}") from None
    cases = root.findall(".//testcase")
    if not cases:
        raise RuntimeError(f"cocotb's results {path} hold no case")
    return [case.get("name") for case in cases if case.find("failure") is not None or case.find("error") is not None]


def with_cocotb_failures(records, failed):
    """A case that cocotb failed after its checks had all passed (a task error at its end, for
    example) gets a miss of its own."""
    records = [dict(record) for record in records]
    for name in failed:
        mine = [record for record in records if record["case"] == name]
        if mine and not any(record["misses"] for record in mine):
            mine[-1]["misses"] = ["failed in cocotb after its checks"]
    return records


def listed(miss):
    return miss.split(": ")[0] in LISTED_MISSES


def figures(records, cases):
    """failures and unknown_outputs; a case that wrote no record, or a record without a single
    check, counts as a failure. A miss named in LISTED_MISSES is kept out of failures and
    counted by listed_misses."""
    done = {record["case"] for record in records}
    missing = [name for name in cases if name not in done]
    empty = sum(record["checks"] < 1 for record in records)
    failures = sum(not listed(miss) for record in records for miss in record["misses"]) + len(missing) + empty
    unknown = sum(record["unknown"] for record in records)
    return failures, unknown, missing


def listed_misses(records):
    return sum(listed(miss) for record in records for miss in record["misses"])


def case_names():
    text = Path(__file__).read_text()
    names = []
    lines = text.splitlines()
    for index, line in enumerate(lines[:-1]):
        if line.strip() == "@case":
            names.append(lines[index + 1].split("def ")[1].split("(")[0])
    return names


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    names = case_names()
    records = run(folder)
    failures, unknown, missing = figures(records, names)
    for record in records:
        print(f"case {record['case']}: {record['checks']} checks, {len(record['misses'])} missed")
        for miss in record["misses"]:
            print(f"  miss: {miss}")
    for name in missing:
        print(f"case {name}: no record")
    print(f"listed_misses = {listed_misses(records)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
