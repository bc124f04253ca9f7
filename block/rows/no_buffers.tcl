# PRE_RESIZE_TCL and PRE_CTS_TCL of jv_rows.
# The rows block holds jv cells, jv_tap_1 and fill alone, with no clock tree and no repair
# buffers (Jevra architecture, the rows block). No jv cell is a buffer, so the flow's
# repair_design stops with "no buffers found" (RSZ-0022) and clock_tree_synthesis with "no
# clock buffer candidates" (RSZ-0110). The flow has no switch for either step, so this hook
# replaces both for the stage that sources it, and each says in the log that it was left out.
proc repair_design_helper { } {
  puts "jv_rows: repair_design left out; the rows block takes no repair buffers"
}

proc clock_tree_synthesis { args } {
  puts "jv_rows: clock_tree_synthesis left out; the rows block has no clock tree"
}
