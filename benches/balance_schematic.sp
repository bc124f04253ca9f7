jv_xor2_1 schematic balance, tt 25 C 1.8 V, 0.1 ns input transition, 10 fF load
* run from the repository root: ngspice -b benches/balance_schematic.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/jv_xor2_1/jv_xor2_1.spice
.options gmin=1e-18
.temp 25

* A 0-100 % ramp of 0.1 ns / 0.6 gives 0.1 ns from 20 to 80 %.
.param supply=1.8 ramp={0.1n/0.6} load=10f

* Keep the driver at the sizes of XNY and XPY in the cell.
.subckt driver in out VGND VPWR
XN out in VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP out in VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.92 l=0.15
.ends

vdd vdd 0 {supply}

* IDEAL SOURCES
va_at_b0_a a_at_b0_a 0 pwl(0 0 1n 0 {1n+ramp} {supply} 3n {supply} {3n+ramp} 0)
va_at_b0_b a_at_b0_b 0 0
xa_at_b0 a_at_b0_a a_at_b0_b 0 0 vdd vdd a_at_b0_y jv_xor2_1
ca_at_b0 a_at_b0_y 0 {load}
va_at_b1_a a_at_b1_a 0 pwl(0 0 1n 0 {1n+ramp} {supply} 3n {supply} {3n+ramp} 0)
va_at_b1_b a_at_b1_b 0 {supply}
xa_at_b1 a_at_b1_a a_at_b1_b 0 0 vdd vdd a_at_b1_y jv_xor2_1
ca_at_b1 a_at_b1_y 0 {load}
vb_at_a0_b b_at_a0_b 0 pwl(0 0 1n 0 {1n+ramp} {supply} 3n {supply} {3n+ramp} 0)
vb_at_a0_a b_at_a0_a 0 0
xb_at_a0 b_at_a0_a b_at_a0_b 0 0 vdd vdd b_at_a0_y jv_xor2_1
cb_at_a0 b_at_a0_y 0 {load}
vb_at_a1_b b_at_a1_b 0 pwl(0 0 1n 0 {1n+ramp} {supply} 3n {supply} {3n+ramp} 0)
vb_at_a1_a b_at_a1_a 0 {supply}
xb_at_a1 b_at_a1_a b_at_a1_b 0 0 vdd vdd b_at_a1_y jv_xor2_1
cb_at_a1 b_at_a1_y 0 {load}

* REALISTIC DRIVER
vdriven_a_at_b0_a driven_a_at_b0_a_source 0 pwl(0 {supply} 1n {supply} {1n+ramp} 0 3n 0 {3n+ramp} {supply})
vdriven_a_at_b0_b driven_a_at_b0_b_source 0 {supply}
xdriven_a_at_b0_a_driver driven_a_at_b0_a_source driven_a_at_b0_a 0 vdd driver
xdriven_a_at_b0_b_driver driven_a_at_b0_b_source driven_a_at_b0_b 0 vdd driver
xdriven_a_at_b0 driven_a_at_b0_a driven_a_at_b0_b 0 0 vdd vdd driven_a_at_b0_y jv_xor2_1
cdriven_a_at_b0 driven_a_at_b0_y 0 {load}
vdriven_a_at_b1_a driven_a_at_b1_a_source 0 pwl(0 {supply} 1n {supply} {1n+ramp} 0 3n 0 {3n+ramp} {supply})
vdriven_a_at_b1_b driven_a_at_b1_b_source 0 0
xdriven_a_at_b1_a_driver driven_a_at_b1_a_source driven_a_at_b1_a 0 vdd driver
xdriven_a_at_b1_b_driver driven_a_at_b1_b_source driven_a_at_b1_b 0 vdd driver
xdriven_a_at_b1 driven_a_at_b1_a driven_a_at_b1_b 0 0 vdd vdd driven_a_at_b1_y jv_xor2_1
cdriven_a_at_b1 driven_a_at_b1_y 0 {load}
vdriven_b_at_a0_b driven_b_at_a0_b_source 0 pwl(0 {supply} 1n {supply} {1n+ramp} 0 3n 0 {3n+ramp} {supply})
vdriven_b_at_a0_a driven_b_at_a0_a_source 0 {supply}
xdriven_b_at_a0_b_driver driven_b_at_a0_b_source driven_b_at_a0_b 0 vdd driver
xdriven_b_at_a0_a_driver driven_b_at_a0_a_source driven_b_at_a0_a 0 vdd driver
xdriven_b_at_a0 driven_b_at_a0_a driven_b_at_a0_b 0 0 vdd vdd driven_b_at_a0_y jv_xor2_1
cdriven_b_at_a0 driven_b_at_a0_y 0 {load}
vdriven_b_at_a1_b driven_b_at_a1_b_source 0 pwl(0 {supply} 1n {supply} {1n+ramp} 0 3n 0 {3n+ramp} {supply})
vdriven_b_at_a1_a driven_b_at_a1_a_source 0 0
xdriven_b_at_a1_b_driver driven_b_at_a1_b_source driven_b_at_a1_b 0 vdd driver
xdriven_b_at_a1_a_driver driven_b_at_a1_a_source driven_b_at_a1_a 0 vdd driver
xdriven_b_at_a1 driven_b_at_a1_a driven_b_at_a1_b 0 0 vdd vdd driven_b_at_a1_y jv_xor2_1
cdriven_b_at_a1 driven_b_at_a1_y 0 {load}

.tran 1p 5n

.control
set num_threads=1
run

* DELAYS AT 50 %
meas tran a_at_b0_tplh_s trig v(a_at_b0_a) val=0.9 rise=1 targ v(a_at_b0_y) val=0.9 rise=1
meas tran a_at_b0_tphl_s trig v(a_at_b0_a) val=0.9 fall=1 targ v(a_at_b0_y) val=0.9 fall=1
meas tran a_at_b1_tphl_s trig v(a_at_b1_a) val=0.9 rise=1 targ v(a_at_b1_y) val=0.9 fall=1
meas tran a_at_b1_tplh_s trig v(a_at_b1_a) val=0.9 fall=1 targ v(a_at_b1_y) val=0.9 rise=1
meas tran b_at_a0_tplh_s trig v(b_at_a0_b) val=0.9 rise=1 targ v(b_at_a0_y) val=0.9 rise=1
meas tran b_at_a0_tphl_s trig v(b_at_a0_b) val=0.9 fall=1 targ v(b_at_a0_y) val=0.9 fall=1
meas tran b_at_a1_tphl_s trig v(b_at_a1_b) val=0.9 rise=1 targ v(b_at_a1_y) val=0.9 fall=1
meas tran b_at_a1_tplh_s trig v(b_at_a1_b) val=0.9 fall=1 targ v(b_at_a1_y) val=0.9 rise=1
meas tran driven_a_at_b0_tplh_s trig v(driven_a_at_b0_a) val=0.9 rise=1 targ v(driven_a_at_b0_y) val=0.9 rise=1
meas tran driven_a_at_b0_tphl_s trig v(driven_a_at_b0_a) val=0.9 fall=1 targ v(driven_a_at_b0_y) val=0.9 fall=1
meas tran driven_a_at_b0_tplh_source_s trig v(driven_a_at_b0_a_source) val=0.9 fall=1 targ v(driven_a_at_b0_y) val=0.9 rise=1
meas tran driven_a_at_b0_tphl_source_s trig v(driven_a_at_b0_a_source) val=0.9 rise=1 targ v(driven_a_at_b0_y) val=0.9 fall=1
meas tran driven_a_at_b1_tphl_s trig v(driven_a_at_b1_a) val=0.9 rise=1 targ v(driven_a_at_b1_y) val=0.9 fall=1
meas tran driven_a_at_b1_tplh_s trig v(driven_a_at_b1_a) val=0.9 fall=1 targ v(driven_a_at_b1_y) val=0.9 rise=1
meas tran driven_a_at_b1_tphl_source_s trig v(driven_a_at_b1_a_source) val=0.9 fall=1 targ v(driven_a_at_b1_y) val=0.9 fall=1
meas tran driven_a_at_b1_tplh_source_s trig v(driven_a_at_b1_a_source) val=0.9 rise=1 targ v(driven_a_at_b1_y) val=0.9 rise=1
meas tran driven_b_at_a0_tplh_s trig v(driven_b_at_a0_b) val=0.9 rise=1 targ v(driven_b_at_a0_y) val=0.9 rise=1
meas tran driven_b_at_a0_tphl_s trig v(driven_b_at_a0_b) val=0.9 fall=1 targ v(driven_b_at_a0_y) val=0.9 fall=1
meas tran driven_b_at_a0_tplh_source_s trig v(driven_b_at_a0_b_source) val=0.9 fall=1 targ v(driven_b_at_a0_y) val=0.9 rise=1
meas tran driven_b_at_a0_tphl_source_s trig v(driven_b_at_a0_b_source) val=0.9 rise=1 targ v(driven_b_at_a0_y) val=0.9 fall=1
meas tran driven_b_at_a1_tphl_s trig v(driven_b_at_a1_b) val=0.9 rise=1 targ v(driven_b_at_a1_y) val=0.9 fall=1
meas tran driven_b_at_a1_tplh_s trig v(driven_b_at_a1_b) val=0.9 fall=1 targ v(driven_b_at_a1_y) val=0.9 rise=1
meas tran driven_b_at_a1_tphl_source_s trig v(driven_b_at_a1_b_source) val=0.9 fall=1 targ v(driven_b_at_a1_y) val=0.9 fall=1
meas tran driven_b_at_a1_tplh_source_s trig v(driven_b_at_a1_b_source) val=0.9 rise=1 targ v(driven_b_at_a1_y) val=0.9 rise=1

* DRIVEN PIN TRANSITIONS
meas tran driven_a_rise_s trig v(driven_a_at_b1_a) val=0.36 rise=1 targ v(driven_a_at_b1_a) val=1.44 rise=1
meas tran driven_a_fall_s trig v(driven_a_at_b1_a) val=1.44 fall=1 targ v(driven_a_at_b1_a) val=0.36 fall=1
meas tran driven_b_rise_s trig v(driven_b_at_a1_b) val=0.36 rise=1 targ v(driven_b_at_a1_b) val=1.44 rise=1
meas tran driven_b_fall_s trig v(driven_b_at_a1_b) val=1.44 fall=1 targ v(driven_b_at_a1_b) val=0.36 fall=1


* FIGURES IN PS AND PERCENT
echo
let a_at_b0_tplh = a_at_b0_tplh_s*1e12
let a_at_b0_tphl = a_at_b0_tphl_s*1e12
let a_at_b1_tplh = a_at_b1_tplh_s*1e12
let a_at_b1_tphl = a_at_b1_tphl_s*1e12
let b_at_a0_tplh = b_at_a0_tplh_s*1e12
let b_at_a0_tphl = b_at_a0_tphl_s*1e12
let b_at_a1_tplh = b_at_a1_tplh_s*1e12
let b_at_a1_tphl = b_at_a1_tphl_s*1e12
print a_at_b0_tplh a_at_b0_tphl a_at_b1_tplh a_at_b1_tphl b_at_a0_tplh b_at_a0_tphl b_at_a1_tplh b_at_a1_tphl
* let has no two-argument max or min, so both are written with abs.
let a_tplh = (a_at_b0_tplh+a_at_b1_tplh+abs(a_at_b0_tplh-a_at_b1_tplh))/2
let a_tphl = (a_at_b0_tphl+a_at_b1_tphl+abs(a_at_b0_tphl-a_at_b1_tphl))/2
let b_tplh = (b_at_a0_tplh+b_at_a1_tplh+abs(b_at_a0_tplh-b_at_a1_tplh))/2
let b_tphl = (b_at_a0_tphl+b_at_a1_tphl+abs(b_at_a0_tphl-b_at_a1_tphl))/2
print a_tplh a_tphl b_tplh b_tphl
let a_rise_fall = 100*abs(a_tplh-a_tphl)/((a_tplh+a_tphl-abs(a_tplh-a_tphl))/2)
let b_rise_fall = 100*abs(b_tplh-b_tphl)/((b_tplh+b_tphl-abs(b_tplh-b_tphl))/2)
let tplh_a_b = 100*abs(a_tplh-b_tplh)/((a_tplh+b_tplh-abs(a_tplh-b_tplh))/2)
let tphl_a_b = 100*abs(a_tphl-b_tphl)/((a_tphl+b_tphl-abs(a_tphl-b_tphl))/2)
let jv_xor2_1_rise_fall_pct = (a_rise_fall+b_rise_fall+abs(a_rise_fall-b_rise_fall))/2
let jv_xor2_1_a_b_pct = (tplh_a_b+tphl_a_b+abs(tplh_a_b-tphl_a_b))/2
print jv_xor2_1_rise_fall_pct jv_xor2_1_a_b_pct
let driven_a_at_b0_tplh = driven_a_at_b0_tplh_s*1e12
let driven_a_at_b0_tphl = driven_a_at_b0_tphl_s*1e12
let driven_a_at_b1_tplh = driven_a_at_b1_tplh_s*1e12
let driven_a_at_b1_tphl = driven_a_at_b1_tphl_s*1e12
let driven_b_at_a0_tplh = driven_b_at_a0_tplh_s*1e12
let driven_b_at_a0_tphl = driven_b_at_a0_tphl_s*1e12
let driven_b_at_a1_tplh = driven_b_at_a1_tplh_s*1e12
let driven_b_at_a1_tphl = driven_b_at_a1_tphl_s*1e12
print driven_a_at_b0_tplh driven_a_at_b0_tphl driven_a_at_b1_tplh driven_a_at_b1_tphl driven_b_at_a0_tplh driven_b_at_a0_tphl driven_b_at_a1_tplh driven_b_at_a1_tphl
let driven_a_tplh = (driven_a_at_b0_tplh+driven_a_at_b1_tplh+abs(driven_a_at_b0_tplh-driven_a_at_b1_tplh))/2
let driven_a_tphl = (driven_a_at_b0_tphl+driven_a_at_b1_tphl+abs(driven_a_at_b0_tphl-driven_a_at_b1_tphl))/2
let driven_b_tplh = (driven_b_at_a0_tplh+driven_b_at_a1_tplh+abs(driven_b_at_a0_tplh-driven_b_at_a1_tplh))/2
let driven_b_tphl = (driven_b_at_a0_tphl+driven_b_at_a1_tphl+abs(driven_b_at_a0_tphl-driven_b_at_a1_tphl))/2
print driven_a_tplh driven_a_tphl driven_b_tplh driven_b_tphl
let driven_a_tplh_from_source = (driven_a_at_b0_tplh_source_s*1e12+driven_a_at_b1_tplh_source_s*1e12+abs(driven_a_at_b0_tplh_source_s*1e12-driven_a_at_b1_tplh_source_s*1e12))/2
let driven_a_tphl_from_source = (driven_a_at_b0_tphl_source_s*1e12+driven_a_at_b1_tphl_source_s*1e12+abs(driven_a_at_b0_tphl_source_s*1e12-driven_a_at_b1_tphl_source_s*1e12))/2
let driven_b_tplh_from_source = (driven_b_at_a0_tplh_source_s*1e12+driven_b_at_a1_tplh_source_s*1e12+abs(driven_b_at_a0_tplh_source_s*1e12-driven_b_at_a1_tplh_source_s*1e12))/2
let driven_b_tphl_from_source = (driven_b_at_a0_tphl_source_s*1e12+driven_b_at_a1_tphl_source_s*1e12+abs(driven_b_at_a0_tphl_source_s*1e12-driven_b_at_a1_tphl_source_s*1e12))/2
print driven_a_tplh_from_source driven_a_tphl_from_source driven_b_tplh_from_source driven_b_tphl_from_source
let driven_a_rise_fall = 100*abs(driven_a_tplh-driven_a_tphl)/((driven_a_tplh+driven_a_tphl-abs(driven_a_tplh-driven_a_tphl))/2)
let driven_b_rise_fall = 100*abs(driven_b_tplh-driven_b_tphl)/((driven_b_tplh+driven_b_tphl-abs(driven_b_tplh-driven_b_tphl))/2)
let driven_tplh_a_b = 100*abs(driven_a_tplh-driven_b_tplh)/((driven_a_tplh+driven_b_tplh-abs(driven_a_tplh-driven_b_tplh))/2)
let driven_tphl_a_b = 100*abs(driven_a_tphl-driven_b_tphl)/((driven_a_tphl+driven_b_tphl-abs(driven_a_tphl-driven_b_tphl))/2)
let jv_xor2_1_driven_rise_fall_pct = (driven_a_rise_fall+driven_b_rise_fall+abs(driven_a_rise_fall-driven_b_rise_fall))/2
let jv_xor2_1_driven_a_b_pct = (driven_tplh_a_b+driven_tphl_a_b+abs(driven_tplh_a_b-driven_tphl_a_b))/2
print jv_xor2_1_driven_rise_fall_pct jv_xor2_1_driven_a_b_pct
let driven_a_rise = driven_a_rise_s*1e12
let driven_a_fall = driven_a_fall_s*1e12
let driven_b_rise = driven_b_rise_s*1e12
let driven_b_fall = driven_b_fall_s*1e12
print driven_a_rise driven_a_fall driven_b_rise driven_b_fall
.endc
.end
