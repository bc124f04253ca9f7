* Two corners of a small kit for the model subset tests

.lib tt
.param corner_factor=1
.param sw_vth_shift=0
+ sw_tox_shift=0
.include fets.spice
.include "unused.spice"
.include models.spice
.endl tt

.lib ss
.param corner_factor=2
.param ss_only_shift=0.05
.include fets.spice
.include models.spice
.endl ss
