* core: drain charge, port resistance at f0 and stack on-resistance of pa_core

* supply
vsup vsrc 0 {vdd}

* cascode gates at the supply, on a source of their own to be probed
vcascgate vcasc 0 {vdd}

* switch and driver gates off
vswgate sw_gate 0 0
vdrvgate drv_gate 0 0
rdrvdrain vsrc drv_drain 1

* reference current into the replica, Norton source
iref vsrc bias 10u
rref vsrc bias 5meg
cref vsrc bias 50f

* drain ramp, 0 to 7 V in 100 ns through 1 ohm, metered
vramp ramp 0 pwl(0 0 100n 7 110n 7)
vdrainmeter ramp ramp_out 0
rdrain ramp_out drain 1

xdut drv_gate drv_drain sw_gate drain vcasc bias drv_x sw_x 0 pa_core

* corner values for the control section
.csparam sw_peak = {sw_peak}
.csparam supply = {vdd}

.control
save i(vdrainmeter)
tran 0.2n 110n
* The last 10 ns at 7 V let the drain settle before the integral ends.
meas tran charge integ i(vdrainmeter) from=0 to=110n
let drain_charge = 1e12 * charge / 7
echo "drain_charge_pf = $&drain_charge"

* idle, drain and driver drain held at the supply
* The 1 ohm feeds are shorted so that both drains are AC ground.
save all
alter rdrain = 1m
alter rdrvdrain = 1m
alter vramp dc = supply

* gates at the bias node's level
* The vss stripes carry the switch's idle current, so the level is found twice.
op
alter vswgate dc = v(bias)
alter vdrvgate dc = v(bias)
op
alter vswgate dc = v(bias)
alter vdrvgate dc = v(bias)

* real part of the impedance into each port at f0
alter vswgate acmag = 1
ac lin 1 2.45e9 2.45e9
let sw_gate_r = real(v(sw_gate) / -i(vswgate))
echo "sw_gate_r_ohm = $&sw_gate_r"
alter vswgate acmag = 0

alter vdrvgate acmag = 1
ac lin 1 2.45e9 2.45e9
let drv_gate_r = real(v(drv_gate) / -i(vdrvgate))
echo "drv_gate_r_ohm = $&drv_gate_r"
alter vdrvgate acmag = 0

alter vcascgate acmag = 1
ac lin 1 2.45e9 2.45e9
let vcasc_r = real(v(vcasc) / -i(vcascgate))
echo "vcasc_r_ohm = $&vcasc_r"
alter vcascgate acmag = 0

* stack on-resistance, switch gate at its drive peak, 50 mV on the drain
alter vswgate dc = sw_peak
alter vramp dc = 0.05
op
let stack_ron = v(drain) / i(vdrainmeter)
echo "stack_ron_ohm = $&stack_ron"
.endc
.end
