# Routed timing of the control logic

set results $::env(FLOW_RESULTS)

# Load the routed design at the flow's two corners
define_corners slow fast
foreach corner {slow fast} {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Worst slack of every path group, recovery and removal included
foreach corner {slow fast} {
    puts "== setup $corner"
    report_checks -path_delay max -scenes $corner -format slack_only -digits 4
    puts "== hold $corner"
    report_checks -path_delay min -scenes $corner -format slack_only -digits 4
}

# Slew, capacitance and fanout at both corners
puts "== rules"
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Worst paths, for the record
puts "== paths"
report_checks -path_delay max -scenes slow -format full_clock_expanded -digits 3
report_checks -path_delay min -scenes fast -format full_clock_expanded -digits 3

# Area and cells
puts "== area"
report_design_area
puts "== cells"
report_cell_usage
