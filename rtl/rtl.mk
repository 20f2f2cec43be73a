# ----------------------------------------------------------------------------
# rtl.mk    Logic builds, co-simulation and tests
# ----------------------------------------------------------------------------

IVERILOG    ?= iverilog
YOSYS       ?= yosys
MASH_RTL    := rtl/fujor_lfsr.sv rtl/fujor_mash.sv
COSIM_DIR   := $(BUILD)/cosim
COSIM_WRAP  := benches/cosim/modulator_cosim.sv

.PHONY: cosim cosim-check rtl-test rtl-synth

all: cosim
test: cosim
signoff: cosim

# ----------------------------------------------------------------------------
# Co-simulation for the loop deck
# ----------------------------------------------------------------------------
# The model card carries the absolute path of the compiled simulation, because
# d_cosim resolves sim_args from the folder that ngspice runs in. It is written
# on every run so that a moved tree never keeps a stale path.

cosim: $(COSIM_DIR)/modulator.vvp $(COSIM_DIR)/modulator_model.sp

$(COSIM_DIR)/modulator.vvp: $(COSIM_WRAP) $(MASH_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s modulator_cosim -o $@ $^

.PHONY: $(COSIM_DIR)/modulator_model.sp
$(COSIM_DIR)/modulator_model.sp:
	@mkdir -p $(@D)
	printf '%s\n' '* modulator_model.sp: written by make cosim' \
	  '.model modulator_mash d_cosim simulation="ivlng" delay=2p sim_args=["$(abspath $(COSIM_DIR))/modulator.vvp"]' > $@

# The check runs benches/cosim/check.sp at tt through signoff sim, which
# supplies the kit cells, and compares 50 moduli with model/mash.py.

cosim-check: cosim
	@mkdir -p $(COSIM_DIR)
	printf '%s\n' 'include = "signoff/fujor.limits.toml"' '' '[[bench]]' 'name = "cosim_check"' \
	  'deck = "benches/cosim/check.sp"' 'post = "$(PYTHON) benches/cosim/check_cosim.py"' > $(COSIM_DIR)/check.toml
	signoff sim $(COSIM_DIR)/check.toml cosim_check --corner tt

# ----------------------------------------------------------------------------
# Synthesis check and tests
# ----------------------------------------------------------------------------

rtl-synth: $(MASH_RTL)
	@mkdir -p $(BUILD)/rtl
	$(YOSYS) -q -l $(BUILD)/rtl/fujor_mash_synth.log \
	  -p "read_slang $(MASH_RTL); synth -top fujor_mash; check -assert; select -assert-none t:\$$*dlatch* t:\$$*DLATCH*"

rtl-test: cosim rtl-synth
	$(PYTHON) -m pytest -q tests/test_mash.py tests/test_mash_model.py tests/test_mash_cosim.py
