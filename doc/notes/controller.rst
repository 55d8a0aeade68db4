.. --------------------------------------------------------------------------
.. controller.rst    Tracking SAR controller datasheet and notes
.. --------------------------------------------------------------------------

==========================
Cietrak SAR controller
==========================

1. Design
=========

The controller (``rtl/cietrak_ctrl.sv``) drives the 10-bit differential SAR
array of Cietrak. It converts one sample per frame. Instead of starting every
search at mid-scale, each sample starts from the previous code and moves by a
power-of-two step that halves after each comparison, so a slowly moving input
converts in a few bit cycles. In first order the start is the last code and
the step follows the last code difference. In second order the start is the
linear extrapolation of the last two codes and the step follows the second
difference of the last three. A search that fails to bracket the input is
repeated at once as a plain SAR on the same sample.

All state is registered on the rising edge of ``clk``. The search registers
take that edge through one clock gate and the history registers through a
second, so each sees only the edges where it can change (section 6). The
reset ``rst_n`` is asynchronous and active low and reaches every register
directly. The RTL contains no initial blocks or delays, and its only latch
is the simulation model of the clock gate.

2. Ports
========

The ports of ``cietrak_ctrl`` are listed in the table below.

============== ===== ========================================================
Port           Dir   Function
============== ===== ========================================================
clk            in    1.024 MHz (slow mode) or 20 MHz (fast mode)
rst_n          in    Asynchronous reset, active low
speed          in    SPEED pin, 1 for fast mode
order          in    ORDER pin, 1 for second-order prediction
decision       in    Comparator, 1 when the input is above the threshold of
                     code D, sampled at the edge that ends a fired cycle
track          out   1 while tracking (sample and vcm switches on, DAC
                     drivers off)
fire           out   1 in a bit cycle whose code D is in 1..1023
dac_code[9:0]  out   Code on the positive array (the core complements it for
                     the negative array), held when D is out of range
data[9:0]      out   Offset-binary result, 0..1023
valid          out   One-clock strobe with each new ``data``
speed_q        out   Registered SPEED, for the core's segments
============== ===== ========================================================

The parameter ``SMIN`` (default 2) is the smallest first step. It must be a
power of two from 1 to 512.

3. Frames
=========

A frame is one sample. The frame length follows ``speed_q`` as given below.

=========== ========= ============ ===========
Mode        speed_q   Clock        Frame
=========== ========= ============ ===========
Slow        0         1.024 MHz    32 clocks
Fast        1         20 MHz       25 clocks
=========== ========= ============ ===========

The frame boundary edge is the sample instant. At that edge ``track`` falls,
the search registers are loaded from the history and the ORDER pin, and
``speed_q`` is loaded from the SPEED pin. Every
following clock with ``track`` low is a bit cycle. ``track`` rises at the edge
that registers the last decision, and the array tracks for the rest of the
frame. A sample takes at most 20 bit cycles, so at least 5 clocks of tracking
remain in fast mode. ``fire`` is never high while tracking.

While ``rst_n`` is low ``track`` is high. After the release ``track`` falls
on the first rising edge of ``clk`` and stays low for two clocks (the
wake), then rises and the array tracks for five clocks, the least that a
fast frame leaves. The first sample instant is the eighth rising edge after
the release. The wake opens the vcm switches so that they charge their
bootstrap capacitors, whatever the supply and reset history. A switch held
on from power-up never charges its own (section 9.10). The search itself
tracks through the wake (``tracking`` high), so ``fire`` and ``valid`` stay
low and ``dac_code`` holds 512. Only the pin falls: ``track`` is
``tracking & !wake``. ``wake`` is registered on the free clock from
``depth == 0 & tracking`` and ``count`` at 7 or 6: with no result since the
release and the search tracking, the frame is the first one, whose count
runs down from 7. ``tracking`` and ``wake`` never change on the same edge,
so the pin does not glitch.

4. Search
=========

4.1 Registers
-------------

The search state is held in the registers below.

============= ====== ========================================================
Register      Bits   Content
============= ====== ========================================================
code (D)      12     Code under test, signed so an overshoot never wraps
step (S)      10     Current step, 0 in the settling cycle
last_code     10     Previous result (A)
prior_code    10     Result before that (AD)
older_code    10     Result before AD (ADD)
depth         2      Results held in A, AD and ADD since reset, 0 to 3
all_ones      1      Every decision of this search was 1
all_zeros     1      Every decision of this search was 0
restarted     1      The search is a plain SAR after a miss
mismatch      1      SPEED differed from ``speed_q`` during this search
count         5      Clocks left in the frame
tracking      1      The search's own TRACK; the pin is ``tracking & !wake``
wake          1      TRACK held low after the release (free clock)
============= ====== ========================================================

4.2 Start
---------

The start of each sample follows the ORDER pin at the sample instant, as
given in the table below. The power-of-two term is taken as 0 when its
argument is 0.

================  ==================================  ==========================================================
Rule              D0                                  S0
================  ==================================  ==========================================================
First order       A                                   min(512, max(SMIN, 2^ceil(log2 \|A − AD\|)))
Second order      clamp(2A − AD, 0, 1023)             min(512, max(SMIN, 2^ceil(log2 \|A − 2AD + ADD\|)))
================  ==================================  ==========================================================

The first sample after reset is a plain SAR from D = 512, S = 256. Until
three results have been registered since reset (``depth`` below 3), the
first-order rule applies whatever the pin, so the second-order rule never
reads a cleared history register. 2A − AD spans −1023 to 2046 and the
second difference −2046 to 2046, so both are formed on a 12-bit signed path
and the rounding takes an 11-bit magnitude.

ORDER is read only at the sample instant, and only by the start code and the
first step, which are registered at that same edge. A copy registered with
``speed_q`` would hold the same value at the same edge, so it is left out.
While ``rst_n`` is low the pin has no effect, because ``depth`` is 0.

4.3 Bit cycles
--------------

A bit cycle compares at D. For D ≤ 0 the decision is taken as 1 and for
D ≥ 1024 as 0. In both cases ``fire`` stays low and ``dac_code`` holds its last
value, so the comparator is neither fired nor read. Otherwise ``fire`` is high
and ``decision`` is used. At the edge ending the cycle D moves up by S on a 1
and down by S on a 0, and S is halved.

The cycle after the one with S = 1 settles the code. The result is D on a 1
and D − 1 on a 0, limited to 0..1023.

The table below gives the cost of a search from S0 = 2^m.

=============================== ==================================
Quantity                        Value
=============================== ==================================
Bit cycles, no miss             m + 2
Bit cycles, miss                m + 12
Codes resolved without a miss   D0 − 2·S0 + 1 to D0 + 2·S0 − 2
Worst sample                    S0 = 256 and a miss, 20 bit cycles
=============================== ==================================

4.4 Miss
--------

A search whose decisions, forced ones included, are all 1 or all 0 has not
bracketed the input. It is a miss unless it ends on 1023 (all 1) or on 0
(all 0). On a miss the same sample is searched again as a plain SAR from
D = 512, S = 256 without a new sample instant, which takes 10 more bit cycles.
The restarted search is never judged a miss, and a search from S0 = 512 cannot
miss.

4.5 Result
----------

At the edge that registers the last decision ``data`` takes the result,
``valid`` is asserted for one clock, ADD takes AD, AD takes A, A takes the
result, ``depth`` counts up to 3 and ``track`` rises.

5. Speed changes
================

``speed_q`` is loaded from the pin at every sample instant and on every clock
edge while ``rst_n`` is low. It has no asynchronous reset value, so it is
known once a clock edge has occurred during reset. ``count`` is reloaded from
the pin at the same edge, so the frame length always matches ``speed_q``.

``valid`` is withheld for a result when the pin differs from ``speed_q`` at
any edge from the sample instant to the edge that registers the last
decision. The comparison uses ``speed_q`` as loaded at the sample instant.
If the register value from before that edge were used instead, the frame
after every mid-frame change would also be rejected, because ``speed_q`` only
catches up at that frame's own sample instant. A pin change during tracking
is taken up at the next sample instant and costs no result. The chip raises
SPEED before CLK speeds up and slows CLK before SPEED falls.

6. Clock gates
==============

Only ``count``, ``valid`` and ``wake`` must see every edge of ``clk``. The
other registers are split by the edges on which they can change, and each
group is clocked through its own latch-based clock gate, as listed below.

==============  =====================================  ============================================
Clock           Enable                                 Registers
==============  =====================================  ============================================
clk             --                                     count, valid, wake
search_clk      search_enable = !tracking | boundary   tracking, speed_q, code, step, fire, dac_code,
                | !rst_n                               all_ones, all_zeros, restarted, mismatch
history_clk     result_edge = !boundary & !tracking &  data, last_code, prior_code, older_code,
                settling & !miss                       depth
==============  =====================================  ============================================

``boundary`` is ``count == 0`` and ``settling`` is ``step == 0``. The search
enable is open on the sample-instant edge, on every bit-cycle edge and on
the edge that registers the last decision, because ``tracking`` is still low
before that edge. ``tracking`` changes only on those edges, and ``speed_q``
only at the sample instant, so both sit behind the search gate. The gate is
also open while RST_N is low, so that ``speed_q`` follows the SPEED pin
during reset as before; every other register behind it is held by the
asynchronous reset then. The history enable is open only on the edge that
registers a result, once a frame. It depends on the decision through the
miss test, so it settles while ``clk`` is low, like the data inputs of the
registers that it clocks, and the gate's latch holds it through the high
phase. ``valid`` is the same term registered on the free clock, because it
must fall on the edge after the result, where both gates are shut. A gate of
its own would cost about 26 fJ a cycle against the 41 fJ of its flip-flop,
so it stays on the free clock with the frame counter. The asynchronous reset
reaches the gated registers directly, whatever the gates do.

The gate is the module ``cietrak_clock_gate`` at the end of the RTL file.
For simulation (Icarus, the ``d_cosim`` wrapper and both benches) it is
written as a latch that is transparent while ``clk`` is low and an AND gate.
The gated clocks are continuous assignments of ``clk``, so the gated
registers trigger in the same time step as the free ones and read the
values from before the edge. Under ``SYNTHESIS`` the module instantiates
``OPENROAD_CLKGATE``, which the flow's platform map file turns into
sky130_fd_sc_hd__dlclkp_1 when the flow defines the macro of the same name
(``flow/config.mk``). Synthesis gives two dlclkp_1, with 39 registers on
the search gate, 32 on the history gate (``data`` merges with
``last_code``) and 6 on ``clk`` directly. The flow bench checks each
register's clock against this map in the synthesised and the routed
netlist.

The gates' own setup and hold checks, from GATE to the rising edge of CLK,
come from the kit's Liberty. The gated registers are timed through the
gates with the propagated clock at both corners and the 5 % derate, and no
constraint was added for them.

A frame of n comparisons passes n + 1 edges through the search gate (the
sample instant and one edge a bit cycle) and one edge through the history
gate. On the synthetic ECG at 32 kS/s that is 4 of 32 edges, and on the
15 kHz sine at 800 kS/s, with 7.65 comparisons a sample, 35 % of the edges.
The measured power is in the datasheet.

The free clock drives eight pins: the five counter flip-flops, ``valid`` and
the clock pins of the two gates. Its tree is a clkbuf_1 root and two
clkbuf_1 leaves (``flow/config.mk``). During tracking only the counter and
its decrement toggle. Every other net of the combinational logic toggles
only in cycles whose result is used, because its inputs come from gated
registers or from the decision, which holds while the comparator is not
fired. No operand isolation was therefore added.

7. Co-simulation wrapper
========================

``rtl/cietrak_cosim.sv`` (module ``cietrak_cosim``, timescale 1 ns/1 ps)
places the controller behind one input vector and one output vector for the
ngspice ``d_cosim`` model with ``simulation="ivlng"``. The ivlng shim maps the
first node of a bracketed list to the most significant bit of the vector, so
the nodes are written in the order of the table below, left to right.

========= =========== ========================================
List      Bits        Nodes, first to last
========= =========== ========================================
inputs    in[4:0]     clk, rst_n, speed, order, decision
outputs   out[23]     track
outputs   out[22]     fire
outputs   out[21:12]  dac_code[9] .. dac_code[0]
outputs   out[11:2]   data[9] .. data[0]
outputs   out[1]      valid
outputs   out[0]      speed_q
========= =========== ========================================

The wrapper is compiled with ``-s cietrak_cosim`` so that it is the only top
module, because the shim takes the first top module it finds.

The bit order was first proven with a short ngspice deck that closed the
loop through behavioural sources. That deck was removed, because such
sources may not stand in for the comparator, and the order is now proven by
the whole-ADC benches (``benches/adc_harness.spice``), whose codes are exact
at both rails and on the sine.

8. Verification
===============

The commands below are run from the project root.

.. code-block:: sh

   mkdir -p build/rtl
   iverilog -g2012 -Wall -o build/rtl/ctrl_edge_tb.vvp \
       tb/ctrl_edge_tb.sv rtl/cietrak_ctrl.sv
   vvp -n build/rtl/ctrl_edge_tb.vvp
   iverilog -g2012 -Wall -s cietrak_cosim -o build/rtl/cietrak_cosim.vvp \
       rtl/cietrak_cosim.sv rtl/cietrak_ctrl.sv

``tb/ctrl_edge_tb.sv`` runs two controllers side by side, one with the
default ``SMIN`` and one with ``SMIN`` = 1, so that S0 = 1 is also covered.
The comparator is ideal (decision when vin > D − 511.5 LSB, 1 LSB = 2.93 mV).
While ``fire`` is low it drives the opposite of the value the controller must
assume near either rail, so a decision read out of turn gives a wrong code.
Every sample is checked for its exact code, for its bit-cycle count against a
model of the search, for the ``fire`` and ``dac_code`` sequence of every bit
cycle, and for ``valid``. After each release the wake is checked: two clocks
of ``track`` low with ``fire`` and ``valid`` low and ``dac_code`` at 512,
then five clocks of tracking before the first sample.

The cases and the results of the last run are listed below.

======= ============================================== ====== ============
Case    Stimulus                                       Result Worst cycles
======= ============================================== ====== ============
0       Reset, outputs known, first plain SAR          PASS   10
1       ±1.5 V, −1.52 V, ±1.6 V, each stepped from     PASS   13
        the opposite rail and held for four samples
2       D0 = 0, 1, 2, 1021, 1022, 1023, every S0 from  PASS   20
        1 to 512, inputs at and around the rails,
        mid-scale and the search window edges
3       SPEED raised, then CLK, in a slow frame, and   PASS   20
        the reverse in a fast frame
4       Sine of 500 LSB, 800 samples a period, and     PASS   14
        full-scale steps in slow mode
5       Second order: ORDER raised in reset, and       PASS   20
        2A − AD below 0 and above 1023, every S0
6       Second difference of ±2046 (rails              PASS   19
        alternating) and past 1023
7       ORDER toggled every sample on a sine of 32     PASS   15
        samples a period
8       Second order: sine of 800 and of 32 samples    PASS   15
        a period, full-scale steps
======= ============================================== ====== ============

The run ends with ``24 passed, 0 failed``. The worst sample took 20 bit
cycles. In the sine record 43 of 1600 samples missed and took 13 bit cycles,
because S0 follows the last code difference and the slope of the sine grows
between samples. Every one of them still fitted the frame.

The logic bench (``tb/logic_bench.sv``, bench logic_bench) runs the
controller around the core model with nominal parameters and checks every
frame against a reference of both rules, and ``track`` against the wake
after each release. Its run on revision d360c5b (``benches/logic_bench.sh``)
gave 0 failures in 495352 checks over all 47 cases. The second-order cases are listed below.

================================================  ========  ======  ======  ============
Case                                              Samples   Misses  Result  Worst cycles
================================================  ========  ======  ======  ============
first samples after reset                         9         1       PASS    13
2A − AD below 0                                   128       27      PASS    20
2A − AD above 1023                                128       26      PASS    20
second difference ±2046, rails alternating        32        0       PASS    11
second difference past 1023                       80        7       PASS    19
misses in second order                            37        9       PASS    20
sine, 800 samples a period                        799       4       PASS    13
ORDER toggled every sample, sine                  128       2       PASS    14
ORDER raised while RST_N low                      9         0       PASS    11
ORDER lowered while RST_N low, mid-conversion     9         1       PASS    13
sine, 32 samples a period                         128       11      PASS    17
full-scale steps, 32 kS/s                         32        8       PASS    15
SPEED and ORDER then CLK up, mid-conversion       9         2       PASS    17
CLK then SPEED and ORDER down, mid-conversion     9         3       PASS    13
SPEED and ORDER then CLK up, while tracking       9         1       PASS    17
CLK then SPEED and ORDER down, while tracking     8         1       PASS    13
================================================  ========  ======  ======  ============

The reset cases assert RST_N in every cycle of the longest search, a
tracked search from S0 = 256 that misses and restarts (20 bit cycles), and
in every tracking cycle of the frame, in both speeds and both orders.
Cycle 0 is the boundary edge, which alone opens the search gate through
the boundary term, cycles 1 to 20 are bit cycles, and cycle 20 registers
the result, the only edge on which the history gate opens. Each cycle is
tried four times: reset asserted while ``clk`` is high or low, and released
in the same phase or after one more edge. After every release the outputs
must be at their reset values (``track`` 1, ``fire`` 0, ``dac_code`` 512,
``data`` 0, ``valid`` 0, ``speed_q`` equal to the pin), the wake must
follow, no VALID may rise before the next sample instant, the first sample must be a plain SAR from
512 with the right code, and with ORDER high the second-order start must
come only on the fourth sample. The cases are listed below.

================================================  ========  ======  ======  ============
Case                                              Samples   Misses  Result  Worst cycles
================================================  ========  ======  ======  ============
reset in every cycle, 800 kS/s, second order      318       14      PASS    20
reset in every cycle, 800 kS/s, first order       217       15      PASS    20
reset held across CLK and SPEED down, tracking    5         1       PASS    20
reset in every cycle, 32 kS/s, first order        301       42      PASS    20
reset in every cycle, 32 kS/s, second order       430       43      PASS    20
================================================  ========  ======  ======  ============

The sweep added 461 resets and 41431 clocks, and the bench's wall time grew
from about 9 s to about 15 s. Scratch copies of the RTL with one register
left out of the reset were run through it: ``depth``, ``data``,
``last_code``, ``fire`` and ``dac_code`` each failed (354745, 1393, 22719,
1954 and 2671 failures). Left out of the reset, ``step`` cannot reach a
pin, because it is loaded at every sample instant and read only while
``track`` is low, and the same holds by the RTL's logic (not run) for
``code``, ``restarted``, ``all_ones``, ``all_zeros``, ``mismatch``,
``prior_code`` and ``older_code``.

Two planted faults guard the new logic. ``second_order_clamp_dropped``
takes the low ten bits of 2A − AD without the clamp, and
``history_gate_late`` enables the history gate one edge after the result.
The logic bench, with the reset sweep, reports 45632 and 9824 failures on
them.

9. Design failures
==================

9.1 Comparator threshold in the ngspice deck
--------------------------------------------

The first run of the bit-order deck returned 665 for an input of 666.2. The
comparator output went through the same ``adc_bridge`` model as the logic
inputs, whose threshold is 0.9 V, so decisions within 0.9 of a code
threshold were wrong. That deck gave the comparator its own bridge with a
0 V threshold; the deck has since been removed (section 7), and every bridge
of the whole-ADC benches has one threshold at VDD/2.

9.2 Redirection in an ngspice expression
----------------------------------------

A ``let`` line in the deck's control block that compared with ``>`` was
parsed as output redirection and left a stray file named ``0.1)`` in the
project root. The check was rewritten with ``vecmax`` and the ``lt``
operator before the deck was removed.

9.3 Frame length read too early
-------------------------------

Case 3 first reported the length of the frame before the one under test. The
testbench read the monitor's frame length at the sample-instant edge, before
the monitor had updated it on the falling edge. The value is now read after
the following sample has completed.

9.4 Checks missing from the first testbench
-------------------------------------------

Mutants of the RTL that fired the comparator for codes outside 1..1023 or
that let ``speed_q`` follow the pin inside a frame still passed. The testbench
now compares ``fire`` and ``dac_code`` with the model on every bit cycle and
flags any change of ``speed_q`` other than at a sample instant. Every mutant
tried afterwards failed except one that judged restarted searches as misses.
That mutant cannot change behaviour, because a plain SAR from 512 never
produces a miss pattern.

9.5 Icarus Verilog messages
---------------------------

Part selects inside ``always_comb`` drew a "constant selects are not fully
supported" message, so size casts are used there. A plain ``$finish`` prints
its own line after the summary, so ``$finish(0)`` is used. On a failure the
testbench calls ``$fatal(1)`` for the non-zero exit status, and vvp then
prints the location of the ``$fatal`` after the summary line. The RTL carries
a timescale so that ``-Wall`` gives no inherited-timescale warning.

9.6 Controller power over its row after the second-order registers
------------------------------------------------------------------

With ``older_code`` and ``depth`` behind the search gate, the flow gave
60.40 uW on the 15 kHz sine at 800 kS/s, over the row of 60 uW, because the
history registers took the clock of every bit cycle while they change once
a frame. They were moved behind a second gate that opens only on the edge
that registers a result (section 6), and the same run then gave 49.31 uW.

9.7 Planted faults that no longer applied
-----------------------------------------

The patches ``step_rounding`` and ``gate_boundary_dropped`` were written
against the controller before the second-order path, and after it they no
longer applied, because the rounding function had grown to 11 bits and the
gate's enable had moved. A dry run of every patch against the tree showed
it. Both were regenerated on the present RTL with their
meaning unchanged, and the logic bench reports 92222 and 144472 failures
on them.

9.8 Controller power against its goals
--------------------------------------

The goals of 1.3 uW on the ECG at 32 kS/s and 45 uW on the 15 kHz sine at
800 kS/s sit under the rows of 2 uW and 60 uW. The controller of revision
bcfa89b drew 1.5465 uW and 49.313 uW. Each attempt below is a full
``flow/run_flow.sh`` run at the tt Liberty corner.

=====  ==============================================  ==========  ==========
Try    Change                                          ECG         sine
=====  ==============================================  ==========  ==========
1      ``track`` and ``speed_q`` behind the search     1.3690 uW   45.077 uW
       gate, port buffers removed
2      as 1, CTS sink clusters of 8 within 100 um      1.3690 uW   45.077 uW
3      as 1, clkbuf_1 at the root and the leaves       1.3306 uW   44.098 uW
4      as 3, CTS wire unit of 100 um                   1.3763 uW   45.430 uW
5      as 3, history gate clocked from the search      1.3039 uW   44.430 uW
       gate's output
6      as 3, the counter's three high bits behind a    1.4545 uW   47.394 uW
       third gate that opens where the low bits borrow
=====  ==============================================  ==========  ==========

Try 1 saved 0.073 uW of register power on the ECG (``track`` and
``speed_q`` had drawn 0.091 uW on the free clock) and 0.02 uW of port
buffers, which drew 1.0 uW at 800 kS/s. Try 2 left CTS's tree unchanged,
because the H-tree still split the eight free sinks into two leaves. Try 3
is the landed flow and meets the 45 uW goal. Try 4 made the gated trees
larger. Try 5 took the history gate's latch off the free clock, which
saved 0.045 uW of clock power on the ECG, but the history clock then
arrived one gate and two buffers after the search registers' clock, and
hold repair added 27 delay cells (0.019 uW on the ECG, 1.3 uW on the sine,
265 um2). It still missed 1.3 uW and cost 0.33 uW on the sine, so it was
not kept. Try 6 clocked the three high bits of the frame counter on one
edge in four. They drew 0.043 uW on the ECG, but their gate drew 0.043 uW,
the tree that CTS built for its three sinks 0.026 uW, and 14 hold delay
cells on the path from the low bits 0.090 uW, so it was not kept either.
CTS builds a root and two leaves for every clock net, however few its
sinks, which also keeps the free tree at three buffers for eight sinks.
What remains at 32 kS/s is mostly the free clock: the counter's
five flip-flops (0.27 uW), the free tree (0.21 uW) and ``valid``
(0.04 uW), which every frame of 32 clocks needs whatever the signal does.
The slow goal stays in signoff/pending with its best landed figure.

9.9 Planted faults that no longer applied, again
------------------------------------------------

After ``track`` moved behind the search gate and the search enable took
the reset term, ``gate_boundary_dropped`` and ``history_gate_late`` no
longer applied, which a dry run of every patch showed. Both were
regenerated on the present RTL with their meaning unchanged, and the logic
bench reports 260136 and 9824 failures on them.


9.10 First code after power-up
------------------------------

With VDD, VREF and VCM ramped from 0 V in 1 us, every node from 0 V, CLK
at 20 MHz from the start and RST_N released after the ramp, the first code
with VALID was 512 for an input of code 716 (adc_powerup at tt on revision
8bb6c50, 204 LSB); the codes after it were exact. ``track`` was high
through reset, so the vcm switches were on from the first moment of
power-up. The switch charges its bootstrap capacitor only while it is
open, with MB1 holding B at VSS. Held on, B rose with T, the capacitor
stayed empty, and G settled below VCM (0.64 V at ss_cold in the whole ADC),
so the first tracking phase left the top plates where they had floated.
Every whole-ADC record then started from ngspice's operating point, which
happens to leave the bootstrap conducting, and adc_reset pulses RST_N only
once the capacitor has been charged by the conversions before it.

The wake of section 3 opens the switches for two clocks after every
release. In a scratch run of the switch alone at ss_cold, from the empty
state, the capacitor charged to 1.61 V in 50 ns and G rose to 2.43 V when
the switch closed. In adc_powerup at ss_cold on revision d360c5b, G stood
1.53 V above VCM before the first sample, as in steady state, and the
first code was exact at tt, ss_cold and ff_hot. Reset itself is unchanged,
so a pulse in a search still returns the core to tracking at once.

The first cut of the wake (revision d360c5b) put a register behind the
search gate and guarded the search's branches against it. The routed
controller then drew 1.4961 uW on the ECG and 48.000 uW on the sine, over
the 45 uW goal that it had met. Each try below is one ``signoff sim`` run
of logic_flow at tt on this host, where the controller before the wake
(revision c684175) gave its CI figures again.

=====  ===============================================  ==========  ==========  ==========
Try    Wake                                             Synth area  ECG         sine
=====  ===============================================  ==========  ==========  ==========
--     none (revision c684175)                          6225 um2    1.3306 uW   44.098 uW
--     none, first sample on the eighth edge (probe)    6226 um2    1.3350 uW   44.024 uW
1      register behind the search gate, the search's    6535 um2    1.4961 uW   48.000 uW
       branches guarded
2      the search tracks through it; ``fresh`` and      6741 um2    1.4899 uW   47.733 uW
       ``wake`` on the free clock, pin
       ``tracking & !wake``
3      as 2, ``count[1]`` for ``count > 5``             6472 um2    1.5270 uW   48.499 uW
4      as 2, ``wake`` alone behind the search gate,     6399 um2    1.4307 uW   46.865 uW
       the first frame told by ``step != 0``
5      as 4, on the free clock                          6466 um2    1.4410 uW   46.374 uW
6      as 2, ``wake`` alone on the free clock, the      6344 um2    1.3774 uW   44.416 uW
       first frame told by ``depth == 0``
=====  ===============================================  ==========  ==========  ==========

A register on the free clock costs about 0.05 uW on the ECG (the counter's
five draw 0.27 uW, section 9.8), which tries 2 and 3 paid twice. The rest
is synthesis mapping the search's logic anew for a small change in its
cone: the probe, which changes only the counter's reset value, stayed
within 0.005 uW. Try 6 adds no term to the search logic or its gate and
lands: 0.047 uW more on the ECG and 0.32 uW more on the sine than before,
under the 45 uW goal. The ECG goal of 1.3 uW stays missed and pending.

The three logic fault patches that touch the changed lines were
regenerated with the same slips. The logic bench gives 272088, 10046 and
45731 failures on gate_boundary_dropped, history_gate_late and
second_order_clamp_dropped.
