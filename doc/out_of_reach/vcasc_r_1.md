# vcasc_r, attempt 1: the core redrawn for resistance

The strip core was redrawn with every cascode gate contacted at both ends by a licon pair of its
own, m1 pads and an m2 bar along both gate rows, and an m3 and m4 plane over each cascode device,
the planes joined into one vcasc net with the label between the two devices. The real part of the
impedance into vcasc at f0 read -1.54 ohm at ss_hot with resistance extracted, against a limit
of -2.11 ohm: 1.43 to 1.58 ohm of wiring over the five corners against the 1 ohm budget (ports
bench with and without resistance, pa_core sign-off run of that landing). With the driver cascode of 8 fingers it read
-1.51 ohm against a limit of -2.08 ohm. Magic lumps each finger's gate poly at its middle, which
puts about 348 ohm in each 10.4 um finger contacted at both ends, about 1.8 ohm over the 192
fingers before any metal. Design notes, "Core redrawn for resistance" and "With resistance".
