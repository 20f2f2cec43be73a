# ----------------------------------------------------------------------------
# fujor_logic.f    Source list of fujor_logic in compile order
# ----------------------------------------------------------------------------
rtl/fujor_sync.sv
rtl/fujor_reset_sync.sv
rtl/fujor_handshake.sv
rtl/fujor_regs.sv
rtl/fujor_counter.sv
rtl/fujor_sequencer.sv
rtl/fujor_tracker.sv
rtl/fujor_lfsr.sv
rtl/fujor_mash.sv
rtl/fujor_logic.sv
