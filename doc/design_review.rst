.. --------------------------------------------------------------------------
.. design_review.rst    Findings against the plan and their fixes
.. --------------------------------------------------------------------------

=========================
Cietrak design review
=========================

1. Scope
========

The plan was reviewed before any circuit was designed, against the
specification and the locked rows only. Each finding below was worked as a
concrete case. A second set of cases (R1 to R3) was found later by reading the
plan again, and the cases from the simulations follow (S1 to S7). The
review of the first landing (L1 to L5) and of the plan for the next two
steps (P1 to P5) follow, and the cases found while the model, the logic
bench and the flow were built (M1 to M9) follow. The review of the second
landing (L6 to L10) and of the plan for the next revision (N1 to N4)
follow, and the cases found while the second-order mode was built (Q1 to
Q4) come last in section 2. Section 3 holds the review of the third landing
and of the plan for the energy step, whose R1 to R3 are not the R1 to R3 of
section 2, section 4 the findings of the energy step, section 5 those
found while the DAC was drawn (G1 to G5), and section 6 the review of the
fourth landing (T1 to T4), the review of the plan for the drawn leaf cells
and the core (U1 to U5), the cases found while the vcm switch and the
bit slices were drawn (V1 to V7), a fault of the power-up sequence
(W1) and a gap in the pin tables (W2). No limit was eased for any of them.

2. Findings
===========

The findings, with their failing case, severity, fix and the test or run that
covers them, are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - A search that starts far from the input drives the top plates outside
       the rails. With no attenuation, -FS held and then a step to +FS put
       TOPP at -0.57 V and TOPN at 2.37 V, forward-biasing the vcm switch
       junctions and overstressing the comparator gates.
     - high
     - An attenuation capacitor on each top plate. The array was sized for
       alpha = 0.50 rather than the planned 0.6, so the top plates stay
       between 0.096 V and 1.703 V at every corner (adc_slow and adc_fast) and
       no top-plate junction forward-biases (see R1). A mid-scale first comparison on every sample was rejected,
       because it costs a comparison and an MSB swing on every sample.
     - Step records of adc_function, adc_slow and adc_fast; rows
       top_plate_high_slow, top_plate_low_slow, top_plate_high_fast,
       top_plate_low_fast, conversion_typical, conversion_slow,
       conversion_fast
   * - 2
     - +FS then -1.500 V held: A = 0, AD = 1023, S0 = 512, D0 = 0. The forced
       decisions below the range climbed back to -1 and DATA showed 1023.
     - high
     - The comparator fires only for D from 1 to 1023. D <= 0 is a known 1 and
       D >= 1024 a known 0, the result saturates to 0..1023 and A never leaves
       that range. The worst sample is S0 = 256 and a miss, 20 bit cycles.
     - tb/ctrl_edge_tb.sv cases 1 and 2 (rails held four samples after a step
       from the opposite rail, every S0 from D0 = 0, 1, 2, 1021, 1022, 1023);
       the +FS, -FS and -FS - 20 mV holds of adc_function (three samples
       each) and the -FS and +FS holds of adc_slow and adc_fast (two each)
   * - 3
     - VIN = +0.3 V (code 614), A = 600, S0 = 16: with TOPP on the positive
       comparator input every decision is 0 and the restart ends at code 0.
     - medium
     - TOPN drives the comparator's positive input, so a 1 means the input is
       above the DAC threshold.
     - adc_function sine and holds; rows agreement_slow and agreement_fast
       once the model exists
   * - 4
     - A 1.35 um MIM unit is 4.5 fF nominal but 5.7 fF at cap high. Drivers
       sized on 4.5 fF reach tau = 3.8 ns at ss_cold, and 25 ns leaves 1.4 LSB.
       The unit is now 1.25 um (P5).
     - medium
     - Every time constant is sized at ss_cold with cap high, drivers to
       tau <= 3 ns with the VREF path, and fast tracking keeps at least
       250 ns.
     - Row driver_time_constant, 2.45 ns at ss_cold; row conversion_fast at
       ss_cold
   * - 5
     - With the sample switches held on through a half clock after the vcm
       switch opened, an input step in that window moved the floating top
       plates by 1.5 V a side.
     - medium
     - The phase generator in cietrak_core opens the vcm switches, then the
       sample switches six slow gate delays later, then enables the drivers,
       all from the one TRACK edge.
     - One step edge 10 ns after a sample instant in adc_function, adc_slow
       and adc_fast (benches/stimulus.py places it and benches/adc_measure.py
       refuses a record without it)
   * - 6
     - CLK at 20 MHz with SPEED low leaves the slow segments 25 ns, tens of
       LSB short of settling.
     - medium
     - SPEED is registered at the sample instant, the chip raises SPEED
       before CLK and lowers CLK before SPEED, and VALID is withheld for a
       frame converted with the wrong segments (see R3).
     - tb/ctrl_edge_tb.sv case 3; logic_bench (row logic_failures)
   * - 7
     - CI's CPU margin: about 63 runs a pass, ten of them whole-ADC
       transients.
     - noted
     - Faults aim at the comparator benches and the model, and the whole-ADC
       records are short. The whole-ADC transients proved slower than the
       plan's estimate (S1).
     - CI wall time, given in each closing note
   * - R1
     - ff, 1.62 V, 85 C, 32 kS/s: codes 983 then 1023 give S0 = 64 and the
       input steps to code 20. TOPP sits near 1.78 V, above VDD, for 7.8 us,
       and a PMOS in the vcm switch with its gate and well at VDD conducts.
       1.7 nA costs 1 LSB.
     - high
     - The vcm switch is NMOS only, with a bootstrapped gate at about
       VCM + VDD, so no PMOS channel or junction sits on the top plate.
       Its off-leakage is 6 pA at most over the corners and both supplies,
       against 1.7 nA for 1 LSB.
     - Row vcm_switch_leakage (switch_check at every corner at 1.62 V and
       1.98 V); the codes 983, 1023, -FS sequence in every adc_slow and
       adc_fast record; adc_slow at ff, 1.62 V, 85 C in make crossings
       (Cietrak corner crossings, section 2)
   * - R2
     - VREF source impedance was unspecified. A micropower reference of
       1 kOhm with 100 pF of decoupling droops 26 mV at the hand-over and
       leaves 3.5 LSB after 25 ns, hidden by an ideal source.
     - medium
     - The pin table sets VREF's source at 20 Ohm or less and VCM's at
       200 Ohm or less, with 100 pF and 23 pF of decoupling in the core.
       Every whole-ADC deck and driver_settling drive VREF through 20 Ohm.
     - benches/adc_harness.spice; row driver_time_constant
       (driver_settling at every corner)
   * - R3
     - Slow mode, early in frame N: the chip raises SPEED, then CLK. Frame N
       converts with the slow segments at 20 MHz, and a natural reading of
       "VALID low for the frame in which SPEED changes" withholds frame N+1
       instead.
     - medium
     - VALID is withheld for any frame during which the pin differs from the
       registered SPEED at an edge of its search, and the register is loaded
       from the pin while reset is held.
     - tb/ctrl_edge_tb.sv case 3, both directions; the SPEED-then-CLK cases
       of logic_bench (row logic_failures)
   * - S1
     - The first whole-ADC transient (adc_fast at tt, 37.9 us) did not finish
       inside the sign-off command's 20 minute limit, because every driver
       carried 28 devices of private gate logic.
     - high
     - Stacked three-state drivers with their enables made once in the
       core's phase generator, 8 devices a driver. adc_fast at tt then ran in
       10 minutes (signoff sim). On a slower host the records were later
       shortened and KLU adopted ("Core and whole-ADC bench design notes",
       section 4); the sign-off run of this revision took 21.3 minutes of
       wall time in CI.
     - CI wall time; "Core and whole-ADC bench design notes"
   * - S2
     - The controller's input bridge had a 50 mV band between its low and
       high thresholds. A time point inside it made the clock unknown, and
       Icarus counted 0 to X and X to 1 as two rising edges, so frames ran 13
       to 24 clocks instead of 25.
     - high
     - One threshold at VDD/2 on every bridge into the controller.
     - benches/adc_measure.py refuses a record whose first sample instant
       is not where the stimulus places it, and one whose frames lack a
       conversion end, a strobe or a vcm opening
   * - S3
     - The 240 kHz half-scale burst at 800 kS/s read 2 LSB low at tt and
       3 LSB at ss_cold. The vcm switch (about 500 Ohm) sits in the tracking
       path with the whole top plate, an effective time constant of
       R C_DAC / alpha = 4.3 ns, which at 0.39 LSB/ns is 1.7 LSB of lag.
     - high
     - The vcm switch was widened four times (about 120 Ohm at every
       corner) with its bootstrap capacitor and pull-downs scaled with it.
     - adc_function burst, row conversion_typical; adc_fast burst, row
       conversion_fast at every corner
   * - S4
     - Reading the input at the vcm switch's opening caught the opening's
       own kick on the pins (-2.7 mV at tt), and +FS read as 1022.
     - low
     - The input is read at the pins at the controller's TRACK edge, which
       is the sample instant. The delay to the opening is printed as
       aperture_ns (0.33 ns at ff_hot to 0.51 ns at ss_cold in the sign-off
       run of this revision).
     - tests/test_adc_measure.py
   * - S5
     - On a host 2.4 times slower, CI's sign-off stopped adc_function and
       adc_slow at tt and ff_hot at the 30 minute run limit, and ended
       SIGNOFF FAIL. Simulator settings that would have saved the time
       (trtol 7, a clock without breakpoints) moved codes by 2 LSB.
     - high
     - trtol stays at 1 and the clock stays a pulse source. KLU, 16 input
       vertices a frame and shorter step records bring the slowest run to
       about 18 minutes ("Core and whole-ADC bench design notes",
       section 4).
     - CI wall time (21.6 minutes on a clean clone of this revision)
   * - S6
     - The 240 kHz half-scale burst at 800 kS/s at ss_cold: frame 20 returned
       541 for an input 0.98 LSB above the bin of 541. Code error read 1 LSB
       and hid it, and the new bin error (L2) showed it. The sample switch's
       R C of 1.9 ns, the vcm switch's lag and the 0.6 ns aperture add to
       about 3 ns at a slope of 0.39 LSB/ns.
     - high
     - The sample switches and their gate buffer were doubled (335 Ohm for
       weight 512 at ss_cold). adc_fast at ss_cold then read a bin error of
       0.03 LSB ("Cietrak sampling switches and DAC driver", section 7).
     - Row bin_error_fast at every corner
   * - S7
     - The first drawn comparator decided a -1.5 mV input as positive at tt
       (comparator_speed on its extraction). en crossed the latch channel
       beside the xp track only (0.70 fF against 0.38 fF to xn), and the dp
       trunk was 2 um longer than dn.
     - high
     - en crosses the latch channel on metal3 midway between the latch
       tracks, the trunks are of equal length, and two stubs sized by
       extraction balance the coupling of the unmirrored clock gate. The
       offset without mismatch is +0.09 mV at tt ("Comparator", section 6).
     - Rows decision_time (both signs of input) and offset_sigma on the
       extraction; signoff/comparator.toml
   * - L1
     - The crossing with the passives opposite the transistors was listed as
       impossible, but a configuration outside signoff/ can give a corner
       its own res and cap.
     - medium
     - benches/crossings.toml includes the sign-off configuration and adds
       four crossings (ss hot, ff at 1.62 V, ss cold with res and cap low,
       ff hot with res and cap high). ``make crossings`` runs every block's
       shortest bench and adc_slow at each.
     - ``make crossings`` ("Cietrak corner crossings", section 2)
   * - L2
     - code_error_lsb counts whole codes. adc_slow at tt read 221 for an
       input 0.02 LSB above the threshold of 222, which shows as 1 LSB, the
       same as a 0.9 LSB systematic error would.
     - medium
     - Every whole-ADC bench prints bin_error_lsb, how far the sampled input
       lies outside the bin of its code, in LSB.
     - tests/test_adc_measure.py (the 0.02 LSB case, factor of 2, either
       side of the bin, both orders, garbled input); rows bin_error_slow and
       bin_error_fast at every corner and bin_error_typical at tt
   * - L3
     - adc_idle drew 3.09 uA at ff_hot and 85 C against the 1 uA stretch row,
       and adc_slow 6.0 uW at ff_hot. Nearly all of it was minimum-length
       regular-Vt PMOS held off with the gate at VDD in the core's gates and
       switch controls.
     - low
     - Those PMOS are high-Vt. The trace and the cut are in "Core and
       whole-ADC bench design notes", section 5. adc_idle at ff_hot fell to
       0.068 uA and adc_slow at ff_hot to 0.95 uW.
     - Stretch row idle_current (adc_idle at every corner at 85 C)
   * - L4
     - The DAC's matching was measured nowhere on transistors.
     - medium
     - cap_dac_match measures every bit line of both arrays by AC admittance
       under fixed-seed mismatch, and benches/dac_linearity.py gives the
       weight errors and the worst DNL and INL of the differential transfer.
     - tests/test_dac_linearity.py; rows dac_dnl and dac_inl, five seeds at
       every corner
   * - L5
     - On a fresh machine ``make test`` needed NumPy and pytest that only
       .ci/run installed.
     - low
     - ``make test`` and ``make signoff`` install requirements.txt into the
       interpreter that the benches use before anything else.
     - .ci/run, which calls only the two make commands, on a clean clone
       with an empty HOME
   * - P1
     - A fault cut into the comparator's schematic is not simulated once the
       comparator is drawn, because every bench then runs the extraction.
     - medium
     - The planted circuit fault leaves the fast-mode segment of dac_driver
       unconnected (tests/faults/driver_fast_segment_open.patch). A fast edge
       that does not settle in its window reads 999 rather than voiding the
       run.
     - The fault on row driver_time_constant in signoff/cietrak.toml
   * - P2
     - Under mismatch the comparator offset is about 2 LSB at one sigma, so
       exact code checks fail at most seeds, and a logic bench that compares
       the noisy model with ideal codes fails a few per cent of its checks.
     - medium
     - The whole-ADC benches print offset_lsb and bin_error_trimmed_lsb.
       model_sine checks its step, rail and burst codes against the ideal
       code only at tt without mismatch (model_codes_typical), and at every
       corner and seed against the ideal code of the input less the offset
       that the same run characterised (model_codes). logic_bench checks
       every code and comparison count against a reference of the algorithm
       that replays the model's own decisions.
     - Rows model_codes_typical, model_codes and logic_failures;
       ``make mismatch``; tests/test_adc_measure.py and
       tests/test_model_benches.py
   * - P3
     - Swapping the two least significant bit lines moves the model's SNDR
       only to about 55 dB, above the 54 dB bar.
     - medium
     - The planted fault exchanges the unit counts of the two most
       significant lines in spice/gen_cap_dac.py and rebuilds the netlist
       with the generator. It is aimed at the project row sndr_nominal
       (56.5 dB at tt, 1.1 dB under the typical SNDR). With the fault the
       model's SNDR reads 11.0 dB.
     - The fault cap_dac_msb_swap on row sndr_nominal in
       signoff/cietrak.toml
   * - P4
     - CI was CPU-bound on the slower host, and the comparator's
       configuration would have run after the main one.
     - medium
     - ``make signoff`` runs every configuration side by side. Each
       characterisation keeps to the figures that the model reads (about
       17 s of CPU at tt). adc_slow and adc_fast first characterised and
       ran the model only at tt without mismatch. Since L10 they do so at
       every corner, so that a crossing has its agreement figure.
     - CI wall and CPU time, given in each closing note
   * - P5
     - At cap high a 1.35 um unit is 5.67 fF, so a side of array and
       attenuation came to 10.8 pF against the 10 pF allowed.
     - high
     - 1.25 um units and four 21.8 um attenuation units keep alpha at 0.505
       at tt and give 9.44 pF a side at cap high ("Capacitor DAC", section 3).
     - Row dac_side_capacitance at every corner
   * - M1
     - The first decision-time deck of the characteriser put 1.5 mV on
       either side of the static offset. At ss_cold with seed 5 the
       slow-mode decision went the wrong way, because the threshold under
       periodic clocking and in slow mode sits a few tenths of a mV away, so
       its measure failed and model_sine voided the run.
     - medium
     - The small level is 3 mV, and the fit checks that every input lies on
       its own side of the offset ("Model characteriser", section 6).
     - Row sndr at every corner with five seeds; tests/test_characterise.py
   * - M2
     - model_sine at ff_hot with seed 5: the input 0.12 LSB above a
       threshold, after a 2 LSB step, missed, and the plain search that
       followed took two noise-flipped decisions and read 2 LSB low. The
       estimated comparator noise is 0.4 LSB rms at the input there.
     - low
     - model_codes allows 2 LSB, which is 1 LSB of quantisation and four
       sigma of the estimated noise. Without mismatch at tt the codes stay
       exact to 1 LSB (model_codes_typical).
     - Rows model_codes and model_codes_typical
   * - M3
     - The first ideal code of model_sine was floor(v/LSB + 512), half an
       LSB off the thresholds at (D - 511.5) LSB that the record judge and
       the model use, so about half the codes of a ramp read 1 LSB wrong.
     - medium
     - model_sine takes the ideal code from the record judge.
     - tests/test_model_benches.py, at the thresholds of several codes
   * - M4
     - The comparator's noise estimate is 377 to 572 uV at its inputs,
       against 180 uV in the SNDR budget, which takes the model's typical
       SNDR from 60.3 dB (with the budget's figure) to 57.6 dB.
     - low
     - None needed: sndr is 56.1 dB at worst against 54 dB and the stretch
       row sndr_typical is met. The estimate leaves out the latch and reset
       noise and depends on where integration is taken to end
       ("Model characteriser", section 2.3).
     - Rows sndr, sndr_typical and sndr_nominal
   * - M5
     - ngspice draws mismatch device by device in netlist order, so at seed
       N the characteriser's comparator is another draw than the
       comparator of the whole-ADC benches at seed N.
     - noted
     - The agreement rows are judged without mismatch, where the draws do
       not arise. Under mismatch the model runs on its own characterised
       offset and weights, which is what its rows judge.
     - Rows agreement_slow and agreement_fast at tt
   * - M6
     - The routed controller draws about 161 uW at 20 MHz and 8 uW at
       1.024 MHz (typical, 0.1 toggles a net a clock), ten times the analog
       power at 800 kS/s. The plan's clock gating by end of conversion is
       not built.
     - noted
     - The assumed activity gave way to a measured one and the clock was
       gated (L7, N4).
     - logic_flow, rows logic_power_slow and logic_power_fast
   * - M7
     - Both history registers reset to 0, so the second sample after reset
       starts with S0 rounded up from \|A - 0\|, 512 for any A above 256.
     - noted
     - None needed: a search from 512 covers the whole range and cannot
       miss, and takes 11 comparisons, inside the 21 allowed.
     - logic_bench reset cases
   * - M8
     - A StrongARM has no DC operating point in its integration phase, so
       ``.noise`` cannot be run on it as it is.
     - noted
     - The noise deck holds the pair drains and latch nodes at VDD through
       100 Ohm noiseless resistors, a fixture on the comparator's internal
       nodes for the estimate alone, and noise_fast_uv and noise_slow_uv
       are labelled estimates everywhere they are printed ("Model
       characteriser", section 2.3).
     - model_sine prints noise_fast_estimate_uv and noise_slow_estimate_uv
   * - M9
     - In CI the flow stopped at floorplan with "No rule to make target
       2_1_floorplan.sdc". ``make signoff`` runs the configurations under
       ``make -j``, and the stock flow's make joined that job server and ran
       its rules out of order. Run alone, the same script had passed.
     - high
     - flow/run_flow.sh clears MAKEFLAGS, MFLAGS and MAKELEVEL before it
       calls the flow.
     - logic_flow inside ``make signoff`` on a clean clone; the script run
       from a ``make -j2`` recipe
   * - L6
     - ``make test`` stopped CI on another host before any sign-off. The ECG
       record regenerated there differed from the committed one in one
       sample of 96,000 (0.5335 against 0.5334), and the test compared
       bytes.
     - high
     - Regenerated records are compared by ``record_differences`` in
       signals/record.py: headers exactly, samples within one unit of the
       last printed digit. The record of model_sine is compared the same
       way. The ECG generated with seed 2 or at 61 bpm differs in more than
       1000 samples, so a wrong setting still fails.
     - tests/test_signals.py (every record regenerated, two wrong ECG
       settings, one and two units of the last digit in both orders, sign,
       header, length, garbled and missing records);
       tests/test_model_benches.py
   * - L7
     - With the flow settings of revision 9fafd9e the routed controller
       drew 6.80 uW at 32 kS/s on the ECG and 143 uW at 800 kS/s on the
       15 kHz sine, from its own gate-level activity (flow/power.tcl,
       outside CI), against 0.68 uW and 15.9 uW for the analog core. The clock
       tree (clkbuf_16 and dummy loads) took half, and every register saw
       every edge.
     - high
     - One sky130_fd_sc_hd__dlclkp_1 clocks the 58 search and history
       registers, enabled while track is low and at the frame boundary
       ("Cietrak SAR controller", section 6). The tree is built of clkbuf_1
       to clkbuf_4 without dummy loads or insertion delay, synthesis runs
       with ABC, and the core is placed at 30 % utilisation, which routes
       clean. logic_flow measured 1.55 uW and 54.1 uW in CI on revision
       4a69cac.
     - logic_flow, rows logic_power_slow, logic_power_fast,
       gate_code_mismatches, the slack rows and route_violations; fault
       gate_boundary_dropped on row logic_failures
   * - L8
     - The model uses the fast mode's comparator noise (464 uV at tt) at
       both speeds, so the 32 kS/s SNDR is judged with too much noise.
     - medium
     - The characteriser runs its noise deck at each speed, the slow mode
       on its base tail alone, and integrates each density over that
       speed's own integration time. The parameter file carries
       noise_fast_uv and noise_slow_uv (464 uV and 262 uV at tt, both
       printed as estimates), and the model draws the noise of the speed
       that SPEED selects. The datasheet gives both estimates and the SNDR
       at every corner, before and after.
     - model_sine at every corner in the CI run of revision 961e701 (worst
       SNDR 58.90 dB at ff_hot, 56.06 dB before); tests/test_characterise.py
       (integration time per speed, both noise files, a missing or
       non-finite figure); tests/test_model_benches.py
   * - L9
     - The characteriser runs its decks through its own runner, without the
       simulator settings of the benches (``ngbehavior=hsa``,
       ``ng_nomodcheck``, ``numdgt``).
     - low
     - The characteriser runs every deck through benches/spice_deck.py,
       with the benches' ``.spiceinit``, error patterns and required data
       files, and its own ``.param`` lines placed ahead of the deck. At tt
       without mismatch every parameter was unchanged to its printed digits
       ("Model characteriser", section 4).
     - model_sine in the CI run of revision 961e701, against the figures
       that the earlier runner gave at the same corners and seeds
       ("Model characteriser", section 4); tests/test_characterise.py
   * - L10
     - ``make crossings`` stopped after its first crossing. ``signoff sim
       --corner`` judges every row of a bench at the given corner, and
       adc_slow printed code_diff_lsb at tt alone, so agreement_slow read
       "not measured" at every crossing.
     - medium
     - adc_slow and adc_fast characterise and run the model at every corner
       and seed. The target runs every crossing to its end with
       ``make -k`` inside, prints every log, and fails if any run failed.
     - ``make -j3 crossings`` on revision 2346cf3: 20 runs, every row met,
       agreement_slow 1 LSB at each crossing ("Cietrak corner crossings",
       section 2)
   * - N1
     - Once the DAC is drawn, a fault that patches only the generator
       reaches no simulation, because the characteriser then simulates the
       extraction of the layout script.
     - high
     - Fixed: layout/cap_dac.tcl draws the floorplan table that
       spice/gen_cap_dac.py writes from its unit counts, and the fault's
       build reruns the generator and ``make layout``. With the patch the
       floorplan gives B8 sixteen rows and B9 eight, LVS matches, and
       model_sine gave sndr_nominal 10.98 dB and model_codes 257 LSB
       (``signoff sim signoff/cietrak.toml model_sine --corner tt`` on a
       patched copy of revision 55c60f6).
     - fault cap_dac_msb_swap on row sndr_nominal, with the DAC drawn
   * - N2
     - One unit of B9 wired to B8 in the DAC's layout passes LVS, which
       merges parallel MIM units and accepts sizes within 1 %.
     - high
     - Fixed, and the premise did not hold: signoff's LVS compared the
       merged MIM areas and failed the slip (800 against 798.44 um2 for
       B9). The planted layout fault, one B9 unit drawn on a B8 row, is
       aimed at dac_dnl as planned and fails it at 2.04 to 2.16 LSB in all
       fifteen runs ("Capacitor DAC", section 8).
     - fault cap_dac_unit_moved on row dac_dnl of signoff/cap_dac.toml;
       ``signoff run signoff/cap_dac.toml`` on revision d4258f9
   * - N3
     - The top-plate wiring over the metal3 strips (about 12 fF a row) and
       over the attenuation units uses up the 10 pF a side, 9.44 pF before
       wiring at ss_cold.
     - high
     - Met without giving up attenuation: a full row carries 7.2 fF, the
       top plate's wiring is 291 fF a side (231 fF to the bit lines, 60 fF
       to VSS), and the side is 9.73 pF at ss_cold. The attenuation units
       are joined by straps, not a plate. The whole array was extracted at
       once, not one row first; the per-row figure comes from it. Alpha
       rose from 0.505 to 0.518 at tt with the core's load.
     - row side_capacitance of signoff/cap_dac.toml and dac_side_capacitance
       of signoff/cietrak.toml at every corner, on the extraction; the
       top-plate rows of adc_slow and adc_fast
   * - N4
     - OpenSTA takes the clock network's activity from the clock's
       definition, and the routed SDC holds the 20 MHz clock, so gate-level
       power on the 32 kS/s record would charge the free clock tree at
       20 MHz. Pins that a VCD misses silently take a default activity.
     - medium
     - flow/power.tcl defines the clock at the record's own period before
       it reads the VCD, and fails unless every pin and port outside the
       clock network, and the gate's output, carry the VCD's activity.
     - tests/test_flow_power.py (four flip-flops against the Liberty's
       energies within 2 %, a gate open every other cycle, a missing VCD,
       an unannotated pin); logic_flow prints power_slow_unannotated_pins
       and power_fast_unannotated_pins
   * - Q1
     - With older_code and depth behind the search gate, the routed
       controller drew 60.40 uW on the 15 kHz sine at 800 kS/s, over the
       60 uW row, because the history registers took the clock of every bit
       cycle while they change once a frame.
     - high
     - A second dlclkp gate, enabled only on the edge that registers a
       result, clocks data, last_code, prior_code, older_code and depth
       ("Cietrak SAR controller", section 6). The flow's netlist check maps
       every register to its clock. logic_flow in the CI run of revision
       961e701 gave 49.3 uW in first order and 42.4 uW in second order.
     - logic_flow, rows logic_power_fast and logic_power_slow; fault
       history_gate_late on row logic_failures; tests/test_flow_power.py
       (a register behind the wrong gate fails)
   * - Q2
     - The planted faults step_rounding and gate_boundary_dropped no longer
       applied once the rounding function grew to 11 bits and the enable
       moved, so their fault runs would have failed to build.
     - medium
     - Both patches were regenerated on the present RTL with the same
       meaning. The logic bench reports 92222 and 144472 failures on them.
     - faults step_rounding and gate_boundary_dropped on row logic_failures
   * - Q3
     - The plan registers ORDER with SPEED. The RTL reads the pin only at
       the sample instant, where the start code and first step are
       registered at the same edge, so a register would hold the value
       already taken and would be read by nothing.
     - low
     - None: no register was added. While RST_N is low the pin has no
       effect, because no result is held. The behaviour is that of a
       register loaded at the sample instant and in reset.
     - logic_bench cases ORDER toggled every sample, ORDER raised and
       lowered while RST_N is low, SPEED and ORDER changed together;
       tb/ctrl_edge_tb.sv cases 5 and 7
   * - Q4
     - On the 15 kHz sine at 800 kS/s (32 samples a period) the second
       order misses on 8.7 % of samples against 4.2 % in first order. The
       second difference, which sizes S0, is near zero at the zero
       crossings, where the error of the linear prediction (the third
       difference) is largest.
     - low
     - None: the mean is 5.08 comparisons against 7.63, within the row of
       5.5. A step sized on the third difference would need a fourth
       history register.
     - model_signals at tt in the CI run of revision 961e701, row
       sine_second_comparisons and the printed sine_second_miss_rate

3. Review of the third landing and of the energy step
=====================================================

The findings below come from the review of the third landing and of the
plan of the energy step. Figures come from ``signoff sim`` runs at tt on
revision 377eb6b, each named by its bench.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - The energy table paired the controller on the ECG (1.55 uW at 3.0
       comparisons) with the analog core across adc_slow's sine zero
       crossing (0.68 uW at 8.6 comparisons).
     - high
     - Fixed: adc_ecg runs the whole ADC on the ECG's steepest stretch at
       32 kS/s, prints its power by supply, and the energy table takes
       both halves from the same signal. The analog core drew 0.396 uW
       there against the project row of 0.5 uW.
     - adc_ecg, row analog_power_ecg
   * - R2
     - The registers that change once a frame were clocked in every bit
       cycle, and speed_q, valid and the free clock's tree took most of the
       controller's power at 32 kS/s.
     - high
     - Fixed: the history gate of Q1 clocks the once-a-frame registers;
       ``track`` and ``speed_q`` moved behind the search gate, which opens
       on every edge where they change; ``valid`` stays on the free clock,
       because it falls on an edge where both gates are shut. The port
       buffers were removed and the tree uses clkbuf_1. The controller
       drew 1.3306 uW on the ECG and 44.098 uW on the sine, against
       1.5465 uW and 49.313 uW before ("Cietrak SAR controller",
       section 9.8).
     - logic_flow, rows logic_power_slow and logic_power_fast, goals
   * - R3
     - Reset was tried at a few places of a search only, never in every
       cycle, never in each state of the gate enables and never on
       transistors.
     - medium
     - Fixed: the logic bench asserts RST_N in every cycle of the
       longest search and of tracking, in both speeds and orders, with
       either clock phase at assertion and release (461 resets); the
       adc_reset deck pulses RST_N in a search on transistors.
     - logic_bench (0 failures in 489724 checks); adc_reset, rows
       reset_code_error, reset_top_high, reset_top_low and
       reset_valid_strobes
   * - E1
     - Tightening the logic power rows could leave the controller
       unguarded once a tightened row went pending.
     - high
     - Fixed: the 2 uW and 60 uW rows stay, and 1.3 uW and 45 uW are goal
       bounds. The 45 uW goal is met (44.098 uW). The 1.3 uW goal is
       missed at 1.3306 uW after six recorded attempts and stands in
       signoff/pending with that figure.
     - logic_flow; signoff/pending (goal on spec.logic_power_slow)
   * - E2
     - The flow's netlist check allowed exactly one gate, and VALID was not
       compared at gate level.
     - high
     - Fixed: flow/gate_power.py checks a map of every register to its
       clock (free, search gate, history gate), and the gate-level run
       compares VALID frame by frame and counts the edges with VALID high
       in the RTL and the netlist.
     - tests/test_flow_power.py; logic_flow, rows gate_code_mismatches and
       gate_valid_mismatches
   * - E3
     - A clock-stop case in the logic bench cannot fail, because every
       register is edge-triggered.
     - medium
     - None added to the bench. The datasheet gives the longest clock stop
       during a search from the vcm switch's leakage as an estimate:
       about 0.42 ms at ff_hot for 0.5 LSB of droop.
     - vcm_switch_leakage; datasheet, section 2
   * - E4
     - The whole-ADC judge cannot read a reset deck.
     - medium
     - Fixed: benches/reset_measure.py is keyed to the RST_N edges, the
       harness saves RST_N, and the stimulus places a pulse between clock
       edges and restarts the frames from the release.
     - adc_reset; tests/test_reset_measure.py
   * - E5
     - adc_record.py compared only frames labelled "crossing", and a power
       window that ends on the last frame raised an IndexError.
     - medium
     - Fixed: the compared label is an argument, and a window without a
       frame after it stops with a plain message. The ECG excerpt has a
       frame after its window.
     - adc_ecg; tests/test_adc_measure.py, tests/test_adc_record.py

4. Findings of the energy step
==============================

The findings below were made while the energy step was built.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - F1
     - The records in build/stimulus were rebuilt only when
       benches/stimulus.py changed, so a change to the ECG case or to the
       record reader left a stale adc_ecg record.
     - low
     - Fixed: the rule depends on tests/cases/ecg_60bpm.txt and
       signals/record.py too.
     - Makefile, target stimulus
   * - F2
     - After ``track`` moved and the search enable took the reset term,
       the planted faults gate_boundary_dropped and history_gate_late no
       longer applied.
     - medium
     - Fixed: both regenerated with their meaning unchanged; the logic
       bench reports 260136 and 9824 failures on them.
     - planted faults of signoff/cietrak.toml
   * - F3
     - Left out of the reset, ``step`` (and by the RTL's logic
       ``code``, the search flags, ``prior_code`` and ``older_code``)
       cannot reach a pin, so no bench can catch it.
     - low
     - None: each is loaded before it is read after every release. The
       registers that can reach a pin (``depth``, ``data``,
       ``last_code``, ``fire``, ``dac_code``) each fail the logic bench
       when left out.
     - logic_bench, scratch copies of the RTL ("Cietrak SAR controller",
       section 8)
   * - F4
     - CTS builds a root and two leaves for every clock net whatever the
       sink-clustering size and diameter, so the free tree keeps three
       buffers for eight sinks, and a gate for the counter's three high
       bits cost more in its tree and hold cells than it saved.
     - low
     - None: the buffers were made clkbuf_1, and the slow goal stays
       pending with its figure.
     - logic_flow; "Cietrak SAR controller", section 9.8

5. Findings of the drawn DAC
============================

The findings below were made while the capacitor DAC was drawn and its
extraction put into every bench.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - G1
     - With the mixed row in the centre and its segments' metal2 tracks
       under it, every track coupled to the top-plate strap through the
       unshielded gaps between segments: B1 carried 0.81 fF of wiring for
       two units and B0 0.40 fF, against 0.225 fF a unit in the full rows,
       and the DNL without mismatch was 0.40 LSB, with 0.46 LSB on one
       seed at tt.
     - high
     - Fixed: the mixed row is the bottom row, and its tracks run under the
       dummy ring's metal3, which shields them. The excess on any small bit
       fell to 0.08 fF (0.02 LSB) and the DNL without mismatch to 0.09 LSB.
     - dac_dnl on the extraction, every corner, five seeds
       ("Capacitor DAC", sections 7 and 8)
   * - G2
     - A drawn cell with no substrate contact puts the wiring's
       capacitance to the substrate on a node of its own, tied to ground in
       the extracted netlist and not to the VSS port, so cap_dac_match
       counted 32 fF from TOP as load instead of side capacitance.
     - medium
     - Fixed: a row of substrate contacts under the ring ties the
       substrate to VSS, so those 32 fF count in the side.
     - side_capacitance; the extracted netlist has no untied substrate
   * - G3
     - Magic's capm.11 keeps a unit 1.34 um from metal3 of another net, so
       the rows are 2.73 um apart, not the 2.09 um of a strip, and each of
       the mixed row's nine segment gaps is 1.82 um. The mixed row is 8.9 um
       longer than a full row, and the ring spans it.
     - low
     - None: the cell is 11237 um2 a side. A uniform row pitch was kept
       so that every full row sees the same neighbours.
     - drc of signoff/cap_dac.toml (KLayout and Magic rules)
   * - G4
     - The block benches comparator_speed, comparator_offset,
       switch_check and driver_settling loaded their blocks with MIM
       stand-ins sized to the schematic array at tt (4.01 pF of array).
       The extracted array is 4.25 pF with its wiring, and each bit line
       carries its bus and its coupling to the other lines, so the stand-ins
       are 6 % light. On the drawn array the MSB driver's time constant is
       2.42 ns at ss_cold against 2.27 ns on its stand-in.
     - medium
     - driver_settling, where a light load errs on the unsafe side, now
       drives B9 of the extracted array itself. The comparator and switch
       stand-ins stay: in comparator_speed the stand-in's smaller alpha
       (0.506 against 0.518) gives the comparator a smaller input, which
       errs on the safe side, and the whole-ADC benches simulate the
       extraction.
     - driver_settling, row driver_time_constant at every corner
   * - G5
     - The energy table's analog half grew with the drawn DAC: the bit
       lines' extracted coupling to each other and to VSS is charged from
       VREF, which the estimated wire loads did not hold.
     - low
     - None: analog_power_ecg stays under its 0.5 uW row; the figure is
       reported from the extraction.
     - adc_ecg, row analog_power_ecg

6. Review of the fourth landing, the drawn leaf cells and the core
==================================================================

T1 to T4 come from the review of the fourth landing (revision 8bc0035),
U1 to U5 from the review of the plan for the drawn vcm switch, the drawn
bit slices and the assembled core, and V1 to V7 were found while the vcm
switch and the bit slices were drawn. U1 and U4 belong to the core's
assembly, which is not built yet, and stay open with it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - T1
     - From a clone whose path holds capitals, every run of adc_slow,
       adc_fast and adc_ecg failed: the deck writer put the co-simulation
       image's absolute path in d_cosim's sim_args, ngspice lowercased it,
       and vvp could not open it. Two runs deadlocked until signoff's
       30-minute time-out and five ran with a dead controller.
     - high
     - Fixed: the deck writer copies each image into the run folder under
       a lowercase name and passes that relative name, and refuses any
       other absolute path inside a string. The runner reads the log while
       ngspice runs and stops at once on "Unable to open input file" or a
       mismatched XSPICE/co-simulator port count.
     - tests/test_spice_deck.py (a co-simulated deck run from a folder
       with capitals, TRACK toggling; an image that cannot be opened
       stopped within seconds); CI from a clone in a folder with capitals
   * - T2
     - ``make crossings``, ``make mismatch`` and ``make model-density``
       had last run on the schematic DAC and the schematic switches and
       drivers.
     - medium
     - Fixed: all three were run again on the drawn cells and recorded,
       with the vcm switch's own bench and the sample switch's added to
       the crossings.
     - "Cietrak corner crossings"; the datasheet
   * - T3
     - The ring's columns stood about 6 um from each full row's last
       units, against 1.82 um inside the array, because the ring spans the
       longer mixed row.
     - low
     - Fixed: two dummies at each end of every full row at the array's
       own spacing, both plates on VSS (124 more dummies), and the
       top-plate spine in the gap they leave. The side is 9.728 pF at
       ss_cold, was 9.730 pF.
     - side_capacitance, dac_dnl and dac_inl of signoff/cap_dac.toml
       ("Capacitor DAC", section 8)
   * - T4
     - On a slower host the whole-ADC records took most of CI's CPU time,
       and every added extraction makes each run slower.
     - medium
     - The closing note gives each bench's CPU minutes. The records
       already hold only what their rows judge. The two runs that the
       drawn slices made slower were cut instead (V1, V2). CI on revision
       9e4c2cb, alone on the developers' host, took 25.9 minutes and
       149.2 CPU minutes on 8 cores, 37 of them in adc_slow's three runs
       and 27 in adc_fast's.
     - CI's own time
   * - U1
     - Once the core is listed with its layout, the command benches would
       type the schematic core in after $SIGNOFF_NETLIST, and ngspice would
       simulate the later definition.
     - high
     - Open with the core's assembly: no cell that the deck writer types
       in is listed today (the written decks hold the leaf cells once,
       from $SIGNOFF_NETLIST).
     - the core's assembly; signoff/pending
   * - U2
     - The third energy step's aims could not be reached by its own cuts.
     - high
     - None in the circuits: the plan's aims follow from the cuts, and the
       controller's supply is planned as a step of its own.
     - plan section on energy per conversion
   * - U3
     - A ripple counter cannot reload the 25-clock frame without an
       asynchronous set from its own state.
     - medium
     - None: the ripple counter is not proposed.
     - none needed
   * - U4
     - The flat extraction of the drawn core has one VDD net, so its VDD
       current cannot be split by group.
     - medium
     - Open with the core's assembly: the split is measured once on the
       schematic core before it is drawn.
     - the core's assembly; signoff/pending
   * - U5
     - Retiring sample_switch and dac_driver as leaf cells would leave one
       circuit fault, break switch_check, and leave rows and long runs
       naming cells that no configuration lists.
     - medium
     - Fixed: bit_slices_fast_half (B9's fast segment at half width in
       the schematic) is caught by LVS of the drawn slices; the fast
       segment's open fault moved into the layout script; every bench,
       row and long run names bit_slices.
     - faults of signoff/bit_slices.toml; switch_check, sample_check,
       driver_settling
   * - V1
     - switch_check with one side's bit slices in it took 4.6 minutes a
       run at tt instead of 70 s, because the vcm switch's 20 ps steps
       applied to the whole array; vcm_switch_leakage runs it six times.
     - medium
     - Fixed: the sample switch is measured at the operating point in a
       deck of its own, sample_check, on the drawn slices, with a project
       row sample_switch_ron of 1 kOhm from the slices' sizing rule.
     - sample_check, row sample_switch_ron
   * - V2
     - The characteriser runs driver_settling in every model run (15 in
       model_sine alone). On the drawn slices and DAC a run took
       2.2 minutes, so the model runs gained about 33 CPU minutes.
     - medium
     - Fixed: steps of at most 0.1 ns instead of 20 ps. tau_fast moved by
       0.0005 ns at ss_cold and a run takes a third of the time.
     - driver_settling, row driver_time_constant
   * - V3
     - The vcm switch's one-finger schematic read 117.8 Ohm at ff_hot
       against 108.4 Ohm on the drawn two-finger switch, because the
       kit's models are binned on finger width.
     - low
     - Fixed: the schematic carries each device's finger count and
       junction areas as drawn, which gives 107.9 Ohm.
     - vcm_switch_check, schematic against extraction
   * - V4
     - dac_driver's weight sets its base and fast segments together, so a
       schematic fault of B9's fast segment alone cannot be planted
       through the instance.
     - low
     - The fault types B9's driver out as transistors with the fast pair
       halved; LVS names the four fast devices and no base device.
     - fault bit_slices_fast_half
   * - V5
     - With the end dummies in, the moved-unit fault drew its right-hand
       dummies inwards over the top-plate spine and shorted TOP to VSS, so
       nothing could be extracted.
     - low
     - Fixed: the fault moves the unit at the rows' left ends, away from
       the spine. It fails dac_dnl at 1.96 to 2.21 LSB.
     - fault cap_dac_unit_moved
   * - V6
     - The vcm switch labels TOP and VCM on internal metal1 tracks, and
       the bit slices span 74 um against the 12 um of the DAC's bus ports,
       so the core's routes must reach into the switch and fan in to the
       DAC.
     - low
     - None yet: both are routes of the core's assembly.
     - the core's assembly
   * - V7
     - With the vcm switches and the slices drawn, adc_ecg draws 0.487 uW
       against the 0.5 uW of analog_power_ecg, 2.6 % to spare: VCM gives
       0.62 pJ a sample more, which the drawn vcm switches take as they
       close, and VDD about 1 pJ a sample more, also once a sample. The
       core's routes will add to the same nets.
     - medium
     - None yet: the row is met, and the core's assembly is where the
       routes are known. The vcm switches' closing charge is the first
       place to look ("Core and whole-ADC bench design notes", section 8).
     - adc_ecg, row analog_power_ecg; CI run of revision 1c7b29f
   * - W1
     - Held on through reset from power-up, the vcm switches never charged
       their bootstraps; the first code was 204 LSB wrong.
     - high
     - Fixed: TRACK falls for two clocks after each release.
     - adc_powerup, row powerup_code_error
   * - W2
     - The pin tables gave no source impedance for VINP and VINN, though
       every whole-ADC figure was taken through 500 Ohm a side and the
       input's RC is tight at 800 kS/s (S6: about 1 ns less RC took the
       burst's bin error at ss_cold from 0.98 to 0.03 LSB). A source of a
       few kOhm was never simulated.
     - medium
     - Fixed: the pin tables of the datasheet (section 2) and the README
       ask for 500 Ohm or less a side.
     - every whole-ADC bench (the fixture's 500 Ohm a side)
