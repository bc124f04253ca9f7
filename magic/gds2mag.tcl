# magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc magic/gds2mag.tcl
# with CELL, GDS and MAG_DIR in the environment, and LEF_CLASS for a class other than CORE
source [file join [file dirname [file normalize [info script]]] env.tcl]
require_env gds2mag {CELL GDS MAG_DIR}
set cell $::env(CELL)
set gds [file normalize $::env(GDS)]
require_gds gds2mag $gds
file mkdir $::env(MAG_DIR)
cd $::env(MAG_DIR)
gds readonly false
gds rescale false
gds read $gds
if {[lsearch [cellname list allcells] $cell] < 0} {
    puts stderr "gds2mag: $gds has no cell $cell"
    exit 1
}
load $cell
select top cell
# The row's rails and wells come from the GDS as drawn; a PCell instance is a block
if {[info exists ::env(LEF_CLASS)] && $::env(LEF_CLASS) ne ""} {
    property LEFclass $::env(LEF_CLASS)
} else {
    property LEFclass CORE
}
save $cell
puts "gds2mag: wrote [file join $::env(MAG_DIR) $cell.mag]"
exit 0
