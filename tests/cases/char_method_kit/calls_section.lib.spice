* A section that calls another section
.lib tt
.param corner_factor=1
.lib "kit.lib.spice" ss
.endl tt
