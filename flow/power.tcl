# Routed power of the control logic at typical

# Load the typical corner alone
# With several corners in one session, report_power took the sequential cells' leakage from
# another corner's Liberty, so power gets a session of its own.
foreach library $::env(TYPICAL_LIB_FILES) {
    read_liberty $library
}
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

# Take the activity of one conversion from the gate-level run
read_vcd -scope cdc_ctrl_activity_tb/control $::env(FLOW_VCD)
puts "== activity"
report_activity_annotation -report_unannotated

puts "== power typical"
report_power -digits 4
