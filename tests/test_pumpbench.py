"""Decks and figures of the pump benches."""

import os
import re

import pytest

from tileclock import ngspice, pumpbench


def held_pump(up=100e-6, down=98e-6, leak=1e-9):
    """Currents into vctrl of every held instance: UP pushes in, DN pulls out, both over a leakage."""
    held = {}
    for vctrl in pumpbench.VCTRL:
        name = pumpbench.tag(vctrl)
        held.update({f"leak_{name}": leak, f"up_{name}": leak + up, f"dn_{name}": leak - down})
    held.update({"up_c0": 6.25e-6, "dn_c0": -6.0e-6, "up_c63": 400e-6, "dn_c63": -390e-6})
    return held


# decks

def test_static_points_hold_every_state_at_every_vctrl_and_code():
    points = pumpbench.static_points()
    names = [name for name, *_ in points]
    assert len(names) == len(set(names)) == 13
    for vctrl in pumpbench.VCTRL:
        states = {(up, down) for name, code, volts, up, down in points if volts == vctrl and code == pumpbench.CODE}
        assert states == {(0, 0), (1, 0), (0, 1)}
    assert ("up_c63", 63, pumpbench.MIDDLE, 1, 0) in points


def test_static_deck_drives_each_instance_in_its_state():
    deck = pumpbench.static_deck()
    lines = {line.split()[0]: line.split() for line in deck.splitlines() if line.startswith("x")}
    assert len(lines) == 13
    # ports: vdd, vss, up, upb, dn and dnb, then the six code bits
    assert lines["xup_v03"][3:7] == ["high", "low", "low", "high"]
    assert lines["xdn_v09"][3:7] == ["low", "high", "high", "low"]
    assert lines["xleak_v06"][3:7] == ["low", "high", "low", "high"]
    assert lines["xdn_c0"][7:13] == [f"icodec0_{k}" for k in range(6)]
    assert "vcodec63_5 icodec63_5 0 {1*vdd}" in deck


def test_one_sided_transient_holds_the_other_side_off():
    start = {"vctrl": 0.6}
    up = pumpbench.transient(0.6, (0.0,), start, "up")
    down = pumpbench.transient(0.6, (0.0,), start, "dn")
    assert re.search(r"^xcp vddc 0 up upb 0 vddp icode0", up, re.M)
    assert re.search(r"^xcp vddc 0 0 vddp dn dnb icode0", down, re.M)
    assert up.count("meas tran charge") == 1
    assert pumpbench.transient(0.6, pumpbench.DELAYS, start).count("meas tran charge") == 3
    assert re.search(r"^xcp vddc 0 0 vddp dn dnb icode0", pumpbench.settle_deck((0.6,), ("a.raw",), "dn"), re.M)


def test_settle_deck_clears_the_latches_and_keeps_the_span_ends():
    deck = pumpbench.settle_deck((0.3,), ("settle.raw",))
    first, middle, last = (end * pumpbench.PERIOD for end in pumpbench.spans())
    assert ".ic v(xpfd.rstb)=0" in deck
    assert re.search(rf"^tran 0.5n {last:.6e} {first - pumpbench.EDGE:.6e} 500p$", deck, re.M)
    assert "write settle.raw" in deck and "alter" not in deck
    # four corners of fb in every cycle and a point at each span end, every one in order
    times = [float(word) for word in re.search(r"pwl\((.*)\)", deck)[1].split()[0::2]]
    assert times == sorted(times)
    assert len(times) == 1 + 4 * pumpbench.SETTLE + 2
    assert f"{first:.6e} {{0*vdd}}" in deck and f"{middle:.6e} {{0*vdd}}" in deck
    assert times[-1] < last - 3e-9


def test_settle_deck_settles_each_vctrl_in_turn():
    deck = pumpbench.settle_deck((0.9, 0.3, 0.6), ("a.raw", "b.raw", "c.raw"))
    assert re.search(r"^vctrl vctrl 0 0.9$", deck, re.M)
    control = deck.split(".control")[1].splitlines()
    tran = [index for index, line in enumerate(control) if line.startswith("tran ")]
    assert len(tran) == 3
    assert control[tran[0] + 1] == "write a.raw"
    assert control[tran[1] - 2:tran[1] + 2] == ["alter vctrl dc=0.3", "option method=trap reltol=1e-3 trtol=7",
                                                control[tran[0]], "write b.raw"]
    assert control[tran[2] - 2] == "alter vctrl dc=0.6" and control[tran[2] + 1] == "write c.raw"
    assert control.index("set filetype=ascii") < tran[0]
    for vctrls, raws in (((), ()), ((0.3, 0.6), ("a.raw",))):
        with pytest.raises(ValueError):
            pumpbench.settle_deck(vctrls, raws)


def test_starts_reads_each_vctrl_from_its_own_file(tmp_path, monkeypatch):
    ends = [end * pumpbench.PERIOD for end in pumpbench.spans()]
    # a decays by half a span towards 0.4 V at vctrl 0.3 and towards 0.8 V at 0.9, b is still
    finals = {"v03": 0.4, "v09": 0.8}
    decks = []

    def fake(body, folder, name, title=None):
        decks.append(name)
        for tag, final in finals.items():
            raw_file(tmp_path / f"{name}_{tag}.raw", [(time, final - 0.04 * 0.5 ** k, 0.2, 0, 0) for k, time in enumerate(ends)])
        return ""

    monkeypatch.setattr(pumpbench, "run", fake)
    volts = pumpbench.starts(tmp_path, "pump", (0.9, 0.3))
    assert decks == ["pump_settle"]
    assert volts[0.3] == pytest.approx({"a": 0.4, "xcp.b": 0.2})
    assert volts[0.9] == pytest.approx({"a": 0.8, "xcp.b": 0.2})
    with pytest.raises(ngspice.SimulationError):
        pumpbench.starts(tmp_path, "pump", (0.3, 0.6))


def test_transient_starts_every_node_and_measures_after_the_tight_cycles():
    start = {f"n{k}": k / 10 for k in range(10)}
    deck = pumpbench.transient(0.9, pumpbench.DELAYS, start)
    assert deck.count(".ic ") == 2
    assert ".ic v(n0)=0 v(n1)=0.1" in deck
    assert "let start9 = v(n9)[0]" in deck
    begin = pumpbench.START - pumpbench.PERIOD / 2 + pumpbench.TIGHT * pumpbench.PERIOD
    assert f"charge0 integ i(vctrl) from={begin:.6e} to={begin + pumpbench.PERIOD:.6e}" in deck


# joining the two runs

def raw_file(path, points, names=("v(a)", "v(xcp.b)", "i(vctrl)", "v(n.xcp.xm1.nsg13_lv_nmos#gp)")):
    """ASCII raw file of a transient: time and NAMES at each of POINTS (tuples, time first)."""
    lines = ["Title: * t", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(points)}", "Variables:", "\t0\ttime\ttime"]
    for index, name in enumerate(names, 1):
        lines.append(f"\t{index}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}")
    lines.append("Values:")
    for index, point in enumerate(points):
        lines.append(f" {index}\t{point[0]:.16e}")
        lines += [f"\t{value:.16e}" for value in point[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_points_known_answer(tmp_path):
    path = raw_file(tmp_path / "s.raw", [(1e-9, 0.1, 0.2, 1e-6, 0.3), (1.5e-9, 0.2, 0.1, 0, 0), (2e-9, 0.75, -0.5, 2e-6, 0.5)])
    assert ngspice.read_points(path, [1e-9, 2e-9]) == [{"a": 0.1, "xcp.b": 0.2}, {"a": 0.75, "xcp.b": -0.5}]


def test_points_fail_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_points(tmp_path / "none.raw", [2e-9])
    path = raw_file(tmp_path / "s.raw", [(1e-9, 0.1, 0.2, 1e-6, 0.3), (2e-9, 0.75, -0.5, 2e-6, 0.5)])
    for times in ([3e-9], [1.2e-9, 2e-9]):
        with pytest.raises(ngspice.SimulationError):
            ngspice.read_points(path, times)
    text = path.read_text()
    for broken in (text.rsplit("\n", 2)[0], text.replace("7.5000000000000000e-01", "7.5000000000000000e-0x"),
                   text.replace("No. Points: 2", "No. Points: 3"), text.replace("Values:", ""),
                   text.replace("7.5000000000000000e-01", "nan"), text.replace(" 1\t", " 0\t")):
        path.write_text(broken)
        with pytest.raises(ngspice.SimulationError):
            ngspice.read_points(path, [2e-9])


def test_extrapolation_finds_the_end_of_a_decay():
    # a at 1 V less 80, 40 and 20 mV; b rising to 0.5 V by 8, 4 and 2 mV; c turns and d grows,
    # and both stay
    states = [{"a": 1 - 0.08 * 0.5 ** k, "b": 0.5 - 0.008 * 0.5 ** k, "c": (0.3, -0.2, 0.25)[k],
               "d": (0.1, 0.1, 0.2)[k]} for k in range(3)]
    start, decay = pumpbench.extrapolate(states)
    assert decay == pytest.approx(0.5)
    assert start == pytest.approx({"a": 1.0, "b": 0.5, "c": 0.25, "d": 0.2})
    quiet = [{"a": 0.3 + 1e-7 * k} for k in range(3)]
    assert pumpbench.extrapolate(quiet) == ({"a": 0.3 + 2e-7}, 0.0)


def test_extrapolation_ratio_follows_the_largest_drift_in_either_order():
    # a falls by a quarter a span and b by three quarters; b's larger drift sets the ratio
    first = {"a": 0.0, "b": 0.0}
    middle = {"a": 0.004, "b": 0.04}
    last = {"a": 0.005, "b": 0.07}
    _, decay = pumpbench.extrapolate([first, middle, last])
    assert 0.7 < decay < 0.75
    swapped = [{"a": state["b"], "b": state["a"]} for state in (first, middle, last)]
    assert pumpbench.extrapolate(swapped)[1] == pytest.approx(decay)


def test_extrapolation_fails_on_a_slow_drift_or_missing_node():
    slow = [{"a": 0.1, "b": 0.5}, {"a": 0.2, "b": 0.49}, {"a": 0.298, "b": 0.485}]
    for states in (slow, [{"a": 0.1}, {"a": 0.2}, {"b": 0.3}], [{}, {}, {}]):
        with pytest.raises(ngspice.SimulationError):
            pumpbench.extrapolate(states)


def test_initial_conditions_keep_every_node():
    volts = {f"x{k}": 0.1 * k for k in range(9)}
    lines = pumpbench.initial_conditions(volts).splitlines()
    assert len(lines) == 2
    assert lines[0].startswith(".ic v(x0)=0 v(x1)=0.1 ")
    assert lines[1] == ".ic v(x8)=0.8"
    assert pumpbench.initial_conditions({"a": -1.23456789012}) == ".ic v(a)=-1.23456789"
    with pytest.raises(ValueError):
        pumpbench.initial_conditions({})
    with pytest.raises(ValueError):
        pumpbench.initial_conditions({"a": float("nan")})


def test_join_reports_the_worst_node_in_either_order():
    volts = {"a": 0.5, "b": 0.7}
    assert pumpbench.check_join(volts, {"start0": 0.5002, "start1": 0.7005}) == pytest.approx((5e-4, "b"))
    assert pumpbench.check_join(volts, {"start0": 0.4995, "start1": 0.7002}) == pytest.approx((5e-4, "a"))


def test_join_fails_on_a_jump_or_a_missing_point():
    volts = {"a": 0.5, "b": 0.7}
    with pytest.raises(ngspice.SimulationError):
        pumpbench.check_join(volts, {"start0": 0.5, "start1": 0.702})
    with pytest.raises(ngspice.SimulationError):
        pumpbench.check_join(volts, {"start0": 0.5, "start1": -0.7})
    with pytest.raises(ngspice.SimulationError):
        pumpbench.check_join(volts, {"start0": 0.5})


def test_offset_fails_when_the_first_run_leaves_no_raw(tmp_path, monkeypatch):
    monkeypatch.setattr(pumpbench, "run", lambda *args, **kwargs: "")
    with pytest.raises(ngspice.SimulationError):
        pumpbench.offset(tmp_path, 0.6)


def test_offset_fails_when_the_runs_do_not_join(tmp_path, monkeypatch):
    ends = [end * pumpbench.PERIOD for end in pumpbench.spans()]

    def fake(body, folder, name, title=None):
        if name.endswith("_settle"):
            raw_file(tmp_path / f"{name}_v06.raw", [(ends[0], 0.6, 0.1, 0, 0), (ends[1], 0.6, 0.2, 0, 0), (ends[2], 0.6, 0.25, 0, 0)])
            return ""
        found = {f"charge{k}": (k - 1) * 1e-15 for k in range(3)}
        found.update({f"{line}_{edge}": 1e-9 for line in pumpbench.PULSE_LINES for edge in ("on", "off")})
        return "\n".join(f"{key} = {value}" for key, value in found.items()) + f"\nstart0 = 0.6\nstart1 = {joined}\n"

    # xcp.b decays by half a span towards 0.3 V, where the second run must start
    monkeypatch.setattr(pumpbench, "run", fake)
    joined = 0.3
    assert pumpbench.offset(tmp_path, 0.6)[0] == pytest.approx(0.0, abs=1e-15)
    joined = 0.25
    with pytest.raises(ngspice.SimulationError):
        pumpbench.offset(tmp_path, 0.6)


# figures

def test_current_figures_known_answer():
    figures = pumpbench.current_figures(held_pump())
    assert figures["iup_ua_v06"] == pytest.approx(100.0)
    assert figures["idn_ua_v06"] == pytest.approx(98.0)
    assert figures["leak_na_v03"] == pytest.approx(1.0)
    assert figures["icp_mismatch_pct"] == pytest.approx(200 / 99)
    assert figures["icp_ua_15"] == pytest.approx(99.0)
    assert figures["icp_ua_0"] == pytest.approx(6.125)
    assert figures["icp_ua_63"] == pytest.approx(395.0)


def test_current_figures_keep_the_sign_and_the_worst():
    held = held_pump(up=98e-6, down=100e-6)
    held["up_v09"] = held["leak_v09"] + 90e-6
    figures = pumpbench.current_figures(held)
    assert figures["iup_ua_v09"] == pytest.approx(90.0)
    assert figures["icp_mismatch_pct"] == pytest.approx(-1000 / 95)


def test_current_figures_need_every_point():
    held = held_pump()
    del held["dn_v09"]
    with pytest.raises(KeyError):
        pumpbench.current_figures(held)


def test_charge_figures_known_answer():
    # 100 uA for 200 ps is 20 fC, so 23 fC holds 3 fC beyond it
    widths = {"up": 150e-12, "upb": 200e-12, "dn": 180e-12, "dnb": 150e-12}
    figures = pumpbench.charge_figures(held_pump(), 23e-15, 19e-15, widths)
    assert figures["charge_up_fc"] == pytest.approx(23.0)
    assert figures["excess_up_fc"] == pytest.approx(3.0)
    assert figures["excess_dn_fc"] == pytest.approx(19.0 - 98e-6 * 180e-12 * 1e15)
    with pytest.raises(ValueError):
        pumpbench.charge_figures(held_pump(), -23e-15, 19e-15, widths)


# the held pump in ngspice at typical

def test_held_pump_currents_at_typical(tmp_path):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is needed for the cp's devices")
    figures = pumpbench.current_figures(pumpbench.currents(tmp_path))
    # code 15 is 16 units of 6.25 uA, code 63 four times that
    for side in ("iup", "idn"):
        for vctrl in pumpbench.VCTRL:
            assert 80 < figures[f"{side}_ua_{pumpbench.tag(vctrl)}"] < 120
    assert 320 < figures["icp_ua_63"] < 480
    assert abs(figures["leak_na"]) < 100


def test_currents_fail_on_a_missing_print(tmp_path, monkeypatch):
    monkeypatch.setattr(pumpbench, "run", lambda *args, **kwargs: "current_leak_v03 = 1e-9\n")
    with pytest.raises(ngspice.SimulationError):
        pumpbench.currents(tmp_path)
