ESD, tri-state and drive benches
================================

The undriven fingers of rota_out2_dfg must conduct during an ESD event and stay off in normal operation, and those of rota_out2_gc must stay off in both.
We put the extracted 2 mA pair through the plan's ESD-mode, normal-operation and drive benches at tt and ss, and the kit's sg13g2_IOPadOut4mA through the same decks where ngspice can run it.

Benches
-------

.. list-table::
   :header-rows: 1

   * - bench
     - what the deck does
     - figures
   * - models
     - Sweeps one 10/0.6 um output finger of each hv device. Vth is the gate voltage at 100 nA times W/L with 0.1 V on the drain. BV is the drain voltage at 1 nA per um of width with gate, source and bulk at 0 V.
     - vth_n, vth_p, bv_n, bv_p, ramp_to_bv
   * - ps_CELL
     - Grounds iovss and ramps pad from 0 to +8 V in 10 ns, then holds it to 300 ns. iovdd, vdd, vss and c2p float through 1 GOhm. Every node starts at 0 V.
     - turn_on_ns and gate_ratio of ntie over iovss
   * - nd_CELL
     - Grounds iovdd and ramps pad to -8 V, with the other rails floating.
     - turn_on_ns and gate_ratio of iovdd over ptie
   * - tri_CELL
     - Powers the cell at the corner, holds c2p low and drives pad from an ideal source, 0 to IOVDD with 2 ns edges.
     - pad_high, pad_low, vgs_ratio
   * - drive_CELL
     - Forces pad to VOL 0.4 V with c2p low and to VOH 2.4 V with c2p high.
     - iol_ma, ioh_ma

- rota/bench/decks.py writes every deck in benches/ from template.toml and cells.toml. signoff runs them on its own extraction at tt and ss, and compares the committed decks with the ones just written.
- Each ESD and tri-state deck sweeps its own finger for Vth, so Vth comes from the same run and models as the waveform it judges.
- rota/bench/figures.py runs after each deck. It reads the sweep and the waveform that the deck wrote, and prints the figures. A missing or garbled file, a sweep that never reaches its current and a pad that misses 0.99 or 0.01 of IOVDD each end it with an error, so signoff gets no figure.
- Turn-on is the total time the gate drive lies beyond Vth, with each crossing placed by linear interpolation. A run that ends with the gate still on counts to its end and prints on_at_end = 1.
- The ESD decks hold the step to 0.05 ns up to 25 ns and to 0.5 ns after. ngspice keeps one step ceiling per run, so a source with a breakpoint every 0.05 ns up to 25 ns holds the fine step.

Results
-------

All figures below come from the CI run of ``.ci/run`` on a clean clone of 7d47561.
Our cells' ESD, tri-state and drive figures are those that signoff printed for its benches.
The models and the kit's figures are from ``make bench`` in the same run.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - rota_out2_dfg tt
     - rota_out2_dfg ss
     - rota_out2_gc tt
     - rota_out2_gc ss
     - sg13g2_IOPadOut4mA tt
     - sg13g2_IOPadOut4mA ss
   * - PS turn-on, ns
     - dfg at least 10
     - 68.6
     - 96.7
     - 0
     - 0
     - not run
     - not run
   * - PS gate ratio
     - gc at most 1
     - 1.92
     - 1.99
     - 0.348
     - 0.358
     - not run
     - not run
   * - ND turn-on, ns
     - dfg at least 10
     - 24.0
     - 44.9
     - 0
     - 0
     - not run
     - not run
   * - ND gate ratio
     - gc at most 1
     - 1.23
     - 1.33
     - 0.264
     - 0.327
     - not run
     - not run
   * - tri-state vgs ratio
     - at most 1
     - 0.154
     - 0.211
     - 0.154
     - 0.210
     - 0.015
     - 0.023
   * - sink at VOL 0.4 V, mA
     - at least 2
     - 3.87
     - 2.36
     - 3.87
     - 2.36
     - 1.67
     - 1.02
   * - source at VOH 2.4 V, mA
     - at least 2
     - 4.89
     - 2.30
     - 4.89
     - 2.30
     - 2.63
     - 1.23

.. list-table::
   :header-rows: 1

   * - corner
     - vth_n, V
     - vth_p, V
     - bv_n, V
     - bv_p, V
     - ramp_to_bv
   * - tt
     - 0.634
     - 0.665
     - 10.02
     - 12.11
     - 0.798
   * - ss
     - 0.597
     - 0.599
     - 9.99
     - 9.95
     - 0.804

- Every row of the 2 mA pair is met at both corners, the ramp sits at 0.80 of the lower BV, inside 0.7 to 0.9, and both dfg turn-ons are more than twice the limit.
- The dfg network holds ntie above Vth for 69 ns at tt. The gc gate peaks at 0.22 V 1.5 ns into the ramp and falls straight back. ``make doc`` draws both into build/doc/esd_ps_ntie.png, which is not committed. ND turn-on is the shorter, as the plan's first schematic runs found.
- With c2p low the kit's ngate is driven high, so its tri-state figure is the peak of its off PMOS gate, pgate, over Vth_p. The kit's pre-driver holds that gate, where our undriven gates hang on Mdn and Mdp. Ours reach 0.15 to 0.21 of Vth, about ten times the kit's.
- The pad reached 1.000 and 0.000 of IOVDD in every tri-state run, as the ideal source must give. tests/test_bench_runs.py shows the check at work. Through 50 Ohm the driven fingers of the rota_out2_dfg schematic hold the pad short of IOVDD at tt and the run fails.
- Two driven NMOS fingers sink 2.36 mA at ss, where the kit's 4 mA cell sinks 1.02 mA. Its name counts the current at the opposite rail (doc/sizing.rst).

What signoff does not judge
---------------------------

- signoff runs a deck only when it instantiates one of the library's cells, and a command bench only when it reads the cell's netlist. The models bench sweeps two lone fingers, so the row ramp_below_breakdown stands in signoff/pending with a 'tool:' reason. ``make bench`` runs benches/models.sp at both corners and fails outside 0.7 to 0.9.
- signoff will not judge a deck that never uses {vdd} unless its row gives a reason. An ESD stress powers no supply, and the locked rows carry no reason, so the four ESD rows of the pair stand in signoff/pending. Rows of our own in signoff/rota.toml (ps_turn_on_out2_dfg_unpowered and three more) hold the same figures to the same limits with that reason, and signoff judges those.
- The planted fault mr_shorted (tests/faults/mr_shorted.patch) shorts MR1 of rota_out2_dfg in layout and schematic, and signoff's drc and lvs both pass on a patched copy. signoff's faults check names the row ps_turn_on_out2_dfg_unpowered, because it sees the locked row failing without the fault too. With the fault the PS turn-on is 0 ns at both corners.
- The kit's cell does not finish the ESD decks in ngspice 45. About 0.45 ns into the PS ramp at tt, the antenna diode (darea) on ngate in the kit's sg13g2_Clamp_N2N2D settles at about 78 mV of reverse bias, where its reverse current jumps from 0.23 pA to 35 pA, and the solver keeps rejecting steps across that jump. We ran all four decks with gear integration, with chgtol and trtol (the settings that let the timing run finish the kit's rise), with two sets of looser tolerances, rshunt, gmin, a 0.1 ns step ceiling, an operating point in place of uic, and a combination of these. None reached 7 ns in 240 s. Only an altermod of the kit's diode model (nbv=1, or tt=0) let the decks finish, and that changes the kit's physics, so we give no ESD figures for the kit's cell (row plan:kit:esd). These probes ran in a scratch folder outside the repository.

Cross-checks
------------

``make bench`` (``python3 -m rota.bench.beside``) runs each check once and fails when one is missed.

.. list-table::
   :header-rows: 1

   * - figure
     - checked against
     - tolerance
     - result at tt
     - result at ss
   * - Vth at constant current
     - ngspice's own measure on the same sweep
     - 1%
     - 1.0001, 1.0000
     - 1.0001, 1.0000
   * - Vth at constant current
     - Vth by gm-maximum extrapolation, less half the drain bias
     - 20%
     - 1.150 (n), 1.004 (p)
     - 1.154 (n), 0.995 (p)
   * - BV
     - ngspice's own measure on the same sweep
     - 1%
     - 1.0000, 1.0000
     - 1.0001, 1.0000
   * - PS and ND turn-on of rota_out2_dfg, coarse tail
     - a run at 0.05 ns throughout
     - 1% (design review R3)
     - 1.0004 (PS), 0.9998 (ND)
     - not run
   * - ESD and tri-state gate peaks
     - ngspice's own maximum of the same waveform
     - 1%
     - 1.0000
     - not run
   * - sink and source of both cells
     - driven fingers times one finger's current
     - 1%
     - not run
     - 1.0000, 1.0000
   * - sink and source of both cells
     - driven fingers times the square-law hand estimate of doc/sizing.rst
     - 10%
     - not run
     - 0.954, 0.974

- The gm-maximum Vth of the NMOS lies 0.09 V above the constant-current one at both corners. The two rules differ by definition, and the check is there to catch a factor of 2 or a swapped device, not to make them agree.
- The extraction carries capacitance only, so the drive of the extracted cell equals its driven fingers' to five digits.
