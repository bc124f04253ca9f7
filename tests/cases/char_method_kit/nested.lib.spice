* A section whose whole file includes the subcircuit the cell uses
.lib tt
.include "nested_outer.spice"
.endl tt
