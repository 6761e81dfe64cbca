Design notes
============

The failures met while bringing up the first cut, each with its cause and fix. Every figure here is
from the schematic. Power and voltage figures come from the tx deck at one corner, run by
``signoff sim signoff/pa.toml tx`` or by plain ngspice on the same deck with the corner's model
includes during the sweeps. Stack resistances come from an operating point of pa_core alone with the
drain at 50 mV and the cascode gate at VDD.

Output power at ss_hot
----------------------

The first cut (350 um switch, 0.9 mm cascode, R_E 90 ohm, 10 nH interstage coil) gave 12.1 dBm at
tt but only 8.7 dBm at ss_hot. At 1.62 V and 85 C the stack measured 9.9 ohm with a full gate
(3.1 ohm switch, 6.8 ohm cascode), and the gate reached only 1.67 V, so the drain never fell below
0.4 V. Sweeps of R_E, the shunt MIM and the resonator tuning moved ss_hot by less than 0.5 dB, which
showed that the switch, not the network, was short. We widened the cascode to 2 mm and the switch to
700 um, retuned the interstage coil for the larger gate (5.8 nH), moved R_E to 65 ohm, and raised
the switch bias by making the replica a single switch finger. The stack is now 5.1 ohm at ss_hot
with the gate at its 1.33 V peak, and ss_hot gives 11.4 dBm.

Switch gate-drain voltage at the fast corners
---------------------------------------------

The first cut drove the switch gate from -1.07 V to 1.84 V at ff_hot while its drain (sw_x) sat at
1.07 V in the off half, so the gate-drain voltage reached 2.18 V. The cascode holds sw_x near VDD
minus its threshold, about 1.25 V at ff_hot against 0.8 V at ss_hot, and the driver swings the gate
about 30 % more at the fast corners than at the slow ones. Changing the coupling MIM did not help
because the driver saturates. We lowered the swing with a smaller driver (50 um) and a gate tank
tuned at ss_hot, and recovered the drive at the slow corners with the wider switch and the higher
bias above. The worst case is now 1.75 V at ff_cold.

Devices wider than the model bins
---------------------------------

A 1.4 mm g5v0d10v5 made ngspice stop with "could not find a valid modelname": the kit's bins end at
a total width of 1.01 mm per device, whatever nf is. The cascode is therefore two 1 mm devices of
100 fingers each, in parallel.

Replica finger width
--------------------

A replica of 7 um in two fingers (3.5 um each) stopped at ff_hot with a BSIM4 fatal parameter
check in the kit's bin for that finger width. The replica now uses exactly the switch finger (5 um,
one finger), which also makes the mirror ratio a plain finger count.

Coil model and the sign-off netlister
-------------------------------------

signoff builds each listed cell's netlist from the cell's own files, other listed cells and the
kit, and does not look into ``[spice] include``, so a cell that used ``coil`` failed with "has no
.subckt coil". Each cell that uses a coil includes cells/coil.sp itself. ngspice then sees the
same definition more than once and keeps the first, with a warning in each run log.

Bench bring-up
--------------

The first tx deck wrote its waveforms to ``$SIGNOFF_DIR/tx.dat`` and stopped, because signoff
sets that variable for the post script and not for the ngspice run. Both run in the same folder,
so the deck now writes ``tx.dat`` to the current folder. The same deck read the reference current
as ``i(iref)``, which ngspice does not give for a current source. A 0 V meter in series with the
Norton source now carries it.
