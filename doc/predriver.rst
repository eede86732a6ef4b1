Pre-driver timing
=================

Every grade shares one input inverter and level shifter, and sizes its own ngate and pgate buffer chains from the fingers it drives.
The plan asks that on the extracted cell at tt with 1 pF the pad rises and falls, from 50% of vdd on c2p to 50% of vddio on pad, within 1.2 ns each and within 25% of each other, and that the level shifter still flips on both edges at ss with vdd at 1.08 V.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - stage
     - devices, W um at L 0.45 um unless noted
     - input
     - output
   * - input inverter
     - MNIN 3 and MPIN 6, sg13_lv at L 0.13 um
     - c2p
     - c2pb
   * - shifter, lsa side
     - MNLA 12, MPLA 1
     - c2p
     - lsa
   * - shifter, lsb side
     - MNLB 40, MPLB 4.5
     - c2pb
     - lsb
   * - ngate chain, 2 mA
     - NB1 0.9/1.8, NB2 1.6/3.1, NB3 4.2/8.4
     - lsb
     - ngate
   * - pgate chain, 2 mA
     - PB1 1.1/2.2, PB2 2.5/4.9, PB3 7.6/15.2
     - lsb
     - pgate

- Both chains take lsb and have the same number of stages, so ngate and pgate switch together and both pad edges wait on the same node.
- The pad rises when c2p pulls lsa down through MNLA and MPLB then lifts lsb. The pad falls when c2pb pulls lsb down through MNLB against MPLB.
- MNLB sees at most 1.08 V of gate drive at ss, against the full IOVDD on MPLB, so the lsb side is a ratio of about 9 to 1 in width. The lsa side only has to hold MPLB's gate, so MPLA stays small.
- The first drawn shifter took both chains from lsa, whose rise came through a 0.5/1 um load. That edge set the fall delay.
- The shifter is sized once, for rota_out24, whose chains drive 23 NMOS and 58 PMOS fingers.
- Each chain has one or three stages. Its last stage drives the grade's own fingers plus 10 um2 of gate wiring at a fan-out of 3.9, and each stage before it drives the next stage plus 2.5 um2 of wiring at the same fan-out. template.toml [predriver] holds the values, cells.toml gives each cell's stage count (chain_stages), and rota/netlist.py computes the chain.
- The 10 um2 stands for the 45 to 48 fF that the first drawn pair carried on ngate and pgate, and the 2.5 um2 for the 8 to 16 fF that the extraction gave each node between stages of the first per-grade chains, both at the 4.66 fF/um2 of hv gate that the run measures on one output finger.

Until this change every stage but the last was sized for rota_out24, so the 2 mA cells switched rota_out24's first two stages (fan-out 0.43 and 0.58 in front of the last stage) on every edge for nothing.
lsb now drives 2.7 um2 of gate in the 2 mA cells, against 10.2 um2 in rota_out24's first stages.

The run
-------

``python3 -m rota.bench.timing`` (``make timing``, also run by ``make test``) simulates, at tt and ss, with 1 pF on the pad:

- the schematic of rota_out2_dfg, rota_out2_gc and rota_out24 with one and with three chain stages, written from rota/netlist.py with the wiring allowances as capacitors on lsb, on every node between stages and on ngate and pgate, and the shifter's loads fed through their own 0 V source,
- the netlists that ``signoff extract`` writes for rota_out2_dfg and rota_out2_gc,
- sg13g2_IOPadOut4mA from the kit's sg13g2_io.spi on the same bench,
- a sweep of MNLB and MPLB on the rota_out2_dfg schematic.

Each transient is one cycle of c2p (20 ns high, 20 ns low) and also integrates the charge drawn from IOVDD and vdd over it.
At tt each schematic also runs with vdd absent. IOVDD ramps to 3.3 V in 1 us with vdd and c2p at 0 V and the pad on 10 kOhm to 1.65 V, once with lsa and once with lsb steered high, as in the supply-order study (design review S1), and the run reads the IOVDD current at 1.9 us.
With both shifter inputs at 0 V the node steered low floats, couples up with the IOVDD ramp and half opens the first stage of both chains, so that current grows with the first stage.

For each cell the run takes the stage counts whose schematic meets the delay target at tt and flips at both corners. Of these it chooses the one with the least IOVDD current with vdd absent, in the worse latch state, and then the least IOVDD energy per cycle at tt. It fails when cells.toml gives a drawn cell another count.
It then runs the extracted rota_out2_dfg at 10 pF and its drive current over the half swing, both at tt.
It writes build/timing/report.txt and fails when an extracted cell misses the delay target at tt, when lsa or lsb ends either half more than 10% of IOVDD from its rail at either corner, when a stage drives a fan-out over 4, when no stage count meets the target, or when the 10 pF check below is off by more than 10%.
Every ngspice run has its own folder under build/timing, one thread, and the kit's .spiceinit.

Results
-------

Figures from ``make timing`` on the layout and CDL of bc23cd0, which sized the chains per grade. The run inside .ci/run on a clean clone of bc23cd0 printed the same figures.

.. list-table:: Stage count, schematic at tt with 1 pF
   :header-rows: 1

   * - cell and stages
     - rise ns
     - fall ns
     - IOVDD pJ per cycle
     - IOVDD mA with vdd absent, lsa high / lsb high
   * - rota_out2_dfg, 1 stage
     - 0.954
     - 0.931
     - 24.08
     - 1.249 / 0.163
   * - rota_out2_dfg, 3 stages (chosen)
     - 1.107
     - 1.119
     - 24.69
     - 0.018 / 0.163
   * - rota_out24, 1 stage
     - 1.853
     - 1.421
     - 130.9
     - 7.261 / 0.165
   * - rota_out24, 3 stages (chosen)
     - 0.918
     - 1.001
     - 106.8
     - 0.586 / 0.165

- With lsb high the pad sits at 3.28 V and sources 0.16 mA into the 10 kOhm, which is nearly all of that current. With lsa high the pad sits low and the current is the first stage's.
- rota_out2_gc gives the same figures within 1 ps, 0.01 pJ and 1 uA, and the run chooses three stages for it too.
- The timing run builds these decks with the supply-order study's own deck writer (rota/study/supply_order.py). The study itself, run on cdl/rota_out2_dfg.cdl without wiring allowances on the commit that moved it into rota/study, gives 0.059 mA from IOVDD with lsa high and 0.163 mA with lsb high, where sg13g2_IOPadOut4mA draws 0.448 and 0.161 mA.
- Every count of every cell flips at both corners.
- One stage is faster and cheaper per cycle in the 2 mA cells, because the wiring of the two extra nodes outweighs the smaller gate area in front of the last stage. Three stages cost 0.6 pJ more per cycle, but with lsa high they draw 0.018 mA with vdd absent against 1.249 mA, so the run chooses three.
- We drew the 2 mA pair with one stage before the run read the current with vdd absent. Its extracted rota_out2_dfg rose in 0.984 ns and fell in 0.878 ns at tt, and drew 17.50 pJ per cycle with no load in the energy run below.
- Before that, we drew three stages sized without the wiring between stages. The schematic gave 1.048 ns and 1.073 ns, but the extracted rota_out2_dfg rose in 1.256 ns at tt, over the target. That extraction is where the 2.5 um2 allowance comes from.

.. list-table:: c2p to pad delay with 1 pF, ns
   :header-rows: 1

   * - cell and view
     - tt rise
     - tt fall
     - ss rise
     - ss fall
   * - rota_out2_dfg, extracted
     - 1.138
     - 1.028
     - 1.835
     - 1.730
   * - rota_out2_gc, extracted
     - 1.085
     - 1.007
     - 1.738
     - 1.691
   * - rota_out2_dfg and rota_out2_gc, schematic
     - 1.107
     - 1.119
     - 1.759
     - 1.899
   * - rota_out24, schematic
     - 0.918
     - 1.001
     - 1.417
     - 1.690
   * - sg13g2_IOPadOut4mA, kit netlist
     - 1.345
     - 1.108
     - 2.345
     - not measured

- The target holds at tt with 5% to spare on the slower edge of rota_out2_dfg, and its edges lie 11% apart.
- lsa and lsb end every half within 1 mV of their rails, at both corners, in every run of ours above.
- The shifter draws 2.4 pA from IOVDD with c2p high and 1.1 pA with c2p low at tt, and 221 pA and 121 pA at ss (schematic, through its own source).
- Every stage's fan-out lies between 3.80 and 3.93, counting the wiring allowance of the node it drives.

.. list-table:: Earlier pre-drivers, extracted, same bench, ns
   :header-rows: 1

   * - pre-driver
     - cell
     - tt rise
     - tt fall
     - ss rise
     - ss fall
   * - three stages, the first two sized for rota_out24 (3f40f20)
     - rota_out2_dfg
     - 1.087
     - 1.035
     - 1.755
     - 1.786
   * - three stages, the first two sized for rota_out24 (3f40f20)
     - rota_out2_gc
     - 1.041
     - 1.007
     - 1.662
     - 1.735
   * - first drawn pair, chains from lsa
     - rota_out2_dfg
     - 1.012
     - 2.394
     - 1.702
     - 3.889
   * - first drawn pair, chains from lsa
     - rota_out2_gc
     - 1.003
     - 2.365
     - 1.680
     - 3.841

The first drawn pair ran through this bench from its extracted netlists (``python3 -m rota.bench.timing --extracted`` on a folder holding them), and the 3f40f20 rows are the figures this note gave at 3f40f20.

.. list-table:: Sweep of the lsb side, rota_out2_dfg schematic, ns
   :header-rows: 1

   * - MNLB / MPLB um
     - tt rise
     - tt fall
     - ss rise
     - ss fall
   * - 30 / 3
     - 1.142
     - 1.064
     - 1.808
     - 1.778
   * - 30 / 4.5
     - 1.087
     - 1.151
     - 1.725
     - 2.140
   * - 30 / 6
     - 1.064
     - 1.333
     - 1.692
     - 3.171
   * - 40 / 3
     - 1.170
     - 1.066
     - 1.856
     - 1.731
   * - 40 / 4.5
     - 1.107
     - 1.119
     - 1.759
     - 1.899
   * - 40 / 6
     - 1.079
     - 1.202
     - 1.719
     - 2.252
   * - 50 / 3
     - 1.198
     - 1.084
     - 1.903
     - 1.736
   * - 50 / 4.5
     - 1.126
     - 1.125
     - 1.792
     - 1.847
   * - 50 / 6
     - 1.094
     - 1.182
     - 1.745
     - 2.034

- Every point of the sweep flips at both corners. A stronger load speeds the rise and slows the fall, most of all at ss.
- 40 / 4.5 balances the edges at tt. When the chains were still sized for rota_out24 at a fan-out of 4.0, we built and extracted 30 / 3 as well, because it was smaller and nearly as balanced in the schematic. The extracted rota_out2_dfg then rose in 1.126 ns at tt with 30 / 3 against 1.066 ns with 40 / 4.5, so we kept 40 / 4.5 for the margin under 1.2 ns.
- tests/test_timing.py runs an 8 um load on a 6 um pull-down at ss, where the shifter never flips and the run fails on its fall measure.

Check at 10 pF
--------------

The extracted rota_out2_dfg takes 3.221 ns to rise and 2.698 ns to fall with 10 pF.
Over the half swing the pad sources 7.143 mA on average with c2p high and sinks 8.901 mA with c2p low.
The 1 pF run already holds the pre-driver and the pad's own capacitance, so the 9 pF added should cost 9 pF times 1.65 V over the mean current.

.. list-table::
   :header-rows: 1

   * - edge
     - 10 pF less 1 pF, ns
     - 9 pF x 1.65 V / mean current, ns
   * - rise
     - 2.084
     - 2.079
   * - fall
     - 1.670
     - 1.668

The two agree within 0.3%, and the rise and fall estimates differ by 25%, so a swapped edge or a factor of 2 shows.

Special cases
-------------

- sg13g2_IOPadOut4mA does not finish a transient in ngspice 45 with the default tolerances. Its antenna diode on ngate (dantenna in the kit's Clamp_N2N2D) stops the run with "timestep too small" about 1.5 ns after the pad rises. With ``.option chgtol=1e-12 trtol=1`` and a 1 ns step ceiling the tt run finishes and its rise moves by 0.6% against the rise measured before the stop. The ss run still stops after the rise, so its fall is not measured. We ran other settings outside the repository. The only ones that finish at ss (trtol of 40 or 50) move the kit's rise by 6 to 10%, and across the settings that finish at tt the kit's fall ranges from 1.098 to 1.240 ns. The run applies the two options to the kit's deck only.
- At tt the extracted rota_out2_dfg still moves 1.5 to 12 nA through IOVDD in the last 2 ns of each half (into the cell with c2p low, out of it with c2p high), where rota_out2_gc draws 10 to 59 pA. Both cells give the same static currents from the operating point, so this is the dfg hold network still settling, as the design review found. It is not the shifter, which draws picoamperes in both.
- The rota_out24 run carries the same 10 um2 wiring allowance as the 2 mA cells, although its ngate and pgate will run over more fingers. It is a schematic run only, because rota_out24 is not drawn.

Energy per cycle
----------------

Each cycle IOVDD charges the pad's own capacitance, the gates of the buffer chains and the shifter, and carries whatever crowbar current flows through the output fingers and the chains on the edges. vdd feeds only the input inverter. The plan asks for the no-load energy of each grade beside the kit's, split into the pad's share and the rest (design review E3).

``python3 -m rota.bench.energy`` (``make energy``, run by ``make test`` after the timing run) simulates at tt, vdd 1.2 V and vddio 3.3 V:

- the netlists that ``signoff extract`` writes for rota_out2_dfg and rota_out2_gc, and sg13g2_IOPadOut4mA from the kit's sg13g2_io.spi, which gets the timing run's two options and 1 ns step ceiling,
- c2p driven by a 10 MHz square wave with 0.1 ns edges from 5 ns, with 0 pF and with 10 pF from pad to ground, at a 50 ps step ceiling for our cells,
- the energy of a cycle as each supply's voltage times the charge it delivers from 105 to 205 ns, the second period,
- the pad and c2p capacitance with c2p and pad held by ideal sources, high (c2p at vdd, pad at vddio) or low (both at 0), from the imaginary part of the AC current at 1 MHz,
- for our cells only, a second measure of each capacitance from a transient that steps pad and then c2p by 0.1 V into the supply range. It takes the charge that flows in over 5 ns, less the driver's resistive current, over the step.

The pad's share is the mean of the held-high and held-low pad capacitance times vddio squared. This is an approximation. The drain junctions change with the pad voltage, and the mean of the two ends stands in for the charge over the whole swing. The rest is the no-load IOVDD energy less that share.

The run fails when an extracted netlist is missing, when a run of our cells fails, times out or prints a garbled or missing measure, or when a check below is missed. A run of the kit's cell that fails is written into the report as not measured and ends nothing, except for a time-out. Every ngspice run has its own folder under build/energy, one thread and the kit's .spiceinit.

.. list-table:: Checks on our cells
   :header-rows: 1

   * - check
     - tolerance
   * - IOVDD energy at 10 pF over the no-load energy plus 10 pF times vddio squared (108.9 pJ)
     - 2%
   * - vdd energy at 10 pF over the no-load vdd energy
     - 5%
   * - each energy over ngspice's own integral of the supply's voltage times its current
     - 1%
   * - each capacitance from the step over the AC value
     - 10%
   * - pad in the measured period
     - below 10% and above 90% of vddio
   * - pad's share
     - below the no-load IOVDD energy

Results
~~~~~~~

The figures after the change come from ``make energy`` on the layout and CDL of bc23cd0, and the run inside .ci/run on a clean clone of bc23cd0 printed the same figures. The figures before it come from ``python3 -m rota.bench.energy --out build/energy --workers 3`` on 5fab23d, with the netlists that ``make build/extracted/rota_out2_dfg.spice build/extracted/rota_out2_gc.spice`` extracted there. 5fab23d changes no layout, CDL, grade or template against 3f40f20. That run took 28 s of wall time and 78 CPU s with 3 workers on a shared 8-core machine, for 16 ngspice runs. Every run here passed every check.

.. list-table:: Energy per cycle at 10 MHz, pJ
   :header-rows: 1

   * - cell
     - IOVDD, 0 pF
     - vdd, 0 pF
     - IOVDD, 10 pF
     - vdd, 10 pF
   * - rota_out2_dfg, chains per grade, three stages
     - 18.08
     - 0.1573
     - 127.0
     - 0.1570
   * - rota_out2_gc, chains per grade, three stages
     - 17.80
     - 0.1628
     - 126.7
     - 0.1630
   * - rota_out2_dfg, chains per grade, one stage
     - 17.50
     - 0.1534
     - 126.4
     - 0.1536
   * - rota_out2_gc, chains per grade, one stage
     - 17.22
     - 0.1638
     - 126.1
     - 0.1645
   * - rota_out2_dfg, before (3f40f20)
     - 21.12
     - 0.1589
     - 130.0
     - 0.1596
   * - rota_out2_gc, before (3f40f20)
     - 20.60
     - 0.1611
     - 129.5
     - 0.1606
   * - sg13g2_IOPadOut4mA, kit netlist
     - 4.841
     - 0.04451
     - 112.9
     - 0.05175

The one-stage rows are the pair we drew first with one stage, run through the same bench before the timing run read the current with vdd absent.

.. list-table:: Capacitance, AC with the step measure in brackets
   :header-rows: 1

   * - cell
     - pad held high, pF
     - pad held low, pF
     - c2p at vdd, fF
     - c2p at 0, fF
   * - rota_out2_dfg
     - 1.128 (1.122)
     - 1.007 (1.010)
     - 53.82 (53.68)
     - 39.09 (38.90)
   * - rota_out2_gc
     - 1.128 (1.122)
     - 1.007 (1.010)
     - 59.03 (58.88)
     - 44.30 (44.11)
   * - rota_out2_dfg, before
     - 1.128 (1.122)
     - 1.007 (1.010)
     - 54.65 (54.50)
     - 39.92 (39.73)
   * - rota_out2_gc, before
     - 1.128 (1.122)
     - 1.007 (1.010)
     - 58.76 (58.62)
     - 44.04 (43.85)
   * - sg13g2_IOPadOut4mA
     - 0.1537
     - 0.1287
     - 29.81
     - 27.03

.. list-table:: No-load IOVDD energy split, pJ
   :header-rows: 1

   * - cell
     - no load
     - pad's share
     - pre-driver and shifter
   * - rota_out2_dfg
     - 18.08
     - 11.62
     - 6.45
   * - rota_out2_gc
     - 17.80
     - 11.62
     - 6.18
   * - rota_out2_dfg, before
     - 21.12
     - 11.62
     - 9.50
   * - rota_out2_gc, before
     - 20.60
     - 11.62
     - 8.98

.. list-table:: Check at 10 pF, IOVDD, pJ
   :header-rows: 1

   * - cell
     - 10 pF run
     - no load plus 108.9
     - ratio
   * - rota_out2_dfg
     - 127.0
     - 126.98
     - 1.00003
   * - rota_out2_gc
     - 126.7
     - 126.70
     - 1.00005
   * - rota_out2_dfg, before
     - 130.0
     - 130.02
     - 0.99985
   * - rota_out2_gc, before
     - 129.5
     - 129.50
     - 1.00024

- Sizing the chains per grade takes 3.0 pJ (dfg) and 2.8 pJ (gc) off the no-load figure, a third of what lay beside the pad's share.
- Our cells still draw 3.7 times the kit's no-load IOVDD energy. The pad's share alone is 2.4 times the kit's whole figure, because our pad carries the whole finger array, 7.3 (high) and 7.8 (low) times the kit's pad capacitance. With 10 pF the gap narrows to 12%.
- The rest still holds the crowbar current of the driven fingers and the last stages on each edge, which this change does not touch.
- Both cells have the same output array and the same pad capacitance. rota_out2_dfg draws 0.28 pJ more than rota_out2_gc, all of it in the rest, and rota_out2_gc's c2p carries about 5 fF more in both states. We have not traced either difference.
- The vdd energy moves by 0.2% (rota_out2_dfg) and 0.1% (rota_out2_gc) between 0 and 10 pF. The step measure lies within 0.5% of AC for every capacitance, and each energy matches ngspice's integral to 5 digits.
- The kit's cell finished all four runs. Its 10 pF IOVDD energy lies 0.7% under its no-load figure plus 108.9 pJ, and its vdd energy rises by 16% with the load. Neither is judged.
- A run of the same stimulus on the rota_out2_dfg of 3f40f20 outside the repository, at a 5 ps step ceiling, gave 21.07 pJ at no load, 0.2% under the 50 ps figure, for about eight times the CPU time. The design review's 20.9 pJ came from a probe whose settings we do not have.

Not run here: the ss corner, any grade other than 2 mA, and a step measure of the kit's cell. tests/test_energy.py judges each check just past its tolerance and runs the three decks on a stand-in cell of 1 pF on pad and 20 fF on c2p, against the hand values.
