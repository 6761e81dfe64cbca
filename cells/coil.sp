* Lumped coil, Q 15 at the 2.45 GHz carrier

.subckt coil a b l=1n
L1 a m {l}
* series loss 2 pi f0 L / Q, also the DC resistance
R1 m b {2*3.141592653589793*2.45e9*l/15}
.ends coil
