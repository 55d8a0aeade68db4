.. --------------------------------------------------------------------------
.. switches.rst    Sampling switches and DAC driver of Cietrak
.. --------------------------------------------------------------------------

=========================================
Cietrak sampling switches and DAC driver
=========================================

1. Sample switch
================

Every bottom plate of the capacitive DAC is connected to its input (VINP or
VINN) by ``sample_switch``, a transmission gate of LVT devices with its own
gate inverter. The switch widths are proportional to ``weight``, so the
on-resistance times the bit capacitance is the same for every bit. Widths are
floored at the kit minimum of 0.42 um, which applies below weight 35 (NMOS)
and weight 14 (PMOS). Leakage of the LVT devices is of no concern because the
DAC driver holds the bottom plate during conversion.

The ports are listed below.

======  ==========================================================
Port    Function
======  ==========================================================
IN      input (VINP or VINN), 0 to 1.5 V
BP      bottom plate
ON      closed while high
VDD     supply
VSS     ground
weight  unit capacitors on BP (1 to 512), parameter
======  ==========================================================

The device sizes follow from ``weight`` as shown below.

===========  ==================  ======  =============
Device       Width (um)          L (um)  At weight 512
===========  ==================  ======  =============
NMOS (LVT)   max(0.42, 0.024 w)  0.15    12.3 um
PMOS (LVT)   max(0.42, 0.064 w)  0.35    32.8 um
Inverter N   max(0.42, PMOS/8)   0.15    4.1 um
Inverter P   twice inverter N    0.15    8.2 um
===========  ==================  ======  =============

At ss_cold and 1.62 V the on-resistance for weight 512 is 335 Ohm at
mid-rail (switch_check). The switch resistance times the 2.55 pF of the
weight-512 bit at cap high is about 0.9 ns. The widths are twice those that
the 1 kOhm sizing rule needs, because the tracking lag of the narrower switch
cost 1 LSB on the 800 kS/s burst at ss_cold (section 7).

2. VCM switch
=============

``vcm_switch`` connects the top plate to VCM through a single NMOS whose
gate is bootstrapped to about VCM + VDD. No PMOS junction or channel is
placed on TOP, because TOP swings from 0.15 V to 1.65 V while the switch is
open and would forward-bias or turn on a PMOS whose gate and well are at VDD.

The bootstrap follows the protected Abo-Gray arrangement. A 24 um square MIM
capacitor (bottom B, top T) is charged to VDD while the switch is open (MT
and MB1). While the switch is closed, B is lifted to VCM by MB2 and T is
connected to the gate G through MTG, whose gate N is pulled to B by MNB. The
PMOS devices on T have their well at T. The gate pull-down is the series
pair MG2 (gate at VDD) and MG1, so no device holds the boosted voltage across
two terminals in the steady state.

Closing has a required order, because T gives charge to G while B is still
at VSS. MG1 turns off first (ONB falls), then MNB turns on (ONL rises), and
only then, two slow inverters later, is B released by MB1 (DIS falls). B is
held at VSS until MB2 conducts. At opening DIS rises directly with ON, so B
and T fall together with G. The gate reaches VCM + 0.92 VDD to
VCM + 0.95 VDD.

The ports are listed below.

======  ==========================================================
Port    Function
======  ==========================================================
TOP     top plate of one side
VCM     common-mode voltage, 0.9 V
ON      closed while high; its falling edge is the sample instant
VDD     supply
VSS     ground
======  ==========================================================

The main devices are listed below.

=======  ============================  ====================================
Device   Size                          Purpose
=======  ============================  ====================================
xsw      NMOS 8 / 0.15 um, 2 fingers   switch, TOP to VCM
xcb      MIM 24 x 24 um (1.17 pF)      bootstrap capacitor
xmg1     NMOS 8 / 0.15 um, 4 fingers   gate pull-down, sets opening delay
xmg2     NMOS 16 / 0.15 um, 4 fingers  protects MG1, gate at VDD
xmb1     NMOS 12 / 0.15 um, 6 fingers  B to VSS while open
xmb2     NMOS 4 / 0.15 um              B to VCM while closed
xmtg     PMOS 3.4 / 0.15 um            T to G while closed
=======  ============================  ====================================

The block draws no static current in either state. The switch must be opened
before the sample switches, and it opens within 0.43 ns of ON falling at every
corner as drawn (section 8.4).

The capacitor charges only while the switch is open, so a switch whose ON is
high from power-up never boosts: B rises with T and G settles below VCM. It
must be opened once before the first tracking phase that counts. About
50 ns open fills an empty capacitor at ss_cold, and the controller opens
both switches for two clocks after every release of RST_N ("Cietrak SAR
controller", sections 3 and 9.10).

3. DAC driver
=============

``dac_driver`` drives one bottom plate to VREF or VSS while EN is high and
leaves it floating while EN is low. Each segment is a three-state inverter
from VREF: the output pair is switched by IN, and an enable device in
series on each side is switched by EN and ENB (base) or FAST and FASTB
(fast). The PMOS have their source and body at VREF. Because VDD is at
least 1.62 V and VREF is 1.5 V, a PMOS gate at VDD is firmly off. The base
segment is always used, and the fast segment in parallel is enabled with
SPEED high. With SPEED low the fast enables stay static, so only the small
base segment draws VDD charge in slow mode. In the core every driver sits in
``bit_slices`` beside the sample switch of its bit ("Bit slices").

The ports are listed below.

======  ==========================================================
Port    Function
======  ==========================================================
IN      complement of the code bit, OUT = VREF when low
EN      base segment enable, OUT floats while EN is low
ENB     complement of EN
FAST    fast segment enable, high with SPEED high and EN high
FASTB   complement of FAST
OUT     bottom plate
VREF    reference, 1.5 V
VDD     supply
VSS     ground
weight  unit capacitors on OUT (1 to 512), parameter
======  ==========================================================

The device widths follow from ``weight`` as shown below. The input and
enable devices of a segment have the same width.

=============  ======================  =============
Device         Width (um)              At weight 512
=============  ======================  =============
Fast PMOS      max(0.42, 0.028 w)      14.3 um
Fast NMOS      max(0.42, 0.010 w)      5.1 um
Base PMOS      max(0.42, 0.004 w)      2.0 um
Base NMOS      max(0.42, 0.0016 w)     0.82 um
=============  ======================  =============

All lengths are 0.15 um. The PMOS are wider than the NMOS because their
triode resistance per micrometre is six times higher at ss_cold.

4. Testbenches
==============

``benches/switch_check.sp`` measures the VCM switch with 9 uA drawn from
TOP. Leakage is taken from the drift of TOP on 7.9 pF of MIM between 1 us
and 3 us, after the far plate has been stepped by -0.75 V or +0.75 V to put
TOP at 0.15 V or 1.65 V. The capacitance is measured in the same run from
the charge that a 1 V step puts on an identical capacitor, because it
varies with the cap corner. The resolution is about 3.5 pA, because
ngspice resolves TOP to about 1 uV; the window was 4 us, with about 2 pA,
until the six runs of the leakage row had to be cut for CI's time. ``open_ns`` runs
from ON crossing VDD/2 to G falling through VCM. The bench also prints
``stress_max_v``, the largest voltage across any two terminals of a
bootstrap device over the run. ``benches/vcm_switch_check.sp`` holds the
drawn switch alone to its on-resistance row (section 8).

``benches/sample_check.sp`` measures B9's sample switch of one side's
``bit_slices`` at the operating point, with 10 uA through it from a 0.75 V
input and every bit line on its own weight of MIM. It was part of
switch_check until the slices were drawn; with the whole array in that
deck, whose 20 ps steps the VCM switch needs, a run took 4.6 minutes
instead of 70 s.

``benches/driver_settling.sp`` drives B9 of one side of the drawn DAC
through the B9 slice of the drawn ``bit_slices``, with its sample switch
open, the other slices holding their own bit lines (B8 to B0 at VREF, the
dummy at VSS) and VREF from 1.5 V through 20 Ohm with 200 pF of MIM
decoupling. Each time constant is the time from the input edge to settling
within 0.5 LSB (0.73 mV) divided by 7.6, taken as the worse of the rising
and falling edge.

5. Results
==========

The switch figures printed by ``switch_check`` are listed below, from the
CI run of revision 1c7b29f, in which the vcm switches are simulated from
their extraction. The row vcm_switch_leakage runs every corner at 1.62 V and
1.98 V in place of the corner's own supply.

=================  ==========  ==========  ==========  ==========  ==========  ==========  ============
Figure             tt          tt          ss_cold     ss_cold     ff_hot      ff_hot      Limit
                   1.62 V      1.98 V      1.62 V      1.98 V      1.62 V      1.98 V
=================  ==========  ==========  ==========  ==========  ==========  ==========  ============
ron_vcm_ohm        129.7       102.3       128.0       97.8        133.6       108.4       200
vcm_gate_v         2.425       2.764       2.437       2.778       2.411       2.748       VCM+0.85 VDD
leak_vcm_pa        4.0         4.0         4.4         4.4         7.1         3.5         50 (ff)
open_ns            0.34        0.20        0.42        0.28        0.25        0.14        1
stress_max_v       1.665       2.023       1.674       2.030       1.658       2.013       VDD
=================  ==========  ==========  ==========  ==========  ==========  ==========  ============

The leakage figure is the drift of TOP over 2 us on 7.9 pF, so it steps in
units of about 3.5 pA for each 1 uV that ngspice resolves; every figure
above is one or two steps. A DC check at ff_hot on the schematic switch gave
an off-state current of 3.5 pA with TOP at 1.65 V and 0.03 pA at 0.15 V.

``sample_check`` in the same run printed ``ron_sample_ohm`` of 121.5, 381.0
and 84.7 Ohm at tt, ss_cold and ff_hot, each at the corner's own supply,
for B9's drawn switch; the bound is 1 kOhm. The schematic switch read 335
Ohm at ss_cold and 1.62 V in the former switch_check (CI run of revision
b6a808a), a different deck and load, so the two are not compared here.

The driver figures printed by ``driver_settling`` in the same run, the
drawn B9 slice into B9 of the drawn DAC, are listed below.

===============  =====  =======  ======  =====
Figure           tt     ss_cold  ff_hot  Limit
===============  =====  =======  ======  =====
tau_fast_ns      1.71   2.31     1.35    3
tau_slow_ns      11.4   17.0     7.9     50
settle_fast_ns   11.5   13.5     9.8     25
===============  =====  =======  ======  =====

6. Open points
==============

``stress_max_v`` exceeds VDD by 30 mV to 53 mV in the sign-off run of
revision b6a808a. The excess occurs only at the ON edges and lasts less than
0.1 ns. It is edge feedthrough that couples G below VSS and N above T, and
the worst absolute value is 2.027 V at ss_cold and 1.98 V.
The static and boosted levels stay within VDD.

7. Design failures
==================

Gate pull-down mid node charged by the simulator
   With a 1 ns maximum time step, the floating node GM between MG2 and MG1
   was charged to 3.08 V at ff_hot, and the bench printed a stress of 3.08 V.
   GM has only capacitance once MG1 is off, so integration error stays on it.
   The bench now limits the step to 20 ps, and GM settles at 1.58 V.

Leakage read from a settling tail
   The first drift window started at 0.5 us and caught a 2.5 uV settling tail
   after the far-plate step, which read as 8 pA to 10 pA even at ss_cold. The
   window now runs from 1 us to 5 us.

Opening of the first pull-down
   With MG2 and MG1 both 2 um, GM fell ahead of G at opening and MG2 saw
   1.73 V from drain to source at ss_cold. MG2 was made twice MG1. MB1 was
   raised from 1 um to 3 um because T stayed high while G fell, which put
   more than VDD between N, G and T.

Closing with MNB on ON
   With MNB switched by ON, its on-time overlapped that of MG1, T was drained
   into the pull-down and B was kicked 65 mV to 130 mV below VSS. Switching
   MNB from the late copy ONL alone made it worse (B at -0.38 V), because B
   then floated while T charged G. B is now held by MB1 until two slow
   inverters after ONL, through the NAND that makes DIS.

Feedthrough of the ONB fall
   The fast fall of ONB coupled G to -50 mV at ff_hot. The inverter NMOS was
   made 0.42 / 0.6 um, so MG1 still conducts through most of the edge. This
   reduced the excess over VDD from 64 mV to 46 mV at ff_hot.

Opening time referred to a fixed level
   ``open_ns`` was first referred to ON at 0.9 V and read -0.015 ns at
   ff_hot, where VDD/2 is 0.99 V. It is now referred to VDD/2.

Sample switch PMOS too narrow
   With widths of 0.012 and 0.024 um per unit, the weight-512 switch met
   1 kOhm at 0.75 V but reached 1.06 kOhm at 1.0 V at ss_cold. The PMOS was
   raised to 0.032 um per unit.

Vcm switch too narrow for the tracking bandwidth
   With the 2 um switch (about 500 Ohm) the 240 kHz half-scale burst of
   adc_fast read 2 LSB low at tt and 3 LSB at ss_cold. In tracking the
   switch carries the displacement current of the whole array, so its
   resistance acts on R C_DAC / alpha, 4.3 ns, against a burst slope of
   0.39 LSB/ns. The switch, the bootstrap capacitor, MB1, MB2, MTG, the gate
   pull-down and the DIS NAND were all scaled about four times. switch_check
   then gave ron_vcm_ohm of 96 to 139 Ohm over the corners and both supplies,
   open_ns of 0.34 ns at ss_cold (0.40 ns once the control PMOS became
   high-Vt, "Core and whole-ADC bench design notes", section 5), leakage of
   6 pA at most and an excess over VDD of 54 mV at most, and adc_fast read
   within 1 LSB at tt and ss_cold.

Sample switch too narrow for the burst at ss_cold
   With widths of 0.012 and 0.032 um per unit, adc_fast at ss_cold returned
   541 for an input 0.98 LSB above the bin of 541 (bin_error_lsb 0.98,
   frame 20, the 240 kHz half-scale burst). The burst slope there is
   0.39 LSB/ns, and the switch's R C of about 1.9 ns, the vcm switch's lag
   and the 0.6 ns aperture add up to about 3 ns. The switch widths and the
   sample_on buffer (xson1, xson2 in the core) were doubled. adc_fast at
   ss_cold then read bin_error_lsb 0.03, with frame 20 inside its bin
   (signoff sim, schematic netlists).

8. VCM switch layout
====================

The vcm switch is drawn in Magic by ``layout/vcm_switch.tcl``. Every
transistor and the bootstrap capacitor are cells made by the kit's
generators, and the script draws the wells, taps and every wire. ``make
layout-vcm_switch`` writes ``build/layout/vcm_switch.gds``, which is not
committed. The drawn cell is signed off alone by ``signoff/vcm_switch.toml``:
DRC in the kit's KLayout deck and in Magic's full rules, LVS, extraction of
capacitance, and the vcm_switch_ron row at every corner. The schematic
carries the finger counts and junction areas of the drawing. The ADC's own
configuration lists the layout too, so both vcm switches of every
whole-ADC bench, and switch_check, simulate the extraction.

8.1 Floorplan
-------------

The capacitor takes the right of the cell over its full height. The devices
lie in bands to its left, right-aligned 2.6 um from its edge, as listed
below from bottom to top.

==============  ==============================================================
Band            Contents
==============  ==============================================================
T rail          n-tap row of the T well under metal1
boost row       MTG, MN and MT in their own well on T, gates up
boost channel   tracks N, G and VDD
switch row      MG2, the switch and MB2 with their gates down, MNB with its
                gate up
switch channel  tracks VCM, TOP, GM and ONL
VSS rail        p-tap row under metal1
logic NMOS      the four inverters from ON to ONLB, MG1, the NAND that makes
                DIS, and MB1, gates up
logic channel   tracks ON, ONB, ONL, ONLA, ONLB and DIS
logic PMOS      the PMOS of the inverters and the NAND in the VDD well, gates
                down
VDD rail        n-tap row under metal1
==============  ==============================================================

Each device of the boost row sits under the switch-row device whose net it
shares, so that one vertical joins them. MN's gate lies under the switch's
gate contact and MT's under MB2's, and MTG's drain lies under a drain strip
of MG2, which carries G up through the boost channel. Tracks run in metal1
across a channel, gates reach them in local interconnect, and sources and
drains reach them in metal2. VDD comes down the left edge in metal2 to the
boost channel for MG2's gate and MT's drain. MG1 sits between the first
inverter and the NAND, which keeps ONB short and GM about 4 um long.

B is the capacitor's metal3 bottom plate, which reaches left over MB2, MNB
and MB1, each joining it through stacked vias on its B strips. T is the
metal4 top plate. It comes down to the T rail through a via stack 2 um left
of the capacitor's lower left corner, outside the 1.34 um that Magic's capm.11
keeps between a capacitor and other metal3.

At L = 0.15 um the kit's generator alternates the gate contacts of a
multi-finger device between its two ends, so the script joins the finger
ends on the contacted side with a poly bar. The switch is two 4 um fingers
on one drain on TOP, which puts 1.32 um2 of junction on the top plate against
2.32 um2 for one 8 um finger.

Every port is labelled on metal1 in the top cell, as listed below.

======  ===================================================================
Port    Place
======  ===================================================================
TOP     short track over the switch's drain, in the switch channel
VCM     track joining the sources of the switch and MB2
ON      logic channel track, between the first inverter and MG1
VDD     VDD rail
VSS     VSS rail
======  ===================================================================

8.2 Boosted nodes
-----------------

The boost shares the capacitor's charge with everything else on T and G. The
extracted capacitance between T or G and the other nets is listed below,
from the pex check of ``signoff run signoff/vcm_switch.toml``. T to G is left
out because MTG joins the two while the switch is closed, and so is T to B,
which lies in parallel with the capacitor.

=====  ==========================  =========
Node   Other net                   fF
=====  ==========================  =========
G      GM                          2.54
G      VSS                         1.12
G      VDD                         0.92
G      N                           0.55
G      VCM, TOP and B              0.45
T      VSS                         6.40
T      VDD and N                   0.79
=====  ==========================  =========

Of the 12.8 fF in all, 2.5 fF is the top plate's own capacitance to the
substrate, which Magic gives for the kit's capacitor cell extracted alone.
The wiring therefore adds about 10 fF, about 0.9 % of the boost at 12 fF for
each percent. G to GM lies mostly between the alternating G and GM strips
inside MG2, and most of T to VSS is the T well and the T rail. Magic also
extracts 51 fF between the capacitor's plates beside the kit's device, which
the schematic lacks and which adds about 4 % to the bootstrap capacitance.
Between the schematic and the extraction the boost (gate_v less VCM at the
switch's pin) falls by 0.71 % at ss_cold, 0.76 % at tt and 0.81 % at ff_hot
(section 8.4).

8.3 Area and wiring
-------------------

The area and wiring figures below are from ``signoff run
signoff/vcm_switch.toml``.

===============================================  ===========
Figure                                           Value
===============================================  ===========
vcm_switch.area_um2 (46.26 x 25.10 um)           1161.13 um2
vcm_switch.wiring_fF                             122.90 fF
of which the capacitor cell's own                66.43 fF
all wiring on G / T / TOP                        6.58 / 59.75 / 1.90 fF
===============================================  ===========

The capacitor cell's own figure is Magic's extraction of the kit's cell
alone: 51.08 fF between the plates, 12.86 fF from B and 2.49 fF from T to
the substrate. The wiring on T includes 51.51 fF to B.

8.4 Results on the extracted layout
-----------------------------------

``benches/vcm_switch_check.sp`` closes the drawn switch alone from 10 ns to
200 ns, with ON driven from VDD through 50 Ohm with 1 ns edges and VCM from
0.9 V through 200 Ohm. TOP carries the top plate's load in kit MIM
capacitors, 44.65 um square to the bottom plates held at 0.75 V through
500 Ohm and 44 um square to VSS, and 100 kOhm draws 9 uA from it. ron_ohm is
the drop from the switch's VCM pin to TOP at 190 ns over that current,
gate_v is G at 190 ns, and open_ns runs from ON falling through VDD/2 to G
falling through VCM.

The extracted figures below were printed by vcm_switch_check in ``signoff
run signoff/vcm_switch.toml`` in the CI run of revision 1c7b29f (SIGNOFF
PASS). The schematic figures are from the same deck and corners with
``signoff sim --schematic``, outside CI.

=========  ===========  ===========  ===========  ===========  ===========  ===========
Corner     ron_ohm      ron_ohm      gate_v       gate_v       open_ns      open_ns
           (schematic)  (extracted)  (schematic)  (extracted)  (schematic)  (extracted)
=========  ===========  ===========  ===========  ===========  ===========  ===========
tt         111.8        112.8        2.604        2.591        0.230        0.263
ss_cold    126.1        128.0        2.445        2.434        0.387        0.424
ff_hot     107.9        108.4        2.758        2.743        0.113        0.142
=========  ===========  ===========  ===========  ===========  ===========  ===========

The row vcm_switch_ron (at most 200 Ohm) is met with 128.0 Ohm at ss_cold.
The opening is up to 37 ps later on the extraction, because of the
capacitance that the extraction adds.

The project row vcm_switch_leakage (switch_check, at most 50 pA at 1.62 V
and 1.98 V) runs on the extraction in ``signoff/cietrak.toml``; its figures
from the same CI run are in section 5: 3.5 to 7.1 pA, one or two steps of
the bench's resolution of about 3.5 pA. stress_max_v exceeds VDD by 33 mV to
54 mV, the edge feedthrough of section 6. On the schematic with the drawn
finger counts and junction areas, the same bench at ss_cold and 1.62 V read
66 mV, against 53 mV with the earlier single fingers.

Each closing draws from VCM the charge that lifts B, and T and G behind the
bootstrap capacitor, by VCM. A scratch copy of vcm_switch_check, outside
``signoff/`` and run once at tt on revision 1c7b29f, integrated the VCM
source's current over a second closing, 40 ns long, and its opening: the
extraction drew 2.70 pC at the closing against 2.39 pC on the schematic,
0.31 pC more, of which the top-plate load's recharge is common to both, and
0.04 pC at either opening. At the opening VDD gave 0.34 pC against 0.29 pC.
Two switches a sample make 0.56 pJ more from VCM a sample, most of the rise
of VCM's share in the whole-ADC records ("Core and whole-ADC bench design
notes", section 8). The run did not separate B's own parasitics from those
of T and G.

8.5 Design failures
-------------------

Top plate's metal4 against T's strip
   The kit's capacitor cell sets its top-plate metal4 0.195 um inside the
   capm, so T's metal4 strip, run below the capm's edge, stood 0.245 um from
   it (met4.2 in Magic, m4.5ab in the KLayout deck). The strip now widens
   into the top plate.

Implant spacing in the logic PMOS row
   With the NMOS of the first two inverters 0.9 um apart, their PMOS stood
   0.62 um apart, which left 0.37 um between their p+ implants against the
   0.38 um of psdm.1. Only the KLayout deck checks it. The NMOS are now
   1.0 um apart.

Metal3 at T's via stack
   The via2 and via3 of the stack left 0.125 um2 of metal3, against the
   0.24 um2 minimum (met3.6 in Magic). A 0.5 um square of metal3 is drawn
   there.

Switch resistance of the single-finger schematic
   With the switch as one 8 um finger, the schematic read 117.8 Ohm at
   ff_hot against 108.4 Ohm extracted. The kit's models take their
   parameters from the finger width, and the drawn switch has two 4 um
   fingers. With nf = 2 alone the schematic read 107.9 Ohm, so the schematic
   now carries the drawn finger counts and junction areas.
