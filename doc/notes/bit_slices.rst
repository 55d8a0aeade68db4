.. --------------------------------------------------------------------------
.. bit_slices.rst    Bit slices design notes and measured figures
.. --------------------------------------------------------------------------

==========
Bit slices
==========

1. Design
=========

``bit_slices`` holds one side's eleven slices, B9 to B0 and the dummy bit
BD. Each slice is the sample switch of its weight (``sample_switch``, an LVT
transmission gate with its gate inverter) and the three-state bottom-plate
driver of the same weight (``dac_driver``, base and fast segments from
VREF). The sizing rules of both are unchanged and are described in
"Cietrak sampling switches and DAC driver". The dummy slice's driver input
is tied to VDD inside the array, so its plate sits at VSS in every bit
cycle.

``spice/bit_slices.spice`` instantiates the two subcircuits with their
weights through ``.include``, and ``sample_switch.spice`` and
``dac_driver.spice`` stay the documented rule. Signoff's LVS evaluates
their sizing expressions: a scratch cell of one 4.1 um NMOS against
``max(0.42, wp/8)`` at weight 256 failed with "W=2.048 in the schematic and
W=4.1 in the layout", and matched at weight 512. No generator is therefore
needed to type the array out in numbers.

2. Ports
========

The ports of ``.subckt bit_slices``, in their order, are listed below.

=========================  ===================================================
Port                       Function
=========================  ===================================================
VIN                        this side's input
B9 ... B0, BD              bit lines, to the DAC's ports of the same names
D9 ... D0                  driver inputs, the code or its complement from the
                           core's code inverters
SAMPLE_ON                  sample switches' gate, closed while high
EN, ENB                    driver enable and its complement, base segments
FAST, FASTB                fast-segment enable and its complement
VREF, VDD, VSS             supplies
=========================  ===================================================

3. Layout
=========

``layout/bit_slices.tcl`` draws the array in Magic from the kit's device
generators, with the helpers of ``layout/draw.tcl``, and ``make
layout-bit_slices`` writes ``build/layout/bit_slices.gds``, which is never
committed. The cell is 74.07 um by 27.4 um, 2029.5 um2 (figure
``bit_slices.area_um2`` of ``signoff run signoff/bit_slices.toml``).

3.1 Floorplan
-------------

The slices stand side by side, BD at the left and B9 at the right, which is
the order of the DAC's bit-line buses from the outside in. Each bit line
leaves its slice on a vertical metal3 trunk and is labelled at the top edge,
which faces the DAC, so no slice's output crosses another's. The slices
below B8 are 6.37 um apart, B8 takes 7.41 um and B9 9.33 um. Each driver
input is labelled on metal3 at the bottom edge of its slice.

Every slice is cut into four bands of devices, with the gaps between them
carrying the horizontal tracks. The bands and gaps, from the top edge down,
are listed below.

===============  ===========================================================
Band or gap      Contents
===============  ===========================================================
top gap          VDD rail (metal1, n-taps), bit-line rail of the switch PMOS
sp band          gate inverter PMOS (HVT) and switch PMOS (LVT, L 0.35 um),
                 n-well on VDD
gap A            tracks VIN, ONB (local to each slice) and SAMPLE_ON
sn band          gate inverter NMOS and switch NMOS (LVT)
gap B            VSS rail (metal1, p-taps)
dn band          driver NMOS: fast enable, fast input, base input, base enable
gap C            tracks EN, FAST, D (local to each slice), ENB and FASTB
dp band          driver PMOS in the same order, n-well on VREF
bottom edge      VREF rail (metal1 and metal2, n-taps)
===============  ===========================================================

Each band's devices turn their gate contacts towards the gap that carries
their gate nets. A device of several short fingers gets its gate contacts
at both ends, alternately, and a ring of local interconnect at its left end
joins the two rows. Sources and drains leave on the generator's metal1
strips, straight up or down to their track or rail, and the nodes inside a
band (the mid nodes of the stacked pairs and the bit line) join on metal2
rails over the devices. The control tracks run in metal2 and the supply
rails in metal1, so a strip reaches either without a jog. Tracks and rails
run the whole length of the array and are labelled at its left end (VIN and
the controls on metal2, the supplies on metal1). The dummy's driver input rises
on metal3 to the VDD rail.

A device wider than its band's finger height is cut into equal fingers, each
rounded to 10 nm. The devices of the B9 slice are listed below.

==================  ============  ===========  ====================
Device              Rule (um)     Drawn        Band
==================  ============  ===========  ====================
switch PMOS         32.77         8 x 4.10     sp
inverter PMOS       8.19          2 x 4.10     sp
switch NMOS         12.29         3 x 4.10     sn
inverter NMOS       4.10          1 x 4.10     sn
fast PMOS, each     14.34         4 x 3.58     dp, enable and input
base PMOS, each     2.05          1 x 2.05     dp, enable and input
fast NMOS, each     5.12          2 x 2.56     dn, enable and input
base NMOS, each     0.82          1 x 0.82     dn, enable and input
==================  ============  ===========  ====================

The rounding stays inside the 1 % that LVS allows at every weight. The
largest, 0.45 %, is on the fast PMOS of B5 and B4 (0.896 and 0.448 um drawn
as 0.90 and 0.45 um).

3.2 Bit-line wiring
-------------------

The B9 driver carries about 1.5 mA at the peak of a fast edge, so B9's
rails are 0.8 um of metal2 and its trunk 1.2 um of metal3, with two via2 on
each of the four rails that it crosses. By the kit's sheet and via
resistances the path from the fast PMOS drains to the top edge comes to
about 6 Ohm, 0.5 % of the driver's effective resistance of about 1.2 kOhm
at ss_cold (tau_fast of 2.31 ns over about 1.9 pF, B9 in series with the
rest of the side by the DAC's extracted capacitances). B8 takes 0.5 um
rails and a 0.8 um trunk, and the smaller bits 0.3 um and 0.4 um. The
extraction is capacitance only, so this resistance does not enter the
bench.

The trunk of each slice ends at the top edge, and the rails stay inside the
slice, so each bit line carries only its own slice's wiring. The figures
below are from the extraction in ``signoff run signoff/bit_slices.toml``.
The pex check gives ``bit_slices.wiring_fF`` = 355.0 fF for the whole cell,
most of it between the supply rails (72 fF from VDD to VSS, 59 fF from VREF
to VSS). Each bit line's wiring is listed below with its share of its own
bit at the nominal unit of 3.92 fF.

========  ===========  ==============
Line      Wiring (fF)  Of its bit (%)
========  ===========  ==============
B9        18.64        0.93
B8        10.77        1.07
B7        7.15         1.42
B6        5.79         2.31
B5        5.07         4.04
B4        4.77         7.6
B3        4.70         15.0
B2 to B0  4.68         30, 60, 119
BD        4.82         123
========  ===========  ==============

The switch widths stand at the 0.42 um floor from B4 down, so the small
bits' Ron·Cbit stays well under B9's even with a wiring of about one unit.
With the NMOS widths as drawn and this wiring, Ron·Cbit of B5 to B8 lies
within 3 % of B9's (the largest step at B5, where 0.77 um of switch meets
4 % of wiring), B4 at 0.98 of it and the bits below at 0.52 (B3) down to
0.12 (B0). This is an estimate from widths and capacitances, with the
switches' own junctions left out. Every bottom plate is driven during
conversion, so the wiring does not change the DAC's weights.

4. Testbench
============

``benches/driver_settling.sp`` instantiates ``bit_slices`` and the drawn
``cap_dac``. The B9 slice drives B9 in fast mode from VREF through 20 Ohm
with 300 um by 300 um of MIM decoupling. The other slices hold their own
bit lines through their drivers, B8 to B0 at VREF with their inputs tied low
and the dummy at VSS, so the coupling of the DAC's rows to B9 lands on driven
lines as in the core. The sample switches track 0.75 V through 500 Ohm
until 20 ns. The stimulus, the windows and the printed figures are those of
the former deck. Each time constant is the time from the input edge to
settling within 0.5 LSB (0.73 mV), divided by 7.6, and ``tau_fast_ns`` is
the worse of the fast rising and falling edges.

``signoff/bit_slices.toml`` lists both cells with their layouts and holds
the locked row driver_time_constant (at most 3 ns at every corner). The
run takes steps of at most 0.1 ns and slow windows of 500 ns, which hold
7.6 time constants of up to 65 ns. With 20 ps steps and windows of 1000 ns
a run took 2.2 CPU minutes on the extraction, and the characteriser, which
runs this deck in every model run, spent 33 CPU minutes on it in model_sine
alone; a run now takes about 20 s. tau_fast_ns moved by 0.0005 ns at
ss_cold and tau_slow_ns by 0.15 ns, because the slow rising edge now
starts from a plate settled for 500 ns instead of 1000 ns.

5. Results
==========

The row's figure at each corner is listed below. "Extracted" is the CI run
of revision 1c7b29f (``signoff run signoff/bit_slices.toml``, SIGNOFF
PASS). "Schematic" is ``signoff sim signoff/bit_slices.toml
driver_settling --schematic`` at each corner on the former deck, with both
cells from their schematics. The middle column keeps the slices' schematic
and takes the DAC's extraction, from a scratch configuration outside
signoff/ with the slices' layout key left empty, at ss_cold only and on the
former deck.

=========  ==============  ==============  ==============  =====
Corner     Extracted (ns)  Slices sch.     Schematic (ns)  Limit
                           DAC extr. (ns)
=========  ==============  ==============  ==============  =====
tt         1.71                            1.54            3
ss_cold    2.31            2.25            2.04            3
ff_hot     1.35                            1.24            3
=========  ==============  ==============  ==============  =====

At ss_cold the DAC's extraction adds 0.21 ns and the slices' own 0.06 ns.
The deck before the slices were drawn, with the schematic driver and switch
and the other bit lines tied to ground, gave 2.42 ns at ss_cold on the DAC
drawn then. The CI run also printed ``tau_slow_ns`` of 11.4, 17.0 and
7.9 ns and ``settle_fast_ns`` of 11.5, 13.5 and 9.8 ns at tt, ss_cold and
ff_hot. The cell's extracted wiring is 355.0 fF (``bit_slices.wiring_fF``).

6. Planted faults
=================

The two faults of ``signoff/bit_slices.toml`` and what the CI run of
revision 1c7b29f gave are listed below.

==========================  ========================  ============================
Fault                       Change                    Result
==========================  ========================  ============================
driver_fast_segment_open    the vias from B9's fast   driver_time_constant fails
                            input drains to the       at 6.05 to 6.37 ns, worst
                            bit-line rails left out   at ss_cold, the base
                            of the layout script, in  segment alone
                            both bands
bit_slices_fast_half        B9's driver typed out in  LVS fails: "xd9fpe is
                            the schematic with its    pfet_01v8 W=7.168 L=0.15 in
                            fast segment at half      the schematic and W=14.32
                            width, the layout         L=0.15 in the layout", and
                            unchanged                 the same for the other three
                                                      fast devices
==========================  ========================  ============================

The fast segment's widths are set inside ``dac_driver.spice``, and no
parameter of the instance reaches them alone, so the second fault types
B9's driver out as its eight transistors with the fast pair halved. LVS
names the four fast devices and no base device.

7. Design failures
==================

Vias of the two switches too close on VIN
   In the first draw the VIN strips of the switch PMOS (pitch 1.28 um) and
   of the switch NMOS (0.96 um) each took a via1 on the VIN track, and in
   B8 and B9 two of them fell 0.36 um apart. The pads left notches of
   0.10 um on metal1 and metal2: 6 errors of m1.2 and 4 of m2.2 in the
   KLayout deck, 16 and 8 in Magic's rules (``signoff run
   signoff/bit_slices.toml --only drc,lvs``). A strap of the pads' height,
   0.36 um, now runs on both metals over the VIN strips of each slice.
