* Driver and output stage, both cascoded, with the bias replica

.subckt pa_core drv_gate drv_drain sw_gate drain vcasc bias drv_x sw_x vss

* output switch, 280 fingers of 2.5 um, gate swing held to the 1.98 V gate-drain rating
* the 2.5 um finger sits inside the kit's 2 to 3 um bin, as each extracted finger does
xmsw sw_x sw_gate vss vss sky130_fd_pr__nfet_01v8 w=700 l=0.15 nf=280
+ ad=115.5 as=116.95 pd=792.4 ps=803.56

* output cascode, 2 mm keeps the stack near 5 ohm at ss_hot
* two halves of 96 fingers of 10.4 um because the kit's model bins stop at 1.01 mm a device
xmcasa drain vcasc sw_x vss sky130_fd_pr__nfet_g5v0d10v5 w=998.4 l=0.5 nf=96
+ ad=144.768 as=147.784 pd=1026.24 ps=1047.62
xmcasb drain vcasc sw_x vss sky130_fd_pr__nfet_g5v0d10v5 w=998.4 l=0.5 nf=96
+ ad=144.768 as=147.784 pd=1026.24 ps=1047.62

* driver, about a tenth of the switch in the same fingers, saturates into the interstage tank
xmdrv drv_x drv_gate vss vss sky130_fd_pr__nfet_01v8 w=75 l=0.15 nf=30
+ ad=12.375 as=13.1 pd=84.9 ps=90.48
xmdcas drv_drain vcasc drv_x vss sky130_fd_pr__nfet_g5v0d10v5 w=52 l=0.5 nf=5
+ ad=9.048 as=9.048 pd=64.14 ps=64.14

* replica, two switch fingers, 280:2
xmrep bias bias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2
+ ad=0.825 as=1.55 pd=5.66 ps=11.24

.ends pa_core
