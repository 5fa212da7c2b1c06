# Arrival times of named paths, for zetherm playback. $ZETHERM_PATHS names a file with one path
# a line: `<json file> <report_checks path options>` (e.g. -rise_from u_sff0/CLK -rise_through
# u_sff0/Q ... -rise_to u_sff1/D). For each, the worst (max) path that makes exactly those
# transitions is written as OpenSTA's JSON path report (arrivals in seconds) to the file named.
# Libraries, design and constraints as in sta_common.tcl. A path OpenSTA cannot find is an
# Error line.
source [file join [file dirname [info script]] sta_common.tcl]
zetherm_load_design
set f [open $::env(ZETHERM_PATHS)]
while {[gets $f line] >= 0} {
  if {[string trim $line] eq ""} { continue }
  set out [lindex $line 0]
  set opts [lrange $line 1 end]
  set ends [find_timing_paths -path_delay max {*}$opts]
  if {[llength $ends] == 0} {
    puts "Error: no timed path for $opts"
    continue
  }
  report_checks -path_delay max {*}$opts -format json -digits 6 > $out
  puts "zetherm: path $out"
}
close $f
exit
