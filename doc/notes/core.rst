.. --------------------------------------------------------------------------
.. core.rst    Design notes on the core and the whole-ADC benches
.. --------------------------------------------------------------------------

=====================================
Core and whole-ADC bench design notes
=====================================

1. Whole-ADC transient too slow for CI
======================================

The first adc_fast run at tt (37.9 us of 800 kS/s record) was stopped by
the sign-off command's 20 minute limit. A 0.6 us probe of the same deck took
24.6 s of analysis for 1751 time points, 19 s of it in device evaluation, so
the cost was the number of MOS devices rather than the step count. Each of
the 22 drivers then carried 28 devices, most of them in per-driver NAND and
NOR gates that combined EN, SPEED and the bit.

The drivers were changed to stacked three-state inverters, four devices a
segment, whose enables (EN, EN-bar, FAST, FAST-bar) are made once in the
core's phase generator. The output devices doubled in width to keep the same
time constant (driver_settling at ss_cold: tau_fast_ns 2.45, tau_slow_ns
15.1). A 3 us probe fell from about 150 s to 54 s including the netlist
load, and the whole adc_fast record then ran in 10.7 minutes.

2. Controller counted clock edges that were not there
======================================================

In the first complete adc_fast record the sample instants came 21, 22, 24
and down to 13 clocks apart instead of 25. The adc_bridge on the
controller's inputs had in_low = 0.8 V and in_high = 0.85 V, and a time point
that fell between them gave the digital input an unknown state. Icarus took
both 0 to X and X to 1 as rising edges, so the frame counter ran ahead by one
each time the analog solver happened to land inside the 50 mV window. The
bridge now has one threshold at VDD/2, so an input is never unknown.
benches/adc_measure.py refuses a record whose first sample instant is not
where the stimulus expects it, which is how the fault showed.

3. Bench records with steps placed before time zero
===================================================

The first stimulus generator placed each segment's step 0.4 of a frame ahead
of its sample instant, which is before time zero for the first frame, and it
let a hold's end point lie after the following hand-over step. ngspice needs
a rising time axis in a PWL source. The generator now starts at time zero and
trims points that would follow a hand-over step.

4. Whole-ADC runs past the time limit on a slower host
======================================================

The sign-off run of the first CI attempt on a clean clone, on a host about
2.4 times slower than the one of the earlier runs (236 CPU minutes against
100), stopped adc_function at tt and adc_slow at tt and ff_hot at the
30 minute limit, and adc_fast took 26 to 27 minutes at each corner. SIGNOFF
FAIL followed, with conversion_typical and comparisons_typical unmeasured.

The accepted time points of the adc_slow run at ss_cold, which finished,
showed where the time went: 102852 points for 756 clock cycles, and about 86
points in each clock cycle in which the converter did nothing. The pulse
source of the clock puts four breakpoints in a cycle, and ngspice restarts
its step from about 10 ps at each and doubles it back to the 49 ns limit.
Device evaluation took three quarters of the analysis time.

The settings tried are given in the following table. The probe is the first
5 us of adc_function at tt; the whole runs are at tt on this host, with
three to five runs sharing it. Codes are judged against the input at the
sample instant.

=============================== ================== ========= =======================
Setting                         Run                Time      Codes
=============================== ================== ========= =======================
As delivered (trtol 1)          probe              125 s     reference
xtrtol = 7 (ngspice's analog    probe              75 s      one code 1 LSB off
default in place of 1)
xtrtol = 7, KLU                 probe              60 s      as xtrtol = 7
xtrtol = 7, KLU                 adc_fast, 30 fr.   444 s     within 1 LSB
xtrtol = 7, KLU                 adc_function,      525 s     within 1 LSB
                                36 fr.
xtrtol = 7, KLU                 adc_slow, 30 fr.   587 s     4 codes 2 LSB off;
                                                             power 0.90 uW against
                                                             0.69 uW
xtrtol = 7, reltol = 2e-3       probe              57 s      first code 30 LSB off
xtrtol = 7, Gear                probe              > 100 s   stopped
KLU                             adc_slow, 21 fr.   1044 s    within 1 LSB
KLU, xtrtol = 2                 adc_slow, 21 fr.   930 s     within 1 LSB
KLU, xtrtol = 3                 adc_slow, 21 fr.   848 s     within 1 LSB
KLU, clock as tanh of a sine    adc_fast, 21 fr.   465 s     one code 2 LSB off
(no breakpoints)                adc_slow, 21 fr.   588 s     29 time reversals in
                                                             the Icarus shim
=============================== ================== ========= =======================

A trtol of 7 lets integration error build up on the floating top plates
over the long bit cycles of the 32 kS/s record; trtol 2 and 3 stayed within
1 LSB but gained only 11 and 19 % while the codes off by 1 LSB grew from 2
to 3 and 4. A clock without breakpoints lets the analog step pass a
controller edge that the Icarus shim has already taken, and moved codes in
the fast record too. All were rejected. The benches keep trtol at 1 and
the pulse clock, and take three cuts that leave the numerics alone:

- KLU in place of Sparse 1.3 in the whole-ADC harness, which gave the same
  codes on the probe;
- 16 PWL vertices a frame in place of 64 on the input, because each vertex
  is a breakpoint too;
- shorter step records: holds of three samples in adc_function and of two in
  adc_slow and adc_fast, whose records drop the hold 20 mV below -FS, which
  adc_function keeps. adc_slow and adc_fast fall from 30 frames to 21 and
  adc_function from 36 to 32.

With the three cuts, five whole-ADC runs sharing this host took 767 s
(adc_fast, tt), 1058 s (adc_function, tt), 988 s, 926 s and 1033 s (adc_slow
at tt, ss_cold and ff_hot), each within 1 LSB. The 16 vertices gained about
5 % and the shorter records the rest. The CI run on a clean clone that
followed took 21.6 minutes of wall time (153 CPU minutes) and ended SIGNOFF
OPEN, with every whole-ADC row met.
