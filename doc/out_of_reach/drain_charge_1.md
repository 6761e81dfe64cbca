# drain_charge, attempt 1: textbook class E with a narrow cascode

Parallel-circuit class E with finite feed inductance (C1 = 0.685 / (w R_E), L_feed = 0.732 R_E / w)
was set up on the schematic with output cascodes of 0.5, 0.7 and 0.9 mm, R_E from 70 to 130 ohm and
the feed coil from 0.5 to 1.5 times 0.732 R_E / w0, 48 points in all, each a tx run at tt. The best
point gave 12.3 dBm at tt and the best PAE was 38.9 %. This stage loses about 2.5 dB from tt to
ss_hot, so no point reaches the 10 dBm output power row at ss_hot. Design notes, "Class E retune"
and "Drain charge against the class E target".
