# Yosys (run as `yosys -c`): read every Liberty in $ZETHERM_LIBS as a cell library.
yosys -import
foreach lib $::env(ZETHERM_LIBS) {
  read_liberty -lib $lib
}
