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
judged there as well. The configuration also holds the drawn vcm switch to
its on-resistance limit of 200 Ohm in a row of its own, since the switch's
locked row sits in its own configuration. Every run goes to its end
whatever another gave, and the target fails only if a run failed.

The runs below were made by ``make -j6 crossings`` on revision ecb49cb,
with every leaf cell (comparator, vcm switch, bit slices and DAC) simulated
from its Magic extraction and the clock-gated controller in d_cosim. The
decks of switch_check and driver_settling were shortened in revision
b29520d, so those two benches were run again at every crossing on that
revision, and their figures below are from those runs.

2. Results
==========

The figures of each run are given in the following table. Every row that
the runs judge was met, and all 28 runs ended with a pass.

=================  ===============  ============================================
Bench              Crossing         Figures
=================  ===============  ============================================
comparator_speed   ss_hot           decision_ns 2.38 (-20 C), 2.33 (85 C)
comparator_speed   ff_low           decision_ns 1.65 (-20 C), 1.66 (85 C)
comparator_speed   ss_cold_rc_low   decision_ns 2.38 (-20 C), 2.33 (85 C)
comparator_speed   ff_hot_rc_high   decision_ns 1.18 (-20 C), 1.26 (85 C)
switch_check       ss_hot           ron_vcm_ohm 168, leak_vcm_pa 4.4,
                                    open_ns 0.34 at 1.62 V
switch_check       ff_low           ron_vcm_ohm 134, leak_vcm_pa 7.1,
                                    open_ns 0.25 at 1.62 V
switch_check       ss_cold_rc_low   ron_vcm_ohm 131, leak_vcm_pa 3.5,
                                    open_ns 0.42 at 1.62 V
switch_check       ff_hot_rc_high   ron_vcm_ohm 107, leak_vcm_pa 4.4,
                                    open_ns 0.14 at 1.98 V
vcm_switch_check   ss_hot           ron_ohm 168, open_ns 0.34
vcm_switch_check   ff_low           ron_ohm 134, open_ns 0.25
vcm_switch_check   ss_cold_rc_low   ron_ohm 131, open_ns 0.42
vcm_switch_check   ff_hot_rc_high   ron_ohm 107, open_ns 0.14
sample_check       ss_hot           ron_sample_ohm 299
sample_check       ff_low           ron_sample_ohm 158
sample_check       ss_cold_rc_low   ron_sample_ohm 381
sample_check       ff_hot_rc_high   ron_sample_ohm 85
driver_settling    ss_hot           tau_fast_ns 2.11, tau_slow_ns 15.2
driver_settling    ff_low           tau_fast_ns 1.34, tau_slow_ns 7.7
driver_settling    ss_cold_rc_low   tau_fast_ns 1.64, tau_slow_ns 11.5
driver_settling    ff_hot_rc_high   tau_fast_ns 1.82, tau_slow_ns 11.6
cap_dac_match      ss_hot           total_pf 9.73, dnl_lsb 0.142, inl_lsb 0.129
                                    (worst of seeds 1 to 5)
cap_dac_match      ff_low           total_pf 6.79, dnl_lsb 0.195, inl_lsb 0.165
cap_dac_match      ss_cold_rc_low   total_pf 6.79, dnl_lsb 0.195, inl_lsb 0.165
cap_dac_match      ff_hot_rc_high   total_pf 9.73, dnl_lsb 0.142, inl_lsb 0.129
adc_slow           ss_hot           code_error_lsb 1, bin_error_lsb 0.045,
                                    code_diff_lsb 1, top plates 0.079 to
                                    1.723 V, 0.85 uW
adc_slow           ff_low           code_error_lsb 1, bin_error_lsb 0.068,
                                    code_diff_lsb 1, top plates 0.166 to
                                    1.639 V, 1.08 uW
adc_slow           ss_cold_rc_low   code_error_lsb 1, bin_error_lsb 0.042,
                                    code_diff_lsb 0, top plates 0.166 to
                                    1.634 V, 0.68 uW
adc_slow           ff_hot_rc_high   code_error_lsb 1, bin_error_lsb 0.035,
                                    code_diff_lsb 1, top plates 0.078 to
                                    1.727 V, 1.31 uW
=================  ===============  ============================================

The capacitor figures follow the cap corner alone, because the MIM model has
no temperature or process term. With res and cap low the array shrinks, so
alpha falls and the top plates swing less. With ss devices and cap low the
drivers and switches see their smallest load, which is why
ss_cold_rc_low settles faster than ss_cold. With ff devices and cap high the
driver's time constant is 1.82 ns, against 1.34 ns at ff_low. The vcm
switch is slowest at ss_hot (168 Ohm against the 200 Ohm limit), where the
boosted gate is lowest relative to the threshold; at ss_cold it is 128 Ohm.
The leakage figures are the drift of a top plate over 2 us, resolved to
about 3.5 pA ("Cietrak sampling switches and DAC driver", section 4).

3. The top plate at VDD
=======================

The adc_slow record contains the case of the second review of the plan:
codes 983 and then 1023 give S0 = 64, and the input then falls to -FS, so
one top plate sits at its highest for eight bit cycles (7.8 us at 32 kS/s)
before the miss restarts the search. At ff_low the highest top plate of the
record is 1.639 V, 19 mV above VDD, and at ff_hot_rc_high, where alpha is
largest, 1.727 V against a VDD of 1.98 V. The restarted search still returns
code 0, every code of the record is within 1 LSB and inside its bin to
0.07 LSB, and the vcm switch, NMOS only, leaks 7.1 pA at ff_low
(switch_check above) against the 1.7 nA that would cost 1 LSB.

4. Whole ADC under mismatch
===========================

``make mismatch`` runs adc_fast at tt without mismatch and with seeds 1 to 3
(``benches/mismatch.toml``, outside CI). Each seed draws every device and
every unit capacitor of the whole ADC, the drawn cells' extractions
included. ``offset_lsb`` is the input-referred offset that leaves the least
worst bin error, and ``bin_error_trimmed_lsb`` is the worst bin error once
it is removed. The figures are listed below, from the run on revision
b29520d.

==========  ===============  ==============  ==========  =======================  =============
Seed        code_error_lsb   bin_error_lsb   offset_lsb  bin_error_trimmed_lsb    code_diff_lsb
==========  ===============  ==============  ==========  =======================  =============
none        1                0.094           +0.08       0.016                    1
1           3                2.040           +2.05       0                        3
2           1                0.034           +0.05       0                        1
3           3                2.601           +2.55       0.051                    4
==========  ===============  ==============  ==========  =======================  =============

Every seed converts. The codes of each seed follow those without mismatch
shifted by its offset. The offsets are those of the comparator under
mismatch, 2.99 mV sigma at the comparator, which is 2.0 LSB at one sigma
with 1.48 mV an LSB there; the model, which runs without that seed's
offset, then differs by the same codes (code_diff_lsb). Once the offset is
removed, no seed puts an input more than 0.06 LSB outside the bin of its
code (bin_error_mismatch_fast, met at every seed). conversion_fast is not
held under mismatch, because the specification leaves the offset untrimmed
and bounds its sigma in its own row. The seeds draw differently from the
run on the schematic cells, so a seed's offset is not comparable between
the two runs.

5. Earlier runs
===============

The crossings were first run on revision 2346cf3 with the comparator
extracted and every other block from its schematic, and cap_dac_match again
on the first drawn DAC (revision da045f1). Every row was met in both. With
every leaf cell drawn, the 32 kS/s record draws 0.13 to 0.19 uW more than
on the schematic cells at three crossings (0.85, 1.08 and 0.68 uW against
0.72, 0.89 and 0.54 uW) and 0.03 uW less at ff_hot_rc_high (1.31 against
1.34 uW); the drawn DAC's bit lines and the drawn slices' wiring are
charged from VREF and VDD in every bit cycle.
