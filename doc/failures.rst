Design failures
===============

Each failure met while designing, with its cause and fix. Figures come from schematic
simulations at the typical corner unless a corner is named.

Ring oscillator
---------------

- Frequency fell as vctrl rose with PMOS varactors whose gates sat on the collectors. The
  accumulation capacitance is lossy through the n-well in the rfmode=1 model. We use
  inversion-mode NMOS varactors with coupled, biased gates instead.
- The bank did nothing at first. Its plates floated and the operating point left the
  switches off, so each bit now has a minimum pull-down.
- Varactors on one stage only (to save simulation time) let Kvco / f collapse in the fast
  bands, with a 94 % spread. The varactors sit on all three stages.
- Small varactor units with 124 um rppd bias resistors lost half their Kvco and 20 % of
  frequency to the resistors' parasitic capacitance. Units are now 9.8 fF with 40 kOhm,
  and the varactor width is scaled per segment.
- Segments with whole coupling capacitors but fractional varactor widths made bits 2 and
  5 too strong (12 % spread of Kvco / f). Each segment was trimmed in simulation.
- A 1.65 V / 1.30 V start kick gave a singular matrix at the transient's operating
  point. A milder 1.55 V / 1.42 V kick starts the ring every time.
- With every vctrl point in one transient per band, periods were 0.5 to 2 % off after
  2 ns of settling. Each point is its own transient now.
- With only the mmd's front end and cell 0 as the ring's load, a few operating points
  failed at 125 C (band 24 at 0.9 V among them), even from a fresh start. Gmin stepping
  with its default factor of 10 failed there, and so did source stepping. A factor of 100
  finds them, and a point whose operating point still fails is run again in the second
  deck (such a failure used to stop the whole bench).

- A flat tail current let the ring slow by about 9 % from -40 to 125 C, even with the
  varactors taken out, because part of its delay goes as VT / I. A held band drifted
  11.5 % against a fine range of 8.5 %. The tails now come from a delta-VBE cell in the
  ring (25 uA at 27 C, VT ln 8 over 2.4 kOhm), filtered at 0.8 MHz. A held band then moves
  1.3 to 2.1 % at typical and slow (osc bench at commit 1f49343), but the fast corner's
  upper bands rise 3 to 4 % from -40 to 125 C, which is listed.
- The varactors' slope doubled from the window's lower half to its upper half (a ratio of
  up to 5.3 at slow -40 C). Each stage's varactors now have their own gate bias, 0.82,
  1.00 and 1.18 V at typical from a ladder on two nmos diodes that follows the varactor
  threshold, and every varactor is 1.35 times larger to keep the fine range. The worst
  ratio is 1.37 (osc bench at commit 1f49343), still above the plan's 5 %, which is listed.
- Source stepping failed in the PTAT cell's small npn transistors at -40 C, with a NaN
  in their self-heating node. Those two transistors run with selft=0.
- A start-up sink out of the PTAT cell's PMOS gate node carried a flat share of current
  into the tails and still failed some operating points. A 2 uA start current into Q1's
  base node replaces it, and stays out of the tails.
- At fast and 125 C, 6 of the osc bench's 192 transients stopped at 50 fs with time step
  too small at the PTAT cell's Q1 (bands 6 to 11 at 0.3 V, each after a 0.9 V point).
  Added capacitance, a base resistor and self-heating did not help. A point passes when
  its transient starts from the guessed period's time step instead of the step that the
  point before it measured (band 6 at 0.3 V alone, or after band 5 at 0.9 V with the step
  reset). Such a point is now run again in the retry deck, where every point starts from
  the guessed step. The cell's sensitivity to the first step is not understood yet.

- At fast and 125 C about half of the osc bench's operating points failed, singular at
  stage 1's internal collector nodes, because the .ic kick pinned c1p and c1n too hard
  (the VBIC's temperature limiter received a NaN). The kick now holds them through 1 S
  that exists only at time 0. With 1 S, bands 52 to 55 at 0.6 V failed at slow and 125 C
  (thermal runaway of stage 1's HBTs), so the retry deck holds through 1000 S, which
  behaves as the old .ic. Against the .ic, typical periods moved by at most 0.005 %.

- With one varactor bias tap a stage (0.82, 1.00 and 1.18 V) the local gain rippled about
  1.4 times with a period of 0.15 V of vctrl, about the width of the part of the window a
  band is used in, so the loop gain at lock moved 1.7 times between bands. Each stage now
  takes two of six taps from 0.82 to 1.18 V. Evenly spaced taps let the gain fall 10 %
  across the used part because of the body effect, so the steps shrink from 0.082 V at the
  bottom to 0.062 V at the top. The tuning is now S-shaped with flat ends, and a band
  locked away from mid-window and held over temperature keeps less room: ring_hold fell to
  -0.1 % at fast and 0.26 % at slow 125 C (osc at commit db22313), which is listed.
- The jitter estimate gives the ring 9.4 ps against its 4.0 ps budget at slow. Most of it
  lies below 1 MHz, where the tail-reference filter's 100 kOhm resistor moves all three
  tails together. This is open. A lower resistance with a larger capacitor at the same
  corner would cut that noise by about 10 dB.

mmd and fcnt
------------

- Cell 1 stalled the first time p1 was set, because p1 gated the master's input through
  a series switch and the master lost its state in the hold race. p1 now goes through a
  CMOS NAND with r2 into a parallel input of a separate swallow register.
- Cell 1 never toggled at the slow corner. The level shifter put its clock high level at
  0.82 V and the tails fell into triode. The shifter drops less common mode, and the
  clock pairs and bias diode are wider.
- The CML-to-CMOS converter's inputs were crossed, so cell 2 ran on the wrong edge of
  cell 1 and p0 and p1 were missed. The inputs were swapped.
- Cell 0's swallow was lost at the slow corner with a 0.15 V input. The reference
  device, 0.25 V below vdd, could not carry the tail current without crushing the clock
  pair. It is now twice an input's width with its reference 0.2 V below vdd.
- The real ring delivers only about 0.085 V amplitude at the mmd's input, where cell 0
  needed about 0.15 V, so the mmd divided by 16 in the whole loop. An input amplifier
  (one NMOS pair, 900 uA, 700 Ohm loads, gain about 2.2) now drives cell 0's clock, and
  the divider bench drives the mmd with 0.06 V a side.
- The first input amplifier (10 um pair, 700 uA) gave a gain of only 1.4 because its pair
  sat in strong inversion. The pair is 24 um with a 900 uA tail. Cell 0's 55 fF clock
  load still caps its bandwidth near 4 to 5 GHz.
- With 560 Ohm amplifier loads cell 0 ran free at 1.6 GHz and every count came out at
  N / 2, because the slow, small clock edges let it oscillate on its own. 700 Ohm loads
  and a clock common mode pulled down to 0.86 V fixed it.
- With 0.06 V at 1.6 GHz, moduli 23 and 31 still count 22 and 30 (cell 0's
  divide-by-3 is missed). This is open and stands in ``signoff/pending``.
- The divider bench printed an fcnt error of 0 when div4 had stopped (both counts were
  0). It prints no fcnt figure unless div4 runs through the gate.
- fcnt read 39 for 32 at the fast corner. Its clear pulse lasts from the rise of gate
  until the gate flip-flop takes gate in on the next falling edge of div4, so a gate
  that rises just before that edge gives a runt. At fast it only pulls q0 to q2 down to
  about 0.8 V, and the count starts from whatever state the operating point left (7).
  The same runt is there when the operating point happens to leave the counter at zero,
  as it does once the mmd netlist is hierarchical, and the bench then prints an error of
  0. This is open: the clear needs a width that does not depend on the phase of gate.

- fcnt's clear ran from the rise of gate to the next falling edge of div4, so a gate
  that rose just before that edge gave a runt clear and a count that started from the
  flip-flops' old state (2 of 4 counters wrong at every corner in the divider bench's
  clear case). gate now passes two flip-flops on the falling edge of div4, the clear
  lasts exactly one div4 cycle between them, and the second enables the count.
- mmd cell 0 lost its divide-by-3 with small, slow clock edges (moduli 23 and 31 counted
  as 22 and 30 at 1.6 GHz and 0.06 V a side). q2g changed just after ckp rose, while q1's
  master was still tracking. 20 fF of cap_cmim on q2g and q2gb delays that change until
  the master has closed. At slow, 0.95 GHz and 0.06 V a side cell 0 still runs free,
  against the ring's 0.095 V there, which is listed.

div2, outbuf and refbuf
-----------------------

- The first div2 never latched. The hold pair's loop gain was about 0.8 and the tail
  mirror was in triode. Wider pairs, 2.5 kOhm loads and a larger mirror fixed it.
- div2 sat at its balanced point in a noiseless run at 1.6 GHz. One master load is 2 %
  long so that the simulation leaves it.
- At the slow corner div2 followed its input at 1.6 GHz instead of dividing. The hold
  pair is now 1.5 times the data pair, with an 8 um clock pair.
- clk_out's duty cycle was 47.4 % because the clock-gate cell rises slower than it
  falls. The driver inverters are skewed to give 50.0 %.
- After the div2 resize the converter's output no longer reached the rails at 2.7 GHz.
  The self-biased inverters were doubled.
- Driven by the ring itself and started from rest (tileout bench), div2 did not divide at
  the fast corner's band nearest 1.6 GHz (57, 1.601 GHz). clk_out ran at the ring's own
  frequency (0.999 ring cycles a clk_out cycle), at -40 C with 1.26 V and at 125 C with
  1.14 V. The heavy bands give only 0.144 V a side there, and the clock gates saw 0.10 V
  peak differential after the coupling, too little to steer the latch tails. A partly
  steered div2 locked to the ring at 1:1, with both latches following the clock. The
  design bench missed it, because its ideal sources give 0.15 V a side at once. Short
  runs at band 57 (fast, and fast 125 C 1.14 V) of each attempt:

  - Coupling capacitors of 200 fF: divides at -40 C, still 1:1 at 125 C, where the gates
    already saw 0.2 V peak differential. So swing alone was not the cause there.
  - Clock pairs of 16 um with 200 fF coupling: the same.
  - Hold pairs equal to the data pairs: worse, 2.34 at -40 C and clk_out flat at 125 C.
  - A clock amplifier (400 uA, 1.2 kOhm loads to vdd): divides at -40 C, 1.70 at 125 C.
    Its clocks sat at 0.96 V against vcm's 0.85 V, so the off clock device stayed on
    against the tail node, which the track pair holds near 0.3 V.
  - The same amplifier with a 250 ohm common-mode resistor, clocks near 0.86 V: divides
    at every corner and both crossings, and at 1.42 to 1.52 GHz (slow 125 C, slow -40 C,
    fast, fast 125 C), where the plain div2 had also failed at slow 125 C. Its input pair
    was widened from 12 to 16 um, so that the amplifier's tail keeps 0.17 V at slow and
    -40 C. This is the fix. div2 draws 400 uA more.
- At slow and -40 C with the ring at band 4 (3.096 GHz) div2 divided, but clk_out stayed
  flat: outbuf's second stage never switched (ck between 0 and 0.34 V). The self-biased
  inverters sit only about 50 mV above both thresholds there and gave a gain of 1.8 at
  1.55 GHz (3.3 at slow 125 C, 4.3 at typical), and the cross-coupled pair, whose gates
  sit at the rails, held ck against them. With ideal sines outbuf alone needed 0.2 V a
  side, against div2's 0.1 V. Attempts, each judged on tileout and on the outpath design
  bench at typ, slow and fast:

  - A gain stage after the self-biased inverters, the latch moved onto light nodes, and
    ck from one 1 um and 0.5 um inverter: the crossing runs, but ck's duty moved to 51 to
    52 %, and clk_out's to 52.8 % at slow 3.1 GHz (49.3 % before).
  - The same with the 0.5 um NMOS widened to 0.56 um: 50 % at 3.1 and 1.6 GHz, but at the
    top band the duty fell to 41.5 % at typical and 39.0 % at slow, with two runts.
  - The same gain stage and latch with ck buffered by two inverters (1 um and 0.5 um, then
    2 um and 1 um): the crossing runs and the duties stay within a point of before, but
    one clk_out pulse passed at power-up before en was ever taken, since the retiming
    flip-flop started set with en low, and at slow's top band an en edge 116 ps ahead of
    ck gave two pulses of stop latency.
  - That circuit with en also on the flip-flop's reset: no runts, a stop latency of 0 or
    1 pulse, duty 43.5 to 51.1 %. This is the fix.

DTC
---

- The mirrors were 8 % off because devices with different finger widths have different
  narrow-width thresholds. Every mirror device now uses one finger width.
- The ramp current was 115 uA instead of 275 uA, because the ramp switch at the source
  ate the current source's overdrive. A copy of the switch at 1/13 width sits in the
  diode branch so the drops cancel.
- Full scale moved 16 % over temperature with a detector that tripped at the NMOS
  threshold. Its first stage is now balanced and trips near vdd/2.
- The operating point failed at ss and -40 C. The cause was the bistable pfd and
  sampler loads, so supplies and bias now rise from zero and eight warm-up cycles run.
- DNL reached -0.75 LSB at the slow corner with trim = 1, at codes 3 to 4, 7 to 8 and so
  on. The 0.2 um unit switches carried four times the current density of the LSB
  switches. A folded 0.4 um switch per unit brought DNL to 0.2 LSB or less.
- A bench run took 19 CPU minutes with a 100 ps step limit, the clocked sampler, the
  full pfd and kit code buffers. The sweep now steps up to 1 ns (checked against a 1 ps
  step within 0.1 ps) with stand-in loads, and a short run with the real loads checks
  them, for about 3 minutes in all.
- The longest delay passed the 1.3 ns high time of DIV at ss and -40 C with the first
  sizing, since the corner spread is about 1.36 times. The ramp current was re-centred.
- With ibias from the bias cell instead of an ideal 50 uA, the full scale missed 688 ps at
  fast (634.4 ps at -40 C, 601.1 ps at 125 C) and one 1.6 GHz period at fast, 125 C and
  1.14 V (581.4 ps). The cell gives 13 to 19 % more current there and cap_cmim is at bcs.
  The mirror into the pmos diode went from 0.505 to 0.425 of xb0, which gives 703.8 ps and
  680.0 ps (dtc bench, commits b5f623a and c6978d1). The longest delay at slow and -40 C is
  now 1.61 ns, past DIV's 1.3 ns contract, and stays listed (dtc-bias-spread).
- The bias cell in the deck changed the mismatch draws, and sample 2 reached 0.50 to 0.57
  LSB of DNL at code 127 to 128 at every corner, with the old mirror too. Taking bit 7's
  units out of the mismatch removed 0.4 ps of the 0.75 ps excess and its switch none, so the
  cause was bit 7's 32 units against the other 31.75.

  1. 3 um units with the switches, ramp mirror, reset and input inverter scaled to match
     (2.25 times the capacitance and current) left 0.45 / 0.60 LSB at trims 0 / 1 and added
     a systematic 0.17 / 0.34 LSB at code 128, with a start that had not settled after the
     eight warm-up cycles. Dropped.
  2. code6 and code7 select one, two or three equal segments of 16 units through a small
     decoder in the cell, so no step trades more than 16 units: 0.347 / 0.379 / 0.327 LSB at
     typ / slow / fast over 6 samples (commit c6978d1).
- With the longer range the model's spur at slow fell from -46.4 to -40.6 dBc (the spur row's
  -35 dBc holds, the stretch row's -42 dBc does not), in case R1 at 16.003 with a grid trained
  at -40 C. Training at 16.37 reaches code 125 at slow and -40 C, and 16.003 at 125 C needs
  codes up to 149, so part of segment 4 keeps its reset value while the grid is held. The old
  reset grids on the new dtc gave -40.3 dBc, so they are not the cause. Mended by training
  through borrowed periods (Fractional path logic, Relock of a grid trained cold).
- With the decoder, one sample's loose sweep at slow lost a pause: ngspice reached its
  iteration limit on the time point where ``stop when v(out) > 0.9`` was met, ran on to the
  end and started the transient again. Such a sweep now runs again at the tight tolerances,
  198 CPU s against about 100.
- Once dtc_range ran at both supply ends, the full scale at fast, 125 C and 1.14 V was
  679.95 ps against 688 ps (dtc bench, commit 5f3d65e). The ramp current had been set for
  688 ps at 1.26 V, and at 1.14 V the detector trips at a lower ramp voltage, so the range
  there is 3.4 % shorter. Attempts, each on the dtc bench with the bias cell's current:

  1. xb1 and xb2 from 3.4 to 3.3 um (0.4125 of xb0), 3 % less ramp current at both trims:
     698.75 ps at that crossing, DNL 0.332 / 0.370 / 0.330 LSB at typ / slow / fast, and
     the longest delay at slow, -40 C and 1.14 V from 1,614 to 1,658 ps. Kept (commit
     878181d). At typ, -40 C and 1.14 V code 255 now takes 1,311 ps, past DIV's 1.3 ns
     contract as slow was before (dtc-bias-spread).
  2. 3.2 um (0.40 of xb0), run at fast alone: 718.65 ps at that crossing. Not kept, since the
     first meets the row with the smaller move of the slow corner's longest delay.

pfd, charge pump, bias and sampler
----------------------------------

- Steering the idle current into the node that the replica amplifier sensed made the UP
  current grow 2.5 times over a 1 ns pulse. A separate replica unit and a dump follower
  replaced it.
- Single-device steering switches acted as cascodes at the window's ends (13 % mismatch,
  -57 ps offset). Pass gates and a replica that copies their drop fixed it.
- The follower's input pair fell into triode at 0.9 V behind a long PMOS diode load,
  giving up to 64 mV of dump offset. The loads are wide now.
- The bias core settled at 11.6 uA with both bipolars nearly off, held there by the
  amplifier's 7 mV systematic offset. One R2 is 10 % lower and the amplifier's drains
  sit at equal voltages.
- The sampler's operating point failed where switched-capacitor nodes floated beside a
  bistable latch. ofs now switches MOS capacitors whose source and drain sit on the ofs
  lines.
- ofs driven through kit buffers moved the threshold by about 20 ps, because channel
  charge lifted the ofs lines. Each unit has 80 fF of local decoupling.
- The sampler's decisions depended on its previous state through a NAND latch that
  loaded the StrongARM outputs unequally. Equal inverters and a NOR latch follow it now.

- The cp replica's damping resistor xrl ended on vsense, a DC path from the replica node
  to vctrl. Whenever the replica amplifier ran out of range (slow, vctrl 0.9 V) 0.77 uA
  left vctrl with no pulse, about 77 ps of static phase offset. xrl now ends on 2 pF to
  vss, and the leak is about 1 nA at typical (17 to 32 nA of device leakage at slow and
  125 C). settle at slow moved from 93.5 to 80.5 ps.
- The rest of the cp's offset comes from its source-switched units: after a switch
  opens, the mirror keeps conducting until its source node reaches cut-off, which leaves
  31 to 43 fC a pulse, and UP and DN differ by 7 to 12 fC with the corner. No trim of
  widths or timing holds both typical and slow. Steering the idle current into a
  buffered dummy node gave -1 and -4 ps at 0.6 V at typical and slow but failed at 0.3 and
  0.9 V, where the steering pair acts as a source follower and the dummy buffer has about
  20 mV of offset. This is listed.
- A wider UP mirror gives UP its headroom at 0.9 V on 1.14 V but moves the tail-charge
  balance: from 2.5 um up the settling run's frequency error at slow passes 100 ppm, and
  from 3 um the typical rows fail. The mirror stays at 2 um, which is listed.

Fractional path logic
---------------------

- The first slope table (two stages, three quotient bits a cycle) missed the 10 ns
  period by about 12 ns at the slow corner. It has four stages and one quotient bit a
  cycle.
- The slope table has to be full before the first code, while div does not run as long
  as sync is high. The table fills on REF while sync stays high.
- ngspice hung when a d_cosim port on Icarus was wider than 32 bits. The outputs are two
  ports of 16 and 17 bits, whose order Icarus keeps.
- ngspice splits d_cosim's sim_args at commas, so a grid in one plusarg arrived cut
  short. Each grid word has its own plusarg.
- The reset test reported unknowns on a fully known concatenation with Icarus's
  $isunknown. It uses a reduction XOR compared with x.

- bsearch ignored a new start while busy, so a word written during a search finished
  against the new word's target from the old search's bits and landed on neither word's
  band. A start now restarts the search from any phase.
- During the search the band output showed seq's band instead of the trial band, so the
  ring would not have followed the search. It follows the trial band while searching.
- A segment's trained flag needed 64 updates within one window of 1,024, so segments
  used by a few codes never qualified and every visit in run reset mu to 2^-10. A segment
  is trained after 64 updates counted from the start of training.
- lms took a code jump above 128 as a residue wrap, which missed every word whose period
  spans fewer than 128 codes (about W above 24). Wraps come from residue steps of a
  quarter period or more.
- The logic bench first took 179 s of CPU, almost all of it Icarus resolving the LFSR's
  chain, which had one net driver for each shift step. The chain is a function now, with
  the same output.
- With bal driven from the sign's mean, a word written during the first whole bal search
  made the next acquisition search the whole range again, and its wide flags held LOCK at
  24.0 to 4.000 us in the logic bench. seq got a BALANCE state, entered whenever no band
  has a bal value yet, after which lockdet qualifies again (logic at commit 473af3c).
- bal and the wide phase test were built in the logic and the model (merged at commit
  4d875a2) and taken out again (commit 2159343). At typ the model trained without CAL_FAIL
  (spur -46.5 dBc, relock 3.36 us), but at fast and slow it found no lock through the
  training. The training at 16.37 starts from the reset grid, 12 to 15 % off the dtc at those
  corners (706 ps at fast, 881 to 958 ps at slow, against 794 ps), and its periodic error
  flagged wide for longer than the 20 us watchdog. With the training word qualified by the
  count test alone the training ran to its end at fast, but the grid it left still gave
  about 53 ps of periodic error at 16.37 (4 ps at typ), so wide was up in about 11 of every
  100 cycles and LOCK never came. Why lms does not learn the grid at fast is not found yet.
- The cause was lms's grid, not the pump. The reset grid runs 3.1 ps a code while the dtc
  runs about 2.5 ps a code at fast and 3.6 ps at slow, and the loop centres the reset grid's
  error, so the first trained grid had GRID1 to GRID8 shifted together by some 60 ps at
  16.37. The loop's phase takes up a shift common to GRID1 to GRID8 in every segment but
  segment 0, where GRID0 is held at zero, so only segment 0 saw it, and too slowly for the
  step schedule. At fast GRID1 to GRID7 ended 40 to 50 ps above the dtc and wide was up in 7
  to 11 of every 100 cycles (loop around the logic at commit 3e1b972, fast blocks of the
  model bench at commit ccffe8e). The segment that holds the period, only partly reached by
  the training word, also moved its width the wrong way. GRID0's share of a segment-0 edge
  now moves GRID1 to GRID8 the other way, and in training the segment holding the period
  learns its width (commit 9d6617f). The model bench then met spur, relock and lock_time
  with no CAL_FAIL at fast (-45.1 dBc, 3.16 us, 3.61 us, commit f05996d) and typ (-47.3 dBc,
  3.29 us, 3.79 us, commit ba4e406). At slow relock is met (3.59 us) but spur (-32.7 dBc)
  and lock_time (4.15 us) are not.
- At slow lms's gain waited 256 edges after every bal step, so bal's search after a relock
  (1,280 edges) took most of the 1,500-cycle dwell of the R1 case. The gain ended at 1.10
  against the 1.147 needed and the spur at 24.005 was -32.7 dBc (model at slow, commit
  ba4e406). The gain now waits only after a CAL write (commit 43c64e8).
- bal's first search runs on the reset grid, which spreads FB by about 29 ps rms at slow, so
  with the sampler at +5 ps it ended 11 codes low and training ran with the signs mostly
  early (-33.6 dBc at 30.995). In training a mean beyond plus or minus 1/2 now ends bal's
  tracking window after 256 edges (commit 23d6dca). A 256-edge window throughout training
  failed the logic bench's trim_one_training.
- At high FRAC the loop started one REF cycle off. The first FB edge after sync comes about
  FRAC oscillator periods early, and it cleared the pfd's UP left from SYNC before its REF
  edge, so lock_us was 4.02 to 4.28 us at slow for FRAC of 0.7 and more. While hold is high
  and FRAC is 1/4 or more the modulus is now one higher (commit 5b1891d), and at slow the
  step to 30.7 locked in 3.77 us against 4.15 us. The model bench at slow then met spur
  (-46.0 dBc), relock (3.23 us) and lock_time (3.80 us) with no CAL_FAIL (commit f8fdd24).
- The logic bench printed 0 failures while cocotb had failed a case after its checks, with
  "Task was cancelled, but continued running" in the off-frequency case. The bench now reads
  cocotb's results file and counts a case that cocotb failed, and that case stops its tasks
  while the mmd runs (commits f8fdd24 and cd32e67).
- Relock of a grid trained cold. In case R1 at slow (grid trained at 16.37 with the dtc as it
  runs at -40 C, then run with it as at 125 C) the step from 30.995 to 16.003 stayed outside
  100 ppm until 25.56 us after the write, with LOCK at 3.34 us and a 27.2 ps periodic error at
  CLK_OUT (model bench, single-bench run of commit db6d4e8; typ 3.05 us, fast 2.70 us). The
  period reached about code 125 of the cold dtc, 16.003 hot needs codes up to about 154, and
  segments 4 and up kept the reset grid's widths (113 ps against about 150 ps a segment)
  while the near-integer word held the grid. Attempts, on the loop around the logic with the
  slow corner's blocks from those runs (case R1 alone) and on the logic bench's dtc:

  1. Edges that borrow a whole period at random (modulus one lower before the edge, one
     higher after it, the dtc delaying it by a period more) from the training's first edge:
     the training never locked within the 20 us watchdog, and GRID1 to GRID7 ended 60 to
     90 ps below the dtc together, GRID8 200 ps below. The upper segments began hundreds of ps
     off, the loop took up the mean error, and the lower points shifted the other way.
  2. Borrowing from the second window, the points above the reach first put on the line of
     the segment that holds the period: the slow grid within 1 ps and 16.003 relocked in
     2.81 us, but on the logic bench's dtc 15 % slower than the reset grid GRID8 ended 19 ps
     low, and 35 % slower left GRID1 to GRID7 12 to 25 ps low together: one window had not
     removed the reset grid's common shift before borrowing froze it.
  3. Two passes of mu's schedule, the second borrowing, the line taken from the highest
     segment the period covers whole, and the first pass's points held through the second
     pass's first window: every point within 0.8 ps on the logic bench's dtc at 0.8, 1.15
     and 1.35 times the reset grid, and within 0.8 ps of the slow dtc at -40 C in case R1.

  Case R1's first step at slow (16.37 to 24.5025, where the dtc turns hot) still took
  4.21 us, as before: lms's gain moved at most 2.4 % a us against the 15 % it needs, and each
  wrap of the residue's slow drift, every 2 us, pushed the frequency 138 ppm off. Letting the
  gain learn from the acquisition's count test on left 4.21 us; four times the step for the
  first 1023 edges after each restart gave 3.03 us. Model bench, single-bench runs of commit
  32354f6: relock_r1 2.95 / 3.03 / 2.70 us at typ / slow / fast, relock 3.04 / 3.18 / 2.85 us,
  lock_time 3.55 / 3.74 / 3.28 us, spur -45.49 / -45.42 / -45.40 dBc, no CAL_FAIL.

- Relock after the die's temperature changed at an integer word. In case R7 of the model
  bench (trained at 16.37 with the dtc as at -40 C, then 24.0, the dtc turned to the other
  temperature end for 2,000 cycles more at 24.0, then a held word) the step to 24.005 stayed
  outside 100 ppm until 18.26 us after the write at slow, 18.23 us at typ and 18.21 us at fast,
  with LOCK within 3.45 us, while the steps to 24.5025 took 2.41 to 2.99 us (model, single-bench
  runs of case R7 on the logic of commit 28f77fa). At an integer word the residue never wraps,
  so lms's gain learned nothing while the dtc's delay a code changed by 15 %, and at 24.005 it
  learns on one edge in 200, so each wrap put the gain's error on FB. Attempts, on the loop
  around the logic with the blocks of those runs:

  1. Edges that borrow a period at random at every held word within 0.05 of an integer while
     lms runs, with the gain learning on every jump of the residue plus the borrowed period:
     relock_r7 2.97 / 2.95 / 2.72 us at slow / typ / fast, but the borrowed codes' grid error
     joined the residue's periodic pattern, and the spur at 30.999 at fast rose from -46.28 to
     -43.08 dBc (26.98 at slow from -48.51 to -46.65 dBc).
  2. The same borrowing only within 2^-10 of an integer, where the residue wraps at most once
     in 1,024 edges, and elsewhere the wraps alone, which follow 2.4 % a ms: relock_r7 2.97 /
     2.95 / 2.72 us, and every step of the main, sampler and R1 cases gives the same figures
     as before to the last digit. Kept (commit 515900a, whose single-bench model runs gave the
     same figures).

- Relock after the die's temperature changed at the ends of the range. Case R7's history at
  31.0 and at 16.0 (rows relock_r7_top and relock_r7_bottom): on the logic of commit 00283e3
  the step to 30.995 stayed outside 100 ppm at the end of its 15 us dwell at slow and took
  18.21 us at typ and 4.19 us at fast, and the step to 16.003 took 15.62 / 15.58 / 15.56 us at
  slow / typ / fast (model, single-bench runs of commit e2651da). fracpath let an edge borrow
  only for N_INT up to 30, and from 16.0 to 16.001 a borrow needs a modulus of 15 or a carry,
  so at both ends the gain kept its trained value while the dtc's delay a code changed by
  15 %.

  At 31.0, the one word with N_INT 31, FRAC is 0 and no period carries, so a borrow gives
  moduli 30 and 32. fracpath now allows it there: relock_r7_top 2.97 / 2.86 / 2.74 us at typ /
  slow / fast, with relock, relock_r1, relock_r7, lock_time and spur still met (model,
  single-bench runs of commit 155695b).

  At 16.0 no attempt met the row. Attempts on the loop around the logic at slow with the
  blocks of those runs, case R7 at 16.0 alone:

  1. Edges borrowing at the carries up to FRAC 1/64 at N_INT 16: 15.63 us, the gain moved
     0.2 % in the 15 us dwell against the 15 % it needs. Every borrow starts at a carry, so the
     jumps are no more than the wraps.
  2. The gain's step 16 times as far for 1023 edges after each restart: 15.62 us, the gain
     moved 3.1 %, and the history from hot to cold at 16.0, met before, took 5.55 us.
  3. The gain stepping on each of the 16 edges after a jump too, in the jump's direction, for
     1023 edges after each restart: 15.62 us, 2.2 %.

  With moduli 16 to 32 at N_INT 16 the dtc's delay can rise by at most FRAC periods an edge,
  so at 16.0 it cannot rise at all, and no edge there can teach the gain. After the write of
  16.003 the band search restarts the mmd 1.9 us later with the residue at 0, and the first
  wrap comes 338 edges after that, 5.3 us after the write at slow. No edge before it carries
  any sign of the gain, and that wrap, with the gain 15 % off, puts FB 87 ps off and the
  frequency about 440 ppm off. So no rule of the gain can meet 4 us there. The burst scales
  with the gain's error, so only a dtc whose gain holds within about 3 % over -40 to 125 C, or
  a reading of the die's temperature, would meet it. relock_r7_bottom stays unmet, listed in
  ``signoff/pending`` with 15.62 us at slow.

Closing the loop
----------------

- The REF edges of the hold period set the pfd's UP side with no FB edge to clear it, so
  the pump ran for 10 ns at hold release. hold now falls at the first falling edge of
  div after sync, when the first FB edge has reset the pfd.
- The 21 REF cycles that the slope table needs after reset held vctrl at vmid and lost
  its preset. Runs started in lock use the co-simulation wrapper's warm start, which does
  the reset and the table fill before the deck's first time step.
- The wrapper's settings outputs (band, icode, trim, ofs) stayed at 0 in the deck,
  because they were set at time 0 before the co-simulation watched the port. They are
  sent again after the start.
- A second d_cosim instance in one deck crashed ngspice, so the behavioural mmd of the
  settle bench is made of XSPICE gates.
- The ring ran 3 % slow in the whole deck under ngspice's default step control. The
  transistor runs step at 1/50 of the ring period, as the osc bench does.
- XSPICE parts force trtol to 1, which made the settle run too slow. It sets xtrtol=7,
  which moves edges by up to 5 ps.
- The transistor cp, designed against a voltage source, was unstable with the real
  filter as its load: the replica amplifier and the dump follower sensed vctrl and rang
  with C2 (vctrl bounced 40 to 70 mV within 12 cycles). The pump now switches at the
  mirror sources with no dump node, and its replica amplifier senses vctrl through a
  0.2 us low-pass, with a dominant pole on the PMOS gate line.
- The new pump's replica loop first rang with a 150 ns period (its Miller capacitor and a
  second pole). A gain-setting resistor and 2 pF on the gate line replaced the Miller
  capacitor.
- The switching source nodes kicked the NMOS gate line by 110 mV on every pulse through
  the mirrors' gate capacitance. A 4 pF bypass holds it within a few mV.
- The pump's static phase offset at 100 uA is -18, +19 and +59 ps at vctrl 0.3, 0.6 and
  0.9 V, against 10 ps. It is DN-dominant and grows with vctrl, probably from the charge
  that the floating source nodes and the channels leave on vctrl after each pulse. This
  is open and stands in ``signoff/pending``.
- The real mmd divided by 16 instead of 24 or 25 when the real ring drove it, because
  the followers deliver only about 0.085 V amplitude at its input against the 0.15 V of
  its own bench.
- tenref counted every period right but gave 8 wrong signs out of 8. Its start ran
  0.75 % fast (about 7,450 ppm from 4 ns until the first div edge), so fb drifted about
  65 ps a cycle and the drift hid the 50 ps step. The preset vctrl came from runs of the
  ring in its place fed by ideal 50 uA sources and an ideal vcm. With the bias cell in
  their place those runs match the whole deck within about 50 ppm at the same vctrl. The
  runs in place now use the bias cell and the whole deck's start, vctrl is iterated on
  them, and a short run of the whole deck checks the start within 300 ppm before the ten
  cycles. sign_error's baseline also follows the drift that the measured start error
  gives, because a line through the two cycles before the step would amplify their
  cycle-to-cycle error sevenfold by the last cycle.
- With the start fixed, tenref still gave 3 wrong signs, in the last three cycles. REF was
  placed from the dtc bench's delay of the first code, and the dtc in the loop ran 43 ps
  later than that, so the run began 43 ps from lock. The loop's own recovery from that
  error fell below the baseline late in the run. The placing run now records fb, and REF
  is placed on the whole deck's own first fb edge (0.1 ps at the first cycle).
- The whole deck's operating point failed with band 21 at 0.53 V (time step too small at
  the bias core's npn), where band 20 at 0.42 V had passed. The whole-deck runs skip the
  direct Newton attempt and step gmin down by a factor of 100, which finds it.
- The runs in place first moved vctrl twice and then trusted a third, extrapolated value,
  which was 4,900 ppm off on the whole deck because the varactor's gain falls toward the
  window's lower end. They now iterate until they are within 100 ppm, and the band is
  chosen after one run in place, since the osc bench's ring reads about 2 % slower.
- The cptable took each band's gain over the whole window, but the tiled varactors make the
  gain at vmid 1.3 to 1.5 times the window's, and the script's current map was 4 % below
  the pump's. Every band got code 11 or 12 where 7 or 8 was right, so the loop ran up to
  1.7 times hot and bandwidth_high missed. The table now scales the window gain by the
  local-to-window ratio that the osc bench measures at four bands, and takes the pump's own
  line.
- A drain-steered pump (units switched at their drains, pass gates to a buffered copy of
  vctrl while idle) did not meet cp_offset. Driven straight from the pfd's complementary
  lines, both pass gates crossed mid-rail together and the steered node floated (-7 to
  -15 fC a pulse), which make-before-break gates fixed. The idle-node buffer still sat 7 to
  11 mV off at 0.3 V, and even with an ideal idle node the pass gates, weak about 0.1 V
  either side of vctrl, left 2 to 5 fC a pulse. It gave 78 to 224 ps at typ over three
  samples and moved settle at typ to 82.8 ps, so the source-switched pump stays.
- cp_offset's third attempt, on the cause found at the corners: the mirrors stay on, summed
  a side, and one switch pair a side steers the current into vctrl or into a dump node that
  a follower holds at the filtered vctrl. Both sides turn on from their true pfd line and
  off from the complement, hold opens only the switches, and the pfd has single-phase state
  cells of its own with one shared C-element for the reset and bal's trim on each side's
  reset. cp_offset fell from 47.1 ps at typ and 177 ps at slow to 24.1 ps at typ and 32.7 ps
  at slow, with one mismatch sample each at bal's middle code (pump bench at commits
  cbcbbe2 and 4bb696f), still against 10 ps. What is left: the one-unit replica's own
  mismatch sets UP against DN at every code (-5.5 % at typ), the reset pulse is 210 ps at
  typ and 290 to 300 ps at slow, and UP gains at 0.3 V and DN at 0.9 V (-24 / -6 / +21 ps
  at typ). hold_release read 4.44 mV at typ against 3 mV. The pump bench with its bal
  search and hold runs cost 22 to 25 CPU minutes a sample, and settle, tenref and the model
  were not run on it, so it is not in the landed design. Four faults were met on the way.
  One C-element a side, each carrying its side's trim, locked up when the other side fell
  first, so one C-element feeds both trims. Trim capacitors whose channels ended on the bal
  lines kicked the gates driving them (43 ps between UP and DN), so each unit is a switch
  and a capacitor to the rail. A NAND on one side and an OAI on the other gave DN 23 ps
  more width, so the gates are equal. The steering gates lifted holdb on every edge, so it
  is decoupled.
- The model's loop filter was the lpf cell alone, while vctrl also carries the ring's
  varactors, the pump's mirror drains and its 100 kohm / 2 pF sense branch, and the wire.
  Fitted to the whole node (AC at the still ring's operating point, model bench on commit
  5b2d114), C2 reads 1.62 to 1.97 pF over the corners against the lpf's 1.17 to 1.43 pF, and
  the sense branch in parallel lowers R by about 11 % and raises C1 by 2 pF. A 10 mV, 25 MHz
  tone on the oscillating ring drew within 3 % of the small-signal figure. The phase margin
  fell from 60.1 to 60.6 deg to 57.0 to 58.3 deg and held, but the bandwidth fell about
  10 %, to 2.63 MHz at slow against 2.8 MHz. Three mends were compared on that run's node
  and gains at every corner:

  - the sense branch at 400 kohm and 0.5 pF: PM 56.3 deg, 2.87 MHz at slow
  - the lpf's R at 13.4 kohm: PM 56.8 deg, 2.93 MHz
  - the cptable's target raised by 12 / 10.67, the lpf's R over the node's: PM 57.0 deg, 2.96 MHz

  The cptable took the last (codes 8 to 10 in place of 7 to 8, commit 2c3ba22). The model
  then gives PM 57.0 to 57.4 deg and bandwidth 2.96 to 4.25 MHz at the three corners. The logic
  bench's stand-in loop takes the node at typical too. With the new codes and the lpf alone
  its grid checks read 1.96 ps against 1.5 ps, and with the node they pass (commit d6736b8).
  tenref's model with the node missed the transistors by 41.5 % at fast, against 37.6 %, so
  tenref keeps the lpf (commit dd070c7).
- Under the fault cp_bit3_mirror the node's operating point at band 36 and 0.6414 V (typ)
  ended in a NaN in an HBT's thermal node during gmin stepping, so that point's AC analysis
  stopped. The fault's model run then failed and signoff counted the fault as not caught
  (clean-clone CI run of commit 84c1c59). The point failed the same way alone in a deck. It
  is found without KLU or with gmin steps of 10, and on the unchanged cells each way gives
  the same C2. A point whose admittance is not written now runs again in a deck of its own
  with both.
- With the new cptable every band takes codes 8 to 10, which all use bit 3, so under the
  fault cp_bit3_mirror the loop model at slow no longer locked through its training. The model
  bench then exited with an error, and with it went the bandwidth_low figure that catches the
  fault (bandwidth_low was 1.01 MHz at typ and 1.06 MHz at fast under the fault). Now a loop
  model that fails leaves relock, lock time, spur and jitter unprinted, so those rows fail as
  not measured, and the loop-gain rows still stand.
- The pump holds FB 27 ps late at typ and 61 to 65 ps late at slow, beyond the sampler's
  ofs reach of 15 ps, so in the model the sign stays late, lms sets CAL_FAIL in training
  and the reset grid runs. The spur row misses for this reason (listed with cp_offset).
- tenref's operating point failed at slow and fast. The XSPICE OR that holds sync high sat
  at 0 V in the first operating point, so the mmd was solved with sync low and no defined
  state, and the bias core's npn put a NaN in their self-heating node during gmin stepping.
  sync is now held by an analog source, and the bias core's two npn run with selft=0 (26 uA,
  as in the ring's PTAT cell).
- KLU failed the whole deck's operating point at typ and took 14 times the iterations in the
  divider's lowest-band run, so those decks keep the default sparse solver. settle uses KLU.
- div2's behavioural model switched outn 1 ps after outp, which doubled the breakpoints of
  every edge in settle. Both outputs now pass one gate of equal delay.
- tenref's model first started on the first div edge, but the dtc in the whole deck runs
  35 to 67 ps later than its fit. The model starts on the deck's own first FB edge.
- The ring's impulse sensitivity first came from kicks that bunched in phase and missed its
  peaks (jitter 6.15 ps). The kicks are now in phase order on a ring copy beside a quiet one
  on the same time grid (9.45 ps).
- settle read REF to FB 3.4 ps high in the mean at typ under xtrtol=7, and 8.4 ps high once
  div2 and div4 were held still, since the pump's charge a cycle depends on the step inside
  its pulses and the extra time points had hidden it. settle now runs at truncation
  tolerance 1 with steps up to 200 ps, within 1.3 ppm and 0.3 ps of a run with 50 ps steps
  (settle at commit 1790fbd). The xtrtol=7 that known traps give for XSPICE decks no longer
  holds for settle.

Bench cost
----------

- The divider's mmd decks ran 25 steps a cycle at the largest time step, so they cost 2.5
  times what the counts need. They run 10, and every figure agrees with 25 within 0.3 %
  (divider at commit 102222b). At 8 steps the lowest band cost more, since each step took
  more iterations. KLU took five times the sparse solver's CPU on the 3.1 GHz run (406 s
  against 79 s). A coarser step in fcnt's clear deck moved the gate's lead at the counter
  pins by 2 to 3 ps, so that deck keeps 40 steps a div4 cycle.
- The dtc bench's load_error_ps read about 0.4 ps of code history as load, because its
  real-load deck stepped 32 codes a cycle while the stand-in delays came from the sweep of
  one code a step (0.725 ps against 0.329 ps like for like at typ and -40 C). Both decks in
  ``make dtc-load`` now run the same grid codes.
- The osc bench's band points cannot take fewer steps: at 25 steps a cycle every frequency
  moved by -0.36 to -0.66 % and at 100 by +0.09 to +0.14 % (osc deck at typ and 125 C,
  commit a9a681e). Node guesses from a run's own operating point cut the iterations at
  125 C from 366 to 278 a point but are untested at slow and fast, so they are not used.
- The model bench's ring points cannot be timed over one period or after a 1.2 ns settle:
  at typ either moved bw_max by 0.03 to 0.08 MHz against the bench's own 0.04 MHz
  (model at commit 0d6539d).
- ``make plots`` stopped at the tuning curves with 'unrecognized arguments', because
  ``tileclock.plots`` parsed with parse_args and the Makefile gives --title between the
  output and the tables. It parses intermixed arguments now (commit 50a21ef).
- In the whole deck, KLU stopped a run whose .nodeset held a node that touches only rppd
  ends (xtop.xmmd.xfront.pa_top and xtop.xmmd.xshift.ls_top) with "KLU mode cannot create
  a new element". Without those nodes it converged but ran only 1.13 times faster (tenref
  at commit c3c2bad). The .nodeset of a saved operating point was later dropped: at slow
  and fast it fell back to gmin stepping for about 90 s a run, because the models' internal
  nodes take no .nodeset, while a run's own operating point from the ring's start takes 17
  to 28 s (commit 2c259f6). From that start KLU converges at
  typ, slow and fast, and the whole deck now runs under it, with the sparse solver as a
  fallback for a run whose operating point fails (commit bb244ad).
- At 25 steps a ring period the whole deck's ring ran 4,879 ppm slower than at 50, and its
  first FB edge came 60 ps later (tenref placing run at typ), so the whole-deck runs keep
  50 steps a period.
- Two thirds of a dtc sweep's time points lie outside the window from DIV's rising edge
  until out is high, yet the whole sweep ran at reltol 1e-4 and trtol 1. The sweep now
  pauses at each end of that window and runs the rest of the cycle at reltol 1e-3 and
  trtol 7, which halves a sample's CPU (167 to 89 s at typ, dtc at commit 18923a0) and comes
  closer to a reltol 1e-5 reference than before. An option set while a transient is paused
  had no effect at first, because the tran command keeps its own copy of the options. The
  run now starts with run from a .tran card, and since a resume after the last pause starts
  the whole run again, the sweep counts its pauses.
- The osc deck cannot take a .nodeset for its operating point: 1,956 of its 2,294
  unknowns are inside devices (the varactors' NQS nodes and PSP's internal nodes), which a
  .nodeset cannot reach, and Newton from the point's own node voltages did not converge in
  2,000 iterations (typ, 125 C, band 31 at 0.6 V). Neither does one converged state seed the
  next point, since every op or tran finds its operating point again. Gmin steps of 10 in
  place of 100 cut the operating point at 125 C by 7 to 21 % (commit 37776f5), and only
  there, because at -40 and 27 C steps of 100 or source stepping are cheaper.
- In the pump bench, tight tolerances only around each REF edge cut the iterations by 7 %
  and moved the offset at 0.9 V by 0.36 ps (typ, sample 3), because the 50 ps largest step,
  which a run cannot change midway, sets most of the points between pulses. Going straight
  to source stepping cut 9.6 % but moved the offset by 0.1 ps, because the pfd's latches
  reach their operating point by different routes. Neither was taken. The same runs found
  that eight settling cycles leave the offset 3 to 7 ps short of settled at typ (sample 1 at
  0.6 V: 43.3 ps against 46.5 ps after thirty cycles).
- Eight settling cycles under-read the pump's offset by up to 9 ps (typ sample 2 at 0.3 V),
  because the floating sources of the switched-off units settle over hundreds of cycles
  (still 7 mV between cycles 90 and 120). Plain settling to within 0.5 ps would take about
  42 cycles. Each vctrl now settles for 20 cycles at loose tolerances, the nodes that still
  drift steadily are carried forward along their geometric decay, and the measured run
  starts from there through .ic, which costs about 50 CPU s a sample against 85 s and
  comes within 0.75 ps of a 60-cycle run (pump bench at commit a57ea92). The operating point
  could also leave the pfd's UP latch set (typ sample 3), so the pfd's reset is held through
  it.
- A fourth round of cuts, each run beside the unchanged commit 613397a so that both saw the
  same machine load (cpu_s of one run moved by up to 1.65 times with load alone):

  - settle runs truncation tolerance 1 only from 1.6 ns before to 1.6 ns after each REF
    edge and 7 elsewhere, and fails if a DIV, REF or FB edge falls outside its window
    (commits cfea0d3 and eec2205). At slow it took 383 CPU s against 477 and 45,457
    iterations against 55,250, with the phase error 66.40 ps against 67.08 ps. Against a
    run at truncation tolerance 1 throughout, the phase came closer at typ and slow (0.47
    against 0.82 ps, and 0.21 against 0.47 ps) and the frequency at slow, while at typ the
    frequency moved 2.6 ppm further (-35.58 against -32.97 ppm, the reference -30.31 ppm).
  - The loop benches sweep their dtc grid with tight tolerances only from each DIV edge
    until out is high, as the dtc bench does (commit 40b8741). The grid's delays moved by
    at most 0.09 ps at typ and 0.26 ps at slow.
  - The whole deck runs under KLU (commit bb244ad). tenref took 839 CPU s at typ against
    940, and 799 at slow against 904, with the same 14,298 time points and iterations in
    its ten cycles. start_error_ppm and model_error_pct moved by at most 0.2 (from the dtc
    grid), count and sign stayed 0.
  - The model bench's ring points end a few time points after the last rise that a measure
    needs, in place of a guessed length (commit b517191): 423 against 441 CPU s at typ and
    598 against 631 at slow, every row's figure the same but bw_min at typ (3.3013 against
    3.2715 MHz). That figure rests on one point (band 26 at 0.65 V) whose period moves 63
    ppm when the time step is scaled by one part in a million, so it is good to about 0.035
    MHz either way, and against 100 steps a cycle the new run is the closer. Pauses on the
    voltage crossings moved that point by 89 ppm, and a dtc deck at loose tolerances moved
    spur away from a reltol 1e-5 reference (-45.99 against -46.34 and -46.38 dBc). About
    70 % of a model run is ring points, each 1.8 ns of settling and two timed periods.
  - An osc run ends 0.1 period after the last crossing its band needs (commits 42cfc0c and
    57e30e3), 2 to 5 % less CPU with every figure and table the same. A point costs about
    2.3 s, 80 % of it in device evaluation. Gmin factors of 3 or 30, gmin stepping at -40
    C, direct Newton and a looser trtol each cost more iterations or moved a period.
  - The pump bench settles its three vctrl in one ngspice run (commit a13c862), with every
    offset the same to the last digit, about 4 s a sample. A 100 ps largest step in the
    measured run cut 15 % of its iterations but moved the offset at 0.9 V by 3.4 ps (typ,
    sample 2), and the 50 ps step itself reads 0.14 fC off a 5 ps reference there.
  - The dtc sweep spends 71 % of its iterations between each DIV edge and out high. A
    looser reltol outside it moved the DNL by up to 0.02 LSB away from a reltol 1e-5
    reference, and a looser trtol or chgtol inside it moved single steps by 0.07 to 0.21
    LSB, so neither was taken.
  - The divider's decks were already at their cheapest step. A div4 without breakpoints in
    the clear deck saved 21 % of its iterations but moved the gate's leads 0.2 to 0.5 ps
    further from a 160-steps-a-cycle reference.
