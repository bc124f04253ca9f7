# magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc magic/extract.tcl
# with CELL, GDS and OUT_DIR in the environment
source [file join [file dirname [file normalize [info script]]] env.tcl]
require_env extract {CELL GDS OUT_DIR}
set cell $::env(CELL)
set gds [file normalize $::env(GDS)]
require_gds extract $gds
file mkdir $::env(OUT_DIR)
cd $::env(OUT_DIR)
set spice [file join [pwd] $cell.spice]
file delete -force $spice $cell.ext

# READ
gds readonly true
gds rescale false
gds read $gds
if {[lsearch [cellname list allcells] $cell] < 0} {
    puts stderr "extract: $gds has no cell $cell"
    exit 1
}

# FLATTEN
# Flatten into a scratch cell and take the name back, so that the subcircuit is named CELL
load $cell
flatten ${cell}_flat
load ${cell}_flat
cellname delete $cell
cellname rename ${cell}_flat $cell

# EXTRACT
extract no all
extract all
ext2spice lvs
# Keep W and L in um; with scale on, Magic writes lambda units under .option scale
ext2spice scale off
ext2spice cthresh infinite
ext2spice rthresh infinite
ext2spice -o $spice
if {![file exists $spice]} {
    puts stderr "extract: ext2spice wrote no $spice"
    exit 1
}
puts "extract: wrote $spice"
exit 0
