* Cascode gate drivers, one a segment and one for the driver cascode, with their decoupling

* One driver, sized by the cascode fingers that it drives. Every device is a thick-oxide
* g5v0d10v5, because an off gate's driver sees the drain's feed-through on top of the supply.
.subckt pa_gate_driver on gate bias_supply en_b vdd vss params: fingers=24

* input inverter, drives about 2 pF of gates for the largest segment within 1 ns
xinv_p drive on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
+ m={max(1,floor(fingers/24+0.5))} mult={max(1,floor(fingers/24+0.5))}
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xinv_n drive on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
+ m={max(1,floor(fingers/24+0.5))} mult={max(1,floor(fingers/24+0.5))}
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* pull-up, about 3 ns into the decoupling at ss_hot
xup gate drive vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 m={fingers} mult={fingers}
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* Park clamp. Its gate sits 0.4 V above the segment gate, so the gate falls fast while it is high
* and comes to rest about 0.4 V under the clamp's own gate-source voltage at 50 uA, below the
* cascode's threshold at every corner. The fall from the supply takes 4 to 14 ns, ten carrier
* cycles or more, so the drain peak decays while the segment leaves.
xclamp gate clamp_gate clamp_x vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m={fingers}
+ mult={fingers} ad=1.45 as=1.45 pd=10.58 ps=10.58
xclamp_on clamp_x drive vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m={fingers}
+ mult={fingers} ad=1.45 as=1.45 pd=10.58 ps=10.58
xbias_on bias_supply on clamp_top vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 m=1 mult=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* 50 uA, then 0.4 V across the second resistor
xrbias clamp_top clamp_gate vss sky130_fd_pr__res_high_po w=1 l=40
xrpark clamp_gate gate vss sky130_fd_pr__res_high_po w=1 l=20

* power-down, the gate to vss once drv_on is low
xdown gate en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
+ m={max(1,floor(fingers/6+0.5))} mult={max(1,floor(fingers/6+0.5))}
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* Decoupling to vdd, 0.52 pF a cascode finger. An on gate sits at the supply, so the gate's AC
* ground must be vdd. At 0.52 pF a finger the segmented gates cost about 0.1 dB of output power
* at ss_hot against gates tied to vdd.
xdecap gate vdd sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1 m={fingers} mult={fingers}
.ends pa_gate_driver

* seg_on0 to seg_on3 may be high only while drv_on is high.
.subckt pa_gate_drivers drv_on seg_on0 seg_on1 seg_on2 seg_on3 drv_cascode_gate seg_gate0
+ seg_gate1 seg_gate2 seg_gate3 vdd vss

* shared enable
xen_p en_b drv_on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 m=1 mult=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xen_n en_b drv_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=1 mult=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* park currents only while drv_on is high
xbias_en bias_supply en_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=1 mult=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* segments in turn-on order, then the driver cascode
xseg0 seg_on0 seg_gate0 bias_supply en_b vdd vss pa_gate_driver fingers=24
xseg1 seg_on1 seg_gate1 bias_supply en_b vdd vss pa_gate_driver fingers=12
xseg2 seg_on2 seg_gate2 bias_supply en_b vdd vss pa_gate_driver fingers=24
xseg3 seg_on3 seg_gate3 bias_supply en_b vdd vss pa_gate_driver fingers=133
xdrv drv_on drv_cascode_gate bias_supply en_b vdd vss pa_gate_driver fingers=10
.ends pa_gate_drivers
