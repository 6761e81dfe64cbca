* Switch gate bias from the replica mirror

.subckt pa_bias iref bias sw_gate vss
* 2 kohm keeps the IREF pad capacitance off the bias node
xriso iref bias vss sky130_fd_pr__res_high_po w=1 l=4.99
* 10 pF bias decoupling, the input coil returns here
xcbias bias vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
* 3 kohm gate feed, so the gate DC recovers within 15 ns of the drive ramp
xrfeed bias sw_gate vss sky130_fd_pr__res_high_po w=1 l=8.06
.ends pa_bias
