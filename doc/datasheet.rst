.. --------------------------------------------------------------------------
.. datasheet.rst    Cietrak 10-bit tracking SAR ADC datasheet
.. --------------------------------------------------------------------------

=====================================================
Cietrak: 10-bit tracking SAR ADC for biosignals
=====================================================

1. Design
=========

Cietrak is a 10-bit differential SAR ADC on SKY130 for wearable ECG and EEG
acquisition. Its controller converts by arithmetic tracking. Each sample
starts from the previous code, and a power-of-two step, rounded up from the
difference of the last two codes and never below 2 LSB, is added on a 1 and
subtracted on a 0 and then halved. A slow signal therefore converts in
three to five comparisons. A search whose decisions all point the same way
has missed, and it restarts at once on the same sample as a plain SAR from
mid-scale, so no sample takes more than 20 comparisons. With ORDER high the
search starts instead from the linear extrapolation of the last two codes,
with a step sized on the second difference of the last three, which suits
faster signals (section 5).

The analog core samples on the bottom plates of two binary-weighted arrays
of 1.25 um MIM units, one a side, with a 3.85 pF attenuation capacitor on
each top plate (alpha = 0.505 at typical), so both top plates stay inside
the rails for any code and any input within full scale. Three-state
inverter drivers from VREF set the bottom plates, with a fast segment that
SPEED enables. A bootstrapped NMOS from VCM resets each top plate. The
comparator is a StrongARM latch with an NMOS LVT input pair drawn as a
common-centroid quad, a fast tail segment and an SR output latch. No block
draws static current, and the core holds no feedback amplifier and no
self-biased block, so no stability or start-up figure applies.

The controller is synthesisable SystemVerilog (``rtl/cietrak_ctrl.sv``).
Its search registers are clocked through a clock gate that opens only in
bit cycles and at the sample instant, and its history registers through a
second gate that opens once a frame, on the edge that registers the result.
A real-number model of the core (``model/``) runs around the same RTL for
the chip's simulations and for the records too long for transistors.

2. Pins
=======

The IP has the pins in the following table.

==============  =========  ===============================================================
Pin             Direction  Description
==============  =========  ===============================================================
VDD, VSS        supply     1.62 V to 1.98 V
VREF            supply     1.5 V, source impedance 20 Ohm or less, 100 pF decoupled inside
VCM             input      0.9 V, source impedance 200 Ohm or less, 23 pF decoupled inside
VINP, VINN      input      +-1.5 V differential full scale around 0.75 V common mode
CLK             input      1.024 MHz with SPEED low, 20 MHz with SPEED high
SPEED           input      32 kS/s (32 clocks a frame) or 800 kS/s (25 clocks a frame)
ORDER           input      first-order (low) or second-order (high) start of each search
RST_N           input      asynchronous reset, active low
DATA[9:0]       output     offset-binary code, saturated to 0 to 1023
VALID           output     one-clock strobe of DATA
==============  =========  ===============================================================

SPEED is registered at each sample instant and while RST_N is low. CLK must
never run at 20 MHz while SPEED is low: the chip raises SPEED before it
raises CLK and lowers CLK before it lowers SPEED. VALID is withheld for any
frame during which SPEED differed from its registered value. The first
sample follows the fourth rising CLK edge after RST_N rises. ORDER is read
at each sample instant and may change at any time. The first three samples
after reset start in first order whatever its level, because the
second-order start needs three results.

The four modes are listed below. Every row of the specification is held in
first order. The second order is covered by the project's rows of section 4
and the signals of section 5.

======  ======  ==========  ========  =====================================  ===========================================
SPEED   ORDER   CLK         Rate      Start D0                               First step S0
======  ======  ==========  ========  =====================================  ===========================================
low     low     1.024 MHz   32 kS/s   last code A                            from \|A − AD\|
high    low     20 MHz      800 kS/s  last code A                            from \|A − AD\|
low     high    1.024 MHz   32 kS/s   2A − AD, clamped to 0 to 1023          from \|A − 2AD + ADD\|
high    high    20 MHz      800 kS/s  2A − AD, clamped to 0 to 1023          from \|A − 2AD + ADD\|
======  ======  ==========  ========  =====================================  ===========================================

A, AD and ADD are the last three codes. S0 is the difference rounded up to
a power of two, at least 2 and at most 512.

3. Operating conditions
=======================

Every row of section 4 is held at the corners in the following table. The
comparator's decision time is also run at -20 C and 85 C at each corner,
and the idle current at 85 C.

=========  =======  ======  =======  ===========================
Corner     Process  VDD     Temp     Resistors and capacitors
=========  =======  ======  =======  ===========================
tt         tt       1.80 V  27 C     typical
ss_cold    ss       1.62 V  -20 C    high
ff_hot     ff       1.98 V  85 C     low
=========  =======  ======  =======  ===========================

Mismatch runs use fixed seeds: five at every corner for the model's SNDR
and code checks and for the DAC matching, thirty at typical for the
comparator offset. The crossings of the ranges (ss at 85 C, ff at 1.62 V,
passives opposite the transistors) are recorded in "Cietrak corner
crossings".

4. Performance
==============

The figures below come from one run of ``.ci/run`` on a clean clone of
revision 4a69cac with an empty HOME, which ran ``signoff run`` on both
configurations (SIGNOFF PASS for each, 10.9 minutes of wall time and
77 CPU minutes on 8 cores). Each names the bench and the corner of its worst
value.

Each figure says where it comes from: the model, the schematic (every block
from its netlist with estimated wire loads, the comparator from its Magic
extraction), or the extracted layout alone. The rows of the specification
are listed first.

=======================  ==============  ==============  ================  ====================================
Row                      Limit           Worst figure    Source            Bench, where
=======================  ==============  ==============  ================  ====================================
sndr                     >= 54 dB        56.06 dB        model             model_sine, ff_hot seed 2 of 5
                                                                           (58.79 dB best of 15)
ecg_comparisons          <= 5.0          3.00            model             model_signals, tt
decision_time            <= 4 ns         2.38 ns         extracted         comparator_speed, ss_cold at -20 C
offset_sigma             <= 10 mV        2.99 mV         extracted         comparator_offset, tt, 30 seeds
power_slow               <= 10 uW        0.68 uW         schematic         adc_slow, tt
power_fast               <= 120 uW       15.9 uW         schematic         adc_fast, tt
agreement_slow           <= 2 LSB        1 LSB           model, schematic  adc_slow, tt
agreement_fast           <= 2 LSB        1 LSB           model, schematic  adc_fast, tt
conversion_typical       <= 1 LSB        1 LSB           schematic         adc_function, tt
comparisons_typical      <= 21           18              schematic         adc_function, tt
conversion_slow          <= 1 LSB        1 LSB           schematic         adc_slow, every corner
conversion_fast          <= 1 LSB        1 LSB           schematic         adc_fast, every corner
logic_failures           0               0               Icarus            logic_bench
logic_checks             >= 1000         232993          Icarus            logic_bench
logic_reset              0               0               Icarus            logic_bench
setup_slack_slow         >= 0 ns         1.51 ns         OpenROAD          logic_flow, ss 100 C 1.60 V
hold_slack_slow          >= 0 ns         0.64 ns         OpenROAD          logic_flow, ss 100 C 1.60 V
setup_slack_fast         >= 0 ns         3.81 ns         OpenROAD          logic_flow, ff -40 C 1.95 V
hold_slack_fast          >= 0 ns         0.16 ns         OpenROAD          logic_flow, ff -40 C 1.95 V
route_violations         0               0               OpenROAD          logic_flow
sndr_typical (stretch)   >= 56 dB        57.58 dB        model             model_sine, tt
idle_current (stretch)   <= 1 uA         0.070 uA        schematic         adc_idle, ff_hot at 85 C
=======================  ==============  ==============  ================  ====================================

In this table "schematic" means the whole ADC with every block from its
netlist and the comparator from its extraction. The conversion rows read
1 LSB where an input lies a few hundredths of an LSB past a threshold. The
bin error of the project's rows shows the margin.

The project's own rows, kept from the design review, are listed below.

======================  ==================  ==================  ==========================================
Row                     Limit               Worst figure        Bench, where
======================  ==================  ==================  ==========================================
vcm_switch_leakage      <= 50 pA            5.3 pA              switch_check, ff_hot at 1.62 V
driver_time_constant    <= 3 ns             2.28 ns             driver_settling, ss_cold
top plates              -0.1 V to 1.82 V    0.094 V to 1.707 V  adc_slow and adc_fast, ss_cold
bin_error_slow          <= 0.5 LSB          0.068 LSB           adc_slow, ff_hot
bin_error_fast          <= 0.5 LSB          0.28 LSB            adc_fast, ff_hot
bin_error_typical       <= 0.5 LSB          0.19 LSB            adc_function, tt
dac_dnl, dac_inl        <= 0.5, <= 1 LSB    0.131, 0.100 LSB    cap_dac_match, ff_hot seed 4 of 5
dac_side_capacitance    <= 10 pF            9.44 pF             cap_dac_match, ss_cold
sndr_nominal            >= 56.5 dB          57.58 dB            model_sine, tt without mismatch
model_codes_typical     <= 1 LSB            1 LSB               model_sine, tt without mismatch
model_codes             <= 2 LSB            2 LSB               model_sine, tt seed 2 of 5
logic_power_slow        <= 2 uW             1.55 uW             logic_flow, ECG window, tt Liberty
logic_power_fast        <= 60 uW            54.1 uW             logic_flow, sine window, tt Liberty
gate_code_mismatches    0                   0                   logic_flow, both windows
======================  ==================  ==================  ==========================================

model_codes judges the model's step, rail and burst codes against the
ideal code of the input less the comparator offset that the same run
characterised. Its bar is 1 LSB of quantisation and four sigma of the
estimated comparator noise referred to the input.

5. Comparisons on the test signals
==================================

The model at typical converts the three signals of ``signals/`` with the
core characterised in the same run (model_signals). Their mean comparisons
a sample are listed below.

=============================  ========  ==========  ===========  ==========  =========
Signal                         Rate      Mean        Most         Miss rate   SNDR
=============================  ========  ==========  ===========  ==========  =========
ECG, 60 bpm, half full scale   32 kS/s   3.00        11           0           --
sine, 15.04 kHz, -1 dBFS       800 kS/s  7.63        15           4.2 %       57.7 dB
pulses, 10 kHz, +-0.75 V       800 kS/s  3.45        13           2.5 %       --
sine, 992 Hz, -1 dBFS          32 kS/s   8.56        --           5.5 %       57.6 dB
=============================  ========  ==========  ===========  ==========  =========

The last line is the sine of model_sine. The first sample after reset is a
plain SAR and the second starts from a step of 512, which gives the most
comparisons on the ECG.

The comparison count over the ECG is plotted below. Even the QRS complex
moves at most 0.61 LSB a sample at 32 kS/s, inside the reach of the
smallest first step, so every sample after the first two takes three
comparisons.

.. image:: ecg_comparisons.png

6. Model
========

The model's spectrum at typical, from model_sine, is shown below. The
comparator noise in the model is an estimate from ``.noise`` (464 uV at its
inputs at typical), and it sets most of the noise floor.

.. image:: model_spectrum.png

The transistor and model codes of the 32 kS/s record at typical, from
adc_slow, are plotted below: two warm-up frames, the eight conversions
across the zero crossing, then the full-scale steps, rail holds and burst.
The two codes differ by 1 LSB at most.

.. image:: agreement_slow.png

Records too long for CI run on the model as make targets.
``make model-density`` converts a ramp of 16 samples a code at typical, with the core
characterised in the same run. Its run on revision b13ce2e gave DNL from
-0.38 to +0.50 LSB, INL from -0.60 to +0.12 LSB (endpoint line) and no
missing code. At 16 samples a code these figures are set mostly by the
estimated comparator noise (0.31 LSB rms at the input). The array's own
matching on transistors is in section 4 (dac_dnl, dac_inl).

7. Controller logic
===================

The controller goes through the kit's stock OpenROAD flow on
sky130_fd_sc_hd at 20 MHz with a 5 % derate (``flow/run_flow.sh``, bench
logic_flow). One latch-based clock gate (sky130_fd_sc_hd__dlclkp_1) clocks
the 58 search and history registers only in bit cycles and at the sample
instant, and 8 registers run on the free clock ("Cietrak SAR controller",
section 6). The flow's figures from the same run are listed below.

==============================  ================
Figure                          Value
==============================  ================
cell area, routed               5490 um2
setup, hold slack, slow corner  1.51 ns, 0.64 ns
setup, hold slack, fast corner  3.81 ns, 0.16 ns
detailed-route violations       0
==============================  ================

The power is measured from the routed netlist's own switching activity. The
netlist runs at gate level in Icarus around the core model on the first
2000 frames of the synthetic ECG (32 kS/s) and of the 15 kHz sine
(800 kS/s), its codes equal the RTL's on the same frames
(gate_code_mismatches 0), and OpenSTA reads the activity back at the
typical corner with the routed parasitics and each record's own clock
period. The gate counts with the clock network. The split is given in the
following table. The columns "before" come from the flow settings of
revision 9fafd9e (no ABC, 40 % utilisation, the default clock tree of nine
clkbuf_16) with the gate left unmapped, so that every register sees every
edge, measured by the same power script outside CI.

==========================  ==============  ==============  ==============  ==============
Part                        ECG, before     ECG, now        sine, before    sine, now
==========================  ==============  ==============  ==============  ==============
clock network               3.44 uW         0.40 uW         67.2 uW         12.5 uW
of which the gate           --              0.03 uW         --              0.75 uW
registers                   2.87 uW         0.75 uW         57.8 uW         26.4 uW
combinational logic         0.48 uW         0.40 uW         18.1 uW         15.2 uW
total                       6.80 uW         1.55 uW         143.1 uW        54.1 uW
==========================  ==============  ==============  ==============  ==============

The ECG window holds 3.01 comparisons a sample and the sine window 7.65,
so the gate passes 4 of 32 clock edges on the ECG and 35 % of them on the
sine. At 800 kS/s most of what is left is the clock pins of the gated
registers.

The energy per conversion of the whole IP is given below. The analog core's
figure comes from adc_slow and adc_fast at tt (eight conversions across a
sine's zero crossing, 8.6 comparisons each at 32 kS/s and 7.9 at
800 kS/s), and the controller's from
logic_flow on the ECG and the sine windows. On the ECG the analog core
converts with about three comparisons, so its share there is lower than the
table shows.

==================  ============  ============  ============  ============
Part                32 kS/s       32 kS/s       800 kS/s      800 kS/s
                    power         energy        power         energy
==================  ============  ============  ============  ============
analog core         0.68 uW       21.1 pJ       15.9 uW       19.8 pJ
controller          1.55 uW       48.4 pJ       54.1 uW       67.7 pJ
sum                 2.23 uW       69.6 pJ       70.0 uW       87.5 pJ
==================  ============  ============  ============  ============

8. Layout
=========

The comparator is drawn in Magic from the kit's device generators by
``layout/comparator.tcl``. It is clean in the kit's KLayout DRC deck and
Magic's full rules, matches its schematic in LVS, and measures 12.8 um by
31.3 um (401.5 um2) with 62.8 fF of extracted wiring. The other blocks are
not drawn yet.

.. image:: comparator_layout.png
