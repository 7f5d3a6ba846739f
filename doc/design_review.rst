Design review
=============

The plan was reviewed before any circuit was designed. The reviewers had only the
specification and the plan, worked concrete cases through it, and reported faults that
they could show. A second reading of the plan and the specification later added the
cases R1 to R5. The table keeps each finding with its fix and the test or run that
covers it. A finding whose test belongs to a part that is not built yet says so, and
the part stands in ``signoff/pending``.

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
       count stand-in. Not yet covered: landings over gate phases through the model's
       band map, and the relock row.
   * - DR2
     - lms learns the offset between the sampler threshold and the charge pump's
       balance point into GRID_1 to GRID_8, amplified about tenfold.
     - high
     - The lms error is the sign minus its running mean, the mean drives ofs, and the
       cp keeps the static phase offset within 10 ps by replica matching.
     - The sampler's ofs and the cp's offset are measured by their design benches.
       Not yet covered: lms (the model's spur sweep with sampler offsets of plus and
       minus 5 ps, and the logic bench).
   * - DR3
     - The planned filter gives 4.6 MHz once the sampling delay is counted, and a
       fixed varactor makes Kvco / N grow with f.
     - high
     - 3.8 MHz nominal (R 12 kOhm, C1 26 pF, C2 1.3 pF at 100 uA), varactor segments
       switched with the bank's upper bits, a 6-bit cp code from a generated table.
     - The osc bench prints Kvco / f of every band. The 6-bit cp code and the
       segments are built. The model bench prints phase_margin, bandwidth_low and
       bandwidth_high from the blocks at each corner; see ``signoff/pending``.
   * - DR4
     - At near-integer words the residue sweeps inside the loop bandwidth and the
       sign-error update random-walks the grid.
     - high
     - lms holds the grid within 0.05 of an integer, training at 16.37, mu ending at
       2^-16.
     - The logic bench's case grid_hold_words checks the hold. Not yet covered: the
       model's near-integer spur sweep.
   * - DR5
     - A word step after training near 30.88 reaches untrained segments.
     - medium
     - Training at 16.37 reaches codes above 220, per-segment trained flags, and mu
       back to 2^-10 on an untrained segment.
     - The logic bench's case trim_one_training checks mu's return to 2^-10. Not yet
       covered: the model's step case.
   * - DR6
     - The emitter followers sit at 0.60 to 0.69 V, too low for a 1.2 V CML input at
       the cold corner.
     - high
     - The mmd and div2 inputs are AC-coupled through cap_cmim and biased at vcm
       (about 0.85 V) through rppd.
     - The osc bench loads the ring with the mmd's own input network, amplifier and
       cell 0 and with div2, the divider bench drives the mmd like the ring at every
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
     - The logic bench's case grid_hold_words (gain steps while the grid is held). Not
       yet covered: the model's spur case trained at -40 C and run at 125 C. Listed in
       ``signoff/pending``.
   * - R2
     - At fractions near 1/2, 1/3 and similar ratios the residue alternates between a
       few points that advance slowly, so a grid error repeating at that ratio falls
       below the loop's natural frequency and lms makes the grid worse. A later
       near-integer word then freezes the damaged grid.
     - high
     - lms also holds when k FRAC is within 0.03 of an integer for any k from 2 to 8.
     - The logic bench checks the hold on 11 words. Not yet covered: the model's dwell
       at 24.5025, then the spur at 24.01. Listed in ``signoff/pending``.
   * - R3
     - A locked band follows a limited temperature drift. Locked cold with the tile
       idle, a tile that heats by much more than that pins VCTRL, sets LOL and stops
       CLK_OUT while the processor runs.
     - high
     - Compensate the ring bias in temperature so that the drift from -40 to 125 C
       fits the fine range of any band the search can choose.
     - The ring's tails rise with absolute temperature (a delta-VBE cell). The osc
       bench's project row ring_hold locks bands near 1.6, 2.4 and 3.1 GHz at each
       temperature and holds them at the other two; it misses its 1 % margin at slow and
       fast -40 C, which is listed.
   * - R4
     - No bench proved the mmd, fcnt, div2 and outbuf at 3.1 GHz at the slow and fast
       corners, and word 24.37 toggles only the lowest modulus bit.
     - high
     - A divider bench at every corner at 3.1 GHz and at the top band, with modulus
       steps that flip many bits (23 to 24, 31 to 32), requiring exact counts.
     - The divider bench (project row divider_counts).
   * - R5
     - With TRIM = 1 the range halves to below the 611 ps period of the training word
       16.37, so training clips to code 255 and sets CAL_FAIL.
     - medium
     - With TRIM = 1, train at a word whose period fits the short range (30.37), and
       refuse words whose period exceeds the learned range.
     - The dtc bench prints the short range (full_scale_trim_ps), and the logic
       bench's case trim_one_training trains at 30.37 with its own grid and refuses 16.37
       with WORD_ERR.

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
     - tenref prints start_error_ppm. Clean-clone CI run of commit 163b045: count 0 and
       sign 0 at typical (15.4 ppm start) and slow (48.8 ppm).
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
       typical, -22, +75 and +149 ps at slow. The row is listed in ``signoff/pending``.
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
     - doc/tuning_curves.png and doc/lock_transient.png. Phase noise by source waits for
       the model's jitter estimate.
   * - L7
     - CI had no room left: 68.6 minutes and 330 CPU minutes at the review, with the osc
       runs at -40 C past their time-out.
     - high
     - The osc bench loads the ring with the stages it drives instead of the whole mmd
       (437 to 586 s a run in CI, down from over 13 minutes).
     - Not met: the clean-clone CI run of commit a18352e took 81 minutes and 478 CPU
       minutes with the model, pump and logic benches added. Listed in
       ``signoff/pending`` (ci-time) with the README's CPU table.
   * - L8
     - The varactors' slope rises along the control window, so the local gain doubles
       from the lower half to the upper, where the plan allows 5 %.
     - high
     - Each stage's varactors have their own gate bias (0.82, 1.00 and 1.18 V at
       typical) from a ladder that follows the varactor threshold, so their steep
       regions tile the window. The settle and tenref benches still take the pump code
       from the gain across the window, and the model bench uses the local gain at the
       locked vctrl.
     - The osc bench prints kvco_ratio of every band and kvco_ratio_max. osc on commit 1f49343: 1.19 to 1.37, from up to 5.27 before,
       still above the plan's 5 % and listed.
