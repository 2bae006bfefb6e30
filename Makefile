# Lervane build

BUILD := build
RTL := rtl/trim_sar.sv rtl/trim_cosim.sv
COSIM := $(BUILD)/trim_cosim.so
VENV := $(BUILD)/venv
CORNERS := tt ss_hot ss_cold ff_cold
BLOCKS := bias_mirrors diff_pair second_stage feedback_array trim_ladder strongarm_latch input_short level_up level_down chopper_in chopper_load chop_clock
LAYOUTS := $(BLOCKS:%=$(BUILD)/layout/%.gds)
MACRO := $(BUILD)/layout/front_end.gds
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

CROSSINGS := ss_cold_hv ff_hot_lv ss_fast_passives ff_slow_passives sf_hot_lv fs_cold_hv ff_hot_hv
CROSSING_BENCHES := closed_loop loop_gain cm_window linearity supply cmrr latch ladder_transfer function noise powerdown

.PHONY: all clean test function trim ladder imbalance signoff layout lef picture crossings plots flow model-records forced-offset sleep-with-iref

all: $(COSIM) layout lef $(VENV)/bin/pytest

# Build the trim logic for d_cosim. vlnggen names its library after the
# first source that ends in .v, so the wrapper is given to it through a
# link of that name. Verilator reads every file as SystemVerilog.
$(COSIM): $(RTL)
	rm -rf $(BUILD)/trim_cosim_obj_dir $(BUILD)/trim_cosim.v $@
	mkdir -p $(BUILD)
	ln -s $(CURDIR)/rtl/trim_cosim.sv $(BUILD)/trim_cosim.v
	cd $(BUILD) && ngspice -b vlnggen -- --top-module trim_cosim $(CURDIR)/rtl/trim_sar.sv trim_cosim.v
	test -f $@

# Draw every block from the kit's PCells, then the front end that places them
layout: $(LAYOUTS) $(MACRO)

$(MACRO): $(LAYOUTS)

# the latch, the level shifters and the chopper clock share the two-row drawing of layout/channel.py
$(BUILD)/layout/strongarm_latch.gds $(BUILD)/layout/level_up.gds $(BUILD)/layout/level_down.gds $(BUILD)/layout/chop_clock.gds: layout/channel.py

# The kit's PCell library writes preprocessed modules into the temporary folder under fixed
# names, so two KLayout runs that share it can delete each other's files. Give each block its own.
$(BUILD)/layout/%.gds: layout/%.py layout/kit.py
	rm -rf $@ $(BUILD)/layout/$*.tmp
	mkdir -p $(BUILD)/layout/$*.tmp
	TMPDIR=$(BUILD)/layout/$*.tmp LAYOUT_DIR=$(BUILD)/layout $(KLAYOUT) -r layout/$*.py
	test -f $@

# Write the front end's abstract from its GDS, read as drawn, with every pin's direction and use
# Magic runs in the macro's own temporary folder, which takes whatever it leaves behind.
lef: $(BUILD)/layout/front_end.lef

$(BUILD)/layout/front_end.lef: $(MACRO) layout/front_end_lef.tcl
	rm -f $@
	mkdir -p $(BUILD)/layout/front_end.tmp
	cd $(BUILD)/layout/front_end.tmp && MACRO_GDS=$(CURDIR)/$< MACRO_LEF=$(CURDIR)/$@ \
		$(MAGIC) $(CURDIR)/layout/front_end_lef.tcl > lef.log 2>&1 || { tail -n 5 lef.log; exit 1; }
	grep -q '^MACRO front_end' $@

# Draw the front end with each block named
picture: doc/layout.png

doc/layout.png: layout/picture.py $(MACRO)
	mkdir -p $(BUILD)/layout/picture.tmp
	TMPDIR=$(BUILD)/layout/picture.tmp $(KLAYOUT) -r layout/picture.py -rd gds_dir=$(BUILD)/layout -rd picture=$@

# Set up tools and the Python environment
$(VENV)/bin/pytest: tools/install.sh tools/requirements.txt
	tools/install.sh $(VENV)

# Run the project's own tests
test: $(VENV)/bin/pytest $(COSIM)
	$(VENV)/bin/python -m pytest -v tests

# Trim and amplify with the whole circuit at tt
function: $(COSIM) $(LAYOUTS) $(MACRO)
	signoff sim signoff/lervane.toml function --corner tt

trim: $(COSIM) $(LAYOUTS) $(MACRO)
	signoff sim signoff/lervane.toml trim --corner tt --samples 0

# Step the trim ladder through all 128 settings at every corner
ladder: $(LAYOUTS)
	for corner in $(CORNERS); do \
		signoff sim signoff/lervane.toml ladder_transfer --corner $$corner --out build/ladder/$$corner || exit 1; \
	done

# Trim with balanced and unbalanced bridges at every corner
imbalance: $(COSIM) $(LAYOUTS) $(MACRO)
	for corner in $(CORNERS); do \
		signoff sim signoff/lervane.toml trim --corner $$corner --samples 0 --at vd_zero=0,10m --out build/imbalance/$$corner || exit 1; \
	done

# Run each block's shortest benches at the crossing corners, failures kept in the logs
crossings: $(CROSSINGS:%=$(BUILD)/crossings/%.done)

$(BUILD)/crossings/%.done: $(COSIM) $(LAYOUTS) $(MACRO)
	mkdir -p $(BUILD)/crossings/$*
	for bench in $(CROSSING_BENCHES); do \
		echo "crossings: $$bench at $*"; \
		signoff sim records/crossings.toml $$bench --corner $* --samples 0 --out $(BUILD)/crossings/$*/$$bench \
			> $(BUILD)/crossings/$*/$$bench.log 2>&1 || echo "crossings: $$bench at $* failed"; \
	done
	touch $@

# Sleep at every corner with IREF's source left on, as the whole system draws it
# IREF's 5 uA is counted here, so the sleep row is missed on purpose and signoff sim exits
# non-zero. The run passes when that miss is its only one and every corner printed.
sleep-with-iref: $(COSIM) $(LAYOUTS) $(MACRO)
	mkdir -p $(BUILD)
	signoff sim signoff/lervane.toml powerdown --corner $(subst $(space),$(comma),$(CORNERS)) --at iref_asleep=5u \
		--out $(BUILD)/sleep_with_iref > $(BUILD)/sleep_with_iref.log 2>&1 || true
	cat $(BUILD)/sleep_with_iref.log
	test $$(grep -c '^powerdown ' $(BUILD)/sleep_with_iref.log) -eq $(words $(CORNERS))
	test $$(grep -c '^row .*, missed' $(BUILD)/sleep_with_iref.log) -eq 1
	grep -q '^row sleep_current, missed' $(BUILD)/sleep_with_iref.log

# Draw the datasheet's curves from signoff sim runs
plots: $(VENV)/bin/pytest $(COSIM) $(LAYOUTS) $(MACRO)
	$(VENV)/bin/python doc/plots.py

# Put the trim logic through the stock flow and time it at both corners
flow:
	flow/run.sh

# Fit the model at tt, ss_hot and ss_cold, then record its drift after a trim at 27 C, its noise
# spectra, and the pair's gain at the edges of the common-mode window at ss_cold
MODEL_RECORDS := $(BUILD)/model-records
MODEL_RECORD := $(VENV)/bin/python -m model.lervane
WINDOW_LEVELS := 1.02,1.5,1.89

model-records: $(VENV)/bin/pytest $(LAYOUTS) $(MACRO)
	signoff sim signoff/lervane.toml model --corner tt --out $(MODEL_RECORDS)/fit-tt
	signoff sim signoff/lervane.toml model --corner ss_hot --out $(MODEL_RECORDS)/fit-ss_hot
	signoff sim signoff/lervane.toml model --corner ss_cold --out $(MODEL_RECORDS)/fit-ss_cold
	$(MODEL_RECORD) drift --fit $(MODEL_RECORDS)/fit-tt/spec/model/tt/fit.json --out $(MODEL_RECORDS)/drift-tt > $(MODEL_RECORDS)/drift-tt.txt
	cat $(MODEL_RECORDS)/drift-tt.txt
	$(MODEL_RECORD) spectrum --fit $(MODEL_RECORDS)/fit-tt/spec/model/tt/fit.json --out $(MODEL_RECORDS)/spectrum-tt > $(MODEL_RECORDS)/spectrum-tt.txt
	cat $(MODEL_RECORDS)/spectrum-tt.txt
	$(MODEL_RECORD) spectrum --fit $(MODEL_RECORDS)/fit-ss_hot/spec/model/ss_hot/fit.json --out $(MODEL_RECORDS)/spectrum-ss_hot > $(MODEL_RECORDS)/spectrum-ss_hot.txt
	cat $(MODEL_RECORDS)/spectrum-ss_hot.txt
	$(MODEL_RECORD) common-mode --fit $(MODEL_RECORDS)/fit-ss_cold/spec/model/ss_cold/fit.json --levels $(WINDOW_LEVELS) \
		--out $(MODEL_RECORDS)/common-mode-ss_cold > $(MODEL_RECORDS)/common-mode-ss_cold.txt
	cat $(MODEL_RECORDS)/common-mode-ss_cold.txt

# Trim with an offset forced near both ends of the ladder at every corner, beside the model
FORCED_MV := 15 14 -14 -15
comma := ,
empty :=
space := $(empty) $(empty)

forced-offset: $(VENV)/bin/pytest $(COSIM) $(LAYOUTS) $(MACRO)
	for corner in $(CORNERS); do \
		signoff sim records/forced_offset.toml forced_offset --corner $$corner --samples 0 \
			--at vos=$(subst $(space),$(comma),$(FORCED_MV:%=%m)) --out $(BUILD)/forced-offset/$$corner || exit 1; \
		signoff sim signoff/lervane.toml model --corner $$corner --out $(BUILD)/forced-offset/$$corner/model || exit 1; \
		for offset in $(FORCED_MV); do \
			echo "model: residue at $$corner, forced $$offset mV"; \
			$(MODEL_RECORD) residue --offset-mv $$offset \
				--fit $(BUILD)/forced-offset/$$corner/model/spec/model/$$corner/fit.json || exit 1; \
		done; \
	done

# Run the whole sign-off
# The model bench and the kit-rule measurement run in the project's Python environment.
signoff: $(VENV)/bin/pytest $(COSIM) layout
	signoff run signoff/lervane.toml

clean:
	rm -rf $(BUILD)
