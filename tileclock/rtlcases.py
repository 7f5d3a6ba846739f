"""cocotb test module of the loop model around tileclock_ctrl: runs the cases that rtlloop.run hands over."""

import json
import os
import traceback

import cocotb
from cocotb.clock import Clock

from tileclock.rtlloop import REF_NS, RESULTS, run_case, setup_from_environment


@cocotb.test()
async def loop_cases(dut):
    cases = setup_from_environment()
    if os.environ.get("RTLLOOP_PROFILE"):
        import cProfile
        profile = cProfile.Profile()
        profile.enable()
    Clock(dut.ref_clk, REF_NS, unit="ns", impl="gpi").start(start_high=False)
    with open(os.environ[RESULTS], "a") as results:
        for case in cases:
            try:
                records = await run_case(dut, case)
            except Exception as error:  # recorded, so that the bench fails with the cause
                records = [{"case": case.name, "failed": f"{type(error).__name__}: {error}",
                            "trace": traceback.format_exc()}]
            for record in records:
                results.write(json.dumps(record) + "\n")
            results.flush()
    if os.environ.get("RTLLOOP_PROFILE"):
        profile.disable()
        profile.dump_stats(os.environ["RTLLOOP_PROFILE"])
