# 2.45 GHz class E power amplifier, SKY130

This IP is the transmit power amplifier of a short-range 2.45 GHz ISM radio in SKY130. It takes 0 dBm
from a 50 ohm source and delivers at least 11.4 dBm into 50 ohm from a 1.62 to 1.98 V supply over
-40 to 85 C (schematic with estimated wire loads, `make signoff`). The output stage is a class E switch: a thin-oxide nfet_01v8 whose gate idles near
threshold, with a g5v0d10v5 cascode above it whose gate sits at the supply. A cascoded common-source
driver with a resonant coil load switches it hard each cycle. The cascode drain capacitance is most
of the class E shunt capacitor, and a small split MIM tops it up.

## Block diagram

```
 IREF ─► pa_bias ── bias (10 pF) ─────────────┬── 3 kohm ──► sw_gate
                                              │
 RFIN ─► pa_input_match ─► drv_gate ─► pa_core driver + cascode ─► drv_drain
           0.49 pF series,                                           │ pa_interstage
           8 nH to bias, 500 ohm                    5.8 nH to VDD, 3.4 pF coupling
                                                                     ▼
                            pa_core switch (700 um) + cascode (2 mm) ◄── sw_gate
                                              │ drain
                                              ▼
          pa_output_network: 3.7 nH feed, 0.1 pF split shunt MIM, 8.45 nH + 0.5 pF series resonator,
          L-match with a 2.75 nH + 0.4 pF H2 trap as its shunt arm, 1.78 nH series coil,
          10 kohm DC return ─► RFOUT (50 ohm)

 VDD ─► pa_decap (120 pF), cascode gates tied to VDD inside pa_top
```

| Block | File | Ports |
|---|---|---|
| pa_top | cells/pa_top.sp | rfin rfout vdd vss iref |
| pa_input_match | cells/pa_input_match.sp | rfin drv_gate bias vss |
| pa_core | cells/pa_core.sp | drv_gate drv_drain sw_gate drain vcasc bias drv_x sw_x vss |
| pa_interstage | cells/pa_interstage.sp | drv_drain sw_gate vdd vss |
| pa_bias | cells/pa_bias.sp | iref bias sw_gate vss |
| pa_output_network | cells/pa_output_network.sp | drain rfout vdd vss |
| pa_decap | cells/pa_decap.sp | vdd vss |
| coil | cells/coil.sp | a b, parameter l (series loss 2 pi f0 L / 15) |

The bias is a mirror. The replica in pa_core is one finger of the switch, diode-connected at the
bias node and fed with 10 uA, so the switch idles at about 140 times that (1.48 mA at ss_hot in the
stability bench, schematic). The
driver input device shares the bias node through the input coil. Coils are lumped models of Q 15 and
stay outside the core.

## Results

Every figure below comes from `signoff run signoff/pa.toml` (`make signoff`) on the schematic, with
the estimated wire loads written in cells/pa_core.sp. No layout has been drawn yet, so no figure is
from an extracted netlist. The table is printed by doc/results_table.py from that run's
build/signoff/pa/spec/values.csv. Mismatch rows are 8 fixed-seed samples at tt. The worst corner is
the one with the least margin.

| Row | Limit | tt | Worst | Where | Margin | Status |
|---|---|---|---|---|---|---|
| function_tt | at least 10 dBm | 13.76 | 13.76 | tt | 3.76 | met, schematic |
| pout | at least 10 dBm | 13.76 | 11.39 | ss_hot | 1.39 | met, schematic |
| pae | at least 25 % | 40.34 | 34.58 | ss_hot | 9.58 | met, schematic |
| gain | at least 10 dB | 13.92 | 11.42 | ss_hot | 1.42 | met, schematic |
| h2 | at most -30 dBc | -47.05 | -37.77 | ff_cold | 7.77 | met, schematic |
| switch_vds | at most 1.98 V | 0.9854 | 1.252 | ff_hot | 0.728 | met, schematic |
| cascode_vds | at most 10.5 V | 3.097 | 3.751 | ff_cold | 6.75 | met, schematic |
| cascode_vdg | at most 5.5 V | 2.155 | 2.805 | ff_cold | 2.69 | met, schematic |
| mu | at least 1.001 | 1.011 | 1.01 | ss_hot | 0.00874 | met, schematic |
| pdc | at most 100 mW | 56.52 | 56.52 | tt | 43.5 | met, schematic |
| pout_mismatch | at least 10 dBm |  | 13.74 | tt sample 5 | 3.74 | met, schematic |
| pae_mismatch | at least 25 % |  | 40.33 | tt sample 5 | 15.3 | met, schematic |
| mu_mismatch | at least 1.001 |  | 1.011 | tt sample 3 | 0.0102 | met, schematic |
| model_agreement | at most 0.5 dB | | | | | not measured |
| pae_typ | at least 35 % | 40.34 | 40.34 | tt | 5.34 | met, stretch, schematic |
| pout_max | at most 20 dBm | 13.76 | 15.22 | ff_cold | 4.78 | met, stretch, schematic |
| sw_vgd | at most 1.98 V | 1.477 | 1.752 | ff_cold | 0.228 | met, schematic |
| drv_vgd | at most 1.98 V | 1.412 | 1.567 | ss_cold | 0.413 | met, schematic |
| mim_v | at most 5 V | 2.815 | 3.601 | ff_cold | 1.4 | met, schematic |

The stretch goal of 3 dB output power spread across corners is missed: the same run (schematic) gives
pout_spread_db = 3.83 dB (15.22 dBm at ff_cold against 11.39 dBm at ss_hot). It gates nothing.
The model_agreement row is open because the Verilog-A model is not built yet.

## Getting started

On a fresh machine with the EDA tools of this workplace (ngspice 45, the SKY130 PDK under
`PDK_ROOT`, and `signoff`), two commands do everything:

```
make tx      # main job: the tx bench at the typical corner, prints its figures
make test    # the unit tests of pa_measure
```

Both create a Python virtual environment in build/venv from requirements.txt on first use.
`make signoff` runs the whole sign-off, and `make corners` runs the tx bench at each corner in turn.

## Sign-off

The project needs the `signoff` command, which judges every row of signoff/pa.toml over the five
corners and the mismatch samples. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in signoff/pending, which holds every unmet row and
every part not yet built. The locked limits are copied into signoff/pa.limits.toml and included by
signoff/pa.toml, which adds the project's own rows on thin-oxide gate-drain voltage (sw_vgd,
drv_vgd) and MIM plate voltage (mim_v).

`.ci/run` runs the tests and every configuration in signoff/, prints signoff/pending, and fails on
a failed test or a run that does not end in `SIGNOFF PASS` or `SIGNOFF OPEN`.

## Benches

| Bench | Deck | Figures | Time at one corner |
|---|---|---|---|
| tx | benches/tx.sp, then `python3 -m pa_measure tx` | pout_dbm pae_pct gain_db transducer_gain_db h2_dbc pdc_mw switch_vds_peak cascode_vds_peak cascode_vdg_peak sw_vgd_peak drv_vgd_peak mim_v_peak | 2.9 s of one core for ngspice, about 2 s more for pa_measure (deck of `signoff sim` at ss_hot, schematic) |
| stability | benches/stability.sp | switch_idle_ua mu_min mu_carrier | 0.3 s of one core (deck of `signoff sim` at ss_hot, schematic) |

Both benches use the same fixture. RFIN is driven by a 2.45 GHz sine of 0 dBm available behind
50 ohm whose amplitude ramps up over 2 ns, RFOUT is loaded by 50 ohm, each RF pad has 0.1 pF, VDD
arrives through 1 nH and 0.2 ohm, and IREF is 10 uA from a Norton source of 5 Mohm and 50 fF. The
tx run lasts 60 ns at a 2 ps step. pa_measure takes the last 10 whole carrier cycles and fails the
run as unsettled if output power moved by more than 0.05 dB, or DC power by more than 0.5 %, from
the 10 cycles before. Voltage peaks are taken over the whole run, drive ramp included.

## Documents

- doc/design_review.rst: the review of the plan, with the test or run that covers each finding.
- doc/design_notes.rst: the design failures met so far, with cause and fix.
