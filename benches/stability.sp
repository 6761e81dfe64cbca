* stability: mu from 0.1 to 10 GHz, undriven at bias
.include cells/pa_top.sp

* supply through bond wire
vsup vsrc 0 {vdd}
rbond vsrc vbw 0.2
lbond vbw vdd 1n

* reference current, Norton source
iref vsrc iref 10u
rref vsrc iref 5meg
cref vsrc iref 50f

* 50 ohm ports, pads included
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
cpadin rfin 0 0.1p
xdut rfin rfout vdd 0 iref pa_top
cpadout rfout 0 0.1p
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
* idle current through the feed coil
op
let idle = 1e6*@r.xdut.xout.xlfeed.r1[i]
let gate = v(xdut.sw_gate)
echo "switch_idle_ua = $&idle"

* switch gm/Id from a 2 % step of the reference
* Extraction renumbers the devices, so @m...[gm] can't be read on the drawn core.
alter iref dc = 10.2u
op
let gm_id = (1e6*@r.xdut.xout.xlfeed.r1[i]/op1.idle - 1) / (v(xdut.sw_gate) - op1.gate)
echo "switch_gm_id = $&gm_id"

* back to 10 uA for the S-parameters
alter iref dc = 10u

* Rollett mu over the band and at the carrier
sp dec 50 0.1g 10g
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let s11conj = real(s_1_1) - j(imag(s_1_1))
let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - s11conj*delta) + mag(s_1_2*s_2_1))
let mu_least = vecmin(mu)
echo "mu_min = $&mu_least"
sp lin 1 2.45g 2.45g
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let s11conj = real(s_1_1) - j(imag(s_1_1))
let mu_f0 = (1 - mag(s_1_1)^2) / (mag(s_2_2 - s11conj*delta) + mag(s_1_2*s_2_1))
echo "mu_carrier = $&mu_f0"
.endc
.end
