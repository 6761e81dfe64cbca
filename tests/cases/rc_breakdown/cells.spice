* The cells of bench tx
* pa_stage, extracted by Magic
.subckt pa_stage drv_gate drv_drain sw_gate drain seg_gate0 seg_gate1 seg_gate2 seg_gate3 drv_cascode_gate bias drv_x sw_x drv_on seg_on0 seg_on1 seg_on2 seg_on3 vdd vss
X0 sw_x__label1xt4 sw_gate__label3xt1 vss__label6xt2 vss__label6xt3 sky130_fd_pr__nfet_01v8 ad=0.4125 pd=2.83 as=0.4125 ps=2.83 w=2.5 l=0.15
X1 drain__label7xt1 seg_gate3__label5xt1 sw_x__label1xt4 vss__label6xt3 sky130_fd_pr__nfet_g5v0d10v5 ad=1.508 pd=10.69 as=1.508 ps=10.69 w=10.4 l=0.5
X2 drv_x__label2xt0 drv_gate__label4xt0 vss__label6xt9 vss__label6xt9 sky130_fd_pr__nfet_01v8 ad=0.4125 pd=2.83 as=0.4125 ps=2.83 w=2.5 l=0.15
X3 drv_drain__label8xt0 drv_cascode_gate__label9xt1 drv_x__label2xt0 vss__label6xt9 sky130_fd_pr__nfet_g5v0d10v5 ad=1.8096 pd=12.828 as=1.8096 ps=12.828 w=10.4 l=0.5
X4 bias__label0xt0 bias__label0xt0 vss__label6xt3 vss__label6xt3 sky130_fd_pr__nfet_01v8 ad=0.4125 pd=2.83 as=0.775 ps=5.62 w=2.5 l=0.15
Rw0 sw_gate sw_gate__label3xn1 1.25
Rw1 sw_gate__label3xn1 sw_gate__label3xt1 0.776984
Rw2 vss vss__label6xt2 0.31
Rw3	vss__label6xt2   vss__label6xt3  2.5e-1  
Rw4 vss__label6xt3 vss__label6xt9 1.2e+07
Rw5 drv_gate drv_gate__label4xt0 84.1
Rw6 drv_x__label2xt0 drv_x 2.2
Rw7 drv_drain__label8xt0 drv_drain .5
Rw8 drain drain__label7xt1 0.12
Rw9 sw_x__label1xt4 sw_x 0.2
Rw10 seg_gate3 seg_gate3__label5xt1 1.4
Rw11 bias bias__label0xt0 7.9205
Rw12 drv_cascode_gate drv_cascode_gate__label9xt1 3.1
Rw13 vdd vdd__label10xt0 0.05
Rw14 xgates_xseg0_drive xgates_xseg0_drive__n1 4.2
Cw0 drain vss 4.57885e-14
Cw1 bias sw_gate__label3xn1 3.8898e-16
.ends pa_stage

* pa_input_match
.subckt coil a b l=1n
L1 a m {l}
R1 m b {2*3.141592653589793*2.45e9*l/15}
.ends coil

* pa_bias
.subckt pa_bias iref bias sw_gate vss
Rfeed bias sw_gate 3k
.ends pa_bias
