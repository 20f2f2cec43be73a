# ----------------------------------------------------------------------------
# constraint.sdc    fujor_logic timing constraints (ps, fF)
# ----------------------------------------------------------------------------

current_design fujor_logic

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

set ref_period 4000

# The band search runs the divider at modulus 8 from any band, so the div clock
# is taken at the fastest band at ff over 8. The ring bench at ff gave
# 9.56758 GHz (schematic, wirescale 1), which is 1.196 GHz here, rounded down
# to a whole ps to keep it tighter.
set div_period 836

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]

# 5% derate on cells and nets, clock and data, in the flow and in the slack
# measurement alike. OpenSTA refuses -early and -late in one command, so they
# are set one at a time.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
# Every input comes from a kit buffer, and every output drives one kit
# inverter (1.2 fF) and its wire.

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# ----------------------------------------------------------------------------
# Register port
# ----------------------------------------------------------------------------
# The host drives the port from its own ref_clk registers. A third of the
# period is left to it on each side, so reg_data_out, which is combinational
# from reg_address, keeps a third of the period inside the block.

set register_inputs [get_ports {reg_write reg_address[*] reg_data_in[*]}]

set_input_delay  -clock ref_clk -max [expr {$ref_period / 3}] $register_inputs
set_input_delay  -clock ref_clk -min 0                         $register_inputs
set_output_delay -clock ref_clk -max [expr {$ref_period / 3}] [get_ports {reg_data_out[*]}]
set_output_delay -clock ref_clk -min 0                         [get_ports {reg_data_out[*]}]

# ----------------------------------------------------------------------------
# Analog-facing outputs
# ----------------------------------------------------------------------------
# Enables, hold, band, trim and status are levels that the analog blocks and
# the host read long after they change. Half the reference period is given to
# their wiring. output_en is one of them, because the output buffer takes it
# into the ck domain itself. trim reaches the ring through the fixed branch's
# filter of about 2 us, so its bits may settle in any order.

set level_outputs [get_ports {bias_en ring_en hold band[*] trim[*] locked loss_of_lock cal_fail searching output_en}]

set_output_delay -clock ref_clk -max [expr {$ref_period / 2}] $level_outputs
set_output_delay -clock ref_clk -min 0                         $level_outputs

# The divider may take a new word from the rising edge of its logic clock
# until two ring periods later (500 ps at 4.0 GHz), so the modulus must
# settle within 500 ps of div_clk at the port.
set modulus_window 500

set_output_delay -clock div_clk -max [expr {$div_period - $modulus_window}] [get_ports {modulus[*]}]
set_output_delay -clock div_clk -min 0                                      [get_ports {modulus[*]}]

# ----------------------------------------------------------------------------
# Modulator
# ----------------------------------------------------------------------------
# The modulator's word is used only after the search, with the ring in the
# kept band near its target of at most 4.0 GHz. A divider cycle is then at
# least L - 3 = 9 ring periods (about 2.2 ns), so the three chained
# accumulators and the word get two div periods. During the search they run at the full div rate
# and may miss, which is harmless because every accumulator and carry value is
# a legal state and the mux sends 8 to the divider. The LFSR is left at one
# period, because a missed edge could leave it all zero, where it stays.

set modulator_inputs [get_pins {mash.error*/D mash.carry*/D mash.modulus*/D}]

set_multicycle_path 2 -setup -to $modulator_inputs
set_multicycle_path 1 -hold  -to $modulator_inputs

# ----------------------------------------------------------------------------
# Clock-domain crossings
# ----------------------------------------------------------------------------
# Every crossing ends on a synchroniser or on a register that the handshake
# holds stable, so hold is not checked on it. Each keeps a bound on its data
# path instead of a false path, and a crossing that no exception names stays
# timed as synchronous and fails. The exceptions start from the launching
# clock, because synthesis merges the top Gray bit of the count with the
# binary one and keeps the binary name.

# Gray count, div to ref. Only one bit moves per divider edge, and the skew
# between bits must stay under one divider period or a reading can be off by
# more than one.
set count_first [get_pins {count_sync.first*/D}]

set_max_delay $div_period -ignore_clock_latency -from [get_clocks div_clk] -to $count_first
set_false_path -hold -from [get_clocks div_clk] -to $count_first

# Single-bit levels into the first stage of a two-stage synchroniser
set synchronised_levels {
    div_clk toggle_sync.first
    div_clk handshake.acknowledge_sync.first
    ref_clk handshake.request_sync.first
    ref_clk open_loop_sync.first
}
foreach {source_clock first_stage} $synchronised_levels {
    set first_input [get_pins "$first_stage*/D"]
    set_max_delay $div_period -ignore_clock_latency -from [get_clocks $source_clock] -to $first_input
    set_false_path -hold -from [get_clocks $source_clock] -to $first_input
}

# Held L, K and dither_en, ref to div. The div side loads them two div edges
# after the request toggles at the earliest, so they get two divider periods.
set div_ratio [get_pins {handshake.div_L*/D handshake.div_K*/D handshake.div_dither_en*/D}]

set_max_delay [expr {2 * $div_period}] -ignore_clock_latency -from [get_clocks ref_clk] -to $div_ratio
set_false_path -hold -from [get_clocks ref_clk] -to $div_ratio

# Window detector flags. hi and lo come from continuous-time comparators on
# vctrl and move at any time, so they have no clock of their own. Each enters
# the first stage of its two-stage synchroniser alone, and its wire is bounded
# to one divider period, with no hold check, like the other crossings.
set window_flags [get_ports {hi lo}]
set window_first [get_pins {window_sync.first*/D}]

set_input_delay -clock ref_clk 0 $window_flags
set_max_delay $div_period -from $window_flags -to $window_first
set_false_path -hold -from $window_flags

# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------
# rst_n clears only the two reset synchronisers, asynchronously, and their
# release is resynchronised in each domain. Its arrival at the four registers
# is bounded to one divider period and hold is not checked.

set_input_delay -clock ref_clk 0 [get_ports rst_n]
set_max_delay $div_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
