# ----------------------------------------------------------------------------
# Makefile    FUJOR netlists, sign-off and tests
# ----------------------------------------------------------------------------

SHELL      := bash
PYTHON     ?= python3
BUILD      := build
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,$(BUILD)/netlist/%.spice,$(SCHEMATICS))
SYMBOLS    := $(wildcard xschem/devices/*.sym)

export FUJOR_XSCHEM := $(CURDIR)/xschem/devices

.PHONY: all netlists signoff test clean staged-loop logic-tunings hold-tables logic-flow logic-layout datasheet

all: netlists

# ----------------------------------------------------------------------------
# Leaf netlists
# ----------------------------------------------------------------------------
# xschem exits 1 now and then when HOME has no .xschem, so the folder is made first.

netlists: $(NETLISTS)

$(BUILD)/netlist/%.spice: xschem/%.sch $(SYMBOLS) xschem/xschemrc tools/netlist.py
	@mkdir -p $(BUILD)/xschem $(BUILD)/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(BUILD)/xschem $<
	$(PYTHON) tools/netlist.py $(BUILD)/xschem/$*.spice $@

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

# The table is printed whatever the verdict, and the verdict is kept.

signoff: netlists
	signoff run signoff/fujor.toml; status=$$?; \
	cat $(BUILD)/signoff/fujor/spec/table.md 2>/dev/null || echo "no table: signoff left none"; \
	exit $$status

test: netlists
	$(PYTHON) -m pytest -q tests
	signoff run signoff/fujor.toml

# ----------------------------------------------------------------------------
# Staged loop runs (recorded, not sign-off figures)
# ----------------------------------------------------------------------------

staged-loop: netlists cosim
	$(PYTHON) tools/staged_loop.py --record doc/runs/staged_loop.md

logic-tunings: netlists
	$(PYTHON) benches/logic/make_tunings.py
	$(PYTHON) benches/logic/make_tunings.py --extremes

hold-tables: netlists
	$(PYTHON) benches/logic/make_hold_tables.py

# ----------------------------------------------------------------------------
# Logic layout and datasheet
# ----------------------------------------------------------------------------
# The datasheet's tables are rewritten from a sign-off report, named by RUN.

LOGIC_GDS := $(BUILD)/flow/work/results/asap7/fujor_logic/base/6_final.gds

logic-flow:
	$(PYTHON) flow/flow.py

logic-layout:
	$(PYTHON) flow/flow.py --layout
	$${PYTHON_EXE:-python3} tools/plot_layout.py $(LOGIC_GDS)

datasheet:
	@test -n "$(RUN)" || { echo "datasheet: set RUN to the run that made the report" >&2; exit 1; }
	$(PYTHON) tools/datasheet.py --report $(BUILD)/signoff/fujor --run "$(RUN)" doc/datasheet.md

clean:
	rm -rf $(BUILD)

-include rtl/rtl.mk rtl/logic.mk benches/loop.mk benches/model.mk benches/crossings.mk
