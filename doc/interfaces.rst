Block interfaces
================

Every analog block is one subcircuit in ``spice/CELL.spice``, and the cell name is the
file name. Buses are written bit by bit, least significant bit first in the port list
(``band0 band1 ... band5``). ``spice/tileclock.spice`` connects the blocks.

Supplies and levels
-------------------

======== ======== ===============================================================
Net      Value    Used by
======== ======== ===============================================================
vdd      1.2 V    every block but the ring, and the logic
vreg     1.65 V   the ring alone (from the ldo, a bench source until it exists)
vss      0 V      every block
======== ======== ===============================================================

Every logic signal is a full-swing CMOS level on vdd. Every output of the logic reaches
its block through a kit buffer cell (``sg13g2_buf_1``) placed in the top-level netlist.

Bias
----

The bias cell sources 50 uA at typical from vdd into each ``ib_*`` port. The current moves
with the corner, and the dtc's range and the pump's current follow it: the bias deck
(``benches/bias.sp``, each port into a receiving diode) reads 51.8 uA at typical, 47.3 uA at
slow and 56.5 uA at fast, and 44.2 uA at slow and -40 C and 57.8 to 59.2 uA at fast and
125 C (1.14 and 1.26 V), -15 to +14 % about typical (schematic, commit 942f8cc). The block
that receives it sinks it in its own diode-connected ``sg13_lv_nmos`` to vss and mirrors it
as it needs, so the ``ibias`` node of a block sits between 0.3 V and 0.8 V.

============ ====================================================================
Port         Meaning
============ ====================================================================
ib_ring      ring tail and follower currents
ib_mmd       CML cells of the mmd
ib_div2      div2
ib_dtc       dtc ramp current
ib_cp        charge-pump unit current
ib_ldo       ldo error amplifier (not connected until the ldo is built)
vref         about 0.6 V, the ldo reference
vmid         about 0.6 V, the middle of the control window, for the cp hold
vcm          about 0.85 V, the common mode of the AC-coupled divider inputs
============ ====================================================================

Bias port order: ``vdd vss ib_ring ib_mmd ib_div2 ib_dtc ib_cp ib_ldo vref vmid vcm``.

Block contracts
---------------

ring (``vreg vss vctrl band0 ... band5 ibias outp outn out2p out2n``)
   Frequency rises with vctrl over the control window of 0.3 to 0.9 V. The band code
   B is the binary value of band5..band0, and a set bit switches its capacitor segment
   in, so B = 0 is the fastest band and B = 63 the slowest. outp/outn drive the mmd
   and out2p/out2n drive div2, both AC-coupled at the receiver.

mmd (``vdd vss inp inn vcm p0 ... p4 ext sync ibias div div4``)
   The modulus is N = 32 ext + 16 p4 + 8 p3 + 4 p2 + 2 p1 + p0, from 16 to 32. The
   logic changes p and ext within 1 ns after a falling edge of div. The value set after
   falling edge k is the length, in oscillator cycles, of the div period from rising
   edge k+1 to rising edge k+2. div is CMOS, high for at least 1.3 ns and falls at
   least 2 ns before the next rising edge. While sync is high the chain is held and div
   is low; the first rising edge after sync falls comes after the modulus then set plus
   a fixed latency that the mmd states. div4 is the second cell's output, the input
   divided by 4 while N = 16.

fcnt (``vdd vss in gate q0 ... q9``)
   Counts rising edges of in while gate is high. gate is taken in on in's own clock, so
   no edge is cut. The count restarts at each rising edge of gate and holds after gate
   falls, when the logic reads it.

dtc (``vdd vss in code0 ... code7 trim ibias out``)
   The rising edge of out follows the rising edge of in by a fixed offset plus a delay
   that grows with code. trim = 1 shortens the range to about 0.58 of it (0.56 to 0.59
   at every corner at -40 C and 125 C: 540.2 against 937.4 ps at typical and -40 C; dtc
   bench, single-bench runs of commit c6978d1, schematic). The code changes only while in
   is low, at least 2 ns before its next rising edge.

pfd (``vdd vss ref fb up upb dn dnb``)
   Tri-state phase-frequency detector: up while ref leads, dn while fb leads, both
   reset after a delay. upb and dnb are the complements.

cp (``vdd vss up upb dn dnb icode0 ... icode5 hold vmid ibias vctrl``)
   Pump current (icode + 1) x 6.25 uA, from 6.25 to 400 uA. up sources current into
   vctrl and dn sinks it. hold ties vctrl to vmid and stops the pump.

lpf (``vctrl vss``)
   R in series with C1, with C2 in parallel.

sampler (``vdd vss ck in ofs0 ... ofs3 sign``)
   On the rising edge of ck, sign goes high if in has not yet risen (FB late) and low
   if it has. sign holds until the next rising edge of ck. ofs moves the decision
   instant by (2 ofs - 15) ps, a positive value making the sampler decide later.

refbuf (``vdd vss ref ref_pfd ref_smp ref_logic``)
   Buffers the reference and drives the pfd, the sampler and the logic separately.

div2 (``vdd vss inp inn vcm ibias outp outn``)
   CML divide-by-two of the oscillator. Its inputs are AC-coupled, biased at vcm and
   amplified before the latches' clock pairs, so that the ring's 0.1 V a side at the fast
   corner's heaviest bands still steers the latch tails.

outbuf (``vdd vss inp inn en clk_out``)
   CML-to-CMOS converter and driver for the 200 fF tile load. en stops and starts
   clk_out low without a runt pulse, and clk_out stays low from power-up until en is
   taken.

Timing of the fractional path
-----------------------------

The logic runs on the falling edge of div. After falling edge k it sets the modulus of
the period between rising edges k+1 and k+2 and the dtc code for rising edge k+1.

Top level
---------

``spice/tileclock.spice`` holds two subcircuits. ``tileclock_core`` contains every block
except the ring, the mmd and div2, together with one ``sg13g2_buf_1`` on each logic output.
``tileclock`` places the core beside the ring, the mmd and div2, so a bench can run the
whole deck from ``tileclock`` or put its own models of the three fast blocks around
``tileclock_core``. Neither is a listed cell, and the benches include the file themselves.

The logic-facing ports are the same in both. The inputs are the logic's outputs before
their buffers, and ``ref_logic``, ``div``, ``sign`` and ``q0`` to ``q9`` go back to the logic.

========================= ====================================================================
Port group                Nets, in port order
========================= ====================================================================
supplies and reference    ``vdd vss ref`` (``tileclock`` adds ``vreg`` after ``vss``)
from the logic            ``p0 p1 p2 p3 p4 ext sync code0 ... code7 trim band0 ... band5``
                          ``icode0 ... icode5 hold ofs0 ofs1 ofs2 ofs3 en gate``
to the logic              ``ref_logic div sign q0 ... q9``
tile clock                ``clk_out``
shared with the fast      ``vctrl div4 div2p div2n vcm ib_ring ib_mmd ib_div2``
blocks (core only)        ``p0_buf ... p4_buf ext_buf sync_buf band0_buf ... band5_buf``
========================= ====================================================================

The full port order of ``tileclock_core`` is ``vdd vss ref``, the logic outputs, ``ref_logic
div sign q0 ... q9 clk_out``, then the shared nets. ``tileclock`` ends at ``clk_out``.

=========== ============================================= =====================================
Shared net  Driven by                                     Received by
=========== ============================================= =====================================
vctrl       cp and lpf                                    ring
div         mmd                                           dtc and the logic
div4        mmd                                           fcnt
div2p/n     div2                                          outbuf
vcm         bias                                          mmd and div2 input bias
ib_*        bias                                          ring, mmd and div2
\*_buf      kit buffers in the core                       mmd (p, ext, sync) and ring (band)
=========== ============================================= =====================================

The ring outputs (``outp outn`` to the mmd, ``out2p out2n`` to div2) stay inside
``tileclock``. The dtc output ``fb`` feeds the pfd and the sampler inside the core, and
``ref_pfd`` and ``ref_smp`` come from refbuf. Estimated wire loads sit on ``vctrl``, ``fb``,
``div``, ``div4``, ``div2p/n``, ``ref_pfd``, ``ref_smp`` and the four ring outputs, each on
a line marked ``* wire``.

The benches hold the conventions of the blocks' own benches: vreg comes from a 1.65 V
source through about 4 ohm of rppd with 20 pF of cap_cmim while the ldo is missing, REF is a
100 MHz source with 100 ps edges through 50 ohm, and ``clk_out`` carries the 200 fF tile
load.
