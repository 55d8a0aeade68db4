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

5. Idle current
===============

In idle the core tracks: the vcm and sample switches are closed, the drivers
are three-stated and the comparator's clock is gated, while CLK keeps
running. No block draws bias current, so the idle current is leakage plus the
switching of the CLK buffers. At ff, 1.98 V and 85 C a regular-Vt PMOS of
minimum length that is held off with its gate at VDD leaks about 57 nA per um
of width, against 0.09 nA/um for the high-Vt PMOS (sky130_fd_pr__pfet_01v8_hvt)
and 0.05 nA/um for the regular NMOS (operating points of single 1 um devices,
kit ff models). Every PMOS of the core's gates, and every PMOS of the switch
controls that can sit off across the supply, is therefore high-Vt.

5.1 Trace at ff_hot
-------------------

The trace was taken from a copy of the adc_idle deck that saves the drain
current of every MOS of the core, run by ``signoff sim --schematic`` at
ff_hot (ff, 1.98 V, 85 C) on the schematic netlists before and after the
change. Each current is the mean over the bench's idle window (51.3 to
67.9 us), and each group's figure is the sum of the drain currents of its
devices that have a source or drain on that supply. The following table
gives the result.

============================  =======================================  ===========  ==========
Group                         Devices that leaked before               Before (nA)  After (nA)
============================  =======================================  ===========  ==========
sample-switch gate inverters  22 pull-ups, 0.84 to 4.1 um              1186         1.2
vcm switch controls           xinp (4 um) and xdpa, xdpb (2 um), x2    674          0.2
phase generator               xen3, xfs3 (4 um), xson1, xvcm1, NOR2s   452          0.7
code-bit inverters            ten 0.84 um pull-ups (code 511)          369          0.8
control input buffers         xclk1, xclk2, xfire2, xspd2, xtrk1       275          53.7
decision buffers              xout2, xoutn                             119          0.1
comparator                    xgatep1 (1.5 um, regular-Vt)             18.8         18.9
vcm switch bootstrap, VDD     xmt, x2                                  6.9          0.02
vcm switch bootstrap, VCM     xmb2, x2                                 6.9          0.14
DAC drivers, VREF             junctions of the PMOS in the VREF well   0.14         0.14
decoupling MOS, VREF and VCM  none                                     0            0
============================  =======================================  ===========  ==========

The supply currents of the same runs were 3082 nA (VDD), 6.9 nA (VCM) and
0.14 nA (VREF) before, and 67.8 nA, 0.12 nA and 0.14 nA after. The DAC
drivers draw nothing measurable from VDD or VREF, because their off PMOS have
the gate at VDD and the source at VREF, 0.48 V lower.

The gate current of the decoupling MOS is zero in these runs, and a 1.5 V DC
on the gate of one of the 100/10 um devices at ff and 85 C draws none either.
The kit's nfet_01v8 models set igcmod = igbmod = 0 in every bin, so ngspice
has no gate tunnelling to show. The gate leakage of their 16000 um2 of thin
oxide in silicon is not estimated here.

5.2 Changes
-----------

The devices in the following table were changed. Channel lengths are
unchanged.

=============  =====================  ==================  ===================
Cell           Device                 Before              After
=============  =====================  ==================  ===================
inverter       xp                     pfet_01v8           pfet_01v8_hvt
nand2          xpa, xpb               pfet_01v8           pfet_01v8_hvt
nor2           xpa, xpb               pfet_01v8           pfet_01v8_hvt
sample_switch  xinvp                  pfet_01v8           pfet_01v8_hvt
vcm_switch     xinp                   pfet_01v8, 4 um     pfet_01v8_hvt, 6 um
vcm_switch     xdpa                   pfet_01v8, 2 um     pfet_01v8_hvt, 3 um
vcm_switch     xdpb, xmt              pfet_01v8           pfet_01v8_hvt
=============  =====================  ==================  ===================

At ss_cold the high-Vt PMOS carries 0.68 times the current of the regular
one at the same size (58 against 85 uA/um at 1.62 V gate drive and 0.81 V
drain), so rising edges are slower. The widths were kept, except on the
vcm switch's opening path. Each hand-over path (vcm opening, sample switches
off, drivers on) has two PMOS-driven edges and one NMOS edge, so their order
is kept. A regular-Vt PMOS of 0.2 um would leak about as little (0.13 nA/um)
for the same current, with a third more gate capacitance.

5.3 Timing
----------

The timing was checked with a scratch deck of the core alone at 20 MHz,
SPEED high and +0.5 V differential input: tracking from 20 ns, TRACK falling
at 400 ns with code 768, then codes 512 and 768 on the next rising edges,
with the comparator fired while CLK is low. All edges come through 50 ohm
with 1 ns ramps. Times are from the 50 % point of the driving edge, and the
settling times are to 0.73 mV of differential top plate (0.5 LSB) against
its value 0.1 ns before the next falling CLK edge. The following table gives
each figure as before / after the change.

===========================================  ==============  ==============  ==============
Figure (ns)                                  ss_cold         tt              ff_hot
===========================================  ==============  ==============  ==============
vcm switch gate below 1.2 V                  0.73 / 0.91     0.47 / 0.59     0.34 / 0.43
MSB sample switch PMOS gate at VDD/2         2.18 / 2.69     1.49 / 1.73     1.17 / 1.33
driver enable at VDD/2                       2.23 / 2.79     1.50 / 1.75     1.16 / 1.33
hand-over settling, from TRACK               11.40 / 11.99   6.48 / 6.74     6.30 / 6.47
bit settling, code 768 to 512                11.19 / 11.34   7.17 / 7.27     4.69 / 4.77
CLK falling to DECISION rising               1.50 / 1.65     1.01 / 1.11     0.80 / 0.87
===========================================  ==============  ==============  ==============

The hand-over and first settling take 12.0 ns of the 25 ns high half at
ss_cold. The settled differential top plate after the hand-over was the
same within 1 uV at every corner.

5.4 Results
-----------

The benches in the following table were run with ``signoff sim`` on the
schematic netlists, before and after the change, on the same revision of
every other block.

=================  =======  ======  ====================  =============  =============  ===========
Bench              Corner   Temp    Figure                Before         After          Limit
=================  =======  ======  ====================  =============  =============  ===========
adc_idle           ff_hot   85 C    current_ua            3.089          0.068          1 (stretch)
adc_idle           tt       85 C    current_ua            0.364          0.038          1 (stretch)
adc_slow           ff_hot   85 C    power_uw              6.05           0.95
adc_slow           tt       27 C    power_uw              0.659          0.631          10
adc_fast           tt       27 C    power_uw              14.82          14.71          120
adc_fast           ss_cold  -20 C   code_error_lsb        1              1              1
adc_fast           ss_cold  -20 C   top plates (V)        0.092, 1.704   0.093, 1.705   -0.1, 1.82
adc_fast           ss_cold  -20 C   aperture_ns           0.506          0.603
driver_settling    ss_cold  -20 C   tau_fast_ns           2.27           2.27           3
switch_check       ss_cold  -20 C   leak_vcm_pa, 1.62 V   2.2            0.2            50
switch_check       ss_cold  -20 C   open_ns, 1.62 V       0.336          0.401
switch_check       ff_hot   85 C    leak_vcm_pa, 1.98 V   5.3            5.3            50
=================  =======  ======  ====================  =============  =============  ===========

adc_fast at ss_cold returned the same 21 codes before and after. Its
bin_error_lsb was 0.977 before and 0.981 after, against the 0.5 of the
bin_error_fast row, on the same sample (frame 20, 0.0922 V, code 541 against
542), so that row is missed at ss_cold with or without this change. adc_slow
at ff_hot returned one code 1 LSB nearer the ideal (frame 5). The longer
open_ns and aperture_ns come from the slower rise of ONB in the vcm switch
on a 1 ns edge, because the high-Vt PMOS starts to conduct later on the
ramp.

Three more runs were made after the change only. adc_fast at ff_hot gave
code_error_lsb 1, bin_error_lsb 0.18 and power_uw 15.3, and adc_slow at
ss_cold gave code_error_lsb 1, bin_error_lsb 0.015 and top plates from
0.094 V to 1.708 V. adc_function at tt gave code_error_lsb 1, bin_error_lsb
0.17 and at most 18 comparisons.

5.5 What remains
----------------

Of the 67.8 nA left at ff_hot, 53.4 nA is the switching of the two CLK
buffers (xclk1, xclk2) and their loads at 1.024 MHz, and 18.9 nA is the
comparator, almost all of it xgatep1, a regular-Vt PMOS of 1.5 um that sits
off across the supply while CLK is low. The comparator is not changed here,
because its layout must keep matching its schematic. Every other group
leaks less than 2 nA. The idle state with SPEED high (800 kS/s) was not
run; its extra off PMOS (xspd1, and one of xfs1's series pair) are high-Vt
too.

5.6 Design failures
-------------------

Idle leakage of minimum-length regular-Vt PMOS
   adc_idle gave 3.09 uA at ff_hot and 85 C against the 1 uA stretch row.
   The trace put about 98 % of it in minimum-length regular-Vt PMOS of the core's
   gates and switch controls held off with the gate at VDD, at about 57 nA/um.
   They are now high-Vt, and adc_idle gives 0.068 uA there.

Hand-over deck started with the vcm switches open
   The first timing deck started tracking from its operating point. With the
   high-Vt netlist the operating point left the bootstrap uncharged (gate at
   0.41 V, both top plates at 0.23 V at ss_cold), so the comparator had no
   common mode and never decided. The bootstrapped switch has no defined DC
   state. The deck now starts converting and tracks for 380 ns before the
   hand-over, as the whole-ADC records do.

6. ECG and reset records
========================

Two short records measure what the sine records cannot. Their figures come
from ``signoff sim`` runs at tt on revision 377eb6b.

adc_ecg converts samples 32600 to 32621 of the synthetic ECG at 32 kS/s,
the downstroke of the second beat's R wave and the record's steepest
stretch (0.6 LSB a sample). The input passes through the record's own
sample at every sample instant and is linear in between. Three frames
settle the history, 18 frames make the power window, and one frame
follows it, because the window is closed by the next sample instant.
adc_record.py compares the model with the transistors over the frames
labelled ``ecg``. The run took 5 min 36 s of wall time.

=====================  ============
Figure                 adc_ecg, tt
=====================  ============
power_uw               0.396 uW
from VDD, VREF, VCM    0.209, 0.158, 0.028 uW
window comparisons     3.0
code, bin error        0, 0 LSB
top plates             0.52 V to 1.28 V
model against codes    1 LSB
=====================  ============

adc_reset runs at 800 kS/s. Three frames settle at code 60, a step to +FS
makes the fourth search miss and restart, and RST_N falls a quarter clock
after the seventh edge of that search and is held for three edges. The
input steps at the fall to code 260, and then to 266, 262 and 262. The
stimulus restarts the frames from the release, with the first sample on the
eighth rising edge after it, once the wake has opened the vcm switches for
two clocks (section 9; the figures below come from before the wake, when
the first sample was the fourth edge). The deck's own judge, benches/reset_measure.py,
finds the RST_N edges in the table, reads each code after the release at
its VALID strobe, and takes the top plates from the fall to the first
sample after the release. The run took 1 min 35 s of wall time.

=====================  ============
Figure                 adc_reset, tt
=====================  ============
TRACK after RST_N      1.16 ns
codes after release    260, 266, 262, 262, all exact
VALID during reset     0
top plates             0.58 V to 1.24 V
=====================  ============

The vcm switch closed about 2.9 ns after RST_N fell, the plates swung for
under 10 ns and were back within 2 mV of VCM by 20 ns. During the
interrupted search before the fall they had reached 0.165 V and 1.626 V.

7. Drawn DAC in the whole-ADC records
=====================================

Sections 4 to 6 give figures with the DAC simulated from its schematic and
estimated wire loads. Since the DAC was drawn ("Capacitor DAC", section 8)
every record simulates both arrays from their extraction, and the core's
wire loads on the top plates and bit lines were cut to the routes between
the blocks (10 fF a top plate, 3 fF a bit line). The figures below compare
the CI run of revision f2f0712 (schematic DAC) with ``signoff sim`` runs of
each record at each corner on revision 55c60f6 (extracted DAC). Figures
not listed did not move: codes, code and bin errors of the ECG, reset and
idle records, the comparisons, the idle current and the aperture.

============  ========  ====================  ====================  ==================
Record        Corner    Power (uW)            Top plates (V)        Bin error (LSB)
============  ========  ====================  ====================  ==================
adc_slow      tt        0.676 -> 0.751        0.140-1.665 ->        0.043 -> 0.044
                                              0.122-1.683
adc_slow      ss_cold   0.701 -> 0.781        0.094-1.707 ->        0.044 -> 0.044
                                              0.080-1.721
adc_slow      ff_hot    1.009 -> 1.085        0.189-1.616 ->        0.068 -> 0.068
                                              0.165-1.640
adc_fast      tt        15.87 -> 17.64        0.140-1.660 ->        0.118 -> 0.105
                                              0.122-1.678
adc_fast      ss_cold   16.43 -> 18.19        0.094-1.703 ->        0.022 -> 0
                                              0.080-1.718
adc_fast      ff_hot    16.72 -> 18.50        0.189-1.608 ->        0.280 -> 0.224
                                              0.166-1.632
adc_function  tt        --                    0.136-1.661 ->        0.186 -> 0.186
                                              0.117-1.681
adc_second    tt        11.65 -> 12.83        0.139-1.660 ->        0.119 -> 0.105
                                              0.122-1.678
adc_ecg       tt        0.396 -> 0.432        0.517-1.283 ->        0 -> 0
                                              0.508-1.293
adc_reset     tt        --                    0.584-1.237 ->        0 -> 0
                                              0.584-1.238
============  ========  ====================  ====================  ==================

All the power that was added is drawn from VREF (0.339 to 0.414 uW in
adc_slow at tt, 7.80 to 9.57 uW in adc_fast): the extracted bit lines carry
their coupling to each other and to VSS, 0.61 pF of wiring a side, where
the estimated loads held 69 fF. The top plates swing about 2 % further,
because alpha rose from 0.505 to 0.518 at tt. adc_fast at ss_cold converted
every frame exactly, where one code had read 1 LSB off. The TRACK delay of
adc_reset moved from 1.16 to 1.40 ns; TRACK is the co-simulated
controller's bridge output, and its crossing moves with the simulator's
time steps, which the larger netlist changes.

8. Drawn slices and vcm switches in the whole-ADC records
=========================================================

Since the vcm switch and the bit slices were drawn ("Cietrak sampling
switches and DAC driver", section 8; "Bit slices") every record simulates
both vcm switches and both sides' slices from their extraction, beside the
extracted comparator and DAC. The core is still a netlist with estimated
loads on the routes between the cells. The figures below compare the drawn
DAC with the schematic switches and drivers (``signoff sim`` runs of each
record at each corner on revision 55c60f6, section 7) with the CI run of
revision 1c7b29f. The power split by supply before comes from ``signoff
sim`` runs of adc_slow, adc_fast and adc_ecg at tt on revision 8bc0035, the
last revision before the drawing, whose totals equal those of 55c60f6.
Figures not listed did not move: every code and code error, the
comparisons, the ECG and reset codes and strobes.

============  ========  ====================  ====================  ==================
Record        Corner    Power (uW)            Top plates (V)        Bin error (LSB)
============  ========  ====================  ====================  ==================
adc_slow      tt        0.751 -> 0.819        0.122-1.683 ->        0.044 -> 0.044
                                              0.121-1.684
adc_slow      ss_cold   0.781 -> 0.844        0.080-1.721 ->        0.044 -> 0.045
                                              0.080-1.722
adc_slow      ff_hot    1.085 -> 1.152        0.165-1.640 ->        0.068 -> 0.043
                                              0.165-1.640
adc_fast      tt        17.64 -> 19.30        0.122-1.678 ->        0.105 -> 0.094
                                              0.122-1.678
adc_fast      ss_cold   18.19 -> 19.81        0.080-1.718 ->        0 -> 0
                                              0.080-1.718
adc_fast      ff_hot    18.50 -> 20.34        0.166-1.632 ->        0.224 -> 0.197
                                              0.165-1.632
adc_function  tt        --                    0.117-1.681 ->        0.186 -> 0.186
                                              0.117-1.681
adc_second    tt        12.83 -> 14.40        0.122-1.678 ->        0.105 -> 0.104
                                              0.122-1.678
adc_ecg       tt        0.432 -> 0.487        0.508-1.293 ->        0 -> 0
                                              0.507-1.293
adc_reset     tt        --                    0.584-1.238 ->        0 -> 0
                                              0.568-1.276
============  ========  ====================  ====================  ==================

The split by supply at tt is listed below, with each rise as energy a
sample.

============  ======  ===============  ===============  ===========
Record        Supply  Before (uW)      After (uW)       Rise a
                                                        sample (pJ)
============  ======  ===============  ===============  ===========
adc_slow      VDD     0.308            0.345            1.13
adc_slow      VREF    0.414            0.427            0.38
adc_slow      VCM     0.028            0.048            0.62
adc_fast      VDD     7.354            8.319            1.21
adc_fast      VREF    9.575            9.780            0.26
adc_fast      VCM     0.708            1.204            0.62
adc_ecg       VDD     0.208            0.238            0.96
adc_ecg       VREF    0.196            0.200            0.13
adc_ecg       VCM     0.028            0.048            0.62
============  ======  ===============  ===============  ===========

VCM's rise is 0.62 pJ a sample in all three records, so it is a charge
drawn once a sample whatever the comparisons: the closing of the two drawn
vcm switches, which a scratch run of the switch alone puts at 0.56 pJ a
sample ("Cietrak sampling switches and DAC driver", section 8.4). VDD's
rise is also nearly the same a sample, 0.96 to 1.21 pJ, while the power
windows take 3.0 (adc_ecg), 8.6 (adc_slow) and 7.9 (adc_fast) comparisons
a sample, so it too is mostly drawn once a sample and not once a bit cycle.
The nets that switch once a sample are the sample switches' gate lines
along the drawn slices, with their drivers in the core, and the vcm
switches, whose opening took 0.05 pC more from VDD in the scratch run, about
0.2 pJ a sample for two; no run split it further. VREF rose least: the
drivers' extracted output wiring adds to bit lines that the DAC's
extraction already loads.

analog_power_ecg (at most 0.5 uW) is met with 0.487 uW, 2.6 % to spare.
The assembly of the core adds its own routes to every one of these nets,
so the row has to be watched there; the vcm switches' 1.5 pJ a sample from
VCM, 0.048 uW on the ECG, is the first place to look.

The aperture moved from 0.445 to 0.459 ns at tt, the idle current at
ff_hot and 85 C from 0.070 to 0.071 uA, and the TRACK delay of adc_reset
from 1.40 to 1.38 ns. The reset's top plates swing 16 mV lower and 38 mV
higher than before, within their rows.

9. Power-up record
==================

Every other record starts from ngspice's operating point with the supplies
up. adc_powerup starts from nothing: VDD, VREF and VCM ramp from 0 V in
1 us through the fixture's source resistances, every node starts at 0 V
(``uic``), CLK runs at 20 MHz from the start, SPEED is high and RST_N is
released 100 ns after the ramp. The input holds +0.6 V (code 716) from the
start. The first sample follows the wake, on the eighth edge after the
release, and the three samples after it are judged by adc_measure.py at
their VALID strobes: a plain SAR, the largest step, then a tracked search.
The row powerup_code_error holds their code error to 1 LSB at every corner.

Before the controller's wake (revision 8bb6c50, tt) the first code was 512
and the next two were exact ("Cietrak SAR controller", section 9.10). The
figures below come from the CI run of revision 07949f6, every leaf cell
extracted; each corner took about 1.8 CPU minutes there.

=====================  ============  ============  ============
Figure                 tt            ss_cold       ff_hot
=====================  ============  ============  ============
codes                  716, 716,     716, 716,     716, 716,
                       716           716           716
code error             0 LSB         0 LSB         0 LSB
top plates             0.69-1.09 V   0.67-1.10 V   0.71-1.08 V
aperture               0.46 ns       0.61 ns       0.38 ns
=====================  ============  ============  ============

At ss_cold G of both vcm switches sat at 0.64 V, below VCM, until the wake,
and 1.53 V above VCM from the wake on, as in steady state (a scratch copy of
the ss_cold run on revision d360c5b that wrote G; the wake's timing at the
pin is the same). adc_reset at tt in the same CI run gave
TRACK 1.35 ns after the RST_N fall, the four codes after the release exact,
no VALID during reset and the top plates between 0.67 V and 1.10 V; the
top plates now hold a sample of the wake, at code 512, until the first
tracking phase.

