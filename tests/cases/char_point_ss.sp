jv_xor2_1 from A to Y with B high at ss_100C_1v60, 0.284 ns input transition, 27.016 fF load
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ss
.include "build/extracted/jv_xor2_1.spice"
.options gmin=1e-18
.temp 100

* The test sets the load of each point it compares here
.param load=27.016f

vvpwr vdd 0 1.6
* 0.284 ns from 20 to 80 % is a straight ramp of 0.284 / 0.6 = 0.473333 ns from 0 to 100 %
va a 0 pwl(0 0 0.1n 0 0.573333n 1.6 4.1n 1.6 4.573333n 0 8.1n 0)
vb b 0 1.6
xdut a b 0 0 vdd vdd y jv_xor2_1
cload y 0 {load}

.control
set num_threads=1
tran 5p 8.1n 0 5p
meas tran cell_fall trig v(a) val=0.8 rise=1 targ v(y) val=0.8 fall=1
meas tran fall_transition trig v(y) val=1.28 fall=1 targ v(y) val=0.32 fall=1
meas tran cell_rise trig v(a) val=0.8 fall=1 targ v(y) val=0.8 rise=1
meas tran rise_transition trig v(y) val=0.32 rise=1 targ v(y) val=1.28 rise=1
echo "point cell_fall $&cell_fall"
echo "point fall_transition $&fall_transition"
echo "point cell_rise $&cell_rise"
echo "point rise_transition $&rise_transition"
quit
.endc
.end
