jv_inv_1 balance, 0.1 ns input transition, 10 fF load

* A 0-100 % ramp of 0.1 ns / 0.6 gives 0.1 ns from 20 to 80 %.
.param ramp={0.1n/0.6} load=10f

vsupply supply 0 {vdd}
va a 0 pwl(0 0 0.2n 0 {0.2n+ramp} {vdd} 1.2n {vdd} {1.2n+ramp} 0)
xinv a 0 0 supply supply y jv_inv_1
cy y 0 {load}

.tran 1p 2n 0 5p

.control
set num_threads=1
run
let half = v(supply)[0]/2
meas tran tphl_s trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
meas tran tplh_s trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
echo
let jv_inv_1_tphl_ps = tphl_s*1e12
let jv_inv_1_tplh_ps = tplh_s*1e12
print jv_inv_1_tphl_ps jv_inv_1_tplh_ps
.endc
.end
