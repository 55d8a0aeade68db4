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

The bootstrap follows the protected Abo-Gray arrangement. A 12 um square MIM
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

=======  =========================  ======================================
Device   Size                       Purpose
=======  =========================  ======================================
xsw      NMOS 2 / 0.15 um           switch, TOP to VCM
xcb      MIM 12 x 12 um (300 fF)    bootstrap capacitor
xmg1     NMOS 2 / 0.15 um           gate pull-down, sets opening delay
xmg2     NMOS 4 / 0.15 um           protects MG1, gate at VDD
xmb1     NMOS 3 / 0.15 um           B to VSS while open
xmb2     NMOS 1 / 0.15 um           B to VCM while closed
xmtg     PMOS 0.84 / 0.15 um        T to G while closed
=======  =========================  ======================================

The block draws no static current in either state. The switch must be opened
before the sample switches, and it opens within 0.4 ns of ON falling at every
corner.

3. DAC driver
=============

``dac_driver`` drives one bottom plate to VREF or VSS while EN is high and
leaves it floating while EN is low. The output PMOS has its source and body
at VREF and is switched by a NAND on VDD. Because VDD is at least 1.62 V and
VREF is 1.5 V, a PMOS gate at VDD is firmly off. The output NMOS is switched
by a NOR. A base segment is always used, and a fast segment in parallel is
enabled by SPEED. With SPEED low the fast-segment gates stay static, so only
the small base segment draws VDD charge in slow mode.

The ports are listed below.

======  ==========================================================
Port    Function
======  ==========================================================
BIT     code bit, OUT = VREF when high and VSS when low
EN      drive enable, OUT floats while low
SPEED   fast segment enabled while high
OUT     bottom plate
VREF    reference, 1.5 V
VDD     supply
VSS     ground
weight  unit capacitors on OUT (1 to 512), parameter
======  ==========================================================

The output device widths follow from ``weight`` as shown below.

=============  ======================  =============
Device         Width (um)              At weight 512
=============  ======================  =============
Fast PMOS      max(0.42, 0.014 w)      7.2 um
Fast NMOS      max(0.42, 0.005 w)      2.6 um
Base PMOS      max(0.42, 0.002 w)      1.0 um
Base NMOS      max(0.42, 0.0008 w)     0.42 um
Fast logic N   max(0.42, fast PMOS/8)  0.9 um
=============  ======================  =============

All lengths are 0.15 um. The PMOS are wider than the NMOS because their
triode resistance per micrometre is six times higher at ss_cold.

4. Testbenches
==============

``benches/switch_check.sp`` measures the weight-512 sample switch at 0.75 V
with 10 uA through it, and the VCM switch with 9 uA drawn from TOP. Leakage
is taken from the drift of TOP on 7.9 pF of MIM between 1 us and 5 us, after
the far plate has been stepped by -0.75 V or +0.75 V to put TOP at 0.15 V or
1.65 V. The capacitance is measured in the same run from the charge that a
1 V step puts on an identical capacitor, because it varies with the cap
corner. The resolution is about 2 pA. ``open_ns`` runs from ON crossing VDD/2
to G falling through VCM. The bench also prints ``stress_max_v``, the largest
voltage across any two terminals of a bootstrap device over the run.

``benches/driver_settling.sp`` drives B9 of one side of the drawn DAC (its
extraction, with the bus and the rows' coupling to the other bit lines,
which are tied to ground) through the weight-512 driver, with the open
sample switch on OUT and VREF from 1.5 V through 20 Ohm with 200 pF of MIM
decoupling. Each time constant is the time from the input edge to settling
within 0.5 LSB (0.73 mV) divided by 7.6, taken as the worse of the rising
and falling edge. Before the DAC was drawn the load was 512 units in series
with 1488 units of MIM, and ``--at weight=1`` ran the smallest bit; with the
drawn array's ports fixed, the bench runs the MSB only.

5. Results
==========

The switch figures printed by ``switch_check`` are listed below, from the
sign-off run of revision b6a808a in CI. The row vcm_switch_leakage runs every
corner at 1.62 V and 1.98 V in place of the corner's own supply.

=================  ==========  ==========  ==========  ==========  ==========  ============
Figure             tt          ss_cold     ss_cold     ff_hot      ff_hot      Limit
                   1.62 V      1.62 V      1.98 V      1.98 V      1.62 V
=================  ==========  ==========  ==========  ==========  ==========  ============
ron_sample_ohm     202         335         93          89          159         1000 (ss)
ron_vcm_ohm        125         123         96          118         139         1000 (ss)
vcm_gate_v         2.430       2.440       2.782       2.754       2.417       VCM+0.85 VDD
leak_vcm_pa        2.0         0.2         2.2         5.3         5.3         50 (ff)
open_ns            0.31        0.40        0.25        0.12        0.23        1
stress_max_v       1.664       1.673       2.027       2.012       1.650       VDD
=================  ==========  ==========  ==========  ==========  ==========  ============

The leakage figure is the drift of TOP over 4 us on 7.9 pF, so it steps in
units of about 0.22 pA for each 0.1 uV that ngspice resolves. A DC check at
ff_hot gave an off-state current of 3.5 pA with TOP at 1.65 V and 0.03 pA at
0.15 V, which is consistent with the transient figures.

The driver figures printed by ``driver_settling`` in the same run are listed
below.

===============  =====  =======  ======  =====
Figure           tt     ss_cold  ff_hot  Limit
===============  =====  =======  ======  =====
tau_fast_ns      1.78   2.28     1.42    3
tau_slow_ns      8.6    13.4     5.7     50
settle_fast_ns   10.4   13.3     8.3     25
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
