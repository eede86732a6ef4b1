# ROTA

ROTA is a library of drive-graded 3.3 V output pad cells for IHP SG13G2, meant as drop-in replacements for the kit's sg13g2_IOPadOut* cells.
Every output cell has the same 80 x 180 um footprint and the same array of output fingers.
The grade is set only by how many fingers the pre-driver drives, and the undriven fingers reach their rail through a small tie transistor.
In the dfg cells the gate of that tie transistor charges through a long-channel MOS resistor onto a MOS capacitor, so the undriven fingers float and conduct during an ESD event.
The gc cells tie it straight to the opposite rail.

| cell | grade | undriven fingers tied by | state |
| --- | --- | --- | --- |
| rota_out2_dfg | 2 mA | dfg network, with MK2 on the PMOS side | drawn, DRC, LVS and QA deck clean, ESD benches at 8.0 V and at both ends of the ramp range, tri-state and drive benches met |
| rota_out2_gc | 2 mA | gc tie | drawn, DRC, LVS and QA deck clean, ESD benches at 8.0 V and at the high end of the ramp range, tri-state and drive benches met |
| rota_fill | 80 um spacer | no fingers | drawn, DRC, LVS and LEF clean, rails bench met (doc/spacers.rst) |
| rota_corner | corner | no fingers | drawn, DRC, LVS and LEF clean, rails bench met (doc/spacers.rst) |
| rota_ring_sample | abutment sample with the kit's supply pads and sg13g2_IOPadIn | not a library cell | DRC clean, rails one net each in metal. signoff cannot extract it (signoff/pending) |

The drawn pair follows the plan's layout rules for guard-ring ties, drain ballast, drain-line width, LEF obstructions and the c2p pin, and its pre-driver timing target (doc/predriver.rst).
Its ESD-mode, tri-state and drive figures stand beside the kit's sg13g2_IOPadOut4mA in doc/esd.rst.
The rest of the plan, and every figure not met yet, stand in signoff/pending.

## Commands

On a fresh machine, from the repository's root:

| command | what it does |
| --- | --- |
| `make` | builds every cell from source (layout, CDL, LEF), extracts and characterises it, writes the Liberty, Verilog and datasheet views, and runs the pre-driver timing run, the energy run and the bench run |
| `make test` | runs the tests, rebuilds both cells, the bench decks and the views from source, runs `signoff run signoff/rota.toml`, then the QA deck, the timing run, the energy run and the bench run |

`python3 -m rota.char.characterise --out build/char` runs ngspice on both extracted cells at tt and ss over the 3 by 4 grid of the plan and writes build/char/CORNER.json, and `python3 -m rota.char.liberty --out build/lib build/char` writes the two libraries that lib/ holds (doc/characterisation.rst). The characteriser fails on a missing netlist, a failed run, a measure that does not fire, a garbled value, a pad that does not settle, or a delay table that is negative or does not grow with the load.
`make timing` runs `python3 -m rota.bench.timing`, which simulates the schematic and the extracted cells at tt and ss beside sg13g2_IOPadOut4mA, writes build/timing/report.txt, and fails when the delay target or a shifter flip is missed.
`make energy` runs `python3 -m rota.bench.energy`, which drives c2p of the extracted cells and of the kit's sg13g2_IOPadOut4mA with a 10 MHz square wave at tt, with 0 and 10 pF on the pad, and measures the energy per cycle from IOVDD and vdd and the pad and c2p capacitance. It writes build/energy/report.txt, and fails when an extracted netlist is missing, when a run of our cells fails or prints a garbled measure, or when a check of doc/predriver.rst is missed.
`make bench` runs `python3 -m rota.bench.beside`, which puts the kit's sg13g2_IOPadOut4mA through the tri-state and drive decks and runs the models deck. It reads the ESD, tri-state and drive runs that signoff's spec check left in build/signoff/rota/spec, so each signoff deck runs once, and cross-checks them as doc/esd.rst says. It writes build/bench/report.txt, and fails when a cross-check is missed or a run of signoff is missing. Where no signoff run has left a report, it first runs `signoff run signoff/rota.toml --only spec`.
`make doc` draws the PS-mode gate of both 2 mA cells from signoff's runs into build/doc/esd_ps_ntie.png.
`make study` runs the ramp-family study (`python3 -m rota.study.ramp_family`), 60 ESD runs of rota_out2_dfg over the ramp range of the plan, outside CI. It writes build/study/ramp_family/table.rst and fails when a run fails or an inner point of the range is worse than both ends (doc/esd.rst).
`make qa` runs our QA deck, qa/rota_qa.drc, on every output cell. It fails when an output finger's gate sits on a rail or carries a body tap, when diffusion with no gate joins two nets, or when an output array lacks its double guard ring or a ring is not tied along its whole length (doc/qa.rst). It then runs `python3 -m rota.sample --rails build/gds/rota_ring_sample.gds`, which fails unless each of vss, vdd, iovss and iovdd is one net in metal across the abutted sample and no two are joined.
`make ring` places a pad ring of both cells among the kit's four supply pads, with rota_corner at the corners and rota_fill in the gaps, with OpenROAD's pad commands (flow/ring.tcl) and checks the placed DEF, build/ring/ring.def, site by site (doc/ring.rst). It fails when an instance is off its site or its side's orientation, when two overlap, when a side has a gap, when a planned pad is missing, when a kit pad touches another kit cell, or when a rail is not one net around the ring.
`make cell CELL=rota_out2_dfg` rebuilds one cell's layout, schematic and extraction.
`make views` copies the rebuilt CDL, LEF, bench decks, Liberty, Verilog and datasheet over the committed ones after a change. signoff's rebuilt check fails while a committed view differs from the rebuilt one.
`python3 -m rota.arrays build/gds/*.gds` prints each cell's guard-ring ties, contact-to-gate spacings, drain-line widths and the cuts of every output strip and drain line. It fails below the limits in template.toml, below the full Cont and Via1 columns that the kit's cut rules fit (read from the kit's DRC rule file), and on a drain line that is open over its strip or cut off from the pad.
`python3 -m rota.char.verilog --out verilog/rota.v lib/rota_tt_1p2V_3p3V_25C.lib` writes the Verilog view, one module per cell of the tt Liberty, with each cell's cell_rise and cell_fall at 0.5 ns and 10 pF as its specify delays. Simulators apply them only where asked (`iverilog -gspecify`).
`python3 -m rota.char.datasheet --out doc/datasheet.rst lib/rota_tt_1p2V_3p3V_25C.lib lib/rota_ss_1p08V_3p0V_125C.lib` writes the datasheet from the Liberty files, cells.toml and lef/rota.lef. It fails when the views disagree on a cell, its size or its drive current.

`.ci/run` prints its wall time and CPU time at its end. On a clean clone of 013fabd it took 23.2 minutes under `taskset -c 0,1` on 2 cores, with 41.8 CPU minutes. CPU time varies by up to a third between runs of the same code (doc/esd.rst).

## Tools

The project needs the machine's KLayout, Magic, Netgen, ngspice, Icarus Verilog (iverilog and vvp, for the tests of the Verilog view), OpenROAD with the ihp-sg13g2 platform of OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow, for the ring placement), Python 3.11 and the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk).
The Python packages it imports (pytest, KLayout's klayout module, and matplotlib for `make doc`) are pinned in requirements.txt, which .ci/run installs.
It also needs `signoff`, the sign-off command, which runs the kit's DRC and LVS, extraction, the LEF and view checks, the specification rows, our bench decks and the planted faults, two of which our QA deck must catch.
Only a run whose last line is SIGNOFF PASS is signed off.
While rows stand in signoff/pending the last line reads SIGNOFF OPEN, which is not a sign-off.
A row whose reason starts with 'tool:' would be one that signoff cannot judge as the specification writes it, naming the check of ours that stands in. signoff/pending holds none now, since signoff judges every locked ESD row of the pair.

Every ngspice run sets PDK=ihp-sg13g2, because the machine's default PDK names another kit, and uses the kit's .spiceinit with one thread.

## Repository

| path | contents |
| --- | --- |
| template.toml, cells.toml | template and grade table |
| rota/ | kit LEF reader, sizing run, netlist and LEF writers, output array and guard-ring measure, ngspice runner, ring plan and its check, DEF reader, ring sample placement, schematic and rail check |
| rota/bench/ | bench deck writer, waveform measures, the figures that signoff's benches print, the pre-driver timing run, the bench run beside the kit, and the energy run |
| rota/study/ | studies whose results go into doc/, the ramp-family and supply-order studies |
| rota/char/ | characteriser, Liberty writer and reader, Verilog and datasheet writers |
| benches/ | ngspice decks of the signoff benches, written by rota/bench/decks.py |
| flow/ | ring.tcl, the OpenROAD script of the ring placement, run with `RING_RUN` naming a folder that `python3 -m rota.ring plan` wrote |
| qa/ | the QA deck, a KLayout Ruby deck run as `klayout -b -r qa/rota_qa.drc -rd input=GDS -rd report=FILE` |
| layout/ | KLayout Ruby macros, run as `klayout -b -r layout/rota.rb -rd cell=NAME -rd out=build/gds/NAME.gds` |
| cdl/, lef/, lib/ | committed views, each generated and saying so |
| signoff/ | rota.toml, the locked limits copy rota.limits.toml, and pending |
| doc/ | design review table, output finger sizing, pre-driver timing, characterisation, the QA deck, the ring placement and the ESD, tri-state and drive benches, with the kit's cells beside ours |
| tests/ | pytest; tests/cases for inputs we write, tests/fixtures for copies of kit files, tests/faults for planted faults |
| .ci/run | installs what CI uses, prints the open items and runs `make test` |
