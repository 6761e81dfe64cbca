* Supply and cascode gate decoupling, 120 pF

.subckt pa_decap vdd vss
* four plates of 30 pF, keeps the 1 nH bond wire ripple off the drain peak
xc1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=122 l=122
xc2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=122 l=122
xc3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=122 l=122
xc4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=122 l=122
.ends pa_decap
