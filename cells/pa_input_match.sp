* Input L-section, 50 ohm up to about 400 ohm at the driver gate
.include coil.sp

.subckt pa_input_match rfin drv_gate bias vss
* series arm, 0.49 pF
xcser rfin drv_gate sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
* shunt arm to the decoupled bias node, also tunes out the driver gate
xlsh drv_gate bias coil l=8n
* termination, 500 ohm sets the real part and the driver swing
xrterm drv_gate bias vss sky130_fd_pr__res_high_po w=2 l=1.84
.ends pa_input_match
