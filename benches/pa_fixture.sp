* Test fixture around pa_top: bond wire, reference source, 50 ohm ports, meters
* The including deck drives node vsrc (supply), node sig (source EMF) and the logic inputs
* drv_on and seg_on0 to seg_on3.

* supply through bond wire, metered at the IP's pin
* The reference also draws from vsrc, so the meter, not vsup, gives the pin current.
vpinmeter vsrc pin 0
rbond pin vbw 0.2
lbond vbw vdd 1n

* reference current, Norton source
iref vsrc irefsrc 10u
rref vsrc irefsrc 5meg
cref vsrc irefsrc 50f
vrefmeter irefsrc iref 0

* 50 ohm source and load, pads included
rsig sig rfin_src 50
vinmeter rfin_src rfin 0
cpadin rfin 0 0.1p

xdut rfin rfout vdd 0 iref drv_on seg_on0 seg_on1 seg_on2 seg_on3 pa_top

cpadout rfout 0 0.1p
vloadmeter rfout load 0
rload load 0 50
