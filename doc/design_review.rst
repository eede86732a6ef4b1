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
     - The benches tri_out2_dfg and tri_out2_gc in signoff, whose post script (rota/bench/figures.py) fails a run short of either level. tests/test_bench_runs.py runs the deck on the schematic of rota_out2_dfg at tt through 50 Ohm, which fails the check, and through no resistance, which passes. tests/test_figures.py has swings of 0.9899 and 0.0101. The tri_vgs rows of later cells wait for those cells.
   * - R2
     - rota_out24 keeps 7 NMOS and 15 PMOS fingers undriven on gc ties and had no tri-state row.
     - medium
     - The locked specification has tri_vgs_out24.
     - The tri_out24 bench with rota_out24 in release 2 (row rota:spec:tri_vgs_out24).
   * - R3
     - The ESD runs and the characterisation grid took 110 to 140 CPU minutes before DRC and LVS, against 120 core minutes in an hour on 2 cores, and ngspice 45 started two threads per run.
     - high
     - Fine step only over the ramp, a 3 by 4 grid with both edges in one transient, per-cell fault builds, one thread per run, and a measured 2-core run.
     - rota/spice.py sets ``num_threads=1`` in every run folder, and signoff's own runs set it too. ``make cell CELL=NAME`` rebuilds one cell. The ESD decks hold a 0.05 ns step to 25 ns with breakpoints and 0.5 ns after, and ``make bench`` fails when the turn-on of rota_out2_dfg at tt differs by more than 1% from a run at 0.05 ns throughout (doc/esd.rst). ``.ci/run`` on a clean clone of 025a88b under ``taskset -c 0,1`` took 13.0 minutes of wall time and 23.2 CPU minutes, and on one of 5a86c18, which adds the characterisation and the views, 20.6 minutes and 37.2 CPU minutes (doc/esd.rst, CI time).
   * - R4
     - The demonstrator would report a 66% driver area saving that the silicon does not have, since every output cell has the same drawn area.
     - medium
     - Drawn area is reported as equal, and the saving under its own names (switched gate area, energy per toggle, peak IOVDD current).
     - The demonstrator study in release 2 (row plan:study:demonstrator).
   * - R5
     - Two kit cells side by side leave 0.175 um between contacts against the 0.18 um of Cnt.b.
     - medium
     - A ROTA cell stands between every two kit cells in the ring sample, and the datasheet says so.
     - DRC of rota_ring_sample in signoff, which passes with every kit cell between two ROTA cells. signoff cannot extract the sample, because the kit's cells tie vss to the substrate that iovss taps, so its LVS waits in signoff/pending as a 'tool:' row and our rail check stands in (rota/sample.py, ``make qa``).
   * - R6
     - Labels on the probe nets would give rota_out2_dfg 12 LEF pins against 6 ports.
     - medium
     - rota/lef.py writes a PIN only for each schematic port, in port order, puts the probe nets under OBS, and fails on a port without a label and on an unknown label.
     - tests/test_lef.py (missing port label, unknown label, probe metal under the kit's OBS) and signoff's lef check on both 2 mA cells.
   * - R7
     - After c2p_en falls the pad stays where it was, so a 50% measure of the enable arcs never fires.
     - medium
     - Enable arcs start with the pad held at the opposite rail through 10 kOhm, and disable arcs end when the pad has moved 10% of vddio.
     - Characterisation of rota_out8_tri in release 2 (row plan:cell:rota_out8_tri). Cases S3 and C4 below change the disable measure.
   * - R8
     - MR at L = 40 um lies outside the stated range of the hv models.
     - medium
     - MR is four 0.3/10 devices in series.
     - tests/test_netlist.py (test_mr_is_four_devices_in_series) and signoff's LVS of rota_out2_dfg.

Second review (S1 to S4)
------------------------

These cases were found by reading the plan and the specification.
Each held for the plan, and none of the parts they concern is built yet, so each stands in signoff/pending with its rule.
The supply-order runs use gear integration, because with ngspice's default trapezoidal rule the kit's antenna diodes (dantenna) stall the kit cells during the IOVDD ramp. IHP-Open-PDK issue 921 reports a related transient failure on the same diodes in the kit's pad cells.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - id
     - case
     - what we ran or read, and where it stands
   * - S1
     - With IOVDD up and vdd at 0 the input inverter gives 0 V on both inputs of the level shifter, so the latch settles by leakage and rota_out8_tri could be enabled while c2p_en is low.
     - ``python3 -m rota.study.supply_order`` runs the case at tt on cdl/rota_out2_dfg.cdl and on the kit's sg13g2_IOPadOut4mA and sg13g2_IOPadTriOut4mA. IOVDD ramps to 3.3 V in 1 us with vdd at 0, c2p and c2p_en low, and the pad on 10 kOhm to 1.65 V. Each cell starts once from each latch state, and vdd ramps to 1.2 V from 2 to 3 us. With vdd absent, the losing latch node strands at 1.19 to 1.70 V, which the next stage reads as high, so no cell follows its starting state. rota_out2_dfg pulls the pad to 15 mV and sinks 0.16 mA. The kit's sg13g2_IOPadTriOut4mA drives the pad to 3.26 V with c2p_en low from both states, and goes high impedance only once vdd is up. The case holds, and the kit's own tri-state cell has it too. rota_out8_tri must force its enable shifter off from the iovdd domain while vdd is absent (row plan:cell:rota_out8_tri).
   * - S2
     - The only ROTA fill is 80 um wide, so a ring whose gaps are off the 80 um pitch must put a kit filler against a kit supply pad, which breaks Cnt.b.
     - Not simulated. rota_fill exists at 80 um only (doc/spacers.rst), and the ring placement (doc/ring.rst) fills its gaps with it. The kit-to-kit spacing is the one of R5. rota_fill will also come at 2, 3, 5, 10, 20 and 50 um (C5), and the ring sample will hold gaps off the pitch (row plan:case:narrow_fill).
   * - S3
     - The disable arcs measure the 10 kOhm test load. 10 kOhm x 10 pF x ln(1/0.9) is 10.5 ns before the pad moves 10% of vddio, even with an instant turn-off.
     - Checked by the arithmetic above, not simulated. A measure of the driver's current at the pad port sees the pad capacitance instead (C4), so the disable arc of rota_out8_tri will end when the driven gate crosses its Vth (row plan:case:disable_arc).
   * - S4
     - The linear turn-on sweeps put MR and MC channel lengths at 12 and 14 um, beyond the 10 um to which the plan takes the hv models as stated.
     - Read from the plan, not simulated. The sweeps are not written. The plan now sweeps L from 2.5 to 10 um in 1.5 um steps, and a sweep fails if a device leaves the range (row plan:study:sweep_model_range).

Review of the drawn 2 mA pair (D1 to D6, C1 to C5)
--------------------------------------------------

The first drawn pair was measured after it landed, and the changes that followed were worked through again.
Each finding held, and the plan now states its rule.
The mutation results of D6 on the first drawn pair come from the review's own runs, which we have not repeated on that pair.
We ran its D3 delays again on our own bench (doc/predriver.rst), which gave 1.012 and 2.394 ns where the review had 0.96 and 2.33 ns.

We repaired the shared output array, the guard-ring ties, the LEF writer and the c2p pin (D1, D2, C2, D4, C1, D5), and rebuilt the pre-driver (D3, C3).
C4 and C5 wait for cells not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - what we did
     - covered by, or the row that waits for it
   * - D1
     - The NMOS outer ntap ring reached iovdd through one Via1 and a 0.6 um strap, and the PMOS outer ptap ring through two Via1.
     - high
     - Each outer ring now has a strap beside each end of the pad bus, on Metal1 drawn out from the ring. The NMOS ring's straps rise to the iovdd rail, and the PMOS ring's drop over both iovss rails below it.
     - tests/test_arrays.py counts each ring's Via1, straps, sides and Via2 on both built cells, with generated cases at 39 and 40 Via1 and 2.9 and 3.0 um of strap.
   * - D2
     - Output drain contacts sat 0.375 um from the gate, like the sources, so the drains had no ballast.
     - medium
     - Drain strips 1.18 um with contacts 0.51 um from the gate, source strips 0.64 um, at the old finger pitch (template.toml [output_array]).
     - tests/test_arrays.py measures every contact of both arrays, with cases at 0.505 um on a drain and 0.235 um on a source.
   * - D3
     - On the extracted rota_out2_dfg at tt with 1 pF the pad rises in 0.96 ns and falls in 2.33 ns.
     - medium
     - Both buffer chains now run from lsb in three stages, and lsb rises through a 4.5 um load against a 40 um pull-down. The extracted rota_out2_dfg rises in 1.067 ns and falls in 1.020 ns at tt with 1 pF.
     - ``python3 -m rota.bench.timing`` in ``make test``, which fails an extracted cell over 1.2 ns on either edge or with edges more than 25% apart. tests/test_timing.py has delay pairs just past each limit in both orders.
   * - D4
     - OBS covered only the drawn Metal1 and Metal2, so most of the cell was open to the core router.
     - medium
     - rota/lef.py writes the OBS of sg13g2_IOPadOut4mA layer by layer, read from the kit LEF at build time, and adds any drawn metal that it leaves out.
     - tests/test_lef.py (the written OBS equals the kit's) and signoff's lef check.
   * - D5
     - c2p was the 0.29 um pin of sg13g2_IOPadTriOut4mA instead of the 3.71 um pin of sg13g2_IOPadOut4mA.
     - low
     - Cells without an enable take c2p from sg13g2_IOPadOut4mA, and the kit-LEF reader keeps the pins of sg13g2_IOPadTriOut4mA for rota_out8_tri.
     - tests/test_kitlef.py and tests/test_layout.py (the drawn pins equal the kit's).
   * - D6
     - One missing Cont or Via1 in a strap, a 2 um cut in a ring and a deleted outer ring passed drc, lvs, lef and original.
     - medium
     - Rings cut open or deleted fail rota/arrays.py and the QA deck (doc/qa.rst), which ``make test`` runs on both cells. The NMOS outer ring deleted is the planted fault ring_deleted, and an undriven gate wired to iovss is gate_to_iovss. The deck also fails a ring side left without contacts and strap, a tie device without its poly and a ptap on ntie, three layouts that passed it before. A single missing cut in a wide strap is left to E2.
     - Probes on copies of the repaired rota_out2_dfg: the NMOS outer ring deleted and the ring cut pass signoff's drc and lvs and fail rota/arrays.py. With the PMOS outer ring deleted lvs passes and drc sees only the Metal1 left under a band Via1. signoff's faults check catches gate_to_iovss and ring_deleted through the deck, and tests/test_qa.py fails a 2 um cut in the NMOS inner ring and the PMOS outer ring deleted on the drawn cell. One Cont missing from a drain strip and one Via1 from a source strap pass drc and lvs. rota/arrays.py now fails the first (E2), and the second stays in row plan:mutation:missing_via1.
   * - C1
     - OBS over the whole cell would cover the only open c2p shape, Metal3 at y 179.71 to 180.
     - high
     - The writer fails when every shape of c2p lies under OBS of its layer. Pad and supply pins stay under OBS, as in the kit's own cell, because they join by abutment and the bond pad.
     - tests/test_lef.py (an open c2p shape, a case where OBS covers c2p, and the kit's own macro read from the fixture).
   * - C2
     - At 24 mA a drain line serving two driven fingers carries 2.09 mA on 0.8 um of Metal2, 2.6 mA/um.
     - high
     - Drain lines 1.6 um wide, 1.31 mA/um at that current.
     - tests/test_arrays.py measures every drain line, with cases at 1.595 um and at two lines of 1.7 and 1.59 um in both orders.
   * - C3
     - A shifter sized at tt alone can fail at ss. 4/1 um loads never flip there and 3/1 um loads take 4.4 ns.
     - medium
     - The pull-downs are sized against the loads for 1.08 V of gate drive at ss, and the chains for rota_out24's 58 PMOS fingers at a fan-out of 3.9, so only the last stage changes between grades. The shifter flips on both edges at ss in every schematic and extracted run, and the rota_out24 schematic rises in 0.863 ns and falls in 0.964 ns at tt.
     - The same run, which fails when lsa or lsb ends a half more than 10% of IOVDD from its rail at tt or ss, or a stage drives a fan-out over 4. tests/test_timing.py runs a load too strong for its pull-down at ss, which fails.
   * - C4
     - A disable arc measured at the pad port sees the pad capacitance, and the current falls to 10% only 21 to 29 ns after an instant turn-off at 1 pF.
     - medium
     - The plan ends a disable arc when the driven gate crosses its Vth.
     - Characterisation of rota_out8_tri, not built (row plan:case:disable_arc).
   * - C5
     - A 1 um fill has TopMetal1 and TopMetal2 rails 1.0 um wide, under TM1.a (1.64 um) and TM2.a (2.0 um).
     - medium
     - The plan has fills of 2, 3, 5, 10, 20, 50 and 80 um, and no 1 um gap.
     - DRC of rota_fill at 80 um and of the ring sample in signoff. The narrower fills are not drawn (row plan:case:narrow_fill).

``python3 -m rota.arrays build/gds/rota_out2_dfg.gds build/gds/rota_out2_gc.gds`` gives the same figures for both cells.

.. list-table::
   :header-rows: 1

   * - array
     - ring
     - net
     - Via1
     - strap (um)
     - sides
     - Via2
   * - NMOS
     - inner ptap
     - iovss
     - 90
     - 12.145
     - left, right, top
     - 90
   * - NMOS
     - outer ntap
     - iovdd
     - 291
     - 7.120
     - left, right
     - 185
   * - PMOS
     - inner ntap
     - iovdd
     - 263
     - 18.980
     - all four
     - 369
   * - PMOS
     - outer ptap
     - iovss
     - 384
     - 4.420
     - all four
     - 720

The strap figure adds the shorter side of each Metal2 piece that carries a ring's Via1 and reaches its rail through Via2.
The inner rings sit under their own rails, so their figure is a sum of 0.6 um cut patches.
A strap shared by two rings of one net counts for both, as the NMOS outer ring's straps also carry Via1 of the PMOS inner ring.
As a second figure, the cut-grid arithmetic of layout/devices.rb (0.19 um cuts at 0.48 um pitch, 0.05 um enclosure) over the NMOS outer ring's drawn straps gives 6 columns by 38 rows of Via1 on the 2.79 um right strap and 9 by 7 on the 4.33 um left strap. That is 291 Via1 and 7.12 um, as the run reports.
The same run gives drain contacts 0.510 um and source contacts 0.240 um from the gate and drain lines 1.600 um wide on all 15 NMOS and 37 PMOS drain strips.

The run also counts the cuts of every strip and drain line against the full columns that the kit's cut rules fit.
It reads the rules at run time from libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json under the kit, the file the kit's DRC deck takes its values from.

- A strip is the Activ between two gates. Strips alternate from a source strip at the left end of each row, as layout/devices.rb draws them.
- A strip's full contact column is as many 0.16 um Cont (Cnt.a) at 0.18 um spacing (Cnt.b) as fit in its Activ length less 0.07 um at each end (Cnt.c). That is 29 on a 10 um finger. Only a Cont under Metal1 counts.
- A drain line's full Via1 count is as many columns of 0.19 um Via1 (V1.a) at 0.22 um (V1.b) as fit across the strip's Metal1 less 0.01 um each side (V1.c), times the cuts that fit along the shortest Metal1 that holds the contact column, less 0.05 um at each end (M1.c1, V1.c1). That is 2 columns of 24 on the 0.9 um drain Metal1. Past 3 rows and 3 columns one direction takes V1.b1 (0.29 um). Only a Via1 between Metal1 and Metal2 counts.
- Each drain line must cover that Via1 stretch at its centre in one piece of Metal2 joined to the pad, and reach the pad bus or the pad pin.

The counts come from the Activ length, so Metal1 drawn short lowers no count. The Metal1 width sets how many Via1 columns a drain line needs.
Source straps carry one column of Via1 from the strip's Metal1 to their Metal2, which the measure does not count.

The first version of the count failed both drawn cells on every strip, with 27 of 29 Cont and 40 of 48 Via1, because layout/devices.rb filled each cut grid at the array spacings Cnt.b1 (0.20 um) and V1.b1 (0.29 um).
Those rules hold only past 4 rows and 4 columns of Cont, or 3 of Via1, so a column of one or two cuts may sit at Cnt.b and V1.b.
The cut grid now takes the plain spacing where it stays within those counts, for the contacts of every MOS strip and the Via1 of every output strip's strap.
Both cells then carry 29 Cont on every strip, 48 Via1 on every drain line and 24 Via1 on every source strap, against 20 before, and pass signoff's drc and lvs.
The guard-ring figures above do not change, because the ring taps and straps keep their spacing.

Review of the repaired 2 mA pair (E1 to E7)
-------------------------------------------

The review measured the repaired pair at the ends of the ramp range, drew mutations of its layout and counted the energy of its pre-driver.
We added the benches at both ends of the range, re-sized the ND side of rota_out2_dfg, and wrote the ramp-family study (doc/esd.rst).
E2 is answered by the cut counts of the array measure and full cut columns in the layout, E3 by chains sized per grade and the energy run, and the review withdrew E5 and E6 itself.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - what we did
     - covered by, or the row that waits for it
   * - E1
     - Extracted rota_out2_dfg at tt with an ND ramp near 0.70 of BV: ptie reaches 0.08 V past Vth_p and the turn-on is 3.7 to 7.3 ns against 10 ns.
     - high
     - Our ndlow bench gave 6.6 ns and 0.086 V at tt, and 44.6 ns and 0.118 V at ss, on the cell extracted from 6748517. We added MK2, a 5/5 um hv NMOS capacitor from ptie to iovss, which follows the pad down in ND mode. The CI run of 85673fc gives 47.9 ns and 0.470 V at tt, and 67.1 ns and 0.497 V at ss.
     - The rows ndlow_turn_on_out2_dfg and ndlow_overdrive_out2_dfg and the other four ramp-end rows of rota_out2_dfg in signoff/rota.toml. tests/test_netlist.py checks MK2's nets and size, and that the gc cell has no such device.
   * - E2
     - A drain line cut by a 2 um hole and single missing contacts or Via1 in the output arrays pass every check.
     - medium
     - rota/arrays.py counts the Cont of every strip and the Via1 of every drain line against the full columns of the kit's rules, and fails a drain line that is open over its strip or cut off from the pad (see the figures above). The drawn cells now carry those columns, which the plain cut spacing of layout/devices.rb makes room for (see above). Probes on copies of rota_out2_dfg from before that change, each with one fault: one Cont off an NMOS or PMOS drain or source strip, one Via1 off an NMOS drain line or source strap, and a 2 um hole through an NMOS drain line over its strip pass signoff's drc and lvs. A 2 um cut in a PMOS drain line between the pad bus and its strip fails lvs. All but the source strap Via1 fail the measure.
     - tests/test_arrays.py: generated NMOS and PMOS arrays at the full counts and one Cont short on a drain and a source strip, one Via1 short on a drain line, two strips short by 1 and 2 in both orders, and holes of 5 nm and 2 um in a drain line. One copy of the drawn rota_out2_dfg carries each fault on its own strip. A missing source strap Via1 stays in row plan:mutation:missing_via1.
   * - E3
     - rota_out2_dfg switches the middle stages of rota_out24's buffer chains, 20.9 pJ per cycle from IOVDD against 4.86 pJ for the kit's 4 mA cell.
     - medium
     - Every chain stage is now sized from the grade's own fingers, with the wiring of each node between stages, and the timing run chooses one or three stages. It chose three for the 2 mA pair, because one stage met the target too but drew 1.25 mA from IOVDD with vdd absent against 0.16 mA. ``make energy`` gives 21.12 pJ per cycle from IOVDD with no load for the extracted rota_out2_dfg before the change and 18.08 pJ after, against 4.841 pJ for sg13g2_IOPadOut4mA. About 11.6 pJ of ours is the pad's own 1.0 to 1.1 pF, which the full finger array sets (doc/predriver.rst).
     - ``make timing``, which fails when cells.toml's stage count is not the one the run chooses, and ``make energy``, which fails when the 10 pF energy is more than 2% off the no-load figure plus 10 pF times VDDIO squared. tests/test_timing.py and tests/test_energy.py.
   * - E4
     - A single worst point per mode chosen by turn-on misses a cell whose overdrive is small. With 0.3 pF more on ptie both 0.70 points of the review's stand-in gave 0 ns.
     - high
     - Two fixed ends per mode, and an overdrive row at the low end besides the turn-on rows. With 0.3 pF more from ptie to iovdd, a probe of the extracted rota_out2_dfg with MK2 kept an ndlow overdrive of 0.262 V at tt and 0.289 V at ss, and turn-ons of 42 ns or more.
     - The pslow, ndlow, pshigh and ndhigh benches in signoff. tests/test_figures.py has overdrives just either side of 0.2 V, two peaks in both orders, and ramps just past 0.2% of their share. The ramp-family study (``make study``) checks that no inner point is worse than both ends (see below).
   * - E5
     - Continuing the kit's tap lines through ROTA cells would tie vss to iovss.
     - high
     - Withdrawn by the review. Each kit cell ties its own piece of each tap line, and our cells keep the edge keep-out.
     - None needed.
   * - E6
     - The filler's tap-line extent is wrong, and pSD at the boundary breaks pSD.c1.
     - medium
     - Withdrawn with E5.
     - None needed.
   * - E7
     - 40 more ESD runs at about 8 CPU s each put the CI budget at about 126 CPU minutes against 120.
     - medium
     - The ramp-family study runs outside CI. In the CI run of 85673fc, where ``make bench`` ran every ESD deck of signoff a second time to time it, the 12 runs at the ends of the range took 4.62 CPU minutes, 23 CPU s each, and the 8 runs of the 8.0 V ramp 1.75 minutes. That is about three times the plan's 8 s per run, so the plan's 6 CPU minutes for 44 runs would be about 17 for the full library. Each deck now runs once, in signoff, and ``.ci/run`` prints its own wall and CPU time.
     - doc/esd.rst (CI time): 21.2 CPU minutes for ``.ci/run`` of 025a88b on 8 cores, and 13.0 minutes of wall time on 2 cores. The enable arcs at 2 loads come with the characterisation.

In the CI run of b97f159 the 8.0 V ramp, an inner point at 0.80 of BV, gives rota_out2_dfg less PS overdrive at tt than both ends of the range, 0.420 V against 0.468 and 0.531 V, so the ends do not bound it there (row plan:study:ramp_family_inner, doc/esd.rst).

Found while building
--------------------

- The plan's first finger table gave an NMOS total of 30, which its own rule does not give. The sizing run (``python3 -m rota.sizing``, doc/sizing.rst) gives 1.18 mA per NMOS finger and 0.459 mA per PMOS finger at ss, so the 24 mA grade drives 23 and 58 fingers and the totals with 25% headroom are 29 and 73. template.toml and the plan now hold 29 and 73.
- On the same bench the kit's sg13g2_IOPadOut4mA sinks 1.02 mA at VOL 0.4 V and sources 1.23 mA at VOH 2.4 V at ss, because the kit names its grades by the current at the opposite rail (doc/sizing.rst).
- The QA deck fails the kit's sg13g2_IOPadOut4mA on nmos_outer_ring. The ntap ring round its NMOS clamp carries only the guard label of sg13g2_DCNDiode and has no Via1, so inside the cell it reaches no iovdd label (doc/qa.rst). Our cells tie that ring to iovdd on both sides of the pad bus (D1).
