.. --------------------------------------------------------------------------
.. cap_dac.rst    Capacitor DAC design notes and measured figures
.. --------------------------------------------------------------------------

=============
Capacitor DAC
=============

1. Design
=========

``cap_dac`` is one side of the differential DAC: 1024 unit MIM capacitors
(``sky130_fd_pr__cap_mim_m3_1``) grouped as 512, 256 ... 1 and a dummy, with
an attenuation capacitor from the top plate to VSS. The core holds two
instances. The positive array takes code D on its bottom plates and the
negative array the complement, and the dummy samples the input and is then
held at VSS. The top plate of every unit (c0) is on TOP, so the larger
parasitic of the bottom plate hangs on the driven side.

Every unit is its own instance, because copies made with ``m`` share one
mismatch draw. The netlist is typed out by ``spice/gen_cap_dac.py`` and must
be regenerated with it (``make generated`` compares the two).

The attenuation sets the gain from the bottom plates to the top plate,
alpha = CDAC / (CDAC + CATT + Cp), where Cp is the rest of the top-plate load
(comparator input, open vcm switch and, on the schematic, 50 fF of estimated
wire). Cp was
measured at 73 to 75 fF with the comparator in reset, the state in which the
DAC settles. The attenuation keeps alpha at 0.505 at tt, the value with which
the whole-ADC records were landed, so the top-plate excursions of those
records are unchanged. The drawn array (section 8) adds its wiring: the
top-plate grid's coupling to the bit lines acts as array capacitance and
raises alpha to 0.518 at tt.

The side capacitance is held below the 10 pF a side of the Cietrak
specification at cap high. The kit's MIM model widens each side of a drawn
capacitor (0.15 um nominal, 0.245 um at cap high, 0.055 um at cap low) and
also changes the area capacitance (2.0, 2.23 and 1.78 fF/um2), so a small
unit grows most at cap high.

2. Ports
========

The ports of ``.subckt cap_dac`` are listed below.

==========  ==========================================================
Port        Function
==========  ==========================================================
TOP         top plate, to the comparator and the vcm switch
B9 ... B0   bit lines, 512 ... 1 units, driven by ``dac_driver``
BD          dummy unit, sampled and then held at VSS
VSS         return of the attenuation capacitor and both plates of every
            dummy, and the substrate tie of the drawn cell
==========  ==========================================================

3. Sizes
========

The drawn sizes are listed below.

=================  ======  ========  ===============================
Device             Count   Drawn     Nominal value
=================  ======  ========  ===============================
unit               1024    1.25 um   3.92 fF
attenuation        4       21.8 um   0.964 pF (3.85 pF a side)
dummy, ring        142     1.25 um   both plates on VSS
dummy, row ends    124     1.25 um   both plates on VSS
=================  ======  ========  ===============================

The dummies are the ring of the drawn array and two more at each end of
every full row (section 8). The generator puts all 266 in the netlist too,
so that LVS matches; LVS drops them as shorted devices, and in simulation
they carry no charge.

The capacitances and alpha at each corner are listed below. Each comes from
``cap_dac_match`` on the schematic netlist without mismatch, at the corner
named.

=========  ==========  ==========  ===========  ========  =====  ============
Corner     Unit (fF)   CDAC (pF)   CATT (pF)    Cp (fF)   alpha  Side (pF)
=========  ==========  ==========  ===========  ========  =====  ============
tt         3.920       4.014       3.854        73.7      0.505  7.87
ss_cold    4.984       5.104       4.335        74.5      0.536  9.44
ff_hot     3.031       3.104       3.401        73.2      0.472  6.50
=========  ==========  ==========  ===========  ========  =====  ============

"Side" is CDAC + CATT, the capacitance that the 10 pF limit bounds.

4. Testbench
============

``benches/cap_dac_match.sp`` holds a positive and a negative ``cap_dac``, so
each array draws its own mismatch, with the comparator (in reset), both vcm
switches (open) and the 10 fF route on the top plates as in the core. The
sources, arrays and measurement are in ``benches/cap_dac_arrays.spice``,
which ``benches/cap_dac_alone.sp`` includes too: that deck, the
``cap_dac_match`` bench of the drawn DAC's own configuration
(``signoff/cap_dac.toml``), loads each top plate with kit devices only, an
input transistor of the comparator's size and an open switch, because a row
of that configuration fails while its bench holds an undrawn cell of the
project. The rows' figures do not depend on the load; alpha does (0.514 with
the kit load against 0.518 with the core's at tt). Each top
plate is driven by a 1 V AC source through 50 Ohm at 1 MHz, and every bit
line and the attenuation return is held by its own source through 50 Ohm.
Each capacitance is the imaginary part of the admittance between the top
plate and that terminal, divided by omega, so the source resistances drop
out. What is left of the top-plate current gives Cp. The deck writes the 26
values, in fF, to ``cap_dac_match.txt`` in the run folder.

``benches/dac_linearity.py`` reads that file and prints the figures below.
A missing or garbled file, or a capacitance that is not a positive number,
ends with a non-zero exit and no figure.

==========================  ==================================================
Figure                      Meaning
==========================  ==================================================
``p_b9_error_pct`` ...      weight error of each line of each side, in %,
                            against its share of its own array (CDAC / 1024
                            per unit)
``weight_error_pct``        largest magnitude of those 22 errors
``dnl_lsb``, ``inl_lsb``    worst magnitude of DNL and INL of the
                            differential transfer, endpoint line over codes
                            0 to 1023
``p_alpha``, ``n_alpha``    alpha of each side, with Cp
``p_total_pf`` ...          CDAC + CATT of each side
``total_pf``                the larger of the two sides
==========================  ==================================================

Each side's weights are normalised to its own CDAC, and a bit's differential
weight is the sum of its two normalised weights, because the negative array
takes the complement of the code. The transfer therefore assumes equal alpha
on both sides, which the bench shows within 0.01 %.

One bench run (six ngspice runs, nominal and five seeds) takes about 7 s on
one core on the schematic and about 4 s on the extraction. The rows are
``dac_dnl`` (at most 0.5 LSB) and ``dac_inl`` (at
most 1 LSB) with five fixed-seed samples at each of tt, ss_cold and ff_hot,
and ``dac_side_capacitance`` (at most 10 pF) at every corner.

5. Results
==========

The worst DNL and INL printed by ``cap_dac_match`` on the schematic netlist
are listed below for each seed (sample) and corner.

======  ===============  ===============  ===============
Seed    tt DNL / INL     ss_cold          ff_hot
======  ===============  ===============  ===============
1       0.078 / 0.075    0.073 / 0.070    0.084 / 0.081
2       0.065 / 0.054    0.060 / 0.050    0.069 / 0.058
3       0.065 / 0.073    0.061 / 0.069    0.070 / 0.079
4       0.122 / 0.093    0.114 / 0.087    0.131 / 0.100
5       0.036 / 0.037    0.034 / 0.035    0.039 / 0.040
======  ===============  ===============  ===============

All figures are in LSB. A seed draws the same normalised deviates at every
corner, and the unit's mismatch sigma (0.47 % over the square root of the
area in um2) scales them, so the corners differ only by that scale. The worst
case, 0.131 LSB DNL and 0.100 LSB INL at ff_hot with seed 4, leaves a factor
of 3.8 to the DNL limit.

The sigma of each line's weight error over the five seeds at tt is listed
below in %. The unit sigma expected from the model is 0.34 % at tt.

====  =======  =======  =======  =======  =======  =======
Side  B9       B8       B7       B6       B5       B4
====  =======  =======  =======  =======  =======  =======
P     0.011    0.022    0.023    0.044    0.039    0.046
N     0.007    0.014    0.037    0.044    0.040    0.062
====  =======  =======  =======  =======  =======  =======

====  =======  =======  =======  =======  =======
Side  B3       B2       B1       B0       BD
====  =======  =======  =======  =======  =======
P     0.104    0.152    0.228    0.357    0.325
N     0.088    0.283    0.089    0.200    0.277
====  =======  =======  =======  =======  =======

The largest weight error over the fifteen runs is 0.75 % (``p_b0`` at
ff_hot, seed 1), on a single unit.

6. Array stand-ins in the block benches
=======================================

The block benches model the array and its attenuation with a few MIM
capacitors, sized to the values of section 3 at tt. They are listed below.

====================  ========================================  ============
Bench                 Stand-in                                  At tt
====================  ========================================  ============
comparator_speed,     array, one 44.65 um MIM per input         4.01 pF
comparator_offset     attenuation and wire, one 44 um MIM       3.90 pF
switch_check          weight-512 bit, 512 units of 1.25 um      2.01 pF
switch_check          whole top plate, 62.9 um MIM              7.95 pF
driver_settling       512 units in series with 1488 units       2.01 pF,
                      of 1.25 um, until the DAC was drawn       5.83 pF
====================  ========================================  ============

Since the DAC was drawn, ``driver_settling`` drives B9 of the extracted
array itself, and its row gave 2.42 ns at ss_cold, against 2.27 ns on the
stand-in (``signoff sim signoff/cietrak.toml driver_settling --corner
ss_cold`` on revision da045f1). The other stand-ins
stay sized to the schematic; the extracted array is 4.25 pF at tt, 6 %
more (design review, G4).

In ``comparator_speed`` the divider from bottom to top plate is 0.506 at tt,
and the input that the comparator sees is printed (1.48 to 1.49 mV at
ss_cold, 1.49 mV at tt and ff_hot).

After the resize the block rows gave the figures below, each on the
schematic netlists.

======================  =========================================  ===============  ======
Row                     Bench, corner                              Figure           Limit
======================  =========================================  ===============  ======
driver_time_constant    driver_settling, ss_cold                   2.27 ns          3 ns
driver_time_constant    driver_settling, tt / ff_hot               1.77 / 1.41 ns   3 ns
vcm_switch_leakage      switch_check, ss_cold, 1.62 and 1.98 V     2.2 pA           50 pA
vcm_switch_leakage      switch_check, ff_hot, 1.62 and 1.98 V      5.3 pA           50 pA
decision_time           comparator_speed, ss_cold, -20 / 85 C      1.77 / 1.76 ns   4 ns
decision_time           comparator_speed, tt, -20 / 85 C           1.17 / 1.19 ns   4 ns
decision_time           comparator_speed, ff_hot, -20 / 85 C       0.85 / 0.92 ns   4 ns
offset_sigma            comparator_offset, tt, 30 seeds            3.31 mV          10 mV
======================  =========================================  ===============  ======

7. Design failures
==================

Side capacitance over 10 pF at cap high
   The first array used 1.35 um units (4.5 fF nominal) and four 23.4 um
   attenuation units, sized at the nominal corner. At ss_cold, with cap
   high, each unit grew to 5.67 fF and a side reached 10.80 pF
   (``cap_dac_match``, ss_cold, schematic). Units of 1.25 um with 21.8 um
   attenuation units bring a side to 9.44 pF there and keep alpha within
   0.0001 of the first array at tt (0.5054) and within 0.003 at ss_cold and
   ff_hot.

Six digits from echo
   The deck first wrote the capacitances with ``echo``, which keeps six
   significant digits, so the 2 pF MSB line was resolved to only 0.01 fF,
   0.2 % of a unit. The deck now writes each value with ``print`` at twelve
   digits (``numdgt``).

Bit-line tracks under the top-plate strap
   The first drawn array held the mixed row in the centre pair, with its
   segments' metal2 tracks under the row, 0.44 um apart above and below its
   centre. Where the top-plate strap crossed the 1.34 um gaps between
   segments no metal3 shielded the tracks, and each track coupled to TOP in
   every gap that it passed: B1 carried 0.81 fF of wiring for two units, B0
   0.40 fF, against 0.225 fF a unit in the full rows, and the DNL without
   mismatch was 0.40 LSB (``cap_dac_match``, tt, on the first draw of
   ``layout/cap_dac.tcl``). A scratch copy with the tracks left out gave
   0.27 fF for a single unit. The mixed row moved to the bottom, with its
   tracks under the dummy ring's metal3, and the DNL without mismatch fell
   to 0.09 LSB.

Substrate capacitance outside VSS
   The first drawn cell had no substrate contact, so Magic put the wiring's
   capacitance to the substrate on a node of its own, tied to ground in the
   netlist and not to the VSS port: 32 fF from TOP that ``cap_dac_match``
   would have counted as top-plate load instead of side capacitance. A row
   of substrate contacts under the ring ties the substrate to VSS, so the
   32 fF now count in the side.

Moved-unit fault on the top-plate spine
   The planted fault first stayed at the right ends of the first B9 and B8
   rows. Since the end dummies are placed from each row's own end units,
   the B9 row's 31 units pulled its right end dummies one pitch in, and
   their metal4 line crossed the top-plate spine. Signoff then reported
   "the ports TOP and VSS are shorted", and no row could be extracted
   (``signoff run signoff/cap_dac.toml --only drc,lvs,pex,spec`` on a copy
   with the patch). The patch now moves the unit at the rows' left ends,
   where no top-plate metal runs beside the end dummies, and ``dac_dnl``
   fails it at 1.96 to 2.21 LSB.

Mixed row's strap cut short
   The first layout with row-end dummies ended each strap at the spine or
   at its row's last unit. The mixed row's strap, which had run on to the
   old spine, then stopped over its last unit, and B4 lost 0.05 fF to TOP,
   a weight error of −0.195 % at tt without mismatch against −0.089 %
   before (``cap_dac_match``, tt, on a scratch copy of the layout). Every
   strap now reaches 1.7 um past its row's last unit, as far as a full
   row's reaches to the spine, and B4's error is −0.070 %.

8. Layout
=========

``layout/cap_dac.tcl`` draws one side on sky130A in Magic, from the
floorplan table that ``spice/gen_cap_dac.py --plan`` writes into
build/layout. ``make layout`` runs both and writes
``build/layout/cap_dac.gds``, which is never committed.
``layout/layout_png.py`` renders ``doc/cap_dac_layout.png``
(``make layout-png``).

Floorplan
---------

The units are capm squares of 1.25 um drawn by the script (the kit's
generator stops at 2 um; capm.1 allows 1.0 um), each with one 0.32 um
mimcc at its centre. 32 rows of 32 units sit inside a ring of 142 dummy
units whose plates are both on VSS, and two more dummies stand at each end
of every full row. The four 21.8 um attenuation units stand beside the ring
on the right, on its metal3.

The pitch is set by three rules. Units on one strip are 0.84 um apart
(capm.2a), 2.09 um a pitch. Magic's capm.11 keeps a unit 1.34 um from any
metal3 of another net, so the rows are 2.73 um apart and the segments of
the mixed row 1.82 um, where each strip also reaches 0.48 um past its last
unit for its via2. The KLayout deck's capm.2b (1.2 um between bottom
plates) is then met with nothing to spare between rows.

The cell is 11237 um2 a side, which the row-end dummies left unchanged
(figure ``cap_dac.area_um2`` of ``signoff run signoff/cap_dac.toml`` on
revision 955e096, which added them). The
strips are 67.0 um long, the mixed row 75.8 um, and the ring spans the
mixed row.

Row map
-------

Each full row is one bit line on one metal3 strip. Row 0, at the bottom,
is the mixed row; the other 31 mirror about row 16, which holds B5. The
full bits take the fifteen pairs in a ruler pattern counted from the
outside, so that a linear gradient cancels in each bit:

====  ======================================================================
Rows  Bit line
====  ======================================================================
0     B4 B3 B2 B1 B0 BD B1 B2 B3 B4 (8, 4, 2, 1, 1, 1, 1, 2, 4, 8 units)
1-31  B9 B8 B9 B7 B9 B8 B9 B6 B9 B8 B9 B7 B9 B8 B9 B5 and the mirror of
      rows 1 to 15 above row 16
====  ======================================================================

The mixed row sits at the bottom so that the metal2 tracks of its segments
run under the ring's metal3, which shields them from the top-plate strap
(section 7). Every strip leaves by a via2 at its left end on metal2, under
the left end dummies and the ring, to its bit line's vertical metal1 bus
at the left edge; the buses end at their port labels at the bottom. Each
unit's contact reaches a 0.4 um metal4 strap along its row, and the straps
join a 0.5 um metal4 spine. The spine runs in the 1.2 um of bare gap
between the full rows' strips and their right end dummies' pads, 0.35 um
from either, so that it couples to every full row alike, and it crosses
the upper half of the mixed row over B4. Every strap reaches 1.7 um past
its row's last unit, as far as a full row's reaches to the spine, so that
the mixed row's last unit sees the same strap end as a full row's. Four
metal4 straps, each with a row of contacts across one attenuation unit,
leave the spine between rows and cross the end dummies and the ring
between their contacts. Each ring dummy's contact goes out on a metal4
jumper to a via3 on the ring's metal3. A row of substrate contacts under
the ring ties the substrate to VSS. TOP is labelled on metal4, the bit
lines on metal1 and VSS on metal3.

Row ends
--------

The ring's columns stand where the mixed row needs them. That row is
8.9 um longer than a full row, so without more dummies a full row's end
unit would stand 6.2 um from the ring, where every other unit has a
neighbour 0.84 um away on its own strip or 1.82 um away across a segment
gap. Etch and density gradients at such an edge act on the silicon,
although Magic's extraction gives every unit the same value. Two dummies at
each end of every full row fill the gap: the first 1.82 um past the row's
end unit, where the next segment of the mixed row would stand, and the
second 0.84 um beyond it, which leaves 1.07 um to the ring's dummy. Every
active unit then has its neighbours at the array's own spacing.

Both dummies of a row end sit on a metal3 pad that runs on into the ring's
column, and a metal4 line joins their contacts to the row's ring dummy,
whose jumper takes it to the ring's metal3, so both plates are on VSS. The
pad has the strips' height, so the rows' metal3 pattern continues out to
the ring. The generator writes the count (``end_units``) into the
floorplan table, and the script stops if that many do not fit before the
ring or if one more would. The dummies are placed from each row's own end
units.

Wiring
------

The whole array was drawn and extracted at once, not one row first as the
plan asked; its extraction gives the figure per row. A full row carries
7.27 fF of wiring to TOP, against the 12 fF that the plan estimated, and
the top plate's wiring is 289 fF a side in all, under the 0.5 pF budget.
The table below gives it per bit line, with the layout before the row-end
dummies beside it.

==========  ===========  ==============  ===========  ==============
Bit line    To TOP (fF)  Per unit (fF)   Before (fF)  Before, per unit
==========  ===========  ==============  ===========  ==============
B9          116.12       0.2268          115.37       0.2253
B8          58.18        0.2273          57.79        0.2257
B7          29.09        0.2273          28.89        0.2257
B6          14.54        0.2273          14.45        0.2257
B5          7.27         0.2273          7.22         0.2257
B4          3.59         0.2243          3.55         0.2220
B3          1.85         0.2316          1.85         0.2316
B2          0.97         0.2428          0.97         0.2428
B1          0.53         0.2645          0.53         0.2645
B0          0.26         0.2640          0.26         0.2640
BD          0.26         0.2639          0.26         0.2639
VSS         56.6         (grid, spine,   59.9
                         straps and
                         substrate)
==========  ===========  ==============  ===========  ==============

These come from Magic's extraction (capacitance only) in the run named
above, and in the same configuration's run on the layout without row-end
dummies, as drawn since revision d4258f9. Each full row gained 0.05 fF to
TOP, the spine's fringe at its strip's end. The top plate's coupling to
VSS fell by 3.3 fF, with the spine no longer 0.1 um from the ring's metal3
and the straps no longer crossing the old gap. The remaining excess of the
small bits, at most 0.08 fF on a bit line (0.02 LSB), is the strap's
fringe at the ends of their segments. Signoff's figure
``cap_dac.wiring_fF`` (621 fF, 611 fF before) counts the wiring of every
net, the bit lines' coupling to each other and to VSS included. Each full
row gained 0.39 fF to VSS, where its exit runs under the left end dummies'
pad and its strip ends face the pads, which for B9 is 6.3 fF, 0.3 % of the
line's load.

Capacitances on the extraction
------------------------------

The capacitances below come from ``cap_dac_match`` on the extraction
without mismatch, with the kit load, in the run with the row-end dummies.

=========  ==========  ==========  ===========  ========  =====  =========
Corner     Unit (fF)   CDAC (pF)   CATT (pF)    Cp (fF)   alpha  Side (pF)
=========  ==========  ==========  ===========  ========  =====  =========
tt         4.184       4.247       3.911        93.1      0.515  8.16
ss_cold    5.248       5.336       4.392        93.4      0.543  9.73
ff_hot     3.295       3.337       3.457        92.7      0.485  6.79
=========  ==========  ==========  ===========  ========  =====  =========

"Unit" is B0's line, the unit with its wiring. Against the schematic
(section 3) the side grows by 0.29 pF at every corner: 0.23 pF of wiring
to the bit lines, which counts in CDAC, and 0.06 pF to VSS. At ss_cold
with cap high the side is 9.728 pF, under the 10 pF limit, where it was
9.730 pF before the row-end dummies: CATT lost 3.3 fF and CDAC gained
1.6 fF. The attenuation capacitor was left at 21.8 um, and alpha rose from
0.505 on the schematic to 0.515 with the kit load (0.518 with the core's).

Matching on the extraction
--------------------------

The worst DNL and INL in LSB of the same run, for each seed and corner,
are listed below.

======  ===============  ===============  ===============
Seed    tt DNL / INL     ss_cold          ff_hot
======  ===============  ===============  ===============
1       0.132 / 0.116    0.110 / 0.102    0.160 / 0.134
2       0.165 / 0.145    0.142 / 0.129    0.195 / 0.165
3       0.142 / 0.089    0.129 / 0.076    0.158 / 0.105
4       0.064 / 0.065    0.055 / 0.053    0.076 / 0.080
5       0.142 / 0.076    0.120 / 0.063    0.171 / 0.093
======  ===============  ===============  ===============

Without mismatch the extraction gives 0.096 / 0.059 LSB at tt, 0.076 /
0.047 at ss_cold and 0.122 / 0.075 at ff_hot, where the schematic gave 0;
the seeds add to that. Before the row-end dummies it gave 0.090 / 0.059,
0.072 / 0.047 and 0.115 / 0.075: the full rows' extra 0.05 fF and B4's
weight error (−0.070 % at tt, −0.089 % before) move DNL by less than
0.01 LSB. The
worst case, 0.195 LSB DNL at ff_hot with seed 2, against 0.131 on the
schematic, leaves a factor of 2.6 to the limit, and the worst INL is
0.165 LSB against 1 LSB.

A seed's figures cannot be compared one for one with those before the
row-end dummies (worst 0.192 LSB DNL and 0.126 LSB INL, both at ff_hot
with seed 4). Magic lists the units of the new layout in another order,
and the 124 added instances take draws of their own, so every seed now
draws another set of unit values.

Unit counts and LVS
-------------------

The plan expected LVS to merge parallel units within 1 % and so to pass one
unit of B9 wired to B8 (511 and 257 units). Signoff's LVS compared the
merged MIM areas and failed that slip: "xub9_0 is cap_mim_m3_1 area=800 in
the schematic and area=798.44 in the layout" (``signoff run
signoff/cap_dac.toml --only drc,lvs`` on a copy with the patch
``tests/faults/cap_dac_unit_moved.patch``, before the row-end dummies; the
same message with them, with ``--only drc,lvs,pex,spec``). The planted fault is still aimed at ``dac_dnl``, which it
fails at 1.96 to 2.21 LSB on all fifteen runs (2.04 to 2.16 before the
row-end dummies), so the unit counts of the large bits are proved twice:
by LVS, and by ``dac_dnl`` on the extraction. The patch moves the unit at
the rows' left ends, away from the top-plate spine (section 7).
