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
each top plate (alpha = 0.518 at typical, with the drawn array's wiring),
so both top plates stay inside the rails for any code and any input within
full scale. Three-state
inverter drivers from VREF set the bottom plates, with a fast segment that
SPEED enables. A bootstrapped NMOS from VCM resets each top plate. The
comparator is a StrongARM latch with an NMOS LVT input pair drawn as a
common-centroid quad, a fast tail segment and an SR output latch. No block
draws static current, and the core holds no feedback amplifier and no
self-biased block, so no stability figure applies. The start from
power-up is given in section 2.

The controller is synthesisable SystemVerilog (``rtl/cietrak_ctrl.sv``).
Its search registers are clocked through a clock gate that opens only in
bit cycles and at the sample instant, and its history registers through a
second gate that opens once a frame, on the edge that registers the result.
A real-number model of the core (``model/``) runs around the same RTL for
the chip's simulations and for the records too long for transistors.

2. Pins
=======

The IP has the pins in the following table.

==============  =========  ==================================================================================================
Pin             Direction  Description
==============  =========  ==================================================================================================
VDD, VSS        supply     1.62 V to 1.98 V
VREF            supply     1.5 V, source impedance 20 Ohm or less, 100 pF decoupled inside
VCM             input      0.9 V, source impedance 200 Ohm or less, 23 pF decoupled inside
VINP, VINN      input      +-1.5 V differential full scale around 0.75 V common mode, source impedance 500 Ohm or less a side
CLK             input      1.024 MHz with SPEED low, 20 MHz with SPEED high
SPEED           input      32 kS/s (32 clocks a frame) or 800 kS/s (25 clocks a frame)
ORDER           input      first-order (low) or second-order (high) start of each search
RST_N           input      asynchronous reset, active low
DATA[9:0]       output     offset-binary code, saturated to 0 to 1023
VALID           output     one-clock strobe of DATA
==============  =========  ==================================================================================================

SPEED is registered at each sample instant and while RST_N is low. CLK must
never run at 20 MHz while SPEED is low: the chip raises SPEED before it
raises CLK and lowers CLK before it lowers SPEED. VALID is withheld for any
frame during which SPEED differed from its registered value. After RST_N
rises, TRACK falls for the first two CLK edges, which charges the vcm
switches' bootstrap capacitors, and the array tracks for five more; the
first sample is the eighth rising CLK edge after the release. ORDER is read
at each sample instant and may change at any time. The first three samples
after reset start in first order whatever its level, because the
second-order start needs three results.

RST_N is held low until the supplies are up. From power-up, with VDD,
VREF and VCM ramped from 0 V in 1 us, every node at 0 V and RST_N released
100 ns after the ramp, the first and every later code with VALID is
correct: adc_powerup gave 0 LSB of code error at tt, ss_cold and ff_hot on
+0.6 V at 800 kS/s (CI run of revision 07949f6, every analog leaf cell
extracted).

RST_N may fall at any time, also in the middle of a search. The core
returns to tracking at once, DATA and VALID go to 0, and no VALID follows
until the first sample after the release has converted. That sample is a
plain SAR from mid-scale. In adc_reset at tt (CI run of revision 07949f6,
every analog leaf cell extracted), with RST_N pulsed in the fifth bit cycle
of a restarted search at 800 kS/s, TRACK rose 1.35 ns after RST_N fell, the
top plates stayed between 0.67 V and 1.10 V until the first sample after
the release, and the four codes after it were exact.

CLK may stop in either phase, because the controller is static. A stop
while tracking costs nothing. A stop during a search leaves the top plates
floating with the sample's charge, and they drift through the vcm switch's
leakage. With the worst leakage of the vcm_switch_leakage row (5.29 pA at
ff_hot) into 6.80 pF a side, both plates drifting in opposite senses and
α = 0.488, the droop at the comparator reaches 0.5 LSB (0.71 mV) after
about 0.46 ms, and after about 1.6 ms at tt. This is an estimate from the
leakage of the CI run of revision 961e701 and the drawn DAC's side and
alpha (cap_dac_match at ff_hot, revision 55c60f6). It leaves out the
comparator's input capacitance and every leakage but the switch's.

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

Every figure of this section comes from one run of ``.ci/run`` on a clean
clone of revision 07949f6, in a folder whose path holds capitals, with an
empty HOME: SIGNOFF PASS for the comparator, the vcm switch, the bit slices
and the DAC, SIGNOFF OPEN for the ADC and the core with the items of
``signoff/pending``. In that run the comparator, the vcm switches, both
sides' bit slices and both DAC arrays are simulated from their Magic
extraction (capacitance only) in every bench, and the core that joins them
is a netlist with estimated wire loads on the routes between the cells.
The run took 31.5 minutes of wall time and 167.9 CPU minutes on 8 cores,
with the host to itself; a second run on revision e6309e6, which changed
only documents, gave the same figures in 24.9 minutes and 141.4 CPU
minutes, so the host's speed varies by that much. Each figure names the
bench and the corner of its worst value.

Each figure says where it comes from: the model, the whole ADC (every
analog leaf cell from its extraction, the core's routes estimated), the
extracted layout of one cell, or the controller's tools. The rows of the
specification are listed first.

=======================  ==============  ==============  ================  ====================================
Row                      Limit           Worst figure    Source            Bench, where
=======================  ==============  ==============  ================  ====================================
sndr                     >= 54 dB        58.90 dB        model             model_sine, ff_hot seed 1 of 5
                                                                           (60.09 dB best of 15)
ecg_comparisons          <= 5.0          3.00            model             model_signals, tt
decision_time            <= 4 ns         2.38 ns         extracted         comparator_speed, ss_cold at -20 C
offset_sigma             <= 10 mV        2.99 mV         extracted         comparator_offset, tt, 30 seeds
power_slow               <= 10 uW        0.82 uW         whole ADC         adc_slow, tt
power_fast               <= 120 uW       19.3 uW         whole ADC         adc_fast, tt
agreement_slow           <= 2 LSB        1 LSB           model, whole ADC  adc_slow, tt
agreement_fast           <= 2 LSB        0 LSB           model, whole ADC  adc_fast, tt
conversion_typical       <= 1 LSB        1 LSB           whole ADC         adc_function, tt
comparisons_typical      <= 21           18              whole ADC         adc_function, tt
conversion_slow          <= 1 LSB        1 LSB           whole ADC         adc_slow, every corner
conversion_fast          <= 1 LSB        1 LSB           whole ADC         adc_fast, tt and ff_hot
logic_failures           0               0               Icarus            logic_bench
logic_checks             >= 1000         495352          Icarus            logic_bench
logic_reset              0               0               Icarus            logic_bench
setup_slack_slow         >= 0 ns         0.61 ns         OpenROAD          logic_flow, ss 100 C 1.60 V
hold_slack_slow          >= 0 ns         0.66 ns         OpenROAD          logic_flow, ss 100 C 1.60 V
setup_slack_fast         >= 0 ns         3.53 ns         OpenROAD          logic_flow, ff -40 C 1.95 V
hold_slack_fast          >= 0 ns         0.16 ns         OpenROAD          logic_flow, ff -40 C 1.95 V
route_violations         0               0               OpenROAD          logic_flow
sndr_typical (stretch)   >= 56 dB        59.56 dB        model             model_sine, tt
idle_current (stretch)   <= 1 uA         0.071 uA        whole ADC         adc_idle, ff_hot at 85 C
=======================  ==============  ==============  ================  ====================================

The conversion rows read 1 LSB where an input lies a few hundredths of an
LSB past a threshold. The bin error of the project's rows shows the margin.

The project's own rows, kept from the design review, and the rows of the
drawn cells' own configurations are listed below.

==========================  ==================  ==================  ==========================================
Row                         Limit               Worst figure        Bench, where
==========================  ==================  ==================  ==========================================
vcm_switch_leakage          <= 50 pA            7.1 pA              switch_check, ff_hot at 1.62 V
vcm_switch_ron              <= 200 Ohm          128.0 Ohm           vcm_switch_check, ss_cold (drawn switch
                                                                    alone)
sample_switch_ron           <= 1000 Ohm         381 Ohm             sample_check, ss_cold (drawn B9 slice)
driver_time_constant        <= 3 ns             2.31 ns             driver_settling, ss_cold (drawn B9 slice
                                                                    into the drawn DAC)
top plates                  -0.1 V to 1.82 V    0.080 V to 1.722 V  adc_slow and adc_fast, ss_cold
bin_error_slow              <= 0.5 LSB          0.045 LSB           adc_slow, ss_cold
bin_error_fast              <= 0.5 LSB          0.20 LSB            adc_fast, ff_hot
bin_error_typical           <= 0.5 LSB          0.19 LSB            adc_function, tt
second_order_code_error     <= 1 LSB            1 LSB               adc_second, tt
second_order_bin_error      <= 0.5 LSB          0.10 LSB            adc_second, tt
second_order_comparisons    <= 21               18                  adc_second, tt
sine_second_comparisons     <= 5.5              5.06                model_signals, tt
ecg_second_comparisons      <= 3.1              3.00                model_signals, tt
pulse_second_comparisons    <= 4.0              3.69                model_signals, tt
dac_dnl, dac_inl            <= 0.5, <= 1 LSB    0.195, 0.166 LSB    cap_dac_match, ff_hot seed 2 of 5 (extracted)
dac_side_capacitance        <= 10 pF            9.73 pF             cap_dac_match, ss_cold (extracted)
sndr_nominal                >= 58.5 dB          59.56 dB            model_sine, tt without mismatch
model_codes_typical         <= 1 LSB            1 LSB               model_sine, tt without mismatch
model_codes                 <= 1 LSB            1 LSB               model_sine, every corner and seed
analog_power_ecg            <= 0.5 uW           0.487 uW            adc_ecg, tt (whole ADC)
reset_code_error            <= 1 LSB            0 LSB               adc_reset, tt (whole ADC)
reset top plates            -0.1 V to 1.82 V    0.67 V to 1.10 V    adc_reset, tt (whole ADC)
reset_valid_strobes         0                   0                   adc_reset, tt (whole ADC)
powerup_code_error          <= 1 LSB            0 LSB               adc_powerup, every corner (whole ADC)
logic_power_slow            <= 2 uW             1.38 uW             logic_flow, ECG window, tt Liberty
logic_power_fast            <= 60 uW            44.4 uW             logic_flow, sine window, tt Liberty
gate_code_mismatches        0                   0                   logic_flow, both windows
gate_valid_mismatches       0                   0                   logic_flow, both windows
==========================  ==================  ==================  ==========================================

The second-order rows hold ORDER high. model_codes judges the model's step,
rail and burst codes against the ideal code of the input less the
comparator offset that the same run characterised. Its bar holds because four sigma of the
estimated slow-mode noise, 0.2 LSB rms at ff_hot referred to the input,
stays within one code. sndr_nominal and model_codes were tightened from
56.5 dB and 2 LSB when the model took each speed's own noise (section 6).

vcm_switch_leakage is the drift of a floating top plate over 2 us; the
bench resolves about 3.5 pA, so its six figures, 3.5 to 7.1 pA, are one or
two steps ("Cietrak sampling switches and DAC driver", section 8.4).
sample_switch_ron is the drawn B9 switch at mid-rail with 10 uA through it
(sample_check; "Cietrak sampling switches and DAC driver", section 4).
analog_power_ecg is met with 2.6 % to spare; section 7 splits it
by supply.

The controller's power also has two goals under its rows, listed below.
The slow goal is missed and stands in signoff/pending with its figure
("Cietrak SAR controller", sections 9.8 and 9.10).

==========================  ==================  ==================  ==========================================
Goal                        Bound               Figure              Bench, where
==========================  ==================  ==================  ==========================================
logic_power_slow            <= 1.3 uW           1.3774 uW, missed   logic_flow, ECG window, tt Liberty
logic_power_fast            <= 45 uW            44.416 uW           logic_flow, sine window, tt Liberty
==========================  ==================  ==================  ==========================================

5. Comparisons on the test signals
==================================

The model at typical converts the three signals of ``signals/`` in both
orders with the core characterised in the same run (model_signals, and
model_sine for the last line, at tt in the CI run of revision 07949f6, with
every analog leaf cell drawn). Their mean comparisons a sample are listed
below.

=============================  ========  ======  ======  =====  =========  =========
Signal                         Rate      Order   Mean    Most   Miss rate  SNDR
=============================  ========  ======  ======  =====  =========  =========
ECG, 60 bpm, half full scale   32 kS/s   first   3.00    11     0          --
ECG, 60 bpm, half full scale   32 kS/s   second  3.00    11     0          --
sine, 15.04 kHz, -1 dBFS       800 kS/s  first   7.63    15     4.3 %      57.8 dB
sine, 15.04 kHz, -1 dBFS       800 kS/s  second  5.06    14     8.4 %      57.8 dB
pulses, 10 kHz, +-0.75 V       800 kS/s  first   3.45    13     2.5 %      --
pulses, 10 kHz, +-0.75 V       800 kS/s  second  3.69    14     2.8 %      --
sine, 992 Hz, -1 dBFS          32 kS/s   first   8.55    --     5.4 %      59.6 dB
=============================  ========  ======  ======  =====  =========  =========

The last line is the sine of model_sine. The first sample after reset is a
plain SAR and the second starts from a step of 512, which gives the most
comparisons on the ECG. The ECG moves at most 0.61 LSB a sample at
32 kS/s, even in the QRS complex, inside the reach of the smallest first
step, so every later sample takes three comparisons in either order.

Second order pays on the sine at 800 kS/s, where the slope changes little
from one sample to the next. It misses more often there, because the step
is sized on the second difference, which is near zero at the zero crossings
where the error of the linear prediction is largest. On the pulses the
extrapolation overshoots at each edge and after it, which costs 0.24
comparisons a sample. The comparisons a sample of the three signals in both
orders are shown below.

.. image:: comparisons.png

6. Model
========

The comparator noise in the model is an estimate from ``.noise`` over each
speed's own integration time, and the model draws the noise of the speed
that SPEED selects. The SNDR at 32 kS/s (model_sine) uses the slow-mode
estimate, and the SNDR of the 15 kHz sine at 800 kS/s (model_signals) the
fast-mode estimate. Both estimates, at the comparator's inputs, are listed
below with the run's SNDR at 32 kS/s and the SNDR of the same parameter
files with the slow-mode noise set to the fast-mode figure, as the model
took it before. The "before" column is a re-run of the model alone on the
parameter files that the CI run of revision 961e701 characterised, outside
CI. It reproduces the earlier CI's 56.06 dB at ff_hot seed 2 and 57.58 dB
at tt. The "now" columns come from model_sine at each corner in the CI run
of revision 07949f6, which characterises the drawn comparator, slices and
DAC.

================  ==============  ==============  =================  =================
Corner            Noise, fast     Noise, slow     SNDR before        SNDR now
                  (estimate)      (estimate)      (5 seeds)          (5 seeds)
================  ==============  ==============  =================  =================
tt, no mismatch   464 uV          262 uV          57.58 dB           59.56 dB
tt                462 to 468 uV   261 to 263 uV   57.52 to 57.70 dB  59.55 to 59.68 dB
ss_cold           375 to 381 uV   225 to 227 uV   58.48 to 58.79 dB  59.90 to 60.09 dB
ff_hot            570 to 576 uV   301 to 303 uV   56.06 to 56.35 dB  58.90 to 59.04 dB
================  ==============  ==============  =================  =================

The slow mode's base tail integrates 9.5 times longer than the fast mode,
so its estimate is lower although its density is higher ("Model
characteriser", section 2.3). Referred to the converter's input the
estimates are about 0.31 LSB rms in fast mode and 0.18 LSB rms in slow mode
at tt. The model's spectrum at typical, from model_sine, is shown below.

.. image:: model_spectrum.png

The transistor benches carry no noise, so the model's code and the
transistors' may differ by a code where an input lies near a threshold, or
at 800 kS/s anywhere in its bin. The difference is plotted below against
the input's place in its ideal bin, for the frames of adc_slow and
adc_fast at tt whose input lies within full scale (two warm-up frames, the
eight conversions across the zero crossing, the code-983 holds and the
burst), in the CI run of revision 07949f6. Each rate has one difference
of a code: at 32 kS/s its input lies 0.04 LSB from a threshold, and at
800 kS/s 0.06 LSB from one.

.. image:: agreement.png

Records too long for CI run on the model as make targets.
``make model-density`` converts a ramp of 16 samples a code at 32 kS/s and
typical, with the core characterised in the same run (comparator, vcm
switch, bit slices and DAC from their extraction) and the slow mode's own
noise, seed 1. Its run on revision 0dd3c5f, outside CI, gave DNL from -0.375
to +0.375 LSB, INL from -0.309 to +0.183 LSB (endpoint line), no missing
code and 3.0004 comparisons a sample; on revision 1c7b29f, before the wake
moved the first sample and with it the model's noise draws, it had given
-0.375 to +0.312 LSB and -0.312 to +0.232 LSB. Its run on revision b13ce2e,
with the fast mode's noise at both speeds and the schematic DAC, had given
DNL from -0.38 to +0.50 LSB and INL from -0.60 to +0.12 LSB. At 16 samples a
code these figures are set mostly by the comparator's noise (0.18 LSB rms at
the input in slow mode). The array's own matching on transistors is in
section 4 (dac_dnl, dac_inl).

7. Controller logic
===================

The controller goes through the kit's stock OpenROAD flow on
sky130_fd_sc_hd at 20 MHz with a 5 % derate (``flow/run_flow.sh``, bench
logic_flow). Two latch-based clock gates (sky130_fd_sc_hd__dlclkp_1) clock
the 39 search registers only in bit cycles and at the sample instant and
the 32 history registers only on the edge that registers a result, and 7
registers run on the free clock ("Cietrak SAR controller", section 6). The
flow's figures from the CI run of revision 07949f6 are listed below.

==============================  ================
Figure                          Value
==============================  ================
cell area, routed               6598 um2
setup, hold slack, slow corner  0.61 ns, 0.66 ns
setup, hold slack, fast corner  3.53 ns, 0.16 ns
detailed-route violations       0
==============================  ================

The power is measured from the routed netlist's own switching activity. The
netlist runs at gate level in Icarus around the core model on the first
2000 frames of the synthetic ECG (32 kS/s) and of the 15 kHz sine
(800 kS/s), in both orders. Its codes and VALID equal the RTL's on the same
frames (gate_code_mismatches and gate_valid_mismatches 0), and OpenSTA
reads the activity back at the typical corner with the routed parasitics
and each record's own clock period. The gates count with the clock
network. The totals are given in the following table, before (the CI run
of revision 961e701, with the second-order path and both gates) and after
the energy step (revision 377eb6b).

==========================  ==========  ==========  ==========  ==========  ==========  ==========
Part                        ECG, first  ECG, first  ECG,        sine, first sine, first sine,
                            order,      order       second      order,      order       second
                            before                  order       before                  order
==========================  ==========  ==========  ==========  ==========  ==========  ==========
clock network               0.44 uW     0.36 uW     0.36 uW     11.6 uW     9.92 uW     8.65 uW
of which the gates          0.06 uW     0.06 uW     0.06 uW     1.31 uW     1.31 uW     1.25 uW
registers                   0.68 uW     0.61 uW     0.61 uW     21.9 uW     21.0 uW     17.3 uW
combinational logic         0.42 uW     0.36 uW     0.36 uW     15.8 uW     13.2 uW     11.3 uW
total                       1.55 uW     1.33 uW     1.33 uW     49.3 uW     44.1 uW     37.3 uW
mean comparisons            3.01        3.01        3.01        7.65        7.65        5.10
==========================  ==========  ==========  ==========  ==========  ==========  ==========

The same power split by function is given below in first order, read per
instance from OpenSTA on the same activity and the routed netlists of the
two revisions. The free clock holds its tree, the registers on it and both
gates.

=========================================  ==========  ==========  ==========  ==========
Part                                       ECG,        ECG,        sine,       sine,
                                           before      after       before      after
=========================================  ==========  ==========  ==========  ==========
free clock                                 0.753 uW    0.587 uW    14.85 uW    11.61 uW
gated clock trees                          0.097 uW    0.092 uW    4.70 uW     4.50 uW
search registers                           0.229 uW    0.248 uW    12.35 uW    13.29 uW
registers that change once a frame         0.046 uW    0.045 uW    1.58 uW     1.53 uW
combinational logic, port and hold cells   0.422 uW    0.357 uW    15.84 uW    13.17 uW
total                                      1.547 uW    1.331 uW    49.31 uW    44.10 uW
=========================================  ==========  ==========  ==========  ==========

``track`` and ``speed_q`` left the free clock for the search gate, the 27
port buffers were removed, and the clock tree was built of clkbuf_1. What
is left on the free clock at 32 kS/s is the frame counter's five
flip-flops (0.27 uW), the tree (0.21 uW), ``valid`` (0.04 uW) and the two
gates (0.06 uW). At 800 kS/s most of the power is the search registers'
clock pins and the logic that the search itself moves. The wake after each
release (section 2) later put one more register, ``wake``, on the free
clock: in the CI run of revision 07949f6 the controller drew 1.377 uW on
the ECG and 44.42 uW on the sine in first order, and 37.94 uW on the sine
in second order ("Cietrak SAR controller", section 9.10).

The energy per conversion of the whole IP is given below, in first order.
At 32 kS/s both halves come from the synthetic ECG: the analog core from
adc_ecg at tt (18 conversions on the R wave's downstroke, 3.0 comparisons
each, every analog leaf cell extracted, CI run of revision 07949f6) and the
controller from logic_flow's ECG window (the same run). At 800 kS/s the controller comes
from logic_flow's window of the 15 kHz sine, and the analog core from
adc_fast's eight conversions across a 10 kHz sine's zero crossing at tt
(7.9 comparisons each, the same run), because no whole-ADC record of the
15 kHz sine has its power measured.

==================  ============  ============  ============  ============
Part                32 kS/s       32 kS/s       800 kS/s      800 kS/s
                    power         energy        power         energy
==================  ============  ============  ============  ============
analog core         0.487 uW      15.2 pJ       19.3 uW       24.1 pJ
controller          1.377 uW      43.0 pJ       44.4 uW       55.5 pJ
sum                 1.864 uW      58.3 pJ       63.7 uW       79.7 pJ
==================  ============  ============  ============  ============

On the ECG the analog core drew 0.238 uW from VDD, 0.200 uW from VREF and
0.048 uW from VCM. Before the vcm switches and the slices were drawn it drew
0.432 uW (0.208, 0.196 and 0.028 uW, ``signoff sim`` of adc_ecg at tt on
revision 8bc0035): the drawn vcm switches take 0.6 pJ a sample more from
VCM as they close, and VDD's rise of 1 pJ a sample is also drawn once a
sample, not once a bit cycle ("Core and whole-ADC bench design notes",
section 8). With the
schematic DAC it had drawn 0.396 uW (CI run of revision f2f0712). The
controller is still 2.8 times the analog core.

8. Layout
=========

Every analog leaf cell of the core is drawn in Magic by a script in
``layout/`` and is clean in the kit's KLayout DRC deck and Magic's full
rules, matches its schematic in LVS, and is simulated from its extraction
(capacitance only) in every bench. The core itself is still a netlist that
instantiates the drawn cells, with estimated wire loads for the routes
between them. The cells are listed in the following table, each from the
configuration named, and each configuration gave SIGNOFF PASS in the CI
run of revision 07949f6.

=============  ===================  ==============  ==========  =========================
Cell           Size (um)            Area (um2)      Wiring (fF)  Configuration
=============  ===================  ==============  ==========  =========================
comparator     12.8 x 31.3          401.5           62.8         signoff/comparator.toml
vcm_switch     46.3 x 25.1          1161.1          122.9        signoff/vcm_switch.toml
bit_slices     74.1 x 27.4          2029.5          355.0        signoff/bit_slices.toml
cap_dac        one side             11237           621          signoff/cap_dac.toml
=============  ===================  ==============  ==========  =========================

The comparator is drawn from the kit's device generators by
``layout/comparator.tcl``, with its input pair as a common-centroid quad
between dummies.

.. image:: comparator_layout.png

One side of the capacitor DAC is drawn by ``layout/cap_dac.tcl`` from the
floorplan table of its netlist's generator: 1024 capm units of 1.25 um in
32 rows of 32, each full row one bit line on one metal3 strip, inside a
ring of 142 dummy units, with two more dummies at each end of every full
row at the array's own spacing (266 dummies in all, both plates on VSS),
and the four 21.8 um attenuation units beside it. The row at the bottom
holds B4 to B0 and the dummy bit mirrored about its centre, and the other
31 rows mirror about row 16. Every unit's contact reaches a metal4 strap
along its row, and the bit lines leave at the left edge on metal1 buses.
The top plate carries 289 fF of extracted wiring, and the side is 9.73 pF
at ss_cold with cap high against the 10 pF limit ("Capacitor DAC",
section 8).

.. image:: cap_dac_layout.png

The vcm switch is drawn from the kit's generators by
``layout/vcm_switch.tcl``. The switch device's two 4 um fingers share one
drain on TOP, so the top plate carries the least junction, and the boosted
nodes T and G are kept short beside the 24 um bootstrap capacitor: their
wiring costs 0.7 % to 0.8 % of the boost ("Cietrak sampling switches and
DAC driver", section 8).

.. image:: vcm_switch_layout.png

The bit slices are drawn by ``layout/bit_slices.tcl``: eleven slices side
by side, the dummy bit at the left and B9 at the right in the order of the
DAC's bit-line buses, each with its sample switch above and its driver
below, every bit line out on metal3 at the top edge and the control nets on
metal2 tracks along the whole array. B9's output carries about 1.5 mA peak
in fast mode on 0.8 um metal2 rails and a 1.2 um metal3 trunk ("Bit
slices", section 3).

.. image:: bit_slices_layout.png
