* Driver and output stage, both cascoded, with the bias replica

* Each device is written as its drawn finger with m copies, because the kit's wrapper takes its width
* terms from the instance's w. mult = m gives the mismatch draw the whole area. Junction areas and
* perimeters are the drawn totals over the fingers, the end fingers' outer diffusion included.

.subckt pa_core drv_gate drv_drain sw_gate drain vcasc bias drv_x sw_x vss

* output switch, 280 fingers of 2.5 um, gate swing held to the 1.98 V gate-drain rating
* the 2.5 um finger sits inside the kit's 2 to 3 um bin
xmsw sw_x sw_gate vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 m=280 mult=280
+ ad=0.4125 as=0.417679 pd=2.83 ps=2.869857

* output cascode, 2 mm keeps the stack near 5 ohm at ss_hot
* 192 fingers of 10.4 um, drawn as two rows of 96
xmcas drain vcasc sw_x vss sky130_fd_pr__nfet_g5v0d10v5 w=10.4 l=0.5 m=192 mult=192
+ ad=1.508 as=1.539417 pd=10.69 ps=10.912708

* driver, about a tenth of the switch in the same fingers, saturates into the interstage tank
* Its cascode is 10 fingers: 5 starved the drive at the slow corners, and 10 holds 10.5 dBm there
* with the core's resistance extracted, within the switch gate-drain aim at the fast corners.
xmdrv drv_x drv_gate vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 m=30 mult=30
+ ad=0.4125 as=0.436667 pd=2.83 ps=3.016
xmdcas drv_drain vcasc drv_x vss sky130_fd_pr__nfet_g5v0d10v5 w=10.4 l=0.5 m=10 mult=10
+ ad=1.508 as=1.8096 pd=10.69 ps=12.828

* replica, two switch fingers, 280:2
xmrep bias bias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 m=2 mult=2
+ ad=0.4125 as=0.775 pd=2.83 ps=5.62

.ends pa_core
