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
in `spice/`, sized at the typical corner. The logic, `tileclock_ctrl` in `rtl/`, is
synthesisable SystemVerilog: the registers, the sequencer, the band search, the lock
detector, lms and the cptable ROM around the fractional path (accumulator, LFSR and the
DTC map with its dither). The fractional path runs inside the transistor decks through
ngspice's d_cosim on Icarus, and the whole logic runs in its own cocotb bench
(`doc/logic.rst`). The loop model is the package `loopmodel/` (`doc/loop_model.rst`): an
edge-by-edge loop that closes around the RTL through cocotb on Icarus, its linear gain and
its noise shaping, with parameters that the model bench measures on the blocks at each
corner. The model bench prints the loop-gain rows, relock and the spur sweep at every
corner, and at slow a jitter estimate from simulated device noise. The tile clock path
(ring, div2 and outbuf as the top level connects them) is run from rest at both ends of the
range at every corner and at the crossings slow -40 C and fast 125 C with 1.14 V. The ldo,
the logic's flow and every layout are not built yet. `signoff/pending` lists each of them with every
row that is not met.

On the schematic the whole transistor deck locks at every corner: its ten reference cycles
count every period right and correct a 50 ps step with the right sign at typical, slow and
fast. The settling run (ring, mmd and div2 as behavioural models fitted at the corner, every
other block on transistors) meets its rows at typical and fast. At slow the pump's static
offset holds the phase at 63 ps against 40.

The model carries bal, a trim of the pfd's turn-off that lms drives from the sampler's
running mean, and a lock detector that also watches the pfd's wide flag. With them the model
trains without CAL_FAIL at every corner and meets spur, relock and lock_time there, and the
project's row relock_r1 with a grid trained at -40 C and run at 125 C (3.05 / 3.04 / 2.69 us
at typ / slow / fast, model, single-bench runs of commit 155695b): training reaches two
periods through edges that borrow a whole period. Within 2^-10 of an integer word, where the
residue seldom or never wraps, the edges borrow periods while lms runs, so the held grid's gain
follows a die that warms or cools there. The project's row relock_r7, a step to 24.005 or
24.5025 after the dtc turned from one temperature end to the other during a dwell at 24.0,
reads 2.95 / 2.97 / 2.72 us at typ / slow / fast, and relock_r7_top, the same at 31.0 and
then 30.995, 2.97 / 2.86 / 2.74 us (same runs). From 16.0 to 16.001 no edge can borrow (that
needs a modulus of 15 or a carry), so a die that changes temperature there leaves the next
held word a slow relock: relock_r7_bottom, the same at 16.0 and then 16.003, reads 15.58 /
15.62 / 15.57 us, not met (same runs). The first wrap after that write comes 5.3 us after it,
and no edge before it carries any sign of the gain, so no rule of the gain can meet 4 us there
(Design failures, Relock after the die's temperature changed at the ends of the range); it
stands in `signoff/pending`. The circuit as built has no trim, so its
training ends in CAL_FAIL and it misses spur and relock: these are the before-bal figures of the table below, spur -29.0 dBc and relock 22.2
us at typical (model without bal, commit 0d6539d). The pfd's trim and wide flag exist in the
logic and the model but not yet in the transistor pfd, so the settling run at slow still
sits on the pump's offset. A drain-switched pump with a pfd of its own cells, cp_offset's
third attempt, cut the pump's offset to 24 ps at typical and 33 ps at slow but is not
landed. Each stands in `signoff/pending`.

## Results

Every transistor figure below is from the schematic (kit models, junction areas, estimated
wire loads); nothing is drawn or extracted yet. Model figures come from the loop model with
parameters that the model bench measured on the schematic blocks at that corner. Each line
names the run that made it.

At the typical corner, from single-bench runs (`signoff sim signoff/tileclock.toml BENCH
--corner typ`) of the commits named:

| Row or figure | Limit | Typical | Run |
|---|---|---|---|
| settle: frequency error, last 20 of 50 REF cycles | 100 ppm | -33.0 ppm | settle, commit 1790fbd (schematic): behavioural ring, mmd and div2 fitted at typical, every other block on transistors, outbuf and fcnt held still, truncation tolerance 1, 868 s of CPU with the other cores busy |
| settle: largest REF-FB error, last 20 cycles | 40 ps | 14.4 ps | same run |
| settle: REF-FB error's mean and rms about it, last 20 cycles | | 10.0 ps, 2.3 ps | same run |
| tenref: periods with a wrong count | 0 | 0 | tenref, commit 2681755 (schematic): whole deck on transistors, each run's operating point found from the ring's start, 1,317 s of CPU with the other cores busy (slow: commit 100bc9b, 1,129 s) |
| tenref: cycles with a correction of the wrong sign | 0 | 0 | same run |
| tenref: start frequency error, 4 ns to the first div edge | 300 ppm | +33.6 ppm | same run |
| tenref: largest gap of the model from the transistors after the step (model_agreement) | 20 % | 36.4 % (not met) | same run (model against the schematic) |
| osc: lowest and highest frequency, -40 C / 125 C | 1.6 GHz, 3.1 GHz | 1.156 / 1.153 GHz, 4.206 / 4.113 GHz | osc, commit a9a681e (schematic), 510 / 557 s of CPU with the other cores busy; every figure the same at commit 0e12b41 (gmin steps of 10 above 75 C), 417 / 379 s |
| osc: least band overlap, -40 C / 125 C | 10 % | 71.7 / 68.3 % | same run |
| osc: least fine range of a band (ring_fine_range) | 8 % | 9.54 / 8.36 % | same run |
| osc: margin of a band locked at one temperature and held at the others (ring_hold) | 1 % | 2.71 / 2.63 % | same run |
| osc: largest over smallest local gain inside the window (kvco_ratio_max) | 1.05 (plan) | 1.23 / 1.52 | same run |
| osc: Kvco / f spread over the bands | 10 % (plan) | 19.0 / 10.9 % | same run |
| model: least phase margin over every band and word, the filter fitted to the whole vctrl node (lpf, pump, ring and wire) | 55 deg | 57.4 deg | model, commit 2c3ba22 (model, block parameters from the schematic), 295 s of CPU with other runs on the machine |
| model: least and greatest closed-loop bandwidth | 2.8 MHz, 5.2 MHz | 3.26 MHz, 4.25 MHz | same run |
| model: largest over nominal loop gain | | 1.29 | same run |
| model: longest relock to 100 ppm, band search included (relock), before bal | 4 us | 22.2 us (not met: 30.999 to 16.001) | model, commit 0d6539d (model, block parameters from the schematic, filter from the lpf alone) |
| model: worst fractional spur after calibration (spur), before bal | -35 dBc | -29.0 dBc (not met: lms sets CAL_FAIL in training) | same run of commit 0d6539d |
| model with bal in the logic and the wide phase test: relock, spur, and the longest time from a word write to LOCK (lock_time), no case ending in CAL_FAIL | 4 us, -35 dBc, 4 us | 2.99 us, -46.4 dBc, 3.48 us; slow 3.20 us, -45.4 dBc, 3.75 us; fast 2.84 us, -45.1 dBc, 3.29 us; case R1 (relock_r1) 3.05 / 3.04 / 2.69 us at typ / slow / fast; case R7 (relock_r7) 2.95 / 2.97 / 2.72 us; case R7 at 31.0 (relock_r7_top) 2.97 / 2.86 / 2.74 us; at 16.0 (relock_r7_bottom) 15.58 / 15.62 / 15.57 us, not met | model at each corner, single-bench runs of commit 155695b, 844 / 1,088 / 1,071 s of CPU with up to six other runs on the machine (model, block parameters from the schematic) |
| model: integrated jitter at CLK_OUT, 10 kHz to 50 MHz, at slow (jitter) | 10 ps | 13.0 ps counted at slow (ring 13.0 ps, dtc 0.33 ps and its quantization 0.53 ps at 31.0, where about half the edges borrow a period), without the ldo and div2, so the row stays unmeasured | model at slow, single-bench run of commit 155695b (estimate from the schematic's device noise and the ring's impulse sensitivity) |
| pump: static phase offset at 100 uA, vctrl 0.3 / 0.6 / 0.9 V (cp_offset), read after eight cycles | 10 ps | -0.1 / +23.7 / +26.2 ps (not met) | pump, commit 9daac8e (schematic) |
| pump: cp_offset read settled (20 loose cycles, extrapolated, then the measured run) | 10 ps | 29.4 to 47.2 ps over three samples (sample 1: 29.0 / 46.1 / 47.2 ps, not met); slow 174.7 and 109.8 ps, fast 37.8 and 13.8 ps on two samples each | pump, commit a57ea92 (schematic), 49 to 53 s of CPU a sample |
| pump: cp_offset's third attempt, drain-switched cp and a pfd of its own cells, at bal's middle code (not landed) | 10 ps | 24.1 ps (-24.1 / -5.8 / +20.9 ps), one mismatch sample; slow 32.7 ps | pump, commits cbcbbe2 (typ) and 4bb696f (slow) (schematic), 1,481 and 1,319 s of CPU a sample |
| dtc: delays at the grid codes with the real pfd and sampler against the stand-in load | | 0.37 ps at 27 C | `make dtc-load`, commit 4c5b739 (schematic), 51 s of CPU |
| dtc: full scale at trim 0, -40 C and 125 C at 1.14 V and 1.26 V, ibias from the bias cell (dtc_range) | 688 ps | 885.0 to 991.4 ps; fast 698.75 ps at 125 C and 1.14 V, the least | dtc at each corner, single-bench runs of commit 878181d (schematic): codes 0 and 255 alone at both trims with the real pfd and sampler, 28 to 32 s of CPU a point with other runs on the machine |
| dtc: largest DNL over 6 mismatch samples (dtc_dnl) | 0.5 LSB | 0.332 LSB | dtc, same runs, every code at both trims, 110 to 121 s of CPU a sample |
| dtc: delay of code 255 at trim 0, against the 1.3 ns DIV high time of the mmd's contract | 1.3 ns | 1.311 ns at -40 C and 1.14 V (not met); slow -40 C 1.658 ns (not met) | dtc, same runs |
| tileout: ring cycles per clk_out cycle and least clk_out swing, bands nearest 1.6 / 3.1 GHz, the ring started from rest (tile_clock_ratio, tile_clock_swing, and their crossing rows) | 1.99 to 2.01, 90 % of vdd | 2 / 2 and 102.7 / 102.8 %; slow 2 / 2 and 102.8 / 98.3 %, slow -40 C 2 / 2 and 103.5 / 101.7 %; fast 2 / 2 and 102.6 / 102.8 %, fast 125 C 1.14 V 2 / 2 and 102.1 / 102.1 % | tileout at typ, slow and fast, commit 850b30f (schematic), 42 / 93 / 107 s of CPU with the crossings, other runs on the machine |
| divider: wrong counts at 3.1 GHz and at the lowest band, and at the top band | 0 | 0 and 0 | divider, commit 102222b (schematic), 300 s of CPU with the other cores busy |
| fcnt: count error, and counts wrong after a gate 10 to 120 ps before a div4 fall | 0 | 0 and 0 | same run |
| logic: failed checks, and outputs unknown after reset | 0 | 0 and 0, no listed miss: lms's trained grid within 1.5 ps of the model's dtc of 3.64 ps a code at both sampler offsets and at the near-integer hold, and every point within two periods of 16.37 within 3 ps of a dtc 0.8, 1.15 and 1.35 times as slow (a case that cocotb fails is counted) | logic, single-bench run of commit 155695b (RTL in Icarus, model cases around the loop model with the vctrl node's filter at typical, bal and the lock cases), 289 s of CPU with up to six other runs on the machine |
| logic: cells on sg13g2_stdcell at typical, 1.20 V | | 37,378 (no latch) | `make logic-synth`, commit 629bf46 |
| ring supply from vreg at 3.09 GHz | 3.0 mA | 2.75 mA (operating point, 27 C; 3.38 mA at 125 C) | ring hand run, band 9, commit 1f49343 |
| lock-full: frequency error, last 20 of 35 cycles | | -120.7 ppm (not settled) | `make lock-full`, commit c85397c, before the ring's PTAT tails: whole deck on transistors, 4,164 s of CPU |

The lock transient of the settling run (`make lock`), drawn from settle on commit 60fa393, before outbuf and fcnt were held still and the truncation tolerance was set to 1:

![settle at typical](doc/lock_transient.png)

Phase noise at CLK_OUT by source, from the model bench's jitter estimate at slow (the run in
the table above; an estimate, since ngspice has no periodic noise analysis):

![phase noise by source at slow](doc/phase_noise.png)

At every corner, from the clean-clone CI run of commit 794343a (`bash .ci/run` with an empty
HOME, started at 22:12, exit 0, verdict SIGNOFF OPEN, 634 tests passed, both faults caught:
cp_bit3_mirror gave bw_min 1.06 / 1.07 / 1.10 MHz and lock_too_early 5 failures).
Model rows come from the model with block parameters from the schematic; every other figure
is from the schematic.

| Row or figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| settle: frequency error, last 20 of 50 REF cycles | 100 ppm | -35.6 ppm | -24.0 ppm | -28.2 ppm |
| settle: largest REF-FB error, last 20 cycles | 40 ps | 14.1 ps | 66.4 ps (not met) | 9.1 ps |
| settle: REF-FB error's mean and rms about it | | 10.0 ps, 2.2 ps | 63.1 ps, 2.0 ps | 6.6 ps, 1.9 ps |
| tenref: periods with a wrong count | 0 | 0 | 0 | 0 |
| tenref: cycles with a correction of the wrong sign | 0 | 0 | 0 | 0 |
| tenref: start frequency error | 300 ppm | +33.5 ppm | +152.3 ppm | +73.3 ppm |
| tenref: largest gap of the model after the step (model_agreement) | 20 % | 36.2 % (not met) | 40.1 % (not met) | 37.1 % (not met) |
| osc: lowest frequency, -40 C / 125 C | at most 1.6 GHz | 1.156 / 1.153 GHz | 0.969 / 0.970 GHz | 1.405 / 1.403 GHz |
| osc: highest frequency, -40 C / 125 C | at least 3.1 GHz | 4.206 / 4.113 GHz | 3.603 / 3.459 GHz | 4.994 / 5.056 GHz |
| osc: least band overlap, -40 C / 125 C | at least 10 % | 71.7 / 68.3 % | 70.7 / 68.1 % | 72.9 / 69.2 % |
| osc: least fine range of a band (ring_fine_range) | at least 8 % | 9.54 / 8.36 % | 9.27 / 8.15 % | 9.84 / 8.61 % |
| osc: margin of a band locked at one temperature and held (ring_hold) | at least 1 % | 2.71 / 2.63 % | 2.42 / 0.26 % (not met) | -0.11 / -0.09 % (not met) |
| osc: largest frequency change of a held band, -40 to 125 C | | 1.29 / 1.67 % | 1.18 / 2.36 % | 3.90 / 4.44 % |
| osc: largest over smallest local gain inside the window | 1.05 (plan) | 1.23 / 1.52 | 1.20 / 1.51 | 1.27 / 1.53 |
| dtc: full scale at trim 0, -40 C and 125 C at 1.14 V and 1.26 V, ibias from the bias cell (single-bench runs of commit 878181d) | at least 688 ps | 885.0 to 991.4 ps | 1101.6 to 1276.7 ps | 698.75 to 767.2 ps |
| dtc: full scale at trim 1, -40 C and 125 C at 1.14 V and 1.26 V (same runs) | | 503.9 to 575.3 ps | 629.2 to 746.1 ps | 396.4 to 442.1 ps |
| dtc: largest DNL over 6 mismatch samples (same runs) | 0.5 LSB | 0.332 LSB | 0.370 LSB | 0.330 LSB |
| dtc: largest distance of a code from the eight-segment grid (same runs) | | 1.08 ps | 1.36 ps | 0.86 ps |
| pump: static phase offset at 100 uA over 0.3 to 0.9 V, worst of 3 samples, read settled (cp_offset) | 10 ps | 47.2 ps (not met) | 174.7 ps (not met) | 37.8 ps (not met) |
| model: least phase margin over every band and word, filter of the whole vctrl node (model at each corner, commit 2c3ba22) | 55 deg | 57.4 deg | 57.3 deg | 57.0 deg |
| model: least closed-loop bandwidth (same runs) | 2.8 MHz | 3.26 MHz | 2.96 MHz | 3.38 MHz |
| model: greatest closed-loop bandwidth (same runs) | 5.2 MHz | 4.25 MHz | 4.10 MHz | 4.22 MHz |
| model: largest over nominal loop gain (same runs) | | 1.29 | 1.38 | 1.24 |
| model: longest relock to 100 ppm (relock; model at each corner, single-bench runs of commit 155695b) | 4 us | 2.99 us | 3.20 us | 2.84 us |
| model: longest relock to 100 ppm over case R1's steps, the grid trained cold and run hot (relock_r1, same runs) | 4 us | 3.05 us | 3.04 us | 2.69 us |
| model: longest relock to 100 ppm over case R7's steps, the die's temperature changed at 24.0 (relock_r7, same runs) | 4 us | 2.95 us | 2.97 us | 2.72 us |
| model: the same at 31.0, then 30.995 (relock_r7_top, same runs) | 4 us | 2.97 us | 2.86 us | 2.74 us |
| model: the same at 16.0, then 16.003 (relock_r7_bottom, same runs) | 4 us | 15.58 us (not met) | 15.62 us (not met) | 15.57 us (not met) |
| model: longest time from a word write to LOCK (lock_time, same runs) | 4 us | 3.48 us | 3.75 us | 3.29 us |
| model: worst fractional spur after calibration (spur and the stretch row's -42 dBc), no case ending in CAL_FAIL (same runs) | -35 dBc | -46.4 dBc | -45.4 dBc | -45.1 dBc |
| model: jitter at 3.1 GHz, counted sources only (estimate, same runs) | 10 ps | | 13.0 ps (ring 13.0 ps), ldo and div2 not counted, so the row stays unmeasured | |
| divider: wrong counts at 3.1 GHz and the lowest band, and at the top band | 0 | 0 and 0 | 0 and 0 | 0 and 0 |
| fcnt: count error, and counts wrong after a late gate | 0 | 0 and 0 | 0 and 0 | 0 and 0 |
| mmd and fcnt supply at 3.1 GHz | 3.0 mA | 2.83 mA | 2.66 mA | 2.98 mA |
| logic: failed checks and outputs unknown after reset (RTL, no corner) | 0 | 0 and 0 (no listed miss, logic on commit 155695b) | | |

The osc bench loads the ring with the mmd's own input network and input amplifier, and with
div2. Against the whole mmd as load no band moves by more than 0.02 %, and cell 0 alone moves
bands by 0.01 to 0.05 %. It times the ring's second whole cycle, which reads 0.9 to 2 % slow against a settled ring;
that is listed in `signoff/pending`. The tuning curves of every band from the osc bench at
typical, -40 C and 125 C, from its run on commit 452f33e (schematic; `make plots` draws them
again):

![tuning curves at typical](doc/tuning_curves.png)

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. It runs
every bench of `signoff/tileclock.toml` at the typical, slow and fast corners and holds each
figure to the specification's locked limits (`signoff/tileclock.limits.toml`). The last line
of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, which CI prints.

## Usage

On a fresh clone, two commands are all the set-up a user needs:

```
make lock     # the loop at typical: settle and tenref, a summary of the lock rows, doc/lock_transient.png
make ci       # the unit tests and the whole sign-off, then the open items
```

The Makefile makes its own venv in `build/venv` from `requirements.txt` on first use, and
puts it first in PATH for the benches. `make ci` is the test command: it builds the logic
from source, runs the unit tests (`make test`), then `signoff run` on each configuration in
`signoff/` and prints the open items (`make check`). `.ci/run` installs the system packages
it needs and calls `make ci`. Other targets:

| Target | What it runs |
|---|---|
| `make osc`, `make dtc`, `make settle`, `make tenref` | one bench at the typical corner |
| `make lock` | settle and tenref at typical in one `signoff sim` run, then a summary of the lock rows (`tileclock/locksummary.py` reads signoff's table); it fails only when a lock row misses or did not run, so tenref's model_agreement is printed but does not decide it. In a fresh clone of commit 985055f with an empty HOME it built its venv, ran both benches, printed every lock row met and model_agreement missed, and ended with exit 0 (22 min 22 s of wall time and 2,027 CPU s on two cores) |
| `make cptable` | the ring's band and local-gain runs at typical, -40 C and 125 C (`make -j2 cptable` runs the two side by side), then `rtl/gen_cptable.py` rewrites `rtl/cptable.sv` |
| `make dtc-load` | the dtc's delays at the grid codes with the real pfd and sampler on its output, against the sweeps' stand-in load, at typical (about 1 CPU minute) |
| `make pump-design` | the pump's DC currents held in each state and the charge of each side alone, at typical |
| `make plots` | the osc bench and settle at typical and the model bench at slow, drawing `doc/tuning_curves.png`, `doc/lock_transient.png` and `doc/phase_noise.png` |
| `make logic-synth` | the logic mapped to sg13g2_stdcell by Yosys, with its cell count; fails on a latch or a logic loop |
| `make lock-full` | the whole transistor deck settling at typical (about an hour, not in CI) |

The tools used are ngspice 45 with the IHP SG13G2 models, Icarus Verilog 13 (through
ngspice's d_cosim, and under cocotb for the logic bench), Yosys with read_slang, and
Python 3.11 with numpy, scipy, matplotlib, pytest and cocotb.

CPU time of one run of each bench (its cpu_s: user and system time of the bench and its
ngspice and Icarus children), one thread a run, from the clean-clone CI run of commit 794343a
named under Results, where up to eight runs share the machine's eight cores:

| Bench | Runs in CI | Typical | Slow | Fast | All runs |
|---|---|---|---|---|---|
| osc, -40 C / 125 C | 6 | 401 s / 348 s | 363 s / 407 s | 343 s / 434 s | 38.3 min |
| dtc, a mismatch sample (clean-clone CI run of commit e787fc0, not this one) | 18 | 105 to 110 s | 107 to 135 s, and 217 s for sample 3, whose trim 1 sweep ran again tight | 120 to 134 s | 39.7 min with the ends |
| dtc, a temperature end at one supply (single-bench runs of commit 878181d with up to seven runs on the machine, not this one) | 12 | 28.8 to 31.8 s | 28.0 to 31.1 s | 28.2 to 29.2 s | |
| divider | 3 | 183 s | 197 s | 211 s | 9.9 min |
| pump, a mismatch sample | 9 | 49 to 72 s | 52 to 55 s | 56 to 70 s | 9.1 min |
| model (block fits with the vctrl node, loop around the logic with training in two passes, jitter at slow; clean-clone CI run of commit 54d12fb, not this one; case R7, added since and run at 31.0 and 16.0 too, takes 36 / 43 / 39 s of it at typ / slow / fast in the single-bench runs of commit e2651da) | 3 | 272 s | 344 s | 334 s | 15.8 min |
| model under the fault cp_bit3_mirror (same run as the line above) | 3 | 281 s | 304 s | 387 s | 16.2 min |
| settle (fits included) | 3 | 534 s | 495 s | 556 s | 26.4 min |
| tenref (fits, placing runs and the model included) | 3 | 975 s | 969 s | 1,125 s | 51.1 min |
| tileout, with the crossing at slow and fast (clean-clone CI run of commit 3fb3a76, not this one) | 3 | 38 s | 70 s | 81 s | 3.1 min |
| logic (RTL), and under the fault lock_too_early (clean-clone CI run of commit 54d12fb, not this one) | 2 | 105 s and 104 s | | | 3.5 min |

The whole CI run of commit 794343a took 46 min 49 s of wall time and 228 CPU minutes on 8
cores (`/usr/bin/time` around `.ci/run`, user 13,588 s and system 75 s), against 54 min 39 s
and 247 CPU minutes for commit 7fa891b, and against a budget of 45 minutes (aim 30) and, for
the benches that exist now, 150 CPU minutes. The unit tests took 1 min 54 s. tenref, the
model with its fault runs, osc and dtc are most of it. tenref at fast, the last spec run to
start (19 minutes in), ended at about 38 minutes, and the fault runs took the last 9. At
these CPU figures a machine with two cores would take about 114 minutes, near the
120-minute limit; its lighter load would lower each run's CPU by an amount not measured
here. This stands in `signoff/pending` (ci-time).

The clean-clone CI run of commit 3fb3a76, which added the tileout bench, took 25 min 12 s of
wall time and 124 CPU minutes (user 7,374 s and system 63 s) on another machine with eight
cores, exit 0, verdict SIGNOFF OPEN, 643 tests passed, both faults caught. Its benches each
took about half the CPU time of the run above (tenref 510 to 555 s, osc 199 to 260 s, the
model 253 to 344 s), so the two runs are not comparable bench by bench.

The clean-clone CI run of commit e787fc0, after the dtc took its current from the bias cell and
its top two bits became segments, took 30 min 33 s of wall time and 157 CPU minutes (user
9,357 s and system 71 s) on eight cores, with an empty HOME and ../shared beside the clone:
exit 0, verdict SIGNOFF OPEN, 650 tests passed, both faults caught. The dtc took 39.7 of those
minutes, tenref 33.5, osc 17.7, the model 16.4, settle 14.2, divider 6.1, tileout 4.0 and the
pump 5.4.

The clean-clone CI run of commit 7b51f15, after the model's loop filter took the whole vctrl
node and the cptable its codes 8 to 10, took 30 min 25 s of wall time and 153 CPU minutes
(user 9,075 s and system 78 s) on eight cores, with an empty HOME and ../shared beside the
clone: exit 0, verdict SIGNOFF OPEN, 660 tests passed, both faults caught (cp_bit3_mirror
gave bw_min 1.01 / 0.91 / 1.06 MHz at typ / slow / fast, and lock_too_early 5 failures). The
node's fits took 59 / 52 / 89 CPU s of the model's runs, and the model and logic rows gave
the figures of the single-bench runs that the tables above cite for them.

A run's CPU time depends on how busy the machine is. The cuts of commit 794343a were each
measured beside the unchanged commit under the same load (`doc/failures.rst`, Bench cost):
settle 383 against 477 s at slow, tenref 839 against 940 s at typ, the model 423 against 441
s at typ. In this CI run osc and dtc read 20 to 30 % more than in the run of 7fa891b with the
same decks, and a pump sample took 47 s with two runs on the machine against 59 to 64 s with
eight (typ, commit 7f5ac46).

`make lock-full` runs the whole transistor deck for 35 reference cycles from a 150 ps phase
error at typical. Its run on commit c85397c is in the results table: 4,164 s of CPU, and the
loop had not settled to 100 ppm by the last 20 cycles.

## Documents

- `doc/interfaces.rst`: block ports, levels, bias and the timing of the fractional path
- `doc/design_review.rst`: the design review's findings and what covers each
- `doc/failures.rst`: design failures met so far, with cause and fix
- `doc/logic.rst`: the logic's registers, sequencer, calibration and its bench's cases
- `doc/loop_model.rst`: the loop model's equations and the model bench's steps
