read_db $::env(JV_ODB)
set block [ord::get_db_block]

proc jv_taps { block } {
  set taps {}
  foreach inst [$block getInsts] {
    if { [[$inst getMaster] getName] == "jv_tap_1" } {
      lappend taps $inst
    }
  }
  return $taps
}

proc place { block master name x y orient } {
  set inst [odb::dbInst_create $block [[ord::get_db] findMaster $master] $name]
  $inst setOrient $orient
  $inst setLocation $x $y
  $inst setPlacementStatus PLACED
  return $inst
}

# EDIT
set tap [lindex [jv_taps $block] 0]
set box [$tap getBBox]
set x [$box xMin]
set y [$box yMin]
set orient [$tap getOrient]
switch $::env(JV_EDIT) {
  add_inverter {
    place $block sky130_fd_sc_hs__inv_1 foreign_inverter [$box xMax] $y $orient
  }
  swap_tap {
    odb::dbInst_destroy $tap
    place $block sky130_fd_sc_hs__tapvpwrvgnd_1 kit_tap $x $y $orient
  }
  join_tap {
    place $block sky130_fd_sc_hs__tapvpwrvgnd_1 kit_tap [$box xMax] $y $orient
  }
  drop_taps {
    foreach tap [jv_taps $block] {
      odb::dbInst_destroy $tap
    }
  }
  def_units {
    # A block read from a DEF at 100 units per micron carries these DEF units
    $block setDefUnits 100
  }
  default {
    puts stderr "rows_edit: no edit $::env(JV_EDIT)"
    exit 1
  }
}
write_db $::env(JV_OUT)
