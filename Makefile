# --------------------------------------------------------------------------
# Makefile    Build, test and sign off the Cietrak ADC
# --------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RTL     := rtl/cietrak_ctrl.sv rtl/cietrak_cosim.sv
RECORDS := adc_function adc_second adc_fast adc_slow adc_idle adc_ecg adc_reset adc_powerup

.PHONY: all setup rtl model stimulus generated test test-python test-rtl signoff crossings \
        mismatch model-density plots clean

all: setup rtl model stimulus generated layout

# ---- Python packages --------------------------------------------------------
# Installed into the interpreter that the benches' post scripts run, so a
# fresh clone needs nothing but the two make commands.

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	mkdir -p $(@D)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# ---- Controller -------------------------------------------------------------

rtl: build/rtl/cietrak_cosim.vvp build/rtl/ctrl_edge_tb.vvp

build/rtl/cietrak_cosim.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s cietrak_cosim -o $@ $(RTL)

build/rtl/ctrl_edge_tb.vvp: tb/ctrl_edge_tb.sv rtl/cietrak_ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# ---- Core model -------------------------------------------------------------
# Each model bench compiles its own copy; this build only shows early that the
# model, its testbench and the logic bench elaborate.

MODEL := model/cietrak_core_model.sv model/model_tb.sv

model: build/model/model_tb.vvp build/model/logic_bench.vvp

build/model/model_tb.vvp: rtl/cietrak_ctrl.sv $(MODEL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s model_tb -o $@ $^

build/model/logic_bench.vvp: tb/logic_bench.sv rtl/cietrak_ctrl.sv model/cietrak_core_model.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s logic_bench -o $@ $^

# ---- Bench records ----------------------------------------------------------

stimulus: $(RECORDS:%=build/stimulus/%.inc)

$(RECORDS:%=build/stimulus/%.inc) &: benches/stimulus.py signals/record.py tests/cases/ecg_60bpm.txt
	$(PYTHON) benches/stimulus.py build/stimulus

# ---- Generated netlists -----------------------------------------------------
# The committed array must be what its generator types out.

generated: build/generated/cap_dac.spice
	cmp build/generated/cap_dac.spice spice/cap_dac.spice

build/generated/cap_dac.spice: spice/gen_cap_dac.py
	mkdir -p $(@D)
	$(PYTHON) spice/gen_cap_dac.py $@

# ---- Tests ------------------------------------------------------------------

test: setup test-rtl test-python

test-rtl: build/rtl/ctrl_edge_tb.vvp
	vvp -n build/rtl/ctrl_edge_tb.vvp | tee build/rtl/ctrl_edge.log
	grep -Eq '^[0-9]+ passed, 0 failed$$' build/rtl/ctrl_edge.log

test-python: setup build/rtl/cietrak_cosim.vvp
	$(PYTHON) -m pytest -q tests

# ---- Sign-off ---------------------------------------------------------------
# Every configuration runs side by side, each into its own log, and every log
# is printed whole once all have ended.

SIGNOFF_LOGS := $(CONFIGS:signoff/%.toml=build/signoff-logs/%.log)

signoff: all
	@rm -f $(SIGNOFF_LOGS)
	@$(MAKE) --no-print-directory -k -j $(words $(CONFIGS)) $(SIGNOFF_LOGS); \
	    status=$$?; \
	    for log in $(SIGNOFF_LOGS); do echo "== $$log"; cat $$log; done; \
	    exit $$status

$(SIGNOFF_LOGS): build/signoff-logs/%.log:
	mkdir -p $(@D)
	$(SIGNOFF) run signoff/$*.toml > $@ 2>&1 || { echo "signoff run signoff/$*.toml failed" >> $@; exit 1; }

# ---- Corner crossings ---------------------------------------------------------
# Each block's shortest bench and the 32 kS/s record, once at each crossing of
# benches/crossings.toml, outside CI; `make -j4 crossings` runs them side by
# side. Every crossing runs to its end whatever another gave, each into its
# own log, and the target fails if any run failed. Results are recorded in
# "Cietrak corner crossings".

CROSSING_CORNERS := ss_hot ff_low ss_cold_rc_low ff_hot_rc_high
CROSSING_BENCHES := comparator_speed switch_check vcm_switch_check sample_check driver_settling \
                    cap_dac_match adc_slow
CROSSING_LOGS    := $(foreach corner,$(CROSSING_CORNERS),\
                      $(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench).$(corner).log))

crossings: all
	@rm -f $(CROSSING_LOGS)
	@$(MAKE) --no-print-directory -k $(CROSSING_LOGS); \
	    status=$$?; \
	    for log in $(CROSSING_LOGS); do echo "== $$log"; cat $$log; done; \
	    exit $$status

$(CROSSING_LOGS): build/crossings/%.log:
	mkdir -p $(@D)
	$(SIGNOFF) sim -j 1 benches/crossings.toml $(word 1,$(subst ., ,$*)) \
	    --corner $(word 2,$(subst ., ,$*)) --out build/crossings/$* > $@.part 2>&1; \
	    status=$$?; mv $@.part $@; exit $$status

# ---- Whole ADC under mismatch ---------------------------------------------------
# adc_fast at typical with seeds 1 to 3, outside CI. Like a crossing, a run with
# a row that is not measured keeps its log and fails. Recorded in "Cietrak
# corner crossings".

mismatch: all
	mkdir -p build/mismatch
	$(SIGNOFF) sim benches/mismatch.toml adc_fast --corner tt --samples 3 \
	    --out build/mismatch/adc_fast > build/mismatch/adc_fast.log 2>&1; \
	    status=$$?; cat build/mismatch/adc_fast.log; exit $$status

# ---- Model code density ---------------------------------------------------------
# DNL and INL of the core model from a ramp of 16 samples a code, at typical,
# outside CI. The log sits outside the run folder, which signoff empties first.

model-density: all
	mkdir -p build
	$(SIGNOFF) sim benches/model_long.toml model_density --corner tt \
	    --out build/model-density > build/model-density.log 2>&1; \
	    status=$$?; cat build/model-density.log; exit $$status

# ---- Datasheet plots ------------------------------------------------------------
# From the folders of the last `make signoff`.

plots:
	$(PYTHON) doc/plots.py build/signoff/cietrak/spec doc

# ---- Layouts -------------------------------------------------------------------
# The scripts always run: they take seconds, and a planted fault must see its
# own edit of a script. A script that stops early writes no GDS. The DAC's
# script draws the floorplan table that its netlist's generator writes.
# `make layout-CELL` builds one cell, as a planted layout fault does.

MAGIC_RC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE   ?= python3
LAYOUT_CELLS := comparator vcm_switch bit_slices cap_dac

.PHONY: layout layout-png $(LAYOUT_CELLS:%=layout-%)

layout: $(LAYOUT_CELLS:%=layout-%)

.PHONY: cap_dac-plan

layout-cap_dac: cap_dac-plan

cap_dac-plan:
	mkdir -p build/layout
	rm -f build/layout/cap_dac_plan.tcl
	$(PYTHON) spice/gen_cap_dac.py --plan build/layout/cap_dac_plan.tcl

$(LAYOUT_CELLS:%=layout-%): layout-%:
	mkdir -p build/layout
	rm -f build/layout/$*.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$*.tcl \
	    < /dev/null > build/layout/$*.log 2>&1
	test -s build/layout/$*.gds || { cat build/layout/$*.log; exit 1; }

layout-png: layout
	$(PYTHON_EXE) layout/layout_png.py build/layout/comparator.gds doc/comparator_layout.png 520 1000
	$(PYTHON_EXE) layout/layout_png.py build/layout/cap_dac.gds doc/cap_dac_layout.png 900 700
	$(PYTHON_EXE) layout/layout_png.py build/layout/vcm_switch.gds doc/vcm_switch_layout.png 920 500
	$(PYTHON_EXE) layout/layout_png.py build/layout/bit_slices.gds doc/bit_slices_layout.png 1200 450

clean:
	rm -rf build
