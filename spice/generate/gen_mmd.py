"""Write spice/mmd.spice (flat netlist of the divider)."""
from pathlib import Path

from base import Net
from cells import inv, nand2, nor2, dff, aoi21, latch_low

AMP_TAIL_W, AMP_PAIR_W, AMP_LOAD, AMP_TOP = 144, 24, 700, 60

def latch(n, name, ck_track, ck_hold, q, qb, inputs, size, comment=None):
    """CML latch; inputs either ('diff', d, db) or ('nor', [gates], series) pulling q low."""
    tail_w, pair_w, track_w, hold_w, r_ohm, tail_why = size
    if comment:
        n.add(f"* {comment}")
    n.m(f"{name}t", "n", f"{name}_tail", "ibias", "vss", "vss", tail_w, 0.5, ng=max(1, round(tail_w / 4)), why=tail_why)
    n.m(f"{name}ct", "n", f"{name}_ts", ck_track, f"{name}_tail", "vss", pair_w, 0.13,
        why="wide clock pair keeps the tail above 0.15 V at the slow corner")
    n.m(f"{name}ch", "n", f"{name}_hs", ck_hold, f"{name}_tail", "vss", pair_w, 0.13, why="as the other clock device")
    if inputs[0] == "diff":
        _, d, db = inputs
        n.m(f"{name}d", "n", qb, d, f"{name}_ts", "vss", track_w, 0.13, why="switches the tail on 0.3 V of input")
        n.m(f"{name}db", "n", q, db, f"{name}_ts", "vss", track_w, 0.13, why="matches the other input")
    else:
        _, gates, series = inputs
        for index, gate in enumerate(gates):
            n.m(f"{name}i{index}", "n", q, gate, f"{name}_ts", "vss", track_w, 0.13,
                why="input of the nor, compared with vref")
        n.m(f"{name}rf", "n", qb, "vref", f"{name}_ts", "vss", 2 * track_w, 0.13,
            why="2x an input: carries the tail from the low vref without starving the clock pair")
    n.m(f"{name}h", "n", q, qb, f"{name}_hs", "vss", hold_w, 0.13, why="loop gain about 3 while holding")
    n.m(f"{name}hb", "n", qb, q, f"{name}_hs", "vss", hold_w, 0.13, why="matches the other hold device")
    n.r(f"{name}l", "vdd", q, r_ohm, why=f"{r_ohm / 1000:g} kOhm, 0.6 V swing")
    n.r(f"{name}lb", "vdd", qb, r_ohm, why="matches the other load")


def wire(n, net, farads):
    n.add("* wire")
    n.add(f"cw_{net} {net} vss {farads}")


def build():
    n = Net()
    s0 = (40, 5, 3, 3, 2400, "5x the bias diode, 250 uA")
    s1 = (24, 5, 2.5, 2.5, 4000, "3x the bias diode, 150 uA")

    n.add("* bias and reference")
    n.m("bd", "n", "ibias", "ibias", "vss", "vss", 8, 0.5, ng=2, why="wide diode, so the tails saturate at 0.12 V")
    n.m("rfm", "n", "vref", "ibias", "vss", "vss", 4, 0.5, why="half the diode, 25 uA")
    n.r("rfr", "vdd", "vref", 8000, why="25 uA x 8 kOhm puts vref 0.2 V below vdd")
    n.add("xrfc vref vdd cap_cmim w=8u l=8u m=1  ; 100 fF holds vref against kickback")
    n.count["cap"] = 1

    n.add("")
    n.add("* input coupling")
    n.add("xcip inp ainp cap_cmim w=16u l=16u m=1  ; 380 fF against about 15 fF of amplifier gates")
    n.add("xcin inn ainn cap_cmim w=16u l=16u m=1  ; matches the other side")
    n.count["cap"] += 2
    n.r("rip", "ainp", "vcm", 20000, why="20 kOhm with 380 fF, corner near 20 MHz")
    n.r("rin", "ainn", "vcm", 20000, why="matches the other side")
    wire(n, "ainp", "2f")
    wire(n, "ainn", "2f")

    n.add("")
    n.add("* input amplifier")
    n.add("* The ring gives cell 0 about 0.06 V a side, too little to steer its clock pairs, so one")
    n.add("* resistively loaded pair raises it about 2.5 times. Each input drives the output of its")
    n.add("* own phase through the inversion, so ck0p still follows inp.")
    n.m("pat", "n", "pa_tail", "ibias", "vss", "vss", AMP_TAIL_W, 0.5, ng=round(AMP_TAIL_W / 4),
        why=f"{AMP_TAIL_W / 8:g}x the bias diode, {AMP_TAIL_W / 8 * 50:g} uA")
    n.m("paa", "n", "ck0n", "ainp", "pa_tail", "vss", AMP_PAIR_W, 0.13, ng=6,
        why="wide, so the overdrive and the gm needed stay within 900 uA")
    n.m("pab", "n", "ck0p", "ainn", "pa_tail", "vss", AMP_PAIR_W, 0.13, ng=6, why="matches the other side")
    n.r("pal", "pa_top", "ck0p", AMP_LOAD, w=1, why="gain about 2.5, pole near 4.1 GHz on about 55 fF")
    n.r("palb", "pa_top", "ck0n", AMP_LOAD, w=1, why="matches the other load")
    n.r("pac", "vdd", "pa_top", AMP_TOP, w=10,
        why="clock common mode of cell 0 near 0.86 V. From 0.9 V cell 0 runs free at 1.6 GHz")
    wire(n, "ck0p", "3f")
    wire(n, "ck0n", "3f")

    n.add("")
    n.add("* cell 0, clocked by the input")
    latch(n, "m0a", "ck0n", "ck0p", "d1_0", "d1b_0", ("nor", ["q1_0", "q2g_0", "sync"], []), s0,
          "q1 master, d = nor(q1, q2g, sync)")
    latch(n, "s0a", "ck0p", "ck0n", "q1_0", "q1b_0", ("diff", "d1_0", "d1b_0"), s0, "q1 slave")
    latch(n, "m0b", "ck0n", "ck0p", "d2_0", "d2b_0", ("nor", ["q1b_0", "g0b"], []), s0,
          "q2g master, d = q1 and g0")
    latch(n, "s0b", "ck0p", "ck0n", "q2g_0", "q2gb_0", ("diff", "d2_0", "d2b_0"), s0, "q2g slave")
    wire(n, "q1_0", "2f")
    wire(n, "q1b_0", "2f")

    n.add("")
    n.add("* level shift to the clock of cell 1")
    n.m("lst", "n", "ls_tail", "ibias", "vss", "vss", 32, 0.5, ng=8, why="4x the bias diode, 200 uA")
    n.m("lsa", "n", "ck1n", "q1_0", "ls_tail", "vss", 4, 0.13, why="switches 200 uA on the 0.6 V swing of cell 0")
    n.m("lsb", "n", "ck1p", "q1b_0", "ls_tail", "vss", 4, 0.13, why="matches the other side")
    n.r("lsl", "ls_top", "ck1p", 2000, why="0.4 V swing into ten clock gates")
    n.r("lslb", "ls_top", "ck1n", 2000, why="matches the other load")
    n.r("lsc", "vdd", "ls_top", 800,
        why="clock high level 0.16 V below vdd, as high as the clock pairs allow at the slow corner")
    wire(n, "ck1p", "4f")
    wire(n, "ck1n", "4f")

    n.add("")
    n.add("* cell 1")
    latch(n, "m1a", "ck1n", "ck1p", "d1_1", "d1b_1", ("nor", ["q1_1", "q2g_1"], []), s1,
          "q1 master, d = nor(q1, q2g)")
    latch(n, "s1a", "ck1p", "ck1n", "q1_1", "q1b_1", ("diff", "d1_1", "d1b_1"), s1, "q1 slave")
    n.m("s1az", "n", "q1_1", "sync", "vss", "vss", 1, 0.13,
        why="sync clears the slaves while ck1 stands low; 1 um outdraws the 150 uA hold pair")
    latch(n, "m1b", "ck1n", "ck1p", "d2_1", "d2b_1", ("nor", ["q1b_1", "g1b"], []), s1,
          "q2g master, d = q1 and r2 and p1")
    latch(n, "s1b", "ck1p", "ck1n", "q2g_1", "q2gb_1", ("diff", "d2_1", "d2b_1"), s1, "q2g slave")
    n.m("s1bz", "n", "q2g_1", "sync", "vss", "vss", 1, 0.13, why="as the other clear")
    latch(n, "m1c", "ck1n", "ck1p", "g0", "g0b", ("nor", ["q1b_1", "g0pb"], []), s1,
          "g0 = q1 and r2 and p0, the swallow of cell 0. A lone latch: it holds while ck1 is high, so\n"
          "* cell 0 sees it a half period of ck1 before a slave would pass it on.")
    wire(n, "g0", "3f")
    wire(n, "g0b", "3f")
    wire(n, "q1_1", "2f")
    wire(n, "q1b_1", "2f")

    n.add("")
    n.add("* CML to CMOS")
    n.m("cvt", "n", "cv_tail", "ibias", "vss", "vss", 8, 0.5, ng=2, why="as the bias diode, 50 uA")
    n.m("cva", "n", "cv_m", "q1_1", "cv_tail", "vss", 2, 0.13, why="switches 50 uA on the 0.6 V swing")
    n.m("cvb", "n", "cv_o", "q1b_1", "cv_tail", "vss", 2, 0.13, why="matches the other side")
    n.m("cvma", "p", "cv_m", "cv_m", "vdd", "vdd", 1, 0.13, why="mirror load, 50 uA near 0.5 V")
    n.m("cvmb", "p", "cv_o", "cv_m", "vdd", "vdd", 1, 0.13, why="matches the mirror diode")
    n.m("cvin", "n", "ck2b", "cv_o", "vss", "vss", 0.5, 0.13, why="threshold near the middle of the amplifier swing")
    n.m("cvip", "p", "ck2b", "cv_o", "vdd", "vdd", 1, 0.13, why="with the n device, threshold near 0.55 V")
    n.m("ck2n", "n", "ck2", "ck2b", "vss", "vss", 1, 0.13, why="drives the clocks of cell 2")
    n.m("ck2p", "p", "ck2", "ck2b", "vdd", "vdd", 1.5, 0.13, why="balanced edges")
    n.m("d4n", "n", "div4", "ck2b", "vss", "vss", 1, 0.13, why="own driver so that fcnt does not load ck2")
    n.m("d4p", "p", "div4", "ck2b", "vdd", "vdd", 1.5, 0.13, why="balanced edges")
    wire(n, "ck2", "3f")
    wire(n, "ck2b", "3f")
    wire(n, "div4", "8f")

    n.add("")
    n.add("* CMOS cells")
    inv(n, "rsi", "sync", "rstb", why="complement of the clear")
    inv(n, "exi", "ext", "extb", why="logic size")

    n.add("")
    n.add("* cell 2")
    aoi21(n, "g21", "r_2", "p2", "q1_2", "d1_2")
    dff(n, "f21", "d1_2", "ck2", "ck2b", "q1_2", "sync", "rstb")
    inv(n, "f21i", "q1_2", "q1b_2", wn=0.7, wp=1.0, why="complement clock of cell 3")
    nor2(n, "g22", "q1b_2", "r3b", "dr_2")
    dff(n, "f22", "dr_2", "ck2", "ck2b", "r_2", "sync", "rstb")
    n.add("* r2 again as a latch open while ck2 is low: cell 1 then sees it a half period of ck2")
    n.add("* early, where the flip-flop output leaves little margin at the slow corner")
    latch_low(n, "l22", "dr_2", "ck2", "ck2b", "r2l", "sync", "rstb")
    nand2(n, "g1", "r2l", "p1", "g1b")
    nand2(n, "g0", "r2l", "p0", "g0pb")
    wire(n, "q1_2", "3f")
    wire(n, "q1b_2", "3f")

    n.add("")
    n.add("* cell 3")
    aoi21(n, "g31", "r_3", "p3", "q1_3", "d1_3")
    dff(n, "f31", "d1_3", "q1_2", "q1b_2", "q1_3", "sync", "rstb")
    inv(n, "f31i", "q1_3", "q1b_3", why="logic size")
    nor2(n, "g32", "q1b_3", "x", "dr_3")
    dff(n, "f32", "dr_3", "q1_2", "q1b_2", "r_3", "sync", "rstb")
    inv(n, "f32i", "r_3", "r3b", why="logic size")

    n.add("")
    n.add("* range extension, clocked as q1 of cell 3 falls")
    nor2(n, "g33", "extb", "x", "dx")
    dff(n, "f33", "dx", "q1b_3", "q1_3", "x", "sync", "rstb")

    n.add("")
    n.add("* the first pulse after sync is blanked")
    dff(n, "f34", "vdd", "r3b", "r_3", "b", "sync", "rstb")
    nand2(n, "g34", "r_3", "b", "divb")
    inv(n, "g35", "divb", "div", wn=1.5, wp=2.2, why="drives the dtc input and the logic")
    wire(n, "div", "10f")
    return n


def write(path):
    n = build()
    head = [
        "* mmd: 2/3-cell divider chain with range extension, moduli 16 to 32",
        "* Written by spice/generate/gen_mmd.py: change the generator, then run it.",
        ".subckt mmd vdd vss inp inn vcm p0 p1 p2 p3 p4 ext sync ibias div div4",
        "* p4 is implied by ext over 16 to 32 (N = 32 ext + 16 p4 + ...) and is left unconnected.",
        "* After sync falls, the first rising edge of div comes N + 8 input cycles after the first (or,",
        "* within setup, the second) input rising edge that follows, plus the chain latency that",
        "* mmd_timing() measures, about 1.0 ns at typical. The 8 cycles are the blanked first pulse.",
        "",
    ]
    text = "\n".join(head + n.lines + [".ends mmd", ""])
    Path(path).write_text(text)
    return n.count


if __name__ == "__main__":
    import sys
    print(write(sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).resolve().parent.parent / "mmd.spice")))
