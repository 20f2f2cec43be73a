# ----------------------------------------------------------------------------
# extract.tcl    Wire parasitics of the routed block
# ----------------------------------------------------------------------------

foreach name {EXTRACT_ODB EXTRACT_RULES EXTRACT_SPEF} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "extract: $name is not set"
        exit 1
    }
}

read_db $::env(EXTRACT_ODB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(EXTRACT_RULES)
write_spef $::env(EXTRACT_SPEF)

puts "extract end"
