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

``comparator_speed`` loads each input with a 4.6 pF MIM capacitor from a
bottom node driven through 1 kOhm and 4.3 pF to VSS. An LVT NMOS switch from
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
differential input through 500 Ohm and 8.9 pF of MIM capacitance a side. It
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

6. Design failures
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
