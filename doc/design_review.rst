Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it by hand.
The table keeps each finding, what was done about it, and the run or test that now covers it. The
runs named are ``signoff run signoff/pa.toml`` (``make signoff``) on the schematic with estimated
wire loads.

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
     - the H2 fault leaves out the trap coil, the model fault scales the coupling MIM
     - not built yet, listed in signoff/pending
   * - R5
     - no locked row ran on the extracted core
     - medium
     - pa_core gets its layout key once drawn
     - not built yet, listed in signoff/pending
   * - R6
     - the MIM corners detune the H2 trap, and supply ripple lifts the drain peak
     - medium
     - trap resonant 2.5 % below 2 f0, Q_L 2, pa_decap 120 pF
     - rows h2 (-37.8 dBc at ff_cold) and cascode_vdg (2.81 V at ff_cold)
   * - R7
     - CI time was counted as core-minutes over 8 cores
     - medium
     - the model fault is aimed at a row at tt alone; ``.ci/run`` on a clean clone, schematic
       only, took 38 s of wall time here
     - CI run time; the model fault is not built yet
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
