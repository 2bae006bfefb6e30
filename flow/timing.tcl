# Routed timing at one corner

foreach name {CORNER LIBERTY ODB SPEF SDC} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "timing: $name is not set"
  }
}

# Load the routed layout and the corner's cells
read_db $::env(ODB)
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# Annotate the extracted parasitics
read_spef $::env(SPEF)

# Report units, parasitics and the worst paths
puts "corner $::env(CORNER)"
report_units
report_parasitic_annotation
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 3
