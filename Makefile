IVERILOG ?= iverilog
BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python

# Post scripts of the benches call python3, which must be the one with numpy.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

RTL := rtl/encoder.sv rtl/encoder_cosim.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl venv gds merged picture test signoff check ramp supply-rails crossings plots model-step clean

all: rtl venv

# COSIMULATION IMAGE
rtl: $(BUILD)/encoder.vvp

$(BUILD)/encoder.vvp: $(RTL) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s encoder_cosim -o $@ $(RTL)

$(BUILD):
	mkdir -p $@

# PYTHON ENVIRONMENT
venv: $(VENV)/done

$(VENV)/done: requirements.txt | $(BUILD)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# SLICE LAYOUT
# The GDS is built from layout/slice.py and never committed.
KLAYOUT ?= klayout
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
SLICE_GDS := $(BUILD)/gds/slice.gds

gds: $(SLICE_GDS)

$(SLICE_GDS): layout/slice.py cells/slice.spice cells/preamp.spice cells/latch.spice
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/slice.py -rd out=$@

# Capacitance of each mirrored net pair of the latches and preamps, from a fresh extraction
.PHONY: balance

balance: $(SLICE_GDS)
	signoff extract signoff/slice.toml slice
	python3 layout/balance.py $(BUILD)/extracted/slice.spice

# The converter benches simulate the drawn slice: signoff's extraction with the
# parallel fingers of each device merged and every capacitor kept.
MERGED_SLICE := $(BUILD)/merged/slice.spice

merged: $(MERGED_SLICE)

$(MERGED_SLICE): $(SLICE_GDS) cells/slice.spice cells/preamp.spice cells/latch.spice layout/merge_fingers.py
	@mkdir -p $(@D)
	signoff extract signoff/slice.toml slice
	python3 layout/merge_fingers.py $(BUILD)/extracted/slice.spice $@

# The picture is committed, so it is remade only on request.
picture: $(SLICE_GDS)
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/picture.py -rd gds=$(SLICE_GDS) -rd out=doc/slice_layout.png

# TESTS
test: rtl venv
	$(PYTHON) -m pytest

# SIGN-OFF
# Every configuration in signoff/ runs whole, and any FAIL or ERROR fails the target.
signoff: rtl venv gds merged
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

# RAMP AT TYPICAL
# Both segments with the quiet and the in-phase pass. fclk and passes are given so
# that the 100 MS/s row does not add runs of its own.
RAMP_AT := --at fclk=80e6 --at segment=1,2

ramp: rtl venv merged
	signoff sim signoff/lahflash6.toml ramp --corner typ_1p20V_27C $(RAMP_AT) --at passes=2

# SUPPLY NOISE ON EACH RAIL ALONE
# Both segments with all four passes, about twice the ramp, so tb/rails.toml
# doubles the bench's time limit. Results go in doc/design_notes.rst.
CORNER ?= typ_1p20V_27C

supply-rails: rtl venv merged
	signoff sim tb/rails.toml ramp --corner $(CORNER) $(RAMP_AT) --at passes=4 --out build/signoff/supply_rails_$(CORNER)

# CROSSINGS
# Each block's shortest bench at the corners that the three sign-off corners
# leave out. tb/crossings.toml adds those corners to the sign-off configuration
# and lies outside signoff/, so CI never runs it. Results go in doc/design_notes.rst.
CROSSING_CORNERS := slow_1p08V_85C slow_1p32V_m40C fast_1p08V_85C slow_bcs_1p08V_m40C fast_wcs_1p32V_85C
CROSSING_BENCHES := ladder preamp latch loop startup clockgen
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),$(bench)@$(corner)))

CROSSING_TARGETS := $(addprefix crossing-,$(CROSSING_RUNS))

.PHONY: $(CROSSING_TARGETS)

# make -k -j 2 crossings runs them all, two at a time, each with its own folder and log.
crossings: $(CROSSING_TARGETS)

$(CROSSING_TARGETS): crossing-%: merged
	@mkdir -p $(BUILD)/signoff/crossings
	@echo "crossing run $*"
	@signoff sim tb/crossings.toml $(firstword $(subst @, ,$*)) --corner $(lastword $(subst @, ,$*)) -j 1 \
		--out $(BUILD)/signoff/crossings/$(subst @,-,$*) > $(BUILD)/signoff/crossings/$(subst @,-,$*).log 2>&1; \
		status=$$?; cat $(BUILD)/signoff/crossings/$(subst @,-,$*).log; exit $$status

# MODEL AGAINST THE STEP BENCH
# Each corner's step bench and the model's block runs without mismatch, each run
# once into its own folder, then the model converts the step bench's own input and
# its codes are compared with the transistor codes. Outside CI; results go in
# doc/design_notes.rst.
MODEL_STEP_CORNERS ?= typ_1p20V_27C slow_1p08V_m40C fast_1p32V_85C
STEP_TIMES := 106.05e-9,206.05e-9,306.05e-9,406.05e-9

model-step: rtl venv merged
	@status=0; for corner in $(MODEL_STEP_CORNERS); do \
		step=$(BUILD)/signoff/model_step_$$corner; parameters=$(BUILD)/signoff/model_step_parameters_$$corner; \
		[ -f $$step/spec/step/$$corner/step.txt ] || signoff sim signoff/lahflash6.toml step --corner $$corner -j 1 --out $$step || status=1; \
		[ -f $$parameters/spec/model/$$corner/model_parameters.json ] || \
			signoff sim signoff/lahflash6.toml model --corner $$corner --samples 0 -j 1 --out $$parameters || status=1; \
		echo "model against the step bench at $$corner"; \
		$(PYTHON) -m lahflash6.model_step $$step/spec/step/$$corner/step.txt --steps $(STEP_TIMES) \
			--parameters $$parameters/spec/model/$$corner/model_parameters.json || status=1; \
	done; exit $$status

# ENCODER LOGIC AND FLOW
# The flow works in build/flow, and the image of doc/ is drawn from that run's layout.
FLOW_RESULTS := $(BUILD)/flow/results/ihp-sg13g2/encoder/base

.PHONY: logic-bench encoder-flow encoder-image

logic-bench: venv
	$(PYTHON) -m lahflash6.logic --work $(BUILD)/logic

encoder-flow: venv
	$(PYTHON) -m lahflash6.flow --work $(BUILD)/flow

encoder-image: encoder-flow
	klayout -zz -r flow/routed_image.py -rd gds=$(FLOW_RESULTS)/6_final.gds \
		-rd layers=$(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyp -rd image=doc/encoder_routed.png -rd size=600

# DATASHEET PLOTS
# Three PNGs of doc/datasheet.rst from one sign-off run, committed and remade only on request
RUN ?= $(BUILD)/signoff/lahflash6
PLOT_CORNER ?= typ_1p20V_27C
PLOT_LABEL ?=

plots: venv
	$(PYTHON) -m lahflash6.plots --run $(RUN) --corner $(PLOT_CORNER) --out doc $(if $(PLOT_LABEL),--label "$(PLOT_LABEL)")

clean:
	rm -rf $(BUILD)
