PCell sweep: Ion of each extracted FET instance over the bare model device of the same W, L and nf
* written by pcell/ion_bench.py from pcell/instances.toml; run by signoff at each corner
* Ion at |Vgs| = |Vds| = vdd. Each drain has a 0 V source; the bare device has its own.

vsupply supply 0 {vdd}

* jv_pc_nfet_01v8_w042_nf1
vd1 supply d1 0
x1 d1 supply 0 0 jv_pc_nfet_01v8_w042_nf1
vdb1 supply db1 0
xb1_1 db1 supply 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* jv_pc_nfet_01v8_w042_nf2
vd2 supply d2 0
x2 d2 supply 0 0 jv_pc_nfet_01v8_w042_nf2
vdb2 supply db2 0
xb2_1 db2 supply 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb2_2 db2 supply 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* jv_pc_nfet_01v8_w200_nf4
vd3 supply d3 0
x3 d3 supply 0 0 jv_pc_nfet_01v8_w200_nf4
vdb3 supply db3 0
xb3_1 db3 supply 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xb3_2 db3 supply 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xb3_3 db3 supply 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xb3_4 db3 supply 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15

* jv_pc_pfet_01v8_w042_nf1
vd4 d4 0 0
x4 d4 0 supply supply jv_pc_pfet_01v8_w042_nf1
vdb4 db4 0 0
xb4_1 db4 0 supply supply sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* jv_pc_pfet_01v8_w069_nf1
vd5 d5 0 0
x5 d5 0 supply supply jv_pc_pfet_01v8_w069_nf1
vdb5 db5 0 0
xb5_1 db5 0 supply supply sky130_fd_pr__pfet_01v8 w=0.69 l=0.15

* jv_pc_pfet_01v8_w092_nf1
vd6 d6 0 0
x6 d6 0 supply supply jv_pc_pfet_01v8_w092_nf1
vdb6 db6 0 0
xb6_1 db6 0 supply supply sky130_fd_pr__pfet_01v8 w=0.92 l=0.15

* jv_pc_pfet_01v8_w100_nf1
vd7 d7 0 0
x7 d7 0 supply supply jv_pc_pfet_01v8_w100_nf1
vdb7 db7 0 0
xb7_1 db7 0 supply supply sky130_fd_pr__pfet_01v8 w=1 l=0.15

* jv_pc_pfet_01v8_w200_nf2
vd8 d8 0 0
x8 d8 0 supply supply jv_pc_pfet_01v8_w200_nf2
vdb8 db8 0 0
xb8_1 db8 0 supply supply sky130_fd_pr__pfet_01v8 w=2 l=0.15
xb8_2 db8 0 supply supply sky130_fd_pr__pfet_01v8 w=2 l=0.15

* jv_pc_pfet_01v8_hvt_w042_nf1
vd9 d9 0 0
x9 d9 0 supply supply jv_pc_pfet_01v8_hvt_w042_nf1
vdb9 db9 0 0
xb9_1 db9 0 supply supply sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* jv_pc_pfet_01v8_hvt_w054_nf1
vd10 d10 0 0
x10 d10 0 supply supply jv_pc_pfet_01v8_hvt_w054_nf1
vdb10 db10 0 0
xb10_1 db10 0 supply supply sky130_fd_pr__pfet_01v8_hvt w=0.54 l=0.15

* jv_pc_pfet_01v8_hvt_w085_nf1
vd11 d11 0 0
x11 d11 0 supply supply jv_pc_pfet_01v8_hvt_w085_nf1
vdb11 db11 0 0
xb11_1 db11 0 supply supply sky130_fd_pr__pfet_01v8_hvt w=0.85 l=0.15

* jv_pc_pfet_01v8_hvt_w097_nf2
vd12 d12 0 0
x12 d12 0 supply supply jv_pc_pfet_01v8_hvt_w097_nf2
vdb12 db12 0 0
xb12_1 db12 0 supply supply sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
xb12_2 db12 0 supply supply sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15

* jv_pc_nfet_01v8_lvt_w042_nf1
vd13 supply d13 0
x13 d13 supply 0 0 jv_pc_nfet_01v8_lvt_w042_nf1
vdb13 supply db13 0
xb13_1 db13 supply 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* jv_pc_nfet_01v8_lvt_w200_nf4
vd14 supply d14 0
x14 d14 supply 0 0 jv_pc_nfet_01v8_lvt_w200_nf4
vdb14 supply db14 0
xb14_1 db14 supply 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xb14_2 db14 supply 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xb14_3 db14 supply 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xb14_4 db14 supply 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15

* jv_pc_pfet_01v8_lvt_w091_nf1
vd15 d15 0 0
x15 d15 0 supply supply jv_pc_pfet_01v8_lvt_w091_nf1
vdb15 db15 0 0
xb15_1 db15 0 supply supply sky130_fd_pr__pfet_01v8_lvt w=0.91 l=0.35

* jv_pc_pfet_01v8_lvt_w200_nf2
vd16 d16 0 0
x16 d16 0 supply supply jv_pc_pfet_01v8_lvt_w200_nf2
vdb16 db16 0 0
xb16_1 db16 0 supply supply sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xb16_2 db16 0 supply supply sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35

.control
set num_threads=1
op

* ION IN UA AND RATIOS
let nfet_01v8_w042_nf1_ion_ua = i(vd1)*1e6
let nfet_01v8_w042_nf1_bare_ua = i(vdb1)*1e6
let nfet_01v8_w042_nf1_ratio = i(vd1)/i(vdb1)
print nfet_01v8_w042_nf1_ion_ua nfet_01v8_w042_nf1_bare_ua nfet_01v8_w042_nf1_ratio
let nfet_01v8_w042_nf2_ion_ua = i(vd2)*1e6
let nfet_01v8_w042_nf2_bare_ua = i(vdb2)*1e6
let nfet_01v8_w042_nf2_ratio = i(vd2)/i(vdb2)
print nfet_01v8_w042_nf2_ion_ua nfet_01v8_w042_nf2_bare_ua nfet_01v8_w042_nf2_ratio
let nfet_01v8_w200_nf4_ion_ua = i(vd3)*1e6
let nfet_01v8_w200_nf4_bare_ua = i(vdb3)*1e6
let nfet_01v8_w200_nf4_ratio = i(vd3)/i(vdb3)
print nfet_01v8_w200_nf4_ion_ua nfet_01v8_w200_nf4_bare_ua nfet_01v8_w200_nf4_ratio
let pfet_01v8_w042_nf1_ion_ua = i(vd4)*1e6
let pfet_01v8_w042_nf1_bare_ua = i(vdb4)*1e6
let pfet_01v8_w042_nf1_ratio = i(vd4)/i(vdb4)
print pfet_01v8_w042_nf1_ion_ua pfet_01v8_w042_nf1_bare_ua pfet_01v8_w042_nf1_ratio
let pfet_01v8_w069_nf1_ion_ua = i(vd5)*1e6
let pfet_01v8_w069_nf1_bare_ua = i(vdb5)*1e6
let pfet_01v8_w069_nf1_ratio = i(vd5)/i(vdb5)
print pfet_01v8_w069_nf1_ion_ua pfet_01v8_w069_nf1_bare_ua pfet_01v8_w069_nf1_ratio
let pfet_01v8_w092_nf1_ion_ua = i(vd6)*1e6
let pfet_01v8_w092_nf1_bare_ua = i(vdb6)*1e6
let pfet_01v8_w092_nf1_ratio = i(vd6)/i(vdb6)
print pfet_01v8_w092_nf1_ion_ua pfet_01v8_w092_nf1_bare_ua pfet_01v8_w092_nf1_ratio
let pfet_01v8_w100_nf1_ion_ua = i(vd7)*1e6
let pfet_01v8_w100_nf1_bare_ua = i(vdb7)*1e6
let pfet_01v8_w100_nf1_ratio = i(vd7)/i(vdb7)
print pfet_01v8_w100_nf1_ion_ua pfet_01v8_w100_nf1_bare_ua pfet_01v8_w100_nf1_ratio
let pfet_01v8_w200_nf2_ion_ua = i(vd8)*1e6
let pfet_01v8_w200_nf2_bare_ua = i(vdb8)*1e6
let pfet_01v8_w200_nf2_ratio = i(vd8)/i(vdb8)
print pfet_01v8_w200_nf2_ion_ua pfet_01v8_w200_nf2_bare_ua pfet_01v8_w200_nf2_ratio
let pfet_01v8_hvt_w042_nf1_ion_ua = i(vd9)*1e6
let pfet_01v8_hvt_w042_nf1_bare_ua = i(vdb9)*1e6
let pfet_01v8_hvt_w042_nf1_ratio = i(vd9)/i(vdb9)
print pfet_01v8_hvt_w042_nf1_ion_ua pfet_01v8_hvt_w042_nf1_bare_ua pfet_01v8_hvt_w042_nf1_ratio
let pfet_01v8_hvt_w054_nf1_ion_ua = i(vd10)*1e6
let pfet_01v8_hvt_w054_nf1_bare_ua = i(vdb10)*1e6
let pfet_01v8_hvt_w054_nf1_ratio = i(vd10)/i(vdb10)
print pfet_01v8_hvt_w054_nf1_ion_ua pfet_01v8_hvt_w054_nf1_bare_ua pfet_01v8_hvt_w054_nf1_ratio
let pfet_01v8_hvt_w085_nf1_ion_ua = i(vd11)*1e6
let pfet_01v8_hvt_w085_nf1_bare_ua = i(vdb11)*1e6
let pfet_01v8_hvt_w085_nf1_ratio = i(vd11)/i(vdb11)
print pfet_01v8_hvt_w085_nf1_ion_ua pfet_01v8_hvt_w085_nf1_bare_ua pfet_01v8_hvt_w085_nf1_ratio
let pfet_01v8_hvt_w097_nf2_ion_ua = i(vd12)*1e6
let pfet_01v8_hvt_w097_nf2_bare_ua = i(vdb12)*1e6
let pfet_01v8_hvt_w097_nf2_ratio = i(vd12)/i(vdb12)
print pfet_01v8_hvt_w097_nf2_ion_ua pfet_01v8_hvt_w097_nf2_bare_ua pfet_01v8_hvt_w097_nf2_ratio
let nfet_01v8_lvt_w042_nf1_ion_ua = i(vd13)*1e6
let nfet_01v8_lvt_w042_nf1_bare_ua = i(vdb13)*1e6
let nfet_01v8_lvt_w042_nf1_ratio = i(vd13)/i(vdb13)
print nfet_01v8_lvt_w042_nf1_ion_ua nfet_01v8_lvt_w042_nf1_bare_ua nfet_01v8_lvt_w042_nf1_ratio
let nfet_01v8_lvt_w200_nf4_ion_ua = i(vd14)*1e6
let nfet_01v8_lvt_w200_nf4_bare_ua = i(vdb14)*1e6
let nfet_01v8_lvt_w200_nf4_ratio = i(vd14)/i(vdb14)
print nfet_01v8_lvt_w200_nf4_ion_ua nfet_01v8_lvt_w200_nf4_bare_ua nfet_01v8_lvt_w200_nf4_ratio
let pfet_01v8_lvt_w091_nf1_ion_ua = i(vd15)*1e6
let pfet_01v8_lvt_w091_nf1_bare_ua = i(vdb15)*1e6
let pfet_01v8_lvt_w091_nf1_ratio = i(vd15)/i(vdb15)
print pfet_01v8_lvt_w091_nf1_ion_ua pfet_01v8_lvt_w091_nf1_bare_ua pfet_01v8_lvt_w091_nf1_ratio
let pfet_01v8_lvt_w200_nf2_ion_ua = i(vd16)*1e6
let pfet_01v8_lvt_w200_nf2_bare_ua = i(vdb16)*1e6
let pfet_01v8_lvt_w200_nf2_ratio = i(vd16)/i(vdb16)
print pfet_01v8_lvt_w200_nf2_ion_ua pfet_01v8_lvt_w200_nf2_bare_ua pfet_01v8_lvt_w200_nf2_ratio

* LEAST RATIO
* let has no two-argument min, so it is written with abs.
let worst_ratio = nfet_01v8_w042_nf1_ratio
let worst_ratio = (worst_ratio+nfet_01v8_w042_nf2_ratio-abs(worst_ratio-nfet_01v8_w042_nf2_ratio))/2
let worst_ratio = (worst_ratio+nfet_01v8_w200_nf4_ratio-abs(worst_ratio-nfet_01v8_w200_nf4_ratio))/2
let worst_ratio = (worst_ratio+pfet_01v8_w042_nf1_ratio-abs(worst_ratio-pfet_01v8_w042_nf1_ratio))/2
let worst_ratio = (worst_ratio+pfet_01v8_w069_nf1_ratio-abs(worst_ratio-pfet_01v8_w069_nf1_ratio))/2
let worst_ratio = (worst_ratio+pfet_01v8_w092_nf1_ratio-abs(worst_ratio-pfet_01v8_w092_nf1_ratio))/2
let worst_ratio = (worst_ratio+pfet_01v8_w100_nf1_ratio-abs(worst_ratio-pfet_01v8_w100_nf1_ratio))/2
let worst_ratio = (worst_ratio+pfet_01v8_w200_nf2_ratio-abs(worst_ratio-pfet_01v8_w200_nf2_ratio))/2
let worst_ratio = (worst_ratio+pfet_01v8_hvt_w042_nf1_ratio-abs(worst_ratio-pfet_01v8_hvt_w042_nf1_ratio))/2
let worst_ratio = (worst_ratio+pfet_01v8_hvt_w054_nf1_ratio-abs(worst_ratio-pfet_01v8_hvt_w054_nf1_ratio))/2
let worst_ratio = (worst_ratio+pfet_01v8_hvt_w085_nf1_ratio-abs(worst_ratio-pfet_01v8_hvt_w085_nf1_ratio))/2
let worst_ratio = (worst_ratio+pfet_01v8_hvt_w097_nf2_ratio-abs(worst_ratio-pfet_01v8_hvt_w097_nf2_ratio))/2
let worst_ratio = (worst_ratio+nfet_01v8_lvt_w042_nf1_ratio-abs(worst_ratio-nfet_01v8_lvt_w042_nf1_ratio))/2
let worst_ratio = (worst_ratio+nfet_01v8_lvt_w200_nf4_ratio-abs(worst_ratio-nfet_01v8_lvt_w200_nf4_ratio))/2
let worst_ratio = (worst_ratio+pfet_01v8_lvt_w091_nf1_ratio-abs(worst_ratio-pfet_01v8_lvt_w091_nf1_ratio))/2
let worst_ratio = (worst_ratio+pfet_01v8_lvt_w200_nf2_ratio-abs(worst_ratio-pfet_01v8_lvt_w200_nf2_ratio))/2
print worst_ratio
.endc
.end
