* core: charge drawn into the drain of pa_core as it is ramped with the switch off

* supply, also the cascode gates
vsup vsrc 0 {vdd}

* switch and driver gates off
vswgate sw_gate 0 0
vdrvgate drv_gate 0 0
rdrvdrain vsrc drv_drain 1

* reference current into the replica, Norton source
iref vsrc bias 10u
rref vsrc bias 5meg
cref vsrc bias 50f

* drain ramp, 0 to 7 V in 20 ns through 1 ohm, metered
vramp ramp 0 pwl(0 0 20n 7 30n 7)
vdrainmeter ramp ramp_out 0
rdrain ramp_out drain 1

xdut drv_gate drv_drain sw_gate drain vsrc vsrc vsrc vsrc vsrc bias drv_x sw_x 0 pa_core

.control
save i(vdrainmeter)
tran 0.2n 30n
* The last 10 ns at 7 V let the drain settle before the integral ends.
meas tran charge integ i(vdrainmeter) from=0 to=30n
let drain_charge = 1e12 * charge / 7
echo "drain_charge_pf = $&drain_charge"
.endc
.end
