* Class E load network: feed coil, shunt C, series resonator, L-match with H2 trap
.include coil.sp

.subckt pa_output_network drain rfout vdd vss enable
* feed coil, tuned with the extracted drain
xlfeed vdd drain coil l=2.3n

* 0.05 pF of C1 on top of the extracted cascode drains
* two MIMs in series so that neither sees more than 5 V
xcsh1 drain shunt_mid sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsh2 shunt_mid vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xrsh1 vdd shunt_mid vss sky130_fd_pr__res_high_po w=1 l=153
xrsh2 shunt_mid divider_low vss sky130_fd_pr__res_high_po w=1 l=153

* series resonator, Q_L 1.5 at R_E, 0.58 pF as two 1.15 pF MIMs in series
xlres drain res_in coil l=7.2n
xcres1 res_in res_mid sky130_fd_pr__cap_mim_m3_1 w=23.85 l=23.85
xcres2 res_mid match sky130_fd_pr__cap_mim_m3_1 w=23.85 l=23.85
xrres1 vdd res_mid vss sky130_fd_pr__res_high_po w=1 l=153
xrres2 res_mid divider_low vss sky130_fd_pr__res_high_po w=1 l=153

* Both dividers open at power-down, so the supply draws leakage alone. The midpoints then rise
* to vdd with the drain, and neither MIM sees more than the supply.
xdivider_en divider_low enable vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* shunt arm, capacitive at f0 and resonant 2.5 % below 2 f0
xltrap match trap coil l=2.57n
xctrap trap vss sky130_fd_pr__cap_mim_m3_1 w=14.53 l=14.53

* series arm to the 50 ohm load
xlmatch match rfout coil l=2.2n

* 10 kohm DC return, gives RFOUT a loss path below the band
xrret rfout vss vss sky130_fd_pr__res_high_po w=1 l=29.6
.ends pa_output_network
