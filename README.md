# 2.45 GHz class E power amplifier, SKY130

This IP is the transmit power amplifier of a short-range 2.45 GHz ISM radio in SKY130. It takes 0 dBm
from a 50 ohm source and delivers at least 11.35 dBm into 50 ohm from a 1.62 to 1.98 V supply over
-40 to 85 C, with 13.93 dBm and 45.6 % PAE at the typical corner (`signoff run signoff/pa.toml` in
the last clean-clone CI, the output stage, pa_core with its gate drivers, drawn and extracted with
capacitance only, the other blocks as schematics). With the stage's resistance extracted too, every row of `signoff
run signoff/pa_rc.toml` in the same CI holds at the five corners where resistance binds: the
typical corner gives 13.27 dBm and the slow hot crossing 10.51 dBm. The output stage is a
switch-mode stage of the class E family: a thin-oxide nfet_01v8 whose gate idles near threshold,
with a g5v0d10v5 cascode above it whose gate sits at the supply. A cascoded common-source driver
with a resonant coil load switches it each cycle. The cascode drain capacitance is most of the
drain shunt capacitor, and a small split MIM tops it up.

The cascode is cut into four segments with gate drivers of their own, which give four output power
steps 3.1 to 3.4 dB apart at the typical corner, and a power-down in which the supply pin draws
0.28 uA or less with the drive and the reference still on. Five logic inputs (drv_on and seg_on0
to seg_on3) select them, and the controller that sequences them is still to come.

The stage is not a textbook class E. The 2 mm cascode puts about three times the class E shunt
capacitance on the drain, so the drain has rung down to 0.88 to 1.26 V, not to zero, when the
switch takes the current (sign-off run, five corners). A cascode narrow enough for class E loses too much output power at the
slow hot corner. doc/design_notes.rst has the attempts and the numbers.

A Verilog-A baseband model (model/pa_env.va) comes with the IP. Its parameters are fitted at each
corner from transistor runs of the whole PA, and it meets the transistors' output power at 0 dBm
within 0.06 dB at every corner of the sign-off run of the last clean-clone CI. The [datasheet](doc/datasheet.md) has the
characteristics, the curves and how to use the model.

## Block diagram

```
 IREF ─► pa_bias ── bias (10 pF) ─────────────┬── 3 kohm ──► sw_gate
                                              │
 RFIN ─► pa_input_match ─► drv_gate ─► pa_core driver + cascode ─► drv_drain
           0.32 pF series,                                           │ pa_interstage
           6.6 nH to bias, 600 ohm                 5.0 nH to VDD, 2.66 pF coupling
                                                                     ▼
                            pa_core switch (700 um) + cascode (2 mm) ◄── sw_gate
                                              │ drain
                                              ▼
          pa_output_network: 2.3 nH feed, 0.05 pF split shunt MIM, 7.2 nH + 0.58 pF series resonator,
          L-match with a 2.57 nH + 0.43 pF H2 trap as its shunt arm, 2.2 nH series coil,
          10 kohm DC return ─► RFOUT (50 ohm)

 VDD ─► pa_decap (120 pF)
 DRV_ON, SEG_ON0..3 ─► pa_gate_drivers ─► drv_cascode_gate, seg_gate0..3 (each with its own
                       decoupling to VDD), and DRV_ON switches the output network's dividers
```

| Block | File | Ports |
|---|---|---|
| pa_top | cells/pa_top.sp | rfin rfout vdd vss iref drv_on seg_on0 seg_on1 seg_on2 seg_on3 |
| pa_input_match | cells/pa_input_match.sp | rfin drv_gate bias vss |
| pa_core | cells/pa_core.sp, drawn by layout/pa_core.tcl, merged netlist by scripts/merge_fingers.py | drv_gate drv_drain sw_gate drain seg_gate0 seg_gate1 seg_gate2 seg_gate3 drv_cascode_gate bias drv_x sw_x vss |
| pa_interstage | cells/pa_interstage.sp | drv_drain sw_gate vdd vss |
| pa_bias | cells/pa_bias.sp | iref bias sw_gate vss |
| pa_output_network | cells/pa_output_network.sp | drain rfout vdd vss enable |
| pa_decap | cells/pa_decap.sp | vdd vss |
| pa_gate_drivers | cells/pa_gate_drivers.sp, drawn by layout/pa_gate_drivers.tcl, merged netlist by scripts/merge_fingers.py | drv_on seg_on0 seg_on1 seg_on2 seg_on3 drv_cascode_gate seg_gate0 seg_gate1 seg_gate2 seg_gate3 vdd vss |
| pa_stage | cells/pa_stage.sp, pa_core over pa_gate_drivers, drawn by layout/pa_stage.py | drv_gate drv_drain sw_gate drain seg_gate0 seg_gate1 seg_gate2 seg_gate3 drv_cascode_gate bias drv_x sw_x drv_on seg_on0 seg_on1 seg_on2 seg_on3 vdd vss |
| coil | cells/coil.sp | a b, parameter l (series loss 2 pi f0 L / 15) |

The bias is a mirror. The replica in pa_core is two 2.5 um fingers of the switch, diode-connected
at the bias node and fed with 10 uA, and the switch has 280 such fingers, a drawn ratio of 1:140.
The stability bench measures the switch idling at 1619 uA with a gm/Id of 17.8 per volt at tt
(`signoff sim signoff/pa.toml stability` at each corner, capacitance-only core). Over the five
corners the idle current runs from 1172 uA (ss_cold) to 2102 uA (ff_hot) and gm/Id from 14.9 to
21.3 per volt, which is moderate inversion. The driver input device shares the bias node through
the input coil. Coils are lumped models of Q 15 and stay outside the core.

## Layout

![pa_core layout](doc/pa_core_layout.png)

pa_core is drawn in Magic from the kit's device generators by layout/pa_core.tcl (`make layout`,
which writes build/layout/pa_core.gds). It measures 214.5 by 26.9 um (the GDS's bounding box). The
cascodes (two devices of 96 fingers of 10.4 um) sit above the switch (280 fingers of 2.5 um), which
is split around the replica and its dummies, and the driver (30 fingers of 2.5 um) and its cascode
(10 fingers of 10.4 um) stand at the left end.
The fingers are short because Magic's resistance extraction lumps each gate finger at its middle,
so a gate's resistance grows with the square of its finger width. Every gate is contacted at both
ends and strapped in metal, and every source and drain stripe carries metal over its length,
the cascode sources (sw_x) included. Their extracted coupling to the drain is 185 fF
(capacitance-only extraction of the committed layout). A floorplan folded about a shared drain was
tried for the resistance loss and not taken: it gained 0.1 dB and doubled the resistance-extracted
run time (doc/design_notes.rst, Folded core). doc/pa_core_layout.png is written by
`make layout-png`.

The output cascode is cut into four segments for the output power steps, each with a gate net of
its own, and the driver cascode has its own gate too. Every segment shares the drain and sw_x
stripes, so the drain sees the same capacitance whichever segments are on. Each gate is labelled
once on its m4 plane, halfway along it, and is driven by its own driver in pa_gate_drivers, placed
under the core in pa_stage (below).

| Gate | Fingers | Placed |
|---|---|---|
| seg_gate0 | 24 | right end of the second device, next to the driver room |
| seg_gate1 | 12 | second device, left of segment 0 |
| seg_gate2 | 23 and a trim finger of 6.2 um | second device, left of segment 1, and the trim device at the right end of the row |
| seg_gate3 | 133 | the whole first device and the first 37 fingers of the second |
| drv_cascode_gate | 10 | driver cascode |

The trim device gives step 2 the 59.6 fingers that meet both of its corners (doc/design_notes.rst,
Trim finger on segment 2). It stands at the left edge of the 40 um right of the cascode row, and
the rest of that room, between the vss sheet and the top tap row, carries the m5 chimneys of
segments 0 to 2 in pa_stage.

Magic's capacitance-only extraction gives one device a finger. `make merged` runs
scripts/merge_fingers.py on the extraction of pa_stage, the core with its gate drivers (below),
and writes build/merged/pa_stage.spice, in which identical parallel fingers and MIM squares are one
instance with `m` and `mult` equal to their count and every capacitor is Magic's (1615 devices in
105 instances). signoff/pa.toml gives pa_stage that netlist as `extracted`, and signoff checks it
against the schematic and Magic's capacitance. On the core alone the merge read the same figures
to every printed digit and ran a tx bench in about 1.5 s of one core instead of 125 s
(doc/design_notes.rst, Merged capacitance-only netlist). The schematic writes each device the same
way, one finger's w with `m` and `mult`, so that schematic and extraction differ by the wiring
alone.

pa_gate_drivers is drawn by layout/pa_gate_drivers.tcl (`make layout-drivers`, which writes
build/layout/pa_gate_drivers.gds) to the core's width, 214.0 by 268.6 um. The decoupling arrays
form its top part, each under the segment that it decouples, with the gate port on the m4 plate at
the top edge. The decoupling is stacked MIM, a cap_mim_m3_1 under a cap_mim_m3_2 of the same
11.33 um square for each cascode finger, between vdd plates on m3 and m5 and the gate plate on m4,
15 squares high. The drivers lie in three bands under the arrays, segment 3's folded into two of
them, with the logic inputs on the bottom edge.

![pa_stage layout](doc/pa_stage_layout.png)

pa_stage places pa_core over its gate drivers and joins each cascode gate to its plate on m5
(layout/pa_stage.py, `make layout-stage`, which writes build/layout/pa_stage.gds from the two
GDS files). It measures 214.5 by 305.4 um. No m5 crosses the switch gate's plane, because the
coupling from the switch gate into the cascode gates cost 0.05 to 0.08 dB at tt when straps ran
over it (tx bench on the merged capacitance-only stage, design notes, Output stage). The gates of the driver cascode and segment 3 rise in the gap between the driver's and
the switch's gate planes, those of segments 0 to 2 in the room at the core's right end, and m5
spines along the cascode row carry them to their planes. signoff/pa.toml and
signoff/rc/whole_pa.toml simulate this cell's extraction (the merged netlist above with capacitance
only, and Magic's resistance extraction in the resistance runs), and list pa_core and
pa_gate_drivers only as the sources of its subcircuits. doc/design_notes.rst (Output stage) has the floorplan and the figures.

## Results

Every figure below comes from the last clean-clone run of `.ci/run`, in which `signoff run
signoff/pa.toml` simulated the output stage (pa_stage, pa_core over its gate drivers) drawn and
extracted (capacitance only, fingers merged) and every other block as its schematic. The table is printed by doc/results_table.py from that run's
build/signoff/pa/spec/values.csv, and the core's label comes from the run's own report.json. Rows
are judged at the five corners of the specification and at two crossed corners kept from the
crossed-corner runs: ss_rclow_lv_hot (slow transistors, low resistors and capacitors, 1.62 V,
85 C) and ff_rchigh_hv_hot (fast transistors, high resistors and capacitors, 1.98 V, 85 C).
Mismatch rows are 8 fixed-seed samples at tt. The worst corner is the one with the least margin.
The last column, printed by `doc/results_table.py --with-resistance`, is the worst figure of
`signoff run signoff/pa_rc.toml` in the same CI run, with the stage extracted with resistance, for
the rows that configuration holds.

| Row | Limit | tt | Worst | Where | Margin | Status | With resistance |
|---|---|---|---|---|---|---|---|
| function_tt | at least 10 dBm | 13.93 | 13.93 | tt | 3.93 | met, extracted core (capacitance only) |  |
| pout | at least 10 dBm | 13.93 | 11.35 | ss_rclow_lv_hot | 1.35 | met, extracted core (capacitance only) | 10.51 at ss_rclow_lv_hot |
| pae | at least 25 % | 45.65 | 37.3 | ss_hot | 12.3 | met, extracted core (capacitance only) | 33.15 at ss_hot |
| gain | at least 10 dB | 17.61 | 14.25 | ss_hot | 4.25 | met, extracted core (capacitance only) |  |
| h2 | at most -30 dBc | -45.1 | -37.47 | ss_cold | 7.47 | met, extracted core (capacitance only) |  |
| switch_vds | at most 1.98 V | 0.9411 | 1.229 | ff_rchigh_hv_hot | 0.751 | met, extracted core (capacitance only) |  |
| cascode_vds | at most 10.5 V | 3.535 | 4.067 | ff_cold | 6.43 | met, extracted core (capacitance only) |  |
| cascode_vdg | at most 5.5 V | 2.624 | 3.155 | ff_cold | 2.34 | met, extracted core (capacitance only) | 2.632 at ff_rchigh_hv_hot |
| mu | at least 1.001 | 1.011 | 1.01 | ff_rchigh_hv_hot | 0.00855 | met, extracted core (capacitance only) |  |
| pdc | at most 100 mW | 53.22 | 53.22 | tt | 46.8 | met, extracted core (capacitance only) |  |
| pout_mismatch | at least 10 dBm |  | 13.9 | tt sample 3 | 3.9 | met, extracted core (capacitance only) |  |
| pae_mismatch | at least 25 % |  | 45.63 | tt sample 3 | 20.6 | met, extracted core (capacitance only) |  |
| mu_mismatch | at least 1.001 |  | 1.011 | tt sample 4 | 0.0102 | met, extracted core (capacitance only) |  |
| model_agreement | at most 0.5 dB | 0.0002366 | 0.0565 | ss_rclow_lv_hot | 0.443 | met, model fitted on the extracted core (capacitance only) |  |
| pae_typ | at least 35 % | 45.65 | 45.65 | tt | 10.6 | met, stretch, extracted core (capacitance only) |  |
| pout_max | at most 20 dBm | 13.93 | 15.37 | ff_cold | 4.63 | met, stretch, extracted core (capacitance only) |  |
| sw_vgd | at most 1.98 V | 1.489 | 1.829 | ff_rchigh_hv_hot | 0.151 | met, extracted core (capacitance only) | 1.759 at ff_rchigh_hv_hot |
| drv_vgd | at most 1.98 V | 1.072 | 1.324 | ss_cold | 0.656 | met, extracted core (capacitance only) |  |
| mim_v | at most 5 V | 2.857 | 3.369 | ff_cold | 1.63 | met, extracted core (capacitance only) |  |
| model_pout | at least 10 dBm | 13.95 | 11.43 | ss_rclow_lv_hot | 1.43 | met, model fitted on the extracted core (capacitance only) |  |
| step_drop_min | at least 1.5 dB | 3.091 | 1.506 | ff_cold | 0.00586 | met, extracted core (capacitance only) |  |
| step_drop_max | at most 5 dB | 3.422 | 4.927 | ss_hot | 0.0731 | met, extracted core (capacitance only) |  |
| step_drop_min_tt | at least 2.5 dB | 3.091 | 3.091 | tt | 0.591 | met, extracted core (capacitance only) |  |
| step_drop_max_tt | at most 3.5 dB | 3.422 | 3.422 | tt | 0.0776 | met, extracted core (capacitance only) |  |
| ramp_sw_vgd | at most 1.98 V | 1.737 | 1.86 | ff_cold | 0.12 | met, extracted core (capacitance only) |  |
| ramp_switch_vds | at most 1.98 V | 0.924 | 1.204 | ff_hot | 0.776 | met, extracted core (capacitance only) |  |
| ramp_drv_vgd | at most 1.98 V | 1.209 | 1.387 | ss_cold | 0.593 | met, extracted core (capacitance only) |  |
| ramp_cascode_vds | at most 10.5 V | 3.488 | 4.028 | ff_cold | 6.47 | met, extracted core (capacitance only) |  |
| segment_vdg | at most 5.5 V | 3.326 | 4.374 | ff_cold | 1.13 | met, extracted core (capacitance only) |  |
| ramp_mim_v | at most 5 V | 2.819 | 3.372 | ff_cold | 1.63 | met, extracted core (capacitance only) |  |
| gate_driver_v | at most 5.5 V | 1.943 | 2.143 | ff_cold | 3.36 | met, extracted core (capacitance only) |  |
| gate_ripple | at most 0.2 V | 0.05584 | 0.08588 | ff_cold | 0.114 | met, extracted core (capacitance only) | 0.05571 at ff_rchigh_hv_hot |
| mu_steps | at least 1.001 | 1.011 | 1.01 | ff_rchigh_hv_hot | 0.00855 | met, extracted core (capacitance only) |  |
| supply_off | at most 1 uA | 0.03151 | 0.2803 | ff_rchigh_hv_hot | 0.72 | met, extracted core (capacitance only) |  |
| startup | at most 2 us | 0.4431 | 0.5694 | ss_hot | 1.43 | met, extracted core (capacitance only) |  |

The least output power margin is 1.35 dB at the slow crossing ss_rclow_lv_hot (1.60 dB at ss_hot
over the five corners of the specification), and the switch gate-drain voltage peaks at 1.83 V at
ff_rchigh_hv_hot, within the 1.9 V aimed at. The driver cascode of 10 fingers bought the output
power at the slow corners, with resistance too, and spent 0.22 V of the sw_vgd margin against the
5 fingers it started from (doc/design_notes.rst, Drive at the slow corners). model_pout is judged
at every corner, so that the model fault is caught where it pulls the model under 10 dBm.

The stretch goal of 3 dB output power spread across corners is missed: the same run gives
pout_spread_db = 4.02 dB (15.37 dBm at ff_cold against 11.35 dBm at ss_rclow_lv_hot). It gates
nothing.

Both extractions at every corner, printed by `doc/results_table.py --corners` from the same CI
run (pa and pa_rc) and from `make rc-fast` (ff_hot and ff_cold, run on the same stage just before
it). Every row of signoff/pa_rc.toml and of the fast-corner record is met. At tt the two
extractions lie 0.66 dB apart (`scripts/extraction_delta.py`: 13.93 against 13.27 dBm), against the
0.3 dB aimed at, which signoff/pending lists. The resistance-extracted runs stop at 28 ns, where
they read about 0.01 dB lower than at 36 ns (design notes, Run time with resistance). signoff's own table (spec/table.md) labels every run "schematic", because
the other blocks are schematics, while doc/results_table.py labels them from each run's
report.json and configuration.

| Corner | Pout (dBm), c / rc | PAE (%), c / rc | sw_vgd (V), c / rc | cascode_vdg (V), c / rc | rc run |
|---|---|---|---|---|---|
| tt | 13.93 / 13.27 | 45.6 / 41.5 | 1.489 / 1.389 | 2.624 / 2.392 | pa_rc |
| ss_hot | 11.60 / 10.75 | 37.3 / 33.1 | 1.279 / 1.182 | 1.956 / 1.746 | pa_rc |
| ss_cold | 13.08 / 12.38 | 45.8 / 41.6 | 1.553 / 1.462 | 2.428 / 2.191 | pa_rc |
| ff_hot | 14.25 / 13.48 | 43.9 / 39.4 | 1.633 / 1.562 | 2.688 / 2.430 | fast_corners |
| ff_cold | 15.37 / 14.77 | 49.2 / 45.1 | 1.692 / 1.640 | 3.155 / 2.894 | fast_corners |
| ss_rclow_lv_hot | 11.35 / 10.51 | 39.0 / 34.8 | 1.214 / 1.118 | 1.834 / 1.637 | pa_rc |
| ff_rchigh_hv_hot | 14.80 / 14.09 | 43.6 / 39.3 | 1.829 / 1.759 | 2.912 / 2.632 | pa_rc |

`make rc-breakdown` gives the output power that each net group's extracted resistance costs at
ss_rclow_lv_hot (doc/rc_breakdown/ss_rclow_lv_hot.md, on the output stage with its gate drivers
placed, just before the CI run): vss 0.29 dB, sw_gate 0.15 dB, sw_x 0.13 dB, the cascode gates
0.11 dB, the drain 0.10 dB and the driver's nets 0.09 dB, 0.86 dB in all. Four groups are over the 0.1 dB
aimed at, and signoff/pending lists them.

The model rows compare the compiled model with the transistors at each corner. model_agreement is
the magnitude of the model's output power minus that of the held-out 0 dBm step of the transistor
staircase, and model_pout is the model's own output power at each corner, which the model fault
must pull under 10 dBm.

The core's own configuration, `signoff run signoff/pa_core.toml`, extracts the core with
resistance, passes DRC, LVS and extraction and catches both of its layout faults. Its rows, printed
by `doc/results_table.py --run build/signoff/pa_core` from the same CI run:

| Row | Limit | tt | Worst | Where | Margin | Status |
|---|---|---|---|---|---|---|
| drain_charge | at most 0.59 pF | 1.805 | 1.949 | ff_hot | -1.36 | missed, extracted core (with resistance) |
| sw_gate_r | at most 6.93 ohm | 6.762 | 6.878 | ff_hot | 0.0516 | met, extracted core (with resistance) |
| drv_gate_r | at most 73.93 ohm | 67.29 | 72.66 | ss_hot | 1.27 | met, extracted core (with resistance) |
| stack_ron | at most 5.42 ohm | 4.402 | 6.244 | ss_hot | -0.824 | missed, extracted core (with resistance) |

Each resistance row's limit is the highest figure of the capacitance-only extraction over the five
corners (the devices' own part, at the switch gate peaks of the present drive) plus the budget
from the sweep in doc/design_notes.rst: 0.6 ohm at sw_gate, 6 ohm at drv_gate and 0.25 ohm in the
stack. The stack row is missed after three recorded attempts, whose records stand in
doc/out_of_reach beside the drain charge row's, which is out of reach. The vcasc_r row left with
the single cascode gate, and the ripple row of each segment gate took its place.

## Power steps and power-down

The IP has four output power steps and a power-down, beyond the specification's table, which binds
at full power (step 3). Step n turns on cascode segments 0 to n (24, 12, 23 and a 6.2 um trim,
and 133 fingers), which all share the drain, so the tuning holds at every step. Each cascode gate
has a driver of its own in pa_gate_drivers: an inverter, a pull-up to VDD, a park clamp that holds
an off gate 0.3 to 0.7 V above vss while the drain may still swing, and a power-down pull-down to
vss, with 0.53 pF of decoupling to VDD for each cascode finger (doc/design_notes.rst, Cascode gate
drivers). drv_on turns on the driver cascode and enables the segment drivers, the park clamps'
bias and the output network's midpoint dividers. The controller must raise drv_on first, then
seg_on0 to seg_on3 one a dwell of 31.25 ns or more, and lower them in reverse, drv_on last. The
datasheet gives the sequencing rules.

The ramp bench steps the segments up and down with real edges, a 31.25 ns dwell a step (two for step
0, whose gate comes up from vss), and then
lowers drv_on. Output power in dBm, PAE in % and DC power in mW in the last 10 settled carrier
cycles of each dwell, then the supply current with every input low after a ramp-down (off bench)
and the start-up time from the reference current's edge (startup bench), printed by
`python3 doc/datasheet_table.py --steps` from `signoff run signoff/pa.toml` of the last clean-clone
CI (extracted output stage, capacitance only):

| Step | Segments on | tt | ss_hot | ss_cold | ff_hot | ff_cold | ss_rclow_lv_hot | ff_rchigh_hv_hot |
|---|---|---|---|---|---|---|---|---|
| 3 | 4 | 13.99 / 45.7 / 53.9 | 11.67 / 37.4 / 37.8 | 13.12 / 45.8 / 43.5 | 14.43 / 44.1 / 62.1 | 15.43 / 49.0 / 70.5 | 11.47 / 39.3 / 34.9 | 14.87 / 43.6 / 69.0 |
| 2 | 3 | 10.90 / 27.4 / 43.4 | 6.74 / 15.7 / 26.6 | 8.69 / 21.4 / 32.0 | 12.14 / 31.1 / 51.5 | 13.92 / 40.4 / 60.2 | 7.04 / 18.9 / 25.1 | 12.19 / 28.0 / 57.2 |
| 1 | 2 | 7.73 / 15.6 / 35.4 | 3.01 / 6.9 / 21.1 | 4.96 / 10.4 / 24.8 | 9.47 / 19.4 / 43.9 | 11.44 / 26.0 / 52.3 | 3.42 / 9.5 / 19.8 | 9.23 / 16.2 / 48.1 |
| 0 | 1 | 4.31 / 7.9 / 28.8 | -0.65 / 1.8 / 17.4 | 1.34 / 4.1 / 19.9 | 6.37 / 10.9 / 36.6 | 8.57 / 15.7 / 43.9 | -0.17 / 4.0 / 16.3 | 5.94 / 8.4 / 39.8 |

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | ss_rclow_lv_hot | ff_rchigh_hv_hot |
|---|---|---|---|---|---|---|---|
| Supply current, every input low (uA) | 0.032 | 0.107 | 0.061 | 0.124 | 0.008 | 0.030 | 0.280 |
| Start-up time from the reference edge (us) | 0.44 | 0.57 | 0.44 | 0.45 | 0.33 | 0.46 | 0.56 |

The steps are 3.1 to 3.4 dB apart at tt. Step 2's drop from full power has the least margin: it must
be at most 5 dB at ss_hot and at least 1.5 dB at ff_cold, which about half a finger of segment 2
meets, so the segment carries a trim finger (doc/design_notes.rst, Trim finger on segment 2). The
rows of the mode, their worst corners and margins are in the results table above (step_drop_min to
startup).

## Getting started

On a fresh machine with the EDA tools of this workplace (ngspice 45, Magic, OpenVAF, KLayout's
Python module, the SKY130 PDK under `PDK_ROOT`, and `signoff`), two commands do everything:

```
make tx      # main job: draws and merges the output stage, then the tx bench at the typical corner
make test    # the unit tests of pa_measure, the model fit and the datasheet scripts
```

Both create a Python virtual environment in build/venv from requirements.txt (NumPy, pytest and
matplotlib) on first use. `make merged` draws the core and the gate drivers, places them in
pa_stage and writes the merged capacitance-only netlists. `make signoff` does that, compiles the model and runs the whole sign-off of
signoff/pa.toml, `make signoff CONFIG=signoff/pa_core.toml` that of the drawn core, and `make
signoff CONFIG=signoff/pa_rc.toml` the whole PA on the resistance-extracted output stage. `make model`
compiles model/pa_env.va into build/model/pa_env.osdi. `make corners` runs the tx bench at each
corner in turn, and `make crossed` runs the tx and stability benches at the crossed corners.

Records too long for CI are make targets whose results are committed. `make sweeps` (1 min 33 s of wall
time on four cores in its last run, beside four resistance-extracted runs, on the placed stage) runs the transistors at tt over drive,
supply and temperature, and the model fitted at tt over the same grid and a wider drive range, and
writes doc/sweeps/*.csv, failed points included. `make datasheet-plots` draws the datasheet's
curves from those files and the last `make signoff` run (the committed plots took the sign-off
run of the last clean-clone CI, `python3 doc/plot_datasheet.py --run` on its folder).

`make rc-breakdown` (`CORNER ?= ss_rclow_lv_hot`, with `JOBS` and `NET_GROUPS` to narrow it) shows
where the resistance-extracted core loses its output power. It takes the tx deck that
`signoff sim signoff/pa_rc.toml tx` writes at the corner, reruns it once unchanged and once for each
group of nets with that group's extracted resistors set to 1 milliohm, and writes the table to
doc/rc_breakdown/CORNER.md. A net is its label and every NET__* piece of it. The groups are sw_gate,
vss, the driver (drv_gate, drv_x and drv_drain), drain, sw_x, the cascode gates (seg_gate0 to
seg_gate3 and drv_cascode_gate), bias, and the gate drivers (vdd, the logic inputs and every net
inside the drivers), and a net in no group is named in the table. Each run is
a full resistance-extracted tx run of about 22 minutes of one core, and the committed record at
ss_rclow_lv_hot ran its nine runs six at once, beside the two runs of `make rc-fast`, in 41
minutes. On the placed stage vss costs 0.29 dB there, sw_gate 0.15 dB, sw_x 0.13 dB and the
cascode gates 0.11 dB, and the drivers' own nets nothing measurable.

`make rc-steps` runs the four power steps at tt as fixed-step tx runs on both extractions, side by
side, and writes doc/rc_steps/tt.md. On the output stage with the drivers placed, output power with
resistance lies 0.66 dB under the capacitance-only figure at full power and 1.16 to 1.30 dB under
it at the lower steps, and the steps fall by 3.55, 3.28 and 3.36 dB (doc/design_notes.rst, Power
steps with resistance).

`make rc-fast` runs ff_hot and ff_cold on the resistance-extracted core (signoff/rc/fast_corners.toml,
which shares its bench and rows with signoff/pa_rc.toml). Output power has over 3 dB of margin
there and stress is lower than on the capacitance-only core, so these two corners are a record,
run at every change of the core, rather than part of CI.

## Sign-off

The project needs the `signoff` command, which judges every row of signoff/pa.toml over the five
corners and the mismatch samples. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in signoff/pending, which holds every unmet row and
every part not yet built. The locked limits are copied into signoff/pa.limits.toml and included by
signoff/pa.toml, which adds the project's own rows on thin-oxide gate-drain voltage (sw_vgd,
drv_vgd), MIM plate voltage (mim_v), the model's own output power (model_pout), and the power-step
mode: the step drops, every stress peak over the ramp, the gate ripple, mu at every step, the
supply current with every input low and the start-up time. signoff/pa_core.toml judges the drawn core alone, extracted
with resistance, with the five corners of the locked file, and signoff/pa_gate_drivers.toml does
the same for the drawn gate drivers and runs DRC and LVS on pa_stage, the drivers placed under the
core. Its rows hold the capacitance from each gate port to vdd at
95 % of the schematic's, and the series resistance at the schematic's highest figure plus a tenth
of the port's reactance.

signoff/pa_rc.toml runs the tx bench on the whole PA with the output stage (pa_stage, the core
and its gate drivers) extracted with resistance, at tt, ss_hot, ss_cold and the two kept crossings,
and holds pout, pae, sw_vgd and cascode_vdg to the specification's limits there. Its bench and
rows sit in signoff/rc/whole_pa.toml, which the fast-corner record includes too. The
resistance-extracted stage cannot be merged, because every finger has its own nodes, and
signoff's netlist is used as it is: about 94,000 resistors, 60,000 of them on vss. One tx run,
stopped at 28 ns, takes about 22 minutes of one core with ngspice's KLU solver, against about 8 s on the
merged capacitance-only stage, so the five corners run side by side beside the other
configurations. The two extractions should agree
within 0.3 dB of output power at tt. signoff shares no results between configurations, so two scripts compare the
last runs of both, and each fails on a missing run, row or value:

```
python3 scripts/extraction_delta.py                 # tt output power of both runs, fails over 0.3 dB
python3 doc/results_table.py --with-resistance      # adds the worst of the pa_rc run to each row it holds
```

The last `.ci/run` on a clean clone (CI=true, an empty HOME, ../shared beside it), at commit
4b2a859, took 22 min 53 s on 8 cores, with the four configurations side by side:
signoff/pa_rc.toml at normal priority and the other three at nice 19 on the cores that it leaves.
signoff/pa.toml, signoff/pa_rc.toml and signoff/pa_gate_drivers.toml ended SIGNOFF PASS, and
signoff/pa_core.toml SIGNOFF OPEN with only items of signoff/pending open. The tests and the build
took about a minute before them. Each configuration's time in that run, from the start of CI to
the end of its log:

| Configuration | Verdict | Time | What takes it |
|---|---|---|---|
| signoff/pa.toml | SIGNOFF PASS | about 21 min, niced | spec 781 s (tx, stability, ramp, off, startup and the model bench at seven corners, 8 mismatch samples), faults 412 s |
| signoff/pa_core.toml | SIGNOFF OPEN | about 18 min, niced | spec 821 s (core and ports benches at five corners, each with its resistance extraction), faults 216 s |
| signoff/pa_gate_drivers.toml | SIGNOFF PASS | about 3 min, niced | DRC of the drivers and of pa_stage 140 s, then the gate_drivers bench at five corners with its resistance extraction |
| signoff/pa_rc.toml | SIGNOFF PASS | about 23 min | five resistance-extracted tx runs of the whole stage side by side, 1331 s in all |

The resistance-extracted runs set CI's time. Before the gate drivers were placed, when the
resistance runs extracted the core alone, CI took 16 min 9 s (commit 3bcbc70, pa_rc 554 s). The
CI at 56ecb34 took 19 min 1 s, and before the merged netlist CI took 47 minutes, with the model
bench alone at about 27 minutes a corner.

Five planted faults are patches under tests/faults/ that signoff applies to a copy. Each fault of
signoff/pa.toml remakes the merged netlists in its copy. fault_h2 enters the trap coil in
picohenry and must fail the h2 row. In the CI run it gives -19.3 to -15.2 dBc at all seven
corners (extracted output stage). fault_model transposes two digits of the interstage coupling MIM's
width (14.08 um for 41.08 um) and must fail model_pout. In the CI run the model fitted to the
patched transistors gives 6.08 dBm at ss_hot, 6.20 dBm at ff_hot, -4.02 dBm at ss_rclow_lv_hot and
9.84 dBm at tt. fault_segment_order exchanges seg_on0 and seg_on1 where pa_top wires the enables to
the output stage, a bus-order slip that the stage's LVS cannot see, and must fail step_drop_max.
In the CI run the lowest step then falls 9.8 to 11.4 dB under the next at all seven corners.
fault_layout leaves the sheet between the switch drains and the cascode sources out of the layout
script and must fail LVS of pa_core, which it does. fault_gate_contacts draws the switch gates
with the generator's one-end contacts only and must fail the row sw_gate_r of pa_core. In the CI
run it gives 6.96 to 7.73 ohm over the five corners against the 6.93 ohm row.

`.ci/run` runs the tests, then every configuration in signoff/ side by side, prints their logs,
the tt output power of both extractions (`scripts/extraction_delta.py`) and signoff/pending. It
fails on a failed test, on a run that does not end in `SIGNOFF PASS` or `SIGNOFF OPEN`, and on an
extraction difference over 0.3 dB unless signoff/pending lists it as extraction_delta.

## Benches

| Bench | Deck | Figures | Time at one corner |
|---|---|---|---|
| tx | benches/tx.sp, then `python3 -m pa_measure tx` | pout_dbm pae_pct gain_db transducer_gain_db h2_dbc pdc_mw switch_vds_peak cascode_vds_peak cascode_vdg_peak sw_vgd_peak drv_vgd_peak mim_v_peak drain_turnon_v drain_peak_ratio sw_gate_peak gate_ripple_pp | about 8 s of one core with the merged capacitance-only stage and about 22 minutes with resistance (KLU, 28 ns), plus about 2 s for pa_measure |
| stability | benches/stability.sp | switch_idle_ua switch_gm_id mu_min mu_carrier mu_min_step2 mu_min_step1 mu_min_step0 mu_min_steps | about 1 s of one core (deck of the sign-off run at tt) |
| core | benches/core.sp, pa_core alone, extracted with resistance | drain_charge_pf | about 3 minutes of one core for `signoff sim` at tt, resistance extraction included |
| ports | benches/ports.sp, pa_core alone, extracted with resistance | sw_gate_r_ohm drv_gate_r_ohm stack_ron_ohm | about 2.3 minutes of one core for `signoff sim` at tt, resistance extraction included |
| gate_drivers | benches/gate_drivers.sp, pa_gate_drivers alone, extracted with resistance | drv_decap_pf drv_esr_ohm, and the same for seg0 to seg3 (seg3_decap_pf seg3_esr_ohm) | about 70 s for the extraction and 23 s of one core for the run at one corner |
| model | `python3 -m pa_model`, four transient decks of the whole PA written into the run folder, then the compiled model | pout_dbm pout_error_db pout_delta_db pout_transistors_dbm fit_residual_pct pdc_model_mw pdc_transistors_mw | about 3 minutes of one core a corner on the merged capacitance-only netlists (`signoff sim` at tt) |
| ramp | benches/ramp.sp, then `python3 -m pa_measure ramp` | pout_step0_dbm to pout_step3_dbm with pae_step*_pct and pdc_step*_mw, pout_step2_down_dbm to pout_step0_down_dbm, step_drop_min_db step_drop_max_db step_settle_db pout_all_off_dbm switch_vds_peak cascode_vds_peak segment_vdg_peak sw_vgd_peak drv_vgd_peak mim_v_peak driver_v_peak | about 2.5 minutes of one core (`signoff sim` at tt) |
| off | benches/off.sp | supply_off_ua supply_drift_ua seg_gate3_off_v | about 45 s of one core |
| startup | benches/startup.sp | startup_us idle_ma idle_drift_pct | about 2 s of one core |

The tx and stability benches use the same fixture. RFIN is driven by a 2.45 GHz sine of 0 dBm
available behind 50 ohm whose amplitude ramps up over 2 ns, RFOUT is loaded by 50 ohm, each RF pad
has 0.1 pF, VDD arrives through 1 nH and 0.2 ohm, and IREF is 10 uA from a Norton source of 5 Mohm
and 50 fF. The supply pin is metered apart from the reference source, and P_DC is the pin's power
plus the reference branch's, each counted once. The tx run lasts 36 ns at a 4 ps step, and 28 ns
on the resistance-extracted core, where the [spice] option tx_stop of signoff/rc/whole_pa.toml sets
it (design notes, Run time with resistance). pa_measure
takes the last 10 whole carrier cycles and fails the run as unsettled if output power moved by more
than 0.05 dB, or DC power by more than 0.5 %, from the 10 cycles before. Voltage peaks are taken
over the whole run, drive ramp included. drain_turnon_v is the drain voltage where sw_x falls
through half its off level in the last cycle, which is when the switch takes the current, and
drain_peak_ratio is the drain peak over the mean supply in the settled window. sw_gate_peak is the
switch gate's highest voltage in the settled window, which signoff/pa_core.toml takes as sw_peak.
The tx bench holds drv_on and every seg_on at the supply (full power), and gate_ripple_pp is the
largest peak-to-peak swing of the five cascode gates in the settled window.

The ramp bench uses the same fixture and drive. drv_on rises at 2 dwells of 31.25 ns and seg_on0
at 3, and seg_on1 to seg_on3 rise one a dwell from 5, so that step 0 gets two dwells: its gate
comes up from vss and at the slow corners takes about 25 ns to reach the supply. They fall again in
reverse from 8 dwells, and drv_on falls at 12. The run ends at 13 (406 ns), and every edge takes
0.2 ns. pa_measure takes each step's figures over the last 10 carrier cycles of its dwell, on the
way up and down, and fails the run if a step's output power moved by more than 0.05 dB from the
10 cycles before. The step drops are taken on the way up. Every stress peak is taken over the
whole run, and driver_v_peak is the
largest voltage between any two of the cascode gates, the drivers' inner nodes that the deck
saves, vdd and vss. The off bench starts at full power, lowers one segment a dwell from 2 dwells
and drv_on at 6 dwells, and averages the supply pin current from 700 to 800 ns at a 20 ps step.
The startup bench has no drive, every logic input high, and the 10 uA reference stepping on at
100 ns in 1 ns; startup_us is the last time the supply pin current leaves 5 % of its final value
(the mean over the last of 8 us) after that edge. The stability bench also gives mu at the three
lower steps, turning the segments off from the last.

The model bench runs the PA in the tx fixture (benches/pa_fixture.sp) four times at the corner. A
drive staircase steps through -9, -6, -3, 0 and +3 dBm available (120 ns for the first step, 28 ns
for each other), the supply ramps from 0.05 V below the corner's supply to 0.05 V above it, and two
runs at 0 dBm sit 20 C either side of the corner's temperature. Each step is measured by pa_measure
over its last 10 whole cycles and must pass the same settling check as the tx run, and its
available drive is read back from the source EMF. The fit leaves out the 0 dBm step, which is held
out for the comparison, and no fitted point lies at the corner's supply and temperature with 0 dBm
of drive. The bench runs ngspice at a 4 ps step. It writes fit.json (parameters and points) into
its run folder.

The stability bench takes gm/Id from a second operating point with the reference 2 % higher, since
the extracted core's devices cannot be probed by name. The core bench ramps the drain from 0 to
7 V in 20 ns through 1 ohm with the switch and driver off and the cascode gates at VDD, and
divides the charge drawn by 7 V. The gate_drivers bench holds vdd, drv_on and every seg_on at the
supply and puts 1 A of AC current at 2.45 GHz into one gate port at a time, so the port's voltage
is its impedance Z to vdd: capacitance is -1 / (2 pi f Im Z) and series resistance Re Z. The ports bench idles the core: both drains and the cascode gates at VDD,
the 10 uA reference into bias through its Norton source, and the switch and driver gates held at
the bias node's level. Each of sw_gate and drv_gate gets 1 V of AC on its own source in
turn, with the other ports AC-grounded by theirs, and the real part of V / I at 2.45 GHz is its
figure. stack_ron_ohm is 50 mV on the drain over the drain current, with the switch gate at
its drive peak and the cascode gates at VDD. The drive peak is the corner's sw_peak in
signoff/pa_core.toml, the tx bench's sw_gate_peak in signoff/pa.toml, and it must be taken again
whenever the layout or the drive changes, with the resistance limits derived again from it.

## Documents

- doc/design_review.rst: the review findings, with the test or run that covers each.
- doc/datasheet.md: the datasheet, with the characteristics, the curves and the model's use.
- doc/design_notes.rst: the retune, the crossed corners, the model, the merged netlist, the drive
  at the slow corners, the resistance loss by net group and the design failures met so far, with
  cause and fix.
- doc/rc_breakdown/: the records of `make rc-breakdown`, written by scripts/rc_breakdown.py.
- doc/rc_steps/: the record of `make rc-steps`, written by scripts/rc_steps.py.
