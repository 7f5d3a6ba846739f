"""d_cosim, adc_bridge and dac_bridge lines that put the fractional path RTL into an ngspice deck."""

from pathlib import Path

from tileclock import fracpath

# d_cosim fills the module's ports in order, each from its most significant bit
INPUTS = ("div", "rst_n", "ref", "sign")
OUTPUTS = (tuple(f"p{bit}" for bit in range(4, -1, -1)) + ("ext",)
           + tuple(f"code{bit}" for bit in range(7, -1, -1)) + ("sync", "hold")
           + tuple(f"band{bit}" for bit in range(5, -1, -1))
           + tuple(f"icode{bit}" for bit in range(5, -1, -1)) + ("trim",)
           + tuple(f"ofs{bit}" for bit in range(3, -1, -1)))

ROOT = Path(__file__).resolve().parent.parent
VVP = ROOT / "build/rtl/frac_cosim.vvp"
COSIM_DELAY = 1e-12     # the wrapper itself delays the outputs by the clock-to-output time


def plusargs(word, grid, band, icode, trim, ofs, dither=True, warm=False, clock_to_output=300e-12):
    """Plusargs of frac_cosim for a word, a grid of 9 words and the analog settings."""
    n_int, frac, inv_w = fracpath.word(word)
    grid = fracpath.check_grid(grid)
    for name, value, top in (("band", band, 63), ("icode", icode, 63), ("trim", trim, 1), ("ofs", ofs, 15)):
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
            raise ValueError(f"{name} must be an integer from 0 to {top}, got {value!r}")
    return [f"+nint={n_int}", f"+frac={frac}", f"+invw={inv_w}",
            *(f"+grid{index}={int(value)}" for index, value in enumerate(grid)), f"+dither={int(bool(dither))}",
            f"+band={band}", f"+icode={icode}", f"+trim={trim}", f"+ofs={ofs}",
            f"+warm={int(bool(warm))}", f"+tco={clock_to_output * 1e12:.3f}"]


def lines(word, grid, band, icode, trim, ofs, dither=True, warm=False, nodes=None, name="frac",
          vvp=VVP, high="{vdd}", threshold="{vdd/2}", input_delay=1e-12, clock_to_output=300e-12,
          edge=50e-12):
    """Deck lines of the fractional path: bridges, the d_cosim instance and their models.

    nodes maps the names in INPUTS and OUTPUTS to deck nodes. A name left out keeps its
    own name as node, except sign, which goes to ground until the sampler is connected.
    An output edge reaches its node input_delay + COSIM_DELAY + clock_to_output + edge / 2
    after the input crossed threshold. With warm, the start runs inside the wrapper at
    time 0 and the deck finds sync low and the pipeline full (keep rst_n high)."""
    nodes = dict(nodes or {})
    unknown = sorted(set(nodes) - set(INPUTS) - set(OUTPUTS))
    if unknown:
        raise ValueError(f"no such fractional path port: {', '.join(unknown)}")
    for value in (input_delay, clock_to_output, edge):
        if not value > 0:
            raise ValueError(f"delays and edges must be positive, got {value!r}")
    vvp = Path(vvp)
    if not vvp.exists():
        raise FileNotFoundError(f"{vvp} is missing; build it with make rtl")
    analog_in = [nodes.get(port, "0" if port == "sign" else port) for port in INPUTS]
    analog_out = [nodes.get(port, port) for port in OUTPUTS]
    digital_in = [f"{name}_{port}_d" for port in INPUTS]
    digital_out = [f"{name}_{port}_d" for port in OUTPUTS]
    presets = plusargs(word, grid, band, icode, trim, ofs, dither, warm, clock_to_output)
    args = " ".join(f'"{arg}"' for arg in [str(vvp.resolve())] + presets)
    return "\n".join([
        f"a{name}_in [{' '.join(analog_in)}] [{' '.join(digital_in)}] {name}_adc",
        f"a{name} [{' '.join(digital_in)}] [{' '.join(digital_out)}] {name}_rtl",
        f"a{name}_out [{' '.join(digital_out)}] [{' '.join(analog_out)}] {name}_dac",
        f".model {name}_adc adc_bridge(in_low={threshold} in_high={threshold} "
        f"rise_delay={input_delay:g} fall_delay={input_delay:g})",
        f".model {name}_rtl d_cosim(simulation=\"ivlng\" delay={COSIM_DELAY:g} sim_args=[{args}])",
        f".model {name}_dac dac_bridge(out_low=0 out_high={high} "
        f"t_rise={edge:g} t_fall={edge:g})",
    ]) + "\n"
