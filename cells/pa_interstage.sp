* Driver load and coupling to the switch gate
.include coil.sp

.subckt pa_interstage drv_drain sw_gate vdd vss
* resonates the switch gate through the coupling MIM at f0
xlload vdd drv_drain coil l=5.0n
* 2.66 pF, about two and a half times the switch gate
xccpl drv_drain sw_gate sky130_fd_pr__cap_mim_m3_1 w=41.08 l=32.11
.ends pa_interstage
