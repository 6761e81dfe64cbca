# drain_charge, attempt 2: random search over the network and the cascode width

A random search of 300 points on the schematic varied R_E (60 to 150 ohm), the excess reactance
(-0.3 to 0.8 R_E), Q_L (1.0 to 2.2), the feed coil, the cascode (0.5 to 1.2 mm), the switch (0.4 to
0.9 mm), the replica (7 to 14 um) and the interstage coil, each point a tx run at tt. No point with a
cascode of 1 mm or less beat 12.3 dBm at tt, and the best point overall (40.7 % PAE, 12.8 dBm) used
a 1.18 mm cascode. Design notes, "Class E retune".
