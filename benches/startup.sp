* startup: idle current after the reference current steps on, drv_on and every segment high, no drive
.include cells/pa_top.sp

* supply through bond wire, metered at the IP's pin
vsup vsrc 0 {vdd}
vpinmeter vsrc pin 0
rbond pin vbw 0.2
lbond vbw vdd 1n

* reference current, Norton source, on at 100 ns with a 1 ns edge
iref vsrc iref pwl(0 0 100n 0 101n 10u)
rref vsrc iref 5meg
cref vsrc iref 50f

* 50 ohm ports, undriven
rsource rfin 0 50
cpadin rfin 0 0.1p
cpadout rfout 0 0.1p
rload rfout 0 50

vdrv_on drv_on 0 {vdd}
vseg_on0 seg_on0 0 {vdd}
vseg_on1 seg_on1 0 {vdd}
vseg_on2 seg_on2 0 {vdd}
vseg_on3 seg_on3 0 {vdd}

xdut rfin rfout vdd 0 iref drv_on seg_on0 seg_on1 seg_on2 seg_on3 pa_top

.control
save i(vpinmeter)
tran 1n 8u 0 5n
* final value over the last microsecond, and the drift of the one before it
meas tran idle_final avg i(vpinmeter) from=7u to=8u
meas tran idle_before avg i(vpinmeter) from=6u to=7u
* last time outside the 5 % band, from the reference's edge
let deviation = abs(i(vpinmeter) - idle_final) / idle_final
meas tran t_band when deviation=0.05 cross=last
let startup_us = 1e6 * (t_band - 100n)
let idle_ma = 1e3 * idle_final
let idle_drift_pct = 100 * abs(idle_before - idle_final) / idle_final
echo "startup_us = $&startup_us"
echo "idle_ma = $&idle_ma"
echo "idle_drift_pct = $&idle_drift_pct"
.endc
.end
