# ----------------------------------------------------------------------------
# crossings.mk    Block benches at the crossings of the corners
# ----------------------------------------------------------------------------
# The generator writes its own configuration under $(BUILD)/crossings from the
# bench entries of signoff/fujor.toml, and one for the gate bench at each point
# with the ring bench's fastest rate there. The record is written even when a
# run fails, and the exit code then says so.

.PHONY: crossings

crossings: netlists
	$(PYTHON) tools/crossings.py --jobs 2 --record doc/runs/crossings.md
