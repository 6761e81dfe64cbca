Design notes
============

The failures met while bringing up and retuning the PA, each with its cause and fix, and the
records of the retune and the crossed corners. Figures marked schematic come from the schematic
with estimated wire loads, and figures marked extracted from pa_core drawn and extracted
(capacitance only) with every other block as its schematic. Unless a paragraph names another run,
power and voltage figures come from the tx deck at one corner, run by ``signoff sim
signoff/pa.toml tx`` or by plain ngspice on copies of the deck that signoff writes, with its
start-up file and the corner's model includes. The retune's sweeps and searches were run that way
by scratch scripts that are not part of the project. Those copies still metered the supply before
the reference source, which adds 18 uW to P_DC, under 0.04 % of it.

Class E retune
--------------

The first cut switched hard. At tt the drain was still at 2.04 V when the switch took the current
(schematic, drain_turnon_v) and the drain peaked at only 2.15 times VDD, because the 2 mm cascode
puts far more capacitance on the drain than class E can ring down at the load the network gives.
Each attempt below was judged by PAE at tt on the schematic, and the chosen ones at every corner.

.. list-table::
   :header-rows: 1
   :widths: 34 10 12 44

   * - Attempt
     - PAE at tt
     - drain_turnon_v
     - Worst row, or why it was dropped
   * - first cut, refingered (70 switch fingers of 10 um, 1:70 replica)
     - 40.3 %
     - 2.04 V
     - pout 11.0 dBm at ss_hot
   * - single knobs: feed coil 2.0 to 4.5 nH, shunt MIM out, resonator MIM 0.4 to 0.7 pF,
       L-match coil 0 to 2.5 nH
     - 34.0 to 42.0 %
     - 0.89 to 2.67 V
     - tt only. A 2 nH feed coil turns on at 0.89 V but its DC current drops PAE to 36.5 %
   * - textbook parallel-circuit class E with a narrow cascode: 0.5, 0.7 and 0.9 mm, R_E 70 to
       130 ohm, feed coil 0.5 to 1.5 times 0.732 R_E / w0, 48 points
     - 38.9 % at best
     - 2.0 V there
     - output power 10.1 to 12.3 dBm at tt, too little for ss_hot
   * - random search, 300 points: R_E 60 to 150 ohm, excess reactance -0.3 to 0.8 R_E, Q_L 1.0 to
       2.2, feed coil, cascode 0.5 to 1.2 mm, switch 0.4 to 0.9 mm, replica 7 to 14 um,
       interstage coil
     - 40.7 % at best
     - 1.63 V there
     - 12.8 dBm at tt (cascode 1.18 mm, R_E 82 ohm)
   * - ideal tanh gate drive in place of the driver (exploration only), first cut network and
       class E networks with 0.7 and 1.0 mm cascodes
     - 41.9 %, 42.6 % at best
     - 2.42 V, 1.61 V
     - shows that the gate drive is not what holds PAE back
   * - local search from the first cut over every network, drive and input value, judged at tt and
       ss_hot, 35 generations of 6
     - 44.5 %
     - 1.71 V
     - h2 -26.7 dBc at ff_cold, because the search pulled the trap off 2 f0
   * - the same with ff_cold judged too, H2 held to -36 dBc, sw_vgd to 1.75 V and the drain peak to
       3.5 times VDD there, 17 generations
     - 43.8 %
     - 1.30 V
     - pout 11.3 dBm at ss_hot. Chosen, with the driver rounded to 6 fingers (75 um) and the
       replica kept at one switch finger: 43.6 %, 1.27 V
   * - chosen point retuned to the extracted drain: feed coil 2.87 to 2.6 nH, shunt MIM 0.09 to
       0.05 pF (extracted)
     - 46.9 %
     - 0.94 V
     - pout 11.57 dBm at ss_hot (sign-off run)

The chosen point lowers the resonator's Q_L from 2 to 1.5 (7.2 nH), which cuts its coil loss, and
the 2.6 nH feed coil lets the drain ring down further before turn-on. The larger driver and the
lighter input match (0.32 pF, 6.6 nH, about 600 ohm) raise the power gain at tt from 13.7 to
18.0 dB (schematic), so less drive power is subtracted in PAE. Worked out by hand from the element
values with Q 15 coils and the 0.1 pF pad, the network presents R_E = 75.6 ohm at the drain at f0,
7 ohm of it lost in the resonator coil.

The loss at tt of the chosen point, extracted, is below. Device loss is the channel current times
the drain-source voltage of every extracted finger, and coil loss the coil current squared times its
series resistance, over the last 10 carrier cycles (plain ngspice on the sign-off run's tt deck,
with those currents saved). The first cut's cascode took 12.0 mW and its switch 6.9 mW.

=======================  ========
Where                    mW
=======================  ========
load, fundamental        25.0
output cascode           8.1
switch                   6.4
feed coil                5.8
resonator coil           3.1
L-match series coil      1.2
driver and its cascode   1.1
interstage coil          0.7
trap coil                0.4
input coil               0.1
P_DC                     52.6
=======================  ========

Drain charge against the class E target
---------------------------------------

The core bench gives the drawn core's charge-equivalent drain capacitance over a 0 to 7 V swing.
It reads 1.59 pF at tt and 1.43 to 1.73 pF over the corners (``signoff run
signoff/pa_core.toml``, extracted). About half of the charge arrives below 1.5 V, where the cascode
is in triode and the network must also move its channel charge and sw_x. The class E target at
R_E = 75.6 ohm is 0.685 / (w0 R_E) = 0.59 pF, so the core carries about three times what class E can
ring down to zero, and the drain turns on at 0.85 to 1.04 V instead. The row drain_charge is unmet
and listed in signoff/pending.

A core under 0.59 pF needs a cascode of about 0.6 mm. The core bench on the schematic gives
0.53 pF at tt and 0.58 pF at ff_hot with a single 0.7 mm cascode (``signoff sim
signoff/pa_core.toml core --schematic`` on a scratch copy with that cascode), against 1.39 and
1.53 pF with the 2 mm pair, and extraction adds 14 % to the 2 mm core. Three attempts showed that
a cascode of 1 mm or less misses the 10 dBm output power row at ss_hot, where the stack runs at
1.62 V with a weak thick-oxide gate drive:

1. Textbook parallel-circuit class E with 0.5, 0.7 and 0.9 mm cascodes (48 points, table above):
   at most 12.3 dBm at tt, about 2.5 dB above ss_hot on this stage.
2. The random search with cascodes from 0.5 to 1.2 mm (300 points, table above): no point at or
   under 1 mm beat 12.3 dBm at tt.
3. The chosen network with the cascode cut to 0.7 and 1.0 mm and the feed coil retuned from 3 to
   6.5 nH, with the shunt MIM out (schematic, tt and ss_hot): at most 10.8 dBm at tt and 6.9 dBm
   at ss_hot with 0.7 mm, and 12.3 dBm at tt and 9.06 dBm at ss_hot with 1.0 mm.

The 2 mm cascode therefore stays, and the stage runs as a hard-switched class E at about 1 V of
turn-on.

Extracted core
--------------

Signoff extracts one device a finger. The first cut's 355 fingers had made one tx run take 100 s,
so the core now uses 70 switch fingers of 10 um, 80 cascode fingers of 25 um, 6 driver fingers of
12.5 um and 2 driver cascode fingers of 25 um. These widths also keep every extracted finger in the
model bin of the whole schematic device, whose bins start at 7 um for nfet_01v8 and 20 um for
g5v0d10v5. A finger of 5 um, as the first cut's replica had, lands in another bin. The extracted
core reaches ngspice as 161 devices (dummies included). Its 60 ns tx deck at tt, run by plain
ngspice from the ``signoff sim`` folder while other jobs shared the machine, took 72 s of one core.
In that run's waveform, output power settles within 0.02 dB of its 60 ns value by 30 ns, and the
settling check passes from about 24 ns, so the tx run now stops at 36 ns. The 36 ns deck of the
sign-off run at tt takes 36 s of one core on an idle machine (plain ngspice, same start-up file).

On the extracted core the schematic tuning gave 46.1 % PAE at tt (``signoff sim signoff/pa.toml
tx``), 2.5 points above the schematic. Extraction puts 206 fF of wiring on the drain against the
estimated 50 fF (netlist of the pa_core sign-off run). The shunt MIM was then
cut to 0.05 pF and the feed coil to 2.6 nH (table above).

Crossed corners
---------------

``make crossed`` runs the tx and stability benches at every crossing of slow or fast transistors
with the other passive corner, at both supply and temperature ends, and at sf and fs with typical
passives: 20 corners besides the five locked ones. Two of them are now corners of signoff/pa.toml
(below), so the runner leaves them out and runs the other 18. The table comes from ``make crossed``
on the final values with pa_core extracted, run before those two moved, when it still ran all 20
(3.5 minutes on 6 workers). The last column is the retuned schematic before the retune to the
extracted drain (feed coil 2.87 nH, shunt MIM 0.09 pF, estimated wire loads). Figures are in dBm,
percent, dBc, volts and plain numbers.

==================  ======  ======  =======  =======  =======  =======  ==============
Corner              Pout    PAE     H2       sw_vgd   cas_vdg  mu_min   Pout sch.
==================  ======  ======  =======  =======  =======  =======  ==============
ss_rclow_lv_cold    12.71   47.78   -38.84   1.365    2.4      1.014    12.28
ss_rclow_lv_hot     10.41   36.22   -38.08   0.9865   1.79     1.013    9.70 (missed)
ss_rclow_hv_cold    15.28   51.34   -37.73   1.633    3.302    1.014    15.05
ss_rclow_hv_hot     13.9    43.66   -39.86   1.419    2.675    1.013    13.51
ff_rchigh_lv_cold   13.83   49.86   -35.29   1.49     2.84     1.01     13.63
ff_rchigh_lv_hot    12.26   40.75   -37.26   1.29     2.207    1.01     11.87
ff_rchigh_hv_cold   15.98   51.42   -34.49   1.912    3.688    1.01     15.85
ff_rchigh_hv_hot    14.84   44.9    -36.58   1.918    3.061    1.01     14.61
ss_rchigh_hv_cold   15.66   50.85   -34.99   1.775    3.556    1.01     15.45
ss_rchigh_hv_hot    14.59   44.04   -36.73   1.708    2.956    1.01     14.29
ff_rclow_lv_cold    13.46   50.46   -38.08   1.411    2.654    1.013    13.24
ff_rclow_lv_hot     11.35   39.73   -39.69   1.05     1.962    1.013    10.72
sf_lv_cold          13.65   50.13   -42.57   1.454    2.837    1.012    13.43
sf_lv_hot           12.29   41.8    -44.15   1.306    2.278    1.011    11.88
sf_hv_cold          15.79   51.85   -41.91   1.911    3.686    1.012    15.65
sf_hv_hot           14.78   45.55   -43.69   1.91     3.111    1.011    14.52
fs_lv_cold          12.9    47.36   -44.51   1.44     2.393    1.012    12.54
fs_lv_hot           10.84   36.79   -44.42   1.098    1.825    1.011    10.19
fs_hv_cold          15.5    51.25   -43.02   1.72     3.385    1.012    15.3
fs_hv_hot           14.28   44.17   -45.3    1.555    2.748    1.011    13.95
==================  ======  ======  =======  =======  =======  =======  ==============

On the schematic, ss with low passives at 1.62 V and 85 C gave 9.70 dBm and missed the output
power row. Its entry was first lost to a runner slip (signoff sim exits non-zero on a missed row,
which the runner took for a failed run) and was run again by hand. The same schematic gave
11.07 dBm at ss_hot (``signoff run signoff/pa.toml`` at commit 44c2e9d), so low passives cost
1.4 dB at the slow hot end. The retune to the extracted drain lifted the crossing to 10.41 dBm,
which meets the row with 0.41 dB to spare. The highest switch gate-drain voltage, 1.918 V, comes at
fast transistors with high passives at 1.98 V and 85 C, 0.06 V under its row. It peaks in the
first 4 ns of drive while the gate bias settles and is 1.86 V once settled. Both crossings are kept
as corners of signoff/pa.toml, so that every row is judged there too.

The two margins pull against each other. A sweep at both crossings (plain ngspice, extracted core)
cut the 3 kohm gate feed to 1.9 and 1.2 kohm and the coupling MIM from 2.66 to 2.4 pF: the
gate-drain peak fell by 0.08 V at most, while output power at the slow crossing fell by up to
1.5 dB. A narrower replica (7.5 um) gained 0.4 dB there and left the gate-drain peak unchanged. The
values stay as they are.

Resistance budgets
------------------

Extracted with resistance, the first drawn core gave -8.7 dBm and -3 % PAE at tt against 14.0 dBm
and 46.9 % with capacitance only (``signoff sim signoff/pa_rc.toml tx`` on that layout). Each 10 um
switch finger was contacted at one end of its poly, the cascode sources had no metal over the
fingers, and the drain and vss stripes carried metal over part of their length only. Before the
redraw we set a budget of series resistance for each of the four RF ports of the core.

The budgets come from a sweep on the capacitance-only extracted core, since the schematic lost its
wire loads to the layout and is detuned (7.7 dBm at ss_rclow_lv_hot against 10.4 dBm extracted).
Each run is the tx deck of ``signoff sim signoff/pa.toml`` at one corner, copied and run by plain
ngspice with signoff's start-up file, with an explicit resistor between a core port and the net that
drives it: sw_gate, drv_gate, vcasc (both cascode gates), and the drain for the stack's
on-resistance. The scratch script that edited the copies is not part of the project. Losses are
against the same corner with no resistor (13.98 dBm at tt, 10.41 dBm at ss_rclow_lv_hot, 14.84 dBm
at ff_rchigh_hv_hot).

==========  ======  ====================  ====================  ======================
Port        Ohms    Loss tt / ss_rclow    PAE tt / ss_rclow     sw_vgd at ff_rchigh
==========  ======  ====================  ====================  ======================
sw_gate     0.25    0.015 / 0.081 dB      46.8 / 35.9 %
sw_gate     0.5     0.031 / 0.165 dB      46.7 / 35.6 %
sw_gate     1       0.064 / 0.340 dB      46.6 / 34.9 %         1.878 V
sw_gate     2       0.134 / 0.729 dB      46.3 / 33.4 %         1.837 V
drv_gate    10      0.002 / 0.016 dB      46.9 / 36.2 %
drv_gate    20      0.004 / 0.033 dB      46.9 / 36.1 %         1.915 V
drv_gate    50      0.012 / 0.094 dB      46.8 / 35.9 %         1.908 V
vcasc       0.5     0.015 / -0.020 dB     46.5 / 36.1 %         1.939 V
vcasc       1       0.033 / -0.037 dB     46.1 / 36.1 %         1.960 V
vcasc       2       0.074 / -0.063 dB     45.2 / 35.8 %         2.004 V
vcasc       5       0.242 / -0.053 dB     42.5 / 34.5 %         2.144 V
drain       0.25    0.092 / 0.087 dB      46.0 / 35.6 %
drain       0.5     0.184 / 0.172 dB      45.1 / 35.0 %
drain       1       0.365 / 0.341 dB      43.4 / 33.9 %         1.907 V
drain       2       0.720 / 0.670 dB      40.3 / 31.8 %         1.896 V
==========  ======  ====================  ====================  ======================

The switch gate and the stack cost output power about equally per ohm at the slow crossing, 0.33
and 0.35 dB, while the driver gate sits behind the 600 ohm input termination and hardly matters.
The cascode gates are different. Up to 5 ohm they raise output power at ss_rclow_lv_hot, but the
cascode gate then follows the drain through its 102 fF of extracted overlap, sw_x follows the gate,
and the switch gate-drain peak at ff_rchigh_hv_hot (1.918 V with no resistor) passes 1.98 V at
2 ohm. So the vcasc budget is set by sw_vgd, not by output power.

The slow crossing had only 0.41 dB of margin, so we bought some first with the mirror. Scaling the
reference in the copies to stand for a narrower replica gave, at ss_rclow_lv_hot, 0.20 dB at 1:80,
0.39 dB at 1:93 and 0.53 dB at 1:105, with sw_vgd at ff_rchigh_hv_hot 0.01 to 0.02 V lower. Nudges
of the feed coil (2.4 and 2.8 nH) and the shunt MIM (5.5 and 8 um sides) on top of 1:93 moved
ss_rclow_lv_hot by 0.1 dB at most, at a cost in PAE, H2 or cascode_vdg, so they were not taken.
The redraw takes 1:93. A ratio of 1:105 would need a 6.7 um replica at the old finger width.

=========  ========  =============================  ==========================
Port       Budget    Loss at ss_rclow_lv_hot alone  Bound by
=========  ========  =============================  ==========================
sw_gate    0.5 ohm   0.165 dB                       output power
drain      0.25 ohm  0.087 dB                       output power
drv_gate   20 ohm    0.033 dB                       output power
vcasc      1 ohm     -0.037 dB, counted as 0        sw_vgd at ff_rchigh_hv_hot
=========  ========  =============================  ==========================

Added as if the losses were independent, the four cost 0.285 dB at ss_rclow_lv_hot, within the
0.3 dB that we allowed there. Run together (1:70) they cost 0.239 dB there and 0.158 dB at tt and
at ff_rchigh_hv_hot, so the sum errs on the safe side. At 1:93 with all four budgets, the same
copies met every row of signoff/pa.toml at the seven corners, the least margins being 0.59 dB of
output power at ss_rclow_lv_hot and 0.056 V of sw_vgd at ff_rchigh_hv_hot.

Core redrawn for resistance
---------------------------

Magic's resistance extraction lumps each gate finger at its middle, so a finger's gate resistance
grows with the square of its width for a fixed total width. With every gate contacted at both ends,
a switch of 10 um fingers would still have put several ohms at sw_gate, so the core is now drawn
in short fingers:

==========================  ==============  =========  ================================
Device                      Fingers         Total      Reason
==========================  ==============  =========  ================================
switch, nfet_01v8           280 of 2.5 um   700 um     sw_gate within 0.6 ohm of wiring
replica, nfet_01v8          2 of 2.5 um     5 um       1:140 mirror, margin at the slow crossing
driver, nfet_01v8           30 of 2.5 um    75 um      same bin as the switch and replica
output cascode, g5v0d10v5   2 x 96 of 10.4  1997 um    vcasc, two devices under 1.01 mm each
driver cascode, g5v0d10v5   5 of 10.4 um    52 um      shares the cascode gate row
==========================  ==============  =========  ================================

We first measured on one drawn finger what Magic's resistance extraction gives (``signoff
extract`` of a scratch cell, resistance in series with the gate):

=====================  ====================  ==============  ================  ===========================
Finger                 Channel poly,         Magic, one end  Magic, both ends  Distributed, one / both
                       end to end
=====================  ====================  ==============  ================  ===========================
nfet_01v8, 10 um       3213 ohm              1828 ohm        915 ohm           1292 / 378 ohm
nfet_01v8, 2.5 um      803 ohm               623 ohm         312 ohm           489 / 177 ohm
g5v0d10v5, 10.5 um     1012 ohm              694 ohm         348 ohm           525 / 179 ohm
=====================  ====================  ==============  ================  ===========================

Magic puts half the channel poly in series for a gate contacted at one end and a quarter for one
contacted at both ends, plus about 220 ohm (thin) or 190 ohm (thick) of contact path. Against a
distributed gate with the same contacts, the extracted figure reads about 1.5 times high at one end
and 2 to 3 times high at both ends, so the gate rows below err on the safe side by that much.

The kit's generator puts the gate contact of a thin device at alternate ends when nf > 1, so the
layout script draws its own poly at the free ends and contacts every finger at both ends, with
metal straps along both rows. The g5v0d10v5 devices take contacts at both ends from the generator.
Source and drain stripes carry metal over their whole length, the cascode sources (sw_x) included,
so the drain-to-sw_x coupling is 136 fF (capacitance-only extraction) against 92 fF for the first
core, whose cascode sources had no metal. The straps and gate planes also raise the drain-to-vcasc
coupling from 102 to 230 fF and the wiring on the drain from 205 to 410 fF. The lower switch gate swing of the redrawn core leaves
room for it (sw_vgd 1.60 V at ff_rchigh_hv_hot).

The 2.5 um fingers sit in the kit's 2 to 3 um model bin at L = 0.15 um, away from the 3 to 5 um bin
that stopped ngspice at ff_hot in an earlier run, and the schematic uses the same finger width, so
the schematic and each extracted finger use one bin. The new bin moved the stage. With the old
network the capacitance-only core gave 11.95 dBm and 40.2 % at tt (``signoff sim signoff/pa.toml
tx``), because the switch gate swing fell (sw_vgd 0.98 V against 1.44 V). We retuned three values,
judged on the capacitance-only core at tt, ss_rclow_lv_hot and ff_rchigh_hv_hot by plain ngspice
on copies of the sign-off decks:

=================================================  ============  ==============  ==============
Trial                                              tt            ss_rclow        ff_rchigh
=================================================  ============  ==============  ==============
interstage coil 5.93 nH (as before), 1:93          11.95 dBm     \-              \-
interstage coil 5.0 nH, 1:93                       13.36 dBm     9.79 dBm        14.10 dBm
5.0 nH, feed coil 2.3 nH                           13.64 dBm     10.21 dBm       14.35 dBm
5.0 nH, feed 2.3 nH, interstage coil 4.6 nH        13.69 dBm     8.49 dBm        14.68 dBm
5.0 nH, feed 2.3 nH, coupling MIM 38.5 um          13.28 dBm     9.57 dBm        13.91 dBm
5.0 nH, feed 2.3 nH, interstage coil 5.3 nH        13.21 dBm     9.57 dBm        13.81 dBm
5.0 nH, feed 2.3 nH, 1:140 (reference scaled)      13.74 dBm     10.64 dBm       14.46 dBm
=================================================  ============  ==============  ==============

The redrawn drain carries more capacitance (1.80 pF by the core bench at tt, against 1.59 pF), so
the feed coil came down from 2.6 to 2.3 nH, which brought the drain at turn-on back from 1.23 V to
0.84 V at tt. The interstage tank peaks near 5.0 nH at both tt and the slow crossing. The 1:140
mirror (two replica fingers) is the largest gain at the slow crossing and lowers sw_vgd at
ff_rchigh_hv_hot. With these values every row of signoff/pa.toml holds on the capacitance-only
core at the seven corners (``signoff sim`` of the tx and stability benches at each), the least
margins being 0.64 dB of output power at ss_rclow_lv_hot and 0.70 dB at ss_hot. sw_vgd peaks at
1.60 V at ff_rchigh_hv_hot, within the 1.9 V aim, because the gate now swings less.

With resistance
---------------

The port bench reads the real part of the impedance into each gate port at f0 and the stack's
on-resistance, on the resistance-extracted core and, for reference, on the capacitance-only one.
The difference is what the wiring adds:

==========  =================  ==============  ===========  ==================
Port        Added, five        Budget          Row          Status
            corners
==========  =================  ==============  ===========  ==================
sw_gate     0.50 to 0.61 ohm   0.6 ohm         6.94 ohm     met
drv_gate    4.3 to 5.2 ohm     6 ohm           84.7 ohm     met
vcasc       1.43 to 1.58 ohm   1 ohm           -2.11 ohm    missed, pending
stack       1.07 ohm           0.25 ohm        6.03 ohm     missed, pending
==========  =================  ==============  ===========  ==================

The budgets were first set at 0.5, 20, 1 and 0.25 ohm. The drawn driver gate came in at about
5 ohm, so its budget was cut to 6 ohm and the switch gate's raised to 0.6 ohm, which keeps the sum
at 0.30 dB at ss_rclow_lv_hot by the sweep above. Each row's limit is the highest figure of the
capacitance-only extraction over the five corners plus the budget, so the rows are loosest at the
corners where the devices' own part is lowest.

The whole PA on the resistance-extracted core (``signoff sim signoff/pa_rc.toml tx`` at each of
its corners) gives:

==================  ==================  ===============  =========  ============
Corner              Pout, c / rc        PAE, c / rc      sw_vgd rc  cascode_vdg
==================  ==================  ===============  =========  ============
tt                  13.74 / 13.03 dBm   46.1 / 41.6 %    1.23 V     2.31 V
ss_rclow_lv_hot     10.64 / 9.57 dBm    37.2 / 32.1 %    0.94 V     1.50 V
ff_rchigh_hv_hot    14.46 / 13.69 dBm   43.7 / 39.0 %    1.54 V     2.54 V
==================  ==================  ===============  =========  ============

The extractions are 0.71 dB apart at tt against the 0.3 dB aimed at, and the slow crossing misses
10 dBm by 0.43 dB. Both are listed in signoff/pending. The loss is larger than the port budgets
alone predict (about 0.5 dB at ss_rclow_lv_hot for the figures above), so part of it comes from
resistance that the four port figures do not see, such as the vss sheet shared by the switch and
the driver. The stack's 1.07 ohm is the largest known share.

Run time with resistance
------------------------

The redrawn core reaches ngspice as 512 devices, and with resistance as about 47,000 resistors,
about 15,000 of them above 1 Mohm. Three changes keep the runs within the time allowed:

- The tx bench steps at 4 ps instead of 2 ps. On the sign-off deck at tt (the previous core,
  capacitance only) output power moved by 0.0001 dB, PAE by 0.007 points, H2 by 0.17 dB and every
  peak by 2 mV or less, and the run took 21 s against 36 s. On the redrawn core it is about three times
  faster (the first 4 ns took 7.8 s against 23.5 s).
- signoff/pa_rc.toml runs ngspice with KLU. On the first core's resistance-extracted deck, 2 ns of
  the tx run took 9.9 s with KLU against 42 s with the default solver, with the same results on the
  capacitance-only deck. One resistance-extracted tx run of the redrawn core takes about 17 minutes
  of one core with KLU (three corners side by side). The same run on a first version of the redraw,
  with the default solver and a 2 ps step, had not finished after 30 minutes.
- The core bench ramps the drain in 20 ns instead of 100 ns, 1.80 against 1.82 pF at tt, and runs
  in about 3 minutes with resistance, extraction included, instead of 16. KLU is not used there, because it stopped this
  transient at the end of the ramp with "timestep too small" at a vss node, while the default
  solver ran it cleanly. The port figures went to a bench of their own (ports), so the gate-contact
  fault reruns only operating points and AC points.

The clean-clone CI of the merged netlist still took 27 min 26 s, against the 25 minutes aimed at.
Its five resistance-extracted tx runs started together and ended 25.3 to 25.8 minutes later, while
pa_core.toml's eight runs and pa.toml's shared the eight cores with them for the first 13 minutes.
Two changes followed:

- The resistance-extracted tx runs stop at 28 ns instead of 36 ns. benches/tx.sp takes its stop
  time from the option tx_stop where the configuration's [spice] options set it
  (signoff/rc/whole_pa.toml), and ngspice hands every option to the control section as a
  variable. The capacitance-only runs keep 36 ns. Cut at 28 ns, the tx.dat files of that CI run
  (``signoff run signoff/pa_rc.toml``) pass pa_measure's settling check at all five corners and
  read 0.006 to 0.010 dB lower than at 36 ns, with PAE within 0.03 points and sw_vgd within 2 mV:

  ==================  ==========  ==========  ==========  ==========  ==========
  Corner              24 ns       28 ns       30 ns       32 ns       36 ns
  ==================  ==========  ==========  ==========  ==========  ==========
  tt                  13.276      13.281      13.283      13.285      13.288
  ss_hot              10.669      10.673      10.675      10.677      10.680
  ss_cold             12.373      12.377      12.379      12.380      12.382
  ss_rclow_lv_hot     10.478      10.485      10.488      10.490      10.495
  ff_rchigh_hv_hot    14.065      14.070      14.072      14.074      14.078
  ==================  ==========  ==========  ==========  ==========  ==========

  Output power is still creeping up by about 0.002 dB a nanosecond there, so the shorter run errs
  low. The tt figure of extraction_delta therefore carries about 0.007 dB of this against the
  36 ns capacitance-only run.
- .ci/run starts the three configurations together as before, but runs pa.toml and pa_core.toml
  at nice 19, so that the five resistance-extracted runs keep five cores and the shorter
  configurations take the other three.

With both, the clean-clone CI at commit 56ecb34 took 19 min 1 s: the five resistance-extracted
runs took 1040 s side by side, and pa_core.toml, the longest of the niced configurations, ended
about a minute after them.

Merged capacitance-only netlist
-------------------------------

Magic's capacitance-only extraction gives one device a finger: 314 nfet_01v8 and 197 g5v0d10v5
instances on nine nets, with 27 capacitors. One tx run of that netlist took about 125 s of one
core, and the model bench about 27 minutes a corner in CI. The fingers are identical and parallel,
so ``make merged`` ran scripts/merge_fingers.py on Magic's own netlist (``signoff extract`` of
signoff/pa.toml with an empty ``core_netlist``) and wrote build/merged/pa_core.spice, which
signoff/pa.toml gave pa_core as ``extracted`` until the drivers were placed. The same merge now
runs on the whole output stage (Output stage). Fingers with the same four nets, model and every
geometry parameter become one instance with ``m`` and ``mult`` set to their count. A finger whose
drain and source are swapped joins its group with its junctions swapped too. The dummies and the
end fingers, whose outer junction is larger, stay apart, so the core reaches ngspice as 12
instances and the same 27 capacitors. ``mult`` is there for the mismatch draw, which the kit
scales as 1/sqrt(l w mult), while ``m`` alone multiplies the device.

The two netlists were run side by side with ``signoff sim signoff/pa.toml tx --corner
tt,ss_rclow_lv_hot,ff_rchigh_hv_hot --samples 8``, once as configured and once with ``-D
core_netlist=``, which gives signoff's own one-device-a-finger netlist. Every tx figure (pout, PAE,
gain, H2, P_DC, every voltage peak, drain_turnon_v and drain_peak_ratio) agrees to all five printed
digits at the three corners:

================  ==========  ========  =========  =============
Corner            Pout        PAE       sw_vgd     cascode_vdg
================  ==========  ========  =========  =============
tt                13.735 dBm  46.115 %  1.3304 V   2.5508 V
ss_rclow_lv_hot   10.636 dBm  37.230 %  1.0223 V   1.7172 V
ff_rchigh_hv_hot  14.459 dBm  43.684 %  1.6027 V   2.8183 V
================  ==========  ========  =========  =============

Over the 8 mismatch samples the means agree within 0.0001 dB and 0.006 points. The spreads read
about 0.7 times lower on the merged netlist at each corner, which is within what 8 samples can
tell (about 25 % on a standard deviation). Each group draws once for its whole area, where the
fingers drew once each, so the draws of the two runs differ sample by sample.

================  ===================  ===================  =================  =================
Corner            Pout mean, sd (dB)   Pout mean, sd (dB)   PAE mean, sd (%)   PAE mean, sd (%)
                  one a finger         merged               one a finger       merged
================  ===================  ===================  =================  =================
tt                13.7380, 0.0337      13.7379, 0.0239      46.114, 0.059      46.118, 0.043
ss_rclow_lv_hot   10.6443, 0.1224      10.6442, 0.0845      37.250, 0.389      37.256, 0.264
ff_rchigh_hv_hot  14.4622, 0.0323      14.4622, 0.0216      43.687, 0.067      43.690, 0.046
================  ===================  ===================  =================  =================

The run with one device a finger took 9 minutes on 6 cores for its 27 runs, and the merged one
49 s on 2 cores. ``signoff run signoff/pa.toml`` now takes about a minute on 8 cores, the model
bench about 20 s a corner and its two faults 28 s.

The schematic now writes each device the same way, one finger's w with ``m`` and ``mult``, and the
junction areas and perimeters of the drawn fingers averaged over the count, so that the end
fingers' outer diffusion is kept in the total. The old form (w=700 nf=280 for the switch) made the
kit's wrapper take its width terms at 700 um. LVS accepts the new form (``signoff run
signoff/pa_core.toml --only lvs``). The schematic with the 27 capacitors of the extraction added
gives 13.735 dBm, 46.115 % and 1.3304 V at tt, the merged run's figures, so schematic and
extraction differ by the wiring alone. The schematic by itself gives 12.37 dBm and 33.6 % at tt
(12.08 dBm and 31.8 % in the old form), because the output network is tuned with the extracted
drain.

Drive at the slow corners
-------------------------

The slow corners are short of drive, not of load line. We tried the driver's widths, the coupling
MIM and the interstage coil on the merged capacitance-only decks of ``signoff sim signoff/pa.toml
tx`` at every corner, run again by a scratch script with one change each. The tables give the
lower of ss_hot and ss_rclow_lv_hot and the highest sw_vgd of ff_rchigh_hv_hot and ff_cold:

===============================================  ===============  ===============
Change                                           Pout, slow min   sw_vgd, fast max
===============================================  ===============  ===============
none                                             10.64 dBm        1.603 V
driver and its cascode 1.5 times (45 and 8)      11.63 dBm        1.850 V
driver alone 1.5 times (45 fingers)              10.95 dBm        1.651 V
driver cascode 8 fingers                         11.35 dBm        1.785 V
driver cascode 12 fingers                        11.53 dBm        1.853 V
driver cascode 6 fingers                         11.01 dBm        1.688 V
driver cascode 10 and driver 45 fingers          11.76 dBm        1.899 V
===============================================  ===============  ===============

The driver's cascode was the bottleneck: 52 um of g5v0d10v5 at L 0.5 um left the driver's stack
too resistive once the input device saturated, and widening the input device alone bought a
third of what the cascode did. Every point of a grid over the driver cascode (6 to 10 fingers),
the driver (30 to 45 fingers), the coupling MIM (0.7 to 1 times its area) and the interstage
coil (4.6 to 5.8 nH), 129 points in all, traded 0.3 to 0.4 dB at the slow corners for each 0.1 V
of sw_vgd at the fast ones, so no point gave drive at the slow corners without stress at the fast
ones. A smaller coupling MIM with a retuned coil held sw_vgd about 0.05 V lower for the same
power, but then the model fault's third of the MIM stopped the switch altogether, which would
void the model bench rather than fail a row. We kept the MIM and the coil and took the driver
cascode to 8 fingers. The sw_vgd margin paid for it: 1.785 V against 1.603 V at
ff_rchigh_hv_hot, within the 1.9 V aimed at. The slow corners gained 0.71 to 0.86 dB and 2.2 to 2.7
points of PAE, and tt 0.21 dB (13.94 dBm).

On the resistance-extracted core of the previous floorplan the same change gave 10.50 dBm at
ss_rclow_lv_hot against 9.57 dBm (``signoff sim signoff/pa_rc.toml tx --corner
ss_rclow_lv_hot``), 0.92 dB, so the resistance loss there fell from 1.07 to 0.86 dB. The stronger
drive raises the switch gate's settled peak by 0.05 to 0.15 V, so sw_peak and the core's
resistance limits were derived again (signoff/pa_core.toml).

With resistance the strip core then gave 10.495 dBm at ss_rclow_lv_hot (``signoff run
signoff/pa_rc.toml`` in the last clean-clone CI), 0.005 dB under the 10.5 dBm aimed at, so the
driver cascode went on to 10 fingers. Runs of ``signoff sim`` at each corner, the resistance-extracted
ones stopped at 36 ns:

==========================  ==============  ==============  ==============  ===============
Driver cascode              c only,         c only, sw_vgd  with R,         with R, sw_vgd
                            ss_rclow        ff_rchigh       ss_rclow / tt   ff_rchigh
==========================  ==============  ==============  ==============  ===============
8 fingers                   11.35 dBm       1.783 V         10.495 / 13.29  1.711 V
9 fingers                   11.41 dBm       1.804 V
10 fingers                  11.47 dBm       1.825 V         10.652 / 13.33  1.756 V
==========================  ==============  ==============  ==============  ===============

Ten fingers leave 0.15 dB over the aim at the slow crossing with resistance, and sw_vgd stays
within the 1.9 V aimed at by 0.075 V on the capacitance-only core, which is the higher of the two.
The switch gate's settled peaks moved by up to 0.04 V, so sw_peak and the core's resistance
limits were derived again (signoff/pa_core.toml): sw_gate_r 6.94 ohm as before, drv_gate_r
73.72 ohm, vcasc_r -2.05 ohm and stack_ron 5.40 ohm.

Resistance loss by net group
----------------------------

``make rc-breakdown`` reruns the resistance-extracted tx deck of signoff/pa_rc.toml at one corner,
unchanged and once for each group of nets with that group's extracted resistors set to 1 milliohm,
and writes doc/rc_breakdown/CORNER.md. Its records at ss_rclow_lv_hot, with the driver cascode at
5, 8 and 10 fingers (Drive at the slow corners), then on the segmented core with its gate drivers
on ideal wires, and last on the output stage with the drivers placed and extracted with it, give
the recovered output power. The first two ran to 36 ns and the others to 28 ns. The cascode gates
were one net, vcasc, until the core was segmented:

==========================  ==========  ==========  ==========  ==========  ==========
Nets shorted                5 fingers   8 fingers   10 fingers  segmented   placed
==========================  ==========  ==========  ==========  ==========  ==========
none (the sign-off's pout)  9.571 dBm   10.495 dBm  10.64 dBm   10.524 dBm  10.512 dBm
sw_gate                     0.362 dB    0.177 dB    0.139 dB    0.150 dB    0.149 dB
vss                         0.307 dB    0.289 dB    0.294 dB    0.300 dB    0.293 dB
drv_gate, drv_x, drv_drain  0.217 dB    0.104 dB    0.079 dB    0.085 dB    0.086 dB
drain                       0.126 dB    0.114 dB    0.111 dB    0.100 dB    0.100 dB
sw_x                        0.111 dB    0.123 dB    0.125 dB    0.126 dB    0.125 dB
cascode gates               -0.043 dB   0.073 dB    0.101 dB    0.103 dB    0.106 dB
bias                        -0.001 dB   0.000 dB    0.000 dB    0.000 dB    0.000 dB
gate drivers                                                                -0.001 dB
==========================  ==========  ==========  ==========  ==========  ==========

The recoveries of the first two add up to 1.079 and 0.880 dB, against whole losses of 1.064 and
0.855 dB from the capacitance-only runs, those of the segmented core to 0.864 dB against
0.843 dB, and those of the placed stage to 0.859 dB against 0.840 dB. The stronger drive halved
the loss on the switch gate and the driver's nets. vss is now the largest group, and four groups
are still over the 0.1 dB aimed at, with the drain at it. The segmented core runs with the gate
drivers, whose decoupling takes 0.11 dB at this corner, so its sign-off figure is 0.12 dB under
the 10-finger record while the groups moved by 0.01 dB or less. Placing the drivers added the
chimneys and spines to the cascode gates (0.003 dB more) and the drivers' own nets, vdd included,
which cost nothing measurable. Magic leaves five nets inside the drivers unnamed (net_*), with
one resistor each, and the record lists them as nets in no group.
The folded core below shows that most of what remains sits in the fingers' gate poly and
diffusion contacts rather than in the sheets.

A vss bus in the channel, tried and not taken
---------------------------------------------

vss is the largest group of the loss table on the placed stage (0.293 dB at ss_rclow_lv_hot). The
channel between the drivers and the core carries only m4 and m5, so on a copy of layout/pa_stage.py
an m3 bus was drawn across the whole channel, 9.5 um tall, joined along its full length to the
core's vss sheet. That triples the sheet's lateral conductance on m3. An m2 layer as well broke the
wide-metal spacing rule against the switch gate bars (m2.3ab), so the bus was m3 alone, and it
passed DRC and LVS. ``python3 scripts/rc_breakdown.py --corner ss_rclow_lv_hot --groups vss,driver``
on that copy gave:

==========================  ==============  ==============
Nets shorted                Placed stage    With the bus
==========================  ==============  ==============
none (the sign-off's pout)  10.512 dBm      10.534 dBm
vss                         0.293 dB        0.270 dB
drv_gate, drv_x, drv_drain  0.086 dB        0.086 dB
==========================  ==============  ==============

The capacitance-only figure stayed at 11.352 dBm. The bus bought 0.022 dB, and vss still costs
0.27 dB, so the sheet is not where the vss loss lives. That fits the Folded core analysis, which
put most of the switch's source path in its diffusion contacts. The bus was not kept in this
change, because taking it means running every resistance-extracted record again for 0.02 dB. It
is a free gain to fold in with the next change of the stage.

A vss row for the ports bench
-----------------------------

vss is the largest group of the table, so we asked whether the ports bench needs a row for it.
Most of its share is in the switch's source path (its diffusion contacts and the sheet to the
vss label), which the stack_ron row already holds, since its current runs from the drain through
the switch to vss. The driver's source path, 2.96 ohm from its sources to the vss label on the
strip core (Folded core), is in no row. A resistor in series with the driver's sources alone, on
copies of the capacitance-only tx decks (``signoff sim signoff/pa.toml tx``, driver cascode of 10
fingers, run by plain ngspice with signoff's start-up file), costs:

==================  ===========  ===========  ===========  ==============================
Driver source       tt           ss_rclow     ff_rchigh    sw_vgd at ff_rchigh_hv_hot
==================  ===========  ===========  ===========  ==============================
none                13.982 dBm   11.472 dBm   14.841 dBm   1.825 V
1 ohm               -0.014 dB    -0.027 dB    -0.021 dB    1.814 V
2 ohm               -0.028 dB    -0.055 dB    -0.042 dB    1.803 V
4 ohm               -0.060 dB    -0.113 dB    -0.088 dB    1.780 V
==================  ===========  ===========  ===========  ==============================

About 0.027 dB an ohm at the slow crossing puts the driver's 2.96 ohm near 0.08 dB, under the
0.1 dB aimed at for a group, so the ports bench gains no vss row: the switch's part is in
stack_ron, and the driver's part costs less than a group's goal.

Folded core, tried and not taken
--------------------------------

Extracted with resistance, the strip core lost 1.07 dB of output power at ss_rclow_lv_hot and
0.71 dB at tt against the capacitance-only run. Shorting one group of nets at a time (Resistance
loss by net group at ss_rclow_lv_hot) gave back 0.36 dB on sw_gate, 0.31 dB on vss, 0.22 dB on the
driver's nets, 0.13 dB on the drain and 0.11 dB on sw_x. The strip was fed at single points, so
the vss and drain sheets carried the stack's current along 87 um each way, and the driver's vss
current crossed the whole vss sheet to its label.

We folded the core into two mirrored halves around a shared drain sheet (121.7 by 53.9 um), each
half a vss sheet, a switch row of 140 fingers, a sw_x sheet and a cascode row of 96 fingers. The
drain sheet was 6 um tall and left on an m5 strap from its middle to the top edge. The vss sheets
were joined by a column at the left, beside the driver, with the vss label at its foot. The two
switch gate planes were joined by a column at the left with m5 over it and along both planes, and
the two cascode gate planes by a column at the right. Device sizes and finger counts were those of
the strip core. The folded script was not kept in the project.

We compared layouts on the resistance-extracted netlist with a scratch script (not part of the
project). It injects each path's current evenly at the device terminals and takes the dissipated
power over the current squared, so a figure is the series resistance that the path adds:

==================================  ==============  =============
Path, ohm                           Strip core      Folded core
==================================  ==============  =============
sw_gate, label to switch gates      1.082           1.100
vss, switch sources to label        0.427           0.446
vss, driver sources to label        2.96            2.37
drain, label to cascode drains      0.295           0.205
sw_x, switch to cascode             0.353           0.350
==================================  ==============  =============

Most of each figure is in the devices and cannot be moved by the floorplan. Magic lumps each thin
gate finger at its middle, so the 280 switch fingers alone give about 0.72 ohm of the 1.08 ohm on
sw_gate, and each diffusion licon counts 185 ohm, which puts about 0.19 ohm in the switch's
source contacts and 0.25 ohm in sw_x. Shorting the resistors under 2 ohm leaves 0.98 ohm on
sw_gate, 0.24 ohm on vss and 0.10 ohm on the drain. The fold therefore moved the driver's vss and
the drain most, and a per-group loss under 0.1 dB is out of reach for sw_gate without shorter
fingers or a distributed gate model.

The interstage is tuned to the switch gate's capacitance, and the output network to the drain's.
On the capacitance-only core the tx bench at ss_rclow_lv_hot lost 0.23 dB for 47 fF more on sw_gate
(a capacitor added to the strip core's merged netlist) and 0.03 dB for 14 fF more on the drain.
A coupling of 11.7 fF from the drain to sw_gate cost 0.32 dB, because it feeds the drain swing
back into the switch gate. The folded core therefore held sw_gate to 344 fF of wiring (333 fF on
the strip core) and the drain to 450 fF (445 fF). The vss sheets' m1 and m2 stand 0.6 um and their
m3 and m4 1.0 um further from the switch rows than the other sheets, which takes off the sidewall
capacitance that the switch gate column adds. The drain strap narrows to 10 um where it crosses
the upper switch row, and an m4 vss shield there leaves the gate plane m3 alone, so the drain's
coupling to sw_gate is 0.8 fF.

Figures of the folded core with the driver cascode of 5 fingers (``signoff sim`` of each bench,
switch gate peaks measured again):

==================================  ==============  =============
Figure                              Strip core      Folded core
==================================  ==============  =============
tx pout, c only, tt                 13.74 dBm       13.67 dBm
tx pout, c only, ss_rclow_lv_hot    10.64 dBm       10.55 dBm
tx pout, c only, ff_rchigh_hv_hot   14.46 dBm       14.36 dBm
sw_vgd, c only, ff_rchigh_hv_hot    1.603 V         1.569 V
tx pout, with R, tt                 13.03 dBm       13.00 dBm
tx pout, with R, ss_rclow_lv_hot    9.57 dBm        9.67 dBm
tx PAE, with R, ss_rclow_lv_hot     32.1 %          32.2 %
drain_charge, tt                    1.80 pF         1.81 pF
sw_gate_r, tt / ff_hot              6.77 / 6.886    6.78 / 6.893
drv_gate_r, ss_hot                  83.84           83.65
vcasc_r, ss_hot                     -1.54           -1.05
stack_ron, tt / ss_hot              4.59 / 6.85     4.57 / 6.90
==================================  ==============  =============

With resistance the folded core lost 0.88 dB at ss_rclow_lv_hot and 0.67 dB at tt against its own
capacitance-only runs (1.07 and 0.71 dB on the strip core), so the fold gained 0.10 dB at the slow
crossing and nothing at tt. The remaining loss sits mostly in the fingers' poly and contacts
(above), and neither goal, 0.1 dB a net group and 0.3 dB at tt, was met.

With the driver cascode of 8 fingers on both floorplans, the folded core gave 10.50 dBm and
34.7 % at ss_rclow_lv_hot and 13.26 dBm and 41.3 % at tt with resistance (11.29 and 13.90 dBm
capacitance-only), against 10.50 dBm at ss_rclow_lv_hot for the strip core (11.35 dBm
capacitance-only). Each of those two resistance-extracted runs took about 43 minutes of one core,
against about 19 minutes for the strip core beside it, so the fold would have doubled the
resistance-extracted sign-off's time for no output power. We kept the strip core. The fold counts
as the second attempt at the stack_ron and vcasc_r rows (6.90 and -1.05 ohm at ss_hot against
6.85 and -1.54 ohm on the strip core), after the redraw for resistance.

The switch gate peaks fell by 0.02 to 0.03 V with the extra 11 fF on sw_gate. The cascode gate
read about 0.5 ohm less negative, because its planes were fed from the right end.

Third attempts at the stack and the cascode gate
------------------------------------------------

Two probes of the core alone followed, each a copy of the strip core with the 8-finger driver
cascode and one change, judged by ``signoff sim signoff/pa_core.toml ports --corner ss_hot``
(resistance extracted) against the core as kept (stack_ron 6.33 ohm, vcasc_r -1.51 ohm):

=======================================  ===========  ===========  ==============================
Change                                   stack_ron    vcasc_r      Layout checks
=======================================  ===========  ===========  ==============================
vss and drain sheets 5 um, not 3 um      6.17 ohm     -1.55 ohm    LVS passes, DRC fails (m1.3ab,
                                                                   m2.3ab, LU.2)
cascode in 384 fingers of 5.2 um         6.68 ohm     -1.82 ohm    LVS and DRC pass, 8782 um2
=======================================  ===========  ===========  ==============================

Taller sheets took 0.16 ohm off the stack, which leaves 0.91 ohm of wiring against the 0.25 ohm
budget, so the stack row stays missed after three attempts (doc/out_of_reach has the records).
The diffusion contacts alone put about 0.44 ohm in the stack (Folded core), more than the budget.

Halving the cascode finger width cut the wiring at its gate, as Magic lumps each finger's poly at
its middle: with capacitance only the same core reads -2.52 ohm at vcasc, so the wiring adds
0.70 ohm against the 1 ohm budget. The row's limit comes from the 10.4 um fingers' own figure
(-3.08 ohm), so it would have to be derived again for the new fingers. The shorter fingers put
1.37 ohm of wiring in the stack (6.68 against 5.30 ohm capacitance-only) and made the core 87 %
larger, and neither change was kept. The cascode finger width is the lever for vcasc_r, to be
weighed against the stack and the run time of the resistance-extracted runs.

Cascode of 6.5 um fingers, tried and not taken
----------------------------------------------

A fourth try at the cascode gate took the middle road between 10.4 and 5.2 um: 308 fingers of
6.5 um, two devices of 154, inside the kit's 5 to 7 um bin, on the strip core with the driver
cascode of 8 fingers. Magic's lumped gate gives each finger about 24 ohm an um of width plus about
95 ohm of contact path, so the estimate was about 0.8 ohm of wiring at vcasc. Runs of
``signoff sim`` on that copy:

===================================  ===================  ===================
Figure                               10.4 um (kept)       6.5 um
===================================  ===================  ===================
vcasc_r with R, ss_hot               -1.51 ohm            -1.85 ohm
vcasc wiring, five corners           1.43 to 1.58 ohm     0.79 to 0.88 ohm
vcasc_r limit (c only + 1 ohm)       -2.08 ohm            -1.73 ohm
sw_gate_r with R, ff_hot             6.876 ohm            6.963 ohm
stack_ron with R, ss_hot             6.33 ohm             6.48 ohm
tx pout, c only, tt / ss_rclow       13.94 / 11.35 dBm    13.81 / 11.22 dBm
tx pout, with R, tt / ss_rclow       13.29 / 10.50 dBm    13.16 / 10.33 dBm
resistors in the rc netlist          48,000               59,500
rc tx run, one core                  about 19 min         27 min
core                                 174.5 x 26.9 um      266.2 x 26.9 um
===================================  ===================  ===================

The gate wiring met its budget, but the cascode row grew to 266 um over a switch row of 168 um.
The outer cascode fingers then draw their current along the sw_x sheet, which is m1 and m2 only
(it stays off the upper metal to keep its coupling to the drain low), and that raised the stack's
wiring and pushed sw_gate_r 0.02 ohm over its row. The drain junctions' longer perimeter detuned
the output network by 0.13 dB, and the resistance-extracted runs grew by 40 %. The whole PA lost
0.13 to 0.17 dB with resistance, so the core kept its 10.4 um fingers. This is the third record of
vcasc_r in doc/out_of_reach, beside the 5.2 um probe.

Fold slips
----------

These were met while drawing the fold, each fixed in the folded script before it was set aside.

- A 6 um drain sheet failed KLayout's wide-metal spacing (m1.3ab and m2.3ab, 0.28 um beside metal
  wider than 3 um) against gate pads and bars 0.14 um away. Its m1 and m2 are now two bands under
  3 um, each beside its own row, with m3 and m4 across both.
- With the cascode rows in the middle of the fold, most of their diffusion stood more than 15 um
  from a tap (LU.2). A tap row now runs along the middle of each sw_x band in li, with no mcon
  under the sw_x sheet, to the side columns. With a licon every 0.34 um those rows gave the
  resistance extraction about 17,000 more resistors, so their licons stand 5 um apart.
- An m5 vss plane over the whole first fold, with four licons per gate end, put 213 fF more on
  sw_gate and took tt output power on the capacitance-only core from 13.74 to 11.44 dBm. The
  planes' m5 now avoids the gate planes, and the gate ends keep two licons (four cut sw_gate by
  0.1 ohm but added 90 fF).
- A 1.2 um via4 under an m5 label pad put 0.38 ohm in series with all of sw_gate (1.12 to
  1.51 ohm). The label sits on the column's m4.
- A via4 drawn by the grid helper into a box of exactly its size was left out by rounding, which
  left the vcasc label on an island and failed LVS. Single vias are drawn as rectangles.
- Erasing m4 under m5 straps after drawing left slivers, m3 holes and cut via3 squares (m3.1,
  m3.7, m4.1). The gate plane is now drawn with its gap from the start.
- Leading the drain out at the right end over the gate columns fed the sheet from one end: 0.33 ohm
  against 0.20 ohm for the strap from the middle.
- The resistance-extracted tx run of the folds with 62,000 to 65,000 resistors had not finished
  after 36 to 44 minutes of one core, against about 17 minutes for the strip core's 47,000. The
  final fold had 49,000 and still took about 47 minutes of one core at tt and at ss_rclow_lv_hot,
  two runs side by side with other jobs on the machine.

Slips of the merged netlist and the drive change
------------------------------------------------

- ``signoff extract`` refused signoff/pa.toml once its ``extracted`` key named the merged netlist,
  because that file did not exist yet and is itself made from the extraction. The path is now the
  [vars] entry ``core_netlist``, and ``make merged`` extracts with it empty, which gives Magic's own
  netlist.
- When signoff/pa_rc.toml moved its bench into signoff/rc/whole_pa.toml, ``make rc-breakdown``
  stopped with "no bench tx with a post command", because it read pa_rc.toml alone. It now reads
  the configuration through its includes with the results table's reader.
- The model fault's patch still carried the 5.93 nH interstage coil in its context line, so it
  applied only with fuzz. Its context now matches the cell.
- With the driver cascode at 10 fingers, the model fault (a third of the coupling MIM) was no
  longer caught in a clean-clone CI run: the patched PA still gave 10.80 dBm at tt and its model
  10.14 dBm, and model_pout was judged at tt alone. That restriction dated from the model bench's
  27 minutes a corner, which the merged netlist removed, so model_pout is now judged at every
  corner like the other rows. The patch is unchanged, and the patched model gives 6.39 dBm at
  ss_hot, 6.50 dBm at ff_hot and -3.49 dBm at ss_rclow_lv_hot (``signoff run signoff/pa.toml``).

Redraw slips
------------

Two slips of the redraw were caught by the first clean-clone run of ``.ci/run``:

- KLayout's DRC found two m1 holes of 0.03 um2 under the dummies beside the replica (rule m1.7,
  0.14 um2 at least). Each dummy's two strips ran down to the vss sheet as separate legs below
  its gate pad and enclosed the hole. The legs are now one m1 block, all on vss, and the cell
  passes DRC and LVS again.
- The drain_charge row's out_of_reach first held the three attempts as sentences, and signoff read
  each entry as the path of a record. The records are now three files under doc/out_of_reach.

Power steps: first sweep of the cascode width
---------------------------------------------

Before the power steps are built, a sweep of the cascode width that is on, on the merged
capacitance-only core with the driver cascode of 10 fingers: copies of the tx decks of ``signoff
sim signoff/pa.toml tx`` at tt, ss_hot and ff_cold, run by a scratch script (not part of the
project) with plain ngspice and signoff's start-up file. In each copy the cascode's fingers are
split into an on part, its gates on vcasc, and an off part whose gates sit at 0.4 V, every drain on
the drain as the segments will be. Fingers are 10.4 um; pout in dBm and PAE in %:

=======  =======  ===============  ===============  ===============
Fingers  Width    tt               ss_hot           ff_cold
on       (mm)
=======  =======  ===============  ===============  ===============
192      2.00     13.98 / 45.9     11.71 / 37.8     15.40 / 49.3
160      1.66     13.81 / 45.1     11.31 / 35.5     15.31 / 49.5
128      1.33     13.51 / 43.2     10.65 / 31.8     15.17 / 49.1
112      1.16     13.27 / 41.5     10.16 / 29.2     15.06 / 48.6
96       1.00     12.90 / 39.0     9.51 / 26.1      14.90 / 47.6
80       0.83     12.32 / 35.3     8.61 / 22.3      14.65 / 46.0
64       0.67     11.37 / 29.9     7.32 / 17.6      14.19 / 42.7
56       0.58     10.69 / 26.6     6.46 / 14.9      13.79 / 39.8
48       0.50     9.82 / 22.8      5.38 / 12.0      13.15 / 35.6
40       0.42     8.64 / 18.5      4.00 / 8.8       12.21 / 30.1
32       0.33     6.97 / 13.6      2.16 / 5.5       10.85 / 23.7
24       0.25     4.48 / 8.3       -0.49 / 2.0      8.75 / 16.4
16       0.17     0.42 / 2.9       -4.78 / -1.4     4.97 / 8.1
=======  =======  ===============  ===============  ===============

Three dB steps at tt fall near 60, 36 and 25 fingers on. The top step shows the conflict of the
review's H3: below full power, ss_hot needs at least about 58 fingers to stay within 5 dB, and
ff_cold at most about 58 to fall by 1.5 dB, because ff_cold's output is held by the load line and
ss_hot's by the stack's on-resistance. Both bounds meet at about 58 fingers, so the step widths
alone leave no margin.

Scaling the driver with the step does not widen that window. In the same copies, with part of the
driver's 30 fingers turned off (their gates on vss) and its cascode left whole:

=============================  ===============  ===============  ===============
Cascode fingers on / driver    tt               ss_hot           ff_cold
fingers on
=============================  ===============  ===============  ===============
192 / 30                       13.98 / 45.9     11.71 / 37.8     15.40 / 49.3
58 / 30                        10.88 / 27.5     6.69 / 15.6      13.91 / 40.6
58 / 20                        10.61 / 27.8     6.25 / 15.5      13.60 / 40.8
58 / 15                        10.00 / 27.3     5.48 / 14.5      13.02 / 39.5
36 / 30                        7.88 / 16.1      3.15 / 7.2       11.59 / 27.0
36 / 20                        7.68 / 16.7      2.85 / 7.5       11.42 / 28.1
24 / 30                        4.48 / 8.3       -0.49 / 2.0      8.75 / 16.4
24 / 20                        4.37 / 8.8       -0.65 / 2.4      8.65 / 17.4
=============================  ===============  ===============  ===============

At 58 fingers on, two thirds of the driver take ff_cold 0.31 dB further down but ss_hot 0.44 dB,
so the top step still needs ss_hot within 5 dB and ff_cold at least 1.5 dB below full power at
about the same width. PAE at the low steps gains a point at most. The top step's width is the
tightest choice of the power steps.

The same kind of scratch run sized that decoupling, on the segmented core of the power-step branch
(four output segments of 24, 12, 22 and 134 fingers and the driver cascode on gates of their own,
merged capacitance-only netlist, tx decks of ``signoff sim signoff/pa.toml tx``). Each gate went
to vdd through its own resistor and capacitor, both scaled with its fingers, so that the figures
below are the totals in parallel. Losses are against every gate on vdd (13.98, 11.71, 11.47,
14.84 and 15.40 dBm), and the ripple is that of the largest segment's gate, peak to peak:

==============================  =========  =========  ============  ============  =========  ==============
Gates, C and R in all           tt         ss_hot     ss_rclow      ff_rchigh     ff_cold    Ripple, ss_hot
                                                      _lv_hot       _hv_hot                  / ff_rchigh
==============================  =========  =========  ============  ============  =========  ==============
all five, 40 pF, 300 ohm        -0.09 dB   -0.31 dB   -0.27 dB      -0.09 dB      -0.02 dB   0.10 / 0.17 V
all five, 60 pF, 300 ohm        -0.06 dB   -0.21 dB   -0.18 dB      -0.06 dB      -0.01 dB   0.07 / 0.12 V
all five, 100 pF, 300 ohm       -0.04 dB   -0.13 dB   -0.11 dB                               0.04 V at ss_hot
all five, 200 pF, 300 ohm       -0.02 dB   -0.07 dB   -0.06 dB                               0.02 V at ss_hot
all five, 10 pF, 2 ohm                     -0.31 dB   -0.26 dB      -0.22 dB                 0.14 / 0.26 V
segments only, 40 pF, 300 ohm   -0.08 dB   -0.25 dB                 -0.07 dB                 0.10 / 0.17 V
segments only, 100 pF, 300 ohm  -0.03 dB   -0.10 dB                 -0.03 dB                 0.04 / 0.08 V
==============================  =========  =========  ============  ============  =========  ==============

About 40 pF holds the loss to 0.1 dB at the fast and typical corners, as the plan expected, but
the slow corners, where the cascode has the least overdrive, need about 100 pF on the output
segments with the driver cascode's gate left on vdd, and more if it is decoupled as well. The
driver's own resistance hardly matters once the capacitor is there, and a resistance of 2 ohm to
vdd with 10 pF is no better, so the segment gates need an AC impedance to the supply of well under
an ohm at f0. That is 2.5 times the decoupling the plan sized, about 25,000 um2 of stacked MIM,
and it is the first thing for the power-step design to settle.

The segment gates' decoupling returns to vdd (review J2), and an on gate sits at the supply, so
the capacitor sees about 0 V while it has to work. A MOS capacitor with its gate on one of the two
nets and its source and drain on the other then has no channel, and gives little more than its
overlap capacitance, so the 40 pF or so has to be MIM. At about 2 fF per um2 for each of the two MIM layers stacked, that is about 10,000 um2,
twice the present core, and more than the m4 gate planes over the cascode row (about 2,400 um2)
could carry with a cap2m plate above them. The floorplan of the power-step core has to leave that
room beside the segments.

Segmented output cascode
------------------------

The output cascode is now drawn as the four segments of that sweep, with gates seg_gate0 to
seg_gate3 of 24, 12, 22 and 134 fingers in turn-on order, and the driver cascode has its own gate,
drv_cascode_gate. The two devices of 96 fingers are drawn as before. Segment 3 is the whole first
device and the first 38 fingers of the second, and segments 2, 1 and 0 follow along the second
device, so that the smallest ones sit next to the room at the right end of the row. Every segment
has an even number of fingers, so each cut falls on a source strip. Only the gate rows, their m2
bars and the m3 and m4 planes are cut (the planes 0.4 um apart over that strip), and the drain
stripes, the drain sheet and the sw_x sheet are unchanged.

With all five gates on vdd in pa_top, the segmented core reads as the single vcasc core did.
Capacitance-only extraction, merged, against the core just before the cut:

===================================  ==============  ==============
Figure                               vcasc core      segmented core
===================================  ==============  ==============
drain to the cascode gates           213.7 fF        213.2 fF
drain to sw_x                        185.1 fF        185.1 fF
tx at tt, dBm / PAE %                13.982 / 45.95  13.984 / 45.96
tx at ss_hot, dBm / PAE %            11.712 / 37.82  11.717 / 37.83
ports at ss_hot, sw_gate_r           6.717 ohm       6.723 ohm
ports at ss_hot, drv_gate_r          72.52 ohm       72.66 ohm
ports at ss_hot, stack_ron           6.219 ohm       6.213 ohm
===================================  ==============  ==============

The switch gate peaks moved by 1 to 2 mV at every corner, and signoff/pa_core.toml takes the new
sw_peak values, which the segmented core's ports figures use. At the old values they were 6.724,
72.66 and 6.219 ohm. The vcasc_r row went with its port, and the ripple row of each segment gate
replaces it once the gate drivers are drawn (review J2).

The room right of the cascode row is 40 um wide and runs from the vss sheet to the top tap row,
about 900 um2. That holds the five gate drivers but only a few pF of MIM, against the 40 to 100 pF
found above (10,000 to 25,000 um2 stacked), so the cell will grow again when the decoupling is
drawn. The gates are labelled halfway along their planes, which the drivers can reach on m5 over
the other segments.

Trim finger on segment 2
------------------------

Step 2 (segments 0, 1 and 2 on) must fall at least 1.5 dB under full power at ff_cold and at most
5 dB at ss_hot. With whole fingers on the ramp bench (``signoff sim signoff/pa.toml ramp`` with
the gate drivers, merged capacitance-only core), each count misses one of the two corners:

========================  ==============  ==============
Fingers on at step 2      ss_hot          ff_cold
========================  ==============  ==============
58                        5.147 dB        1.608 dB
59                        5.033 dB        1.548 dB
60                        4.923 dB        1.492 dB
59.6, drawn               4.952 dB        1.512 dB
59.5, trial of 5.2 um     4.964 dB        1.517 dB
========================  ==============  ==============

Segment 2 is now 23 fingers and a trim device of one 6.2 um finger (0.6 of a 10.4 um finger,
L 0.5, gate contacted at both ends), and segment 3 takes the other 133. The cut between segments
3 and 2 falls on a drain strip, which splits the gate rows, bars and planes in the same way as a
source strip does. The trim device stands at the right end of the cascode row, at the edge of the
driver room, with its top level with the cascodes, so its drain joins the drain sheet as the
fingers do. The sw_x sheet rises 4.2 um at the end of the row to meet its source. The trim gate
plane reaches segment 2's over segments 1 and 0 on an m5 strap 1.6 um wide, with two via4 at segment
2's end and one on the trim device, and the strap stays clear of the gate labels.

The window is narrow, about 59.2 to 59.8 fingers. The drawn trim leaves 0.048 dB at ss_hot and
0.012 dB at ff_cold, and a trim of 5.2 um (drawn on a copy, not kept) left 0.036 and 0.017 dB. At
tt the steps fall by 3.11 to 3.43 dB, and tx at tt gives 13.94 dBm and 45.7 %.

Cascode gate drivers
--------------------

Each cascode gate has a driver of its own (cells/pa_gate_drivers.sp), all of thick-oxide
g5v0d10v5 devices from VDD. An inverter on the logic input drives a pull-up pfet of 5 um for each
cascode finger, which brings the gate to the supply within about 3 ns at ss_hot. The gate's
decoupling, 0.52 pF a finger, returns to vdd. Turn-off goes through a park clamp, an nfet whose
gate sits a resistor drop (50 uA through 8 kohm) above the segment gate. While the gate is high
the clamp is hard on, and as the gate falls the clamp lets go about 0.4 V under its own
gate-source voltage, so the gate parks below the cascode's threshold at every corner without a
reference. With drv_on low a further nfet takes every gate to vss, and the clamps' bias currents
stop.

The first driver had a fast pull-down that ran until a sense inverter saw the gate pass the
thick-oxide threshold, with the clamp to hold the level afterwards. Driving a 70 pF gate, the
pull-down overshot by the delay of the sense path, and on a driver test at the largest segment
(plain ngspice with signoff's start-up file, schematic) the gate came to rest at 0.06 V at
ss_cold and 0.17 V at tt, from where the clamp's 10 uA needed microseconds to lift it. It also had
18 devices a driver, and the whole-PA tx run took 10.5 s against 1.5 s without drivers. The clamp
alone, made as wide as the pull-up and given a larger drop, turns the gate off fast enough and has
seven devices a driver. On the same test (gate off after 40 ns on, levels 30 and 60 ns after the
edge, and the time from 1.5 to 0.6 V):

=======  ===========  ===========  ============
Corner   Park, 30 ns  Park, 60 ns  1.5 to 0.6 V
=======  ===========  ===========  ============
tt       0.47 V       0.46 V       6.9 ns
ss_hot   0.54 V       0.51 V       14.4 ns
ss_cold  0.71 V       0.70 V       parks above
ff_hot   0.27 V       0.26 V       4.1 ns
ff_cold  0.41 V       0.42 V       3.7 ns
=======  ===========  ===========  ============

At ss_cold the gate has already passed the cascode's threshold (about 0.95 V there) within a few
ns, and the slow part of the fall is the approach to the park level. Every fall takes ten carrier
cycles or more, so the drain peak decays while a segment leaves. The whole-PA tx run with these
drivers takes 7.5 s.

The decoupling was sized against gates tied to vdd on the same kind of scratch runs as the sweep
above (merged capacitance-only core, its cascode split by hand into the segments, tx deck at full
power). With 0.52 pF a finger, about 106 pF in all, the segmented gates cost:

=================  ==============  ==============  ========
Corner             Gates on vdd    Gate drivers    Change
=================  ==============  ==============  ========
tt                 13.98 dBm       13.95 dBm       -0.03 dB
ss_hot             11.71 dBm       11.61 dBm       -0.10 dB
ss_rclow_lv_hot    11.47 dBm       11.36 dBm       -0.11 dB
ff_rchigh_hv_hot   14.84 dBm       14.81 dBm       -0.03 dB
ff_cold            15.40 dBm       15.38 dBm       -0.02 dB
=================  ==============  ==============  ========

sw_vgd at ff_rchigh_hv_hot went from 1.825 to 1.834 V, and the largest gate ripple at tt is 0.06 V
peak to peak.

Core limits after the gate drivers
----------------------------------

With the gate drivers in place the switch gate's settled peak fell by about 9 mV at every corner
(tx bench of ``signoff run signoff/pa.toml``, sw_gate_peak 1.517 V at tt, 1.345 V at ss_hot), so
signoff/pa_core.toml takes those values as sw_peak and its resistance limits were derived again
(review J5). The ports bench on the capacitance-only extraction at the five corners (a copy of
signoff/pa_core.toml with parasitics "c", ``signoff sim`` at each corner) gives the devices' own
parts as 6.33 ohm at sw_gate (ff_hot), 67.93 ohm at drv_gate (ss_hot) and 5.16 ohm in the stack
(ss_hot), so the limits are now 6.93, 73.93 and 5.41 ohm.

Drawn gate drivers
------------------

The first drawing of layout/pa_gate_drivers.tcl put the five drivers side by side, each over its
own decoupling, with the shared enable at the left end. That cell measured 484.3 by 105.4 um,
51,070 um2, more than twice the core's width, and was refolded when the drivers were placed under
the core (Output stage, below). The decoupling takes the lower 77.1 um of every block, about 36,700 um2,
and the drivers a band of 28.4 um across the top, about 13,700 um2. Under the shared enable
620 um2 are left empty.

The decoupling is stacked. Each cascode finger gets a cap_mim_m3_1 between an m3 plate (vdd) and
an m4 plate (gate) and, over it, a cap_mim_m3_2 between the m4 plate and an m5 sheet (vdd), both
11.33 um squares, which keeps the 0.53 pF a finger at tt of the 16.1 um single squares in half
the area. Every block's squares share one m3 plate, one m4 plate and the m5 sheet, so the squares
are painted rather than generated: the generator gives each square a bottom plate and a side
contact of its own. The gate port is the m4 plate's bottom edge, where the block meets its
segment. The m3 plate reaches the m5 sheet through strips of via3 and via4 at both sides of each
block, and the m5 sheet covers the whole cell and carries the vdd port along its top edge. Each
block is six squares high, 12.33 um apart, filled column by column, so seg3 is 23 columns wide
and five of its places are empty.

The devices keep their widths in 5 um fingers (the inverter's 10 um pfet is two). res_high_po is
drawn only in the kit's fixed widths, so rbias and rpark became 0.69 um wide, 12.5 um for each
half of rbias and 12.9 um for rpark, which keep 13.07 and 6.72 kohm at tt. The model of that
width sits lower at the voltage across rpark, and an off segment's gate parks 7 to 9 mV higher
than before (0.456 against 0.448 V for seg3 at tt, 0.263 against 0.255 V at ff_hot).

signoff/pa_gate_drivers.toml extracts the cell with resistance and runs benches/gate_drivers.sp,
which puts 1 A of AC current at 2.45 GHz into one gate port at a time with every driver on. The
figures below are capacitance and series resistance, extracted against schematic (``signoff run
signoff/pa_gate_drivers.toml``, schematic by ``signoff sim --schematic``):

========  ===================  ===================  ===================  ===================
Corner    seg_gate3            seg_gate0            seg_gate2            drv_cascode_gate
========  ===================  ===================  ===================  ===================
tt        74.55 / 71.05 pF     13.52 / 12.83 pF     12.96 / 12.29 pF     5.74 / 5.35 pF
          0.078 / 0.039 ohm    0.230 / 0.219 ohm    0.220 / 0.229 ohm    0.486 / 0.535 ohm
ss_hot    83.90 / 80.36 pF     15.21 / 14.51 pF     14.58 / 13.90 pF     6.44 / 6.05 pF
          0.065 / 0.021 ohm    0.151 / 0.119 ohm    0.137 / 0.124 ohm    0.301 / 0.292 ohm
ss_cold   83.89 / 80.37 pF     15.20 / 14.51 pF     14.58 / 13.90 pF     6.44 / 6.05 pF
          0.067 / 0.024 ohm    0.164 / 0.135 ohm    0.151 / 0.141 ohm    0.332 / 0.332 ohm
ff_hot    65.82 / 62.36 pF     11.94 / 11.26 pF     11.45 / 10.79 pF     5.09 / 4.70 pF
          0.091 / 0.058 ohm    0.311 / 0.324 ohm    0.304 / 0.339 ohm    0.673 / 0.790 ohm
ff_cold   65.87 / 62.50 pF     11.96 / 11.28 pF     11.47 / 10.81 pF     5.09 / 4.71 pF
          0.102 / 0.076 ohm    0.382 / 0.424 ohm    0.378 / 0.443 ohm    0.838 / 1.026 ohm
========  ===================  ===================  ===================  ===================

seg_gate1 reads 6.85 / 6.42 pF and 0.398 / 0.444 ohm at tt. The extraction adds about 5 % of
capacitance everywhere, mostly the m4 plate's coupling to m3 and m5 between the squares. Most of
the series resistance is not in the wiring: the pull-up is on and sits in parallel with the
decoupling, which shows as X^2 / R_on in the real part, highest at ff_cold where the decoupling is
smallest and the pull-up strongest. Where the extraction adds capacitance that share falls, so the
small segments read lower extracted than as schematics. At seg_gate3 the plates and vias add 0.03
to 0.04 ohm. With every extracted resistor of one net scaled by 0.01 on a copy of the tt deck,
seg_gate3 read 0.078 ohm as drawn, 0.055 ohm with the gate plate's scaled, 0.059 ohm with vdd's and
0.037 ohm with both, so the gate plate and the vdd return take about half each. The port
reactance there is 0.87 ohm at tt.

The rows hold capacitance at 95 % of the schematic's at the corners of each MIM model, and series
resistance at the schematic's highest figure plus a tenth of the port's reactance at the ff
corners, 0.18 ohm for seg_gate3.

Until the drivers were placed, the whole-PA configuration with resistance (signoff/rc/whole_pa.toml)
took them merged and capacitance-only. It now extracts the whole output stage with resistance
(Output stage, below). A 28 ns transient of the drivers alone, every gate driven by a 2.45 GHz current
(30 mA into seg_gate3), took 179 s of one core on the resistance-extracted netlist (about 16,000
resistors) and 4.3 s on the merged one, with KLU, and seg_gate3's ripple read 52.6 mV against
52.2 mV. Beside the core's 17 minutes that would be at least three minutes more a run for 0.6 % of
ripple.

Ramp bench slips with the drawn drivers
---------------------------------------

The first clean-clone CI with the drawn gate drivers was red twice over. The model bench at every
corner ran past its 10 minutes, because the drawn drivers (64 transistor instances in the merged
netlist against 38 in their schematic) bring it to about 3 minutes of one core a corner, and CI runs
it niced beside the resistance-extracted runs. Its time-out is now 30 minutes. The ramp bench at
ss_hot and ss_cold failed the settling check on step 0: its output power moved 0.052 dB (ss_hot)
and 0.079 dB (ss_cold) between the last two windows of the dwell. Step 0's segment is the first to
come on after drv_on, and its gate starts from vss, where power-down left it, and at ss_hot
reached 1.49 V 15 ns after its edge and 1.615 V after 25 ns, leaving the stage a few ns to
settle. A pull-up of two fingers a cascode finger was tried on the drawn cell and broke the
drivers' routing, so instead the ramp bench gives step 0 two dwells. On ``signoff sim`` of the
ramp bench step 0 then settles within 0.009 dB at ss_hot and 0.016 dB at ss_cold, and the step
drops are 4.95 dB at ss_hot and 1.51 dB at ff_cold.

Power steps with resistance
---------------------------

``make rc-steps`` runs the four steps at tt as fixed-step copies of the tx deck on both
extractions, side by side. Its record on the output stage with the drivers placed
(doc/rc_steps/tt.md, 21 minutes of wall time, four runs at once) against the one on the segmented
core with its drivers on ideal wires (14 minutes on eight cores):

======  ============  ==================  ===============  ==========  =============================
Step    Segments on   Capacitance only    With resistance  Difference  Segmented core, c / rc
======  ============  ==================  ===============  ==========  =============================
3       4             13.93 dBm           13.27 dBm        -0.66 dB    13.95 / 13.29 dBm
2       3             10.88 dBm           9.72 dBm         -1.16 dB    10.88 / 9.70 dBm
1       2             7.74 dBm            6.44 dBm         -1.30 dB    7.72 / 6.42 dBm
0       1             4.34 dBm            3.08 dBm         -1.26 dB    4.32 / 3.06 dBm
======  ============  ==================  ===============  ==========  =============================

The lower steps lose about twice as much to resistance as full power does, because fewer fingers
carry the same drain current through their own gate poly, contacts and stripes, while the
switch, vss and the driver stay the same. With resistance the steps at tt fall by 3.55, 3.28 and
3.36 dB on the placed stage, so the top step is 0.05 dB past the 3.5 dB that the capacitance-only
row holds at tt.
The rows of the mode are judged on the capacitance-only core, as the plan sets them, and this
record is not a row. The step widths were not moved for it, because step 2's window between ss_hot
and ff_cold is about half a finger wide on the capacitance-only core alone.

Output stage
------------

pa_stage is the drawn output stage: pa_core over its gate drivers, with the metal that joins each
cascode gate to its decoupling (cells/pa_stage.sp, layout/pa_stage.py, ``make layout-stage``). It
measures 214.5 by 305.4 um, about 65,500 um2, and every whole-PA run now simulates its extraction
in place of the core and the drivers joined by ideal wires.

The drivers were refolded to the core's width, 214.0 by 268.6 um. The decoupling arrays form the
top of the cell, 15 squares high, one column for the driver cascode, nine for segment 3, two for
segment 2, one for segment 1 and two for segment 0, in the order in which the segments lie along
the core. Each array's m4 plate reaches the top edge under its segment. The kit's MIM rules keep
bottom plates 1.2 um apart and 1.34 um from any other m4 (cap2m.2b and cap2m.11), so segment 1's
plate lies about 8 um right of its segment and segment 0's about 11 um. Segment 3's driver devices
are folded into two bands under the arrays, and the other drivers and the enable share a third
band at the bottom, where the logic inputs are labelled. The decoupling and series resistance at
every gate port still meet their rows (``signoff run signoff/pa_gate_drivers.toml``), for example
seg3 74.53 pF and 0.055 ohm at tt, and 0.083 ohm at ff_cold against 0.18 ohm.

The first assembly ran m5 straps straight up from each plate, over the core's vss sheet and the
switch row, to the cascode gate planes. Their coupling to the switch gate plane cost more than the
whole drivers did. Tx at tt on the merged capacitance-only stage (``signoff sim signoff/pa.toml
tx``, with a snapshot of the drivers' refold):

=========================================  ==========  =============
Joins from the plates to the gate planes   pout, tt    sw_gate_peak
=========================================  ==========  =============
ideal wires (drivers beside the core)      13.945 dBm  1.517 V
straps 4 um wide over the switch row       13.866 dBm  1.467 V
the same, narrowed to 1.6 um over it       13.892 dBm  1.483 V
chimneys beside the switch gate plane      13.931 dBm  1.513 V
=========================================  ==========  =============

The wide straps raised the capacitance between seg_gate3 and sw_gate from 10.9 to 42.8 fF, and
the narrowed ones raised the switch gate's whole wiring capacitance from 332.5 to 361.8 fF, against
335.6 fF with the chimneys. With the narrowed straps and the capacitors between sw_gate and the
cascode gates deleted from a copy of the netlist, the same run gave 13.970 dBm, above even the
ideal wires, because the deletion also took away the core's own share of that coupling. The loss
follows the switch gate's capacitance into the cascode gates, which sit on vdd, so the drawn stage
keeps m5 off the switch gate plane.
The driver cascode's gate and segment 3's rise in chimneys in the 9 um gap between the driver's
gate plane and the switch's, and segments 0, 1 and 2 in the empty room at the core's right end.
From each chimney a spine on m5 runs along the cascode row to its gate plane, with via4 all along
the plane, at a height of its own where it passes the other segments: segment 0 low, segment 1 in
the middle and segment 2 above the trim device's m5 strap. Segment 3's spine and the driver
cascode's cover their whole planes. In the channel between the drivers and the core each plate
rises on m4 to a bar on m5, and the bars lie on three levels so that none crosses another gate's
chimney.

Against the drivers on ideal wires, the stage moves the capacitance-only figures by 0.01 to
0.02 dB (tt 13.931 against 13.945 dBm, ss_hot 11.605 against 11.625 dBm), and the switch gate
peak by 3 to 5 mV at every corner. signoff/pa_core.toml takes the new sw_peak values (1.513 V at
tt, 1.340 V at ss_hot), and the ports bench on the capacitance-only extraction at them gives the
devices' own parts as 6.33, 67.93 and 5.17 ohm, so stack_ron's limit is now 5.42 ohm and the
other two stay. Step 2's drop from full power is 4.927 dB at ss_hot and 1.506 dB at ff_cold, so
the step window is 0.006 dB from its bound at ff_cold.

The first placed stage went through CI without a DRC, because signoff/pa.toml is of kind models
and judges no layout. Run as a drawn cell, it failed the via4 rules of both decks (width, length,
spacing and off-grid vertices): layout/pa_stage.py centred each via array to the nanometre, so
cuts came out 0.799 or 0.801 um wide and off the 5 nm grid. The script now rounds every
coordinate to the 5 nm grid and places each cut at its grid origin plus 0.8 um, and
signoff/pa_gate_drivers.toml runs DRC and LVS on pa_stage beside the drivers, where both pass.

With resistance the stage has about 94,000 extracted resistors, twice the core's: 59,700 on vss,
10,300 on sw_gate, 7,300 on vdd, 6,400 on seg_gate3 and 2,800 inside the drivers. One
resistance-extracted tx run at ss_rclow_lv_hot gave 10.514 dBm against 10.524 dBm with the
drivers capacitance-only on ideal wires, and took 23 minutes of one core beside other runs. In
the clean-clone CI of the placed stage the five runs of signoff/pa_rc.toml took 1303 s side by
side, against 554 s with the core alone extracted with resistance, and the whole CI took 22 min
31 s.

Baseband model
--------------

The model bench fits model/pa_env.va at each corner from four transistor runs of the whole PA
(pa_core extracted), holds out the 0 dBm step of the drive staircase, and compares the compiled
model with it there. Getting there took four tries.

A plain Rapp curve could not follow the drive threshold. A first staircase at tt (plain ngspice with
signoff's start-up file, extracted core, 2 ps step) gave -0.3, 11.1, 13.7, 14.0 and 14.1 dBm at -9,
-6, -3, 0 and +3 dBm of drive, 11 dB of output for the 3 dB from -9 to -6 dBm, because the switch gate idles near threshold and the stage barely switches at -9 dBm.
A Rapp curve rises at most 1 dB a dB, and the best one (least squares on the four fitted steps,
grid search) missed -9 dBm by 7.3 dB and -6 dBm by 1.1 dB. The model therefore applies the Rapp
curve to the drive above a threshold a_th, which brought every step within 0.2 dB.

With gain, a_sat, p and a_th free, the four fitted steps were met exactly (``signoff sim
signoff/pa.toml model`` at tt, ss_cold and ff_cold), so the residual was 1e-15 and said nothing.
The Rapp smoothness p is now held at 2 and the fit has one step to spare. The first fit of that kind worked in dB, and at ss_rclow_lv_hot (``signoff run signoff/pa.toml``)
it missed the held-out step by 1.69 dB. There the threshold lies above -9 dBm (-18.0 dBm out), and
the dB error of that weakest step pulled the knee of the curve away from the steps that set the
output power. The fit now minimises the error of the load amplitude as a share of the largest,
and lets the threshold rise to the second step. On the points of that run, refitted offline, the
held-out error was 0.20 dB or less at all seven corners, and the next sign-off run gave the same,
0.20 dB at ff_hot being the worst.

The supply step first rose in 0.5 ns and rang the bond wire against pa_decap (about 460 MHz). The
PA's own load leaves that resonance a Q of about 8, so DC power still moved 0.8 % between the two
10-cycle windows 14 ns later, against the 0.5 % settling check. The step is now a ramp of 8.7 ns,
four periods of that resonance, which then hardly rings, and is held for 60 ns.

Near its threshold the stage settles slowly, because the switch gate's mean voltage follows the
drive through the 3 kohm feed and the bias node's 10 pF with a time constant of 30 to 60 ns. At
-9 dBm and tt, output power still moved 0.049 dB between windows after 64 ns, so the first step is
84 ns. With the 8-finger driver cascode the same step at ss_rclow_lv_hot still moved 0.053 dB
after 84 ns, so the first step is now 120 ns. The -10 dBm start of ``make sweeps`` needs 160 ns. Under the model fault (below) the stage
sits near threshold at 0 dBm, and its supply step needed a 40 ns hold. With the gate drivers in
place, the patched PA at ss_rclow_lv_hot still moved 0.057 dB between the last two windows of that
hold, so the model bench stopped there and signoff saw no failed row, only a run without a figure
(``signoff run signoff/pa.toml``). On the patched deck run on to 120 ns, output power kept
drifting down by 0.04 to 0.05 dB a window, and the last two windows of a 60 ns hold moved 0.040 dB,
within the 0.05 dB bound, so the hold is now 60 ns.

The model bench runs ngspice with a 4 ps step, against 2 ps in the tx bench, which brings one
corner within about 3.5 minutes of one core. On the same tt staircase (plain ngspice, extracted
core) the 4 ps run gave 0.004 dB less output at 0 dBm, 0.009 dB less at -3 dBm and 0.35 dB less at
-9 dBm, on the threshold. Fit and held-out step come from the same run, so the comparison is not
affected.

Model fault
-----------

The planted model fault transposes two digits of the interstage coupling MIM's side. The retune
left that MIM a 36.32 um square, and none of its transpositions works as a fault. 63.32 and 33.62
gave 13.2 and 13.9 dBm at tt (tx bench), and 3.632 in one side, a tenth of the capacitance, stopped
the switch from switching and left the -6 dBm step of the staircase unsettled (0.54 % of DC power
against 0.5 %), so the model bench stopped, which is no catch. The MIM is now drawn 41.08 by 32.11
um, the same area, and the tx bench at tt gives the same figures to five digits. The fault enters
14.08 um for 41.08 um, about a third of the capacitance. On a patched copy at tt the staircase gave
-20.2, -11.1, -0.8, 4.6 and 6.5 dBm, each step settled (``signoff sim`` on the copy). In the
sign-off run the fault's copy exits cleanly and the model gives 4.45 dBm at tt, so model_pout
fails as it must. With the later 10-finger driver cascode the patched model keeps 10.14 dBm at
tt, and the fault is caught at the other corners (Slips of the merged netlist and the drive
change).

Cascode source metal
--------------------

With metal on every cascode stripe, the extracted drain-to-sw_x coupling was 203 fF (``signoff
extract`` of a trial variant of the layout script, not committed), enough to lift sw_x while the
cascode is off. The sources are now joined in local interconnect below the fingers, with no metal
over them, and the coupling is 92 fF (netlist of the pa_core sign-off run), most of it between the
generator's full-length local interconnect strips. The price is resistance. A trial configuration
with resistance extraction (not committed) gave a 7.0 ohm stack at tt, with the switch and cascode
on and 50 mV on the drain, for the sources in local interconnect, against 5.9 ohm with metal on
them and 3.1 ohm on the schematic. The sign-off extracts capacitance only, so that resistance is
not in its figures.

Output power at ss_hot
----------------------

The first cut (350 um switch, 0.9 mm cascode, R_E 90 ohm, 10 nH interstage coil) gave 12.1 dBm at
tt but only 8.7 dBm at ss_hot. At 1.62 V and 85 C the stack measured 9.9 ohm with a full gate
(3.1 ohm switch, 6.8 ohm cascode), and the gate reached only 1.67 V, so the drain never fell below
0.4 V. Sweeps of R_E, the shunt MIM and the resonator tuning moved ss_hot by less than 0.5 dB, which
showed that the switch, not the network, was short. We widened the cascode to 2 mm and the switch to
700 um, retuned the interstage coil for the larger gate (5.8 nH), moved R_E to 65 ohm, and raised
the switch bias by making the replica a single switch finger. The stack was then 5.1 ohm at ss_hot
with the gate at its 1.33 V peak, and ss_hot gave 11.4 dBm.

Switch gate-drain voltage at the fast corners
---------------------------------------------

The first cut drove the switch gate from -1.07 V to 1.84 V at ff_hot while its drain (sw_x) sat at
1.07 V in the off half, so the gate-drain voltage reached 2.18 V. The cascode holds sw_x near VDD
minus its threshold, about 1.25 V at ff_hot against 0.8 V at ss_hot, and the driver swings the gate
about 30 % more at the fast corners than at the slow ones. Changing the coupling MIM did not help
because the driver saturates. We lowered the swing with a smaller driver (50 um) and a gate tank
tuned at ss_hot, and recovered the drive at the slow corners with the wider switch and the higher
bias above. The worst case was then 1.75 V at ff_cold (first cut, schematic).

Devices wider than the model bins
---------------------------------

A 1.4 mm g5v0d10v5 made ngspice stop with "could not find a valid modelname": the kit's bins end at
a total width of 1.01 mm per device, whatever nf is. The cascode was therefore two 1 mm devices in
parallel, of 40 fingers of 25 um each. Since the schematic writes one finger's w with ``m``, the
bin is chosen by the finger, and the cascode is one instance of 192 fingers of 10.4 um.

Replica finger width
--------------------

A replica of 7 um in two fingers (3.5 um each) stopped at ff_hot with a BSIM4 fatal parameter
check in the kit's bin for that finger width. The replica became exactly one switch finger, which
also makes the mirror ratio a plain finger count. It was 5 um in the first cut and is 10 um since
the switch fingers widened (Extracted core).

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
