# tileclock

tileclock is a fractional-N charge-pump PLL on IHP SG13G2 that gives each tile of a
many-core processor its own clock. A three-stage HBT CML ring oscillator runs from 1.6 to
3.1 GHz on its own 1.65 V rail, and the tile receives it divided by two through a
CML-to-CMOS buffer. The feedback divider is a 2/3-cell chain. An 8-bit DTC delays each
divider edge by the accumulator's residue, and the logic keeps the DTC linear by placing
every edge between the two nearest codes of a learned delay grid, with a random choice
whose mean is the wanted delay (dither at the quantization crossing, after "Dithering
Concepts for Spur-Free Nonlinear DTC-Based Frequency Synthesizers", IEEE TCAS-I, 2021,
section V).

```
            +-------+ UP/DN +----+      +-----+ VCTRL +-------------------+ OUT2 +------+  +--------+
REF --+---->|  pfd  |------>| cp |----->| lpf |------>| ring (1.65 V)     |----->| div2 |->| outbuf |--> CLK_OUT
      |     +-------+       +----+      +-----+       | 3 HBT CML stages  | (ac) +------+  +--------+    (tile)
   refbuf      ^ FB           ^ ICODE, HOLD           | 64-band cap bank  |
      |        |              |                       +-------------------+
      |     +-----+  CODE  +--+-------------------+          ^ BAND   | OUT (ac)
      |     | dtc |<-------|                      |----------+        v
      |     +-----+  TRIM  |  tileclock_ctrl      |  P, EXT, SYNC  +-----+  DIV4  +------+
      |        ^           |  (SystemVerilog)     |--------------->| mmd |------->| fcnt |
      |        +-----------|<-- DIV --------------|<---------------+-----+        +------+
      |     +---------+    |                      |<--- COUNT, GATE -------------------+
      +---->| sampler |--->| SIGN, OFS            |
            +---------+    |                      |<--> APB, LOCK, LOL
                           +----------------------+
VDDHV 2.5 V --> ldo --> VREG 1.65 V (ring only)        bias --> currents, VREF, VMID, VCM
```

## State of the design

Every analog block of the loop except the ldo exists as a first-cut transistor schematic
in `spice/`, sized at the typical corner. The fractional path of the logic (accumulator,
LFSR and the DTC map with its dither) is SystemVerilog in `rtl/` and runs inside the
transistor decks through ngspice's d_cosim on Icarus. The band search, lms, the sequencer,
the lock detector, the registers, the ldo, the loop model and every layout are not built
yet. `signoff/pending` lists each of them with every row that is not met.

## Results

RESULTS_TABLE

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. It runs
every bench of `signoff/tileclock.toml` at the typical, slow and fast corners and holds each
figure to the specification's locked limits (`signoff/tileclock.limits.toml`). The last line
of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, which CI prints.

## Building and testing

The test command is

```
make ci
```

which builds the logic from source, runs the unit tests (`make test`), then `signoff run` on
each configuration in `signoff/` and prints the open items (`make check`). `.ci/run` installs
the Python packages in a venv of its own (numpy, scipy, matplotlib, pytest from PyPI) and
calls `make ci`. Other targets:

| Target | What it runs |
|---|---|
| `make osc`, `make dtc`, `make settle`, `make tenref` | one bench at the typical corner |
| `make lock` | settle and tenref at typical, with the lock-transient plot |
| `make lock-full` | the whole transistor deck settling at typical (about an hour, not in CI) |

The tools used are ngspice 45 with the IHP SG13G2 models, Icarus Verilog 13 (through
ngspice's d_cosim), Yosys with read_slang, and Python 3.11.

CPU_TIMES

## Documents

- `doc/interfaces.rst`: block ports, levels, bias and the timing of the fractional path
- `doc/design_review.rst`: the design review's findings and what covers each
- `doc/failures.rst`: design failures met so far, with cause and fix
