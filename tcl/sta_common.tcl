# Shared set-up of the sign-off scripts: read every Liberty named in $ZETHERM_LIBS (space
# separated; where two files hold the same cell, the first read is the one linked), read the
# design ($ZETHERM_DESIGN, default tests/cases/scan_regs.v, top $ZETHERM_TOP, default the
# file's name), link it and apply its constraints ($ZETHERM_SDC, default the .sdc beside it).
set zetherm_root [file normalize [file join [file dirname [info script]] ..]]

proc zetherm_env {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  return $default
}

proc zetherm_load_design {} {
  global zetherm_root zetherm_top
  if {![info exists ::env(ZETHERM_LIBS)] || $::env(ZETHERM_LIBS) eq ""} {
    puts "Error: ZETHERM_LIBS names no Liberty file"
    exit 1
  }
  foreach lib $::env(ZETHERM_LIBS) {
    read_liberty $lib
  }
  set design [zetherm_env ZETHERM_DESIGN [file join $zetherm_root tests/cases/scan_regs.v]]
  set top [zetherm_env ZETHERM_TOP [file rootname [file tail $design]]]
  set sdc [zetherm_env ZETHERM_SDC "[file rootname $design].sdc"]
  set zetherm_top $top
  read_verilog $design
  link_design -no_black_boxes $top
  read_sdc $sdc
  puts "zetherm: design $top from $design, constraints $sdc"
}
