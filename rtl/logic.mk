# ----------------------------------------------------------------------------
# logic.mk    fujor_logic synthesis check, reset test and unit tests
# ----------------------------------------------------------------------------

LOGIC_LIST := rtl/fujor_logic.f
LOGIC_RTL  := $(shell grep -v '^\#' $(LOGIC_LIST))
LOGIC_DIR  := $(BUILD)/rtl/logic

.PHONY: logic-synth reset-test logic-test

test: logic-synth

# ----------------------------------------------------------------------------
# Synthesis check
# ----------------------------------------------------------------------------

logic-synth: $(LOGIC_LIST) $(LOGIC_RTL)
	@mkdir -p $(LOGIC_DIR)
	$(YOSYS) -q -l $(LOGIC_DIR)/fujor_logic_synth.log \
	  -p "read_slang $(LOGIC_RTL) --top fujor_logic; synth -top fujor_logic; check -assert; \
	      select -assert-none t:\$$*dlatch* t:\$$*DLATCH*; tee -o $(LOGIC_DIR)/fujor_logic_stat.txt stat"

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

reset-test: $(LOGIC_LIST) $(LOGIC_RTL)
	@mkdir -p $(LOGIC_DIR)/reset
	$(PYTHON) benches/reset.py --folder $(LOGIC_DIR)/reset

logic-test: logic-synth reset-test
	$(PYTHON) -m pytest -q tests/test_logic_rtl.py
