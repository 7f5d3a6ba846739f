"""The fractional path RTL against the model: Icarus testbench, ngspice harness and synthesis."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tileclock import cosim, fracpath
from tileclock.ngspice import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
WRAPPER = ROOT / "rtl/cosim/frac_cosim.sv"
BENCH = ROOT / "tests/rtl/tb_fracpath.sv"
CYCLES = 4000


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def bowed_grid(step=3e-12, bow=0.06):
    """A dtc grid with a smooth bow of BOW across the range, LSB near STEP."""
    codes = np.arange(9) * 32
    return fracpath.grid_from_delays(step * codes * (1 + bow * np.sin(np.pi * codes / 256)), 10e-9)


@pytest.fixture(scope="session")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rtl")
    image = folder / "tb_fracpath.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-s", "tb_fracpath", "-o", str(image), str(BENCH),
                    *map(str, SOURCES)], check=True)
    return image


@pytest.fixture(scope="session")
def cosim_image(tmp_path_factory):
    image = tmp_path_factory.mktemp("cosim") / "frac_cosim.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-s", "frac_cosim", "-o", str(image), str(WRAPPER),
                    *map(str, SOURCES)], check=True)
    return image


def run_bench(image, word, grid, dither, folder, cycles=CYCLES, corrupt=None):
    n_int, frac, inv_w = fracpath.word(word)
    model = fracpath.run(n_int, frac, inv_w, grid, cycles, dither=dither)
    table = np.column_stack([model["modulus"], model["code"], model["position"]])
    if corrupt is not None:
        table[corrupt, 1] ^= 1
    vectors = folder / f"vectors_{word}_{int(dither)}.txt"
    np.savetxt(vectors, table, fmt="%d")
    args = [f"+nint={n_int}", f"+frac={frac}", f"+invw={inv_w}", f"+dither={int(dither)}",
            f"+cycles={cycles}", f"+vectors={vectors}"]
    args += [f"+grid{index}={value}" for index, value in enumerate(grid)]
    done = subprocess.run([tool("vvp"), "-n", str(image), *args], capture_output=True, text=True)
    print(done.stdout)
    return done, model


@pytest.mark.parametrize("word", [24.37, 16.37, 30.8765432, 24.005])
def test_bench_matches_model_with_dither(bench, tmp_path, word):
    done, _ = run_bench(bench, word, bowed_grid(), True, tmp_path)
    assert done.returncode == 0 and "PASS" in done.stdout.split()
    assert "FAIL" not in done.stdout


def test_bench_matches_model_rounded(bench, tmp_path):
    done, _ = run_bench(bench, 24.37, bowed_grid(), False, tmp_path)
    assert done.returncode == 0 and "PASS" in done.stdout.split()


def test_bench_clips_beyond_grid(bench, tmp_path):
    # 2.2 ps steps cover 563 ps, short of the 611 ps that r near 1 needs at 16.37
    done, model = run_bench(bench, 16.37, bowed_grid(step=2.2e-12, bow=0.0), True, tmp_path, cycles=1000)
    assert model["clip"].sum() > 0 and np.all(model["code"][model["clip"]] == 255)
    assert done.returncode == 0 and "PASS" in done.stdout.split()
    assert re.search(r"1000 cycles, [1-9]\d* clipped", done.stdout)


def test_bench_catches_a_wrong_code(bench, tmp_path):
    done, _ = run_bench(bench, 24.37, bowed_grid(), True, tmp_path, cycles=500, corrupt=123)
    assert done.returncode != 0
    assert "FAIL falling edge 123:" in done.stdout


def test_bench_fails_without_vectors(bench):
    done = subprocess.run([tool("vvp"), "-n", str(bench), "+nint=24"], capture_output=True, text=True)
    assert done.returncode != 0 and "FAIL missing plusargs" in done.stdout + done.stderr


def harness(image, folder, warm):
    """Run the harness in ngspice with 100 MHz pulses as ref and div; outputs sampled 2 ns after each falling edge of div."""
    grid = bowed_grid()
    body = cosim.lines(24.37, grid, band=37, icode=21, trim=1, ofs=9, warm=warm, vvp=image)
    columns = ("div",) + cosim.OUTPUTS
    reset = "dc {vdd}" if warm else "pwl(0 0 25n 0 25.1n {vdd})"
    first_div = 7 if warm else 267
    deck = folder / "harness.cir"
    deck.write_text(f"""fractional path harness
.param vdd=1.2
vref refsrc 0 pulse(0 {{vdd}} 2n 100p 100p 4.9n 10n)
rref refsrc ref 100
cref ref 0 10f
vrst rstsrc 0 {reset}
rrst rstsrc rst_n 100
crst rst_n 0 10f
vdiv divsrc 0 pulse(0 {{vdd}} {first_div}n 100p 100p 2.9n 10n)
rdiv divsrc div 100
cdiv div 0 10f
{body}
.control
set num_threads=1
tran 20p {first_div + 380}n 0 20p
wrdata {folder / 'harness.txt'} {' '.join(f'v({name})' for name in columns)}
.endc
.end
""")
    done = subprocess.run([tool("ngspice"), "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0 and "FATAL" not in done.stdout, done.stdout[-2000:]
    table = read_wrdata(folder / "harness.txt", columns)
    high = {name: table[name] > 0.6 for name in columns}
    high["time"] = table["time"]
    return high, grid


def number(high, prefix, width, index):
    return sum(int(high[f"{prefix}{bit}"][index]) << bit for bit in range(width))


def sequences(high, after):
    """Codes and moduli 2 ns after each falling edge of div later than AFTER, and the edge times."""
    time = high["time"]
    falls = np.array([index for index in np.nonzero(high["div"][:-1] & ~high["div"][1:])[0]
                      if time[index] > after])
    sample = np.searchsorted(time, time[falls] + 2e-9)
    codes = [number(high, "code", 8, index) for index in sample]
    moduli = [32 * int(high["ext"][index]) + number(high, "p", 5, index) for index in sample]
    return codes, moduli, time[falls]


def test_harness_cold_start_in_ngspice(cosim_image, tmp_path):
    high, grid = harness(cosim_image, tmp_path, warm=False)
    time = high["time"]
    sync_falls = np.nonzero(high["sync"][:-1] & ~high["sync"][1:])[0]
    assert len(sync_falls) == 1
    # the 24th rising edge of ref after rst_n rises is at 262 ns, plus 1 + 1 + 300 + 25 ps
    assert 262.30e-9 < time[sync_falls[0]] < 262.40e-9
    in_reset = np.searchsorted(time, 20e-9)
    assert high["sync"][in_reset] and high["hold"][in_reset] and not high["hold"][-1]

    codes, moduli, falls = sequences(high, time[sync_falls[0]])
    n_int, frac, inv_w = fracpath.word(24.37)
    model = fracpath.run(n_int, frac, inv_w, grid, len(codes))
    print("codes", codes)
    print("moduli", moduli)
    assert len(codes) == 38
    assert codes == list(model["code"]) and moduli == list(model["modulus"])
    assert (number(high, "band", 6, -1), number(high, "icode", 6, -1), int(high["trim"][-1]),
            number(high, "ofs", 4, -1)) == (37, 21, 1, 9)

    # the first change of code or modulus after a falling edge of div
    bits = np.array([high[f"code{bit}"] for bit in range(8)] + [high[f"p{bit}"] for bit in range(5)])
    changes = np.nonzero(np.any(bits[:, 1:] != bits[:, :-1], axis=0))[0]
    lags = [time[changes[changes > np.searchsorted(time, fall)][0]] - fall for fall in falls[4:10]]
    print("lags", lags)
    assert all(0.30e-9 < lag < 0.36e-9 for lag in lags)


def test_harness_warm_start_in_ngspice(cosim_image, tmp_path):
    """Warm: sync is never high in the deck and the codes continue the model after four cycles."""
    high, grid = harness(cosim_image, tmp_path, warm=True)
    settled = high["time"] > 0.1e-9
    assert not np.any(high["sync"][settled]) and not np.any(high["hold"][settled])
    codes, moduli, _ = sequences(high, 0.0)
    n_int, frac, inv_w = fracpath.word(24.37)
    model = fracpath.run(n_int, frac, inv_w, grid, len(codes) + 4)
    print("codes", codes)
    assert len(codes) == 38
    assert codes == list(model["code"][4:]) and moduli == list(model["modulus"][4:])
    assert (number(high, "band", 6, -1), number(high, "icode", 6, -1), int(high["trim"][-1]),
            number(high, "ofs", 4, -1)) == (37, 21, 1, 9)


def test_synthesis_without_latches(tmp_path):
    log = tmp_path / "synth.log"
    done = subprocess.run([tool("yosys"), "-q", "-l", str(log), "-p",
                           f"read_slang {' '.join(map(str, SOURCES))}; synth -top tileclock_frac; stat"],
                          capture_output=True, text=True)
    text = log.read_text()
    assert done.returncode == 0, done.stderr
    assert not re.search(r"\$_?DLATCH|\$_SR_", text, re.I)
    cells = re.findall(r"^\s+(\d+)\s+cells$", text, re.M)
    print("cells", cells[-1])
    assert int(cells[-1]) > 1000


def test_cosim_plusargs():
    grid = np.arange(9) * 150000
    args = cosim.plusargs(24.37, grid, 37, 21, 0, 9)
    assert args[:3] == ["+nint=24", "+frac=1589137900", "+invw=5507498"]
    assert "+grid8=1200000" in args and "+dither=1" in args and "+ofs=9" in args


def test_cosim_lines_map_nodes_most_significant_first(cosim_image):
    text = cosim.lines(24.37, np.arange(9) * 150000, 37, 21, 0, 9, vvp=cosim_image,
                       nodes={"code7": "msb", "ref": "ref_logic"})
    instance = text.splitlines()[0]
    assert instance.startswith("afrac_in [div rst_n ref_logic 0]")
    outputs = text.splitlines()[2]
    assert re.search(r"\] \[p4 p3 p2 p1 p0 ext msb code6 ", outputs)
    assert "rise_delay=1e-12" in text and " delay=1e-12 " in text and "t_rise=5e-11" in text
    assert '"+tco=300.000"' in text and '"+warm=0"' in text


@pytest.mark.parametrize("bad", [{"band": 64}, {"ofs": -1}, {"trim": 2}, {"icode": 1.5}])
def test_cosim_rejects_bad_settings(bad):
    settings = dict(band=1, icode=1, trim=0, ofs=0)
    settings.update(bad)
    with pytest.raises(ValueError):
        cosim.plusargs(24.37, np.arange(9) * 150000, **settings)


def test_cosim_rejects_unknown_node_and_missing_image(tmp_path, cosim_image):
    with pytest.raises(ValueError, match="no such"):
        cosim.lines(24.37, np.arange(9) * 150000, 1, 1, 0, 0, vvp=cosim_image, nodes={"cod3": "x"})
    with pytest.raises(FileNotFoundError):
        cosim.lines(24.37, np.arange(9) * 150000, 1, 1, 0, 0, vvp=tmp_path / "nothing.vvp")
