QA deck
=======

The ESD benefit of the dfg cells rests on two layout properties that LVS does not guard.
No undriven finger gate may reach a rail except through a device, and each output array needs its double guard ring.
qa/rota_qa.drc, a KLayout Ruby deck of ours, checks both on the drawn layout.

Running it
----------

::

   klayout -b -r qa/rota_qa.drc -rd input=build/gds/rota_out2_dfg.gds -rd report=build/qa/rota_out2_dfg.lyrdb

- ``make qa`` runs it on every output cell, and ``make test`` runs ``make qa`` after signoff.
- ``-rd cell=NAME`` picks a cell from a library GDS, as for the kit's cells below.
- The deck prints one line per failure, naming the rule, the cell and the place in um, and ends with ``rota_qa: PASS CELL`` or ``rota_qa: FAIL CELL``. It exits with 1 on any failure.
- The report is a KLayout marker database with one category per rule, which the marker browser opens.

How it works
------------

- It derives nactiv, pactiv, the gates, source and drain, ntap and ptap from Activ, pSD, NWell, GatPoly and ThickGateOx as the kit's LVS deck does, and extracts sg13_lv_nmos, sg13_hv_nmos, sg13_lv_pmos and sg13_hv_pmos.
- Nets join through Cont, Metal1 to TopMetal2 and their vias, and take their names from the text on each metal's label layer.
- Taps join their metal only, and the devices have no bulk terminal. So a ring takes the net of its own straps, and the substrate does not join iovss to vss.
- An output array is an Activ shape whose source or drain lies on the pad net. An NMOS array is outside NWell and a PMOS array inside it.
- A ring is closed when its tap diffusion, taken as one merged polygon, has a hole. A cut of one grid step leaves no hole.

.. list-table::
   :header-rows: 1

   * - rule
     - fails when
   * - gate_on_rail
     - a MOS with source or drain on pad has its gate on iovss, iovdd, vss or vdd
   * - nmos_inner_ring
     - an NMOS array lies in the hole of no ptap ring on iovss
   * - nmos_outer_ring
     - no such ptap ring lies in the hole of an ntap ring on iovdd
   * - pmos_inner_ring
     - a PMOS array lies in the hole of no ntap ring on iovdd
   * - pmos_outer_ring
     - no such ntap ring lies in the hole of a ptap ring on iovss
   * - output_array
     - no NMOS array or no PMOS array is found
   * - pad_label
     - no net carries the pad label
   * - input
     - the input or report is not given, the file is missing or unreadable, or no single cell is picked

Results
-------

The figures come from the CI run of ``.ci/run`` on a clean clone of b28136f, our cells' from its ``make qa`` and the kit's from tests/test_qa.py, which asserts them.

.. list-table::
   :header-rows: 1

   * - cell
     - fingers on pad by gate net
     - NMOS array
     - PMOS array
     - result
   * - rota_out2_dfg
     - 2 ngate, 27 ntie, 5 pgate, 68 ptie
     - in ptap on iovss, in ntap on iovdd
     - both rows in ntap on iovdd, in ptap on iovss
     - pass
   * - rota_out2_gc
     - 2 ngate, 27 ntie, 5 pgate, 68 ptie
     - in ptap on iovss, in ntap on iovdd
     - both rows in ntap on iovdd, in ptap on iovss
     - pass
   * - sg13g2_IOPadOut4mA
     - 2 ngate, 4 pgate
     - in ptap on iovss, the ntap ring reaches no iovdd label
     - both rows in ntap on iovdd, in ptap on iovss
     - fails nmos_outer_ring

- The finger counts of our cells equal the multiplicities of MNDRV, MNOFF, MPDRV and MPOFF in their CDL, which tests/test_qa.py checks on both cells as a second reading.
- In the kit's cell the outer ntap ring of the NMOS clamp merges with the guard ring of sg13g2_DCNDiode, which carries only the label guard. It runs in Metal1 to both cell edges and has no Via1, so inside the cell it reaches no iovdd label. The kit's own LVS extraction of the cell (run_lvs.py with --net_only) drops that net, since no device uses it. In a pad ring it may meet iovdd through its neighbours, which a deck judging one cell cannot see.

Tests and faults
----------------

tests/cases/qa_cells.py writes a small output stage at test time, two hv fingers per array each in two rings, and changes one thing per case.

.. list-table::
   :header-rows: 1

   * - case
     - expected
   * - clean stage, and gates on ngate and pgate
     - pass
   * - NMOS gate joined to its iovss source strip, PMOS gate to its iovdd strip
     - gate_on_rail
   * - NMOS gate labelled iovss, iovdd, vss and vdd in turn
     - gate_on_rail
   * - each of the four rings cut by 0.005 um, one grid step
     - that ring's rule
   * - each of the four rings with a cut of 0
     - pass
   * - NMOS rings swapped, PMOS rings swapped, two ptap rings round the NMOS array
     - the outer ring's rule
   * - missing file, text file, no input, no report, two top cells, a cell name not in the file
     - input
   * - pad unlabelled
     - pad_label
   * - no gates
     - output_array, twice
   * - drawn rota_out2_dfg with a 2 um cut in the NMOS inner ring
     - nmos_inner_ring
   * - drawn rota_out2_dfg without the Activ and Cont of the PMOS outer ring
     - pmos_outer_ring, once per PMOS row

The planted faults gate_to_iovss and ring_deleted change layout/rota.rb for rota_out2_dfg alone, and the first changes its CDL to match.
signoff's faults check rebuilds that cell's GDS in a copy and runs the deck, which must pass on the clean copy and fail with the patch. In the CI run of b28136f it caught both, with the messages the entries name.
With each patch applied, ``signoff run --only drc,lvs`` in a scratch clone of 04caef0 passed both checks, so only the deck catches them.

What it does not see
--------------------

- Nets are known by their labels. A ring labelled iovss that never reaches the iovss rail would pass, where our cells label only the rails and the pins.
- A ring is judged on its tap diffusion. A ring whose Metal1 or contacts are cut but whose Activ is whole passes. rota/arrays.py counts the ring ties.
- Only a MOS with its source or drain on the pad net is judged. A finger reaching the pad through a resistor would not be.
