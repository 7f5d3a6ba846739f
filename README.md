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

Every figure below is from the schematic (kit models, junction areas, estimated wire
loads); nothing is drawn or extracted yet, and the loop model does not exist yet. Each line
names the run that made it. `signoff run` in CI repeats every run at the typical, slow and
fast corners; the CI log and `build/signoff/tileclock/report.json` hold those figures.

| Row or figure | Limit | Typical | Run |
|---|---|---|---|
| settle: frequency error, last 20 REF cycles | 100 ppm | -64.4 ppm | `signoff sim ... settle --corner typ`, behavioural ring, mmd and div2 fitted at typical, every other block on transistors |
| settle: largest REF-FB error, last 20 cycles | 40 ps | 20.9 ps | same run |
| tenref: periods with a wrong count | 0 | 0 | `signoff sim ... tenref --corner typ`, whole deck on transistors |
| tenref: cycles with a correction of the wrong sign | 0 | 8 (not met: the run starts 0.6 % off frequency, so FB drifts about 60 ps a cycle and hides the 50 ps step) | same run |
| osc: lowest frequency in the window | at most 1.6 GHz | 1.206 GHz | osc bench at typical, 27 C, ring loaded by the real mmd and div2 |
| osc: highest frequency in the window | at least 3.1 GHz | 4.343 GHz | same run |
| osc: least overlap of adjacent bands | at least 10 % | 63.5 % | same run |
| osc: Kvco / f over the 64 bands | | 0.130 to 0.142 per V (spread 9.0 %) | same run |
| dtc: full scale, trim 0 | at least 688 ps | 802.8 ps | dtc bench at typical, 27 C, by hand |
| dtc: full scale, trim 1 | | 462.1 ps | same run |
| dtc: largest DNL, no mismatch | 0.5 LSB | 0.155 LSB | same run |
| divider: wrong counts at 3.1 GHz, moduli 16 to 32 | 0 | 0 | divider bench at typical, 0.06 V a side |
| divider: wrong counts at the top band (4.5 GHz, modulus 16) | 0 | 0 | same run |
| fcnt: count error, 32-cycle gate | 0 | 0 | same run |
| mmd and fcnt supply at 3.1 GHz | 3.0 mA | 2.83 mA | same run |
| ring supply from vreg at 3.16 GHz | 3.0 mA | 2.68 mA | ring hand run, band 12 |
| cp static phase offset at 100 uA, vctrl 0.3 / 0.6 / 0.9 V | 10 ps | -18 / +19 / +59 ps | pump bench at typical, by hand |
| ring drift with band and vctrl held, -40 to 125 C | | 11.2 % | ring hand run, band 21, 0.615 V |

At the slow and fast corners the clean-clone CI run of the commit "Close the loop on
transistors at typical" gave these figures (schematic, `signoff run`, started at 10:38):

| Row or figure | Limit | Slow | Fast |
|---|---|---|---|
| settle: frequency error | 100 ppm | -71.6 ppm | -71.9 ppm |
| settle: largest REF-FB error | 40 ps | 92.9 ps (not met) | 37.2 ps |
| tenref | | no figure (time step too small) | no figure (operating point failed) |
| osc: lowest frequency, 125 C / -40 C | at most 1.6 GHz | 0.986 GHz at 125 C | 1.496 GHz at -40 C, no figure at 125 C |
| osc: highest frequency, 125 C / -40 C | at least 3.1 GHz | 3.514 GHz at 125 C | 5.364 GHz at -40 C |
| dtc: full scale, trim 0, both temperature ends | at least 688 ps | 881 to 958 ps | 706 to 714 ps |
| dtc: largest DNL over 6 mismatch samples | 0.5 LSB | 0.24 LSB | 0.26 LSB |
| divider: wrong counts at 3.1 GHz and at the top band | 0 | 0 | 0 |
| fcnt: count error | 0 | 0 | 7 (not met) |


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

CPU time of one run of each bench at the typical corner on this machine (one thread):

| Bench | CPU time | Budget |
|---|---|---|
| osc (one temperature) | 13 min 12 s | |
| dtc | about 3 min | |
| divider | 198 s (the mmd before its input amplifier) | |
| settle (fits included) | 7 min 37 s (457 s) | 10 min |
| tenref (fits and placing run included) | 14 min 8 s (848 s, 728 s of it the ten cycles) | 15 min |

`make lock-full` (the whole transistor deck settling at typical, about an hour of CPU) has
not been run yet. The whole deck first ran on transistors at the end of this cut, and its
hour did not fit beside CI; it stands in `signoff/pending` until its figures are recorded.


## Documents

- `doc/interfaces.rst`: block ports, levels, bias and the timing of the fractional path
- `doc/design_review.rst`: the design review's findings and what covers each
- `doc/failures.rst`: design failures met so far, with cause and fix
