# magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc magic/gds2mag.tcl
# with CELL, GDS and MAG_DIR in the environment, and LEF_CLASS for a class other than CORE
foreach name {CELL GDS MAG_DIR} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "gds2mag: $name is not set"
        exit 1
    }
}
set cell $::env(CELL)
set gds [file normalize $::env(GDS)]
if {![file exists $gds]} {
    puts stderr "gds2mag: no GDS $gds"
    exit 1
}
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
