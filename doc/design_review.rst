Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it by hand.
The first cut was then reviewed from its netlists and waveforms (C1 to C6), and the plan for the
retune and the drawn core was reviewed before that work started (D1 to D5). The landed table was
then run with the core's resistance extracted, and the plan for the resistance, the power steps and
the controller was reviewed (G1 to G4, H2 for the resistance). The core drawn for resistance was
reviewed from its sign-off runs (I1 and I2 for the netlists, I3 to I5 for its resistance), and
the updated plan for the resistance, the power steps and the controller again by hand (J1, J5 for
the resistance, H1, H3, H4 and J2 to J4 for the power steps). The tables keep each finding, what
was done about it, and the run or test that now covers it.

Figures in the R and M rows come from ``signoff run signoff/pa.toml`` on the first cut's schematic
with estimated wire loads. Figures in the C and D rows come from the same command on the retuned
circuit with pa_core drawn and extracted (capacitance only) and every other block as its schematic,
unless the row names another run. The R to D rows keep the figures of those runs, made before the core
was redrawn for its resistance, and were not updated after it.

Plan
----

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - mu of a nearly lossless RFOUT port below the band sits at 1.0002, under the 1.001 bound, and
       every mismatch sample prints the same value
     - high
     - 10 kohm res_high_po DC return at RFOUT; the stability bench also prints the switch idle
       current and mu at the carrier, which differ between samples
     - rows mu and mu_mismatch (least 1.0097 at ss_hot)
   * - R2
     - a 500 um cascode gives a 14 to 21 ohm stack at ss_hot and under 10 dBm
     - high
     - the cascode is 2 mm (two 1 mm devices) and the switch 700 um, so the stack is 5.1 ohm at
       ss_hot with the gate at its 1.33 V peak (3.6 ohm at tt, operating point of pa_core alone,
       schematic); R_E is 65 ohm
     - row pout (11.39 dBm at ss_hot)
   * - R3
     - the thin-oxide switch sees 2.2 to 2.4 V gate-drain at ff_hot with a full gate swing
     - high
     - project rows sw_vgd and drv_vgd at 1.98 V, every corner, whole run; the driver and the
       interstage coil were sized so that the gate swings about 1.1 V around its bias at tt
     - rows sw_vgd (1.75 V at ff_cold) and drv_vgd (1.57 V at ss_cold)
   * - R4
     - the planted circuit faults of the first plan moved no row
     - high
     - the H2 fault enters the trap coil in picohenry, the model fault transposes two digits of the
       coupling MIM's width
     - faults fault_h2 (h2 -19.2 to -15.1 dBc) and fault_model (model_pout 6.39 dBm at ss_hot,
       6.50 dBm at ff_hot and -3.49 dBm at ss_rclow_lv_hot in the last CI run)
   * - R5
     - no locked row ran on the extracted core
     - medium
     - pa_core has its layout key with capacitance-only extraction in signoff/pa.toml
     - every row of signoff/pa.toml, judged on the extracted core
   * - R6
     - the MIM corners detune the H2 trap, and supply ripple lifts the drain peak
     - medium
     - trap resonant 2.5 % below 2 f0, Q_L 2, pa_decap 120 pF
     - rows h2 (-37.8 dBc at ff_cold) and cascode_vdg (2.81 V at ff_cold)
   * - R7
     - CI time was counted as core-minutes over 8 cores
     - medium
     - the model bench runs four transients a corner at a 4 ps step on the merged netlist (about
       20 s of one core a corner), so model_pout and its fault are judged at every corner
     - CI run time in the README: ``.ci/run`` on a clean clone took 19 min 1 s on 8 cores, of
       which about 6 minutes were ``signoff run signoff/pa.toml`` with its faults, niced
   * - R8
     - a 13 dBm cap on output power read the 3 dB spread goal wrongly
     - low
     - the locked stretch row pout_max and the goal pout_spread_db
     - goal pout_spread_db, 3.83 dB, recorded and missed (stretch)
   * - R9
     - 7 nH at the switch gate resonates above the carrier
     - low
     - the interstage coil is tuned on the bench for the largest gate swing at ss_hot; with the
       700 um switch that is 5.8 nH (10 nH suited the planned 350 um switch)
     - rows pout and sw_vgd at every corner
   * - M1
     - the shunt MIM at the drain and the series resonator MIM see 6 to 7 V at ff_cold, above
       the 5 V rating of cap_mim_m3_1, and no row checked it
     - high
     - both are two MIMs of double value in series, their midpoint held at VDD/2 by two 50 kohm
       res_high_po; project row mim_v holds every MIM of the IP to 5 V at every corner
     - row mim_v (3.60 V at ff_cold); one tx run at ff_cold with single MIMs gave 7.12 V on
       the resonator MIM and 4.84 V on the shunt MIM

First cut
---------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - the drain is still at 2 to 4 V when the switch turns on, so the stage hard-switches and
       the cascode burns 12 mW at tt
     - high
     - retuned: feed coil 2.6 nH, resonator Q_L 1.5, driver 75 um, lighter input match, shunt MIM
       0.05 pF against the extracted drain. The drain now turns on at 0.94 V at tt and PAE is
       46.9 %. The drain still does not reach zero, because the 2 mm cascode's charge is about
       three times the class E shunt target, and a cascode narrow enough for class E misses output
       power at ss_hot (design notes, class E retune)
     - tx figures drain_turnon_v and drain_peak_ratio at every corner; row pae_typ (46.9 %);
       row drain_charge of pa_core, unmet and pending (1.43 to 1.73 pF against 0.59 pF)
   * - C2
     - P_DC counts the reference current twice
     - low
     - the tx bench meters the supply pin apart from the reference source, and pa_measure adds
       the reference branch once, at the source voltage
     - test ``test_pdc_counts_reference_once``
   * - C3
     - the switch idles in moderate inversion at a mirror ratio other than the drawn one
     - low
     - the stability bench prints switch_gm_id beside switch_idle_ua, from a 2 % step of the
       reference; the README gives the bias as measured (892 uA and 18.9 per volt at tt, a
       ratio of 87 against the drawn 70)
     - stability bench at every corner and mismatch sample
   * - C4
     - the least margins are on the thin-oxide switch, and extraction and the retune move them
     - medium
     - sw_vgd and switch_vds held at every corner after each step; crossed corners run on the
       retuned schematic and on the extracted core
     - rows sw_vgd and switch_vds at the five corners (1.77 V and 1.16 V at worst) and at the two
       crossed corners kept in signoff/pa.toml (1.918 V at ff_rchigh_hv_hot); crossed-corner
       table in the design notes
   * - C5
     - mu's minimum below the band rests on the DC return at RFOUT and the input termination
     - note
     - both kept through the retune
     - rows mu (1.0096 at ff_rchigh_hv_hot) and mu_mismatch
   * - C6
     - the 3 dB spread stretch is 1.74 dB from supply alone
     - note
     - not met; the spread is 4.08 dB over the five corners (11.57 dBm at ss_hot, 15.65 dBm at
       ff_cold) and 5.24 dB with the kept crossed corners (10.41 dBm at ss_rclow_lv_hot)
     - goal pout_spread_db, recorded, gates nothing

Retune and drawn core
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - a class E peak of 3.5 times VDD at tt grows to about 3.85 at ff_cold and passes the
       cascode drain-gate row
     - high
     - every retune step was judged at ff_cold too, with the drain peak held to 3.5 times VDD
       there; the retuned stage peaks at 2.73 times VDD at ff_cold
     - row cascode_vdg (3.49 V at ff_cold); figure drain_peak_ratio at every corner
   * - D2
     - extracted drain-to-source coupling of the cascode lifts sw_x and the switch gate-drain
       voltage
     - high
     - the cascode sources are joined outside the fingers with no metal on their stripes, which
       halves the coupling (92 fF in the pa_core sign-off run's netlist, against 203 fF from a trial
       extraction with metal on every stripe); the rows are judged on the extracted core
     - rows sw_vgd and switch_vds on the extracted core, at the five corners and two crossed
       corners; the other 18 crossed corners in the design notes
   * - D3
     - the drain capacitance at VDD misses the charge of sw_x and the cascode channel
     - high
     - the core bench ramps the drain from 0 to 7 V and prints drain_charge_pf; its row holds it
       to the class E target 0.685 / (w0 R_E) = 0.59 pF at R_E = 75.6 ohm. The drawn core reads
       1.43 to 1.73 pF, so the row is unmet and listed in signoff/pending with its attempts
     - row drain_charge of signoff/pa_core.toml
   * - D4
     - an h2 fault that removes a saved net voids the run instead of failing h2
     - medium
     - the fault enters the trap coil in picohenry, which keeps the netlist whole
     - fault fault_h2 (h2 -13.9 to -17.2 dBc at all seven corners of the sign-off run)
   * - D5
     - a coupling-MIM fault in the wrong unit gives a negative capacitor or a collapsed output
     - medium
     - the fault transposes two digits of the MIM's width (14.08 um for 41.08 um). The retuned
       36.32 um square had no transposition that both moved the model under 10 dBm and kept every
       step settled (design notes, model fault), so the MIM is drawn 41.08 by 32.11 um, the same
       area. A third of the capacitance is left, and every staircase step settles
     - fault fault_model (model_pout 6.39 dBm at ss_hot and -3.49 dBm at ss_rclow_lv_hot in the
       last CI run, every run of the bench exits cleanly)

Resistance of the drawn core
----------------------------

Figures in these rows come from the redrawn core (switch fingers of 2.5 um, 1:140 mirror) and runs
of one bench at one corner, ``signoff sim`` of signoff/pa_core.toml, signoff/pa_rc.toml and
signoff/pa.toml, unless the row names another run. Each figure says which extraction it comes from.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - G1
     - switch fingers contacted at one end put about 26 ohm in series with the switch gate, and
       the whole PA gives -8.7 dBm at tt with resistance extracted
     - high
     - every thin gate is contacted at both ends and strapped, the switch in 280 fingers of
       2.5 um. The switch gate now reads 0.50 to 0.61 ohm above the capacitance-only figure at
       every corner, within its 0.6 ohm budget, and the whole PA gives 13.03 dBm at tt with
       resistance extracted
     - row sw_gate_r of signoff/pa_core.toml at every corner, and its fault fault_gate_contacts
       (6.97 to 7.75 ohm over the five corners against 6.94 ohm in the pa_core sign-off run); rows pout and pae of signoff/pa_rc.toml
   * - G2
     - stripes without full-length metal cost 2.1 dB and 10 points of PAE at tt
     - high
     - source and drain stripes strapped in metal over their length, the cascode sources
       included (136 fF of drain-to-sw_x coupling, sw_vgd 1.60 V at worst on the
       capacitance-only core). Not yet within budget: the stack reads 1.07 ohm above
       its capacitance-only figure against 0.25 ohm, and output power at ss_rclow_lv_hot is
       9.57 dBm with resistance extracted. Both are listed in signoff/pending
     - rows stack_ron of signoff/pa_core.toml and pout, pae, sw_vgd, cascode_vdg of
       signoff/pa_rc.toml; ``scripts/extraction_delta.py`` in CI (0.71 dB at tt against 0.3 dB,
       listed in signoff/pending)
   * - G3
     - the drain_charge row is out of reach by the class E equations
     - medium
     - the row keeps its 0.59 pF limit and carries out_of_reach with the three recorded
       attempts. The redrawn core reads 1.64 to 1.94 pF over the five corners (pa_core sign-off
       run)
     - row drain_charge of signoff/pa_core.toml, printed at every corner
   * - G4
     - signoff's table calls the extracted core a schematic, and the relabelling trusted a
       leftover file
     - low
     - doc/results_table.py labels a run from the inputs in its report.json and the cell's
       parasitics key in the run's configuration, and fails without them. signoff still prints
       "schematic" for a run with any schematic block, and the README says so
     - tests ``tests/test_results_table.py``
   * - H2
     - the resistance budget does not close at ss_rclow_lv_hot, and six one-end 12.5 um driver
       fingers put about 375 ohm at the driver gate
     - high
     - margin bought first with the mirror (1:140, 10.64 dBm at ss_rclow_lv_hot on the
       capacitance-only core against 10.41 before the redraw); the four budgets cost 0.30 dB
       together at that corner by the sweep; the driver is 30 fingers of 2.5 um contacted at
       both ends, about 5 ohm above its capacitance-only figure
     - row drv_gate_r of signoff/pa_core.toml; budget sweep in the design notes

Netlists of the drawn core
--------------------------

Figures in these rows come from ``signoff sim signoff/pa.toml tx`` at tt, ss_rclow_lv_hot and
ff_rchigh_hv_hot with 8 mismatch samples, run once on the merged netlist and once on Magic's own
(``-D core_netlist=``), both capacitance-only.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - I1
     - every capacitance-only run: Magic's one device a finger (511 devices) made one tx run about
       125 s of one core, the model bench about 27 minutes a corner in CI and ``.ci/run``
       47 minutes
     - medium
     - signoff/pa.toml gives pa_core the merged netlist of ``make merged`` as ``extracted``, 12
       instances with ``m`` and ``mult`` and Magic's 27 capacitors. Every tx figure agrees with the
       unmerged netlist to five digits at the three corners, and a tx run takes about 1.5 s
     - every row of signoff/pa.toml; ``tests/test_merge_fingers.py``; the side-by-side runs in
       the design notes (Merged capacitance-only netlist); CI's time in the README
   * - I2
     - the schematic wrote the switch as w=700 nf=280, so the kit's width terms read 700 um
       (13.63 dBm against 13.74 dBm at tt)
     - low
     - every device of cells/pa_core.sp is one finger's w with ``m`` and ``mult``. With the
       extraction's 27 capacitors added, the schematic gives the merged run's 13.735 dBm,
       46.115 % and 1.3304 V at tt
     - LVS of signoff/pa_core.toml; the schematic run in the design notes

Resistance at every corner
--------------------------

Figures in these rows come from ``signoff run signoff/pa_rc.toml`` (five corners) in the last
clean-clone CI run, from ``make rc-fast`` (``signoff run signoff/rc/fast_corners.toml``) and
``make rc-breakdown`` at ss_rclow_lv_hot, both run on the same core with the 10-finger driver
cascode just before it, unless the row names another run. The resistance-extracted tx runs stop
at 28 ns.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - I3
     - signoff/pa_rc.toml ran three corners, and the resistance-extracted PA gave 9.66 dBm at
       ss_hot, a corner it did not run
     - high
     - signoff/pa_rc.toml runs tt, ss_hot, ss_cold and both kept crossings. With the driver
       cascode of I5 every row holds there: least output power 10.51 dBm at ss_rclow_lv_hot and
       10.75 dBm at ss_hot, with the drivers placed under the segmented core
     - rows pout, pae, sw_vgd and cascode_vdg of signoff/pa_rc.toml
   * - I4
     - the port budgets saw half of the 1.07 dB lost at ss_rclow_lv_hot
     - high
     - ``make rc-breakdown`` writes the loss of each net group. A folded floorplan fed from the
       middle of each net gained 0.10 dB at ss_rclow_lv_hot and nothing at tt, because most of the
       loss sits in the fingers' gate poly and diffusion contacts, and it doubled the
       resistance-extracted run time, so it was not taken (design notes, Folded core). With the
       10-finger driver cascode the driver's nets cost 0.08 dB, within the 0.1 dB aimed at, while
       vss (0.29 dB), sw_gate, sw_x, the drain and vcasc (0.10 to 0.14 dB) are not, and tt lies
       0.66 dB under the capacitance-only run against 0.3 dB. On the output stage with the drivers
       placed the groups read the same within 0.01 dB (vss 0.29, sw_gate 0.15, sw_x 0.13, the
       cascode gates 0.11 and the drain 0.10 dB), and the drivers' own nets cost nothing. Both are listed in
       signoff/pending
     - doc/rc_breakdown/ss_rclow_lv_hot.md; ``scripts/extraction_delta.py`` in CI
   * - I5
     - the slow corners are short of drive, not of load line
     - medium
     - the driver cascode went from 5 to 8 fingers of 10.4 um, which gave 0.71 to 0.86 dB at the
       slow corners on the capacitance-only core and 0.92 dB at ss_rclow_lv_hot with resistance,
       and then to 10 fingers, because 8 left the resistance-extracted PA 0.005 dB under the
       10.5 dBm aimed at there. 129 grid points of driver, driver cascode, coupling MIM and
       interstage coil all traded 0.3 to 0.4 dB at the slow corners for 0.1 V of sw_vgd at the
       fast ones. The 10 fingers cost 0.22 V against 5: sw_vgd is 1.829 V at ff_rchigh_hv_hot on
       the capacitance-only stage and 1.759 V with resistance, within the 1.9 V aimed at. The
       resistance-extracted PA gave 10.64 dBm at ss_rclow_lv_hot on the single-cascode core and
       gives 10.51 dBm on the segmented stage with its drivers placed
     - rows pout and sw_vgd of signoff/pa.toml and signoff/pa_rc.toml; design notes, Drive at the
       slow corners
   * - J1
     - seven resistance-extracted corners do not fit CI beside the mode
     - high
     - signoff/pa_rc.toml keeps the five corners where resistance binds, and ``make rc-fast``
       runs ff_hot and ff_cold with resistance as a record (13.48 and 14.77 dBm, sw_vgd 1.56 and
       1.64 V on the placed stage, every row met). The README gives each configuration's time in CI
     - ``make rc-fast``; CI's time in the README
   * - J5
     - more switch drive can pass stack_ron with the wiring still over budget
     - low
     - sw_peak was measured again after each driver change (now printed by the tx bench as
       sw_gate_peak), and every resistance limit of signoff/pa_core.toml was derived again from the
       capacitance-only figures at the new drive: stack_ron 5.15 + 0.25 ohm with the 10-finger
       driver cascode, where it was 6.03 ohm before the first change, and 5.17 + 0.25 ohm once the
       drivers were placed under the core. The row stays missed (6.24 ohm at ss_hot) and listed
     - row stack_ron of signoff/pa_core.toml; the loss table for the wiring itself

Power steps and power-down
--------------------------

Figures in these rows come from ``signoff run signoff/pa.toml`` in the last clean-clone CI run
(ramp, off, startup, tx and stability benches at the seven corners, merged capacitance-only
output stage, the core with its drawn gate drivers), unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - H1
     - an off segment's drain-gate voltage reaches the drain peak during a ramp-down
     - high
     - every cascode gate has its own driver of g5v0d10v5 devices. An off gate parks 0.3 to 0.7 V
       above vss through a clamp whose gate sits a resistor drop above it, and its fall takes 4 to
       14 ns, ten carrier cycles or more (design notes, Cascode gate drivers). Over the whole
       ramp, up through the four steps and down again, every segment's drain-gate voltage stays
       at 4.37 V or less and the drivers' nodes within 2.14 V of each other and the rails
     - rows segment_vdg and gate_driver_v of the ramp bench
   * - H3
     - a 2 to 4 dB step window cannot hold at both slow and fast corners
     - medium
     - the widths come from a sweep at tt, ss_hot and ff_cold on the merged core and then from
       the ramp bench itself. Step 2's drop from full power meets 5 dB at ss_hot and 1.5 dB at
       ff_cold only between about 59.2 and 59.8 fingers, so segment 2 carries a trim finger of
       6.2 um beside its 23 (design notes, Trim finger on segment 2). Every step falls by 1.51
       to 4.93 dB at every corner and by 3.09 to 3.42 dB at tt, with 0.006 dB to spare at
       ff_cold
     - rows step_drop_min, step_drop_max, step_drop_min_tt and step_drop_max_tt
   * - H4
     - the bias takes longer than the controller's wait at ss_cold
     - medium
     - the bias stays up while the reference flows, and power-down turns off the cascodes, the
       driver cascode, the park clamps' bias and the output network's dividers instead. The idle
       current settles within 5 % 0.33 to 0.57 us after the reference's edge at every corner
     - row startup of the startup bench
   * - J2
     - the segment gates lose their AC ground
     - high
     - each gate's decoupling returns to vdd and is sized at 0.53 pF a cascode finger at tt, about
       106 pF in all, because 40 pF cost 0.31 dB at ss_hot. The segmented gates cost 0.02 to
       0.11 dB at full power against gates tied to vdd (design notes, Cascode gate drivers). Each
       gate's decoupling is drawn under its segment in pa_stage and joined to it on m5 clear of
       the switch gate (design notes, Output stage), and every gate's ripple at full power is
       0.086 V peak to peak or less
     - row gate_ripple of signoff/pa.toml and signoff/pa_rc.toml
   * - J3
     - parked cascode gates leak in power-down
     - medium
     - with drv_on low every gate goes to vss, and the supply pin draws 0.28 uA or less at every
       corner with the drive and the reference still on
     - row supply_off of the off bench
   * - J4
     - a thermometer from the smallest segment cannot give 3 dB steps
     - medium
     - the segments turn on in the order of the step powers (24, 12, 23 and a trim finger, then
       133 fingers), not of their sizes. The planted fault fault_segment_order exchanges the two
       first segments' enables in pa_top, and the lowest step then falls 9.8 to 11.4 dB under the
       next
     - fault_segment_order, caught by step_drop_max
   * - K1
     - the datasheet called RFIN matched to 50 ohm; the lighter input section is not
     - low
     - pin table and section comment corrected: 3.7 dB of drive stays out at tt
     - gain 17.61 dB against transducer gain 13.93 dB at tt
