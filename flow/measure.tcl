# ----------------------------------------------------------------------------
# measure.tcl    Slack and power of the routed block, one corner
# ----------------------------------------------------------------------------

foreach name {MEASURE_CORNER MEASURE_LIBS MEASURE_ODB MEASURE_SPEF MEASURE_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "measure: $name is not set"
        exit 1
    }
}

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
# Only the libraries of this corner are read, so every delay, the clock
# latencies included, comes from one corner.

foreach library $::env(MEASURE_LIBS) {
    read_liberty $library
}
read_db   $::env(MEASURE_ODB)
read_sdc  $::env(MEASURE_SDC)
read_spef $::env(MEASURE_SPEF)

set_propagated_clock [all_clocks]

# The SDC already holds the derate. It is set again here so that the figures
# keep the 5% whatever the SDC says. OpenSTA takes -early and -late one at a
# time, and with no -cell_delay or -net_delay each covers cells and nets.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

set sta_recovery_removal_checks_enabled 1

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

puts "measure corner $::env(MEASURE_CORNER)"
report_units
check_setup -verbose

puts "measure slack"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

report_checks -path_delay max -group_path_count 3 -digits 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -digits 3

# Power is taken in lock at 4.0 GHz (L = 16, K = 0), where the divider runs
# at the reference rate, and not at the search rate that the SDC times.
# Activity is OpenSTA's default, since no simulation of the routed block runs.
if {$::env(MEASURE_CORNER) eq "typical"} {
    create_clock -name div_clk -period 4000 [get_ports div_clk]
    set_propagated_clock [get_clocks div_clk]
    puts "measure power"
    report_power -digits 6
}

puts "measure end"
