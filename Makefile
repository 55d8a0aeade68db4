# --------------------------------------------------------------------------
# Makefile    Build, test and sign off the Cietrak ADC
# --------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RTL     := rtl/cietrak_ctrl.sv rtl/cietrak_cosim.sv
RECORDS := adc_function adc_fast adc_slow adc_idle

.PHONY: all rtl stimulus generated test test-python test-rtl signoff crossings clean

all: rtl stimulus generated

# ---- Controller -------------------------------------------------------------

rtl: build/rtl/cietrak_cosim.vvp build/rtl/ctrl_edge_tb.vvp

build/rtl/cietrak_cosim.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s cietrak_cosim -o $@ $(RTL)

build/rtl/ctrl_edge_tb.vvp: tb/ctrl_edge_tb.sv rtl/cietrak_ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# ---- Bench records ----------------------------------------------------------

stimulus: $(RECORDS:%=build/stimulus/%.inc)

$(RECORDS:%=build/stimulus/%.inc) &: benches/stimulus.py
	$(PYTHON) benches/stimulus.py build/stimulus

# ---- Generated netlists -----------------------------------------------------
# The committed array must be what its generator types out.

generated: build/generated/cap_dac.spice
	cmp build/generated/cap_dac.spice spice/cap_dac.spice

build/generated/cap_dac.spice: spice/gen_cap_dac.py
	mkdir -p $(@D)
	$(PYTHON) spice/gen_cap_dac.py $@

# ---- Tests ------------------------------------------------------------------

test: test-rtl test-python

test-rtl: build/rtl/ctrl_edge_tb.vvp
	vvp -n build/rtl/ctrl_edge_tb.vvp | tee build/rtl/ctrl_edge.log
	grep -Eq '^[0-9]+ passed, 0 failed$$' build/rtl/ctrl_edge.log

test-python:
	$(PYTHON) -m pytest -q tests

# ---- Sign-off ---------------------------------------------------------------

signoff: all
	@for config in $(CONFIGS); do \
	    echo "== $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

# ---- Corner crossings ---------------------------------------------------------
# Each block's shortest bench once at ss at 85 C and at ff at 1.62 V and 85 C,
# and the 32 kS/s record at ff, 1.62 V, 85 C, where one top plate sits near
# VDD for eight bit cycles. Results are recorded in "Cietrak corner crossings".

CROSSING_BENCHES := comparator_speed switch_check driver_settling
CROSSING_RUN      = $(SIGNOFF) sim signoff/cietrak.toml

crossings: all
	mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	    $(CROSSING_RUN) $$bench --corner ss_cold --at temp=85 \
	        --out build/crossings/$$bench.ss_hot | tee build/crossings/$$bench.ss_hot.log; \
	    $(CROSSING_RUN) $$bench --corner ff_hot --at vdd=1.62 \
	        --out build/crossings/$$bench.ff_low | tee build/crossings/$$bench.ff_low.log; \
	done
	$(CROSSING_RUN) adc_slow --corner ff_hot --at vdd=1.62 \
	    --out build/crossings/adc_slow.ff_low | tee build/crossings/adc_slow.ff_low.log

clean:
	rm -rf build
