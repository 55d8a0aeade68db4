.. --------------------------------------------------------------------------
.. characteriser.rst    Characteriser of the analog core for the model
.. --------------------------------------------------------------------------

=============
Characteriser
=============

1. Function
===========

``model/characterise.py`` measures the parameters of the real-number model
on the transistor netlists, at the corner and mismatch seed of a signoff
command bench. The bench lists the comparator, vcm switch, DAC driver,
sample switch and capacitor DAC, so the comparator is its Magic extraction.
The command is ``python3 model/characterise.py OUT.params``.

Each deck runs in its own folder under ``$SIGNOFF_DIR`` through the
benches' own deck runner, ``benches/spice_deck.py``, so the parameters and
the benches' figures come from runs with the same simulator settings (one
thread, ``ngbehavior=hsa`` and the same error patterns). The runner writes
``run.sp`` from the deck's title line, the includes of ``$SIGNOFF_HEADER``
and ``$SIGNOFF_NETLIST``, the characteriser's own ``.param`` lines and the
deck's body with its includes expanded, and runs it in ``ngspice -b`` with a
time-out of 5 minutes. A non-zero exit, an error line in the log, a
time-out, a missing data file, a missing or repeated figure, a sentinel
value (999 or -1) or a failed plausibility check ends the script with exit
status 1, and no parameter file is left behind. The figures are printed as
"name = value", with the noise figures printed as
``noise_fast_estimate_uv`` and ``noise_slow_estimate_uv``.
``characterise(out_path)`` can also be imported and returns the figures.

2. Decks
========

The decks and the parameters that each one feeds are listed below.

=====================  ================================  ===================================
Deck                   File                              Parameters
=====================  ================================  ===================================
cap_dac_match          benches/cap_dac_match.sp          pb9 to pload, nb9 to nload
comparator_offset      benches/comparator_offset.sp      offset_mv
char_speed             model/char_speed.sp               t0 and tau of both speeds
char_noise             model/char_noise.sp               noise_fast_uv, noise_slow_uv
driver_settling        benches/driver_settling.sp        driver_tau_fast_ns, driver_tau_slow_ns
=====================  ================================  ===================================

The three bench decks run unchanged. ``cap_dac_match.txt`` is read with the
loader of ``benches/dac_linearity.py``, which also rejects a missing or
non-positive capacitance.

2.1 Offset and its sign
-----------------------

``comparator_offset`` applies VCM plus half the differential input to INP
and VCM minus half to INN. A step whose decision leaves OUTP high lowers the
upper bound of the search, so the printed offset is the value of
V(INP) - V(INN) above which OUTP goes high. This is the definition of
``offset_mv`` in the parameter file, and the figure is used without a change
of sign. The offset is the fast-mode threshold after a reset from the
operating point.

2.2 Decision time
-----------------

``char_speed`` uses the input network of ``comparator_speed``. Each top
plate is 4.0 pF from a bottom plate driven through 1 kOhm, with 3.9 pF to
VSS, and an LVT switch from VCM sets it before the first decision. The
outputs carry the core's output inverters (``spice/inverter.spice`` at its
default sizes) and 5 fF of wire. Five decisions of alternating sign run at
20 MHz with SPEED high and then at 1.024 MHz with SPEED low. The first only
sets the output latch. The four measured inputs are centred on the offset
from ``comparator_offset`` at about -3, +3, -30 and +30 mV of overdrive.
Each decision time runs from CLK falling through vdd/2 to OUTP crossing
vdd/2, and it must fall inside the low half of the clock.

The script fits ``t = t0 + tau ln(vdd/|dV|)`` by least squares to the four
points of each speed, with dV the overdrive V(INP) - V(INN) - offset_mv and
V(INP) - V(INN) measured at the clock edge. The model must take the same
overdrive. OUTP falls 0.05 to 0.18 ns later than it rises at the same
overdrive, and the fit averages the two, so its worst residual is 23 to
120 ps (section 4). The fit fails if an input lies on the wrong side of the offset or
tau is not positive.

Mismatch is drawn device by device in netlist order. In ``char_speed`` and
``char_noise`` the four top-plate capacitors and the comparator are the
first drawn devices, in the order of ``comparator_offset``. With the reset
switches placed before them, the comparator at seed 1 was another draw, and
a bisection of its first decision put its threshold at +0.94 mV against
-0.87 mV after the reordering.

The slow run sets its step by ``reltol=1e-4 trtol=1`` with a 5 ns limit
instead of a 50 ps limit over the whole 5.5 us. At tt, ss_cold and ff_hot
its decision times were within 0.5 % of the 50 ps run at default
tolerances, which took 28 to 31 s of CPU against 1.4 to 2.3 s. The fast run
keeps the 50 ps limit, and at tt it was within 8 ps of a 10 ps run.

2.3 Noise estimate
------------------

A StrongARM comparator has no operating point in its integration phase.
With CLK low the DC solution is a decided latch with no tail current. The
noise deck holds the pair drains and the latch nodes at VDD through 100 Ohm
noiseless resistors, which is their state when en rises, so that the tail
and the input pair carry the integration current and the latch is off. The
resistors reach these nets by their hierarchical names, which the extraction
keeps from the layout labels. ``.noise`` then gives the differential drain
noise, and an AC run the gain from the comparator's own inputs to the
drains. The inputs see the 7.9 pF a side of ``comparator_offset`` through
noiseless 500 Ohm resistors, because the sampled kT/C noise of the top
plates is not the comparator's. The deck uses the Sparse solver, since KLU
breaks ``.noise``.

The script divides the drain noise by the low-frequency gain, which is the
pair's transconductance. Above 1 GHz the gain rises through the gate-drain
capacitance, but that path adds no charge for a held input. The
input-referred density is weighted by the integrator's sinc squared over
the integration time T and integrated from 1 kHz to 100 GHz, with an
analytic tail above. For white noise this is the density times 1/(2T). T is
measured in the fast run of ``char_speed``, from en rising through vdd/2 to
the common mode of the pair drains falling through vdd/2, and averaged over
the two small decisions, at each speed. The noise deck runs twice, with the
fast tail segment on and then with SPEED low on the base tail alone, and
each run's density is integrated over its own speed's T.

``noise_fast_uv`` and ``noise_slow_uv`` are estimates and are labelled so
wherever they are printed. Both leave out the noise of the latch and the
regeneration phase, the reset noise on the drain and latch nodes, and the
change of the pair's bias as its tail node and drains move during
integration. Each scales as the inverse square root of its T, so another
choice of the end of integration moves it. At tt the slow mode's base tail
gives a higher density (22.6 against 13.0 nV/rtHz) but integrates 9.5 times
longer (3.73 against 0.394 ns), so its estimate is 262 uV against 464 uV in
fast mode. Noise below 1 MHz gives 0.3 % of the fast-mode variance at tt.
The density is high because the kit's model gives the LVT pair device a
thermal noise of about twice 4kT gm at this bias, as a scratch ``.noise`` of
one device at tt showed.

3. Parameter file
=================

Comment lines start with ``*`` and every other line is ``name = value``.
The names are listed below.

==============================  ======  ========================================================
Name                            Unit    Meaning
==============================  ======  ========================================================
vdd, vref, vcm, temp            V, C    operating point of the run, from the environment
pb9 to pb0, pbd                 fF      positive array, each bit line to the top plate
patt, pload                     fF      attenuation capacitor and the rest of the top-plate load
nb9 to nb0, nbd, natt, nload    fF      the same for the negative array
offset_mv                       mV      OUTP goes high when V(INP) - V(INN) > offset_mv
noise_fast_uv                   uV      input-referred rms noise, SPEED high, estimate
noise_slow_uv                   uV      input-referred rms noise, SPEED low, estimate
t0_fast_ns, tau_fast_ns         ns      decision time fit, SPEED high, 20 MHz clock
t0_slow_ns, tau_slow_ns         ns      decision time fit, SPEED low, 1.024 MHz clock
driver_tau_fast_ns              ns      MSB driver time constant, SPEED high, VREF through 20 Ohm
driver_tau_slow_ns              ns      the same with SPEED low
==============================  ======  ========================================================

The comment lines also carry the measured decision points, the fit
residuals, and each speed's noise density and integration time.

4. Results
==========

The figures below were written by the characterisations inside model_sine
in the CI run of revision 961e701 (every corner, five seeds at each, and tt
without mismatch), with every deck run through ``benches/spice_deck.py``.
Without mismatch the bench runs at tt only, so the other corners are shown
at seed 1.

=========================  ========  ===========  ============  ===========
Figure                     tt        tt, seed 1   ss_cold,      ff_hot,
                                                  seed 1        seed 1
=========================  ========  ===========  ============  ===========
pb9 (fF)                   2007.04   2007.51      2552.42       1552.46
patt (fF)                  3854.42   3854.97      4335.57       3401.29
pload (fF)                 77.98     77.97        78.73         77.40
offset_mv                  0.085     -0.852       -0.701        -1.125
noise_fast_uv, estimate    464       463          377           571
noise_slow_uv, estimate    262       261          225           301
t0_fast_ns                 0.976     0.971        1.507         0.815
tau_fast_ns                0.0784    0.0778       0.0994        0.0548
t0_slow_ns                 4.304     4.295        5.910         4.082
tau_slow_ns                0.379     0.382        0.444         0.284
driver_tau_fast_ns         1.777     1.774        2.268         1.419
driver_tau_slow_ns         8.59      8.63         13.46         5.70
integration, fast (ns)     0.394     0.395        0.451         0.372
integration, slow (ns)     3.730     3.753        4.094         3.689
density, fast (nV/rtHz)    13.03     13.02        11.31         15.55
density, slow (nV/rtHz)    22.58     22.62        20.32         25.85
fit residual, fast (ps)    57        57           95            41
fit residual, slow (ps)    68        52           120           23
=========================  ========  ===========  ============  ===========

Every figure of this table that the characteriser's own runner gave before
(the model_sine runs recorded by the previous version of this section) is
unchanged to its printed digits in all four columns, so moving
the decks onto the benches' runner and its simulator settings
(``ngbehavior=hsa``, ``ng_nomodcheck``, ``numdgt``) changed no parameter.

The offset at seed 1 is the -0.852 mV that ``comparator_offset`` prints for
seed 1 when ``signoff/cietrak.toml`` runs it at tt. Scratch bisections at
seed 1 in the periodic clocking of ``char_speed`` put the threshold at
-0.77 mV in fast mode and -0.74 mV in slow mode, the same after a positive
and after a negative decision. The model takes the single static figure.

With 1.5 mV as the small level, the first version of the deck measured
the fast decision at 1.5 mV of overdrive as 1.49 to 1.61 ns at tt and 2.18
to 2.36 ns at ss_cold. ``doc/notes/comparator.rst`` gives 2.38 ns from
``comparator_speed`` on the extracted cell at ss_cold and -20 C, with the
heavier output load of the benches (a 0.65/1.0 um regular-Vt inverter). The
core's output inverter is 0.42/0.84 um with a high-Vt PMOS.

5. CPU time
===========

The CPU time of each deck in a characterisation at tt, with the first
version of ``char_speed``, is listed below.

=====================  ===========
Deck                   CPU (s)
=====================  ===========
cap_dac_match          0.6
comparator_offset      4.1
char_speed             3.9
char_noise             0.3
driver_settling        6.0
ngspice in total       14.9
=====================  ===========

A characterisation alone, with the extraction of the comparator, took
16.3 s of user CPU at tt, 17.2 s at ss_cold and 16.8 s at ff_hot. The 16
runs of model_sine, each a characterisation and a model run, took 6.4 min
of CPU in all.

6. Failures
===========

The first ``char_speed`` centred inputs of 1.5 mV on the offset from
``comparator_offset``. At ss_cold with seed 5 the slow-mode decision at
-1.5 mV went the wrong way and its measure failed, so model_sine voided
the run. The threshold under the deck's periodic clocking and in slow mode
sits a few tenths of a mV from the static figure. The small level is now
3 mV, and all 16 runs of model_sine characterised.
