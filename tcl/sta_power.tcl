# report_power of a design with the activity of a VCD, for zetherm power-playback. One Liberty in
# $ZETHERM_LIBS (a second holding the same cells would time one and link the other: see
# sta_common.tcl); design and constraints as in sta_common.tcl; $ZETHERM_VCD names a VCD whose
# top scope is the design's module, with a scope per instance holding its pins (read_vcd
# annotates pins, not bare net names). The annotation counts come first, so the caller can
# refuse a run where OpenSTA propagated activity of its own to a pin the VCD missed.
source [file join [file dirname [info script]] sta_common.tcl]
if {[llength $::env(ZETHERM_LIBS)] != 1} {
  puts "Error: power playback reads exactly one Liberty, not: $::env(ZETHERM_LIBS)"
  exit 1
}
zetherm_load_design
read_vcd -scope $zetherm_top $::env(ZETHERM_VCD)
report_activity_annotation
report_power -digits 6
report_power -instances [get_cells *] -digits 6
exit
