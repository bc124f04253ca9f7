nfet_01v8 at W = 1 and 2 um, tt 25 C, Vgs = 0 and 1.8 V, Vds = 1.8 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.options gmin=1e-18
.temp 25

vsupply vdd 0 1.8
von on 0 1.8
vnarrow vdd narrow 0
xnarrow narrow on 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
vwide vdd wide 0
xwide wide on 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
voff vdd off 0
xoff off 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15

.control
set num_threads=1
op
print i(vnarrow) i(vwide) i(voff)
quit
.endc
.end
