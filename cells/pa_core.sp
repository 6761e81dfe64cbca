* Driver and output stage, both cascoded, with the bias replica

.subckt pa_core drv_gate drv_drain sw_gate drain vcasc bias drv_x sw_x vss

* output switch, 70 fingers of 10 um, gate swing held to the 1.98 V gate-drain rating
* fingers of 7 um or more stay in the model bin of the whole device
xmsw sw_x sw_gate vss vss sky130_fd_pr__nfet_01v8 w=700 l=0.15 nf=70
+ ad=101.5 as=104.4 pd=720.3 ps=740.88

* output cascode, 2 mm keeps the stack near 5 ohm at ss_hot
* two 1 mm halves because the kit's model bins stop at 1.01 mm a device
xmcasa drain vcasc sw_x vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=40
+ ad=145 as=152.25 pd=1011.6 ps=1062.18
xmcasb drain vcasc sw_x vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=40
+ ad=145 as=152.25 pd=1011.6 ps=1062.18

* driver, about a tenth of the switch, saturates into the interstage tank
xmdrv drv_x drv_gate vss vss sky130_fd_pr__nfet_01v8 w=75 l=0.15 nf=6
+ ad=10.875 as=14.5 pd=76.74 ps=102.32
xmdcas drv_drain vcasc drv_x vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=2
+ ad=7.25 as=14.5 pd=50.58 ps=101.16

* replica, one switch finger, 1:70
xmrep bias bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends pa_core
