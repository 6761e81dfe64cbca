# stack_ron, attempt 1: the core redrawn for resistance

The strip core was redrawn with every source and drain stripe strapped in metal over its length,
the cascode sources (sw_x) included, and with m1 to m4 sheets of 3 um for vss, sw_x and the drain.
The stack's on-resistance with resistance extracted read 6.85 ohm at ss_hot against 5.78 ohm for
the devices alone at that drive, 1.07 ohm of wiring against the 0.25 ohm budget (ports bench,
pa_core sign-off run of that landing). With the driver cascode of 8 fingers and the switch gate
peaks taken again it reads 6.33 ohm against 5.26 ohm, the same 1.07 ohm. Design notes, "Core
redrawn for resistance" and "With resistance".
