* A section whose whole file declares its subcircuit with a tab
.lib tt
.include fets.spice
.include tab_models.spice
.endl tt
