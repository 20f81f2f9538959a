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

$(BUILD)/rtl/modgen_cosim.vvp: rtl/modgen.sv rtl/modgen_cosim.sv rtl/modgen_profiles.svh
	mkdir -p $(dir $@)
	iverilog -g2012 -I rtl -o $@ -s modgen_cosim $(filter %.sv,$^)

$(BUILD)/rtl/modgen_smoke.vvp: rtl/modgen.sv tests/rtl/modgen_smoke.sv rtl/modgen_profiles.svh
	mkdir -p $(dir $@)
	iverilog -g2012 -I rtl -o $@ -s modgen_smoke $(filter %.sv,$^)

smoke: $(BUILD)/rtl/modgen_smoke.vvp
	vvp -n $< | tee $(BUILD)/rtl/smoke.log
	grep -q "^8 passed, 0 failed" $(BUILD)/rtl/smoke.log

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

# long supply run at 50 kHz, recorded beside the bench's short one (typical only)
SUPPLY_LONG_OUT ?= $(BUILD)/supply-long

.PHONY: supply-long
supply-long: deps rtl
	PORSPREAD_SUPPLY=long signoff sim signoff/porspread.toml supply --corner tt --out $(SUPPLY_LONG_OUT) -j 1

# one 50 kHz period of band B through the extracted core at tt, its band lines read from the edges (two to three and a half CPU hours)
BAND_LONG_OUT ?= $(BUILD)/band-long

.PHONY: band-long
band-long: deps rtl extracted
	signoff sim review/review.toml band_long --corner tt --out $(BAND_LONG_OUT) -j 1

# delay line drawn from the kit's PCells; the PNG in doc/ is made from this GDS
LINE_GDS := $(BUILD)/layout/delay_line.gds
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-png
layout: $(LINE_GDS)

$(LINE_GDS): layout/delay_line.py cells/delay_line.spice
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/delay_line.py -rd gds=$@

layout-png: $(LINE_GDS)
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r doc/layout_png.py -rd gds=$< -rd png=doc/delay_line.png

# Magic's extraction of the line with its fingers merged, the netlist that benches simulate
LINE_MERGED := $(BUILD)/layout/delay_line_merged.spice
LINE_MAGIC := $(BUILD)/layout/delay_line_magic

.PHONY: extracted
extracted: $(LINE_MERGED)

# Once the configuration names the merged netlist, signoff extract matches that netlist
# instead of writing Magic's, so Magic's is taken through a copy without the key.
$(LINE_MERGED): $(LINE_GDS) layout/merge_fingers.py signoff/delay_line.toml
	mkdir -p $(LINE_MAGIC)
	grep -v '^extracted' signoff/delay_line.toml > $(LINE_MAGIC).toml
	signoff extract $(LINE_MAGIC).toml delay_line --to $(LINE_MAGIC) --out $(LINE_MAGIC)/magic
	$(PYTHON) layout/merge_fingers.py $(LINE_MAGIC)/delay_line.spice $@
	signoff extract signoff/delay_line.toml delay_line --out $(LINE_MAGIC)/match

signoff typical: layout extracted

# seeded-noise check of the jitter bench's line formula at slow, 85 C, code 255 (about an hour of CPU)
.PHONY: jitter-calibration
jitter-calibration: deps
	$(PYTHON) benches/jitter_calibration.py $(BUILD)/jitter_calibration --jobs 2

# review runs outside CI, each recorded in doc/design_notes.rst
CROSSINGS := slow_cold_fast_passives,slow_cold_high,slow_hot,fast_hot_low,fast_hot_low_slow_passives
REVIEW := $(BUILD)/review

.PHONY: crossed review-element review-startup review-walk review-steps
crossed: deps rtl
	-signoff sim review/review.toml dac --corner $(CROSSINGS) --samples 0 --out $(REVIEW)/crossed_dac -j 5
	-signoff sim review/review.toml duty --corner $(CROSSINGS) --at code=0,255 --samples 0 --out $(REVIEW)/crossed_duty -j 5
	-signoff sim review/review.toml jitter --corner $(CROSSINGS) --at code=255 --out $(REVIEW)/crossed_jitter -j 5
	-signoff sim review/review.toml trim --corner $(CROSSINGS) --out $(REVIEW)/crossed_trim -j 5

review-element: deps
	signoff sim review/review.toml element --corner tt --samples 300 --out $(REVIEW)/element -j 4

review-startup: deps rtl
	signoff sim review/review.toml startup --corner tt --out $(REVIEW)/startup -j 1

review-walk: deps rtl
	signoff sim review/review.toml walk --corner tt --out $(REVIEW)/walk -j 1

# the walk on a 12.5 ps step, start values taken at that step
.PHONY: review-walk-fine
review-walk-fine: deps rtl
	signoff sim review/review.toml walk --corner tt --at step_ps=12.5 --out $(REVIEW)/walk_fine -j 1

review-steps: deps rtl
	signoff sim review/review.toml steps --corner tt --at window=0,1,2 --out $(REVIEW)/steps -j 3

# the same windows on a 12.5 ps step, start values taken at that step (about 25 CPU minutes a window)
.PHONY: review-steps-fine
review-steps-fine: deps rtl
	signoff sim review/review.toml steps --corner tt --at window=0,1,2 --at step_ps=12.5 --out $(REVIEW)/steps_fine -j 3

# the generator's testbench and reset test, and its OpenROAD flow, each once
.PHONY: logic flow
logic: deps
	signoff sim signoff/porspread.toml logic --corner tt --out $(BUILD)/logic -j 1

flow: deps
	signoff sim signoff/porspread.toml flow --corner tt --out $(BUILD)/flow -j 1

# datasheet plots and figure table from a finished `make test` (RUN names that run)
RUN ?= run of the working tree
.PHONY: plots
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r doc/requirements.txt
	$(PYTHON) doc/plots.py $(BUILD)/signoff/porspread/spec "$(RUN)"
	$(PYTHON) doc/results_table.py --rst $(BUILD)/signoff/porspread/report.json "$(RUN)" > doc/results.rst

# the model bench at three corners, then twenty modulation periods at each corner's parameters
.PHONY: model-long
model-long: deps rtl
	signoff sim signoff/porspread.toml model --corner tt,slow,fast --out $(BUILD)/model -j 3
	$(PYTHON) review/model_long.py $(BUILD)/model/spec/model/*/model.json | tee $(BUILD)/model/long.md

clean:
	rm -rf $(BUILD)

# profile tables designed against the model's corners (design/corners.json), written to
# rtl/modgen_profiles.svh; profiles-search tries more seeded starts to choose CHOSEN
.PHONY: profiles profiles-search profile-corners
profiles: deps
	$(PYTHON) design/profiles.py --jobs 4

profiles-search: deps
	$(PYTHON) design/profiles.py --jobs 4 --search 6

# design/corners.json from the model bench's records, e.g. after
# signoff sim signoff/porspread.toml model --corner tt,slow,fast --out $(BUILD)/model -j 3
PROFILE_RUNS ?= $(BUILD)/model/spec/model
PROFILE_SOURCE ?= the model bench at tt, slow and fast
profile-corners:
	$(PYTHON) design/corners.py $(PROFILE_RUNS) "$(PROFILE_SOURCE)"
