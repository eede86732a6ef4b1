Pre-driver timing
=================

Every grade shares one pre-driver, and only the last stage of each buffer chain is sized per grade.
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
   * - ngate chain
     - NB1 1.9/3.7, NB2 7.3/14.55, NB3 per grade (4.2/8.4 at 2 mA)
     - lsb
     - ngate
   * - pgate chain
     - PB1 4.5/9, PB2 17.6/35, PB3 per grade (7.6/15.2 at 2 mA)
     - lsb
     - pgate

- Both chains take lsb and have three stages, so ngate and pgate switch together and both pad edges wait on the same node.
- The pad rises when c2p pulls lsa down through MNLA and MPLB then lifts lsb. The pad falls when c2pb pulls lsb down through MNLB against MPLB.
- MNLB sees at most 1.08 V of gate drive at ss, against the full IOVDD on MPLB, so the lsb side is a ratio of about 9 to 1 in width. The lsa side only has to hold MPLB's gate, so MPLA stays small.
- The first drawn shifter took both chains from lsa, whose rise came through a 0.5/1 um load. That edge set the fall delay.
- NB1, NB2, PB1 and PB2 are sized for rota_out24, whose last stages drive 23 NMOS and 58 PMOS fingers, at a fan-out of 3.9 counted back from those fingers plus 10 um2 of gate wiring. The last stage drives its own grade's fingers at the same fan-out. template.toml [predriver] holds the values, and rota/netlist.py computes the chain.
- The wiring allowance stands for the 45 to 48 fF that the first drawn pair carried on ngate and pgate, at the 4.66 fF/um2 of hv gate that the run measures on one output finger.

The run
-------

``python3 -m rota.timing`` (``make timing``, also run by ``make test``) simulates, at tt and ss, with 1 pF on the pad:

- the schematic of rota_out2_dfg, rota_out2_gc and rota_out24, written from rota/netlist.py with the wiring allowance on ngate and pgate and the shifter's loads fed through their own 0 V source,
- the netlists that ``signoff extract`` writes for rota_out2_dfg and rota_out2_gc,
- sg13g2_IOPadOut4mA from the kit's sg13g2_io.spi on the same bench,
- a sweep of MNLB and MPLB on the rota_out2_dfg schematic.

It then runs the extracted rota_out2_dfg at 10 pF and its drive current over the half swing, both at tt.
It writes build/timing/report.txt and fails when an extracted cell or the rota_out24 schematic misses the delay target at tt, when lsa or lsb ends either half more than 10% of IOVDD from its rail at either corner, when a stage drives a fan-out over 4, or when the 10 pF check below is off by more than 10%.
Every ngspice run has its own folder under build/timing, one thread, and the kit's .spiceinit.

Results
-------

Figures from ``python3 -m rota.timing`` on the layout and CDL of the commit that added this note. The run inside .ci/run on a clean clone of that commit printed the same figures.
The extracted rota_out2_dfg row and the 10 pF check below come from the run inside .ci/run on a clean clone of 85673fc, which added MK2 to its tie network (doc/esd.rst). The other rows did not change in that run.

.. list-table:: c2p to pad delay with 1 pF, ns
   :header-rows: 1

   * - cell and view
     - tt rise
     - tt fall
     - ss rise
     - ss fall
   * - rota_out2_dfg, extracted
     - 1.087
     - 1.035
     - 1.755
     - 1.786
   * - rota_out2_gc, extracted
     - 1.041
     - 1.007
     - 1.662
     - 1.735
   * - rota_out2_dfg and rota_out2_gc, schematic
     - 1.006
     - 1.046
     - 1.591
     - 1.811
   * - rota_out24, schematic
     - 0.863
     - 0.964
     - 1.331
     - 1.602
   * - sg13g2_IOPadOut4mA, kit netlist
     - 1.345
     - 1.108
     - 2.345
     - not measured

- The target holds at tt with 9% to spare on the slower edge of rota_out2_dfg, and its edges lie 5% apart.
- lsa and lsb end every half within 1 mV of their rails, at both corners, in every run of ours above.
- The shifter draws 2.4 pA from IOVDD with c2p high and 1.1 pA with c2p low at tt, and 221 pA and 121 pA at ss (schematic, through its own source).
- Every stage's fan-out lies between 3.87 and 3.91, apart from the stage before the last of the 2 mA cells (0.43 and 0.58), which drives a last stage sized for fewer fingers.

The first drawn pair, run through the same bench from its extracted netlists (``python3 -m rota.timing --extracted`` on a folder holding them), rose in 1.012 ns and fell in 2.394 ns at tt, and in 1.702 and 3.889 ns at ss (rota_out2_dfg). rota_out2_gc gave 1.003 and 2.365 ns at tt and 1.680 and 3.841 ns at ss.

.. list-table:: Sweep of the lsb side, rota_out2_dfg schematic, ns
   :header-rows: 1

   * - MNLB / MPLB um
     - tt rise
     - tt fall
     - ss rise
     - ss fall
   * - 30 / 3
     - 1.060
     - 0.996
     - 1.666
     - 1.701
   * - 30 / 4.5
     - 0.986
     - 1.094
     - 1.556
     - 2.094
   * - 30 / 6
     - 0.953
     - 1.291
     - 1.510
     - 3.144
   * - 40 / 3
     - 1.088
     - 0.989
     - 1.714
     - 1.628
   * - 40 / 4.5
     - 1.006
     - 1.046
     - 1.591
     - 1.811
   * - 40 / 6
     - 0.968
     - 1.136
     - 1.537
     - 2.186
   * - 50 / 3
     - 1.115
     - 1.002
     - 1.760
     - 1.621
   * - 50 / 4.5
     - 1.024
     - 1.046
     - 1.623
     - 1.741
   * - 50 / 6
     - 0.982
     - 1.106
     - 1.563
     - 1.940

- Every point of the sweep flips at both corners. A stronger load speeds the rise and slows the fall, most of all at ss.
- 40 / 4.5 balances the edges at tt. 30 / 3 is smaller and nearly as balanced in the schematic. We built and extracted both while the chains were still at a fan-out of 4.0, and ran them through this module's decks. The extracted rota_out2_dfg then rose in 1.126 ns at tt with 30 / 3 against 1.066 ns with 40 / 4.5, so we kept 40 / 4.5 for the margin under 1.2 ns.
- tests/test_timing.py runs an 8 um load on a 6 um pull-down at ss, where the shifter never flips and the run fails on its fall measure.

Check at 10 pF
--------------

The extracted rota_out2_dfg takes 3.168 ns to rise and 2.707 ns to fall with 10 pF.
Over the half swing the pad sources 7.143 mA on average with c2p high and sinks 8.901 mA with c2p low.
The 1 pF run already holds the pre-driver and the pad's own capacitance, so the 9 pF added should cost 9 pF times 1.65 V over the mean current.

.. list-table::
   :header-rows: 1

   * - edge
     - 10 pF less 1 pF, ns
     - 9 pF x 1.65 V / mean current, ns
   * - rise
     - 2.081
     - 2.079
   * - fall
     - 1.672
     - 1.668

The two agree within 0.3%, and the rise and fall estimates differ by 25%, so a swapped edge or a factor of 2 shows.

Special cases
-------------

- sg13g2_IOPadOut4mA does not finish a transient in ngspice 45 with the default tolerances. Its antenna diode on ngate (dantenna in the kit's Clamp_N2N2D) stops the run with "timestep too small" about 1.5 ns after the pad rises. With ``.option chgtol=1e-12 trtol=1`` and a 1 ns step ceiling the tt run finishes and its rise moves by 0.6% against the rise measured before the stop. The ss run still stops after the rise, so its fall is not measured. We ran other settings outside the repository. The only ones that finish at ss (trtol of 40 or 50) move the kit's rise by 6 to 10%, and across the settings that finish at tt the kit's fall ranges from 1.098 to 1.240 ns. The run applies the two options to the kit's deck only.
- At tt the extracted rota_out2_dfg draws 1.6 to 3.1 nA from IOVDD in the last 2 ns of each half, where rota_out2_gc draws 13 to 63 pA. We have not traced the difference. It is not the shifter, which draws picoamperes in both.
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

Figures from ``python3 -m rota.bench.energy --out build/energy --workers 3`` on 5fab23d, with the netlists that ``make build/extracted/rota_out2_dfg.spice build/extracted/rota_out2_gc.spice`` extracted at that commit. 5fab23d changes no layout, CDL, grade or template against 3f40f20, so these are the cells before the pre-driver is resized. The run passed every check. It took 28 s of wall time and 78 CPU s with 3 workers on a shared 8-core machine, for 16 ngspice runs.

.. list-table:: Energy per cycle at 10 MHz, pJ
   :header-rows: 1

   * - cell
     - IOVDD, 0 pF
     - vdd, 0 pF
     - IOVDD, 10 pF
     - vdd, 10 pF
   * - rota_out2_dfg, extracted
     - 21.12
     - 0.1589
     - 130.0
     - 0.1596
   * - rota_out2_gc, extracted
     - 20.60
     - 0.1611
     - 129.5
     - 0.1606
   * - sg13g2_IOPadOut4mA, kit netlist
     - 4.841
     - 0.04451
     - 112.9
     - 0.05175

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
     - 54.65 (54.50)
     - 39.92 (39.73)
   * - rota_out2_gc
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
     - 21.12
     - 11.62
     - 9.495
   * - rota_out2_gc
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
     - 130.0
     - 130.02
     - 0.99985
   * - rota_out2_gc
     - 129.5
     - 129.50
     - 1.00024

- Our cells draw 4.4 times the kit's no-load IOVDD energy. The pad's share alone is 2.4 times the kit's whole figure, and our pad capacitance is 7.3 (high) and 7.8 (low) times the kit's.
- The rest, 9.5 and 9.0 pJ, holds the chains that E3 sizes per grade.
- Both cells have the same output array and the same pad capacitance. rota_out2_dfg draws 0.52 pJ more than rota_out2_gc, all of it in the rest, and rota_out2_gc's c2p carries 4.1 fF more in both states. We have not traced either difference.
- The vdd energy moves by 0.4% (rota_out2_dfg) and 0.3% (rota_out2_gc) between 0 and 10 pF. The step measure lies within 0.5% of AC for every capacitance, and each energy matches ngspice's integral to 5 digits.
- The kit's cell finished all four runs. Its 10 pF IOVDD energy lies 0.7% under its no-load figure plus 108.9 pJ, and its vdd energy rises by 16% with the load. Neither is judged.
- A run of the same stimulus on rota_out2_dfg outside the repository, at a 5 ps step ceiling, gave 21.07 pJ at no load, 0.2% under the 50 ps figure, for about eight times the CPU time. The design review's 20.9 pJ came from a probe whose settings we do not have.

Not run here: the ss corner, any grade other than 2 mA, a step measure of the kit's cell, ``make energy`` itself (which uses every core) and ``make test``. tests/test_energy.py judges each check just past its tolerance and runs the three decks on a stand-in cell of 1 pF on pad and 20 fF on c2p, against the hand values.
