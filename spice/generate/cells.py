"""Shared transistor helpers for the divider netlists."""
from base import mos

WN, WP = 0.5, 0.75      # logic devices
WTN, WTP = 0.5, 0.75    # transmission gates
WKN, WKP = 0.3, 0.45    # clocked feedback


def inv(n, name, a, y, wn=WN, wp=WP, why="logic size"):
    n.m(f"{name}n", "n", y, a, "vss", "vss", wn, 0.13, why=why)
    n.m(f"{name}p", "p", y, a, "vdd", "vdd", wp, 0.13, why="1.5x the n device for even edges")


def nand2(n, name, a, b, y, wn=0.7, wp=WP):
    n.m(f"{name}na", "n", y, a, f"{name}_x", "vss", wn, 0.13, why="series pair, wider than an inverter")
    n.m(f"{name}nb", "n", f"{name}_x", b, "vss", "vss", wn, 0.13, why="series pair")
    n.m(f"{name}pa", "p", y, a, "vdd", "vdd", wp, 0.13, why="logic size")
    n.m(f"{name}pb", "p", y, b, "vdd", "vdd", wp, 0.13, why="logic size")


def nor2(n, name, a, b, y, wn=WN, wp=1.0):
    n.m(f"{name}na", "n", y, a, "vss", "vss", wn, 0.13, why="logic size")
    n.m(f"{name}nb", "n", y, b, "vss", "vss", wn, 0.13, why="logic size")
    n.m(f"{name}pa", "p", y, a, f"{name}_x", "vdd", wp, 0.13, why="series pair, twice an inverter")
    n.m(f"{name}pb", "p", f"{name}_x", b, "vdd", "vdd", wp, 0.13, why="series pair")


def tgate(n, name, a, y, on, onb):
    n.m(f"{name}n", "n", a, on, y, "vss", WTN, 0.13, why="pass gate, outdrives the clocked feedback")
    n.m(f"{name}p", "p", a, onb, y, "vdd", WTP, 0.13, why="pass gate")


def cinv(n, name, a, y, on, onb):
    """Clocked inverter driving y from a while on is high."""
    n.m(f"{name}n1", "n", y, on, f"{name}_n", "vss", WKN, 0.13, why="small feedback, only holds the node")
    n.m(f"{name}n2", "n", f"{name}_n", a, "vss", "vss", WKN, 0.13, why="small feedback")
    n.m(f"{name}p1", "p", y, onb, f"{name}_p", "vdd", WKP, 0.13, why="small feedback")
    n.m(f"{name}p2", "p", f"{name}_p", a, "vdd", "vdd", WKP, 0.13, why="small feedback")


def dff(n, name, d, c, cb, q, rst, rstb, why=None):
    """Rising-edge master-slave flip-flop, cleared by rst (rstb its complement).

    Master node m follows d while c is low; the slave node s holds the complement of q."""
    if why:
        n.add(f"* {why}")
    tgate(n, f"{name}tm", d, f"{name}_m", cb, c)
    nand2(n, f"{name}gm", f"{name}_m", rstb, f"{name}_mb")
    cinv(n, f"{name}fm", f"{name}_mb", f"{name}_m", c, cb)
    tgate(n, f"{name}ts", f"{name}_mb", f"{name}_s", c, cb)
    nor2(n, f"{name}gs", f"{name}_s", rst, q)
    cinv(n, f"{name}fs", q, f"{name}_s", cb, c)


def aoi21(n, name, a1, a2, b, y, wn=0.7, wp=1.0):
    """y = not(a1 and a2 or b)."""
    n.m(f"{name}n1", "n", y, a1, f"{name}_x", "vss", wn, 0.13, why="series pair")
    n.m(f"{name}n2", "n", f"{name}_x", a2, "vss", "vss", wn, 0.13, why="series pair")
    n.m(f"{name}n3", "n", y, b, "vss", "vss", WN, 0.13, why="logic size")
    n.m(f"{name}p1", "p", y, b, f"{name}_y", "vdd", wp, 0.13, why="series with the parallel pair")
    n.m(f"{name}p2", "p", f"{name}_y", a1, "vdd", "vdd", wp, 0.13, why="parallel pair")
    n.m(f"{name}p3", "p", f"{name}_y", a2, "vdd", "vdd", wp, 0.13, why="parallel pair")


def latch_low(n, name, d, c, cb, q, rst, rstb):
    """Latch open while c is low; q is cleared by rst."""
    tgate(n, f"{name}t", d, f"{name}_m", cb, c)
    nand2(n, f"{name}g", f"{name}_m", rstb, f"{name}_mb")
    cinv(n, f"{name}f", f"{name}_mb", f"{name}_m", c, cb)
    inv(n, f"{name}o", f"{name}_mb", q)
