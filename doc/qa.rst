QA deck
=======

The ESD benefit of the dfg cells rests on layout properties that LVS does not guard.
No undriven finger gate may reach a rail except through a device, and each output array needs its double guard ring, tied to its rail along its whole length.
qa/rota_qa.drc, a KLayout Ruby deck of ours, checks both on the drawn layout.

Running it
----------

::

   klayout -b -r qa/rota_qa.drc -rd input=build/gds/rota_out2_dfg.gds -rd report=build/qa/rota_out2_dfg.lyrdb

- ``make qa`` runs it on every output cell, and ``make test`` runs ``make qa`` after signoff.
- ``-rd cell=NAME`` picks a cell from a library GDS, as for the kit's cells below.
- The deck prints one line per failure, naming the rule, the cell and the place in um, and ends with ``rota_qa: PASS CELL`` or ``rota_qa: FAIL CELL``. It exits with 1 on any failure.
- For every ring it accepts it prints how far its widest point lies from a tying contact, as ``is tied within 0.220 um``.
- The report is a KLayout marker database with one category per rule, which the marker browser opens.

How it works
------------

- It derives nactiv, pactiv, the gates, source and drain, ntap and ptap from Activ, pSD, NWell, GatPoly and ThickGateOx as the kit's LVS deck does, and extracts sg13_lv_nmos, sg13_hv_nmos, sg13_lv_pmos and sg13_hv_pmos.
- Nets join through Cont, Metal1 to TopMetal2 and their vias, and take their names from the text on each metal's label layer.
- Gateless diffusion, n+ Activ outside NWell or p+ Activ inside it that no gate crosses, joins every contact on it, as it does in silicon. So a tie device that lost its poly joins its drain to its source.
- Taps join their metal only, and the devices have no bulk terminal. So a ring takes the net of its own straps, and the substrate does not join iovss to vss. We keep it that way because the kit's cell has a ptap line on vss, which would otherwise count as an iovss ring.
- A second extraction, the metal view, joins nets through metal, poly, source and drain only. It tells which nets a gateless diffusion joins, and which Metal1 reaches a rail without help from a tap.
- An output array is an Activ shape whose source or drain lies on the pad net. An NMOS array is outside NWell and a PMOS array inside it.
- A ring is closed when its tap diffusion, taken as one merged polygon, has a hole. A cut of one grid step leaves no hole.
- A ring is tied where a contact lies within the reach of it in x and in y, and Metal1 that reaches the ring's rail in the metal view covers that contact. A closed ring with any point beyond the reach does not count.

We set the reach, TIE_REACH in the deck, at 1 um from the widest reach of the rings the deck accepts on the three cells, given under Results.
The kit's PMOS ptap field needs the most, where its contact array leaves 1.565 um free at both cell edges.
1 um keeps every one of them with margin, and fails a ring whose contacts stop for more than twice the reach.

.. list-table::
   :header-rows: 1

   * - rule
     - fails when
   * - gate_on_rail
     - a MOS with source or drain on pad has its gate on iovss, iovdd, vss or vdd
   * - gate_on_body
     - the gate net of such a MOS, if not a rail, carries a ptap, or an ntap in an NWell that also holds a tap on a rail
   * - diffusion_short
     - a gateless diffusion has contacts on two or more nets of the metal view
   * - nmos_inner_ring
     - an NMOS array lies in the hole of no ptap ring on iovss, or in none that is tied
   * - nmos_outer_ring
     - no such ptap ring lies in the hole of an ntap ring on iovdd, or in none that is tied
   * - pmos_inner_ring
     - a PMOS array lies in the hole of no ntap ring on iovdd, or in none that is tied
   * - pmos_outer_ring
     - no such ntap ring lies in the hole of a ptap ring on iovss, or in none that is tied
   * - output_array
     - no NMOS array or no PMOS array is found
   * - pad_label
     - no net carries the pad label
   * - input
     - the input or report is not given, the file is missing or unreadable, or no single cell is picked

A ring rule that fails for an untied ring names the largest untied stretch, as ``a stretch of 0.600 x 11.460 um lies farther than 1.000 um from any contact under its Metal1``, and the marker sits on that stretch.

Results
-------

The figures come from ``make qa`` in a scratch clone of b3d22c1, and from the deck run on the kit's cell in the same clone. tests/test_qa.py asserts them.

.. list-table::
   :header-rows: 1

   * - cell
     - fingers on pad by gate net
     - NMOS array
     - PMOS array
     - widest reach of the accepted rings
     - result
   * - rota_out2_dfg
     - 2 ngate, 27 ntie, 5 pgate, 68 ptie
     - in ptap on iovss, in ntap on iovdd
     - both rows in ntap on iovdd, in ptap on iovss
     - 0.220, 0.220, 0.220, 0.230 um
     - pass
   * - rota_out2_gc
     - 2 ngate, 27 ntie, 5 pgate, 68 ptie
     - in ptap on iovss, in ntap on iovdd
     - both rows in ntap on iovdd, in ptap on iovss
     - 0.220, 0.220, 0.220, 0.230 um
     - pass
   * - sg13g2_IOPadOut4mA
     - 2 ngate, 4 pgate
     - in ptap on iovss, the ntap ring reaches no iovdd label
     - both rows in ntap on iovdd, in ptap on iovss
     - 0.210, 0.210, 0.783 um
     - fails nmos_outer_ring

- The finger counts of our cells equal the multiplicities of MNDRV, MNOFF, MPDRV and MPOFF in their CDL, which tests/test_qa.py checks on both cells as a second reading.
- In the kit's cell the outer ntap ring of the NMOS clamp merges with the guard ring of sg13g2_DCNDiode, which carries only the label guard. It runs in Metal1 to both cell edges and has no Via1, so inside the cell it reaches no iovdd label. The kit's own LVS extraction of the cell (run_lvs.py with --net_only) drops that net, since no device uses it. In a pad ring it may meet iovdd through its neighbours, which a deck judging one cell cannot see.
- The kit's cell gains no failure from gate_on_body, diffusion_short or the ring ties. A scratch run of the deck that printed every gateless diffusion found ten, each with its contacts on one net. Six lie under Recog 99/31, and four sit on the net c2p at the input i of sg13g2_LevelUpInv.

Tests and faults
----------------

tests/cases/qa_cells.py writes a small output stage at test time, two hv fingers per array each in two rings, and changes one thing per case.
Each ring side carries a row of contacts at 0.36 um pitch under its Metal1.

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
   * - each of the four rings without contacts over 2.01 um of its top side, which leaves a point 1.005 um from the nearest
     - that ring's rule
   * - the same over 1.99 um
     - pass
   * - NMOS inner ring's strap cut over 2.0 um, its contacts kept
     - nmos_inner_ring
   * - the same over 1.4 um
     - pass
   * - 2.0 um of the PMOS outer ring's strap left as an island, its contacts kept
     - pmos_outer_ring
   * - NMOS rings swapped, PMOS rings swapped, two ptap rings round the NMOS array
     - the outer ring's rule
   * - contacted ptap on the NMOS gate bar (ntie)
     - gate_on_body
   * - the same with its Metal1 one grid step short of the bar
     - pass
   * - contacted ntap on the PMOS gate bar (ptie), in the well of the iovdd ring
     - gate_on_body
   * - contacted ntap on ntie in an NWell of its own
     - pass
   * - gateless n+ diffusion with one contact on ntie and one on the iovss source strip
     - gate_on_rail twice, diffusion_short
   * - the same diffusion with both contacts on ntie
     - pass
   * - missing file, text file, no input, no report, two top cells, a cell name not in the file
     - input
   * - pad unlabelled
     - pad_label
   * - no gates
     - diffusion_short and output_array, twice each
   * - listed miss: the ntie diffusion with a ptap butted to its end, the ptap without a contact
     - pass

The drawn cases change the GDS of rota_out2_dfg that the tests build.
We ran each through the deck and through ``signoff run signoff/rota.toml --only drc,lvs -v`` in its own scratch clone of b3d22c1, after ``make`` of both GDS, both CDL, the LEF and the decks, with the changed GDS in place of build/gds/rota_out2_dfg.gds.

.. list-table::
   :header-rows: 1

   * - drawn case
     - QA deck
     - signoff drc
     - signoff lvs
   * - clean
     - pass
     - pass
     - pass
   * - Mdn without its gate poly and the contact on it
     - fail, gate_on_rail on all 27 MNOFF fingers, diffusion_short
     - pass
     - fail, ntie unmatched and one sg13_hv_nmos fewer
   * - contacted ptap, 0.36 um square, under the ntie bus left of the first NMOS finger
     - fail, gate_on_body
     - pass
     - fail, ntie unmatched and joined to iovss
   * - NMOS inner ring's left side without contacts, Via1 and Metal1, its Activ whole
     - fail, nmos_inner_ring, a stretch of 0.600 x 11.460 um
     - fail, LU.d1
     - pass
   * - 2 um cut in the NMOS inner ring
     - fail, nmos_inner_ring
     - not run
     - not run
   * - Activ and Cont of the PMOS outer ring removed
     - fail, pmos_outer_ring once per PMOS row
     - not run
     - not run

- With the ptap, signoff's LVS finds ntie merged into iovss. The new tap is the only path between them, through the substrate.
- LU.d1 of the kit's DRC fails substrate tie Activ more than 6 um from a contact, whether or not Metal1 covers the contact (we read this in sg13g2_maximal.drc). On the bare side, 14.22 um long, it flags the middle at (15.55, 13.53). By that rule a shorter bare stretch, or a strap cut or island over contacts that stay, is left to the deck.

The planted faults gate_to_iovss and ring_deleted change layout/rota.rb for rota_out2_dfg alone, and the first changes its CDL to match.
signoff's faults check rebuilds that cell's GDS in a copy and runs the deck, which must pass on the clean copy and fail with the patch. In the CI run of b28136f it caught both, with the messages the entries name.
With each patch applied in a scratch clone of b3d22c1, the deck still fails gate_on_rail and nmos_outer_ring in turn, with those messages. We did not run signoff's faults check itself.
With each patch applied, ``signoff run --only drc,lvs`` in a scratch clone of 04caef0 passed both checks, so only the deck catches them.

What it does not see
--------------------

- Nets are known by their labels. A ring labelled iovss that never reaches the iovss rail would pass, where our cells label only the rails and the pins.
- A ring whose contacts stop for up to twice the reach passes. rota/arrays.py counts the ring ties.
- The deck counts no cuts of the output strips and drain lines and does not follow a drain line. rota/arrays.py counts them against the kit's rules and fails a drain line open over its strip (doc/design_review.rst, E2).
- A tap joins a net only through its own contacts. A ptap butted to diffusion on ntie, without a contact, joins ntie to the substrate through the silicide, and the deck passes it. The stage case butted_ptap_on_ntie keeps this as a listed miss.
- An ntap on an output gate net in a well that holds no rail tap passes, since that well only forms a diode to the substrate.
- gate_on_body judges the gate nets of output fingers only. A body tap on another net, such as nhold, is not judged.
- A rule that failed every gateless diffusion outside Recog 99/31, the kit's diode marker, would fail the kit's cell on the four diffusions on c2p, which carry no Recog. So we keep diffusion_short, which fails only a gateless diffusion that joins two nets, and a lone diode on a gate net passes.
- Only a MOS with its source or drain on the pad net is judged. A finger reaching the pad through a resistor would not be.
