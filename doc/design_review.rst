Design review
=============

The plan was reviewed before any circuit was designed. The reviewers had only the
specification and the plan, worked concrete cases through it, and reported faults that
they could show. A second reading of the plan and the specification later added the
cases R1 to R6 (R7 found later), a review of the first loop L1 to L8, a review of the corners M1 to M11
and a review of the balance trim B1 to B5. The tables keep each finding with its fix and
the test or run that covers it. A finding whose test belongs to a part that is not built
yet says so, and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A 32-cycle gate of DIV resolves 3.1 % per count against bands 4 to 5 % apart,
       so the search lands a band off and VCTRL pins at the window's end.
     - high
     - fcnt counts the mmd's divide-by-4 tap while the modulus is 16, a 6-bit binary
       search with 8- and 32-cycle gates, a final neighbour comparison, sync of the mmd
       on a REF edge, and a band step after a failed acquisition.
     - The divider bench counts div4 in fcnt at every corner, and the logic bench's case
       band_search lands on the nearest band for nine words from 16.0 to 31.0 against a
       count stand-in. Its case model_band_landings runs the search through the model's
       typical band map for 12 words both ways (other gate phases), each landing inside
       0.3 to 0.9 V within 4 us. Bench model's relock row: 3.29 us at typ, missed at slow
       (listed in ``signoff/pending``).
   * - DR2
     - lms learns the offset between the sampler threshold and the charge pump's
       balance point into GRID_1 to GRID_8, amplified about tenfold.
     - high
     - The lms error is the sign minus its running mean, the mean drives ofs, and the
       cp keeps the static phase offset within 10 ps by replica matching. M2 moves the
       mean onto bal.
     - The logic bench's case model_sampler_offsets trains around the model with the
       sampler 5 ps late and early, and bench model's spur sweep runs both offsets. The
       pump's balance point lies beyond ofs's 15 ps, so the model's lms sets CAL_FAIL and
       the spur row misses; cp_offset and spur are listed in ``signoff/pending``.
   * - DR3
     - The planned filter gives 4.6 MHz once the sampling delay is counted, and a
       fixed varactor makes Kvco / N grow with f.
     - high
     - 3.8 MHz nominal (R 12 kOhm, C1 26 pF, C2 1.3 pF at 100 uA), varactor segments
       switched with the bank's upper bits, a 6-bit cp code from a generated table.
     - The osc bench prints Kvco / f of every band, and ``make cptable`` prints the local
       gain at four bands. The cptable takes each band's local gain near vmid. The model
       bench prints phase_margin, bandwidth_low and bandwidth_high from the blocks at
       each corner, with the filter fitted to the whole vctrl node (3.26 to 4.25 MHz at
       typ, 2.96 to 4.10 MHz at slow and 3.38 to 4.22 MHz at fast on commit 2c3ba22).
   * - DR4
     - At near-integer words the residue sweeps inside the loop bandwidth and the
       sign-error update random-walks the grid.
     - high
     - lms holds the grid within 0.05 of an integer, training at 16.37, mu ending at
       2^-16.
     - The logic bench's cases grid_hold_words and model_near_integer_hold check the
       hold, the second around the model. Bench model's spur sweep covers 15
       near-integer words; the spur row misses for DR2's cause.
   * - DR5
     - A word step after training near 30.88 reaches untrained segments.
     - medium
     - Training at 16.37 reaches two periods through borrowed periods (R6),
       per-segment trained flags, and mu back to 2^-10 on an untrained segment.
     - The logic bench's case trim_one_training checks mu's return to 2^-10, and bench
       model's step from 30.88 to 16.3 after training gives -59.6 dBc at typ.
   * - DR6
     - The emitter followers sit at 0.60 to 0.69 V, too low for a 1.2 V CML input at
       the cold corner.
     - high
     - The mmd and div2 inputs are AC-coupled through cap_cmim and biased at vcm
       (about 0.85 V) through rppd.
     - The osc bench loads the ring with the mmd's own input network and amplifier
       and with div2, the divider bench drives the mmd like the ring at every
       corner, and tenref runs every block on transistors.
   * - DR7
     - A bank of 1.3 to 3.9 GHz misses 1.6 GHz at the fast corner and has no margin
       at 3.1 GHz at the slow one.
     - high
     - The bank covers about 1.2 to 4.3 GHz at typical, and the dividers work at the
       top band of every corner.
     - The osc rows at every corner at both temperature ends, and the divider bench at
       the top band.
   * - DR8
     - The whole transistor deck needs close to an hour a corner to settle.
     - high
     - The settle run (behavioural ring, mmd and div2 fitted at the corner) and the
       ten-cycle tenref run on transistors stand in for it. The whole run at typical
       is a make target.
     - The lock rows themselves, and ``make lock-full``, whose run at typical is
       recorded in the README (4,164 s of CPU, not settled to 100 ppm in 35 cycles).
   * - DR9
     - A word write leaves LOCK set while the search tries bands, so CLK_OUT follows
       them.
     - medium
     - seq clears LOCK and en first and waits until outbuf has stopped, and lockdet is
       held in reset through search and acquisition.
     - outbuf's glitch-free stop is shown by its design bench, and the logic bench's
       case word_write_while_locked keeps the enable low until LOCK.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Trained cold at 16.37 and moved to a near-integer word such as 30.02, the held
       grid goes stale when the die warms. A 5 % change of DTC gain leaves a 16.7 ps
       sawtooth at 2 MHz, about -32 dBc, and the spur row misses it because each
       corner trains and measures at one temperature.
     - high
     - While the grid is held, lms still learns a single gain factor from the signs
       just after each residue wrap and scales the held grid by it.
     - The logic bench's cases grid_hold_words (gain steps while the grid is held) and
       model_cold_to_hot (the gain within 1 % of the cold-to-hot ratio around the model).
       Bench model's R1 case, with bal, gives spurs of -49.6 to -56.5 dBc at typ, -48.1 to
       -56.0 dBc at slow and -47.7 to -53.8 dBc at fast, and the project's row relock_r1
       2.95 / 3.03 / 2.70 us (single-bench runs of commit 32354f6).
   * - R2
     - At fractions near 1/2, 1/3 and similar ratios the residue alternates between a
       few points that advance slowly, so a grid error repeating at that ratio falls
       below the loop's natural frequency and lms makes the grid worse. A later
       near-integer word then freezes the damaged grid.
     - high
     - lms also holds when k FRAC is within 0.03 of an integer for any k from 2 to 8.
     - The logic bench checks the hold on 11 words and in model_near_integer_hold.
       Bench model's dwell at 24.5025, then 24.01, gives -48.8, -49.4 and -48.7 dBc at
       typ, slow and fast, inside the stretch row (clean-clone CI run of commit 7fa891b).
   * - R3
     - A locked band follows a limited temperature drift. Locked cold with the tile
       idle, a tile that heats by much more than that pins VCTRL, sets LOL and stops
       CLK_OUT while the processor runs.
     - high
     - Compensate the ring bias in temperature so that the drift from -40 to 125 C
       fits the fine range of any band the search can choose.
     - The ring's tails rise with absolute temperature (a delta-VBE cell). The osc
       bench's project row ring_hold locks bands near 1.6, 2.4 and 3.1 GHz at each
       temperature and holds them at the other two; it misses its 1 % margin at fast and
       at slow 125 C with the six-tap varactor bias, which is listed.
   * - R4
     - No bench proved the mmd, fcnt, div2 and outbuf at 3.1 GHz at the slow and fast
       corners, and word 24.37 toggles only the lowest modulus bit.
     - high
     - A divider bench at every corner at 3.1 GHz and at the top band, with modulus
       steps that flip many bits (23 to 24, 31 to 32), requiring exact counts.
     - The divider bench (project row divider_counts). div2 and outbuf: the tileout rows
       from rest at 1.6 and 3.1 GHz at every corner and the crossings slow -40 C and fast
       125 C 1.14 V, where div2 had locked 1:1 and outbuf stayed silent.
   * - R5
     - With TRIM = 1 the range shrinks to about 0.58 of it, below the 611 ps period of the
       training word 16.37 at typical and fast (395.9 to 540.2 ps; 618.4 to 726.1 ps at
       slow), so training clips to code 255 and sets CAL_FAIL.
     - medium
     - With TRIM = 1, train at a word whose period fits the short range (30.37), and
       refuse words whose period exceeds the learned range.
     - The dtc bench prints the short range (full_scale_trim_ps), and the logic
       bench's case trim_one_training trains at 30.37 with its own grid and refuses 16.37
       with WORD_ERR.
   * - R6
     - Trained cold at slow, 16.37 reaches code 125; hot, 16.003 needs 154, on reset segments.
     - high
     - A second training pass borrows whole periods, reaching two periods.
     - Row relock_r1; logic bench's model_dtc_gains.
   * - R7
     - The die warms at an integer word, where nothing teaches the gain; 24.005 relocked in
       18.26 us at slow.
     - high
     - Edges borrow periods within 2^-10 of an integer, 31.0 included; 16.0 cannot.
     - Rows relock_r7, relock_r7_top, relock_r7_bottom (unmet); grid_hold_words.

Review of the first loop
------------------------

The first closed loop on transistors was reviewed from its landed netlists, benches and
waveforms. Its findings L1 to L8 are kept here in the same way.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - tenref's vctrl preset came from runs of the ring in its place on ideal sources,
       started by a kick and timed before the varactor bias rail had settled. The whole
       deck then started 0.6 % off, FB drifted about 60 ps a cycle, and sign_error saw
       the drift instead of the 50 ps step (8 wrong signs).
     - high
     - The runs in place use the bias cell. Whole-deck placing runs then measure the
       start frequency and correct vctrl along the measured gain until it is within
       300 ppm, REF is placed on the deck's own first FB edge, and the baseline of
       sign_error is a line through the cycles before the step, with the measured start
       drift as its slope.
     - tenref prints start_error_ppm. tenref on commits 37e7262 (typ, slow) and d231baa
       (fast), schematic: count 0 and sign 0 at every corner, starts -4.9, +13.7 and
       -43.3 ppm. sync is held high by an analog source in the operating point, so the
       placing runs pass at slow and fast.
   * - L2
     - After lock, settle's REF-FB error swings from cycle to cycle (about 8 ps rms at
       typical, 11 ps rms about a constant 78 ps at slow) with vctrl flat, while the spur
       row needs a periodic error below 3.6 ps.
     - high
     - The dtc grid that the loop starts from is measured with the bias cell and the
       loop's 3.3 ns DIV pulse instead of an ideal 50 uA and 1.3 ns, which removes the
       grid's 4.7 % gain error. What stays is the loop's own slow return after its
       undershoot and the mmd model's 60 ps edge drawn with two or three time points.
     - settle prints phase_mean_ps and phase_rms_ps over the last 20 cycles: 7.85 ps rms
       at typical on commit 94eb7fe, 5.27 ps with the loop's own grid on commit 469cb2a
       (schematic). The dtc bench prints grid_error_ps. What stays is listed in
       ``signoff/pending``.
   * - L3
     - settle at slow sits at a 78 ps static phase offset. The cp replica had a DC path
       to vctrl through xrl and xrf, and its UP mirror ran out of headroom at 0.9 V on
       1.14 V.
     - high
     - xrl ends on 2 pF to vss, so no DC path leaves vctrl (about 1 nA at typical). A
       wider UP mirror moved the settling rows out of their limits and was not kept. The
       rest of the offset is tail charge of the source-switched units, which needs
       another pump topology.
     - The pump bench and the project's row cp_offset (vctrl 0.3, 0.6 and 0.9 V, every
       corner, with mismatch samples). Pump bench on commit 9daac8e: -0.1, +23.7 and +26.2 ps at
       typical, -22, +75 and +149 ps at slow. A drain-steered pump was tried and not kept
       (commit a4677ff, 78 to 224 ps at typ). The row is listed in ``signoff/pending``.
   * - L4
     - spice/mmd.spice and spice/fcnt.spice were flat netlists written by a script.
     - medium
     - Both are written by hand as hierarchical netlists with their own cells, and the
       generator is removed.
     - The divider rows at every corner. Divider bench on commit 9dcd2fa at typical, slow and fast: no wrong count.
   * - L5
     - The mmd counted moduli 23 and 31 as 22 and 30 at 1.6 GHz with 0.06 V a side, and
       no row covered the low bands.
     - high
     - 20 fF on q2g and q2gb of cell 0 delays its change until q1's master has closed.
       At slow, 0.95 GHz and 0.06 V a side cell 0 still runs free, against the ring's
       0.095 V there, which is listed.
     - The divider bench also drives the mmd at each corner's lowest band with the
       ring's swing there, with the 23 to 24 step and the 31 to 32 boundary, under the
       same rows. Divider bench on commit 9dcd2fa: no wrong count at the lowest band at every corner.
   * - L6
     - No plot was committed.
     - low
     - ``make plots`` runs the osc bench and settle at typical and draws the tuning
       curves and the lock transient, each titled with its run.
     - doc/tuning_curves.png, doc/lock_transient.png and doc/phase_noise.png (the model
       bench's jitter estimate at slow, commit 8c574c3).
   * - L7
     - CI had no room left: 68.6 minutes and 330 CPU minutes at the review, with the osc
       runs at -40 C past their time-out.
     - high
     - The osc bench loads the ring with the stages it drives instead of the whole mmd.
       The dtc sweeps load out with the flip-flop's clock input stage, the divider's
       runs that do not read fcnt load div4 with fcnt's input inverter, and settle's
       div2 model switches both outputs on one event.
     - Not met: the clean-clone CI run of commit a18352e took 81 minutes and 478 CPU
       minutes with the model, pump and logic benches added, and the model's loop,
       spur and jitter parts add to it. Listed in ``signoff/pending`` (ci-time) with the
       README's CPU table.
   * - L8
     - The varactors' slope rises along the control window, so the local gain doubles
       from the lower half to the upper, where the plan allows 5 %.
     - high
     - Each stage's varactors have their own gate bias (0.82, 1.00 and 1.18 V at
       typical) from a ladder that follows the varactor threshold, so their steep
       regions tile the window. One tap a stage left a 1.4 times ripple, so each stage
       now takes two of six taps. The cptable takes each band's local gain near vmid,
       and the model bench uses the local gain at the locked vctrl. settle and tenref
       still compute their own pump code from the gain across the window, which is
       listed.
     - The osc bench prints kvco_ratio of every band and kvco_ratio_max, and ``make
       cptable`` the local gain at four bands. osc on commits 452f33e and db22313:
       kvco_ratio_max 1.23 to 1.53 over the window and 1.14 inside the part a band uses
       (model at typ), still above the plan's 5 % and listed.

Review of the corners
---------------------

The landed logic, model and corner runs were read as netlists, benches and waveforms, with
short runs at slow and typical. Its findings M1 to M8, and M9 to M11 found later, are kept
here in the same way.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The pump bench at slow gave -22, +75 and +149 ps of static offset at vctrl 0.3,
       0.6 and 0.9 V (177 ps over mismatch samples). DN left 43 fC of tail charge a pulse
       against UP's 31 fC, and the 540 to 580 ps reset pulse of the kit flip-flops turned
       the 5 % current gap at 0.9 V into about 30 ps more.
     - high
     - Units switched at their drains with the sources always on, and a reset pulse of
       about 150 ps (cp_offset's third attempt).
     - Third attempt built and measured on the pump bench, not yet in the landed design:
       24.1 ps at typ and 32.7 ps at slow with one mismatch sample each, against 10 ps, and
       its loop benches were not run (``doc/failures.rst``). cp_offset stays in
       ``signoff/pending``.
   * - M2
     - The pump's balance point lay far beyond ofs's plus or minus 15 ps, so the sign
       stayed constant, lms set CAL_FAIL and ran its reset grid: spur -18.5 to -29.0 dBc
       and relock 22 to 27 us.
     - high
     - bal, a trim of one pfd output's turn-off, driven by lms from the sign's running
       mean. ofs becomes the register field CAL.OFS, and CAL_FAIL's stuck test looks at
       bal's ends.
     - In the logic and the model, with lms learning the grid at every corner (commit
       9d6617f). Bench model trains without CAL_FAIL in every case at every corner: relock
       3.29 / 3.59 / 3.16 us and spur -47.3 / -32.7 / -45.1 dBc at typ / slow / fast (commits
       ba4e406 and f05996d). Spur at slow stays in ``signoff/pending``. The pfd's trim circuit
       was measured on the pump bench (commit cbcbbe2) but is not landed.
   * - M3
     - The ring's share of the jitter estimate at slow is 12.6 ps against its 4.0 ps
       budget. The tail filter's 100 kOhm moves all three tails together.
     - high
     - A low-noise tail path and the flicker part from the measured sensitivity.
     - Fixed in later work. The jitter row stands in ``signoff/pending``.
   * - M4
     - tenref's model misses the transistors by 36 to 40 %. Its pump balance comes from a
       deck without the bias cell or real edges, read on its second cycle.
     - high
     - Take the balance in place, the pump bench's way.
     - Not built yet. model_agreement stands in ``signoff/pending`` (36.3 % at typ, tenref
       on commit c3c2bad).
   * - M5
     - hold parked the pump's gate lines, so after release the pump ran DN alone for about
       130 ns and vctrl dipped 23 mV. The model's hold set C1 at once.
     - medium
     - Mirrors and replica loop biased through hold, only the switches open. The model
       releases C1 toward vmid over about 0.65 us.
     - Not landed. A pump that stays biased through hold read 4.44 mV at typ against 3 mV
       (pump bench at commit cbcbbe2). The model's release is a fixed 0.65 us time constant
       (commit 3e1b972), not yet taken from R1 and the vmid path. Listed in
       ``signoff/pending``.
   * - M6
     - lockdet counted edges only, so a loop 0.8 % off its frequency ran 128 cycles without
       a slip and got LOCK.
     - high
     - A phase test from the pfd's wide flag (B2).
     - Logic bench cases model_off_frequency and lock_wide_flag (logic on commit 578db02:
       failures 0). The wide flag is in the model and the logic; the pfd circuit's flag is
       not landed, listed in ``signoff/pending``.
   * - M7
     - The clean-clone CI run took 76 minutes and 392 CPU minutes, with the flow, the ldo,
       power and the drawn DTC still to come.
     - high
     - Every bench costed, the existing ones within 150 CPU minutes.
     - Each bench prints cpu_s, recorded a corner in the README, and the cuts that were
       tried are in ``doc/failures.rst``. Not met: the clean-clone CI run of commit 794343a
       took 47 minutes and 228 CPU minutes (7fa891b: 55 minutes and 247), listed in
       ``signoff/pending`` (ci-time).
   * - M8
     - The logic maps to about 30,000 cells, 12,000 of them in parallel multipliers.
     - medium
     - Serial or narrower arithmetic, at most 12,000 cells.
     - Fixed in later work. With bal's band table the logic mapped to 35,621 cells
       (``make logic-synth`` on commit 473af3c). Listed in ``signoff/pending``.
   * - M9
     - With the bias cell's current the dtc spans 601 ps at fast and 125 C.
     - high
     - Ramp mirror at 0.85, code6 and code7 as equal segments.
     - dtc bench with the bias cell at fast: 703.8 ps at 125 C, and 680.0 ps at 125 C and 1.14 V
       (commit c6978d1), mended in M11.
   * - M10
     - The model's filter left out the ring, pump and wire on vctrl.
     - medium
     - Fit the whole node; cptable target 12 / 10.67 higher.
     - Bench model: PM 57.0 deg, bandwidth 2.96 to 4.25 MHz (commit 2c3ba22).
   * - M11
     - At 1.14 V the dtc spans 679.95 ps at fast and 125 C.
     - medium
     - Ramp mirror at 0.4125 of xb0.
     - dtc_range at both supplies: 698.75 ps there (commit 878181d).

Review of the balance trim
--------------------------

The plan's change for M1, M2, M5 and M6 was read once more against the specification and
the whole plan. Its findings B1 to B5 are kept here in the same way.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - After training at 16.37 the loop moves to 24.37 in another band with bal frozen at
       a value that band never locked with, so the sign stays pinned and CLK_OUT stays
       stopped with no flag.
     - high
     - bal tracks from the end of every acquisition, a band that never locked starts from
       its neighbour's value with a search of plus or minus 16 codes, and LOL is set when
       LOCK has not come within 20 us.
     - Logic bench cases model_other_band and the watchdog case (logic on commit 578db02:
       failures 0).
   * - B2
     - At an integer word the residue is zero, so a lock rule that waits for sign changes
       never sets LOCK in a noiseless run.
     - high
     - lockdet's phase test comes from the pfd's wide flag. The sign serves bal and lms
       only.
     - Logic bench case model_word_locks at 24.0, 24.0001 and 24.37 (logic on commit
       578db02: failures 0).
   * - B3
     - bal sized for the pump alone reaches about plus or minus 12 ps, but ofs moves the
       lock point by plus or minus 15 ps, so a legal OFS stops the clock.
     - high
     - bal's range covers the pump's offset, ofs, the sampler's offset and the skew, with
       20 % to spare, in steps of at most 0.5 ps.
     - Logic bench case ofs_writes at both ends of OFS, with bal's 9 bits of 0.5 ps in the
       model (logic on commit 578db02: failures 0). The pfd's trim (commit cbcbbe2, not
       landed) has 8 bits of 0.32 to 0.51 ps. Listed in ``signoff/pending``.
   * - B4
     - With 2 ps steps and no dead zone bal hunts, and lms carries each step into GRID_1.
     - medium
     - 0.5 ps steps, a dead zone of plus or minus 0.25 on the mean, and lms blanked after
       each bal step or OFS write.
     - Logic bench case bal_ends_and_hold (logic on commit 578db02) and bench model's spur
       sweep (-47.3 dBc at typ, commit ba4e406).
   * - B5
     - A lockdet held through acquisition and then counting 128 cycles brings the tile's
       clock back at 4.23 us.
     - medium
     - lockdet starts when hold opens and qualifies over 64 cycles.
     - Bench model's lock_us for the project's row lock_time: 3.79 us at typ, 3.61 us at
       fast and 4.15 us at slow (commits ba4e406 and f05996d). The slow figure stands in
       ``signoff/pending``.
