* Driver and output stage, both cascoded, with the bias replica

.subckt pa_core drv_gate drv_drain sw_gate drain vcasc bias drv_x sw_x vss

* output switch, gate swing held to the 1.98 V gate-drain rating
xmsw sw_x sw_gate vss vss sky130_fd_pr__nfet_01v8 w=700 l=0.15 nf=140
+ ad=101.5 as=102.95 pd=740.6 ps=751.18

* output cascode, 2 mm keeps the stack near 5 ohm at ss_hot
* two 1 mm halves because the kit's model bins stop at 1.01 mm a device
xmcasa drain vcasc sw_x vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=100
+ ad=145 as=147.9 pd=1029 ps=1049.58
xmcasb drain vcasc sw_x vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=100
+ ad=145 as=147.9 pd=1029 ps=1049.58

* driver, a fourteenth of the switch, saturates into the interstage tank
xmdrv drv_x drv_gate vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10
+ ad=7.25 as=8.7 pd=52.9 ps=63.48
xmdcas drv_drain vcasc drv_x vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=5
+ ad=8.7 as=8.7 pd=61.74 ps=61.74

* replica, one switch finger, 1:140
xmrep bias bias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* estimated wire loads, to be replaced by extraction
cwdrain drain vss 50f
cwswx sw_x vss 20f
cwswg sw_gate vss 40f
cwdrvd drv_drain vss 15f
cwdrvg drv_gate vss 10f
.ends pa_core
