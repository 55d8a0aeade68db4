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
adc_slow            ff_low      code_error_lsb 0, top_max_v 1.619,     met
                                top_min_v 0.187, power_uw 2.91,
                                max_comparisons 19
=================== =========== ====================================== =========

3. The top plate at VDD
=======================

The adc_slow record contains the case of the second review: codes 983 and
then 1023 give S0 = 64, and the input then falls to −FS, so one top plate
sits at its highest for eight bit cycles (7.8 us at 32 kS/s) before the miss
restarts the search. At ff_low the highest top plate of the record is
1.619 V, 1 mV below VDD rather than the 1.78 V of the review's case, because
the attenuation capacitor sets alpha at 0.50 rather than 0.6. The restarted
search still returns code 0 and every code of the record is exact, and the
vcm switch, NMOS only, leaks 4.0 pA at this crossing (switch_check above)
against the 1.7 nA that would cost 1 LSB.

The run of the 21-frame record took 12 minutes of one thread alone on the
host (the 30-frame record before it, with the same result within
1 LSB, took 29 minutes). It stays outside CI, which runs 1.62 V only at
ss_cold.
