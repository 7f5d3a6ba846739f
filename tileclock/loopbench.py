"""Relock and spur of the model bench: the loop model around the logic with this corner's blocks."""

import numpy as np

from loopmodel import Dtc, LoopParameters, Pump, Ring, Sampler
from loopmodel.closed import VMID
from tileclock import dtcbits, loop, rtlloop
from tileclock.rtlloop import Case, Step

RECORD = 2000           # a whole number of residue periods of every word below
SETTLE = 300
SAMPLER_OFFSET = 5e-12  # DR2

# Steps across the range both ways, then words 0.001 to 0.1 from an integer on either side,
# alternating between the ends of the range so that each write is a long step too
RELOCK_WORDS = (16.0, 31.0, 16.0)
NEAR_INTEGER = (30.999, 16.001, 29.998, 17.002, 28.995, 18.005, 27.99, 19.01, 26.98, 20.02, 25.95, 21.05, 24.9,
                22.1, 24.005)
OFFSET_WORDS = (30.7, 24.005, 16.001, 30.995)
HOT_WORDS = (24.005, 30.995, 16.003)
# R7's histories: the integer word, the dtc's temperature end there before and after the change,
# and the held word that follows
R7_HISTORIES = ((24.0, "cold", "hot", 24.005), (24.0, "hot", "cold", 24.5025), (24.0, "cold", "hot", 24.5025),
                (24.0, "hot", "cold", 24.005), (31.0, "cold", "hot", 30.995), (31.0, "hot", "cold", 30.995),
                (16.0, "cold", "hot", 16.003), (16.0, "hot", "cold", 16.003))
R7_ROWS = {24.0: "r7", 31.0: "r7_top", 16.0: "r7_bottom"}
R7_CASE = "R7 warmed at an integer word"
CASE_KEYS = {"main": "main", "sampler +5 ps": "plus5", "sampler -5 ps": "minus5", "R1 trained at -40 C": "r1",
             R7_CASE: "r7"}


def parameters(curves, icp, pump, filt, delays, offset=0.0):
    balance = float(np.mean([measured[1] for measured in pump.values()]))
    return LoopParameters(ring=Ring(dict(curves)), pump=Pump(dict(icp), [VMID], [balance]), filter=filt,
                          dtc=Dtc(np.arange(len(delays)), delays), sampler=Sampler(offset=offset))


def cases(curves, middles, icp, pump, filt, delays, tc, temperature):
    """The cases of the sweep: the main one, DR2's sampler offsets, and R1's grid trained cold and run hot."""
    bands = rtlloop.middle_map(middles)
    nominal = parameters(curves, icp, pump, filt, delays)
    main = [Step(word, note="relock") for word in RELOCK_WORDS]
    main += [Step(word, RECORD, SETTLE, note="near integer") for word in NEAR_INTEGER]
    main += [Step(30.7, RECORD, SETTLE, note="DR2 word"),
             Step(30.88, 0, SETTLE, note="DR5 before"), Step(16.3, RECORD, SETTLE, note="DR5 after 30.88"),
             Step(24.5025, RECORD, SETTLE, note="R2 dwell"), Step(24.01, RECORD, SETTLE, note="R2 after the dwell")]
    result = [Case("main", nominal, bands, main)]
    for sign, name in ((1, "sampler +5 ps"), (-1, "sampler -5 ps")):
        shifted = parameters(curves, icp, pump, filt, delays, sign * SAMPLER_OFFSET)
        result.append(Case(name, shifted, bands, [Step(word, RECORD, SETTLE, note="DR2") for word in OFFSET_WORDS]))
    cold = 1 + tc * (dtcbits.COLD - temperature)
    hot = 1 + tc * (dtcbits.HOT - temperature)
    warm = [Step(24.5025, 0, 1500, dtc_scale=hot, note="R1 gain tracks at 125 C")]
    warm += [Step(word, RECORD, SETTLE, dtc_scale=hot, note="R1 at 125 C") for word in HOT_WORDS]
    result.append(Case("R1 trained at -40 C", nominal, bands, warm, train_scale=cold))

    # R7: the die changes temperature at an integer word, where the residue never wraps, and the
    # loop then moves to a held word; both ends, both ways, each after its own dwell at the
    # integer word: 24.0, then the ends of the range, 31.0 and 16.0
    ends = {"cold": cold, "hot": hot}
    history = []
    for integer, before, after, word in R7_HISTORIES:
        history += [Step(integer, 0, 1000, dtc_scale=ends[before], note=f"R7 integer word {integer:g}"),
                    Step(integer, 0, 2000, dtc_scale=ends[after], note=f"R7 the die's temperature changes at {integer:g}",
                         write=False),
                    Step(word, 0, 1500, dtc_scale=ends[after], note=f"R7 after the change at {integer:g}")]
    result.append(Case(R7_CASE, nominal, bands, history, train_scale=cold))
    return result


def r7_integer(record):
    """The integer word of the R7 history that RECORD belongs to."""
    return float(record["note"].split()[-1])


def report(curves, middles, icp, pump, filt, folder):
    """Measure the dtc, run every case and print the relock and spur figures with what was swept.
    Returns the delay of every dtc code and the records of every step."""
    started = loop.cpu_seconds()
    every, misfit, tc, temperature = dtcbits.at_corner(folder / "dtc")
    dtc_seconds = loop.cpu_seconds() - started
    run = cases(curves, middles, icp, pump, filt, every, tc, temperature)
    records = rtlloop.run(run, folder / "loop")
    steps = [record for record in records
             if "word" in record and record.get("note") != "trained" and record.get("written", True)]
    spurs = [record for record in steps if "spur_dbc" in record]
    trained = [record for record in records if record.get("note") == "trained"]

    previous = {}
    for record in records:
        if "word" in record:
            record["from"] = previous.get(record["case"])
            previous[record["case"]] = record["word"]

    def relock(record):
        return record.get("relock_us") or rtlloop.RUN_LIMIT * 1e6

    def lock_time(record):
        return record.get("lock_us") or rtlloop.RUN_LIMIT * 1e6

    # relock over the main case's steps; the sampler offset cases run with a grid learned off the
    # dtc on purpose, and their spurs show in the frequency, so they are printed apart. R1's steps,
    # a grid trained cold and run hot, and R7's, the die's temperature changed at an integer word,
    # have rows of their own.
    relocks = [record for record in steps if record["case"] == "main"]
    others = [record for record in steps if record["case"] not in ("main", R7_CASE)]
    worst_relock = max(relocks, key=relock)
    worst_lock = max(relocks, key=lock_time)
    worst_other = max(others, key=relock)
    r1 = [record for record in steps if record["case"] == "R1 trained at -40 C"]
    worst_r1 = max(r1, key=relock)
    r7 = {name: [record for record in steps if record["case"] == R7_CASE and R7_ROWS[r7_integer(record)] == name]
          for name in R7_ROWS.values()}
    failed = [record for record in relocks if record.get("relock_us") is None]
    worst_spur = max(spurs, key=lambda record: record["spur_dbc"])
    costs = [record for record in records if record.get("note") == "costs"]

    print(f"relock_us = {relock(worst_relock):.4f}")
    print(f"relock_from_word = {worst_relock['from']:.4f}")
    print(f"relock_to_word = {worst_relock['word']:.4f}")
    print(f"relock_steps = {len(relocks)}")
    print(f"relock_failed = {len(failed)}")
    print(f"lock_us = {lock_time(worst_lock):.4f}")
    print(f"lock_to_word = {worst_lock['word']:.4f}")
    print(f"relock_offset_cases_us = {relock(worst_other):.4f}")
    print(f"relock_offset_cases_word = {worst_other['word']:.4f}")
    print(f"relock_r1_us = {relock(worst_r1):.4f}")
    print(f"relock_r1_from_word = {worst_r1['from']:.4f}")
    print(f"relock_r1_to_word = {worst_r1['word']:.4f}")
    print(f"relock_r1_steps = {len(r1)}")
    for name, group in r7.items():
        worst_r7 = max(group, key=relock)
        print(f"relock_{name}_us = {relock(worst_r7):.4f}")
        print(f"relock_{name}_from_word = {worst_r7['from']:.4f}")
        print(f"relock_{name}_to_word = {worst_r7['word']:.4f}")
        print(f"relock_{name}_steps = {len(group)}")
        print(f"relock_{name}_failed = {sum(1 for record in group if record.get('relock_us') is None)}")
    print(f"spur_dbc = {worst_spur['spur_dbc']:.4f}")
    print(f"spur_word = {worst_spur['word']:.4f}")
    print(f"spur_offset_khz = {worst_spur['spur_offset_hz'] / 1e3:.4f}")
    print(f"spur_words = {len(spurs)}")
    print(f"spur_case = {worst_spur['case'].replace(' ', '_')}")
    for record in trained:
        key = CASE_KEYS[record["case"]]
        failed_here = max(step.get("cal_fail", 0) for step in records if step["case"] == record["case"])
        print(f"lms_{key}_bal = {record['bal']}")
        print(f"lms_{key}_cal_fail = {failed_here}")
    print(f"loop_vctrl_outside_v = {max(record.get('outside_v', 0.0) for record in steps):.4f}")
    print(f"loop_slips = {max(record.get('slips', 0) for record in steps)}")
    print(f"dtc_compose_misfit_ps = {misfit * 1e12:.4f}")
    print(f"dtc_full_scale_ps = {(every[-1] - every[0]) * 1e12:.4f}")
    print(f"dtc_gain_tc_ppm_k = {tc * 1e6:.4f}")
    print(f"loop_edges = {sum(record['edges'] for record in costs)}")
    print(f"loop_model_cpu_s = {sum(record['model_s'] for record in costs):.1f}")
    print(f"loop_sim_cpu_s = {sum(record['cpu_s'] for record in costs):.1f}")
    print(f"dtc_cpu_s = {dtc_seconds:.1f}")
    print(f"loop_cpu_s = {loop.cpu_seconds() - started:.1f}")
    print("loop swept: after training at 16.37, relock over " + ", ".join(f"{word:g}" for word in RELOCK_WORDS)
          + f" and every word below; spur over {RECORD} REF cycles after {SETTLE} more than lock at "
          + ", ".join(f"{word:g}" for word in NEAR_INTEGER) + ", 30.7, 30.88 then 16.3 (DR5), the dwell at 24.5025 "
          f"then 24.01 (R2); sampler offsets of +-5 ps at " + ", ".join(f"{word:g}" for word in OFFSET_WORDS)
          + f" (DR2); grid trained with the dtc gain at -40 C, then run with it at 125 C at 24.5025 "
          f"for 1500 cycles and at " + ", ".join(f"{word:g}" for word in HOT_WORDS) + " (R1); trained cold, "
          "24.0, the dtc turned to the other end at 24.0, then 24.005 or 24.5025, four times, and the same "
          "at 31.0 then 30.995 and at 16.0 then 16.003, twice each (R7)")

    with open(folder / "model_loop.txt", "w") as out:
        out.write("case  from  word  note  relock_us  spur_dbc  spur_offset_kHz  clk_error_ps  fb_mean_ps  fb_rms_ps"
                  "  band  slips  ofs  bal  gain  cal_fail  lock_us  error\n")
        for record in records:
            if "word" not in record:
                continue
            relock = record.get("relock_us")
            spur = record.get("spur_dbc")
            out.write(f"{record['case']}  {record.get('from')}  {record['word']:g}  {record.get('note', '')}  "
                      f"{'-' if relock is None else f'{relock:.3f}'}  {'-' if spur is None else f'{spur:.2f}'}  "
                      f"{record.get('spur_offset_hz', 0) / 1e3:.1f}  {record.get('clk_error_ps', 0):.3f}  "
                      f"{record.get('fb_mean_ps', 0):.3f}  {record.get('fb_rms_ps', 0):.3f}  {record.get('band', '-')}  "
                      f"{record.get('slips', '-')}  {record.get('ofs', '-')}  {record.get('bal', '-')}  "
                      f"{record.get('gain', '-')}  {record.get('cal_fail', '-')}  {record.get('lock_us', '-')}  "
                      f"{record.get('error', '')}\n")
    return every, records
