# Cietrak

Cietrak is a 10-bit differential SAR ADC IP for wearable ECG and EEG
acquisition on SKY130. Its controller tracks the input arithmetically: each
sample starts from the previous code and adds or subtracts a shrinking
power-of-two step, so a slow biosignal converts in a few comparisons instead
of ten. A search that fails to bracket the input restarts at once as a plain
SAR on the same sample. A speed pin selects 32 kS/s from a 1.024 MHz clock or
800 kS/s from 20 MHz, and an order pin selects a second-order start, the
linear extrapolation of the last two codes, for faster signals. Full scale is ±1.5 V differential (1 LSB = 2.93 mV) from
a 1.5 V reference, at 1.62 to 1.98 V and −20 to 85 C.

## 1. Block diagram

```
                  bit_slices P (11 sample switches
 VINP ──────────► and 11 drivers) ── cap_dac P ── TOPP ──┐   ┌──────────────────┐
                                     + attenuation  │    ├───┤ comparator       │
 VINN ──────────► bit_slices N ───── cap_dac N ── TOPN ──┘   │ StrongARM + SR   ├─ DECISION ─┐
                                     + attenuation  │        │ fast segment     │            │
 VREF ──────────► drivers of both bit_slices        │        └────────┬─────────┘            │
 VCM ───── vcm_switch x2 (bootstrapped NMOS) ───────┘                 │ CLK low and FIRE     │
                     phase generator ◄── TRACK                        │                      │
 CLK, RST_N, SPEED, ORDER ──► cietrak_ctrl (SystemVerilog) ───────────┴── TRACK, C[9:0], FIRE │
 DATA[9:0], VALID  ◄──  D, step and history registers,                                       │
                        adder/subtractor, miss detector ◄─────────────────────────────────────┘
```

## 2. Results

The datasheet, "Cietrak: 10-bit tracking SAR ADC for biosignals"
(`doc/datasheet.rst`), gives every figure with its source, bench, corner
and run, the mean comparisons on the three test signals, the controller's
area and power, and the main curves. The table below gives every row of the
specification with its worst figure. Every analog leaf cell is drawn in
Magic, clean in DRC and LVS, and simulated from its extraction (capacitance
only) in every bench: the comparator, the two vcm switches, both sides' bit
slices (sample switches and DAC drivers) and both DAC arrays. The core that
joins them is still a netlist with estimated loads on its routes. The
table's figures come from one run of `.ci/run` on a clean clone of revision
07949f6 in a folder whose path holds capitals, with an empty HOME (31.5
minutes of wall time and 167.9 CPU minutes on 8 cores, the host to
itself; a second run on revision e6309e6, which changed only documents,
gave the same figures in 24.9 minutes and 141.4 CPU minutes): SIGNOFF PASS
for the comparator, the vcm switch, the bit slices and the DAC, and SIGNOFF
OPEN for the ADC and the core with the items of `signoff/pending`.

| Row | Limit | Worst figure | Source | Bench, where |
|---|---|---|---|---|
| sndr | ≥ 54 dB | 58.90 dB | model, slow-mode noise estimate | model_sine, ff_hot, 5 seeds at every corner |
| ecg_comparisons | ≤ 5.0 | 3.00 | model | model_signals, tt |
| decision_time | ≤ 4 ns | 2.38 ns | extracted | comparator_speed, ss_cold at −20 C |
| offset_sigma | ≤ 10 mV | 2.99 mV | extracted | comparator_offset, tt, 30 seeds |
| power_slow | ≤ 10 µW | 0.82 µW | whole ADC, leaf cells extracted | adc_slow, tt |
| power_fast | ≤ 120 µW | 19.3 µW | whole ADC, leaf cells extracted | adc_fast, tt |
| agreement_slow | ≤ 2 LSB | 1 LSB | model and whole ADC | adc_slow, tt |
| agreement_fast | ≤ 2 LSB | 0 LSB | model and whole ADC | adc_fast, tt |
| conversion_typical | ≤ 1 LSB | 1 LSB | whole ADC, leaf cells extracted | adc_function, tt |
| comparisons_typical | ≤ 21 | 18 | whole ADC, leaf cells extracted | adc_function, tt |
| conversion_slow | ≤ 1 LSB | 1 LSB | whole ADC, leaf cells extracted | adc_slow, tt, ss_cold, ff_hot |
| conversion_fast | ≤ 1 LSB | 1 LSB | whole ADC, leaf cells extracted | adc_fast, tt, ss_cold, ff_hot |
| logic_failures, logic_checks, logic_reset | 0, ≥ 1000, 0 | 0, 495352, 0 | Icarus | logic_bench, both orders, reset in every cycle of a search |
| setup and hold slack, route_violations | ≥ 0 ns, 0 | 0.16 ns (hold, fast corner), 0 | OpenROAD | logic_flow |
| analog_power_ecg (project) | ≤ 0.5 µW | 0.487 µW | whole ADC, leaf cells extracted | adc_ecg, ECG at 32 kS/s, tt |
| logic_power_slow (project) | ≤ 2 µW (goal 1.3 µW, missed) | 1.38 µW | routed netlist, gate-level activity | logic_flow, ECG at 32 kS/s, tt |
| logic_power_fast (project) | ≤ 60 µW (goal 45 µW) | 44.4 µW | routed netlist, gate-level activity | logic_flow, 15 kHz sine at 800 kS/s, tt |
| gate_code_mismatches, gate_valid_mismatches (project) | 0, 0 | 0, 0 | routed netlist and RTL | logic_flow, both windows |
| reset_code_error, reset_valid_strobes (project) | ≤ 1 LSB, 0 | 0 LSB, 0 | whole ADC, leaf cells extracted | adc_reset, RST_N in a search at 800 kS/s, tt |
| powerup_code_error (project) | ≤ 1 LSB | 0 LSB | whole ADC, leaf cells extracted | adc_powerup, supplies ramped from 0 V, 800 kS/s, tt, ss_cold, ff_hot |
| vcm_switch_ron, sample_switch_ron, driver_time_constant (drawn cells) | ≤ 200 Ω, ≤ 1 kΩ, ≤ 3 ns | 128 Ω, 381 Ω, 2.31 ns | extracted | vcm_switch_check, sample_check, driver_settling, ss_cold |
| dac_dnl, dac_inl, side capacitance (project; side_capacitance locked on the drawn cell) | ≤ 0.5 LSB, ≤ 1 LSB, ≤ 10 pF | 0.195 LSB, 0.166 LSB, 9.73 pF | DAC extracted | cap_dac_match, ff_hot seed 2 of 5; ss_cold |
| sndr_typical (stretch) | ≥ 56 dB | 59.56 dB | model, slow-mode noise estimate | model_sine, tt |
| idle_current (stretch) | ≤ 1 µA at 85 C | 0.071 µA | whole ADC, leaf cells extracted | adc_idle, ff_hot at 85 C |

Every row above is held in first order (ORDER low). In second order the
whole ADC converts the 15 kHz sine, full-scale steps and a burst at
800 kS/s and tt within 1 LSB (bin error 0.10 LSB, at most 18 comparisons,
adc_second), and the model takes 5.06 comparisons a sample on the 15 kHz
sine against 7.63 in first order, 3.00 on the ECG in either order and 3.69
on the 10 kHz pulses against 3.45 (model_signals, tt). The controller then
draws 37.9 µW on the sine (logic_flow, tt).

On the ECG at 32 kS/s the analog core and the controller together draw
1.86 µW, 58.3 pJ a conversion (adc_ecg and logic_flow at tt). Drawing the
vcm switches and the slices added 0.055 µW to the analog core, which meets
its own row of 0.5 µW with 0.487 µW, 2.6 % to spare. The wake after each
release of RST_N, which charges the vcm switches' bootstrap before the first
sample, added 0.047 µW to the controller. The goal of 1.3 µW on the
controller is missed at 1.38 µW and stands in `signoff/pending`, with
the core's layout, its planted fault and its row, which the next step
builds.

The project's own rows and the longer runs are in the datasheet, and the
design review's findings with their fixes in "Cietrak design review"
(`doc/design_review.rst`).

## 3. Use

Two commands do all the set-up and work, from a clone with the tools of
section 5 on the path:

| Command | What it does |
|---|---|
| `make test` | installs the Python packages of `requirements.txt`, builds the controller and the bench records, runs the controller's edge-case test in Icarus and the tests of the measurement code |
| `make signoff` | builds everything from source, the layouts of every drawn cell included, and runs `signoff run` on every configuration in `signoff/` side by side |

`signoff` is the project's sign-off command and a tool that the project needs.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`,
which CI prints.

Longer runs stay outside CI. `make crossings` runs each block's shortest
bench and the 32 kS/s record at the four corner crossings of
`benches/crossings.toml`, and `make mismatch` runs the 800 kS/s record
under three mismatch seeds. "Cietrak corner crossings" records what both
gave. `make model-density` runs the model on a ramp of 16 samples a code
and prints its DNL and INL, which the datasheet records. `make plots` draws
the datasheet's curves from the folders of the last `make signoff`, and
`make layout-png` renders the layouts of the comparator, the DAC, the vcm
switch and the bit slices to the four `doc/*_layout.png`.

## 4. Pins

The IP has the pins in the following table.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | supply | 1.5 V reference, source impedance 20 Ω or less; 100 pF of decoupling inside the core |
| VCM | input | 0.9 V, source impedance 200 Ω or less; 23 pF of decoupling inside the core |
| VINP, VINN | input | ±1.5 V differential full scale around 0.75 V common mode, source impedance 500 Ω or less a side |
| CLK | input | 1.024 MHz with SPEED low, 20 MHz with SPEED high |
| SPEED | input | 32 kS/s (32 clocks a frame) or 800 kS/s (25 clocks a frame), registered at each sample instant |
| ORDER | input | low: each sample starts from the last code (first order, the mode of every specification row); high: from the extrapolation of the last two (second order); read at each sample instant |
| RST_N | input | asynchronous reset, active low, held low until the supplies are up; the clock must run for one edge while it is low. The first sample is the eighth CLK edge after the release |
| DATA[9:0], VALID | output | offset-binary code, saturated to 0 to 1023, and its one-clock strobe |

CLK must never run at 20 MHz while SPEED is low. The chip raises SPEED before
it raises CLK and lowers CLK before it lowers SPEED. VALID is withheld for a
frame during which SPEED differed from its registered value. ORDER may change
at any time; it takes effect at the next sample instant, and the first
three samples after reset start in first order whatever its level.

## 5. Tools

| Tool | Use |
|---|---|
| signoff | sign-off of every row, DRC, LVS and extraction (machine image) |
| ngspice 45 with d_cosim | transistor benches, controller in Icarus |
| Icarus Verilog 13 | controller build and test, the real-number core model and the logic bench |
| OpenROAD flow scripts, Yosys, OpenROAD, OpenSTA | the controller through the stock flow on sky130_fd_sc_hd (`$FLOW_HOME`), and its power from the routed netlist's simulated activity |
| Magic 8.3 | the layouts of the comparator, the vcm switch and the bit slices, from the kit's device generators, and the DAC's, each drawn by its script |
| KLayout 0.30 (Python module) | the layout pictures |
| Python 3 with NumPy, SciPy, pytest, neurokit2 and Matplotlib | bench records, the synthetic ECG (neurokit2's ECGSYN), measurement, tests, datasheet plots (`requirements.txt`) |
| SKY130 (sky130A) under `$PDK_ROOT` | device models, Magic technology |

## 6. Tree

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file; `cap_dac.spice` is typed out by `gen_cap_dac.py`, which also writes the DAC's floorplan table |
| layout/ | the Magic scripts of the comparator, the vcm switch, the bit slices and the DAC, their shared drawing helpers, and the script that draws the pictures |
| rtl/, tb/ | controller, co-simulation wrapper, edge-case test, self-checking logic bench |
| model/ | real-number core model, its record testbench, the characteriser and its decks |
| signals/ | the synthetic ECG, the 15 kHz sine and the 10 kHz pulse train |
| flow/ | the controller's OpenROAD configuration, constraints and run script, and the gate-level power measurement |
| benches/ | ngspice decks, command benches, record generator, judges, crossing, mismatch and long-record configurations |
| signoff/ | configurations, the locked limits, pending list |
| tests/ | tests of the measurement code; cases/ holds the input records, faults/ the planted faults |
| doc/ | datasheet and its plots, design review, corner crossings, design notes |
