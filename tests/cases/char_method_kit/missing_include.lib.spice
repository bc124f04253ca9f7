* A section that includes a file that is not there
.lib tt
.param corner_factor=1
.include fets.spice
.include nofile.spice
.endl tt
