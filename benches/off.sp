* off: supply current with every input low after a ramp-down, drive and reference on
.include cells/pa_top.sp

.param f0=2.45e9
.param pavail_dbm=0
.param vsrc_amp={sqrt(8*50*1e-3*10**(pavail_dbm/10))}
.param tramp=2n
.param dwell=31.25n
.param edge=0.2n

vsup vsrc 0 {vdd}

* source EMF, amplitude ramped over 2 ns
bsig sig 0 v={vsrc_amp*min(time/tramp,1)*sin(2*3.141592653589793*f0*time)}

* full power for two dwells, a segment fewer each dwell, then drv_on low at 6 dwells
vdrv_on drv_on 0 pwl(0 {vdd} {6*dwell} {vdd} {6*dwell+edge} 0)
vseg_on0 seg_on0 0 pwl(0 {vdd} {5*dwell} {vdd} {5*dwell+edge} 0)
vseg_on1 seg_on1 0 pwl(0 {vdd} {4*dwell} {vdd} {4*dwell+edge} 0)
vseg_on2 seg_on2 0 pwl(0 {vdd} {3*dwell} {vdd} {3*dwell+edge} 0)
vseg_on3 seg_on3 0 pwl(0 {vdd} {2*dwell} {vdd} {2*dwell+edge} 0)

.include benches/pa_fixture.sp

.control
save i(vpinmeter) v(xdut.seg_gate3) v(xdut.drv_cascode_gate)
* Twenty points a carrier period are enough for a mean current, and 600 ns after drv_on falls
* the output network's dividers have left the supply.
tran 20p 800n 0 20p
meas tran supply_off avg i(vpinmeter) from=700n to=800n
meas tran supply_before avg i(vpinmeter) from=600n to=700n
let supply_off_ua = 1e6 * supply_off
let supply_drift_ua = 1e6 * (supply_before - supply_off)
let gate_off_v = v(xdut.seg_gate3)[length(v(xdut.seg_gate3)) - 1]
echo "supply_off_ua = $&supply_off_ua"
echo "supply_drift_ua = $&supply_drift_ua"
echo "seg_gate3_off_v = $&gate_off_v"
.endc
.end
