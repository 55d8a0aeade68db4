.. --------------------------------------------------------------------------
.. model.rst    Real-number core model and its benches
.. --------------------------------------------------------------------------

=========================
Cietrak core model
=========================

1. Design
=========

``model/cietrak_core_model.sv`` is a real-number SystemVerilog model of the
analog core with the core's pins. It runs around the real controller RTL in
Icarus. Every parameter comes from a file that ``model/characterise.py``
writes from transistor simulations at the run's corner and mismatch seed
("Model characteriser"), so the model carries the measured weights of both
arrays, the comparator's offset and decision time, and each speed's driver
settling.

The input is taken on the falling edge of TRACK, when the vcm switches open.
Each top plate then holds its charge, and moves only with its bit lines:

.. math::

   V_{TOP} = V_{CM} + v_{kT/C} + \frac{1}{C_{TOT}} \sum_{i} C_i \left( V_{B,i}(t) - V_{IN} \right)

where the sum runs over the ten bit lines and the dummy of that side, and
C_TOT is every capacitance on the plate: the lines, the attenuation capacitor
and the load of the comparator, vcm switch and wire. The positive array's
bottom plates take VREF for a 1 of the code and the negative array's for a
0. The dummies go to VSS. Each bottom plate settles exponentially from where
it stood to its new level, with the MSB driver's time constant for the speed
that SPEED selects. v_kT/C is drawn once a sample from the plate's kT/C.

The comparator fires on the falling clock edge when FIRE is high. TOPN
drives its positive input, so the decision is

.. math::

   d = \left[ V_{TOPN} - V_{TOPP} - V_{OS} + v_n > 0 \right],
   \qquad t_d = t_0 + \tau \ln \frac{V_{DD}}{\left| \Delta V \right|}

with t0 and tau of the selected speed. A decision that is not done by the
next rising edge is metastable, and the model then returns a random bit and
counts it as a late decision. v_n is drawn for each decision from the
comparator's input-referred noise of the selected speed, an estimate from
.noise over that speed's own integration time.

2. Parameters
=============

The parameter file holds ``name = value`` lines, listed below. A missing,
repeated or unknown name stops the model.

=======================================  ======  ==========================================
Name                                     Unit    Meaning
=======================================  ======  ==========================================
vdd, vref, vcm, temp                     V, C    the run's operating point
pb9 .. pb0, pbd, patt, pload             fF      positive array: lines, dummy, attenuation,
                                                 load
nb9 .. nb0, nbd, natt, nload             fF      the same for the negative array
offset_mv                                mV      OUTP high when V(INP) - V(INN) > offset
noise_fast_uv, noise_slow_uv             uV      input-referred rms noise of each speed,
                                                 estimate
t0_fast_ns, tau_fast_ns                  ns      decision time, SPEED high, 20 MHz
t0_slow_ns, tau_slow_ns                  ns      decision time, SPEED low, 1.024 MHz
driver_tau_fast_ns, driver_tau_slow_ns   ns      MSB bottom-plate time constant, VREF path
=======================================  ======  ==========================================

3. Testbench and records
========================

``model/model_tb.sv`` runs the controller and the model on an input record
and writes one line a converted frame: the frame, the sampled input, the
code, the bit cycles of the search, the miss flag and VALID. The plusarg
``+order=0`` or ``+order=1`` ties the controller's ORDER pin, and the output
names the order in its header (``# order = 1`` or ``# order = 2``), which
``run_model.py`` checks. An input record
holds one differential input a frame, which the testbench applies just after
the previous sample, since only the value at the sample instant reaches the
bottom plates. ``model/run_model.py`` builds and runs it.

The records that the project writes sit in ``tests/cases/``, each with its
generator named in its header. They are listed below.

=======================  ======  =========  =======================================================
Record                   Mode    Samples    Generator
=======================  ======  =========  =======================================================
model_sine.txt           slow    4176       ``benches/model_sine.py --record``: 992 Hz sine at
                                            -1 dBFS (127 cycles of 4096), steps, rail holds, burst
ecg_60bpm.txt            slow    96000      ``signals/ecg.py``: ECGSYN at 60 bpm, 1 bpm deviation,
                                            -0.75 V to +0.75 V
sine_15khz.txt           fast    4096       ``signals/sine.py``: 15.04 kHz (77 cycles) at -1 dBFS
pulse_10khz.txt          fast    4096       ``signals/pulse.py``: 10 kHz, 50 % duty, +-0.75 V
model_nominal.params     --      --         hand-written typical parameters for the logic bench
=======================  ======  =========  =======================================================

4. Benches
==========

Every bench that runs the model characterises the core first, in its own
run folder, so no parameter is cached or shared between benches. The
benches are listed below.

===============  ==============================================================
Bench            Model run
===============  ==============================================================
model_sine       ``model_sine.txt``: SNDR over the sine, then the step, rail
                 and burst codes against the ideal code (code_error_lsb) and
                 against the ideal code of the input less the characterised
                 offset referred to the input (code_error_trimmed_lsb)
model_signals    the three signals in both orders: mean and largest
                 comparisons, miss rate, and the sine's SNDR
adc_slow,        the inputs that the transistors sampled, at the typical
adc_fast         corner only; code_diff_lsb over the eight frames across the
                 zero crossing
logic_bench      ``model_nominal.params``: the controller's self-checking bench
model_density    outside CI (``make model-density``): a ramp of 16 samples a
                 code, DNL and INL from the code density
===============  ==============================================================

The codes of the step and burst are exact only without mismatch. Under
mismatch the comparator offset alone is about 2 LSB at one sigma, so the
rows model_codes (every corner, five seeds) judge the codes against the
offset that the same run characterised.
