* small drivers block, written by hand in the form of Magic's capacitance-only extraction
.subckt drivers gate vdd vss
X0 gate vdd sky130_fd_pr__cap_mim_m3_1 l=11.33 w=11.33
X1 gate vdd sky130_fd_pr__cap_mim_m3_1 l=11.33 w=11.33
X2 vdd gate sky130_fd_pr__cap_mim_m3_2 l=11.33 w=11.33
X3 vdd gate sky130_fd_pr__cap_mim_m3_2 l=11.33 w=11.33
X4 vdd gate sky130_fd_pr__cap_mim_m3_1 l=11.33 w=11.33
X5 gate vdd sky130_fd_pr__cap_mim_m3_1 l=8 w=8
X6 gate park vss sky130_fd_pr__res_high_po_0p69 l=12.7
X7 park top vss sky130_fd_pr__res_high_po_0p69 l=12.7
X8 vdd drive gate vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X9 gate drive vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
C0 gate vss 2.5e-15
.ends drivers
