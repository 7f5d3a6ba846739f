"""Write spice/fcnt.spice."""
from pathlib import Path
from base import Net
from cells import inv, nand2, nor2, dff


def build():
    n = Net()
    n.add("* input buffer")
    inv(n, "ib1", "in", "inb", wn=0.5, wp=0.75, why="one light load on div4")
    inv(n, "ib2", "inb", "ini", wn=0.7, wp=1.0, why="drives the gate flip-flop")

    n.add("")
    n.add("* gate taken in on the falling edge of in, so it opens and closes while in is low")
    dff(n, "fg", "gate", "inb", "ini", "gs", "vss", "vdd")
    inv(n, "gsi", "gs", "gsb", why="logic size")
    nand2(n, "gr", "gate", "gsb", "rstb")
    inv(n, "gri", "rstb", "rst", wn=1.0, wp=1.5, why="drives the clear of ten stages")
    nor2(n, "gc", "inb", "gsb", "c0", wn=0.7, wp=1.4)
    inv(n, "gci", "c0", "c0b", wn=0.7, wp=1.0, why="complement clock of bit 0")

    previous = ("c0", "c0b")
    for bit in range(10):
        n.add("")
        n.add(f"* bit {bit}")
        dff(n, f"b{bit}", f"qb{bit}", previous[0], previous[1], f"q{bit}", "rst", "rstb")
        inv(n, f"b{bit}i", f"q{bit}", f"qb{bit}", why="complement for the next clock and the toggle")
        n.add("* wire")
        n.add(f"cw_q{bit} q{bit} vss 3f")
        previous = (f"qb{bit}", f"q{bit}")
    return n


def write(path):
    n = build()
    head = ["* fcnt: ten-bit ripple counter of in while gate is high",
            "* Written by spice/generate/gen_fcnt.py: change the generator, then run it.",
            ".subckt fcnt vdd vss in gate q0 q1 q2 q3 q4 q5 q6 q7 q8 q9"]
    Path(path).write_text("\n".join(head + n.lines + [".ends fcnt", ""]))
    return n.count


if __name__ == "__main__":
    import sys
    print(write(sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).resolve().parent.parent / "fcnt.spice")))
