Design review
=============

We keep here the findings of the review of the plan, what we did about each, and the test or run that covers it.
Where the part that will cover a finding is not built yet, the finding names it, and signoff/pending holds a row for it.

First review (R1 to R8)
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 35

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - Through a 50 Ohm source the always-on driven fingers hold the pad at 2.85 V (out2) down to 1.09 V (out12) at tt, so the tri-state rows would pass on a part of the stimulus, and a dead tie still left ntie under Vth.
     - high
     - The tri-state bench drives the pad from an ideal source, prints the swing it reached and fails below 0.99 or above 0.01 of IOVDD.
     - The tri-state benches and a test with a deliberately weak source, still to come (rows rota:spec:tri_vgs_*).
   * - R2
     - rota_out24 keeps 7 NMOS and 15 PMOS fingers undriven on gc ties and had no tri-state row.
     - medium
     - The locked specification has tri_vgs_out24.
     - The tri_out24 bench with rota_out24 in release 2 (row rota:spec:tri_vgs_out24).
   * - R3
     - The ESD runs and the characterisation grid took 110 to 140 CPU minutes before DRC and LVS, against 120 core minutes in an hour on 2 cores, and ngspice 45 started two threads per run.
     - high
     - Fine step only over the ramp, a 3 by 4 grid with both edges in one transient, per-cell fault builds, one thread per run, and a measured 2-core run.
     - rota/spice.py sets ``num_threads=1`` in every run folder. ``make cell CELL=NAME`` rebuilds one cell. The coarse-tail comparison and the timed 2-core run are still to come (row plan:budget:two_core_ci).
   * - R4
     - The demonstrator would report a 66% driver area saving that the silicon does not have, since every output cell has the same drawn area.
     - medium
     - Drawn area is reported as equal, and the saving under its own names (switched gate area, energy per toggle, peak IOVDD current).
     - The demonstrator study in release 2 (row plan:study:demonstrator).
   * - R5
     - Two kit cells side by side leave 0.175 um between contacts against the 0.18 um of Cnt.b.
     - medium
     - A ROTA cell stands between every two kit cells in the ring sample, and the datasheet says so.
     - DRC of rota_ring_sample in signoff, still to come (row plan:cell:rota_ring_sample).
   * - R6
     - Labels on the probe nets would give rota_out2_dfg 12 LEF pins against 6 ports.
     - medium
     - rota/lef.py writes a PIN only for each schematic port, in port order, puts the probe nets under OBS, and fails on a port without a label and on an unknown label.
     - tests/test_lef.py (missing port label, unknown label, probe metal under OBS) and signoff's lef check on both 2 mA cells.
   * - R7
     - After c2p_en falls the pad stays where it was, so a 50% measure of the enable arcs never fires.
     - medium
     - Enable arcs start with the pad held at the opposite rail through 10 kOhm, and disable arcs end when the pad has moved 10% of vddio.
     - Characterisation of rota_out8_tri in release 2 (row plan:cell:rota_out8_tri). Case S3 below changes the disable measure.
   * - R8
     - MR at L = 40 um lies outside the stated range of the hv models.
     - medium
     - MR is four 0.3/10 devices in series.
     - tests/test_netlist.py (test_mr_is_four_devices_in_series) and signoff's LVS of rota_out2_dfg.

Second review (S1 to S4)
------------------------

These cases were found by reading the plan and the specification.
Each held for the plan, and none of the parts they concern is built yet, so each stands in signoff/pending with its rule.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - id
     - case
     - what we ran or read, and where it stands
   * - S1
     - With IOVDD up and vdd at 0 the input inverter gives 0 V on both inputs of the level shifter, so the latch settles by leakage and rota_out8_tri could be enabled while c2p_en is low.
     - We ran the level shifter and buffer chains of rota_out2_dfg from cdl/ in ngspice at tt, IOVDD ramped to 3.3 V in 1 us, vdd at 0, the pad on 10 kOhm to 1.65 V (run folder build/case1, not committed). Started from the two latch states, the shifter ended at lsa 3.3 V and lsb 1.17 V, or lsa 1.58 V and lsb 3.3 V, so the latch holds whatever it started with. In both runs the pad was pulled to 15 mV, which for an output without enable is a driven low. rota_out8_tri must force its enable shifter off from the iovdd domain while vdd is absent and have a bench that raises IOVDD first from each latch state (row plan:cell:rota_out8_tri).
   * - S2
     - The only ROTA fill is 80 um wide, so a ring whose gaps are off the 80 um pitch must put a kit filler against a kit supply pad, which breaks Cnt.b.
     - Not simulated, as no fill cell exists yet. Narrow ROTA fills that may stand beside kit pads, and ring-sample gaps off the pitch, belong with rota_fill (row plan:case:narrow_fill).
   * - S3
     - The disable arcs measure the 10 kOhm test load. 10 kOhm x 10 pF x ln(1/0.9) is 10.5 ns before the pad moves 10% of vddio, even with an instant turn-off.
     - Checked by the arithmetic above. The disable arc of rota_out8_tri will end when the driver's own current into the pad has fallen to 10% of its value before c2p_en switched (row plan:case:disable_arc).
   * - S4
     - The linear turn-on sweeps put MR and MC channel lengths at 12 and 14 um, beyond the 10 um to which the plan takes the hv models as stated.
     - Read from the plan. The sweeps are not written. They will stay inside the stated range and fail if a device leaves it (row plan:study:sweep_model_range).

Found while building
--------------------

- The finger plan's NMOS total of 30 does not follow its own rule. The sizing run (``python3 -m rota.sizing``) gives 1.18 mA per NMOS finger and 0.459 mA per PMOS finger at ss, so the 24 mA grade drives 23 and 58 fingers and the totals with 25% headroom are 29 and 73. template.toml holds 29 and 73.
