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
     - bit 0 LOCK, 1 LOL, 2 CAL_FAIL, 3 WORD_ERR, 7:4 state, 13:8 band, 19:14 icode, 23:20 ofs
   * - 0x10 to 0x30
     - GRID0 to GRID8
     - read
     - learned delay of codes 0, 32, ..., 256 of the current trim, in 2^-24 REF periods
   * - 0x34
     - COUNT
     - read
     - last fcnt count of the band search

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
     - LOCK, or a slip, which steps the band toward the count and goes back to SYNC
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
with two cycles of settling before it and two cycles for the read after it. The lock detector
takes its baseline 16 cycles after it is enabled, sets LOCK after 128 more cycles within
plus or minus 1, and reports a slip when the counts part by 2. A slip after LOCK is LOL.

Calibration
-----------

lms updates GRID1 to GRID8 of the current trim on every unclipped edge while the word does
not hold the grid, with an error of the sign less its running mean (time constant 64 edges).
The step at mu = 2^-10 is 2^-14 REF periods (0.61 ps) for an error of 1 at the top of a
segment, and mu steps down by one every 1024 updates until 2^-16. A segment counts as trained
after 64 updates since the training started, and an update in an untrained segment sets mu
back to 2^-10.

The grid is held while FRAC is within 0.05 of 0 or 1, or k FRAC within 0.03 of an integer for
any k from 2 to 8. While it is held, a gain between 0.75 and 1.25 scales phi instead, and it
steps by 2^-12 times the error on each edge that follows a residue step of a quarter period
or more (down for a wrap down, so a late edge after it raises the gain). The running mean
moves ofs up by one step every 256 edges while it is above 1/8, and down while it is below
-1/8.

Every 1024 updates the grid is checked. A grid that is monotonic and whose GRID8 covers the
oscillator period becomes the candidate, and the previous candidate becomes the last good
grid if no sign stayed the same for 256 edges in the window and ofs was not at an end. A
check that fails, or a sign that stays the same for 4096 edges with ofs at an end, sets
CAL_FAIL, puts the last good grid back and stops lms until the next training. Lock is not
touched.

The grid reaches the DTC map and the registers through a copy on REF. lms publishes it every
16 DIV cycles with a toggle that crosses through two flops, and the copy follows the grid
directly while the DIV side is held.

Synthesis
---------

``make logic-synth`` maps the logic to sg13g2_stdcell at typical and 1.20 V with Yosys and
prints its cell count. It fails on a latch, a combinational loop or an error.

Logic bench
-----------

``benches/logic.py`` runs the cases below in Icarus through cocotb and prints ``failures``
(missed checks, and cases that did not finish) and ``unknown_outputs`` (outputs at X or Z
during or after a reset). In most cases stand-ins take the place of the loop: DIV is one
pulse a REF cycle 0.3 ns after the REF edge, with pulses dropped or added on demand, fcnt
counts a 64-band map uniform in period from 4.3 to 1.2 GHz from a random gate phase, and the
sampler gives random signs from a fixed seed or a stuck value. The cases whose names begin
with model close the loop model around the logic instead (``tileclock.rtlloop``), on the same
band map with every band tuning 13 % of its frequency a volt, a pump of 6.25 uA a code and a
dtc of 3.1 ps a code with a bow of 3 codes. A check that misses on the present design stays in
the bench, counts in ``failures`` and is named in ``LISTED_MISSES``, which the bench's test
holds to.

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
     - R5: training words 16.37 and 30.37, each trim with its own grid, 16.37 refused at TRIM = 1; DR5's mu restart on an untrained segment
   * - band_search
     - nine words from 16.0 to 31.0 land on the nearest band within 25 MHz, gates of 8 and 32 cycles, hold and modulus 16 throughout
   * - lock_detector
     - LOCK 144 to 148 cycles after enable, a difference of 1 kept, 2 gives LOL both ways, a slip in acquisition steps the band
   * - grid_hold_words
     - R2's hold rule on eleven words, and R1's gain steps at the residue's wraps
   * - calibration_cannot_succeed
     - a sampler stuck from the start: CAL_FAIL, the grid before training kept, lock reached
   * - grid_checks_fail
     - a grid made non-monotonic (TRIM 0) or too short for the period (TRIM 1) during training: CAL_FAIL, the grid from the start of the training put back, lock reached
   * - sampler_sticks_while_running
     - a sampler that sticks after training: CAL_FAIL, a last good grid kept and frozen, lock held
   * - model_band_landings
     - DR1: twelve words across the range, twice, so at other gate phases: each locks within 4 us with vctrl inside 0.3 to 0.9 V and no slip
   * - model_sampler_offsets
     - DR2: training with the sampler 5 ps late and 5 ps early leaves GRID1 to GRID6 within 1.5 ps of the dtc and the two grids within 1 ps of each other, and ofs moves against the offset
   * - model_near_integer_hold
     - DR4 and R2: the trained grid (GRID1 to GRID6) within 1.5 ps of the dtc, and each grid from lock to the end of the step unchanged at 24.005, 16.003 and 30.995 and through a dwell at 24.5025 followed by 24.01
   * - model_cold_to_hot
     - R1: a grid trained with the dtc's gain at -40 C and run with it at 125 C (-211 ppm/K): lms's gain within 1 % of the ratio after 1,500 cycles at 24.5025 and still at 24.005, the grid held from lock on
