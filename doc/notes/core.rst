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
