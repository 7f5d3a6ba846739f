import numpy as np
import pytest

from tileclock.plots import lock_transient


def transient():
    time = np.linspace(0, 200e-9, 2001)
    vctrl = 0.6 + 0.1 * np.exp(-time / 50e-9)
    cycle_time = 10e-9 * np.arange(1, 20)
    phase_ps = 150 * np.exp(-cycle_time / 40e-9)
    return time, vctrl, cycle_time, phase_ps


def test_lock_transient_writes_a_png(tmp_path):
    path = lock_transient(tmp_path / "lock" / "settle_typ.png", *transient(), title="settle, typ")

    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert 5_000 < len(data) < 200_000


@pytest.mark.parametrize("change", ["nan_vctrl", "short_phase", "backwards_time", "not_png"])
def test_lock_transient_rejects_garbled_input(tmp_path, change):
    time, vctrl, cycle_time, phase_ps = transient()
    path = tmp_path / "lock.png"
    if change == "nan_vctrl":
        vctrl[100] = np.nan
    elif change == "short_phase":
        phase_ps = phase_ps[:-1]
    elif change == "backwards_time":
        time = time[::-1]
    elif change == "not_png":
        path = tmp_path / "lock.pdf"

    with pytest.raises(ValueError):
        lock_transient(path, time, vctrl, cycle_time, phase_ps)
    assert not path.exists()
