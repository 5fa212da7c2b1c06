# Time the netlist Yosys mapped (yosys/map.tcl) with the same Liberty files ($ZETHERM_LIBS):
# design $ZETHERM_DESIGN (default /tmp/zetherm_shift_latch_mapped.v), top $ZETHERM_TOP
# (default shift_latch), constraints $ZETHERM_SDC (default tests/cases/shift_latch.sdc).
# Any output line starting Warning or Error fails the caller's check.
source [file join [file dirname [info script]] sta_common.tcl]
if {![info exists ::env(ZETHERM_DESIGN)] || $::env(ZETHERM_DESIGN) eq ""} {
  set ::env(ZETHERM_DESIGN) /tmp/zetherm_shift_latch_mapped.v
}
if {![info exists ::env(ZETHERM_TOP)] || $::env(ZETHERM_TOP) eq ""} {
  set ::env(ZETHERM_TOP) shift_latch
}
if {![info exists ::env(ZETHERM_SDC)] || $::env(ZETHERM_SDC) eq ""} {
  set ::env(ZETHERM_SDC) [file join $zetherm_root tests/cases/shift_latch.sdc]
}
zetherm_load_design
foreach inst [get_cells *] {
  set ref [get_property $inst ref_name]
  if {[get_lib_cells -quiet */$ref] eq ""} {
    puts "Error: instance [get_property $inst full_name] of $ref has no Liberty cell"
  }
}
puts "zetherm: [llength [get_cells *]] instances"
report_checks -path_delay min_max -group_path_count 2 -digits 4
report_check_types -max_delay -min_delay -recovery -removal -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
exit
