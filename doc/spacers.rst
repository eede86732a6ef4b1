Fill and corner
===============

rota_fill and rota_corner carry the ring rails past a gap and round a corner of the pad ring.
They hold the rails, the substrate and well taps under them, and their labels, and no device.

Design
------

- rota_fill is one rota_padSite, 80 x 180 um. Every rail of the kit's sg13g2_Filler200 runs from edge to edge on its own layer and at its own height, as in the output cells, and rails of one net on stacked layers meet in patches of cuts at x 10, 40 and 70 um, as there.
- rota_corner is one rota_cornerSite, 180 x 180 um. Each rail enters at the right edge at its height in a pad cell and turns up to the top edge at the same distance from the left edge, in an L. Rails of one layer nest, so none crosses another, and each L has one patch of cuts at its elbow.
- A ptap strip 1 um wide runs under the middle of each Metal3 iovss rail and an ntap strip in NWell under each Metal3 iovdd rail, with contacts and a stack of Via1 and Via2 up to the rail. In the corner each leg has a strip of its own.
- Activ, pSD, NWell and Metal1 keep the 3 um keep-out of template.toml from the side edges of the fill and from all four edges of the corner.
- Each rail carries one label, on the layer of the rail, so a piece cut off a rail would be a net of its own.
- The schematic is a subcircuit with the ports vss, vdd, iovss and iovdd and no device, since signoff's LVS takes ntap1 and ptap1 as wires.

The corner's orientation comes from the kit.
rota/kitlef.py reads which edges the pins of sg13g2_Corner touch, and they are its right and top edges.
OpenROAD's place_corners, run after make_io_sites on the kit's LEF and its two sites, put the kit corner in R0 at the lower left, MY at the lower right, R180 at the upper right and MX at the upper left, and place_pad put a pad of the west row in MXR90.
So in R0 a pad cell in R0 abuts the corner's right edge and a pad cell of the west row, turned by 90 degrees, abuts its top edge.
layout/spacers.rb stops with an error if the kit's corner meets other edges.

LEF
---

.. list-table::
   :header-rows: 1

   * - cell
     - CLASS
     - SITE
     - OBS
   * - rota_fill
     - that of sg13g2_Filler200, PAD SPACER
     - rota_padSite
     - sg13g2_Filler200's, stretched across 80 um
   * - rota_corner
     - that of sg13g2_Corner, PAD SPACER
     - rota_cornerSite, 180 x 180 um, CLASS PAD, SYMMETRY R90
     - sg13g2_Corner's, the whole cell on Metal1 to TopMetal2, Via1 and Via2

Both carry a PIN for each rail port, vss, vdd, iovss and iovdd in that order, as the kit's SPICE netlist orders them.

Signoff
-------

The cells have no logic, so in signoff/rota.toml the benches rails_fill and rails_corner stand in for logic and arcs.
Each deck holds every rail of the extracted cell at its corner's supply, vdd and vddio, and prints the current that the four supplies give it.
Its post, ``python3 -m rota.bench.rails CELL``, reads the extracted netlist from the run's folder and prints the devices and the nets that reach no port.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - rota_fill, tt and ss
     - rota_corner, tt and ss
   * - rails_current
     - current_na
     - at most 1 nA
     - 0
     - 0
   * - rails_devices
     - devices
     - at most 0
     - 0
     - 0
   * - rails_stray_nets
     - stray_nets
     - at most 0
     - 0
     - 0

The figures above come from ``signoff run signoff/rota.toml --only logic,liberty,arcs`` on cbf46a2, the commit that drew both cells, and the CI run on a clean clone of 13d8439 met the same rows.
verilog/rota.v, which rota/char/verilog.py writes from the Liberty, has no module for either cell, so their [[cell]] entries set ``verilog = ""``.
Their rails come in pieces that the ring joins, so their entries give ``joined`` for all four ports.

Abutment
--------

These probes ran outside the repository on the cells of cbf46a2, with the layouts written to a scratch folder.
We laid rota_out2_dfg, rota_fill and rota_out2_gc in a row, and rota_corner with rota_out2_dfg in R0 on its right edge and rota_out2_gc on its top edge, once in MXR90 and once in R270.
We ran the kit's KLayout decks on each layout with the switches that signoff uses, the main deck's front-end run in deep mode, its back-end run and sg13g2_maximal.drc.

.. list-table::
   :header-rows: 1

   * - layout
     - violations
     - rails in one piece across every junction
   * - row
     - 0
     - 33 of 33
   * - corner, top cell in MXR90
     - 0
     - 33 of 33
   * - corner, top cell in R270
     - 0
     - 33 of 33
   * - row with rota_fill 0.1 um to the right
     - 33 (M3.b, M4.b, M5.b and TM1.b 7 each, TM2.b 5)
     - 0 of 33
   * - corner with the top cell 0.1 um up
     - 33, as the row
     - 0 of 33

These layouts are not kept in the repository. rota_ring_sample will hold the abutment with kit cells.
