.. --------------------------------------------------------------------------
.. crossings.rst    Shortest benches at the corner crossings
.. --------------------------------------------------------------------------

==================================
Cietrak corner crossings
==================================

1. Runs
=======

``make crossings`` runs each block's shortest bench once outside CI at two
crossings of the specification's ranges, and the 32 kS/s whole-ADC record at
the second. The runs below were made on the schematic netlists of this
revision. A third crossing, passives at the opposite extreme to the
transistors, was not run, because ``signoff sim`` sets the resistor and
capacitor corner with the process corner and has no way to set them apart.
It is listed in ``signoff/pending``.

The crossings are the following.

=========== ======= ======= ======= ================
Crossing    Process VDD     Temp    Passives
=========== ======= ======= ======= ================
ss_hot      ss      1.62 V  85 C    high
ff_low      ff      1.62 V  85 C    low
=========== ======= ======= ======= ================

2. Results
==========

The figures of each run are given in the following table. The comparator's
crossing of ff_low also ran at −20 C, because its row lists both
temperatures.

=================== =========== ====================================== =========
Bench               Crossing    Figures                                Result
=================== =========== ====================================== =========
comparator_speed    ss_hot      decision_ns 1.76                       met
comparator_speed    ff_low      decision_ns 1.25 (85 C), 1.25 (−20 C)  met
switch_check        ss_hot      ron_vcm_ohm 164, leak_vcm_pa 5.0,      met
                                ron_sample_ohm 574 at 1.62 V,
                                excess over VDD 38 mV
switch_check        ff_low      ron_vcm_ohm 139, leak_vcm_pa 4.0,      met
                                open_ns 0.11
driver_settling     ss_hot      tau_fast_ns 2.30, tau_slow_ns 13.2     met
driver_settling     ff_low      tau_fast_ns 1.51, tau_slow_ns 6.4      met
adc_slow            ff_low      ADC_SLOW_FF_LOW                        ADC_SLOW_RESULT
=================== =========== ====================================== =========

3. The top plate above VDD
==========================

The adc_slow record contains the case of the second review: codes 983 and
then 1023 give S0 = 64, and the input then falls to −FS, so one top plate
sits at its highest for eight bit cycles (7.8 us at 32 kS/s) before the miss
restarts the search. At ff_low that top plate reaches ADC_SLOW_TOP_MAX, above
VDD, and the restarted search still returns code 0, because the vcm switch
is NMOS only and its off-leakage stays at a few pA (switch_check above).
