# nitfir2 build, benches and tests

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/nitfir2.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STIMULUS := build/stimulus
LAYOUT := build/layout
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# Start of P1 of DAC period 0, from the record timing of the benches
FIRST_P1 := $(shell sed -n 's/^\.param first_p1=\([0-9.e-]*\).*/\1/p' bench/record.spice)
PERIODS := 72

.PHONY: all build stimuli layout layout-picture multitone thd taps ota_loop startup flow test crossings offset-estimate clean
.PHONY: model-figures model-spectrum model-thd-levels model-mismatch model-records datasheet-plots

all: multitone

include rtl/logic.mk

build: logic stimuli layout

stimuli: $(STIMULUS)/multitone.spice $(STIMULUS)/thd.spice $(STIMULUS)/taps.spice

$(STIMULUS)/multitone.spice $(STIMULUS)/thd.spice: $(STIMULUS)/%.spice: measure/stimulus.py measure/spectra.py tools/coefficients.txt bench/record.spice
	$(PYTHON) measure/stimulus.py $* $(STIMULUS) --first-p1 $(FIRST_P1) --periods $(PERIODS)

$(STIMULUS)/taps.spice: measure/stimulus.py bench/record.spice
	$(PYTHON) measure/stimulus.py taps $(STIMULUS) --first-p1 $(FIRST_P1) --periods 8

# The drawn OTA, placed from the kit's PCells
layout: $(LAYOUT)/ota.gds

$(LAYOUT)/ota.gds: layout/ota.py layout/pcells.py
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	$(PYTHON) layout/ota.py $@

# Magic's extraction of the OTA with its parallel fingers merged, which every bench simulates
layout: $(LAYOUT)/ota_extracted.spice

$(LAYOUT)/ota_extracted.spice: $(LAYOUT)/ota.gds layout/merge_fingers.py layout/magic.toml spice/ota.spice
	$(SIGNOFF) extract layout/magic.toml ota
	$(PYTHON) layout/merge_fingers.py build/extracted/ota.spice $@

# The picture of the layout in doc/, which is committed
layout-picture: $(LAYOUT)/ota.gds layout/plot.py
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/plot.py -rd gds=$< -rd out=doc/ota_layout.png -rd width=520

# One bench at the typical corner, with its figures
multitone thd taps ota_loop startup: build
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt --samples 0

# The logic through the kit's stock OpenROAD flow to detailed routing, timed at the
# slow and fast corners. It works in build/flow, or in the run folder under signoff.
flow: $(LOGIC_DIR)/nitfir2_logic.json
	$(PYTHON) flow/run.py --rtl $<

# What CI runs: the project's tests and every configuration signed off, side by side. The tests
# take about a minute in temporary folders, so they run beside the sign-off runs rather than
# ahead of them. The drawn OTA's configuration takes two cores beside the whole filter's eight.
# Each log is printed whole once all have ended.
test: build
	rm -rf build/ci && mkdir -p build/ci
	{ $(PYTHON) -m pytest -q tests > build/ci/tests.log 2>&1; echo $$? > build/ci/tests.status; } & \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cores=$$([ $$config = $(CONFIG) ] && nproc || echo 2); \
	  { $(SIGNOFF) run $$config -j $$cores > build/ci/$$name.log 2>&1; echo $$? > build/ci/$$name.status; } & \
	done; wait
	status=0; echo "== pytest tests"; cat build/ci/tests.log; [ "$$(cat build/ci/tests.status)" = 0 ] || status=1; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); echo "== signoff run $$config"; cat build/ci/$$name.log; \
	  [ "$$(cat build/ci/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

# Each block's shortest bench at the crossings of the specification's ranges, and the multitone
# bench with the DAC update 3 and 5 ns after DACCLK at the slow corners, outside CI. Both runs
# go on where a row misses, and the target fails at the end if either did.
CROSSINGS := crossings/crossings.toml
CROSSING_CORNERS := ff_hot_low,ff_hot_low_wcs,ss_cold_bcs,ff_cold_wcs

crossings: build
	mkdir -p build/crossings
	status=0; \
	$(SIGNOFF) sim $(CROSSINGS) ota_loop cmref_loop logic_phases startup \
	  --corner $(CROSSING_CORNERS) --samples 0 -j 4 --out build/crossings/corners \
	  > build/crossings/corners.log 2>&1 || status=1; \
	$(SIGNOFF) sim $(CROSSINGS) taps --at tap=3 --corner $(CROSSING_CORNERS) --samples 0 -j 4 \
	  --out build/crossings/taps > build/crossings/taps.log 2>&1 || status=1; \
	$(SIGNOFF) sim $(CROSSINGS) multitone multitone_dac_late --corner ss_cold,ss_hot --samples 0 -j 4 \
	  --out build/crossings/dac > build/crossings/dac.log 2>&1 || status=1; \
	cat build/crossings/corners/spec/table.md build/crossings/taps/spec/table.md build/crossings/dac/spec/table.md; \
	exit $$status

# 3-sigma estimate of the offset tone from the OTA's device mismatch, outside CI
offset-estimate:
	$(PYTHON) tools/offset/estimate.py --samples 200 --group-samples 60

# The Python model's figures at one corner, and its long records outside CI, which replace their
# own sections of doc/model_records.md. PARAMETERS is the parameter set of one corner, by default
# the one that the model bench's block runs make at tt.
MODEL_RECORDS := doc/model_records.md
MODEL_RUN := build/model
PARAMETERS ?= $(MODEL_RUN)/spec/model/tt/blocks/parameters.json

$(MODEL_RUN)/spec/model/tt/blocks/parameters.json: build
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 -j 1 --out $(MODEL_RUN)

model-figures: $(PARAMETERS) $(STIMULUS)/multitone.spice $(STIMULUS)/thd.spice
	$(PYTHON) model/nitfir2_model.py $(PARAMETERS)

model-spectrum model-thd-levels model-mismatch: model-%: $(PARAMETERS) $(STIMULUS)/multitone.spice $(STIMULUS)/thd.spice
	$(PYTHON) model/records.py $* $(PARAMETERS) --out $(MODEL_RECORDS) --command "make $@ PARAMETERS=$(PARAMETERS)"

model-records: model-spectrum model-thd-levels model-mismatch

# The datasheet's plots in doc/datasheet/, which are committed, from the run folders of a sign-off
# run of nitfir2 (by default the last one, which `make test` leaves in build/signoff/nitfir2)
SIGNOFF_RUN ?= build/signoff/nitfir2

datasheet-plots: stimuli
	$(PYTHON) tools/datasheet_plots.py --run $(SIGNOFF_RUN) --stimulus $(STIMULUS) --out doc/datasheet

clean:
	rm -rf build
