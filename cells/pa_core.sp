* Driver and output stage, both cascoded, with the bias replica

* Each device is written as its drawn finger with m copies, because the kit's wrapper takes its width
* terms from the instance's w. mult = m gives the mismatch draw the whole area. Junction areas and
* perimeters are the drawn totals over the fingers, the end fingers' outer diffusion included.

.subckt pa_core drv_gate drv_drain sw_gate drain seg_gate0 seg_gate1 seg_gate2 seg_gate3 drv_cascode_gate bias drv_x sw_x vss

* output switch, 280 fingers of 2.5 um, gate swing held to the 1.98 V gate-drain rating
* the 2.5 um finger sits inside the kit's 2 to 3 um bin
xmsw sw_x sw_gate vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 m=280 mult=280
+ ad=0.4125 as=0.417679 pd=2.83 ps=2.869857

* output cascode, 2 mm keeps the stack near 5 ohm at ss_hot
* 192 fingers of 10.4 um in two devices of 96, cut into four segments with gates of their own for
* the output power steps. Segment 3 holds the first device and 36 fingers of the second, and
* segments 2, 1 and 0 follow along the second. Only segments 3 and 0 own a device end.
* segment 0: 24 fingers on, the lowest step, 3.4 dB under the next at tt
xmseg0 drain seg_gate0 sw_x vss sky130_fd_pr__nfet_g5v0d10v5 w=10.4 l=0.5 m=24 mult=24
+ ad=1.508 as=1.570833 pd=10.69 ps=11.135417
* segment 1: brings 36 fingers on, 3 dB under the top step at tt
xmseg1 drain seg_gate1 sw_x vss sky130_fd_pr__nfet_g5v0d10v5 w=10.4 l=0.5 m=12 mult=12
+ ad=1.508 as=1.508 pd=10.69 ps=10.69
* segment 2: brings 59.6 fingers on, 23 full fingers and a trim finger of 6.2 um
xmseg2 drain seg_gate2 sw_x vss sky130_fd_pr__nfet_g5v0d10v5 w=10.4 l=0.5 m=23 mult=23
+ ad=1.508 as=1.508 pd=10.69 ps=10.69
* The trim finger is 0.6 of a full one. With 59 fingers on, step 2 fell more than 5 dB under full
* power at ss_hot, and with 60 less than 1.5 dB at ff_cold.
xmtrim drain seg_gate2 sw_x vss sky130_fd_pr__nfet_g5v0d10v5 w=6.2 l=0.5 m=1 mult=1
+ ad=1.798 as=1.798 pd=12.98 ps=12.98
* segment 3: the rest of the 2 mm, full power
xmseg3 drain seg_gate3 sw_x vss sky130_fd_pr__nfet_g5v0d10v5 w=10.4 l=0.5 m=133 mult=133
+ ad=1.508 as=1.542015 pd=10.69 ps=10.931128

* driver, about a tenth of the switch in the same fingers, saturates into the interstage tank
* Its cascode is 10 fingers: 5 starved the drive at the slow corners, and 10 holds 10.5 dBm there
* with the core's resistance extracted, within the switch gate-drain aim at the fast corners.
xmdrv drv_x drv_gate vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 m=30 mult=30
+ ad=0.4125 as=0.436667 pd=2.83 ps=3.016
xmdcas drv_drain drv_cascode_gate drv_x vss sky130_fd_pr__nfet_g5v0d10v5 w=10.4 l=0.5 m=10 mult=10
+ ad=1.508 as=1.8096 pd=10.69 ps=12.828

* replica, two switch fingers, 280:2
xmrep bias bias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 m=2 mult=2
+ ad=0.4125 as=0.775 pd=2.83 ps=5.62

.ends pa_core
