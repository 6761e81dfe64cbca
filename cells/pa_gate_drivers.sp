* Cascode gate drivers, one a segment and one for the driver cascode, with their decoupling

* One driver, sized by the cascode fingers that it drives. Every device is a thick-oxide
* g5v0d10v5, because an off gate's driver sees the drain's feed-through on top of the supply.
* Transistors are 5 um fingers with m copies, and ad, as, pd and ps share the drawn strips out
* over the fingers. Of the nf + 1 strips, floor(nf / 2) + 1 are even and the rest odd, and the
* layout puts each side of a device on strips of one parity.
.subckt pa_gate_driver on gate bias_supply en_b vdd vss params: fingers=24 inverter=1 down=4

* input inverter, drives about 2 pF of gates for the largest segment within 1 ns
* each unit of inverter size is 10 um of pfet in two fingers and 5 um of nfet
xinv_p drive on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 m={2*inverter} mult={2*inverter}
+ ad={0.725*(inverter+1)/inverter} as=0.725 pd={5.29*(inverter+1)/inverter} ps=5.29
xinv_n drive on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m={inverter} mult={inverter}
+ ad={1.45*floor((inverter+1)/2)/inverter} as={1.45*(floor(inverter/2)+1)/inverter}
+ pd={10.58*floor((inverter+1)/2)/inverter} ps={10.58*(floor(inverter/2)+1)/inverter}

* pull-up, about 3 ns into the decoupling at ss_hot
xup gate drive vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 m={fingers} mult={fingers}
+ ad={1.45*(floor(fingers/2)+1)/fingers} as={1.45*floor((fingers+1)/2)/fingers}
+ pd={10.58*(floor(fingers/2)+1)/fingers} ps={10.58*floor((fingers+1)/2)/fingers}

* Park clamp. Its gate sits 0.4 V above the segment gate, so the gate falls fast while it is high
* and comes to rest about 0.4 V under the clamp's own gate-source voltage at 50 uA, below the
* cascode's threshold at every corner. The fall from the supply takes 4 to 14 ns, ten carrier
* cycles or more, so the drain peak decays while the segment leaves.
xclamp gate clamp_gate clamp_x vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m={fingers} mult={fingers}
+ ad={1.45*(floor(fingers/2)+1)/fingers} as={1.45*floor((fingers+1)/2)/fingers}
+ pd={10.58*(floor(fingers/2)+1)/fingers} ps={10.58*floor((fingers+1)/2)/fingers}
xclamp_on clamp_x drive vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m={fingers} mult={fingers}
+ ad={1.45*floor((fingers+1)/2)/fingers} as={1.45*(floor(fingers/2)+1)/fingers}
+ pd={10.58*floor((fingers+1)/2)/fingers} ps={10.58*(floor(fingers/2)+1)/fingers}
xbias_on bias_supply on clamp_top vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 m=1 mult=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* 50 uA, then 0.4 V across rpark
* The kit draws res_high_po in fixed widths only, so these are 0.69 um wide and keep the 13.07
* and 6.72 kohm at tt of 40 and 20 squares of 1 um. rbias is two halves, so that the three lie
* one above the other in the driver's height.
xrbias_a clamp_top clamp_mid vss sky130_fd_pr__res_high_po_0p69 l=12.5
xrbias_b clamp_mid clamp_gate vss sky130_fd_pr__res_high_po_0p69 l=12.5
xrpark clamp_gate gate vss sky130_fd_pr__res_high_po_0p69 l=12.9

* power-down, the gate to vss once drv_on is low
xdown gate en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m={down} mult={down}
+ ad={1.45*floor((down+1)/2)/down} as={1.45*(floor(down/2)+1)/down}
+ pd={10.58*floor((down+1)/2)/down} ps={10.58*(floor(down/2)+1)/down}

* Decoupling to vdd, 0.53 pF a cascode finger at tt. An on gate sits at the supply, so the gate's
* AC ground must be vdd. At 0.52 pF a finger the segmented gates cost about 0.1 dB of output
* power at ss_hot against gates tied to vdd.
* Stacked for half the area: each finger is a cap_mim_m3_1 (m3 vdd, m4 gate) under a
* cap_mim_m3_2 (m4 gate, m5 vdd) of the same 11.33 um square, 0.265 pF each.
xdecap_lower gate vdd sky130_fd_pr__cap_mim_m3_1 w=11.33 l=11.33 m={fingers} mf={fingers}
xdecap_upper vdd gate sky130_fd_pr__cap_mim_m3_2 w=11.33 l=11.33 m={fingers} mf={fingers}
.ends pa_gate_driver

* seg_on0 to seg_on3 may be high only while drv_on is high.
.subckt pa_gate_drivers drv_on seg_on0 seg_on1 seg_on2 seg_on3 drv_cascode_gate seg_gate0
+ seg_gate1 seg_gate2 seg_gate3 vdd vss

* shared enable
xen_p en_b drv_on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 m=1 mult=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xen_n en_b drv_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=1 mult=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* park currents only while drv_on is high, 10 um in two fingers
xbias_en bias_supply en_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 m=2 mult=2
+ ad=1.45 as=0.725 pd=10.58 ps=5.29

* segments in turn-on order, then the driver cascode
* inverter and down follow fingers / 24 and fingers / 6, rounded, at least 1
xseg0 seg_on0 seg_gate0 bias_supply en_b vdd vss pa_gate_driver fingers=24 inverter=1 down=4
xseg1 seg_on1 seg_gate1 bias_supply en_b vdd vss pa_gate_driver fingers=12 inverter=1 down=2
xseg2 seg_on2 seg_gate2 bias_supply en_b vdd vss pa_gate_driver fingers=23 inverter=1 down=4
xseg3 seg_on3 seg_gate3 bias_supply en_b vdd vss pa_gate_driver fingers=133 inverter=6 down=22
xdrv drv_on drv_cascode_gate bias_supply en_b vdd vss pa_gate_driver fingers=10 inverter=1 down=2
.ends pa_gate_drivers
