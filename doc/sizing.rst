Output finger sizing
====================

Every output cell carries the same array of output fingers, so we size it once, from one finger of each device at the slow corner, and fix the totals in template.toml before any layout.

- One finger is a sg13_hv_nmos or sg13_hv_pmos, 10 um wide at L = 0.6 um (template.toml, table ``finger``).
- The bench runs the ss models at 125 C with IOVDD at 3.0 V and the gate at full drive. It reads the sink current with the drain at VOL = 0.4 V and the source current with the drain at VOH = 2.4 V.
- A grade drives the fewest fingers whose current reaches the grade with 10% margin. The totals are the 24 mA counts plus 25%, rounded up.

``python3 -m rota.sizing`` runs the bench, writes the totals into template.toml and the 2 mA counts into cells.toml, and with ``--check`` only compares them.
The figures below are from that run (run folders build/sizing/).

Results
-------

.. list-table::
   :header-rows: 1

   * - figure
     - NMOS
     - PMOS
   * - current per finger, mA
     - 1.179
     - 0.459
   * - driven at 2, 4, 8, 12 and 24 mA
     - 2, 4, 8, 12, 23
     - 5, 10, 20, 29, 58
   * - total fingers
     - 29
     - 73

A square-law estimate, from Vth at 100 nA times W/L and the conductance at 50 mV of drain bias, gives 1.236 mA and 0.471 mA per finger, 5% and 3% above the simulated currents.
tests/test_sizing.py runs both and requires the ratio to lie between 0.8 and 1.25.

Beside the kit
--------------

The same run puts the kit's own output cells from its SPICE netlist (sg13g2_io.spi) on the same bench, with vdd at 1.08 V and c2p low for the sink and high for the source.

.. list-table::
   :header-rows: 1

   * - cell
     - sink at VOL 0.4 V, mA
     - source at VOH 2.4 V, mA
   * - sg13g2_IOPadOut4mA
     - 1.019
     - 1.231
   * - sg13g2_IOPadOut16mA
     - 4.075
     - 4.925
   * - sg13g2_IOPadOut30mA
     - 7.641
     - 9.235

- The kit names its grades by the current with the pad at the opposite rail (the kit's drive-strength notebook in libs.ref/sg13g2_io/doc), and we name ours by the current at the LVTTL levels. At these levels the kit's cells sink about a quarter of their names and source about a third.
- Two of our NMOS fingers sink 2.36 mA in this run, more than sg13g2_IOPadOut4mA does at the same level.
- sg13g2_IOPadOut4mA drives 8.8 um of sg13_hv_nmos and 26.64 um of sg13_hv_pmos at L = 0.6 um. Our per-finger currents scaled to those widths give 1.038 mA and 1.223 mA, within 2% and 1% of the kit cell, so the kit bench and the finger bench agree (test_kit_cell_follows_its_width).
