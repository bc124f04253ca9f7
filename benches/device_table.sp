Jevra device table, W = 1 um, tt, |Vds| = 1.8 V, gmin 1e-18, 25 C and 100 C
* run from the repository root: ngspice -b benches/device_table.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.options gmin=1e-18

vsupply vdd 0 1.8
vdrive drive 0 0
* The pfet gates sit at vdd - drive, so one sweep sets |Vgs| of both polarities
egate pgate 0 vdd drive 1

* Each drain current is read in a 0 V source
vpfet_01v8 dpfet_01v8 0 0
xpfet_01v8 dpfet_01v8 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
vpfet_01v8_hvt dpfet_01v8_hvt 0 0
xpfet_01v8_hvt dpfet_01v8_hvt pgate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
vpfet_01v8_lvt dpfet_01v8_lvt 0 0
xpfet_01v8_lvt dpfet_01v8_lvt pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
vnfet_01v8 vdd dnfet_01v8 0
xnfet_01v8 dnfet_01v8 drive 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
vnfet_01v8_lvt vdd dnfet_01v8_lvt 0
xnfet_01v8_lvt dnfet_01v8_lvt drive 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15

* Vt is read where |Id| = 100 nA x W/L: 666.667 nA at L = 0.15 um and 285.714 nA at L = 0.35 um
.control
set num_threads=1
foreach celsius 25 100
  option temp=$celsius
  * The sweep runs past 1.8 V, because a find at its last point is out of the interval
  dc vdrive 0 1.805 0.001
  foreach device pfet_01v8 pfet_01v8_hvt nfet_01v8 nfet_01v8_lvt
    meas dc ioff_{$device}_$celsius find i(v$device) at=0
    meas dc ion_{$device}_$celsius find i(v$device) at=1.8
    meas dc vt_{$device}_$celsius when i(v$device)=666.667n
  end
  meas dc ioff_pfet_01v8_lvt_$celsius find i(vpfet_01v8_lvt) at=0
  meas dc ion_pfet_01v8_lvt_$celsius find i(vpfet_01v8_lvt) at=1.8
  meas dc vt_pfet_01v8_lvt_$celsius when i(vpfet_01v8_lvt)=285.714n
end
quit
.endc
.end
