.. --------------------------------------------------------------------------
.. comparator.rst    Comparator design notes and measured figures
.. --------------------------------------------------------------------------

==========
Comparator
==========

1. Design
=========

The comparator is a StrongARM latch with an NMOS LVT input pair, a
cross-coupled latch of regular-Vt devices and four reset PMOS on the latch
nodes (xp, xn) and the pair drains (dp, dn). A clock gate (NOR of CLK and the
inverted FIRE, then two inverters) asserts en only while CLK is low and FIRE
is high, so the latch is held in reset at every other time and draws only
leakage. Each latch node drives two inverters in series, and these set an SR
NAND latch that holds the decision through the reset phase. The controller
registers OUTP at the next rising CLK edge.

The tail has two segments. The base segment (0.42/2 um) is always enabled by
en. The fast segment (2/0.15 um) sits above a series switch gated by SPEED and
carries most of the fast-mode current. No latch segment is used, because a
switched latch pair adds junction capacitance to the latch nodes in both modes
and its own mismatch in fast mode, while the tail segment alone meets the
decision-time target.

Regular-Vt NMOS are used for the tail so that the pair and latch leak
nothing in idle. The PMOS that are off in idle and sit across the full supply
(the en driver, the first isolation inverters and the SR latch) are high-Vt.

2. Ports
========

The ports of ``.subckt comparator`` are listed below.

========  =========  =====================================================
Port      Direction  Function
========  =========  =====================================================
INP       in         positive input (TOPN)
INN       in         negative input (TOPP)
CLK       in         controller clock; evaluation while low
FIRE      in         evaluation enable; reset held while low
SPEED     in         high enables the fast tail segment
OUTP      out        high when V(INP) > V(INN) at the last evaluation
OUTN      out        complement of OUTP
VDD, VSS  supply     1.62 to 1.98 V
========  =========  =====================================================

3. Main device sizes
====================

The sizes that set the figures are listed below (W/L in um).

================  ===========================  =====================================
Device            Size                         Set by
================  ===========================  =====================================
input pair        nfet_01v8_lvt 8/1.5, nf=2    offset (WL of 12 um2) and latch speed
latch NMOS        nfet_01v8 2/0.3              mismatch and regeneration at ss_cold
latch PMOS        pfet_01v8 1.5/0.3            regeneration near mid-rail
base tail         nfet_01v8 0.42/2             slow mode
fast tail         nfet_01v8 2/0.15             fast-mode decision time
speed switch      nfet_01v8 4/0.15             small drop under the fast segment
reset PMOS        pfet_01v8 0.42/0.15          minimum
================  ===========================  =====================================

4. Testbenches
==============

``comparator_speed`` loads each input with a 4.0 pF MIM capacitor from a
bottom node driven through 1 kOhm and 3.9 pF to VSS. An LVT NMOS switch from
VCM (100 Ohm) sets the top plates and opens before the first evaluation. The
clock runs through 50 Ohm with 1 ns edges. A 100 mV input of one sign is
followed by 1.5 mV of the other, and then the mirror case. The decision time
is taken from CLK falling through VDD/2 to OUTP crossing VDD/2, and the worse
case is printed. The bench prints the input measured at the comparator, which
is 1.46 to 1.49 mV because the divider ratio moves with the capacitor corner.
The slow mode runs with SPEED low and the 1.024 MHz clock. Energy is the VDD
charge over the clock period of the 1.5 mV decision, times VDD, and includes
the toggle of both outputs into their loads. A decision that misses its own
low half is printed as 999.

``comparator_offset`` drives the inputs from VCM plus and minus half the
differential input through 500 Ohm and 7.9 pF of MIM capacitance a side. It
runs 14 bisection steps over plus and minus 40 mV. Each step is a 45 ns
transient from a fresh operating point, with one evaluation in fast mode. The
result resolves to about 5 uV and is printed as 999 if a step gives no clean
decision or the threshold lies outside the search range. One run takes about
4.5 s.

5. Results
==========

The decision times below were printed by ``comparator_speed`` on the
schematic, at each corner at -20 C and 85 C.

=========  =====  ==================  =======================  ===========  ================
Corner     Temp   decision_ns (fast)  decision_slow_ns         energy_fj    energy_slow_fj
=========  =====  ==================  =======================  ===========  ================
tt         -20    1.17                4.73                     381          394
tt         85     1.19                5.95                     426          472
ss_cold    -20    1.78                6.88                     320          329
ss_cold    85     1.76                8.51                     349          366
ff_hot     -20    0.85                3.54                     468          492
ff_hot     85     0.92                4.49                     553          822
=========  =====  ==================  =======================  ===========  ================

The remaining figures are listed below.

======================================================  ================
Figure                                                  Value
======================================================  ================
offset sigma, 30 seeds at tt (``comparator_offset``)    3.31 mV
offset range over the 30 seeds                          -7.0 to 6.5 mV
offset without mismatch, tt                             0.002 mV
energy per decision at tt, 27 C, fast / slow            402 / 416 fJ
idle current, FIRE low, 85 C, tt / ff_hot               0.4 / 2.0 nA
======================================================  ================

The energy and idle figures at 27 C and for the idle state come from scratch
runs of the same netlist, not from the row benches. The slow-mode energy
at ff_hot and 85 C contains about 0.1 uA of leakage over the 976 ns period,
most of it through the regular-Vt PMOS of the clock gate while FIRE is high
(113 nA with CLK high).

The energy budget is not met. At tt the fast mode is at 0.40 pJ and the slow
mode at 0.42 pJ against 0.2 pJ. The charge per decision splits into about
150 fC in the latch and pair nodes, 40 fC in the clock gate and 34 fC in the
isolation inverters, SR latch and output loads. Because this charge does not
depend on the tail current, the slow mode saves no energy. Meeting 0.2 pJ needs
switched capacitance, such as a smaller latch for slow mode, or a smaller
input pair with offset trimmed instead.

With the fast segment disconnected the fast-mode decision becomes the slow
one, which exceeds 4 ns at tt and ss_cold (4.7 to 8.5 ns) but not at ff_hot
at -20 C (3.5 ns).

At the start of each evaluation the pair drains rise up to 0.9 V above VDD
for about 0.2 ns at ss_cold. The input pair draws its channel charge partly
from the drains as the tail node falls, and the drain junctions of the reset
PMOS clamp the excursion. The decision is not affected in the runs above, but
the excursion should be checked again on the extracted layout.

6. Layout
=========

The comparator is drawn in Magic by ``layout/comparator.tcl``. Every
transistor is a cell made by the kit's own generators (the ``sky130::``
procedures, through ``magic::gencell_makecell``), and the script draws the
wells, taps, guard rings and every wire itself. ``make layout`` writes
``build/layout/comparator.gds``, which is not committed, and ``make
layout-png`` renders ``doc/comparator_layout.png``. The drawn cell is signed
off alone by ``signoff/comparator.toml``: DRC in the kit's KLayout deck and in
Magic's full rules, LVS, extraction of capacitance, and the decision_time row
at every corner at -20 C and 85 C. Its extraction replaces the schematic in
the ADC benches through the comparator's ``layout`` key in
``signoff/cietrak.toml``. The comparator's schematic carries no wire loads,
so none was removed. The core's estimated loads on clk_b, fire_b, speed_b,
DECISION and the top plates stand for wiring outside the cell and stay.

6.1 Floorplan
-------------

The bands of the cell, from bottom to top, are listed below. The pair, the
latch, the reset PMOS, the drain trunks, the isolation inverters and the two
halves of the SR latch are mirrored about the vertical axis of the pair.

==============================  ==============================================
Band                            Contents
==============================  ==============================================
bottom rail                     outer p-tap ring with metal1, VSS
clock gate and tail             clock gate in its own n-well on the left, with
                                NMOS below and PMOS above a channel; xtailf,
                                xtailsw and xtail on the right
input pair                      2 x 2 quad and its dummies in a p-tap ring
latch NMOS                      xlatn1, xlatn2
latch channel                   cross-coupling tracks, en to the resets
latch and reset PMOS            xrstdn, xrstxn, xlatp1 and their mirror images
VDD rail                        n-tap row under metal1
logic rows                      xi2, xi1, NAND of OUTP on the left; the mirror
                                images on the right; PMOS below and NMOS above
                                a channel
top rail                        outer p-tap ring with metal1, VSS
==============================  ==============================================

In each channel the gates face each other. Gates cross a channel in local
interconnect, drains reach it in metal2 and its tracks run in metal1, so the
devices are generated without metal1 on the gate. en leaves the last buffer,
feeds both tail gates and rises on metal3 along the axis to the latch channel.
The clock gate takes VDD from the main rail through a metal2 strap on the
left, and an unused strap on the right balances it beside the drain trunks.

Every port is labelled on metal in the top cell, as listed below.

==========  =======  =====================================================
Port        Layer    Place
==========  =======  =====================================================
INP, INN    metal4   vertical wires at the left and right of the pair
CLK, FIRE   metal1   pads in the clock gate channel
SPEED       metal1   pad over the gate contact of xtailsw
OUTP, OUTN  metal1   tracks in the logic channel
VDD         metal1   VDD rail
VSS         metal1   bottom of the outer ring
==========  =======  =====================================================

6.2 Matching
------------

The input pair is a common-centroid quad of 4 um fingers with L = 1.5 um. A
B in the upper row sits over B A in the lower row, so each side has its
centroid on the axis in x and in y, and its two fingers in parallel give the
schematic's w = 8 um, nf = 2. A dummy finger of the same size closes each end
of each row on its own diffusion, with drain, gate and source on VSS, and
LVS drops it. A p-tap guard ring surrounds the eight fingers.

A cross-coupled circuit drawn in mirror image must cross each pair of
mirrored nets once. The crossings are placed where they do least harm:

- dn and dp cross on two metal2 tracks 1 um above and below the middle of the
  lower row, and both trunks start at the lower track.
- xn and xp cross on two metal1 tracks in the latch channel. en crosses the
  channel on metal3 midway between them, so it couples equally into both.
- INP and INN cross below the pair, where INP dips under INN on metal3. Both
  inputs otherwise run on metal4, away from the drain trunks on metal2.

The offset is very sensitive to load on the latch and pair nodes. In scratch
runs of ``comparator_offset`` at tt on the schematic without mismatch, with
one capacitor added, 0.5 fF on dp moved the offset by -10.6 mV and 0.5 fF on
xp by -4.1 mV, while 0.5 fF on an, sp, tail or INP moved it by less than
0.01 mV. Magic's extraction counts sidewall coupling up to 8 um away, so the
clock gate and the tail, which are not mirrored, still load the lower dp track
more than the dn track above it. Two balancing stubs correct this. The dn
trunk continues 0.6 um below the lower row, and the xn jog over the VDD rail
runs 0.45 um further out. Their lengths were set by extraction and the offset
bench, and they moved the offset without mismatch at tt from -0.80 mV to
+0.09 mV.

6.3 Area and wiring
-------------------

The area and wiring figures below are from ``signoff run
signoff/comparator.toml`` (extracted netlist). The offsets without mismatch
are from ``comparator_offset`` with no samples, run through
``signoff/cietrak.toml`` with the comparator's layout key.

=================================================  =========================
Figure                                             Value
=================================================  =========================
comparator.area_um2 (12.82 x 31.32 um)             401.52 um2
comparator.wiring_fF                               62.81 fF
wiring on dn / dp                                  5.52 / 5.49 fF
wiring on xn / xp                                  4.02 / 3.93 fF
wiring on en                                       7.42 fF
offset without mismatch, tt / ss_cold / ff_hot     +0.09 / -0.06 / +0.29 mV
=================================================  =========================

6.4 Results on the extracted layout
-----------------------------------

The decision times below were printed by ``comparator_speed`` in ``signoff
run signoff/comparator.toml`` on the extracted netlist, at each corner at
-20 C and 85 C. The schematic figures are from the same deck and corners
with ``--schematic``.

=========  =====  ===========  ===========  ================  =========
Corner     Temp   decision_ns  decision_ns  decision_slow_ns  energy_fj
                  (extracted)  (schematic)  (extracted)       (extr.)
=========  =====  ===========  ===========  ================  =========
tt         -20    1.59         1.17         6.38              500
tt         85     1.62         1.19         8.01              543
ss_cold    -20    2.38         1.77         9.13              411
ss_cold    85     2.33         1.76         11.19             441
ff_hot     -20    1.18         0.85         4.86              612
ff_hot     85     1.26         0.92         6.22              693
=========  =====  ===========  ===========  ================  =========

The worst case, 2.38 ns at ss_cold and -20 C, is 0.60 ns later than the
schematic. Crossing times taken in a scratch run of the same deck at that
corner split the difference as shown below (positive and negative input).

=================  =========================  =========================
Stage              Schematic (ps)             Extracted (ps)
=================  =========================  =========================
CLK to en          433                        569
en to latch node   609                        832 / 839
latch node to OUT  572 / 718                  778 / 967
total              1614 / 1761                2179 / 2375
=================  =========================  =========================

Most of the extra delay comes from the wiring on dn, dp, xn and xp. About
half of it is the coupling of the pair's drain strips to their neighbouring
gates and strips, which no redraw removes. The rest is the drain trunks and
the clock and output wiring of the small logic gates.

``comparator_offset`` at tt with 30 seeds, run through
``signoff/cietrak.toml`` with the comparator's layout key, gives an offset
sigma of 2.99 mV, a mean of -0.03 mV and a range of -4.67 to 7.06 mV, against
3.31 mV on the schematic. The extracted pair has four finger instances, each
with its own mismatch draw, where the schematic has two.

The excursion of the pair drains at the start of evaluation was checked on
the extracted layout in a scratch run of ``comparator_speed`` at ss_cold and
-20 C. The drains peak at 2.05 V, 0.43 V above the 1.62 V supply, against
2.39 V on the schematic, because the wiring adds capacitance to dn and dp.

The planted layout fault (``tests/faults/layout_output_via.patch``) leaves
out the via that joins the drain of xsrpn1 to the OUTP track. The sign-off
run catches it in LVS, where OUTP lacks one NMOS source or drain.

7. Design failures
==================

SR latch load on the latch nodes
   The first cut drove the SR NAND gates straight from xp and xn, with a
   5 um tail at minimum length. At tt a 1.5 mV input after a large input of
   the other sign repeated the previous decision. The NAND input capacitance
   depends on the held state, which unbalances the latch nodes by more than
   the short integration phase could overcome. Two inverters per side now
   isolate the latch nodes, and the tail is smaller.

Step limit in the slow-mode run
   With a 1 ns maximum step the slow-mode transient at ss_cold reported a
   wrong decision and energy of 4.4 pJ at ff_hot. The step was too coarse for
   the clock edge and the regeneration. The bench now limits the step to
   50 ps in both modes.

Timestep too small
   With the 50 ps limit, trapezoidal integration stopped at a slow-mode clock
   edge at ss_cold with "timestep too small". The bench uses Gear integration,
   which matched the trapezoidal figures within 1 % where both ran.

Idle leakage of regular-Vt PMOS
   With regular-Vt PMOS everywhere the comparator drew 0.44 uA at ff_hot and
   85 C with CLK high and FIRE high, and 76 nA with FIRE low. Regular-Vt PMOS
   leak about 45 nA per um there. The PMOS that are off across the supply
   in idle are now high-Vt, and the idle current is 2 nA.

Offset with a small pair and short latch
   An input pair of 3/3 um and a latch of 0.84/0.3 um gave 5.4 mV sigma over
   30 seeds, above the 4 mV target, because latch mismatch was only weakly
   divided by the pair gain. Longer latch devices (1.5/0.5 and 1/0.5) gave
   4.1 mV, and a 4/4 um pair with them 3.5 mV, but the fast decision at
   ss_cold grew to 3.25 ns. The long pair in triode degenerated the latch
   NMOS, and the long latch regenerated slowly near mid-rail. The pair is now
   8/1.5 um (nf=2), with latch NMOS 2/0.3 and PMOS 1.5/0.3, giving 3.3 mV and
   1.78 ns.

Energy budget
   The slow mode draws about as much energy as the fast mode (0.42 pJ against
   0.2 pJ at tt). The energy is set by the switched node capacitance, not by
   the tail current. This is not fixed.

Dummies on the pair's diffusion
   The first quad closed each row with dummy fingers that shared diffusion
   with the active fingers, with their gates on VSS. Their drain and source
   were dn or dp, so LVS kept them as four more devices, because only a
   device with drain, gate and source on one net is dropped as a dummy. The
   dummies are now separate fingers on their own diffusion with every
   terminal on VSS.

en beside one latch track
   In the first drawn cell en crossed the latch channel on a metal1 track
   next to the xp track only, which gave 0.70 fF from en to xp against
   0.38 fF to xn, and the dp trunk was 2 um longer than the dn trunk.
   ``comparator_speed`` at tt on the extracted netlist decided the -1.5 mV
   input as positive. en now stays at the sides of the channel and crosses
   it on metal3 midway between the two latch tracks, and both trunks have
   the same length.

Slow decision in the first drawn cell
   The first drawn cell gave 2.73 ns at ss_cold and -20 C
   (``comparator_speed``, extracted). The clock gate sat at the top right, so
   en ran round the cell with 12.7 fF of wire, and the latch nodes and the
   SR latch halves were joined by long tracks. The clock gate now sits
   beside the tail with en on the axis (7.4 fF), and the SR latch is drawn
   compactly in the middle of the logic rows. The decision time is now
   2.38 ns.

Offset from coupling beyond the mirror image
   After the cell was redrawn in mirror image, ``comparator_offset`` at tt
   without mismatch still gave -0.80 mV on the extracted netlist. Magic
   counts coupling up to 8 um away, and the lower dp track sits nearer the
   clock gate and tail than the dn track. Balancing stubs on dn and xn,
   sized by extraction, bring the offset to +0.09 mV.
