* truncated: no .ends
.subckt core gate drain out vss
X0 drain gate vss vss sky130_fd_pr__nfet_01v8 ad=0.4125 pd=2.83 as=0.4125 ps=2.83 w=2.5 l=0.15
X1 vss gate drain vss sky130_fd_pr__nfet_01v8 ad=0.4125 pd=2.83 as=0.4125 ps=2.83 w=2.5 l=0.15
X2 drain gate vss vss sky130_fd_pr__nfet_01v8 ad=0.4125 pd=2.83 as=0.4125 ps=2.83 w=2.5 l=0.15
X3 drain gate vss vss sky130_fd_pr__nfet_01v8 ad=0.775 pd=5.62 as=0.4125 ps=2.83 w=2.5 l=0.15
X4 vss gate drain vss sky130_fd_pr__nfet_01v8 ad=0.4125 pd=2.83 as=0.775 ps=5.62 w=2.5 l=0.15
X5 drain gate vss vss sky130_fd_pr__nfet_01v8 ad=0.4125 pd=2.83 as=0.4125 ps=2.83 w=3 l=0.15
X6 out gate vss vss sky130_fd_pr__nfet_01v8 ad=0.4125 pd=2.83 as=0.4125 ps=2.83 w=2.5 l=0.15
X7 drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.4125 pd=2.83 as=0.4125 ps=2.83 w=2.5 l=0.15
X8 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.58 as=0 ps=0 w=2.5 l=0.15
X9 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.58 as=0 ps=0 w=2.5 l=0.15
X10 drain gate vss vss sky130_fd_pr__nfet_01v8 ad=0.4125 pd=2.83 as=0.4125
+ ps=2.83 w=2.5 l=0.15
X11 drain gate vss vss sky130_fd_pr__nfet_01v8 ad=0.4125 pd=2.83 as=0.4125 ps=2.83 w=2.5 l=0.18
X12 drain gate vss vss sky130_fd_pr__nfet_01v8 ad=0.4125 pd=2.83 as=0.775 ps=5.62 w=2.5 l=0.15
C0 drain gate 1.5e-15
C1 drain vss 2.5e-15
