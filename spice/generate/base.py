"""Device lines for the divider netlists."""

Z1, Z2, WMIN = 0.34, 0.38, 0.15


def geometry(w, ng):
    wf = max(w / ng, WMIN)
    if ng % 2:
        a = wf * (Z1 + (ng - 1) / 2 * Z2)
        p = 2 * (wf * ((ng - 1) / 2 + 1) + Z1 + (ng - 1) / 2 * Z2)
        return a, a, p, p
    as_ = wf * (2 * Z1 + max(0, (ng - 2) / 2) * Z2)
    ad = wf * Z2 / 2 * ng
    ps = 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * Z1 + max(ng - 2, 0) / 2 * Z2)
    pd = (wf + Z2) * ng
    return ad, as_, pd, ps


def mos(name, kind, d, g, s, b, w, l, ng=1, why=""):
    ad, as_, pd, ps = geometry(w, ng)
    line = (f"x{name} {d} {g} {s} {b} sg13_lv_{kind}mos w={w:g}u l={l:g}u ng={ng} "
            f"ad={ad:.4g}p as={as_:.4g}p pd={pd:.4g}u ps={ps:.4g}u")
    return line + (f"  ; {why}" if why else "")


def res(name, a, b, ohms, why="", w=0.5):
    l = round((ohms - 70 / w) * w / 254, 2)
    line = f"x{name} {a} {b} vss rppd w={w:g}u l={l:g}u b=0 m=1"
    return line + (f"  ; {why}" if why else "")


class Net:
    def __init__(self):
        self.lines = []
        self.count = {}

    def add(self, text, kind=None):
        self.lines.append(text)
        if kind:
            self.count[kind] = self.count.get(kind, 0) + 1

    def m(self, *args, **kw):
        self.add(mos(*args, **kw), "mos")

    def r(self, *args, **kw):
        self.add(res(*args, **kw), "res")


