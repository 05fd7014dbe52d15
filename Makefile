PYTHON ?= python3
CONFIG := signoff/patvel.toml
CONFIGS := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))

# Targets that write into doc/ stop unless RUN names the run behind their figures,
# so a local run can't quietly replace a plot or table that names a CI run.
DOC_TARGETS := datasheet-plots runtimes linearity crossed crossed-residue layout-picture floorplan model-fault
ifneq ($(filter $(DOC_TARGETS),$(MAKECMDGOALS)),)
ifeq ($(strip $(RUN)),)
$(error $(filter $(DOC_TARGETS),$(MAKECMDGOALS)) writes into doc/ and needs RUN, the run its figures come from, e.g. make $(firstword $(filter $(DOC_TARGETS),$(MAKECMDGOALS))) RUN="CI run of commit 1234567")
endif
endif

.PHONY: all tables layout layout-cells floorplan layout-picture mim-unit test residue-tt encoder-bench flow signoff runtimes datasheet-plots linearity model-fault crossed crossed-residue clean

all: tables layout

# gm/ID and delay tables for sizing
tables:
	$(PYTHON) -m measure.gmid --out build/tables --jobs 3

# ota_core and ota_cmfb as GDS, for signoff/ota.toml and the extracted stage benches
# each drawn cell from its own script, then the check that cells/ota.spice carries this floorplan's wire loads
layout: layout-cells
	$(PYTHON) layout/floorplan.py --gds build/gds --check

layout-cells:
	$(PYTHON) layout/ota_core.py --out build/gds
	$(PYTHON) layout/ota_cmfb.py --out build/gds

# the OTA floorplan: its picture in doc/ and the wire loads of the parent nets in cells/ota.spice
floorplan: layout-cells
	$(PYTHON) layout/floorplan.py --gds build/gds --write-loads --picture doc/ota_floorplan.png --note "Drawn at $(RUN)."

# the picture in doc/, drawn by KLayout from the GDS above
layout-picture: layout
	klayout -zz -r layout/picture.py -rd gds="build/gds/ota_core.gds build/gds/ota_cmfb.gds" -rd out=doc/ota_layout.png
	@echo "layout-picture: doc/ota_layout.png drawn for $(RUN)"

# one Miller capacitor unit, extracted alone (note "Magic counts the MIM plate area twice")
mim-unit:
	$(PYTHON) layout/mim_unit/mim_unit.py --out build/mim_unit/gds
	signoff extract layout/mim_unit/mim_unit.toml mim_unit
	cat build/extracted/mim_unit.spice

test:
	$(PYTHON) -m pytest -q tests

# the whole stage at the typical corner, residue error printed last
residue-tt: layout
	signoff sim $(CONFIG) residue --corner tt --samples 0

# encoder bench and reset test, then the encoder through the OpenROAD flow
encoder-bench:
	mkdir -p build/encoder && cd build/encoder && ../../rtl/bench.sh

flow:
	mkdir -p build/flow && cd build/flow && ../../flow/run.sh

# every configuration in signoff/, one after the other as CI runs them
signoff: layout
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

# run times, plots and results table of one sign-off run (the last one by default)
RUN_FOLDER ?= build/signoff/patvel
runtimes:
	mkdir -p build
	$(PYTHON) -m measure.runtimes $(RUN_FOLDER)/spec --run "$(RUN)" > build/runtimes.rst
	mv build/runtimes.rst doc/runtimes.rst

# datasheet plots and its results table, drawn with matplotlib
datasheet-plots:
	$(PYTHON) -m measure.datasheet $(RUN_FOLDER) --out doc/plots --run "$(RUN)"
	$(PYTHON) -m measure.results $(RUN_FOLDER) --run "$(RUN)"

# INL and DNL of the model, too long for CI: 2^20 samples of a 1 kHz sine (1049 cycles,
# prime to the record) at 0.05 dB over full scale, so that both end codes fill.
# The model keeps its noise term (noise_uv of the parameter file), so the caption says so.
MODEL_PARAMETERS ?= $(RUN_FOLDER)/spec/model/tt/model_parameters.txt
LINEARITY_OUT ?= build/linearity
linearity:
	test -f $(MODEL_PARAMETERS) || { echo "linearity: no $(MODEL_PARAMETERS); run the model bench first"; exit 1; }
	mkdir -p $(LINEARITY_OUT) doc/plots
	iverilog -g2012 -o $(LINEARITY_OUT)/model.vvp model/patvel.sv model/patvel_tb.sv
	vvp -n $(LINEARITY_OUT)/model.vvp +model_params=$(abspath $(MODEL_PARAMETERS)) +samples=1048576 \
		+tone_cycles=1049 +amplitude=0.90519 +out=$(abspath $(LINEARITY_OUT))/codes.txt
	noise=$$(awk '$$1 == "noise_uv" { printf "%.1f", $$2 }' $(MODEL_PARAMETERS)); \
	test -n "$$noise" || { echo "linearity: $(MODEL_PARAMETERS) has no noise_uv"; exit 1; }; \
	$(PYTHON) -m measure.linearity $(LINEARITY_OUT)/codes.txt --bits 12 --input sine \
		--plot doc/plots/model_linearity.png \
		--note "Real-number model with the parameters of its tt block runs (extracted OTA core and CMFB, rest schematic), noise term on at $$noise uV rms. Run: $(RUN)." \
		> $(LINEARITY_OUT)/figures.txt || { cat $(LINEARITY_OUT)/figures.txt; exit 1; }
	cat $(LINEARITY_OUT)/figures.txt

# the model bench at tt on the stage and on a copy with a planted sub-ADC fault, once and outside CI
# The fault check reruns only the thresholds row, so this is the run that shows the model moving.
MODEL_FAULT := tests/faults/comparator_tap_copy.patch
MODEL_FAULT_OUT ?= build/model_fault
model-fault: layout
	rm -rf $(MODEL_FAULT_OUT)
	mkdir -p $(MODEL_FAULT_OUT)/copy/build
	tar -c --exclude=./build --exclude=./.git . | tar -x -C $(MODEL_FAULT_OUT)/copy
	cp -r build/gds $(MODEL_FAULT_OUT)/copy/build/
	patch -d $(MODEL_FAULT_OUT)/copy -p1 < $(MODEL_FAULT)
	signoff sim $(CONFIG) model --corner tt --samples 0 --out $(MODEL_FAULT_OUT)/clean & \
	  (cd $(MODEL_FAULT_OUT)/copy && signoff sim $(CONFIG) model --corner tt --samples 0 --out ../patched); \
	  patched=$$?; wait $$!; clean=$$?; test $$clean -eq 0 -a $$patched -eq 0 || echo "model-fault: a model run failed, see the table"
	$(PYTHON) -m measure.model_fault $(MODEL_FAULT_OUT)/clean/spec/model/tt/command.log \
		$(MODEL_FAULT_OUT)/patched/spec/model/tt/command.log --patch $(MODEL_FAULT) --run "$(RUN)" > build/model_fault.rst
	mv build/model_fault.rst doc/model_fault.rst

# crossed corners, once and outside CI; each writes its table into doc/
CROSSED := crossed/patvel_crossed.toml
CROSSED_CORNERS := ss_cold_1v89,ff_hot_1v71,ss_cold_rc_low,ff_hot_rc_high,sf_cold,sf_hot,fs_cold,fs_hot_rc_typical
CROSSED_BENCHES := tgate clocks thresholds loop gain_swing common_mode noise
JOBS ?= 2
CROSSED_OUT ?= build/crossed

crossed: layout
	mkdir -p build
	signoff sim $(CROSSED) $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 -j $(JOBS) \
		--out $(CROSSED_OUT) || echo "crossed: some rows missed or failed, see the table"
	$(PYTHON) -m measure.crossed $(CROSSED_OUT) --config $(CROSSED) --corners $(CROSSED_CORNERS) \
		--benches $(subst $() ,$(comma),$(CROSSED_BENCHES)) --run "$(RUN)" > build/crossed.rst
	mv build/crossed.rst doc/crossed_corners.rst

# the whole stage at the crossings, about five minutes a corner
crossed-residue: layout
	mkdir -p build
	signoff sim $(CROSSED) residue --corner $(CROSSED_CORNERS) --samples 0 -j $(JOBS) \
		--out $(CROSSED_OUT)_residue || echo "crossed: some rows missed or failed, see the table"
	$(PYTHON) -m measure.crossed $(CROSSED_OUT)_residue --config $(CROSSED) --corners $(CROSSED_CORNERS) \
		--benches residue --run "$(RUN)" --title "Crossed corners, residue" > build/crossed_residue.rst
	mv build/crossed_residue.rst doc/crossed_corners_residue.rst

comma := ,

clean:
	rm -rf build
