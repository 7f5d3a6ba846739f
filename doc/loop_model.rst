Loop model
==========

The loop model in ``loopmodel/`` runs the loop one DIV cycle at a time, in seconds and
volts, from parameters that the block benches measure at the corner. The logic is not part
of it. Each cycle the logic (the RTL through cocotb, or ``tileclock.fracpath`` in the
model's own tests) hands it the modulus, the DTC code, the band, the pump code and ofs, and
gets back the REF, DIV and FB edge times, the PFD error and the sampler's sign.

Blocks
------

=========== ===================================================================================
Block       What the model takes from it
=========== ===================================================================================
ring        measured frequency of each band at three or more control voltages, joined by a
            not-a-knot cubic spline (through three points, the parabola whose slope rises
            linearly, as the varactors' does); the spline's slope is the local Kvco
mmd         a fixed delay from the counted ring edge to the DIV edge
dtc         delays at some codes from 0 to 255, linear between them
pfd and cp  the current of each pump code, and the static phase offset against vctrl
lpf         R, C1 and C2
sampler     decision threshold and the ofs step (ofs moves the threshold by (2 ofs - 15) ps)
refbuf      a fixed delay from REF to the pfd
=========== ===================================================================================

One cycle
---------

The ring's phase is counted in cycles since the last edge that the mmd counted. It grows
as the integral of f(band, vctrl(t)), which the model takes by Gauss-Legendre quadrature,
so vctrl may move under a DIV period. The DIV edge comes when the phase reaches the
modulus, plus the mmd delay, and the FB edge follows by the DTC delay of the code.

The pump runs from the earlier of the REF edge and the FB edge, less its static phase
offset, to the later one. UP runs when REF comes first, so a REF edge before the ring's
counted edge moves that edge too. The sampler calls FB late when FB minus REF exceeds its
threshold.

Between pump pulses the filter's state follows its own equations. With q the charge on
C1 and C2 and d = vctrl - v1, a pump current i gives

.. math::

   \frac{dq}{dt} = i, \qquad
   \frac{dd}{dt} = \frac{i}{C_2} - \frac{d}{R\,C_s}, \qquad
   C_s = \frac{C_1 C_2}{C_1 + C_2}, \qquad
   v_{ctrl} = \frac{q + C_1 d}{C_1 + C_2},

which the model solves exactly over each stretch of constant current.

Linear gain
-----------

``loopmodel.Gain`` gives the open-loop gain from REF phase to FB phase,

.. math::

   G(s) = \frac{I_{cp} K_{vco}}{N} \, \frac{Z(s)}{s} \, e^{-sT/2}, \qquad
   Z(s) = \frac{1 + s R C_1}{s (C_1 + C_2)(1 + s R C_s)},

with Kvco the ring's local gain at the locked vctrl and T the reference period. The delay
of half a period stands for the sampled phase detector. With 100 uA, 13 MHz/V, 12 kOhm,
26 pF and 1.3 pF it gives a phase margin of 61.1 degrees and a closed-loop -3 dB bandwidth
of 3.84 MHz (65.4 degrees without the delay).

The edge model responds to a REF phase step about one reference period ahead of this linear
model over the first ten cycles, by up to 11 % of the step, because the pump's charge
reaches the filter as a pulse at the REF edge. From the tenth cycle on the two agree within
2 % of the step, and the linear model's overshoot is the larger, so its phase margin is the
more cautious figure.

Model bench
-----------

``benches/model.py`` measures the blocks at its corner through the corner's header and
netlist and then sweeps the linear gain.

1. Bands 0 and 63 run at 0.6 V, timed over their second period. The bank is uniform in
   period, so they place the bands that words from 16.0 to 31.0 can use, with one more
   at each end. Those run at 0.6 V, each point from its own operating point and timed over
   two periods after 1.8 ns, and two more bands are added beyond an end that a word still
   uses. Each word goes to the band nearest its frequency at 0.6 V, as the band search
   keeps it.
2. Each used band runs at 0.55 and 0.65 V in the same way. The ring's start kicks the
   varactor bias rail, and periods timed in the second cycle read the gain of the window's
   upper part up to 9 % low. A band whose used part reaches past these points gets a point
   at 0.5 or 0.7 V as well. At the fast corner the slope triples from 0.5 to 0.7 V (band
   43), so a parabola through 0.5, 0.6 and 0.7 V would bend back below 0.5 V.
3. The pump runs at the lowest and highest code that the used bands take, with FB in step,
   500 ps late and 500 ps early, and Icp of every code lies on the line through the two.
4. R, C1 and C2 are fitted to the lpf's admittance from 10 kHz to 300 MHz.
5. Each word on a grid of 0.005, and each word beside a change of band, is placed on the
   band that is nearest the word's frequency at 0.6 V (as the band search keeps it), at the
   vctrl where that band's curve reaches it. The pump code of each band comes from the
   cptable ROM (``rtl/cptable.sv``), and the bench fails without it.

The bench prints the least phase margin and the least and greatest bandwidth with the band
and word where each falls, the largest ratio of local gains inside the part of the window
that a band is used in, the pump code of each band and the CPU time. The tables
``model_bands.txt`` and ``model_sweep.txt`` are left in the run folder.

Comparison with tenref
----------------------

tenref runs the model beside its ten cycles on transistors (``tileclock/tenmodel.py``), with
parameters it measures itself at its corner:

========== ===================================================================================
Parameter  Where tenref takes it from
========== ===================================================================================
ring       its own band's curve from the osc bench, scaled by the ratio of the ring in its
           place (bias cell, mmd and div2 as loads) to the osc bench at mid-window
pump       Icp and balance point of its pump code, from the pump deck with the filter held
           at the start's control voltage
lpf        R, C1 and C2 fitted to the lpf's admittance
dtc        its own grid of delays at codes 0, 32, ..., 256
mmd        the divider bench's latency at modulus 24
refbuf     the refbuf's delay with its loads
========== ===================================================================================

The model starts where the transistors did. Its control voltage is the one at which its
curve runs at the start frequency measured on the whole deck, and its first FB edge is
placed on the deck's first FB edge. Each cycle then takes the modulus and the DTC code that
the logic set in the deck, read from the record at the div edges, and REF moves by the same
50 ps from the third cycle on. ``model_error_pct`` is the largest difference of FB minus REF
between the model and the transistors from the step on, as a share of the step.

Not modelled yet
----------------

The varactor bias rail settles in about 11 ns after a step of vctrl, so the ring's gain
above a few MHz differs from its static curve. The model uses the static curve. The pfd's
reset pulse, UP and DN mismatch beyond the static offset, cycle slips and the frequency
detection of the pfd outside lock are not modelled, and the model raises if edges come out
of order.
