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
lpf         R, C1 and C2 of the whole vctrl node: the lpf, the pump, the ring and the wire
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
   uses. A point's run stops a few time points after the last rising edge that its timing
   needs. Each word goes to the band nearest its frequency at 0.6 V, as the band search
   keeps it.
2. Each used band runs at 0.55 and 0.65 V in the same way. The ring's start kicks the
   varactor bias rail, and periods timed in the second cycle read the gain of the window's
   upper part up to 9 % low. A band whose used part reaches past these points gets a point
   at 0.5 or 0.7 V as well. At the fast corner the slope triples from 0.5 to 0.7 V (band
   43), so a parabola through 0.5, 0.6 and 0.7 V would bend back below 0.5 V.
3. The pump runs at the lowest and highest code that the used bands take, with FB in step,
   500 ps late and 500 ps early, and Icp of every code lies on the line through the two.
   Its step is set by the truncation error, with the charge tolerance at 1e-18 C because the
   charges on the pfd and cp nodes are a few fC. A fixed 10 ps step left the balance point
   0.8 ps short of a 2.5 ps run at typical.
4. R, C1 and C2 are fitted from 10 kHz to 300 MHz to the admittance of the vctrl node as
   ``tileclock`` connects it: the lpf, the pump with hold low and UP and DN off, the ring on
   vreg with the osc bench's loads, the band and icode bits through kit buffers, the bias
   cell and the wire. The AC analysis runs at the still ring's operating point, at both ends
   of the part of the window that each used band is used in, with the band's pump code. A
   point whose operating point fails runs again in a deck without KLU and with gmin steps of
   10.
   Beside the lpf's 1.3 pF the node holds the varactors, the pump's mirror drains and the
   wire, and the pump's 100 kohm and 2 pF sense branch sits in parallel with R and C1, which
   lowers the fitted R by about 11 % and raises C1 by 2 pF. A word takes its band's two fits
   on the line between them in vctrl. The loop's time model (relock, spur and lock time)
   takes one filter, each of R, C1 and C2 averaged over every fit. The lpf alone is fitted
   and printed as well (``lpf_r_kohm``, ``lpf_c1_pf``, ``lpf_c2_pf``).
5. Each word on a grid of 0.005, and each word beside a change of band, is placed on the
   band that is nearest the word's frequency at 0.6 V (as the band search keeps it), at the
   vctrl where that band's curve reaches it. The pump code of each band comes from the
   cptable ROM (``rtl/cptable.sv``), and the bench fails without it.

The bench prints the least phase margin and the least and greatest bandwidth with the band
and word where each falls, the largest ratio of local gains inside the part of the window
that a band is used in, the pump code of each band, and the CPU time of each part
(``cpu_ring_middle_s``, ``cpu_ring_curves_s``, ``cpu_pump_s`` and so on) and of the whole
run (``cpu_s``), each with its ngspice and Icarus runs. The tables
``model_bands.txt`` and ``model_sweep.txt`` are left in the run folder.

Loop around the logic
---------------------

``loopmodel.closed.EventLoop`` runs the same blocks one event at a time, so that the loop
can leave lock. REF reaches a tri-state pfd, which sets UP on a REF edge unless DN is on, and
DN on an FB edge unless UP is on. A second REF edge while UP is on is a cycle slip, which
the pfd ignores and the model counts. While hold is high the pump ties vctrl to vmid (0.6 V)
and the pfd keeps running. The mmd's restart sets the ring's phase to zero at the REF edge
where sync falls. Outside its measured points a tuning curve goes on straight with its end
slope, and the model keeps the widest such excursion. The ring's phase is taken by
four-point Gauss-Legendre quadrature over pieces of at most one inner time constant of the
filter, and each edge by Newton's method, in plain floats, because this costs about a
tenth of a millisecond an edge against one for the vector form of the edge loop.

``tileclock.rtlloop`` closes this loop around ``tileclock_ctrl`` in Icarus through cocotb.
Python acts only where the logic does:

========== ========================================================================================
Signal     What drives it
========== ========================================================================================
ref_clk    the simulator's own clock, 100 MHz, first rising edge at 5 ns
div        one pulse a DIV cycle, 3.3 ns high, at the ring edge that ends the modulus the logic set
           one falling edge earlier, plus the mmd delay; none while sync or the search holds the mmd
sign       the sampler's level for the FB edge (code of that falling edge), set at the DIV edge
count      the ring's phase at vmid over each gate, counted in div4 edges, from the band map below
hold       from the logic; the model pins vctrl from its rise and releases it at its fall
========== ========================================================================================

The band search reads a map of every band at vmid: the bands the bench measured, and the
others placed uniform in period between them. Only the bands the words use need a tuning
curve, since the search holds vctrl. The harness counts its edges, searches and the seconds
spent in the model.

Relock and spur
---------------

Each step of a case writes a word through APB once the loop runs. The mean ring frequency of
each DIV period (its modulus over its length) is compared with W x 100 MHz, and the relock
time runs from the write to the end of the last period outside 100 ppm. Everything before the
mmd's restart counts as outside.

For the spur we take the ring's counted edges against the ideal train of periods T / W over a
record that holds a whole number of residue periods (2,000 REF cycles for every word swept).
This is FB - REF converted to CLK_OUT: the same error without the DTC's delay and with the
residue's ideal delay put back. A straight line through the means of the first and the last
residue period is taken out, which removes drift and none of the periodic error. A line of
amplitude dt in its spectrum gives a spur of 20 log10(pi f dt) at CLK_OUT's frequency f
(W x 50 MHz). For example, 2 ps at 24.01 gives -42.5 dBc at 1 MHz.

The model bench measures the dtc with the sampler and the pfd's fb input on its output, the
bias cell and the loop's DIV high time. The pfd's REF is held low there, so only the clock
input of its DN flip-flop switches, and the kit flip-flop's stand-in takes the pfd's place
(within 0.09 ps of the whole pfd at every code at typical). A sweep of all 256 codes that way
costs several CPU minutes, so the bench runs codes 0 and 255, each bit alone and beside all
the others, and the grid codes (22 codes after 8 warm-up cycles), and composes every code as
d0 + x + a2 x^2 / s + a3 x^3 / s^2, with x the sum of the code's bit weights and s their
total. It fails if that leaves more than 0.5 ps at a measured code. A second short run at the
temperature end farther from the corner's gives the gain's temperature coefficient.

The bench then runs five cases in one Icarus process, each from reset through training at
16.37:

============== ==========================================================================================
Case           Steps
============== ==========================================================================================
main           16.0, 31.0 and 16.0 again; words 0.001 to 0.1 from an integer on both sides across 16
               to 31; 30.7; 30.88 then 16.3 (DR5); a dwell at 24.5025 then 24.01 (R2)
sampler +5 ps  30.7, 24.005, 16.001 and 30.995 with the sampler's threshold 5 ps late (DR2)
sampler -5 ps  the same, 5 ps early
R1             trained with the dtc's gain at -40 C, then run with it at 125 C: 1,500 cycles at
               24.5025, where the grid is held and every edge is a wrap, then 24.005, 30.995, 16.003
R7             trained with the dtc's gain at -40 C, then four times: 24.0 with the gain at one
               temperature end, 2,000 cycles more at 24.0 with it at the other and no word write,
               then 24.005 or 24.5025 (cold to hot to 24.005, hot to cold to 24.5025, cold to hot
               to 24.5025, hot to cold to 24.005); then the same at the ends of the range, 31.0
               then 30.995 and 16.0 then 16.003, cold to hot and hot to cold each
============== ==========================================================================================

It prints the longest relock over the main case (``relock_us``), the longest over case R1's
steps (``relock_r1_us``, the project's row relock_r1), over case R7's at 24.0 (``relock_r7_us``,
the project's row relock_r7), at 31.0 (``relock_r7_top_us``, row relock_r7_top) and at 16.0
(``relock_r7_bottom_us``, row relock_r7_bottom), and the worst spur (``spur_dbc``) with
the words where they fall, the number of steps that did not settle, the widest vctrl excursion
beyond a measured point, and the CPU time of the dtc runs and of the loop. The table
``model_loop.txt`` in the run folder holds every step.

Jitter estimate
---------------

ngspice has no periodic noise analysis and its devices are silent in a transient, so the
jitter row is an estimate: the model bench measures each block's sensitivity and device noise
at the slow corner, and ``loopmodel.noise`` shapes every source by the linear loop and
integrates it from 10 kHz to 50 MHz at CLK_OUT. The bench does this at the slow corner only,
where the specification states the row, for words 31.0 and 30.8765432 (at the first about
half the edges borrow a period, at the second the residue spreads the codes), and prints the
worse as ``jitter_ps``.

The ring's phase noise follows Hajimiri's impulse sensitivity function. Two copies of the
ring with the osc bench's loads, on the band and at the vctrl that the model places 31.0 on,
run side by side in one transient. The first gets 20 kicks of 1 fC into c1p, one every three
periods plus a twentieth, so they step through the cycle. They are placed on a period 1 %
longer than the tuning curve's, because the ring runs up to 0.5 % slower over the kicks than
the curve, which is timed early after the start, and kicks placed on a short period leave
part of the cycle without a kick. A kick's phase step is the shift of the
kicked copy's edges against the quiet copy's, from the edge before it to the last edge
before the next kick. On one time grid the ring's slow drift after its start and the
integration error cancel between the copies. Two separate runs took different time steps
once the kicks began and moved their edges apart by up to 1 ps at random. Kicks of 2 fC gave
the same h within about 5 %. With T the period and a shift dt,

.. math::

   h(\tau) = \frac{\Delta\phi}{\Delta q} = -\frac{2\pi\,\Delta t}{T\,\Delta q},

in radians per coulomb (Gamma = q_max h in Hajimiri's terms). The other five collector
nodes repeat c1p's waveform with a delay d_n (at slow c2p 0.167, c3p 0.336, c1n 0.496, c2n
0.663 and c3n 0.832 of a period, measured on the quiet copy), and we take
h_n(tau) = h(tau - d_n). At 8 bias points tau_j over one quiet period the
six collector nodes are held at their voltages, and ``.noise`` gives the density
P_j(f) = W_j + E_j(f) of the weighted sum of the noise currents into them, sum over n of
h_n(tau_j) i_n, split into a white level W_j (the least density above 100 MHz) and the excess
E_j(f) of flicker and of the filtered tail bias below it. Then

.. math::

   S_\phi(f) = \frac{\overline{W_j} + \left(\overline{\sqrt{E_j(f)}}\right)^2}{(2\pi f)^2},

with the bar the mean over the bias points. The first term is exact for white sources
(Gamma_rms). The second takes every bias point's share with the same sign, where Gamma_dc
would let the signs of h cancel over the cycle, so it is an upper bound of the upconverted
flicker.

Each other source enters the loop at one of three places, and with G(f) the open-loop gain of
the linear model and N-fold division folded into the carrier,

.. math::

   S_{\phi,out} = \frac{1}{4}\left[\frac{S_{\phi,ring} + (K_{vco}/f)^2 S_{v}}{|1+G|^2}
                + \frac{|G|^2}{|1+G|^2}(2\pi f_{ring})^2 S_t\right] + (2\pi f_{out})^2 S_{t,out},

where S_v is open-loop voltage noise on vctrl, S_t timing noise of an edge at the PFD input
and S_t,out timing noise added after the loop. The factor 1/4 is div2.

=================== ========================================================================
Source              How it is measured
=================== ========================================================================
cp                  ``.noise`` of the output current with UP and DN on and vctrl held; the
                    pump is on for the PFD's reset pulse (measured with REF and FB in step), a
                    duty d of the cycle, so white noise counts d S and slower noise d^2 S;
                    S_v = S_i abs(Z)^2
lpf                 ``.noise`` of vctrl with the filter alone (the zero resistor)
refbuf, pfd, mmd,   the node that sets each edge, held at half the supply with the stage's
dtc, outbuf         input switched: its noise current S_i, the current I that charges it and
                    its capacitance C (from an ac point) give a window t = C V / I, a white
                    timing error of S_i t / (2 I^2) each edge, and slow noise moving the edge by
                    t dI / I. The dtc's ramp node counts at half a ring period for both
                    words: at 31.0 half the codes are 0 and half a period's, whose mean
                    variance is that at half a period where it rises linearly with the code
DTC quantization    dither picks code k + 1 with the fraction of x as its probability, an
                    error of LSB^2 frac (1 - frac) in variance, LSB^2 / 6 over residues spread
                    evenly, white at 100 MHz. At 31.0 only the borrowed edges err, by
                    LSB^2 / 8 or less on the mean, and LSB^2 / 6 stands; none at 16.0,
                    where no edge borrows. The LSB is the full scale of the dtc delays that
                    the loop ran with, over 255
=================== ========================================================================

Not counted: the ldo, which is not built yet (its noise and the ring's supply pushing), and
div2, which has no noise deck yet. The bench prints both as missing sources. The edges count
only each path's last stage, so the stages inside the kit flip-flops, the mmd's chain ahead
of its output inverter and the dtc's threshold detector are left out. The sampler only
decides lms's sign, which lms averages, so it moves no edge. The two words share the ring's
noise from 31.0's band.

While a source is not counted, the bench prints the sum as ``jitter_counted_ps`` and not as
``jitter_ps``, so the jitter row stays unmeasured until every source is in. It prints each share (``jitter_ring_ps``, ``jitter_cp_ps`` and so on),
both words, the missing sources, the ring's L(f) at 1 MHz and its ISF's rms and mean, and
leaves ``noise_sources.txt`` (L(f) of each share at CLK_OUT) in the run folder, which
``make plots`` draws as ``doc/phase_noise.png``. The ngspice runs of the estimate take
163 s of CPU at slow.

From the model bench at slow on commit 8c574c3 (estimate, every block from the schematic),
against the budget of the plan:

============================================ ========== ==========================================
Source                                       Budget     Estimate (ps rms, 10 kHz to 50 MHz)
============================================ ========== ==========================================
ring, outside the loop bandwidth             4.0        9.42 (white 5.31, flicker bound 7.78)
charge pump and filter resistor              2.5        0.61 and 0.36
ldo noise and supply pushing                 2.0        not counted (not built)
dtc, mmd, pfd, refbuf, in band               2.0        0.19, 0.12, 0.20, 0.07
DTC quantization, dithered                   1.0        0 at 31.0, 0.53 at 30.875 (worked from the run)
div2 and outbuf                              1.0        div2 not counted, outbuf 0.04
total counted, worse word (31.0)             5.6        9.45 (30.8765432: 9.22), two sources missing
============================================ ========== ==========================================

These figures predate the borrowing at 31.0, which now counts the dtc there as at a fractional
word: 13.04 ps counted at slow (ring 13.00 ps, dtc 0.33 ps, quantization 0.53 ps; 30.8765432:
12.91 ps), model bench at slow, single-bench run of commit 155695b.

The ring sits at -81.6 dBc/Hz of white phase noise at 1 MHz from 3.1 GHz (-72.6 dBc/Hz with
the flicker bound), and the loop's closed-loop bandwidth there is 5.35 MHz. The flicker
bound moved from 3.5 to 7.8 ps between two runs whose ISF differed by 8 % in rms, because the
weighted sum over the six nodes cancels differently at each bias point, so the bound is loose
and the white part is the firmer figure.

.. image:: phase_noise.png

Comparison with tenref
----------------------

tenref runs the model beside its ten cycles on transistors (``tileclock/tenmodel.py``), with
parameters it measures itself at its corner:

========== ===================================================================================
Parameter  Where tenref takes it from
========== ===================================================================================
ring       its band's curve, run by tenref with the osc bench's deck, scaled by the ratio of
           the ring in its place (bias cell, mmd and div2 as loads) to that deck at mid-window
pump       Icp and balance point of its pump code, from the pump deck with the filter held
           at the start's control voltage
lpf        R, C1 and C2 fitted to the lpf's admittance alone (the whole vctrl node, as the model
           bench takes it, is not taken here; ``signoff/pending``, model_agreement)
dtc        its own grid of delays at codes 0, 32, ..., 256
mmd        the latency at modulus 24, from tenref's own run of the divider bench's deck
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
reset pulse and UP and DN mismatch beyond the static offset are not modelled. The pump has no
compliance, so a long pulse in an acquisition can take vctrl past the rails for a moment
through R, where the tuning curve goes on straight. The model
bench does not measure the mmd and refbuf delays, so its loop takes both as zero, and the
dtc's gain that follows DIV's high time by modulus is not in the loop.
