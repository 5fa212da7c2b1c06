# Worst setup paths and minimum clock period of a design at one Liberty, for zetherm
# block-inversion. One Liberty in $ZETHERM_LIBS; design and constraints as in sta_common.tcl
# (the constraints must define exactly one clock). Two scopes:
#   reg  paths launched at a register (flop or latch) and captured inside the design (a
#        register's or a clock gate's check): no port at either end
#   all  every setup check, I/O paths (the SDC's input and output delays) included
# For each scope, at the SDC's period and again at the smallest period at which the scope has
# no negative setup slack (a bisection over trial periods, the clock's waveform scaled with
# it, a fixed count of steps), one machine-read line:
#   zetherm-worst <scope> <slack> <startpoint> <endpoint> <check>
#   zetherm-minperiod <scope> <period> <slack> <startpoint> <endpoint> <check>
# (times in the library's unit, the check's spaces written as _), then the path in full.
# The caller fails the run on any line starting with Warning or Error and on a missing
# `zetherm-done`.
source [file join [file dirname [info script]] sta_common.tcl]
if {[llength $::env(ZETHERM_LIBS)] != 1} {
  puts "Error: block timing reads exactly one Liberty, not: $::env(ZETHERM_LIBS)"
  exit 1
}
zetherm_load_design

set zetherm_clocks [get_clocks -quiet *]
if {[llength $zetherm_clocks] != 1} {
  puts "Error: the constraints define [llength $zetherm_clocks] clocks; block timing needs exactly one"
  exit 1
}
set zetherm_clk [lindex $zetherm_clocks 0]
set zetherm_clk_name [get_full_name $zetherm_clk]
set zetherm_period [get_property $zetherm_clk period]
set zetherm_sources [get_property $zetherm_clk sources]
# the waveform's edges as fractions of the period (both in seconds here)
set zetherm_wave [lmap e [$zetherm_clk waveform] {expr {$e / [$zetherm_clk period]}}]
puts "zetherm-clock $zetherm_clk_name $zetherm_period"
# the full path reports below with 4 decimals (ps in ns), as report_checks -digits 4
sta::set_report_path_digits 4

# The clock at period p, its waveform scaled with it; every other constraint keeps referring
# to it by name (input and output delays, propagation).
proc zetherm_set_period {p} {
  global zetherm_clk_name zetherm_sources zetherm_wave
  create_clock -name $zetherm_clk_name -period $p -waveform [lmap f $zetherm_wave {expr {$f * $p}}] $zetherm_sources
}

proc zetherm_is_port {pin} {
  expr {[get_ports -quiet [get_full_name $pin]] ne ""}
}

# The worst setup path end of a scope at the clock as it is now ("" if the scope has none).
proc zetherm_worst {scope} {
  if {$scope eq "reg"} {
    set pes [find_timing_paths -path_delay max -from [all_registers -clock_pins] -group_path_count 100000 -endpoint_path_count 1 -unique_paths_to_endpoint]
  } else {
    set pes [find_timing_paths -path_delay max -group_path_count 100000 -endpoint_path_count 1 -unique_paths_to_endpoint]
  }
  set best ""
  foreach pe $pes {
    if {![string match "*setup*" [$pe check_role]]} { continue }
    if {$scope eq "reg" && ([zetherm_is_port [get_property $pe startpoint]] || [zetherm_is_port [get_property $pe endpoint]])} { continue }
    if {$best eq "" || [get_property $pe slack] < [get_property $best slack]} {
      set best $pe
    }
  }
  return $best
}

proc zetherm_line {pe} {
  return "[get_property $pe slack] [get_full_name [get_property $pe startpoint]] [get_full_name [get_property $pe endpoint]] [string map {{ } _} [$pe check_role]]"
}

proc zetherm_slack_at {scope p} {
  zetherm_set_period $p
  return [get_property [zetherm_worst $scope] slack]
}

foreach scope {reg all} {
  zetherm_set_period $zetherm_period
  set pe [zetherm_worst $scope]
  if {$pe eq ""} {
    puts "Error: no setup check in scope $scope"
    continue
  }
  puts "zetherm-worst $scope [zetherm_line $pe]"
  sta::report_path_end $pe

  # bracket the smallest passing period: hi passes, lo fails (at most 16 doublings and 40
  # halvings), then 40 bisection steps
  set hi $zetherm_period
  set n 0
  while {[zetherm_slack_at $scope $hi] < 0 && $n < 16} { set hi [expr {2.0 * $hi}]; incr n }
  if {[zetherm_slack_at $scope $hi] < 0} {
    puts "Error: scope $scope has negative setup slack even at period $hi"
    continue
  }
  set lo [expr {$hi / 2.0}]
  set n 0
  while {[zetherm_slack_at $scope $lo] >= 0 && $n < 40} { set hi $lo; set lo [expr {$lo / 2.0}]; incr n }
  if {[zetherm_slack_at $scope $lo] >= 0} {
    puts "Error: scope $scope passes at every trial period down to $lo"
    continue
  }
  for {set k 0} {$k < 40} {incr k} {
    set mid [expr {0.5 * ($lo + $hi)}]
    if {[zetherm_slack_at $scope $mid] >= 0} { set hi $mid } else { set lo $mid }
  }
  zetherm_set_period $hi
  set pe [zetherm_worst $scope]
  puts "zetherm-minperiod $scope $hi [zetherm_line $pe]"
  sta::report_path_end $pe
}
zetherm_set_period $zetherm_period
puts "zetherm-done"
exit
