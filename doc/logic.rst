Logic
=====

``tileclock_ctrl`` in ``rtl/`` is the whole logic of the IP. The registers, the sequencer,
the band search and the lock detector run on REF. The accumulator, the DTC map with its
dither and the lms calibration run on the falling edge of DIV. Everything that the DIV side
reads from REF (word, 1/W, trim, grid hold) is changed only while seq holds the DIV side in
reset, which it does from the start of each band search until sync falls. The accumulator,
the lfsr and the DTC map form one module (``fracpath``). The transistor benches run it alone
inside ``tileclock_frac``, with the word, grid and analog settings as presets.

Registers
---------

The APB port has no wait states. An access to an offset that is not in the table, a
misaligned one, or a write to a read-only register gets PSLVERR and changes nothing.

.. list-table::
   :header-rows: 1

   * - Offset
     - Register
     - Access
     - Contents
   * - 0x00
     - CTRL
     - read, write
     - bit 0 EN, 1 CAL_EN, 2 DITHER_EN, 3 TRIM, 4 OUT_FORCE; reset 0x07
   * - 0x04
     - FRAC
     - read, write
     - a write stages the fraction; a read gives the fraction of the committed word
   * - 0x08
     - INT
     - read, write
     - a write commits INT with the staged FRAC; a read gives the committed INT
   * - 0x0C
     - STATUS
     - read, write ones to clear
     - bit 0 LOCK, 1 LOL, 2 CAL_FAIL, 3 WORD_ERR, 7:4 state, 13:8 band, 19:14 icode, and bal from
       bit 20 up (28:20 with ``BAL_BITS`` = 9)
   * - 0x10 to 0x30
     - GRID0 to GRID8
     - read
     - learned delay of codes 0, 32, ..., 256 of the current trim, in 2^-24 REF periods
   * - 0x34
     - COUNT
     - read
     - last fcnt count of the band search
   * - 0x38
     - CAL
     - read, write
     - bits 3:0 OFS, the sampler's decision offset (2 ps a step); reset 8

The word after reset is 16.37. A write of INT is refused, with WORD_ERR set and the running
word kept, when the word is outside 16.0 to 31.0 (any INT bit above bit 5 counts) or when its
oscillator period is longer than GRID8 of the current trim. LOL, CAL_FAIL and WORD_ERR stay
set until a one is written to them.

Sequencer
---------

.. list-table::
   :header-rows: 1

   * - State
     - Code
     - What happens
     - Leaves after
   * - OFF
     - 0
     - EN low: bias, regulator, CLK_OUT and the DIV side off
     - EN high
   * - BIAS
     - 1
     - bias enabled
     - 200 REF cycles
   * - LDO
     - 2
     - regulator enabled
     - 500 REF cycles
   * - STOP
     - 3
     - LOCK and CLK_OUT's enable low while outbuf stops
     - 8 REF cycles
   * - SEARCH
     - 4
     - hold high, modulus 16, binary band search on fcnt
     - 180 REF cycles
   * - SYNC
     - 5
     - mmd held, ICODE from cptable
     - 2 REF cycles
   * - ACQUIRE
     - 6
     - hold released at the first DIV fall, lock detector running
     - LOCK, or (at the training word, or while no band has a bal value) the counts within
       plus or minus 1 for 64 cycles; a slip steps the band toward the count and goes back to SYNC
   * - BALANCE
     - 9
     - bal searches its whole range, CLK_OUT stopped
     - the end of bal's search, to TRAIN at the training word and otherwise back to ACQUIRE
   * - TRAIN
     - 7
     - lms trains at 16.37 (TRIM 0) or 30.37 (TRIM 1), CLK_OUT stopped
     - mu at 2^-16 or CAL_FAIL, then STOP and the requested word
   * - RUN
     - 8
     - LOCK and CLK_OUT on, lms running or holding
     - a word write, a TRIM change or LOL, each through STOP

Training runs after reset, after EN is set again and after every TRIM change, unless CAL_EN
is low. If the requested word does not fit in the range learned at TRIM = 1, the loop stays
at the training word and WORD_ERR is set.

A search takes three 8-cycle gates for the upper band bits, three 32-cycle gates for the
lower ones and one 32-cycle gate of the neighbour on the other side of the target, each gate
with two cycles of settling before it and two cycles for the read after it.

The pfd keeps running while hold is high, so it holds UP from the REF edges of SYNC, and the
first FB edge is meant to clear it before hold falls at the first DIV fall. The first periods
after sync carry no residue yet, so the first FB edge comes early by up to one oscillator period
(FRAC periods, less the mmd and dtc delays). When it comes before its REF edge, that REF edge
raises UP again, and the loop starts one REF cycle off and pumps the wrong way until it has
gained a cycle. The modulus is therefore one higher while hold is high when FRAC is 1/4 or
more, which puts the first FB edge after its REF edge. This covers the first period and, since
the mmd takes its modulus at the DIV rise, the second. In the model bench at slow (commit
ba4e406) every lock_us above 4 us was at a word with FRAC of 0.7 or more (4.02 to 4.28 us).

The lock detector is enabled when hold opens, so it qualifies during the acquisition. It
takes its baseline 16 cycles after it is enabled and sets LOCK after 64 more cycles in which
the REF and DIV counts stayed within plus or minus 1 and the pfd's ``wide`` input was never
seen high. ``wide`` is taken on REF through two flops, and the pfd holds it for a cycle after
any UP or DN pulse longer than its reset pulse plus 30 ps. The count test alone would pass a
loop that is still 0.8 % off, and at an integer word the residue is zero, so the sampler sees
no dither and ``wide`` is the only phase test left. Once LOCK is set, ``wide`` is ignored. A
slip (the counts 2 apart) after LOCK is LOL.

LOL is also set, and the band searched again, when LOCK has not come 2000 cycles (20 us)
after the end of the band search. Slips that step the band or restart the search on the
way do not restart that time. At the training word, and at any acquisition while no band
has a bal value yet (after a reset with CAL_EN low), the loop enters BALANCE once the counts
alone have held for 64 cycles, because a pump offset beyond 30 ps flags ``wide`` until bal has
moved it. The 20 us then run from the end of bal's search, and the watchdog does not end
inside BALANCE.

Calibration
-----------

lms updates GRID1 to GRID8 of the current trim on every unclipped edge while the word does
not hold the grid, with an error of the sign less its running mean (time constant 64 edges).
The step at mu = 2^-10 is 2^-14 REF periods (0.61 ps) for an error of 1 at the top of a
segment, and mu steps down by one every 1024 updates until 2^-16. A segment counts as trained
after 64 updates since the training started, and an update in an untrained segment sets mu
back to 2^-10.

GRID0 stays at zero, so the share of an edge in segment 0 that would move it moves GRID1 to
GRID8 the other way instead. A shift common to GRID1 to GRID8 is taken up by the loop's phase
in every segment but segment 0, so without this rule such a shift leaves far more slowly than
the training runs. A reset grid of the wrong gain makes one at once: at the fast corner the dtc
runs 2.7 to 3.0 ps a code against the reset grid's 3.64 ps. The loop centres the error of the
reset grid, so the grid first settles with GRID1 to GRID8 about a fifth of half the period
(60 ps at 16.37) above the dtc.

Training runs mu's schedule twice. The residue spans one oscillator period, which at slow and
-40 C is about code 122 of the dtc (611 ps at 16.37 against about 5.0 ps a code), while a word
near 16.0 at 125 C needs codes up to about 154. The first pass learns on the residue alone. Its
reach ends inside one segment (codes 96 to 127 at slow and -40 C, 160 to 167 of segment 5 on
the typical dtc of 3.64 ps a code), whose upper point is barely seen, so while training the
points above that segment's lower point move with it, and an edge inside the segment moves
the lower point by its whole step and the points above by the whole step plus the upper share.
At the end of the first pass the points above the reach go on the line of the highest segment
that the reach covers whole, and the second pass starts at mu = 2^-10.

In the second pass an edge borrows a whole oscillator period at random (one edge in two),
whenever phi + 1/W still lies below GRID8 and the modulus stays within 16 to 32: the
accumulator counts one period fewer before the edge and one more after it, and the dtc delays
it by phi + 1/W, so the edge's time is the same while its code lies a period further up. The
codes then reach two periods or GRID8, whichever is less, which covers every code that any word
uses at any temperature (two periods of 16.37 are 1,222 ps, against about 730 ps for a period
of 16.0 on a dtc trained cold and run hot at slow). The borrow is decided in the map's second stage and
travels with the code, so the modulus of the period before a borrowed edge is one lower and
that of the period after it one higher (16 to 18 at 16.37). Through the second pass's first
window the points that the first pass learned whole hold, so the points just put on the line
learn against them. The loop takes up the mean of every edge's error, so while those points
are still off, the lower ones would see the opposite error and shift together, which only
segment 0's edges pull back, over far longer than a window.

The grid is held while FRAC is within 0.05 of 0 or 1, or k FRAC within 0.03 of an integer for
any k from 2 to 8. While it is held, a gain between 0.75 and 1.25 scales phi instead. It steps
by 2^-12 times the error on each edge whose delay jumps by a quarter period or more from the
edge before, where the delay counts the residue and any borrowed period. The step is down for
a wrap down or the end of a borrow, so a late edge after it raises the gain. The gain learns
from the end of each acquisition's count test, before LOCK, and for the first 1023 edges after
each restart of the mmd it steps four times as far (2^-10 times the error), because the die
may have moved in temperature since the gain last learned: a grid trained at -40 C and run at
125 C needs a gain of about 1.15 at slow, and at the smaller step alone the gain takes over
6 us to get there even where every edge is a wrap (Design failures, Relock of a grid trained
cold).

Within 2^-10 of an integer the residue wraps at most once in 1,024 edges, which is too seldom
for the gain to follow the die's temperature. There, while lms runs, each edge borrows a
period at random as in training's second pass, so about half the edges start or end a borrow
and the gain learns on them. A die that warms or cools at 24.0 is then followed. In case R7 of
the model bench the dtc's 15 % change of gain at slow is taken up within the 20 us dwell, and
the step to 24.005 that follows relocks as fast as any other. At every other held word a wrap
comes at least once in 1,024 edges, so the gain follows 2.4 % a ms, about 50 K a ms at the
typical dtc's -464 ppm/K. The acquisition runs without borrowing. A borrow gives N_INT + c - 1
and the period after it N_INT + c + 1, so fracpath allows it for N_INT up to 30, and at 31.0,
which has no carry, with moduli 30 and 32. From 16.0 to 16.001, where carries are rare, no
edge can borrow within the moduli 16 to 32, so there the gain holds what it last learned, and
a die that changes temperature there leaves the step to 16.003 a slow relock (the project's
row relock_r7_bottom, listed as unmet).

Every 1024 updates the grid is checked. A grid that is monotonic and whose GRID8 covers the
oscillator period becomes the candidate, and the previous candidate becomes the last good
grid if no sign stayed the same for 256 edges in the window and bal was not at an end. A
check that fails, or a sign that stays the same for 4096 edges with bal at an end, sets
CAL_FAIL, puts the last good grid back and stops lms until the next training. Lock is not
touched.

lms's grid updates wait 256 edges (four time constants of the mean) after each bal step and
each write of CAL, because the mean lags a step and the error would carry it into the grid.
The gain waits after a write of CAL only. bal's search after a relock takes 1280 edges, which
at a held word would be most of the time the gain has to follow a temperature change, while
the lag after one bal step reaches only a few of the edges that step the gain. In the model
bench at slow (commit ba4e406) the gain reached 1.10 against the 1.147 that the R1 case needs
after its dwell at 24.5025, and the spur at 24.005 was -32.7 dBc.

Balance trim
------------

The loop holds FB at the charge pump's balance point, and lms wants the sign's mean at zero
about the sampler's threshold, which sits where OFS puts it. The output ``bal``
(``BAL_BITS`` wide, 9 today) trims the turn-off of one pfd output, so it moves the pump's
balance point onto that threshold. A higher code moves the balance point later, which makes
the loop hold FB later against REF, by about 0.5 ps a code. bal resets to its middle code
(256), and lms drives it on DIV from the running mean of the sign (time constant 64 edges).
The pfd has no bal input yet, so bal moves nothing in the circuit.

.. list-table::
   :header-rows: 1

   * - Phase
     - What bal does
   * - from the DIV reset (hold) to the end of the acquisition
     - loads the band's start value at the first DIV edge and holds it
   * - search, when no band has settled since reset
     - binary search over every code from the middle code, 256 edges a bit, a bit cleared when the mean shows FB late
   * - search, otherwise
     - binary search over 32 codes, from 16 below the start value (kept inside the range), 256 edges a bit
   * - tracking
     - every 1024 edges one code down while the mean is above 1/4, one up while it is below -1/4, and none inside; in training after 256 edges while the mean is beyond plus or minus 1/2

The acquisition ends when the loop enters BALANCE, TRAIN or RUN, or when the counts have
held for 64 cycles in ACQUIRE, whatever LOCK says. Each band keeps the value it last settled
at (the end of a search, or a tracking window inside the dead zone). A band with no value
of its own starts from band - 1, then band + 1, then the last value settled in any band.

The first search runs before training, on the reset grid. Its error spreads FB over tens of
ps (about 30 ps rms at slow), so the sign's mean hardly moves with bal and the search can end
several codes from the balance that the trained grid needs. With the sampler 5 ps late the
model bench at slow (commit ba4e406) ended the search at 174 against about 185, and the grid
then trained with the sign mostly early. In training a mean beyond plus or minus 1/2 therefore
ends bal's tracking window after 256 edges, so bal reaches the balance while mu is still high.
A sampler at balance keeps the mean far inside 1/2, so there tracking is as slow as in RUN.

As
an example, a pump that balances 60 ps late with OFS at 8 (threshold 1 ps) settles near code
256 - 59 / 0.5 = 138. STATUS shows bal through a copy on REF, taken through two flops when
two samples in a row agree.

The grid reaches the DTC map and the registers through a copy on REF. lms publishes it every
16 DIV cycles with a toggle that crosses through two flops, and the copy follows the grid
directly while the DIV side is held.

Synthesis
---------

``make logic-synth`` maps the logic to sg13g2_stdcell at typical and 1.20 V with Yosys and
prints its cell count. It fails on a latch, a combinational loop or an error. With bal and its
value for each of the 64 bands the logic maps to 35,621 cells, 3,257 of them flops
(``make logic-synth`` at commit 473af3c), against 30,229 at commit 8cc72ea. lms's step of
every grid point on each edge takes it to 37,349 cells with the same flops (``make
logic-synth`` at commit ba4e406), and the slow corner's changes to lms and the sequencer to
37,378 (commit 629bf46).

Logic bench
-----------

``benches/logic.py`` runs the cases below in Icarus through cocotb and prints ``failures``
(missed checks, cases that did not finish, and cases that cocotb failed after their checks, as
it does for a task that ends in an error) and ``unknown_outputs`` (outputs at X or Z
during or after a reset). In most cases stand-ins take the place of the loop: DIV is one
pulse a REF cycle 0.3 ns after the REF edge, with pulses dropped or added and ``wide`` raised
on demand, fcnt counts a 64-band map uniform in period from 4.3 to 1.2 GHz from a random gate
phase, and the sampler gives random signs from a fixed seed, a stuck value, or the sign of a
loop in lock whose pump balance point is given, moved by bal and taken against OFS's
threshold with 3 ps rms of jitter. The cases whose names begin with model close the loop
model around the logic instead (``tileclock.rtlloop``), on the same band map with every band
tuning 13 % of its frequency a volt, a pump of 6.25 uA a code, the filter of the vctrl node at
typical as the model bench fits it (10.67 kohm, 28.07 pF and 1.79 pF), and a dtc of 3.64 ps a
code with a bow of 3 codes. The model's pfd gives ``wide`` and takes bal. A check that misses on the
present design stays in the bench, counts in ``failures`` and is named in ``LISTED_MISSES``,
which the bench's test holds to.

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
   * - reset_in_every_state
     - RST_N asserted in each of the nine states, no output at X or Z during or after it
   * - words_out_of_range
     - words below 16, above 31 and with high INT bits refused with WORD_ERR, word and lock kept; 16.0 and 31.0 accepted
   * - unused_offsets
     - PSLVERR on unused, misaligned and read-only offsets, no register or state changed
   * - writes_during_search
     - a word written during a search restarts it, and the loop ends at that word and its band
   * - two_writes_100ns_apart
     - of two words committed 100 ns apart the second is the one that runs, and FRAC alone commits nothing
   * - word_write_while_locked
     - DR9: LOCK falls at once, CLK_OUT's enable stays low until LOCK, the search waits for the stop, no LOL
   * - trim_one_training
     - R5: training words 16.37 and 30.37, each trim with its own grid, 16.37 refused at TRIM = 1; segment 6 of the short range trained at 30.37 through borrowed periods; DR5's mu restart on an untrained segment, with segment 6's flag cleared as a training that fell short of it would leave it
   * - band_search
     - nine words from 16.0 to 31.0 land on the nearest band within 25 MHz, gates of 8 and 32 cycles, hold and modulus 16 throughout
   * - lock_detector
     - on a relock, LOCK 80 to 84 cycles after enable, a difference of 1 kept, 2 gives LOL both ways, a slip in acquisition steps the band
   * - lock_wide_flag
     - B2, B5: on a relock, a wide flag in the qualification restarts its 64 cycles, wide on every cycle keeps LOCK away and gives LOL 2000 cycles after the search, wide after LOCK is ignored
   * - bal_ends_and_hold
     - bal on the balance point from reset, held from the search through the acquisition of a relock, then 16 codes down with late signs; early signs take it to its top and keep it there
   * - ofs_writes
     - B3: a pump balance 100 ps late with OFS 0 and 15: bal within 3 codes of the balance point, lock held, no CAL_FAIL; an OFS write blanks lms and bal follows by one code a window
   * - grid_hold_words
     - R2's hold rule on thirteen words, R1's gain steps at the residue's wraps, and R7's borrowed edges and gain steps at 24.0, 24.0005 and 31.0
   * - calibration_cannot_succeed
     - a sampler stuck from the start: bal at zero, CAL_FAIL, the grid before training kept, lock reached
   * - grid_checks_fail
     - a grid made non-monotonic (TRIM 0) or too short for the period (TRIM 1) during training: CAL_FAIL, the grid from the start of the training put back, lock reached
   * - sampler_sticks_while_running
     - a sampler that sticks after training, with bal placed two codes from its top: bal at the top, CAL_FAIL, a last good grid kept and frozen, lock held
   * - model_band_landings
     - DR1: twelve words across the range, twice, so at other gate phases: each locks within 4 us with vctrl inside 0.3 to 0.9 V and no slip
   * - model_off_frequency
     - M6: every band of the ring 0.5 % above the word (16.37) and flat: the counts hold for 64 cycles but LOCK never comes, and LOL follows 2000 to 4400 cycles after the first search (bal's search can hold it back)
   * - model_cycle_slip
     - the ring's phase set back by two DIV periods in lock: LOL within 40 cycles, LOCK and CLK_OUT's enable low, and LOCK again
   * - model_word_locks
     - B2: with the pump 20 ps late, 24.0, 24.0001 and 24.37 each get LOCK within 4 us of the write, no slip
   * - model_other_band
     - B1: with the pump 60 ps late, training ends without CAL_FAIL and bal within 8 codes of the balance point; 24.37 and 30.7 in other bands get LOCK within 4 us and keep that bal
   * - model_sampler_offsets
     - DR2: training with the sampler 5 ps late and 5 ps early leaves GRID1 to GRID6 within 1.5 ps of the dtc and the two grids within 1 ps of each other, and bal follows the offset
   * - model_dtc_gains
     - a dtc 20 % faster, 15 % slower and 35 % slower than the reset grid: training without CAL_FAIL, every grid point within two periods of 16.37 (all of GRID1 to GRID8, and GRID1 to GRID7 at 35 % slower, where the period alone reaches code 124) within 3 ps of the dtc with a mean shift below 1.5 ps, and LOCK at 24.37 within 4 us
   * - model_near_integer_hold
     - DR4 and R2: the trained grid (GRID1 to GRID6) within 1.5 ps of the dtc, and each grid from lock to the end of the step unchanged at 24.005, 16.003 and 30.995 and through a dwell at 24.5025 followed by 24.01
   * - model_cold_to_hot
     - R1: a grid trained with the dtc's gain at -40 C and run with it at 125 C (-211 ppm/K): lms's gain within 1 % of the ratio after 1,500 cycles at 24.5025 and still at 24.005, the grid held from lock on
