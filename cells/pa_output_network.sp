* Class E load network: feed coil, shunt C, series resonator, L-match with H2 trap
.include coil.sp

.subckt pa_output_network drain rfout vdd vss
* finite feed for R_E = 65 ohm
xlfeed vdd drain coil l=3.72n

* 0.1 pF of C1 on top of the cascode drains
* two MIMs in series so that neither sees more than 5 V
xcsh1 drain shunt_mid sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcsh2 shunt_mid vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xrsh1 vdd shunt_mid vss sky130_fd_pr__res_high_po w=1 l=153
xrsh2 shunt_mid vss vss sky130_fd_pr__res_high_po w=1 l=153

* series resonator, Q_L 2 at R_E, 0.5 pF as two 1 pF MIMs in series
xlres drain res_in coil l=8.45n
xcres1 res_in res_mid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcres2 res_mid match sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xrres1 vdd res_mid vss sky130_fd_pr__res_high_po w=1 l=153
xrres2 res_mid vss vss sky130_fd_pr__res_high_po w=1 l=153

* shunt arm, -119 ohm at f0 and resonant 2.5 % below 2 f0
xltrap match trap coil l=2.75n
xctrap trap vss sky130_fd_pr__cap_mim_m3_1 w=14.05 l=14.05

* series arm to the 50 ohm load
xlmatch match rfout coil l=1.78n

* 10 kohm DC return, gives RFOUT a loss path below the band
xrret rfout vss vss sky130_fd_pr__res_high_po w=1 l=29.6
.ends pa_output_network
