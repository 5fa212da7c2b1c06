# Sign-off timing of tests/cases/scan_regs.v at one set of Liberty files ($ZETHERM_LIBS):
# setup, hold, recovery, removal and clock-gating checks, then SDF written
# ($ZETHERM_SDF, default /tmp/zetherm_<top>.sdf) and read back. OpenSTA exits 0 on warnings:
# the caller fails the run on any output line starting with Warning or Error.
source [file join [file dirname [info script]] sta_common.tcl]
zetherm_load_design

# every cell instance must come from a Liberty cell with timing arcs
foreach inst [get_cells *] {
  set ref [get_property $inst ref_name]
  if {[get_lib_cells -quiet */$ref] eq ""} {
    puts "Error: instance [get_property $inst full_name] of $ref has no Liberty cell"
  }
}
puts "zetherm: cells linked from [join [lsort -unique [lmap c [get_cells *] {get_name [get_property [get_property $c liberty_cell] library]}]] {, }]"

# the clock gate must be recognised as such (clock_gating_integrated_cell)
foreach inst [get_cells -quiet -filter "ref_name =~ sg13g2_slgcp*" *] {
  if {![get_property $inst is_clock_gate]} {
    puts "Error: [get_property $inst full_name] ([get_property $inst ref_name]) is not a clock-gating integrated cell"
  }
}

puts "\n### setup (max delay), every path group"
report_checks -path_delay max -group_path_count 3 -fields {slew capacitance input_pin} -digits 4
puts "\n### hold (min delay), every path group"
report_checks -path_delay min -group_path_count 3 -fields {slew capacitance input_pin} -digits 4
puts "\n### recovery, removal, clock gating, pulse width"
report_check_types -max_delay -min_delay -recovery -removal -clock_gating_setup -clock_gating_hold -min_pulse_width -verbose -digits 4
puts "\n### clock-gating checks: setup and hold at the clock gate's enable and test pins"
report_checks -to [get_pins -of_objects [get_cells -filter "ref_name =~ sg13g2_slgcp*" *] -filter "direction == input"] -path_delay min_max -digits 4
puts "\n### violators"
report_check_types -violators -max_delay -min_delay -recovery -removal -clock_gating_setup -clock_gating_hold
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4

# SDF out and back in
set sdf [zetherm_env ZETHERM_SDF "/tmp/zetherm_${zetherm_top}.sdf"]
write_sdf -no_timestamp -no_version -digits 4 $sdf
read_sdf $sdf
report_checks -path_delay max -digits 4 -format end
puts "zetherm: wrote and read back $sdf"
exit
