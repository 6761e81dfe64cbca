# 2.45 GHz class E power amplifier, SKY130

This IP is the transmit power amplifier of a short-range 2.45 GHz ISM radio in SKY130. It takes 0 dBm
from a 50 ohm source and delivers at least 10.64 dBm into 50 ohm from a 1.62 to 1.98 V supply over
-40 to 85 C, with 13.7 dBm and 46.1 % PAE at the typical corner (`make signoff`, pa_core drawn and
extracted with capacitance only, the other blocks as schematics). With the core's resistance
extracted too, the typical corner gives 13.0 dBm and the slow hot crossing 9.57 dBm, under the
10 dBm row, which is listed open in signoff/pending (`signoff run signoff/pa_rc.toml`). The output stage is a switch-mode stage of the class E family: a
thin-oxide nfet_01v8 whose gate idles near threshold, with a g5v0d10v5 cascode above it whose gate
sits at the supply. A cascoded common-source driver with a resonant coil load switches it each
cycle. The cascode drain capacitance is most of the drain shunt capacitor, and a small split MIM
tops it up.

The stage is not a textbook class E. The 2 mm cascode puts about three times the class E shunt
capacitance on the drain, so the drain has rung down to 0.74 to 1.10 V, not to zero, when the
switch takes the current (sign-off run, five corners). A cascode narrow enough for class E loses too much output power at the
slow hot corner. doc/design_notes.rst has the attempts and the numbers.

A Verilog-A baseband model (model/pa_env.va) comes with the IP. Its parameters are fitted at each
corner from transistor runs of the whole PA, and it meets the transistors' output power at 0 dBm
within 0.16 dB at every corner of the sign-off run (`make signoff`). The [datasheet](doc/datasheet.md) has the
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

 VDD ─► pa_decap (120 pF), cascode gates tied to VDD inside pa_top
```

| Block | File | Ports |
|---|---|---|
| pa_top | cells/pa_top.sp | rfin rfout vdd vss iref |
| pa_input_match | cells/pa_input_match.sp | rfin drv_gate bias vss |
| pa_core | cells/pa_core.sp, drawn by layout/pa_core.tcl | drv_gate drv_drain sw_gate drain vcasc bias drv_x sw_x vss |
| pa_interstage | cells/pa_interstage.sp | drv_drain sw_gate vdd vss |
| pa_bias | cells/pa_bias.sp | iref bias sw_gate vss |
| pa_output_network | cells/pa_output_network.sp | drain rfout vdd vss |
| pa_decap | cells/pa_decap.sp | vdd vss |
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
which writes build/layout/pa_core.gds). It measures 174.5 by 26.9 um (the GDS's bounding box). The
cascodes (two devices of 96 fingers of 10.4 um) sit above the switch (280 fingers of 2.5 um), which
is split around the replica and its dummies, and the driver and its cascode stand at the left end.
The fingers are short because Magic's resistance extraction lumps each gate finger at its middle,
so a gate's resistance grows with the square of its finger width. Every gate is contacted at both
ends and strapped in metal, and every source and drain stripe carries metal over its length,
the cascode sources (sw_x) included. Their extracted coupling to the drain is 136 fF
(capacitance-only extraction of the committed layout), against 92 fF for the first core, whose
cascode sources carried no metal. The switch gate-drain peak still stays at 1.60 V or less.
doc/pa_core_layout.png is written by `make layout-png`.

## Results

Every figure below comes from `signoff run signoff/pa.toml` (`make signoff`), with pa_core drawn and
extracted (capacitance only) and every other block simulated as its schematic. The table is printed
by doc/results_table.py from that run's build/signoff/pa/spec/values.csv, and the core's label comes
from the run's own report.json. Rows are judged at the five corners of the specification and at two
crossed corners kept from the crossed-corner runs: ss_rclow_lv_hot (slow transistors, low resistors
and capacitors, 1.62 V, 85 C) and ff_rchigh_hv_hot (fast transistors, high resistors and capacitors,
1.98 V, 85 C). Mismatch rows are 8 fixed-seed samples at tt. The worst corner is the one with the
least margin. The last column, printed by `doc/results_table.py --with-resistance`, is the worst
figure of `signoff run signoff/pa_rc.toml` in the same CI run, with the core extracted with
resistance, at tt and the two crossed corners only, for the rows that configuration holds.

| Row | Limit | tt | Worst | Where | Margin | Status | With resistance |
|---|---|---|---|---|---|---|---|
| function_tt | at least 10 dBm | 13.74 | 13.74 | tt | 3.74 | met, extracted core (capacitance only) |  |
| pout | at least 10 dBm | 13.74 | 10.64 | ss_rclow_lv_hot | 0.636 | met, extracted core (capacitance only) | 9.571 at ss_rclow_lv_hot |
| pae | at least 25 % | 46.11 | 34.82 | ss_hot | 9.82 | met, extracted core (capacitance only) | 32.11 at ss_rclow_lv_hot |
| gain | at least 10 dB | 17.39 | 13.33 | ss_hot | 3.33 | met, extracted core (capacitance only) |  |
| h2 | at most -30 dBc | -45.3 | -37.36 | ss_hot | 7.36 | met, extracted core (capacitance only) |  |
| switch_vds | at most 1.98 V | 0.902 | 1.183 | ff_rchigh_hv_hot | 0.797 | met, extracted core (capacitance only) |  |
| cascode_vds | at most 10.5 V | 3.463 | 4.029 | ff_cold | 6.47 | met, extracted core (capacitance only) |  |
| cascode_vdg | at most 5.5 V | 2.551 | 3.138 | ff_cold | 2.36 | met, extracted core (capacitance only) | 2.541 at ff_rchigh_hv_hot |
| mu | at least 1.001 | 1.011 | 1.01 | ff_rchigh_hv_hot | 0.00858 | met, extracted core (capacitance only) |  |
| pdc | at most 100 mW | 50.31 | 50.31 | tt | 49.7 | met, extracted core (capacitance only) |  |
| pout_mismatch | at least 10 dBm |  | 13.68 | tt sample 8 | 3.68 | met, extracted core (capacitance only) |  |
| pae_mismatch | at least 25 % |  | 46.01 | tt sample 8 | 21 | met, extracted core (capacitance only) |  |
| mu_mismatch | at least 1.001 |  | 1.011 | tt sample 4 | 0.0102 | met, extracted core (capacitance only) |  |
| model_agreement | at most 0.5 dB | 0.02299 | 0.1544 | ss_rclow_lv_hot | 0.346 | met, model fitted on the extracted core (capacitance only) |  |
| pae_typ | at least 35 % | 46.11 | 46.11 | tt | 11.1 | met, stretch, extracted core (capacitance only) |  |
| pout_max | at most 20 dBm | 13.74 | 15.33 | ff_cold | 4.67 | met, stretch, extracted core (capacitance only) |  |
| sw_vgd | at most 1.98 V | 1.33 | 1.603 | ff_rchigh_hv_hot | 0.377 | met, extracted core (capacitance only) | 1.541 at ff_rchigh_hv_hot |
| drv_vgd | at most 1.98 V | 1.136 | 1.355 | ss_cold | 0.625 | met, extracted core (capacitance only) |  |
| mim_v | at most 5 V | 2.739 | 3.338 | ff_cold | 1.66 | met, extracted core (capacitance only) |  |
| model_pout | at least 10 dBm | 13.78 | 13.78 | tt | 3.78 | met, model fitted on the extracted core (capacitance only) |  |

The least output power margin is 0.64 dB at the slow crossing ss_rclow_lv_hot (0.69 dB at ss_hot
over the five corners of the specification), and the switch gate-drain voltage peaks at 1.60 V at
ff_rchigh_hv_hot, within the 1.9 V aimed at. The redrawn core's mirror (1:140) bought the output
power margin, and its smaller gate swing the sw_vgd margin.

The stretch goal of 3 dB output power spread across corners is missed: the same run gives
pout_spread_db = 4.70 dB (15.33 dBm at ff_cold against 10.64 dBm at ss_rclow_lv_hot), and 4.64 dB
over the five corners of the specification alone. It gates nothing.

With the core's resistance extracted too, `signoff run signoff/pa_rc.toml` (the same CI run)
gives the figures below. Output power misses 10 dBm at ss_rclow_lv_hot by 0.43 dB, and at tt it lies
0.71 dB under the capacitance-only run (`scripts/extraction_delta.py`), against the 0.3 dB aimed at.
Both are listed in signoff/pending. signoff's own table (spec/table.md) labels both runs "schematic",
because the other blocks are schematics, while doc/results_table.py labels them from each run's
report.json and configuration.

| Corner | Pout, c only / with R | PAE, c only / with R | sw_vgd with R | cascode_vdg with R | drain_turnon_v with R |
|---|---|---|---|---|---|
| tt | 13.74 / 13.03 dBm | 46.1 / 41.6 % | 1.23 V | 2.31 V | 1.02 V |
| ss_rclow_lv_hot | 10.64 / 9.57 dBm | 37.2 / 32.1 % | 0.94 V | 1.50 V | 1.07 V |
| ff_rchigh_hv_hot | 14.46 / 13.69 dBm | 43.7 / 39.0 % | 1.54 V | 2.54 V | 0.97 V |

The model rows compare the compiled model with the transistors at each corner. model_agreement is
the magnitude of the model's output power minus that of the held-out 0 dBm step of the transistor
staircase, and model_pout is the model's own output power at tt, which the model fault must pull
under 10 dBm.

The core's own configuration, `signoff run signoff/pa_core.toml`, extracts the core with
resistance, passes DRC, LVS and extraction and catches both of its layout faults. Its rows, from the
pa_core sign-off run in CI:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| sw_gate_r | at most 6.94 ohm | 6.886 | ff_hot | met |
| drv_gate_r | at most 84.7 ohm | 83.84 | ss_hot | met |
| vcasc_r | at most -2.11 ohm | -1.540 | ss_hot | missed, pending |
| stack_ron | at most 6.03 ohm | 6.853 | ss_hot | missed, pending |
| drain_charge | at most 0.59 pF | 1.941 | ff_hot | missed, out of reach, pending |

Each resistance row's limit is the highest figure of the capacitance-only extraction over the five
corners (the devices' own part) plus the budget from the sweep in doc/design_notes.rst: 0.6 ohm at
sw_gate, 6 ohm at drv_gate, 1 ohm at vcasc and 0.25 ohm in the stack, which together cost 0.30 dB of
output power at ss_rclow_lv_hot. The vcasc and stack rows are missed, and the drain charge row is
out of reach with its three records in doc/out_of_reach.

## Getting started

On a fresh machine with the EDA tools of this workplace (ngspice 45, Magic, OpenVAF, KLayout's
Python module, the SKY130 PDK under `PDK_ROOT`, and `signoff`), two commands do everything:

```
make tx      # main job: draws pa_core, then the tx bench at the typical corner, prints its figures
make test    # the unit tests of pa_measure, the model fit and the datasheet scripts
```

Both create a Python virtual environment in build/venv from requirements.txt (NumPy, pytest and
matplotlib) on first use. `make signoff` draws the core, compiles the model and runs the whole
sign-off of signoff/pa.toml, `make signoff CONFIG=signoff/pa_core.toml` that of the drawn core,
and `make signoff CONFIG=signoff/pa_rc.toml` the whole PA on the resistance-extracted core. `make model` compiles model/pa_env.va into build/model/pa_env.osdi. `make corners` runs the
tx bench at each corner in turn, and `make crossed` runs the tx and stability benches at the
crossed corners.

Records too long for CI are make targets whose results are committed. `make sweeps` (5 min 37 s of
wall time on four cores in its last run, on the first drawn core) runs the transistors at tt over drive, supply and temperature, and the
model fitted at tt over the same grid and a wider drive range, and writes doc/sweeps/*.csv, failed
points included. The committed files come from the first drawn core and were not run again after
the redraw. `make datasheet-plots` draws the datasheet's curves from those files and the last
`make signoff` run.

`make rc-breakdown` (`CORNER ?= ss_rclow_lv_hot`, with `JOBS` and `NET_GROUPS` to narrow it) shows
where the resistance-extracted core loses its output power. It takes the tx deck that
`signoff sim signoff/pa_rc.toml tx` writes at the corner, reruns it once unchanged and once for each
group of nets with that group's extracted resistors set to 1 milliohm, and writes the table to
doc/rc_breakdown/CORNER.md. A net is its label and every NET__* piece of it. The groups are sw_gate,
vss, the driver (drv_gate, drv_x and drv_drain), drain, sw_x, vcasc and bias, and a net in no group
is named in the table. Each run is a full resistance-extracted tx run of about 17 minutes of one
core, so eight runs on six cores take two rounds (43 minutes of wall time for the committed record
at ss_rclow_lv_hot).

## Sign-off

The project needs the `signoff` command, which judges every row of signoff/pa.toml over the five
corners and the mismatch samples. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in signoff/pending, which holds every unmet row and
every part not yet built. The locked limits are copied into signoff/pa.limits.toml and included by
signoff/pa.toml, which adds the project's own rows on thin-oxide gate-drain voltage (sw_vgd,
drv_vgd) and MIM plate voltage (mim_v). signoff/pa_core.toml judges the drawn core alone, extracted
with resistance, with the five corners of the locked file.

signoff/pa_rc.toml runs the tx bench on the whole PA with pa_core extracted with resistance, at tt
and at the two kept crossings, and holds pout, pae, sw_vgd and cascode_vdg to the specification's
limits there. One tx run takes about 17 minutes of one core with ngspice's KLU solver, against about
70 s on the capacitance-only core, which is why it runs at three corners only. The two extractions should agree within 0.3 dB
of output power at tt. signoff shares no results between configurations, so two scripts compare the
last runs of both, and each fails on a missing run, row or value:

```
python3 scripts/extraction_delta.py                 # tt output power of both runs, fails over 0.3 dB
python3 doc/results_table.py --with-resistance      # adds the worst of the pa_rc run to each row it holds
```

In the last `.ci/run` on a clean clone (49 min on 8 cores, the three configurations side by side),
signoff/pa.toml ended SIGNOFF PASS, and signoff/pa_core.toml and signoff/pa_rc.toml SIGNOFF OPEN
with only items of signoff/pending open. That is over the 30 minutes that CI aims at. The model
bench takes about 27 minutes a corner on the redrawn core's 512 devices there, and the model fault
runs one more after the main run.

Four planted faults are patches under tests/faults/ that signoff applies to a copy. fault_h2 enters
the trap coil in picohenry and must fail the h2 row. In the sign-off run it gives -18.4 to
-15.1 dBc at all seven corners (extracted core). fault_model transposes two digits of the
interstage coupling MIM's width (14.08 um for 41.08 um) and must fail model_pout. In the sign-off
run the model fitted to the patched transistors gives 4.22 dBm at tt. fault_layout leaves the
sheet between the switch drains and the cascode sources out of the layout script and must fail LVS
of pa_core. fault_gate_contacts draws the switch gates with the generator's one-end contacts only
and must fail the row sw_gate_r of pa_core. In the pa_core sign-off run it gives 6.97 to 7.75 ohm
over the five corners against the 6.94 ohm row, and fault_layout fails LVS.

`.ci/run` runs the tests, then the three configurations in signoff/ side by side, prints their logs,
the tt output power of both extractions (`scripts/extraction_delta.py`) and signoff/pending. It
fails on a failed test, on a run that does not end in `SIGNOFF PASS` or `SIGNOFF OPEN`, and on an
extraction difference over 0.3 dB unless signoff/pending lists it as extraction_delta.

## Benches

| Bench | Deck | Figures | Time at one corner |
|---|---|---|---|
| tx | benches/tx.sp, then `python3 -m pa_measure tx` | pout_dbm pae_pct gain_db transducer_gain_db h2_dbc pdc_mw switch_vds_peak cascode_vds_peak cascode_vdg_peak sw_vgd_peak drv_vgd_peak mim_v_peak drain_turnon_v drain_peak_ratio | about 70 s of one core with the capacitance-only core and 17 minutes with resistance (KLU), plus about 2 s for pa_measure |
| stability | benches/stability.sp | switch_idle_ua switch_gm_id mu_min mu_carrier | under 1 s of one core (deck of the sign-off run at tt) |
| core | benches/core.sp, pa_core alone, extracted with resistance | drain_charge_pf | about 3 minutes of one core for `signoff sim` at tt, resistance extraction included |
| ports | benches/ports.sp, pa_core alone, extracted with resistance | sw_gate_r_ohm drv_gate_r_ohm vcasc_r_ohm stack_ron_ohm | about 2.3 minutes of one core for `signoff sim` at tt, resistance extraction included |
| model | `python3 -m pa_model`, four transient decks of the whole PA written into the run folder, then the compiled model | pout_dbm pout_error_db pout_delta_db pout_transistors_dbm fit_residual_pct pdc_model_mw pdc_transistors_mw | about 27 minutes a corner in CI, where three configurations share the cores (tt, staircase to model) |

The tx and stability benches use the same fixture. RFIN is driven by a 2.45 GHz sine of 0 dBm
available behind 50 ohm whose amplitude ramps up over 2 ns, RFOUT is loaded by 50 ohm, each RF pad
has 0.1 pF, VDD arrives through 1 nH and 0.2 ohm, and IREF is 10 uA from a Norton source of 5 Mohm
and 50 fF. The supply pin is metered apart from the reference source, and P_DC is the pin's power
plus the reference branch's, each counted once. The tx run lasts 36 ns at a 4 ps step. pa_measure
takes the last 10 whole carrier cycles and fails the run as unsettled if output power moved by more
than 0.05 dB, or DC power by more than 0.5 %, from the 10 cycles before. Voltage peaks are taken
over the whole run, drive ramp included. drain_turnon_v is the drain voltage where sw_x falls
through half its off level in the last cycle, which is when the switch takes the current, and
drain_peak_ratio is the drain peak over the mean supply in the settled window.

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
divides the charge drawn by 7 V. The ports bench idles the core: both drains and the cascode gates at VDD,
the 10 uA reference into bias through its Norton source, and the switch and driver gates held at
the bias node's level. Each of sw_gate, drv_gate and vcasc gets 1 V of AC on its own source in
turn, with the other ports AC-grounded by theirs, and the real part of V / I at 2.45 GHz is its
figure. stack_ron_ohm is 50 mV on the drain over the drain current, with the switch gate at
its drive peak and the cascode gates at VDD. The drive peak is the corner's sw_peak in
signoff/pa_core.toml, the settled peak of the switch gate in the tx bench of signoff/pa.toml, and
it must be measured again whenever the layout changes.

## Documents

- doc/design_review.rst: the review findings, with the test or run that covers each.
- doc/datasheet.md: the datasheet, with the characteristics, the curves and the model's use.
- doc/design_notes.rst: the retune, the crossed corners, the model and the design failures met so
  far, with cause and fix.
