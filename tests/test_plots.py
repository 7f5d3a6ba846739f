import numpy as np
import pytest

from tileclock.plots import lock_transient, read_bands, tuning_curves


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


def band_table(path, rows):
    path.write_text("band  f_0.3V_GHz  f_0.6V_GHz  f_0.9V_GHz\n" + "".join(rows))
    return path


def test_read_bands_gives_hz_by_band_and_vctrl(tmp_path):
    path = band_table(tmp_path / "osc_bands.txt", ["   0     4.00000     4.20000     4.50000\n",
                                                  "   1     3.90000     4.10000     4.40000\n"])

    vctrl, table = read_bands(path)

    assert list(vctrl) == [0.3, 0.6, 0.9]
    assert table.shape == (2, 3)
    assert table[0, 2] == pytest.approx(4.5e9)
    assert table[1, 0] == pytest.approx(3.9e9)


@pytest.mark.parametrize("rows", [
    [],
    ["   0     4.0     4.2\n"],
    ["   0     4.0     x     4.5\n"],
    ["   1     4.0     4.2     4.5\n"],
    ["   0     4.0     -4.2     4.5\n"],
])
def test_read_bands_rejects_garbled_tables(tmp_path, rows):
    with pytest.raises(ValueError):
        read_bands(band_table(tmp_path / "osc_bands.txt", rows))


def test_read_bands_rejects_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        read_bands(tmp_path / "missing.txt")


def test_tuning_curves_writes_a_png(tmp_path):
    vctrl = np.array([0.3, 0.6, 0.9])
    table = np.outer(np.linspace(4.3e9, 1.2e9, 64), [1.0, 1.03, 1.08])

    path = tuning_curves(tmp_path / "tuning.png", {"27 C": (vctrl, table)}, title="osc, typ")

    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with pytest.raises(ValueError):
        tuning_curves(tmp_path / "tuning.svg", {"27 C": (vctrl, table)})


def test_tuning_curves_from_the_command_line_in_the_makefile_order(tmp_path):
    from tileclock.plots import main

    rows = [f"{band:4d}  {4.3 - 0.05 * band:10.5f}  {4.4 - 0.05 * band:10.5f}  {4.5 - 0.05 * band:10.5f}\n"
            for band in range(64)]
    cold = band_table(tmp_path / "cold.txt", rows)
    hot = band_table(tmp_path / "hot.txt", rows)
    output = tmp_path / "tuning.png"
    main([str(output), "--title", "osc at typical", f"typical, -40 C={cold}", f"typical, 125 C={hot}"])
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with pytest.raises(SystemExit):
        main([str(tmp_path / "bare.png"), "--title", "no tables"])


# phase noise

def noise_table(path, rows=None):
    header = "# word 31.0000000, L(f) at CLK_OUT in dBc/Hz (estimate)\noffset_hz ring cp total\n"
    rows = rows or ["1.0e4 -150.0 -120.0 -119.9\n", "1.0e6 -90.0 -125.0 -90.0\n", "5.0e7 -125.0 -160.0 -125.0\n"]
    path.write_text(header + "".join(rows))
    return path


def test_read_noise_table_by_share(tmp_path):
    from tileclock.plots import read_noise_table

    offsets, shares = read_noise_table(noise_table(tmp_path / "noise_sources.txt"))
    assert offsets == pytest.approx([1e4, 1e6, 5e7])
    assert list(shares) == ["ring", "cp", "total"]
    assert shares["cp"] == pytest.approx([-120.0, -125.0, -160.0])


@pytest.mark.parametrize("rows", [["1.0e4 -150.0 -120.0\n"] * 3, ["1.0e4 -150.0 x -119.9\n"] * 3,
                                  ["1.0e6 -150.0 -120.0 -119.9\n", "1.0e4 -150.0 -120.0 -119.9\n",
                                   "5.0e7 -150.0 -120.0 -119.9\n"]])
def test_read_noise_table_refuses_garbled_rows(tmp_path, rows):
    from tileclock.plots import read_noise_table

    with pytest.raises(ValueError):
        read_noise_table(noise_table(tmp_path / "noise_sources.txt", rows))
    with pytest.raises(ValueError):
        read_noise_table(tmp_path / "none.txt")


def test_phase_noise_writes_a_png(tmp_path):
    from tileclock.plots import main

    table = noise_table(tmp_path / "noise_sources.txt")
    main([str(tmp_path / "phase_noise.png"), "--phase-noise", str(table), "--title", "model at slow"])
    data = (tmp_path / "phase_noise.png").read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
