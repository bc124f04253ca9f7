jv_xor2_1 balance, 0.1 ns input transition, 10 fF load

* A 0-100 % ramp of 0.1 ns / 0.6 gives 0.1 ns from 20 to 80 %.
.param ramp={0.1n/0.6} load=10f

vsupply supply 0 {vdd}

* A ARC
va_at_b0_a a_at_b0_a 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0)
va_at_b0_b a_at_b0_b 0 0
xa_at_b0 a_at_b0_a a_at_b0_b 0 0 supply supply a_at_b0_y jv_xor2_1
ca_at_b0 a_at_b0_y 0 {load}
va_at_b1_a a_at_b1_a 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0)
va_at_b1_b a_at_b1_b 0 {vdd}
xa_at_b1 a_at_b1_a a_at_b1_b 0 0 supply supply a_at_b1_y jv_xor2_1
ca_at_b1 a_at_b1_y 0 {load}

* B ARC
vb_at_a0_b b_at_a0_b 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0)
vb_at_a0_a b_at_a0_a 0 0
xb_at_a0 b_at_a0_a b_at_a0_b 0 0 supply supply b_at_a0_y jv_xor2_1
cb_at_a0 b_at_a0_y 0 {load}
vb_at_a1_b b_at_a1_b 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0)
vb_at_a1_a b_at_a1_a 0 {vdd}
xb_at_a1 b_at_a1_a b_at_a1_b 0 0 supply supply b_at_a1_y jv_xor2_1
cb_at_a1 b_at_a1_y 0 {load}

.tran 1p 5n 0 5p

.control
set num_threads=1
run
let half = v(supply)[0]/2

* DELAYS AT 50 %
meas tran a_at_b0_tplh_s trig v(a_at_b0_a) val=$&half rise=1 targ v(a_at_b0_y) val=$&half rise=1
meas tran a_at_b0_tphl_s trig v(a_at_b0_a) val=$&half fall=1 targ v(a_at_b0_y) val=$&half fall=1
meas tran a_at_b1_tphl_s trig v(a_at_b1_a) val=$&half rise=1 targ v(a_at_b1_y) val=$&half fall=1
meas tran a_at_b1_tplh_s trig v(a_at_b1_a) val=$&half fall=1 targ v(a_at_b1_y) val=$&half rise=1
meas tran b_at_a0_tplh_s trig v(b_at_a0_b) val=$&half rise=1 targ v(b_at_a0_y) val=$&half rise=1
meas tran b_at_a0_tphl_s trig v(b_at_a0_b) val=$&half fall=1 targ v(b_at_a0_y) val=$&half fall=1
meas tran b_at_a1_tphl_s trig v(b_at_a1_b) val=$&half rise=1 targ v(b_at_a1_y) val=$&half fall=1
meas tran b_at_a1_tplh_s trig v(b_at_a1_b) val=$&half fall=1 targ v(b_at_a1_y) val=$&half rise=1

* SIDE STATES IN PS
echo
let jv_xor2_1_a_at_b0_tplh_ps = a_at_b0_tplh_s*1e12
let jv_xor2_1_a_at_b0_tphl_ps = a_at_b0_tphl_s*1e12
let jv_xor2_1_a_at_b1_tplh_ps = a_at_b1_tplh_s*1e12
let jv_xor2_1_a_at_b1_tphl_ps = a_at_b1_tphl_s*1e12
let jv_xor2_1_b_at_a0_tplh_ps = b_at_a0_tplh_s*1e12
let jv_xor2_1_b_at_a0_tphl_ps = b_at_a0_tphl_s*1e12
let jv_xor2_1_b_at_a1_tplh_ps = b_at_a1_tplh_s*1e12
let jv_xor2_1_b_at_a1_tphl_ps = b_at_a1_tphl_s*1e12
print jv_xor2_1_a_at_b0_tplh_ps jv_xor2_1_a_at_b0_tphl_ps jv_xor2_1_a_at_b1_tplh_ps jv_xor2_1_a_at_b1_tphl_ps
print jv_xor2_1_b_at_a0_tplh_ps jv_xor2_1_b_at_a0_tphl_ps jv_xor2_1_b_at_a1_tplh_ps jv_xor2_1_b_at_a1_tphl_ps

* SLOWEST SIDE STATE
* let has no two-argument max or min, so both are written with abs.
let a_tplh = (jv_xor2_1_a_at_b0_tplh_ps+jv_xor2_1_a_at_b1_tplh_ps+abs(jv_xor2_1_a_at_b0_tplh_ps-jv_xor2_1_a_at_b1_tplh_ps))/2
let a_tphl = (jv_xor2_1_a_at_b0_tphl_ps+jv_xor2_1_a_at_b1_tphl_ps+abs(jv_xor2_1_a_at_b0_tphl_ps-jv_xor2_1_a_at_b1_tphl_ps))/2
let b_tplh = (jv_xor2_1_b_at_a0_tplh_ps+jv_xor2_1_b_at_a1_tplh_ps+abs(jv_xor2_1_b_at_a0_tplh_ps-jv_xor2_1_b_at_a1_tplh_ps))/2
let b_tphl = (jv_xor2_1_b_at_a0_tphl_ps+jv_xor2_1_b_at_a1_tphl_ps+abs(jv_xor2_1_b_at_a0_tphl_ps-jv_xor2_1_b_at_a1_tphl_ps))/2

* FIGURES IN PERCENT
let a_rise_fall = 100*abs(a_tplh-a_tphl)/((a_tplh+a_tphl-abs(a_tplh-a_tphl))/2)
let b_rise_fall = 100*abs(b_tplh-b_tphl)/((b_tplh+b_tphl-abs(b_tplh-b_tphl))/2)
let tplh_a_b = 100*abs(a_tplh-b_tplh)/((a_tplh+b_tplh-abs(a_tplh-b_tplh))/2)
let tphl_a_b = 100*abs(a_tphl-b_tphl)/((a_tphl+b_tphl-abs(a_tphl-b_tphl))/2)
let jv_xor2_1_rise_fall_pct = (a_rise_fall+b_rise_fall+abs(a_rise_fall-b_rise_fall))/2
let jv_xor2_1_a_b_pct = (tplh_a_b+tphl_a_b+abs(tplh_a_b-tphl_a_b))/2
print jv_xor2_1_rise_fall_pct jv_xor2_1_a_b_pct

* SLOWEST ARC
let a_worst = (a_tplh+a_tphl+abs(a_tplh-a_tphl))/2
let b_worst = (b_tplh+b_tphl+abs(b_tplh-b_tphl))/2
let jv_xor2_1_worst_ps = (a_worst+b_worst+abs(a_worst-b_worst))/2
print jv_xor2_1_worst_ps
.endc
.end
