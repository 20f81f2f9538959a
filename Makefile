# porspread build and checks

PYTHON ?= python3
BUILD := build
CONFIGS := $(wildcard signoff/*.toml)
RUN_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps rtl smoke pytest test signoff typical clean

all: rtl

# Python packages the measurement code imports (numpy, pytest)
deps: $(BUILD)/deps.stamp

$(BUILD)/deps.stamp: requirements.txt
	mkdir -p $(dir $@)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# generator for ngspice's d_cosim
rtl: $(BUILD)/rtl/modgen_cosim.vvp

$(BUILD)/rtl/modgen_cosim.vvp: rtl/modgen.sv rtl/modgen_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s modgen_cosim $^

$(BUILD)/rtl/modgen_smoke.vvp: rtl/modgen.sv tests/rtl/modgen_smoke.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s modgen_smoke $^

smoke: $(BUILD)/rtl/modgen_smoke.vvp
	vvp -n $< | tee $(BUILD)/rtl/smoke.log
	grep -q "^4 passed, 0 failed" $(BUILD)/rtl/smoke.log

pytest: deps
	$(PYTHON) -m pytest -q tests

# the macro at typical: trim, ramp, duty and supply benches
typical: deps rtl
	for bench in trim ramp duty supply; do \
		signoff sim signoff/porspread.toml $$bench --corner tt || exit 1; \
	done

signoff: deps rtl
	for config in $(RUN_CONFIGS); do signoff run $$config || exit 1; done

test: pytest smoke signoff
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
