# ----------------------------------------------------------------------------
# loop.mk    Loop start sweep, step cap and static offset
# ----------------------------------------------------------------------------

LOOP_DIR   := $(BUILD)/loop
LOOP_CELLS := "fujor_pfd", "fujor_pump", "fujor_filter", "fujor_ring", "fujor_div23", "fujor_bias", \
              "fujor_outbuf", "INVx2_ASAP7_75t_R", "BUFx2_ASAP7_75t_R", "TIEHIx1_ASAP7_75t_R", "TIELOx1_ASAP7_75t_R"

.PHONY: loop-sweep loop-step-cap loop-offset

# ----------------------------------------------------------------------------
# Configuration for the recorded runs
# ----------------------------------------------------------------------------
# Each record is a command bench of its own, so that signoff supplies each
# corner's models and cells. None of them is a sign-off row.

$(LOOP_DIR)/runs.toml: benches/loop.mk
	@mkdir -p $(@D)
	printf '%s\n' 'include = "signoff/fujor.limits.toml"' '' '[library]' \
	  'cells     = ["fujor_pfd", "fujor_pump", "fujor_filter", "fujor_ring", "fujor_div23", "fujor_bias", "fujor_outbuf"]' \
	  'schematic = "build/netlist/{cell}.spice"' '' '[spice]' 'options = "method=trap"' '' \
	  '[[bench]]' 'name    = "loop_sweep"' \
	  'command = "$(PYTHON) tools/loop_sweep.py run --record $(LOOP_DIR)/sweep/$$SIGNOFF_CORNER.txt"' \
	  'cell    = [$(LOOP_CELLS)]' 'minutes = 240' '' \
	  '[[bench]]' 'name    = "loop_step_cap"' \
	  'command = "$(PYTHON) tools/loop_step_cap.py --record doc/runs/loop_step_cap.md"' \
	  'cell    = [$(LOOP_CELLS)]' 'minutes = 180' '' \
	  '[[bench]]' 'name    = "loop_offset"' \
	  'command = "$(PYTHON) tools/loop_offset.py --record doc/runs/loop_static_offset.md"' \
	  'cell    = [$(LOOP_CELLS)]' 'minutes = 30' > $@

# ----------------------------------------------------------------------------
# Start sweep
# ----------------------------------------------------------------------------
# Every corner runs even when one fails, and the page lists what was not run.
# The records start afresh, and so does the slot limit that a running sweep
# reads from $(LOOP_DIR)/sweep/slots/limit. Each corner gets its own --out
# folder, because signoff empties the folder of a bench before it runs it.

loop-sweep: netlists cosim $(LOOP_DIR)/runs.toml
	rm -rf $(LOOP_DIR)/sweep
	@mkdir -p $(LOOP_DIR)/sweep
	status=0; \
	for corner in tt ss ff; do \
	  signoff sim $(LOOP_DIR)/runs.toml loop_sweep --corner $$corner --out $(LOOP_DIR)/sweep/$$corner \
	    || status=1; \
	done; \
	$(PYTHON) tools/loop_sweep.py table $(LOOP_DIR)/sweep doc/runs/loop_start_sweep.md || status=1; \
	exit $$status

# ----------------------------------------------------------------------------
# Step cap
# ----------------------------------------------------------------------------

loop-step-cap: netlists cosim $(LOOP_DIR)/runs.toml
	signoff sim $(LOOP_DIR)/runs.toml loop_step_cap --corner tt

# ----------------------------------------------------------------------------
# Static offset
# ----------------------------------------------------------------------------

loop-offset: netlists $(LOOP_DIR)/runs.toml
	signoff sim $(LOOP_DIR)/runs.toml loop_offset --corner tt
