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

* full power first, then the lower steps from the control section
vdrv_on drv_on 0 {vdd}
vseg_on0 seg_on0 0 {vdd}
vseg_on1 seg_on1 0 {vdd}
vseg_on2 seg_on2 0 {vdd}
vseg_on3 seg_on3 0 {vdd}

* 50 ohm ports, pads included
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
cpadin rfin 0 0.1p
xdut rfin rfout vdd 0 iref drv_on seg_on0 seg_on1 seg_on2 seg_on3 pa_top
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
set mu_full = "$&mu_least"
echo "mu_min = $&mu_least"
sp lin 1 2.45g 2.45g
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let s11conj = real(s_1_1) - j(imag(s_1_1))
let mu_f0 = (1 - mag(s_1_1)^2) / (mag(s_2_2 - s11conj*delta) + mag(s_1_2*s_2_1))
echo "mu_carrier = $&mu_f0"

* the lower power steps, segments turned off from the last
set mu_steps = "$mu_full"
set step = 2
foreach source vseg_on3 vseg_on2 vseg_on1
  alter $source dc = 0
  sp dec 50 0.1g 10g
  let delta = s_1_1*s_2_2 - s_1_2*s_2_1
  let s11conj = real(s_1_1) - j(imag(s_1_1))
  let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - s11conj*delta) + mag(s_1_2*s_2_1))
  let mu_step = vecmin(mu)
  echo "mu_min_step$step = $&mu_step"
  if mu_step < $mu_steps
    set mu_steps = "$&mu_step"
  end
  let next = $step - 1
  set step = "$&next"
end
echo "mu_min_steps = $mu_steps"
.endc
.end
