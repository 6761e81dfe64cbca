* ports: real part of the impedance into the core's RF ports at f0, and the stack's on-resistance

* supply and drains, the cascode gates on the supply
vsup vsrc 0 {vdd}
vdrain drain 0 {vdd}
vdrvdrain drv_drain 0 {vdd}

* switch and driver gates, moved to the bias level below
vswgate sw_gate 0 0
vdrvgate drv_gate 0 0

* reference current into the replica, Norton source
iref vsrc bias 10u
rref vsrc bias 5meg
cref vsrc bias 50f

xdut drv_gate drv_drain sw_gate drain vsrc vsrc vsrc vsrc vsrc bias drv_x sw_x 0 pa_core

* corner values for the control section
.csparam sw_peak = {sw_peak}

.control
* gates at the bias node's level
* The vss stripes carry the switch's idle current, so the level is found twice.
op
alter vswgate dc = v(bias)
alter vdrvgate dc = v(bias)
op
alter vswgate dc = v(bias)
alter vdrvgate dc = v(bias)

* one port at a time, the others AC ground through their sources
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

* stack on-resistance, switch gate at its drive peak, 50 mV on the drain
alter vswgate dc = sw_peak
alter vdrain dc = 0.05
op
let stack_ron = v(drain) / -i(vdrain)
echo "stack_ron_ohm = $&stack_ron"
.endc
.end
