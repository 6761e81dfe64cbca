* Input L-section to the driver gate, lighter than a 50 ohm match for power gain
.include coil.sp

.subckt pa_input_match rfin drv_gate bias vss
* series arm, 0.32 pF
xcser rfin drv_gate sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
* shunt arm to the decoupled bias node, also tunes out the 75 um driver gate
xlsh drv_gate bias coil l=6.6n
* termination, about 600 ohm, sets the real part and the driver swing
xrterm drv_gate bias vss sky130_fd_pr__res_high_po w=2 l=2.51
.ends pa_input_match
