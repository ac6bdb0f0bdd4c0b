# Routed slack at one corner, that corner's Liberty alone loaded

foreach name {WOLQUAD_ODB WOLQUAD_SPEF WOLQUAD_SDC WOLQUAD_LIB WOLQUAD_CORNER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "sta_corner.tcl: $name is not set"
        exit 1
    }
}

foreach library $::env(WOLQUAD_LIB) {
    read_liberty $library
}
read_db $::env(WOLQUAD_ODB)

set ::clock_tree_built 1
read_sdc $::env(WOLQUAD_SDC)
read_spef $::env(WOLQUAD_SPEF)

set corner $::env(WOLQUAD_CORNER)
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -violators
puts "corner $corner setup_slack_ns [format %.4f [worst_slack -max]]"
puts "corner $corner hold_slack_ns [format %.4f [worst_slack -min]]"
