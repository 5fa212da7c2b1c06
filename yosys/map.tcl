# Map an RTL design onto the cells of the Liberty files in $ZETHERM_LIBS (run as `yosys -c`,
# with TMPDIR short, e.g. /tmp: abc hangs on a long one). Design $ZETHERM_RTL (default
# tests/cases/shift_latch.v), top $ZETHERM_TOP (default the file's name), mapped netlist to
# $ZETHERM_MAPPED (default /tmp/zetherm_<top>_mapped.v); -icells lets the RTL name Yosys's
# generic cells ($_DLATCH_P_) for storage it should not infer with a warning. Flops and latches go through
# dfflibmap, logic through abc; every Liberty is read, and each mapping pass gets them all.
yosys -import
set root [file normalize [file join [file dirname [info script]] ..]]
proc env_or {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
  return $default
}
set libs $::env(ZETHERM_LIBS)
set rtl [env_or ZETHERM_RTL [file join $root tests/cases/shift_latch.v]]
set top [env_or ZETHERM_TOP [file rootname [file tail $rtl]]]
set out [env_or ZETHERM_MAPPED "/tmp/zetherm_${top}_mapped.v"]

set libargs {}
foreach lib $libs {
  read_liberty -lib $lib
  lappend libargs -liberty $lib
}
read_verilog -icells $rtl
synth -top $top -flatten
dfflibmap {*}$libargs
abc {*}$libargs
opt_clean -purge
setundef -zero
stat {*}$libargs
check -assert
write_verilog -noattr -noexpr -nohex -nodec $out
puts "zetherm: mapped $top to $out"
