Characterisation
================

The Liberty views of rota_out2_dfg and rota_out2_gc come from ngspice runs of the netlists that ``signoff extract`` writes (build/extracted/CELL.spice), at the tt and ss corners of signoff/rota.limits.toml, with the corner's sections of cornerMOShv.lib and cornerMOSlv.lib and the kit's .spiceinit.

.. list-table:: Commands
   :header-rows: 1

   * - command
     - writes
   * - ``python3 -m rota.char.characterise --out build/char [--workers N]``
     - one run folder per ngspice run, build/char/tt.json, build/char/ss.json and build/char/report.txt
   * - ``python3 -m rota.char.liberty --out build/lib build/char``
     - build/lib/rota_tt_1p2V_3p3V_25C.lib and build/lib/rota_ss_1p08V_3p0V_125C.lib, which lib/ holds as committed copies

The runs share ``nproc`` workers unless ``--workers`` says otherwise, each with one thread and a fixed seed.

Method
------

- Every grid point is one transient. c2p is a straight ramp whose 10% to 90% time is the table's input transition, so its full swing takes the transition over 0.8. It rises at 2 ns and falls at 122 ns, and the run stops at 242 ns.
- The grid is input transition 0.05, 0.5 and 2.0 ns by load 1, 3, 10 and 30 pF, as the plan's budget allows.
- Delay runs from 50% of vdd on c2p to 50% of vddio on pad, and transition from 10% to 90% of vddio, both read from the run's own waveform with the crossings interpolated. ngspice's meas reads the same figures in the same run, and the two must agree within 1%.
- Each half must leave the pad within 1e-4 of vddio from its rail. At ss with 30 pF and a 2.0 ns input the rising pad came that close about 77 ns after c2p began to rise, in a probe run with a 1 ns ceiling.
- Internal energy of an edge is the energy drawn from a supply over its half, less the leakage of the state it leaves the cell in, times the half's length, and less C_load times vddio squared on the rising edge from iovdd. Rise plus fall is what signoff's arcs check compares.
- Pin capacitance is the charge into c2p over each half, over vdd. Liberty takes it at 0.5 ns and 10 pF, with the pad loaded. It moves by less than 0.1% over the grid.
- Leakage comes from two operating points, c2p low and c2p high, because the dfg hold network settles for longer than a transient runs. The pad must sit within 1e-4 of vddio from its rail in each.
- drive_current is the grade in cells.toml.

The run fails on a missing netlist, a failed ngspice run, a measure that does not fire, a garbled value, a delay or transition that is not positive, a pad that does not settle, leakage that is not drawn from its supply, an entry of a delay or transition table that does not exceed its lighter neighbour, and a figure more than 1% off ngspice's own reading. A run with a problem leaves no CORNER.json.

Solver settings
---------------

We run the trapezoidal rule with reltol 1e-5, trtol 1 and a 1 ns step ceiling.
The trapezoidal rule conserves charge step by step, so the supply charge summed with the same rule over the run's points is exact even where the currents ring at long steps.
Gear integration kept the delays within 0.2% but lost a third of the stand-in cell's 5.4 pJ at 30 pF, because its charge is not the trapezoidal sum of its currents.
On rota_out2_dfg these settings keep delays and transitions within 0.1% of trapezoidal runs with a 10 or 20 ps ceiling (tt at 1 pF and 0.05 ns, tt at 30 pF and 0.5 ns, ss at 30 pF and 2.0 ns), at a seventh to a twentieth of the CPU time.
The trapezoidal run with a 10 ps ceiling at tt and 30 pF stopped with a time step too small at the 122 ns corner of the c2p ramp, so that reference has a 20 ps ceiling.

Results
-------

Figures from ``python3 -m rota.char.characterise --out build/char --workers 4``, with the characteriser committed beside this note, on the extracted netlists of the layout and CDL of 47e6d4c.

.. list-table:: Tables at 0.5 ns and 10 pF, ns and pJ
   :header-rows: 1

   * - figure
     - rota_out2_dfg tt
     - rota_out2_gc tt
     - rota_out2_dfg ss
     - rota_out2_gc ss
   * - cell_rise
     - 3.403
     - 3.351
     - 5.223
     - 5.130
   * - rise_transition
     - 5.293
     - 5.293
     - 8.208
     - 8.205
   * - cell_fall
     - 2.816
     - 2.797
     - 4.430
     - 4.393
   * - fall_transition
     - 3.959
     - 3.959
     - 6.242
     - 6.241
   * - iovdd rise_power
     - 8.337
     - 8.258
     - 6.940
     - 6.873
   * - iovdd fall_power
     - 9.755
     - 9.601
     - 8.444
     - 8.319
   * - vdd rise_power
     - -0.0056
     - -0.0066
     - -0.0045
     - -0.0051
   * - vdd fall_power
     - 0.166
     - 0.171
     - 0.127
     - 0.130

.. list-table:: Pin capacitance and leakage
   :header-rows: 1

   * - figure
     - rota_out2_dfg tt
     - rota_out2_gc tt
     - rota_out2_dfg ss
     - rota_out2_gc ss
   * - c2p rise / fall capacitance, fF
     - 58.80 / 58.79
     - 65.61 / 65.60
     - 56.66 / 56.66
     - 63.47 / 63.47
   * - iovdd leakage, c2p low / high, pW
     - 194.5 / 33.5
     - 194.5 / 33.5
     - 30727 / 4762
     - 30727 / 4762
   * - vdd leakage, c2p low / high, pW
     - 225.9 / 228.8
     - 225.9 / 228.8
     - 865.8 / 2386
     - 865.8 / 2386

- The iovdd energies change by less than 0.6% along a row, from 1 to 30 pF, so the load's CV2 comes off cleanly.
- The vdd energy of a rising edge is slightly negative at 0.05 and 0.5 ns, as in the kit's own tables.
- The run took 52 ngspice runs, 172.3 CPU s at tt and 157.4 CPU s at ss, and 86 s of wall time on 4 workers of this 8-core machine. An earlier run of the same decks took 160.5 and 146.5 CPU s and 80 s, and wrote the same libraries.

Cross-check with the timing run
-------------------------------

``python3 -m rota.bench.timing --out build/timing --workers 4`` on the same netlists gave the extracted delays at 1 pF (tt and ss) and 10 pF (tt, rota_out2_dfg) for a c2p pulse with 0.1 ns edges, 0.08 ns from 10% to 90%.
The tables read at 0.08 ns, interpolated between the 0.05 and 0.5 ns rows, agree within 0.11%, and our own deck run at 0.08 ns agrees within 0.04%.

.. list-table:: Delay at 0.08 ns, ns
   :header-rows: 1

   * - cell, corner and load
     - edge
     - timing run
     - table
     - our deck
   * - rota_out2_dfg, tt, 1 pF
     - rise / fall
     - 1.138 / 1.028
     - 1.1387 / 1.0282
     - 1.1379 / 1.0283
   * - rota_out2_gc, tt, 1 pF
     - rise / fall
     - 1.085 / 1.007
     - 1.0862 / 1.0065
     - 1.0855 / 1.0066
   * - rota_out2_dfg, ss, 1 pF
     - rise / fall
     - 1.835 / 1.730
     - 1.8357 / 1.7314
     - 1.8348 / 1.7298
   * - rota_out2_gc, ss, 1 pF
     - rise / fall
     - 1.738 / 1.691
     - 1.7395 / 1.6928
     - 1.7386 / 1.6913
   * - rota_out2_dfg, tt, 10 pF
     - rise / fall
     - 3.221 / 2.698
     - 3.2230 / 2.6982
     - 3.2222 / 2.6982

The timing run's IOVDD energy per cycle at 1 pF (28.95 pJ for rota_out2_dfg at tt, 24.43 pJ at ss) equals our rise plus fall energy at 0.05 ns and 1 pF plus 1 pF times vddio squared within 0.06%, for both cells at both corners.

Tests
-----

tests/test_char.py runs no extracted netlist.
Synthetic waveforms give a crossing just past and just short of each level, both edge orders, a pad ahead of c2p and a pad short of its rail.
tests/cases/rc_stub.sp stands in for a cell: its pad charges through 101 Ohm and discharges through 201 Ohm onto 0.5 pF and the load, and its c2p carries 20 fF.
Its whole grid at tt must give R C ln 2 and R C ln 9 within 1% at every point, 0.5 pF times vddio squared on the rising edge from iovdd and nothing else, 20 fF on c2p, and the vdd leakage of its 12 kOhm.
The Liberty tests check every group of both cells in the writer's output and in lib/, and read each library with Yosys and OpenSTA, which must print nothing.

Sign-off
--------

``signoff run signoff/rota.toml`` (``make signoff``) reads lib/ at each corner, with verilog/rota.v and pad levels of 10% and 90% of vddio, and simulates again.
In the CI run on a clean clone of 5a86c18, which committed these views, its liberty check passed 30 of 30 items, logic 9 of 9 and arcs 32 of 32, and rebuilt found lib/, verilog/rota.v and doc/datasheet.rst equal to the rebuilt ones.

- The arcs check measures the pad against vddio, so the Liberty thresholds serve a pad cell as they stand and no 'tool:' row is needed.
- Its delays and slews agree with our tables within 0.5%, its c2p capacitance within 0.1%, and its rise plus fall energy within 0.1%.
- Its leakage agrees within 0.3% at ss in both states and at tt with c2p low. At tt with c2p high it counts 385.7 pW from all sources against our 262.3 pW from iovdd and vdd, which it still passes. We have not traced the 123 pW.
- The LEF now gives pad as an OUTPUT, as the Liberty and Verilog do, because the liberty check failed every corner while the LEF kept the kit's INOUT.
