# 2.45 GHz class E power amplifier, SKY130: datasheet

This IP is the transmit power amplifier of a short-range 2.45 GHz ISM radio. It takes 0 dBm from a
50 ohm source and delivers 13.93 dBm into a 50 ohm load at the typical corner with 45.6 % PAE, and
at least 11.60 dBm over the five corners of its specification (1.62 to 1.98 V, -40 to 85 C), by
the sign-off run of the last clean-clone CI with the output stage (the core and its gate drivers)
extracted with capacitance only. With the stage's resistance extracted too, the typical corner
gives 13.27 dBm and every corner at least 10.51 dBm (Open items). Four output power steps and a power-down are set by
five logic inputs (Power steps and power-down).
The output stage is a thin-oxide nfet_01v8 switch with a g5v0d10v5 cascode whose gate sits at the
supply, driven hard each cycle by a cascoded common-source driver with a resonant coil load. An
output network of a series resonator and an L-match, whose shunt arm traps the second harmonic,
brings the drain to 50 ohm. A 10 uA reference sets the switch gate near threshold through a
replica mirror. Every figure on this page names the run that made it and whether it comes from the
transistors with the drawn and extracted core (the other blocks as schematics) or from the
Verilog-A model.

## Block diagram

```
 IREF ─► pa_bias ── bias (10 pF) ─────────────┬── 3 kohm ──► sw_gate
                                              │
 RFIN ─► pa_input_match ─► drv_gate ─► pa_core driver + cascode ─► drv_drain
                                                                     │ pa_interstage
                                                                     ▼
                            pa_core switch (700 um) + cascode (2 mm) ◄── sw_gate
                                              │ drain
                                              ▼
                    pa_output_network: feed coil, shunt MIM, series resonator,
                    L-match with an H2 trap, DC return ─► RFOUT (50 ohm)

 VDD ─► pa_decap (120 pF)
 DRV_ON, SEG_ON0..3 ─► pa_gate_drivers ─► driver cascode gate and the four output cascode
                       segment gates, each decoupled to VDD
```

The top level is the subcircuit `pa_top` in cells/pa_top.sp. The blocks are hand-written SPICE
subcircuits in cells/, and pa_core is drawn in Magic by layout/pa_core.tcl. The coils are lumped
models with a Q of 15 (cells/coil.sp) and are placed outside the drawn core.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rfin | input | RF input, 2.45 GHz, driven from a 50 ohm source but not matched to it (0.1 pF pad assumed). At tt the power that enters is 3.7 dB under the available power (power gain against transducer gain, Electrical characteristics) |
| rfout | output | RF output into a 50 ohm load (0.1 pF pad assumed), DC-returned to vss through 10 kohm |
| vdd | supply | 1.62 to 1.98 V, through a bond wire of about 1 nH and 0.2 ohm |
| vss | ground | ground and substrate |
| iref | input | 10 uA reference current sunk from a high-impedance source at vdd (5 Mohm, 50 fF in the benches) |
| drv_on | input | 1.8 V logic, high turns on the driver cascode and enables the segment drivers and the output dividers |
| seg_on0 to seg_on3 | input | 1.8 V logic, high turns on output cascode segment 0 to 3, a thermometer code from seg_on0 |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Carrier frequency | | 2.45 | | GHz |
| Available drive from 50 ohm | | 0 | | dBm |
| Reference current | | 10 | | uA |
| Load | | 50 | | ohm |

## Electrical characteristics

The table is printed by doc/datasheet_table.py from the sign-off run `signoff run signoff/pa.toml`
of the last clean-clone CI. Transistor figures come from the whole PA with the output stage (pa_core
and its gate drivers) drawn and extracted (capacitance only) and the other blocks as schematics. Model figures come from the compiled
Verilog-A model fitted at the same corner. Conditions are 0 dBm available from 50 ohm at 2.45 GHz
into 50 ohm, with 10 uA of reference current. Peak voltages are maxima over the whole run, the
2 ns drive ramp included.

| Parameter | Min | Typ (tt) | Max | Unit | Source |
|---|---|---|---|---|---|
| Output power, 0 dBm available | 11.60 | 13.93 | 15.37 | dBm | extracted core (capacitance only) |
| Power-added efficiency | 37.3 | 45.6 | 49.2 | % | extracted core (capacitance only) |
| Power gain | 14.25 | 17.61 | 20.18 | dB | extracted core (capacitance only) |
| Transducer gain | 11.60 | 13.93 | 15.37 | dB | extracted core (capacitance only) |
| Second harmonic | -45.1 | -45.1 | -37.5 | dBc | extracted core (capacitance only) |
| DC power | 37.3 | 53.2 | 69.3 | mW | extracted core (capacitance only) |
| Switch drain-source voltage, peak | 0.65 | 0.94 | 1.21 | V | extracted core (capacitance only) |
| Cascode drain-source voltage, peak | 2.88 | 3.54 | 4.07 | V | extracted core (capacitance only) |
| Cascode drain-gate voltage, peak | 1.96 | 2.62 | 3.16 | V | extracted core (capacitance only) |
| Switch gate-drain voltage, peak | 1.28 | 1.49 | 1.69 | V | extracted core (capacitance only) |
| Driver gate-drain voltage, peak | 0.96 | 1.07 | 1.32 | V | extracted core (capacitance only) |
| MIM capacitor voltage, peak | 2.18 | 2.86 | 3.37 | V | extracted core (capacitance only) |
| Cascode gate ripple, peak to peak | 0.032 | 0.056 | 0.086 | V | extracted core (capacitance only) |
| Stability factor mu, least from 0.1 to 10 GHz | 1.0097 | 1.0112 | 1.0133 |  | extracted core (capacitance only) |
| Switch idle current | 1172 | 1619 | 2102 | µA | extracted core (capacitance only) |
| Model output power, 0 dBm available | 11.65 | 13.95 | 15.37 | dBm | model |
| Model output power error against the transistors, magnitude | 0.00 | 0.00 | 0.03 | dB | model |

Min and Max span the corners tt, ss_hot, ss_cold, ff_hot and ff_cold, and leave out the crossed corners ss_rclow_lv_hot and ff_rchigh_hv_hot.

The sign-off also runs two crossed corners. At slow transistors with low resistors and capacitors,
1.62 V and 85 C, output power is 11.35 dBm and PAE 39.0 %, the least output power of the run. At
fast transistors with high resistors and capacitors, 1.98 V and 85 C, the switch gate-drain voltage
peaks at 1.83 V against its 1.98 V rating. The README's results
table gives every row of the specification with its worst corner and margin.

## Typical curves

All curves are at the typical corner (tt, 1.8 V, 27 C) and come from `make sweeps`, which runs the
transistors with the extracted core and the model fitted by the model bench at tt over the same
grid. The committed sweep was run on the output stage with its gate drivers placed, at full
power, with the merged capacitance-only netlists, in 1 min 33 s of wall time on four cores. The numbers are in
doc/sweeps/*.csv. Transistor points are settled transients measured over their last 10 carrier
cycles. Every point of the last run settled.

![Output power and transducer gain against drive](datasheet_am_am.png)

The stage already switches at -10 dBm of drive (2.3 dBm out), reaches 13.1 dBm at -4 dBm and then
saturates, gaining only 0.11 dB from 0 to +5 dBm. Transducer gain peaks at 17.4 dB near -5 dBm.
The model follows the transistors within 0.14 dB over the whole drive sweep, its largest error
being at -8 dBm (7.86 dBm against 8.00 dBm).

![PAE against drive](datasheet_pae_drive.png)

PAE is above 45 % from -3 to +2 dBm. The model's PAE in the sweeps takes the available power as
its input power, since it has no input impedance. Above -5 dBm it therefore reads up to 3.0 points
below the transistors' PAE, which uses the power that enters RFIN.

![Output power and PAE against supply and temperature](datasheet_supply_temperature.png)

Output power rises 2.36 dB from 1.62 to 1.98 V and falls 1.11 dB from -40 to 85 C. The model's
supply and temperature slopes come from a 0.1 V step and 40 C about the corner, so it follows the
temperature sweep within 0.07 dB, while at the supply ends it reads 0.06 dB high at 1.62 V and
0.23 dB high at 1.98 V, with 5.9 % too much DC power there.

![Drain and gate waveforms](datasheet_waveforms.png)

The waveforms are the last three cycles of the sign-off tx run at tt of the last clean-clone CI.
The drain rings down to about 1.03 V, not to zero, when the switch takes the current, because the
2 mm cascode carries about three times the class E shunt capacitance. The drain peaks at 2.4 times
the supply. The switch gate swings from about -0.41 to 1.51 V around its near-threshold bias, and
the switch drain (sw_x) peaks at 0.92 V.

## Power steps and power-down

The output cascode is cut into four segments whose drains all stay on the drain, so the tuning is
the same at every step and only the stack's on-resistance changes. Step n has segments 0 to n on,
and step 3 is full power, where every row of the electrical characteristics holds. Each cascode gate
has its own driver of thick-oxide devices with its own decoupling to VDD (0.53 pF a cascode finger,
about 106 pF in all). An on gate sits at the supply. An off gate parks 0.3 to 0.7 V above vss,
below the cascode's threshold at every corner, while the drain may still swing, and drv_on low takes
every gate to vss.

| Segment | Input | Fingers of 10.4 um | On at steps |
|---|---|---|---|
| 0 | seg_on0 | 24 | 0 to 3 |
| 1 | seg_on1 | 12 | 1 to 3 |
| 2 | seg_on2 | 23 and a 6.2 um trim finger | 2 to 3 |
| 3 | seg_on3 | 133 | 3 |

The inputs must be sequenced by the controller:

- Raise drv_on first, then seg_on0 to seg_on3 in turn, one a dwell of 31.25 ns or more, up to the
  step wanted. Lower them in the reverse order and lower drv_on last.
- seg_on0 to seg_on3 may be high only while drv_on is high. With drv_on low, a segment's pull-up
  would fight the power-down pull-down.
- The reference current may stay on between bursts. The bias then stays up. A segment's gate comes
  up from vss in about 25 ns at the slow corners, so the first step after drv_on settles within two
  dwells of 31.25 ns there and every later step within one (ramp bench).

Each turn-off is slowed to 4 to 14 ns, ten carrier cycles or more, so that the drain peak decays
while a segment leaves and an off segment's drain-gate voltage stays within 5.5 V (4.37 V at most
over the ramp at every corner). A drop of every input at once, as a reset would cause, goes through
the same slowed turn-offs, but it has not been simulated.

The table is printed by `python3 doc/datasheet_table.py --steps` from the sign-off run of the last
clean-clone CI (ramp, off and startup benches, extracted core with capacitance only). Each cell is
output power in dBm, PAE in % and DC power in mW, at 0 dBm available, in the settled last 10
carrier cycles of each step's dwell on the ramp bench (two dwells of 31.25 ns for step 0, one for
the others).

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

The steps fall by 3.1 to 3.4 dB at tt. Step 2's drop from full power is the tightest: at ff_cold
the load line holds the output and at ss_hot the stack's on-resistance does, so the window between
1.5 dB at ff_cold and 5 dB at ss_hot is about half a finger wide (doc/design_notes.rst, Trim
finger on segment 2).

With every input low after a ramp-down, and the drive and the reference still on, the supply pin
draws the current in the second table, leakage alone, because the cascodes, the driver cascode,
the output network's midpoint dividers and the park clamps' bias are all off. The start-up time is
from the reference current's edge, with drv_on and every segment on and no drive, until the idle
current stays within 5 % of its final value.

## Layout

![pa_core layout](pa_core_layout.png)

pa_core (switch, cascodes, driver and replica) is drawn in Magic from the PDK's device generators
by layout/pa_core.tcl and occupies 5775 um2 (pa_core sign-off run of the last CI). Every gate is contacted at both
ends and every stripe is strapped in metal. It passes DRC and LVS. The main sign-off simulates its
capacitance-only extraction, and signoff/pa_rc.toml the whole PA with its resistance extracted too. The coils, MIMs and poly resistors of the
other blocks are not drawn.

![pa_stage layout](pa_stage_layout.png)

pa_stage is the drawn output stage, pa_core over pa_gate_drivers, in 214.5 by 305.4 um. The five
cascode gate drivers with their stacked MIM decoupling are drawn by layout/pa_gate_drivers.tcl to
the core's width, with each gate's decoupling under its segment, and layout/pa_stage.py joins each
gate to its decoupling on m5 without crossing the switch gate. pa_stage passes DRC and LVS, and
every whole-PA run simulates its extraction. signoff/pa_gate_drivers.toml holds each gate's
decoupling and series resistance with the drivers extracted with resistance.

## Verilog-A model

model/pa_env.va is a continuous equivalent-baseband model with no events. `make model` compiles it
with OpenVAF into build/model/pa_env.osdi, which ngspice loads with `pre_osdi`. Its input pin
carries the available input amplitude, and its output pin drives the load amplitude. Both are peak
volts on a 50 ohm base, so 0 dBm is 0.3162 V. The supply pin draws P_DC/VDD.

| Pin | Description |
|---|---|
| in | available input amplitude a_in (V peak), P_avail = a_in^2 / 100 ohm; draws no current |
| out | load amplitude a_out (V peak), an ideal voltage; load it with 50 ohm |
| vdd | supply, draws p_dc / V(vdd) |
| vss | reference for all three |

The model applies a Rapp curve to the drive above a threshold:

```
a_x   = max(a_in - a_th, 0)
g     = gain0 * exp(gain_v (V(vdd) - vnom) + gain_t (T - tnom))
a_sat = asat0 * exp(asat_v (V(vdd) - vnom) + asat_t (T - tnom))
a_out = g a_x / (1 + (g a_x / a_sat)^(2p))^(1/(2p))
p_dc  = pdc_q + (a_out^2 / 100 ohm) / (eta0 * exp(eta_v (V(vdd) - vnom) + eta_t (T - tnom)))
```

The model bench fits gain0, asat0 and a_th to four steps of a drive staircase (-9, -6, -3 and
+3 dBm) with p held at 2, pdc_q and eta0 to the same steps, and the supply and temperature slopes
to a 0.1 V supply step and two runs 20 C either side of the corner. One run at a corner cannot
tell the gain's slopes from the saturated amplitude's, so both get the same value. The 0 dBm step
is held out, and the compiled model must meet it within 0.5 dB. It does so within 0.07 dB at every
corner of the sign-off run (model_agreement). The parameters of that run are below, and
spec/model/CORNER/fit.json in the run folder has them with the fitted points.

| Parameter | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| gain0 | 14.48 | 12.55 | 17.8 | 10.09 | 12.24 |
| asat0 | 1.591 | 1.218 | 1.432 | 1.729 | 1.892 |
| p | 2 | 2 | 2 | 2 | 2 |
| a_th | 0.07109 | 0.08453 | 0.05796 | 0.07684 | 0.02679 |
| gain_v | 0.8118 | 1.312 | 1.087 | 0.7498 | 0.6355 |
| gain_t | -0.001029 | -0.001514 | -0.001219 | -0.001376 | -0.0007701 |
| asat_v | 0.8118 | 1.312 | 1.087 | 0.7498 | 0.6355 |
| asat_t | -0.001029 | -0.001514 | -0.001219 | -0.001376 | -0.0007701 |
| pdc_q | 0.01328 | 0.009718 | 0.01247 | 0.01332 | 0.01559 |
| eta0 | 0.6182 | 0.5158 | 0.6675 | 0.5519 | 0.6477 |
| eta_v | -0.3599 | -0.05038 | -0.3331 | -0.279 | -0.4286 |
| eta_t | -0.000806 | -0.001235 | -0.001021 | -0.000821 | -0.0003827 |
| vnom | 1.8 | 1.62 | 1.62 | 1.98 | 1.98 |
| tnom | 27 | 85 | -40 | 85 | -40 |

A system testbench instantiates it like this, with the parameters of the corner it needs:

```
vin in 0 0.3162
vsup vdd 0 1.8
npa in out vdd 0 pa_tt
.model pa_tt pa_env gain0=14.63 asat0=1.599 p=2 a_th=0.0689 gain_v=0.8095 ...
rload out 0 50
.control
pre_osdi build/model/pa_env.osdi
op
.endc
```

The model is valid at 2.45 GHz only, into 50 ohm, and for drive between -9 and +5 dBm. It has no
memory, phase (AM-PM) or harmonics.

## Open items

- The drawn core's charge-equivalent drain capacitance is 1.65 to 1.95 pF against the class E
  target of 0.59 pF (row drain_charge of signoff/pa_core.toml, core extracted with resistance,
  pa_core sign-off run, out of reach and listed in signoff/pending). A cascode narrow enough for the
  target misses 10 dBm at the slow hot corner, so the stage turns on at about 1 V of drain instead
  of zero. doc/out_of_reach has the three attempts.
- With the stage's resistance extracted (signoff/pa_rc.toml), every row holds at its five corners,
  but output power is 13.27 dBm at tt (pa_rc run of the last clean-clone CI), 0.66 dB under the
  capacitance-only figure against the 0.3 dB aimed at, and 10.51 dBm at the slow crossing
  ss_rclow_lv_hot. Five net groups of the core
  each cost more than the 0.1 dB aimed at there (doc/rc_breakdown), and the stack carries more
  wiring resistance than its budget (row stack_ron of signoff/pa_core.toml). All are listed in
  signoff/pending.
- Step 2's drop from full power holds its 1.5 dB bound at ff_cold by 0.006 dB and its 5 dB bound
  at ss_hot by 0.073 dB, so the step widths leave almost no room for process spread beyond the
  corners.
- The stretch goal of 3 dB output power spread across corners is missed: 3.76 dB over the five
  corners and 4.02 dB with the crossed corners (sign-off run, extracted output stage). It gates nothing.
- The curves above are at tt alone, on the capacitance-only core. No sweep has been run with the
  core's resistance extracted.
