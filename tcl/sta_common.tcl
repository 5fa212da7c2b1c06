# Shared set-up of the sign-off scripts: read every Liberty named in $ZETHERM_LIBS (space
# separated; no two of them may hold one cell: see zetherm_refuse_shared_cells), read the
# design ($ZETHERM_DESIGN, default tests/cases/scan_regs.v, top $ZETHERM_TOP, default the
# file's name), link it and apply its constraints ($ZETHERM_SDC, default the .sdc beside it).
set zetherm_root [file normalize [file join [file dirname [info script]] ..]]

proc zetherm_env {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  return $default
}

# Never two Liberty files holding one cell in one session: OpenSTA 3.1 links the instance to
# the library read first but takes its delays from the one read last (measured with
# scan_regs, ../shared/FLOW-NOTES.md), so the report would name one library and time another.
# A mix of our cells and the kit's is timed with files that share no cell.
proc zetherm_refuse_shared_cells {} {
  set where [dict create]
  foreach lib [get_libs *] {
    foreach lc [get_lib_cells -quiet "[get_name $lib]/*"] {
      dict lappend where [get_name $lc] [get_property $lib filename]
    }
  }
  set bad 0
  dict for {cell files} $where {
    if {[llength $files] > 1} {
      puts "Error: cell $cell is in [llength $files] Liberty files ([join $files {, }]): load one library per cell"
      set bad 1
    }
  }
  if {$bad} {
    exit 1
  }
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
  zetherm_refuse_shared_cells
  set design [zetherm_env ZETHERM_DESIGN [file join $zetherm_root tests/cases/scan_regs.v]]
  set top [zetherm_env ZETHERM_TOP [file rootname [file tail $design]]]
  set sdc [zetherm_env ZETHERM_SDC "[file rootname $design].sdc"]
  set zetherm_top $top
  read_verilog $design
  link_design -no_black_boxes $top
  read_sdc $sdc
  puts "zetherm: design $top from $design, constraints $sdc"
}
