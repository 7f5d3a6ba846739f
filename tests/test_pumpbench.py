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
    up = pumpbench.transient(0.6, (0.0,), "up")
    down = pumpbench.transient(0.6, (0.0,), "dn")
    assert re.search(r"^xcp vddc 0 up upb 0 vddp icode0", up, re.M)
    assert re.search(r"^xcp vddc 0 0 vddp dn dnb icode0", down, re.M)
    assert up.count("meas tran charge") == 1
    assert pumpbench.transient(0.6, pumpbench.DELAYS).count("meas tran charge") == 3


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
