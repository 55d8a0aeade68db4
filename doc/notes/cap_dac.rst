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
(comparator input, open vcm switch and 50 fF of estimated wire). Cp was
measured at 73 to 75 fF with the comparator in reset, the state in which the
DAC settles. The attenuation keeps alpha at 0.505 at tt, the value with which
the whole-ADC records were landed, so the top-plate excursions of those
records are unchanged.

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
VSS         return of the attenuation capacitor
==========  ==========================================================

3. Sizes
========

The drawn sizes are listed below.

=================  ======  ========  ===============================
Device             Count   Drawn     Nominal value
=================  ======  ========  ===============================
unit               1024    1.25 um   3.92 fF
attenuation        4       21.8 um   0.964 pF (3.85 pF a side)
=================  ======  ========  ===============================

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
switches (open) and the 50 fF wire on the top plates as in the core. Each top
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
one core. The rows are ``dac_dnl`` (at most 0.5 LSB) and ``dac_inl`` (at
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
                      of 1.25 um                                5.83 pF
====================  ========================================  ============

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
