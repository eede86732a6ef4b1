ESD, tri-state and drive benches
================================

The undriven fingers of rota_out2_dfg must conduct during an ESD event and stay off in normal operation, and those of rota_out2_gc must stay off in both.
We put the extracted 2 mA pair through our ESD-mode, normal-operation and drive benches at tt and ss, and the kit's sg13g2_IOPadOut4mA through the same decks where ngspice can run it.
Besides the 8.0 V ramp, the ESD benches stress the pair at both ends of the ramp range that the specification allows.

Benches
-------

.. list-table::
   :header-rows: 1

   * - bench
     - what the deck does
     - figures
   * - ps_CELL
     - Grounds iovss and ramps pad from 0 to +8 V in 10 ns, then holds it to 300 ns. iovdd, vdd, vss and c2p float through 1 GOhm. Every node starts at 0 V. Before the transient it sweeps one 10/0.6 um output finger of each hv device for BV, the drain voltage at 1 nA per um of width with gate, source and bulk at 0 V.
     - turn_on_ns, overdrive_v and gate_ratio of ntie over iovss, bv_n, bv_p, ramp_v, ramp_to_bv
   * - nd_CELL
     - Grounds iovdd and ramps pad to -8 V, with the other rails floating, and sweeps both BV as ps_CELL does.
     - turn_on_ns, overdrive_v and gate_ratio of iovdd over ptie, bv_n, bv_p, ramp_v, ramp_to_bv
   * - pslow_CELL, ndlow_CELL
     - As ps_CELL and nd_CELL, with the pad ramped to 0.70 of the lower BV in 10 ns. Only the dfg cells run them.
     - turn_on_ns, overdrive_v, ramp_v, ramp_to_bv
   * - pshigh_CELL, ndhigh_CELL
     - The same at 0.90 of the lower BV in 2 ns. The gc cells run them too, for their gate ratio.
     - turn_on_ns, overdrive_v, gate_ratio, ramp_v, ramp_to_bv
   * - tri_CELL
     - Powers the cell at the corner, holds c2p low and drives pad from an ideal source, 0 to IOVDD with 2 ns edges.
     - pad_high, pad_low, vgs_ratio
   * - drive_CELL
     - Forces pad to VOL 0.4 V with c2p low and to VOH 2.4 V with c2p high.
     - iol_ma, ioh_ma
   * - models
     - Sweeps one lone output finger of each hv device for Vth and BV. ``make bench`` runs it for the cross-checks below, and signoff does not, since it instantiates no cell.
     - vth_n, vth_p, bv_n, bv_p, ramp_to_bv

- rota/bench/decks.py writes every deck in benches/ from template.toml and cells.toml. signoff runs them on its own extraction at tt and ss, and compares the committed decks with the ones just written.
- Each ESD and tri-state deck sweeps its own finger for Vth, so Vth comes from the same run and models as the waveform it judges. Vth is the gate voltage at 100 nA times W/L with 0.1 V on the drain.
- rota/bench/figures.py runs after each deck. It reads the sweep and the waveform that the deck wrote, and prints the figures. A missing or garbled file, a sweep that never reaches its current and a pad that misses 0.99 or 0.01 of IOVDD each end it with an error, so signoff gets no figure.
- Turn-on is the total time the gate drive lies beyond Vth, with each crossing placed by linear interpolation. A run that ends with the gate still on counts to its end and prints on_at_end = 1.
- The ESD decks hold the step to 0.05 ns up to 25 ns and to 0.5 ns after. ngspice keeps one step ceiling per run, so a source with a breakpoint every 0.05 ns up to 25 ns holds the fine step.
- Every ESD deck sweeps both fingers for BV in its own run, and the post script prints bv_n, bv_p, the pad's peak ramp_v and ramp_to_bv, the peak over the lower BV. The locked row ramp_below_breakdown reads ramp_to_bv of ps_out2_dfg at each corner.
- The 8.0 V decks keep their height, and the post script fails when the pad's peak lies more than 0.2% from 8.0 V.
- A deck at an end of the ramp range sets the pad's ramp with ``alter`` to its share of the lower BV before the transient. The height is never typed into such a deck, and each corner gets its own. The post script fails when the pad's peak lies more than 0.2% from the share.
- Overdrive is the peak gate drive less Vth, the drive counted as for turn-on.

Results
-------

All figures below come from the CI run of ``.ci/run`` on a clean clone of b97f159.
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
     - 63.2
     - 89.0
     - 0
     - 0
     - not run
     - not run
   * - PS gate ratio
     - gc at most 1
     - 1.66
     - 1.73
     - 0.343
     - 0.354
     - not run
     - not run
   * - ND turn-on, ns
     - dfg at least 10
     - 48.4
     - 65.3
     - 0
     - 0
     - not run
     - not run
   * - ND gate ratio
     - gc at most 1
     - 2.06
     - 2.26
     - 0.277
     - 0.352
     - not run
     - not run
   * - tri-state vgs ratio
     - at most 1
     - 0.148
     - 0.197
     - 0.153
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
- The dfg network holds ntie above Vth for 63 ns at tt. The gc gate peaks at 0.22 V 1.5 ns into the ramp and falls straight back. ``make doc`` draws both into build/doc/esd_ps_ntie.png, which is not committed. ND turn-on is the shorter.
- With c2p low the kit's ngate is driven high, so its tri-state figure is the peak of its off PMOS gate, pgate, over Vth_p. The kit's pre-driver holds that gate, where our undriven gates hang on Mdn and Mdp. Ours reach 0.15 to 0.21 of Vth, about ten times the kit's.
- The pad reached 1.000 and 0.000 of IOVDD in every tri-state run, as the ideal source must give. tests/test_bench_runs.py shows the check at work. Through 50 Ohm the driven fingers of the rota_out2_dfg schematic hold the pad short of IOVDD at tt and the run fails.
- Two driven NMOS fingers sink 2.36 mA at ss, where the kit's 4 mA cell sinks 1.02 mA. Its name counts the current at the opposite rail (doc/sizing.rst).

Ends of the ramp range
----------------------

The figures below are those that signoff printed for its benches in the same CI run.
The ramp is 7.02 V at tt and 6.96 V at ss at the low end, and 9.02 V and 8.95 V at the high end, each within 0.003% of its share of the lower BV.

.. list-table::
   :header-rows: 1

   * - bench
     - row and limit
     - tt
     - ss
   * - pslow_out2_dfg
     - turn-on at least 10 ns
     - 76.8
     - 102.3
   * - pslow_out2_dfg
     - overdrive at least 0.2 V
     - 0.468
     - 0.343
   * - ndlow_out2_dfg
     - turn-on at least 10 ns
     - 50.6
     - 69.8
   * - ndlow_out2_dfg
     - overdrive at least 0.2 V
     - 0.554
     - 0.595
   * - pshigh_out2_dfg
     - turn-on at least 10 ns
     - 54.5
     - 77.0
   * - ndhigh_out2_dfg
     - turn-on at least 10 ns
     - 45.3
     - 60.2
   * - pshigh_out2_gc
     - gate ratio at most 1
     - 0.477
     - 0.526
   * - ndhigh_out2_gc
     - gate ratio at most 1
     - 0.618
     - 0.872

- Every row is met at both corners. The turn-on is shortest at the high end in both modes and at both corners.
- The gc gate couples hardest in ND mode at ss with the 2 ns ramp, at 0.87 of Vth_p. That is the smallest margin of the pair.
- The least overdrive of any dfg run is 0.343 V, in pslow_out2_dfg at ss, which leaves 0.14 V over our 0.2 V row.
- The ends fail to bound the PS overdrive at tt. There the 8.0 V ramp, an inner point at 0.80 of the lower BV with a 10 ns rise, gives 0.420 V, less than the low end (0.468 V) and the high end (0.531 V). Row plan:study:ramp_family_inner holds this miss in signoff/pending. At ss, and in ND mode at both corners, the overdrive is least at the low end.

The ND side of rota_out2_dfg
----------------------------

Before the change below, the low ND ramp missed both of its rows.
A probe of that run at tt shows ptie coupling down with about 0.107 of the pad's swing, through the gate-drain capacitance of the 68 undriven PMOS fingers, to 0.086 V past Vth_p at the end of the ramp.
It then falls back to a plateau 0.025 V short of Vth_p, and decays once phold has drifted to Mdp's threshold, after about 30 ns.
We read the fall as the fingers' channels forming and drawing their charge from the floating gate.
MR2 and MC2 set when Mdp turns on, not how far ptie couples, so re-sizing them would not help.

In ND mode iovss follows the pad down through the drain junctions of the NMOS fingers, while in normal operation it is a quiet rail.
We therefore added MK2 to the dfg tie network, an sg13_hv_nmos of 5/5 um with its gate on ptie and its source, drain and bulk on iovss.
It pulls ptie down with iovss during an ND stress and adds nothing to the pad.
In the tri-state bench it holds ptie a little closer to iovdd, since iovss stays put there.
rota_out2_gc keeps its straight ties.

We chose the size in probe runs on the extracted cell, in a scratch folder that is not committed.
Ideal capacitors of 50, 100, 200 and 400 fF from ptie to iovss gave an ndlow overdrive of 0.32, 0.52, 0.88 and 1.46 V at tt.
The same capacitors from ptie to the pad gave a little more overdrive, but raised the tri-state ratio to 0.28 to 1.05 at tt, so the coupling goes to iovss.
MOS capacitors of 3/3, 4/4, 5/5 and 10/5 um added to the extracted netlist gave 0.26, 0.38, 0.53 and 0.88 V at tt, and we took 5/5 um for about 0.3 V over the row at both corners.

.. list-table:: rota_out2_dfg before and after MK2
   :header-rows: 1

   * - bench
     - figure
     - before, tt
     - before, ss
     - after, tt
     - after, ss
   * - pslow
     - turn-on, ns
     - 78.4
     - 112.7
     - 82.1
     - 118.4
   * - pslow
     - overdrive, V
     - 0.455
     - 0.476
     - 0.462
     - 0.483
   * - ndlow
     - turn-on, ns
     - 6.6
     - 44.6
     - 47.9
     - 67.1
   * - ndlow
     - overdrive, V
     - 0.086
     - 0.118
     - 0.470
     - 0.497
   * - pshigh
     - turn-on, ns
     - 60.4
     - 83.6
     - 56.0
     - 78.2
   * - pshigh
     - overdrive, V
     - 0.669
     - 0.696
     - 0.669
     - 0.664
   * - ndhigh
     - turn-on, ns
     - 32.3
     - 43.7
     - 45.2
     - 60.1
   * - ndhigh
     - overdrive, V
     - 0.224
     - 0.268
     - 0.910
     - 0.911
   * - tri
     - vgs ratio
     - 0.154
     - 0.211
     - 0.148
     - 0.197

- The before figures come from our own runs of the same decks (rota/spice.py, the kit's .spiceinit) on the cell extracted from 6748517, in a scratch folder. The after figures are signoff's in the CI run of 85673fc.
- The PS figures moved by up to 6 ns, although they watch ntie, which MK2 does not touch. The devices after MK2 in the upper band shifted to make room for it, and we did not trace which wiring moved the figures.
- With 0.3 pF more from ptie to iovdd, the load of design review case E4, a probe on the extracted cell with MK2 gave an ndlow overdrive of 0.262 V at tt and 0.289 V at ss, and turn-ons of 42 ns or more at both ends.
- The change moved the extracted rota_out2_dfg's delays by up to 36 ps (doc/predriver.rst).

Ramp-family study
-----------------

``make study`` runs rota_out2_dfg in both modes at tt and ss over heights of 0.70 to 0.90 of the lower BV in steps of 0.05 and rises of 2, 5 and 10 ns, 60 runs of the ESD deck on the extracted cell.
The table comes from ``make study`` in the clone of 85673fc, after its CI run, and took 26.3 CPU minutes.
The table and its bullets describe rota_out2_dfg as drawn at 85673fc, before the pre-driver was redrawn, and we have not run the study on the current cell, whose 8.0 V ramp in the CI run of b97f159 is an inner point with less PS overdrive at tt than both ends (Ends of the ramp range).
Each cell gives turn-on in ns and overdrive in V. The CI ends are 0.70 with a 10 ns rise and 0.90 with a 2 ns rise.

.. list-table:: Turn-on in ns and overdrive in V of rota_out2_dfg over the ramp range
   :header-rows: 1

   * - mode
     - corner
     - share of BV
     - ramp, V
     - 2 ns rise
     - 5 ns rise
     - 10 ns rise
   * - PS
     - tt
     - 0.70
     - 7.02
     - 78.9 / 0.4617
     - 80.3 / 0.4617
     - 82.1 / 0.4615
   * - PS
     - tt
     - 0.75
     - 7.52
     - 74.0 / 0.5205
     - 75.4 / 0.5204
     - 77.3 / 0.5202
   * - PS
     - tt
     - 0.80
     - 8.02
     - 61.9 / 0.5889
     - 63.3 / 0.5888
     - 65.3 / 0.5888
   * - PS
     - tt
     - 0.85
     - 8.52
     - 58.3 / 0.6310
     - 59.7 / 0.6314
     - 61.8 / 0.6310
   * - PS
     - tt
     - 0.90
     - 9.02
     - 56.0 / 0.6691
     - 57.5 / 0.6703
     - 59.6 / 0.6627
   * - PS
     - ss
     - 0.70
     - 6.96
     - 115.0 / 0.4827
     - 116.6 / 0.4829
     - 118.4 / 0.4830
   * - PS
     - ss
     - 0.75
     - 7.46
     - 100.0 / 0.5361
     - 101.6 / 0.5361
     - 103.7 / 0.5362
   * - PS
     - ss
     - 0.80
     - 7.96
     - 87.7 / 0.5936
     - 89.4 / 0.5938
     - 91.5 / 0.5945
   * - PS
     - ss
     - 0.85
     - 8.45
     - 82.2 / 0.6452
     - 83.9 / 0.6554
     - 86.1 / 0.6571
   * - PS
     - ss
     - 0.90
     - 8.95
     - 78.2 / 0.6638
     - 79.9 / 0.6936
     - 82.2 / 0.6849
   * - ND
     - tt
     - 0.70
     - 7.02
     - 46.5 / 0.4995
     - 47.1 / 0.4731
     - 47.9 / 0.4698
   * - ND
     - tt
     - 0.75
     - 7.52
     - 45.4 / 0.5698
     - 46.1 / 0.5328
     - 47.0 / 0.5320
   * - ND
     - tt
     - 0.80
     - 8.02
     - 47.3 / 0.6623
     - 48.0 / 0.6596
     - 48.9 / 0.6541
   * - ND
     - tt
     - 0.85
     - 8.52
     - 45.9 / 0.7847
     - 46.6 / 0.7839
     - 47.6 / 0.7822
   * - ND
     - tt
     - 0.90
     - 9.02
     - 45.2 / 0.9098
     - 45.9 / 0.9094
     - 47.0 / 0.9086
   * - ND
     - ss
     - 0.70
     - 6.96
     - 65.5 / 0.5522
     - 66.1 / 0.5446
     - 67.1 / 0.4967
   * - ND
     - ss
     - 0.75
     - 7.46
     - 65.5 / 0.6244
     - 66.3 / 0.6114
     - 67.4 / 0.5593
   * - ND
     - ss
     - 0.80
     - 7.96
     - 63.7 / 0.7408
     - 64.6 / 0.7403
     - 65.8 / 0.7388
   * - ND
     - ss
     - 0.85
     - 8.45
     - 61.6 / 0.8238
     - 62.5 / 0.8236
     - 63.8 / 0.8233
   * - ND
     - ss
     - 0.90
     - 8.95
     - 60.1 / 0.9113
     - 61.0 / 0.9110
     - 62.3 / 0.9107

- No inner point has a shorter turn-on than the shorter of the two ends, in either mode or corner.
- In PS mode at ss the 0.70 ramps with 2 and 5 ns rises give 0.48273 and 0.48285 V of overdrive, under the 0.48299 V of the low end, so the study ended with a failure.
- The gap is 0.26 mV. At 0.70 of BV the PS overdrive at ss barely depends on the rise.
- The ND overdrive at the low share grows as the rise shortens, by 0.03 V at tt and 0.06 V at ss from 10 to 2 ns.

CI time
-------

``.ci/run`` prints at its end its wall time and the CPU time, user and system, of every program it ran.
Each ESD deck of signoff now runs once, in signoff's spec check, and ``make bench`` reads what it leaves.
We timed ``.ci/run`` on clean clones, one run at a time, with nothing else running on this 8-core machine.
c11ab6b, before this change, prints no time, so ``/usr/bin/time`` timed all three runs, and for 025a88b it agreed with the printed figures to the second.

.. list-table::
   :header-rows: 1

   * - run
     - cores
     - wall, s
     - CPU, s
     - CPU, min
   * - c11ab6b, before
     - 8
     - 339
     - 1509
     - 25.2
   * - 025a88b, after
     - 8
     - 356
     - 1273
     - 21.2
   * - 025a88b, after, ``taskset -c 0,1``
     - 2
     - 779
     - 1394
     - 23.2
   * - 5a86c18, with the Liberty, Verilog and datasheet views, ``taskset -c 0,1``
     - 2
     - 1236
     - 2230
     - 37.2
   * - 5a86c18, as above, ``taskset -c 2-7``
     - 6
     - 647
     - 2200
     - 36.7
   * - 013fabd, with rota_fill, rota_corner, the ring sample and the ring placement, ``taskset -c 0,1``
     - 2
     - 1392
     - 2508
     - 41.8

- ``make bench`` no longer runs the 20 ESD runs, one tri-state run and two drive runs that signoff's spec check also runs. The last figures we have per run, from the CI run of 85673fc, are 13 CPU s for a run of the 8.0 V ramp and 23 CPU s for one at an end of the range.
- Each of the 8 runs of the 8.0 V ramp now sweeps both fingers for BV with the cell in the circuit. Our run of ps_out2_dfg at tt took 25 CPU s with the sweeps and 15 s without, in a scratch folder while other runs shared the machine, so the sweeps add about 80 CPU s to CI.
- pytest rose from 390 to 428 tests, mostly the QA deck's new cases, and took 109 s against 65 s of wall time.
- Two later CI runs on 8 cores, of 3a4b8ca and 820f795, which change only tests and notes, printed 1133 and 1511 CPU s. So runs of the same code differ by as much as the change saved, and the 236 s between before and after is not a measured saving.
- The CPU budget estimated for the full library is about 126 CPU minutes (design review E7), and CI of the 2 mA pair takes 19 to 25 of them.
- On 2 cores ``.ci/run`` took 13.0 minutes of wall time, well inside the 60 minutes that CI may take, so the 3 by 4 characterisation grid stands. Its CPU time is 9% above the 8-core run's, and we did not trace why.
- The ramp-family study stays outside CI, at 26.3 CPU minutes.
- 5a86c18 adds the characterisation (52 runs, about 5.5 CPU minutes), the Verilog and datasheet writers, signoff's logic, liberty and arcs re-simulation, the energy run and the timing run's choice of stage count. Its two runs went side by side on cores 0 and 1 and on cores 2 to 7, with other work on cores 2 to 7, so the 6-core figures are not those of an idle machine. The 2-core run took 20.6 minutes of wall time, a third of the 60 minutes that CI may take, and the 3 by 4 grid stands.
- 013fabd adds the fill and corner cells with their rail benches, the ring sample through signoff's drc and the QA rail check, and the OpenROAD ring placement. Its 2-core run, with about a minute of other tests on cores 2 to 7 beside it, took 23.2 minutes of wall time, 811 tests and SIGNOFF OPEN with the same open checks.

What signoff judges and what it does not
----------------------------------------

- Every locked ESD row carries the reason that an ESD stress powers no supply, so the deck never uses vdd, and signoff judges them all. ramp_below_breakdown reads ramp_to_bv of ps_out2_dfg, whose deck sweeps both fingers for BV beside the cell, at tt and ss.
- Until the lock gave these rows their reason, and while ramp_below_breakdown named the models bench, signoff could not judge them. Four rows of our own held the same figures with the reason, and ``make bench`` judged the ramp from the models bench. Both stand-ins are gone with their five 'tool:' rows, and signoff/pending holds none.
- signoff runs a deck only when it instantiates one of the library's cells, so it does not run the models bench. ``make bench`` runs it at both corners for the cross-checks below.
- The rows at the ends of the ramp range are our own, and carry the same reason.
- The planted fault mr_shorted (tests/faults/mr_shorted.patch) shorts MR1 of rota_out2_dfg in layout and schematic, and signoff's drc and lvs both pass on a patched copy. signoff's faults check names the locked row ps_turn_on_out2_dfg. With the fault the PS turn-on is 0 ns at both corners.
- The kit's cell does not finish the ESD decks in ngspice 45. About 0.45 ns into the PS ramp at tt, the antenna diode (darea) on ngate in the kit's sg13g2_Clamp_N2N2D settles at about 78 mV of reverse bias, where its reverse current jumps from 0.23 pA to 35 pA, and the solver keeps rejecting steps across that jump. We ran all four decks with gear integration, with chgtol and trtol (the settings that let the timing run finish the kit's rise), with two sets of looser tolerances, rshunt, gmin, a 0.1 ns step ceiling, an operating point in place of uic, and a combination of these. None reached 7 ns in 240 s. Only an altermod of the kit's diode model (nbv=1, or tt=0) let the decks finish, and that changes the kit's physics, so we give no ESD figures for the kit's cell (row plan:kit:esd). These probes ran in a scratch folder outside the repository.

Cross-checks
------------

``make bench`` (``python3 -m rota.bench.beside``) runs each check once and fails when one is missed.
It reads the ESD, tri-state and drive runs that signoff's spec check leaves in build/signoff/rota/spec/BENCH/CORNER, so no signoff deck runs twice, and a missing run fails it.
Its own runs are the models bench, the kit's cell, the sizing fingers and the fine-step ESD runs, the last on the netlist of signoff's own run (cells.spice in its folder).
The results are those of the CI run of b97f159.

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
   * - BV of the models bench
     - ngspice's own measure on the same sweep
     - 1%
     - 1.0000, 1.0000
     - 1.0001, 1.0000
   * - bv_n, bv_p and ramp_to_bv of ps_out2_dfg, which the row ramp_below_breakdown reads
     - the lone fingers of the models bench at the same corner
     - 1%
     - 1.0000 each
     - 1.0000 each
   * - gate peak of every ESD run of signoff, 10 benches
     - ngspice's own maximum of the same waveform
     - 1%
     - 1.0000 each
     - 1.0000 each
   * - overdrive at the low end, pslow_out2_dfg and ndlow_out2_dfg
     - ngspice's own maximum of the same gate drive, less Vth from the models bench at the same corner
     - 1%
     - 1.0000, 1.0000
     - 1.0000, 1.0000
   * - tri-state pad high and both gate peaks of both cells
     - ngspice's own maxima of the same waveforms
     - 1%
     - 1.0000 each
     - 1.0000 each
   * - PS and ND turn-on of rota_out2_dfg, coarse tail of signoff's run
     - our run at 0.05 ns throughout on the same netlist
     - 1% (design review R3)
     - 1.0001 (PS), 0.9999 (ND)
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
- The BV that signoff's row reads and the models bench's agree to five digits, since both sweep the same finger with the same models. The check catches a deck that sweeps the wrong device, width or sign.
- The extraction carries capacitance only, so the drive of the extracted cell equals its driven fingers' to five digits.
- The overdrive check reads the peak and Vth each a second way, so it catches a factor of 2 or a drive counted from the wrong rail, but not a fault shared by both readings of the same waveform.
