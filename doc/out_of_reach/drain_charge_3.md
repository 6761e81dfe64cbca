# drain_charge, attempt 3: the chosen network with a narrower cascode

The chosen network was kept and the cascode cut to 0.7 and 1.0 mm, with the feed coil retuned from 3
to 6.5 nH and the shunt MIM out, on the schematic at tt and ss_hot. The 0.7 mm cascode, near the
target (0.53 pF at tt by the core bench on the schematic), gave at most 10.8 dBm at tt and 6.9 dBm at
ss_hot. The 1.0 mm cascode gave 12.3 dBm at tt and 9.06 dBm at ss_hot. Both miss the 10 dBm output
power row at ss_hot. Design notes, "Drain charge against the class E target".
