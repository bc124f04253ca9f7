if { ![info exists ::env(JV_ODB)] || ![file readable $::env(JV_ODB)] } {
  puts stderr "inventory: no readable database in JV_ODB"
  exit 1
}
read_db $::env(JV_ODB)
set block [ord::get_db_block]
if { $block == "NULL" } {
  puts stderr "inventory: $::env(JV_ODB) holds no block"
  exit 1
}

# UNITS, ROWS, INSTANCES
# Places and sizes are in database units; the end line counts rows and instances
puts "jv_unit [$block getDbUnitsPerMicron]"
set rows 0
foreach row [$block getRows] {
  set box [$row getBBox]
  puts "jv_row [$row getName] [$box yMin] [expr {[$box yMax] - [$box yMin]}] [$row getOrient]"
  incr rows
}
set insts 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set box [$inst getBBox]
  puts "jv_inst [$inst getName] [$master getName] [$box xMin] [$box yMin] [$master getWidth] [$master getHeight] [$inst getOrient]"
  incr insts
}
puts "jv_end $rows $insts"
