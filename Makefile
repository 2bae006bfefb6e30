# Lervane build

BUILD := build
RTL := rtl/trim_sar.sv rtl/trim_cosim.sv
COSIM := $(BUILD)/trim_cosim.so
VENV := $(BUILD)/venv
CORNERS := tt ss_hot ss_cold ff_cold

.PHONY: all clean test function trim ladder imbalance signoff

all: $(COSIM)

# Build the trim logic for d_cosim. vlnggen names its library after the
# first source that ends in .v, so the wrapper is given to it through a
# link of that name. Verilator reads every file as SystemVerilog.
$(COSIM): $(RTL)
	rm -rf $(BUILD)/trim_cosim_obj_dir $(BUILD)/trim_cosim.v $@
	mkdir -p $(BUILD)
	ln -s $(CURDIR)/rtl/trim_cosim.sv $(BUILD)/trim_cosim.v
	cd $(BUILD) && ngspice -b vlnggen -- --top-module trim_cosim $(CURDIR)/rtl/trim_sar.sv trim_cosim.v
	test -f $@

# Set up tools and the Python environment
$(VENV)/bin/pytest: tools/install.sh tools/requirements.txt
	tools/install.sh $(VENV)

# Run the project's own tests
test: $(VENV)/bin/pytest $(COSIM)
	$(VENV)/bin/python -m pytest -v tests

# Trim and amplify with the whole circuit at tt
function: $(COSIM)
	signoff sim signoff/lervane.toml function --corner tt

trim: $(COSIM)
	signoff sim signoff/lervane.toml trim --corner tt --samples 0

# Step the trim ladder through all 128 settings at every corner
ladder:
	for corner in $(CORNERS); do \
		signoff sim signoff/lervane.toml ladder_transfer --corner $$corner --out build/ladder/$$corner || exit 1; \
	done

# Trim with balanced and unbalanced bridges at every corner
imbalance: $(COSIM)
	for corner in $(CORNERS); do \
		signoff sim signoff/lervane.toml trim --corner $$corner --samples 0 --at vd_zero=0,10m --out build/imbalance/$$corner || exit 1; \
	done

# Run the whole sign-off
signoff: $(COSIM)
	signoff run signoff/lervane.toml

clean:
	rm -rf $(BUILD)
