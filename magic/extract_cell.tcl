# magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc magic/extract_cell.tcl
# with CELL, GDS, OUT_DIR and PARASITICS (c or rc) in the environment; compare/extract.py gives it
# a flat copy of the cell
source [file join [file dirname [file normalize [info script]]] env.tcl]
require_env extract_cell {CELL GDS OUT_DIR PARASITICS}
set cell $::env(CELL)
set parasitics $::env(PARASITICS)
if {$parasitics ni {c rc}} {
    puts stderr "extract_cell: PARASITICS is '$parasitics', not c or rc"
    exit 1
}
set gds [file normalize $::env(GDS)]
require_gds extract_cell $gds
file mkdir $::env(OUT_DIR)
cd $::env(OUT_DIR)
file delete -force flat.spice $cell.ext $cell.res.ext
crashbackups stop
drc off

# READ
gds read $gds
# Magic's load makes an empty cell of a name that it has not read, and carries on
if {[cellname list exists $cell] eq 0} {
    puts stderr "extract_cell: $gds has no cell $cell"
    exit 1
}
load $cell
select top cell
select clear
select area
if {[llength [lindex [what -list] 0]] == 0} {
    puts stderr "extract_cell: $cell in $gds has no paint"
    exit 1
}
select clear
select top cell
expand

# EXTRACT
# The settings of signoff's extraction of our cells, as its logged script runs them
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
if {$parasitics eq "c"} {
    extract no resistance
    extract do aliases
    extract all
} else {
    port makeall
    extract all
    extresist threshold 0
    extresist tolerance 1e-6
    extresist all
    ext2spice extresist on
}
ext2spice -o flat.spice
if {![file exists flat.spice]} {
    puts stderr "extract_cell: ext2spice wrote no flat.spice for $cell"
    exit 1
}
puts "extract_cell: wrote [file join [pwd] flat.spice]"
quit -noprompt
