# Routed timing at one corner

foreach library $::env(DASHER_LIBERTY) {
    read_liberty $library
}
read_db $::env(DASHER_ODB)

# Read the constraints as the post-tree repair does, clocks propagated.
# The parasitics go first, because the port budgets are measured from the
# clock arrival that they set.
read_spef $::env(DASHER_SPEF)
set ::clock_tree_built 1
read_sdc $::env(DASHER_SDC)

# Report the corner
puts "corner $::env(DASHER_CORNER)"
report_units
check_setup -verbose
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -digits 3
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
