# Sign-off timing of a routed design (`zetherm signoff`): the flow's netlist and SPEF with our
# Liberty alone, one OpenSTA corner per Liberty file. Environment (lists space separated, one
# entry per corner, in the same order):
#   ZETHERM_CORNERS  corner names        ZETHERM_LIBS   one Liberty per corner
#   ZETHERM_SPEFS    one SPEF per corner (the extraction with that process corner's RC rules)
#   ZETHERM_DESIGN   routed netlist      ZETHERM_TOP    top module      ZETHERM_SDC  constraints
# Machine-read lines start with `zetherm-`; the caller fails the run on any line starting with
# Warning or Error (OpenSTA exits 0 on both), on a missing check kind and on negative slack.
# One Liberty per corner, never two holding one cell: OpenSTA 3.1 links an instance to the
# first library read but takes its delays from the last (../shared/FLOW-NOTES.md).

set corners $::env(ZETHERM_CORNERS)
set libs $::env(ZETHERM_LIBS)
set spefs $::env(ZETHERM_SPEFS)
if {[llength $corners] == 0 || [llength $libs] != [llength $corners] || [llength $spefs] != [llength $corners]} {
  puts "Error: ZETHERM_CORNERS, ZETHERM_LIBS and ZETHERM_SPEFS must name one entry each per corner"
  exit 1
}
define_corners {*}$corners
foreach c $corners lib $libs {
  read_liberty -corner $c $lib
}
read_verilog $::env(ZETHERM_DESIGN)
link_design $::env(ZETHERM_TOP)
read_sdc $::env(ZETHERM_SDC)
foreach c $corners spef $spefs {
  read_spef -corner $c $spef
}
puts "zetherm: [llength [get_cells *]] instances, corners $corners"

# every instance linked to a Liberty cell with timing arcs (a cell missing from the Liberty
# becomes a black box with no arcs, and the clock behind it reaches no register)
foreach inst [get_cells *] {
  set ref [get_property $inst ref_name]
  if {[get_lib_cells -quiet */$ref] eq ""} {
    puts "Error: instance [get_full_name $inst] of $ref has no Liberty cell"
  } elseif {[llength [get_timing_edges -of_objects $inst]] == 0} {
    puts "Error: instance [get_full_name $inst] of $ref has no timing arcs"
  }
}

# unclocked register and latch clock pins, unconstrained endpoints, missing input/output
# delays, loops: each prints a Warning line, which fails the run
check_setup -verbose

# worst slack of each check kind at each corner. Clock gating: the checks at a clock-gating
# integrated cell's pins (the library's setup/hold arcs there) and any inferred gating check.
proc zetherm_kind {pe} {
  set role [$pe check_role]
  set pin [get_property $pe endpoint]
  set inst [get_cells -quiet -of_objects $pin]
  if {[string match "*gating*" $role] || ($inst ne "" && [get_property $inst is_clock_gate])} {
    return clock_gating
  }
  if {[string match "*setup*" $role]} { return setup }
  if {[string match "*hold*" $role]} { return hold }
  if {$role eq "recovery" || $role eq "removal"} { return $role }
  return [string map {" " _} $role]
}
foreach c $corners {
  array unset worst
  array unset count
  foreach pe [find_timing_paths -corner $c -path_delay min_max -group_path_count 100000 -endpoint_path_count 1 -unique_paths_to_endpoint] {
    set k [zetherm_kind $pe]
    set s [get_property $pe slack]
    incr count($k)
    if {![info exists worst($k)] || $s < [lindex $worst($k) 0]} {
      set worst($k) [list $s [get_full_name [get_property $pe endpoint]]]
    }
  }
  foreach k [lsort [array names worst]] {
    puts "zetherm-slack $c $k [lindex $worst($k) 0] $count($k) [lindex $worst($k) 1]"
  }
  puts "\n### corner $c: setup"
  report_checks -corner $c -path_delay max -digits 4 -fields {slew capacitance}
  puts "\n### corner $c: hold"
  report_checks -corner $c -path_delay min -digits 4 -fields {slew capacitance}
  puts "\n### corner $c: pulse width"
  report_check_types -corner $c -min_pulse_width -digits 4
}
puts "zetherm-done"
exit
