.. --------------------------------------------------------------------------
.. crossings.rst    Shortest benches at the corner crossings
.. --------------------------------------------------------------------------

==================================
Cietrak corner crossings
==================================

1. Runs
=======

``make crossings`` runs each block's shortest bench and the 32 kS/s
whole-ADC record once, outside CI, at each crossing of the specification's
ranges. The crossings are corners of ``benches/crossings.toml``, a
configuration outside signoff/ that includes the sign-off configuration and
adds corners with their own process, supply, temperature, res and cap, so
every run's header holds exactly that combination of the kit's model files.
The crossings are listed in the following table.

================  =======  ======  ======  ==============================
Crossing          Process  VDD     Temp    Resistors and capacitors
================  =======  ======  ======  ==============================
ss_hot            ss       1.62 V  85 C    high
ff_low            ff       1.62 V  85 C    low
ss_cold_rc_low    ss       1.62 V  -20 C   low, opposite the transistors
ff_hot_rc_high    ff       1.98 V  85 C    high, opposite the transistors
================  =======  ======  ======  ==============================

A row that lists its own temperatures or supplies sweeps them at each
crossing, and each list contains the crossing's own value. decision_time
therefore runs at -20 C and 85 C, and vcm_switch_leakage at 1.62 V and
1.98 V, at every crossing. adc_slow characterises the model at the crossing
and compares its codes with the transistors', so the agreement row is
judged there as well. Every run goes to its end whatever another gave, and
the target fails only if a run failed. The runs below were made by
``make -j3 crossings`` on revision 2346cf3, with the comparator extracted
from its layout, every other block from its schematic, and the clock-gated
controller in d_cosim.

2. Results
==========

The figures of each run are given in the following table. Every row that
the runs judge was met, and all 20 runs ended with a pass.

=================  ===============  ============================================
Bench              Crossing         Figures
=================  ===============  ============================================
comparator_speed   ss_hot           decision_ns 2.38 (-20 C), 2.33 (85 C)
comparator_speed   ff_low           decision_ns 1.65 (-20 C), 1.66 (85 C)
comparator_speed   ss_cold_rc_low   decision_ns 2.38 (-20 C), 2.33 (85 C)
comparator_speed   ff_hot_rc_high   decision_ns 1.18 (-20 C), 1.26 (85 C)
switch_check       ss_hot           ron_sample_ohm 286, ron_vcm_ohm 164,
                                    leak_vcm_pa 4.4, open_ns 0.31 at 1.62 V
switch_check       ff_low           ron_sample_ohm 159, ron_vcm_ohm 139,
                                    leak_vcm_pa 5.3, open_ns 0.23 at 1.62 V
switch_check       ss_cold_rc_low   ron_sample_ohm 335, ron_vcm_ohm 126,
                                    leak_vcm_pa 1.8, open_ns 0.40 at 1.62 V
switch_check       ff_hot_rc_high   ron_sample_ohm 89, ron_vcm_ohm 117,
                                    leak_vcm_pa 6.7, open_ns 0.12 at 1.98 V
driver_settling    ss_hot           tau_fast_ns 2.15, tau_slow_ns 11.7
driver_settling    ff_low           tau_fast_ns 1.41, tau_slow_ns 5.6
driver_settling    ss_cold_rc_low   tau_fast_ns 1.58, tau_slow_ns 8.3
driver_settling    ff_hot_rc_high   tau_fast_ns 2.01, tau_slow_ns 9.1
cap_dac_match      ss_hot           total_pf 9.44, dnl_lsb 0.114, inl_lsb 0.087
                                    (worst of seeds 1 to 5)
cap_dac_match      ff_low           total_pf 6.50, dnl_lsb 0.131, inl_lsb 0.100
cap_dac_match      ss_cold_rc_low   total_pf 6.50, dnl_lsb 0.131, inl_lsb 0.100
cap_dac_match      ff_hot_rc_high   total_pf 9.44, dnl_lsb 0.114, inl_lsb 0.087
adc_slow           ss_hot           code_error_lsb 1, bin_error_lsb 0.044,
                                    code_diff_lsb 1, top plates 0.094 to
                                    1.708 V, 0.72 uW
adc_slow           ff_low           code_error_lsb 1, bin_error_lsb 0.044,
                                    code_diff_lsb 1, top plates 0.191 to
                                    1.614 V, 0.89 uW
adc_slow           ss_cold_rc_low   code_error_lsb 1, bin_error_lsb 0.041,
                                    code_diff_lsb 1, top plates 0.191 to
                                    1.609 V, 0.54 uW
adc_slow           ff_hot_rc_high   code_error_lsb 1, bin_error_lsb 0.015,
                                    code_diff_lsb 1, top plates 0.092 to
                                    1.713 V, 1.34 uW
=================  ===============  ============================================

The capacitor figures follow the cap corner alone, because the MIM model has
no temperature or process term. With res and cap low the array shrinks, so
alpha falls to 0.47 and the top plates swing less. With ss devices and cap
low the drivers and switches see their smallest load, which is why
ss_cold_rc_low settles faster than ss_cold. With ff devices and cap high the
driver's time constant is 2.01 ns, against 1.41 ns at ff_low.

3. The top plate at VDD
=======================

The adc_slow record contains the case of the second review of the plan:
codes 983 and then 1023 give S0 = 64, and the input then falls to -FS, so
one top plate sits at its highest for eight bit cycles (7.8 us at 32 kS/s)
before the miss restarts the search. At ff_low the highest top plate of the
record is 1.614 V, 6 mV below VDD, and at ff_hot_rc_high, where alpha is
largest, 1.713 V against a VDD of 1.98 V. The restarted search still returns
code 0, every code of the record is within 1 LSB and inside its bin to
0.05 LSB, and the vcm switch, NMOS only, leaks 5.3 pA at ff_low
(switch_check above) against the 1.7 nA that would cost 1 LSB.

4. Whole ADC under mismatch
===========================

``make mismatch`` runs adc_fast at tt without mismatch and with seeds 1 to 3
(``benches/mismatch.toml``, outside CI). Each seed draws every device and
every unit capacitor of the whole ADC. ``offset_lsb`` is the input-referred
offset that leaves the least worst bin error, and
``bin_error_trimmed_lsb`` is the worst bin error once it is removed. The
figures are listed below, from the run on the netlists of this revision.

==========  ===============  ==============  ==========  =======================
Seed        code_error_lsb   bin_error_lsb   offset_lsb  bin_error_trimmed_lsb
==========  ===============  ==============  ==========  =======================
none        1                0.118           +0.05       0.065
1           3                2.123           +2.05       0.070
2           1                0.504           -0.49       0.018
3           3                2.010           -1.95       0.063
==========  ===============  ==============  ==========  =======================

Every seed converts. The codes of each seed follow those without mismatch
shifted by its offset (seed 1 two codes low, seed 3 two codes high, seed 2
by one code on some samples). The offsets are those of the comparator under
mismatch, 2.99 mV sigma at the comparator, which is 2.0 LSB at one sigma
with 1.48 mV an LSB there. A converter with an offset of +2 LSB cannot
return the top codes, so +FS reads 1021 at seed 1, and at seed 3 -FS reads
1. Once the offset is removed, no seed puts an input more than 0.07 LSB
outside the bin of its code. conversion_fast is not held under mismatch,
because the specification leaves the offset untrimmed and bounds its sigma
in its own row.

5. With the drawn DAC
=====================

The runs above simulated the DAC from its schematic. Once the DAC was
drawn, only ``cap_dac_match`` was run again at the four crossings, on its
extraction (``signoff sim benches/crossings.toml cap_dac_match`` on revision
da045f1). The side is 9.73 pF at ss_hot and ff_hot_rc_high, where cap is
high, and 6.80 pF at the other two; the MIM model carries no temperature
term. The worst DNL and INL are 0.192 and 0.126 LSB at ff_low and
ss_cold_rc_low (seed 4), the same as at ff_hot, and 0.158 and 0.096 LSB at
the other two. Every row is met. The other benches and the mismatch runs
of section 4 have not been run again with the extraction.
