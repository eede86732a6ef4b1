Ring placement
==============

We place a small pad ring of our cells among the kit's supply pads with OpenROAD's pad commands, and check the placed DEF site by site.
It shows that rota_out2_dfg and rota_out2_gc sit on rota_padSite rows beside kit cells, turn with their side, and join the ring rails by abutment.

The ring
--------

The die is 760 um square with a 360 um core, and each side runs 400 um between two 180 um corners.
Every kit pad stands between two ROTA cells, since two kit cells side by side break Cnt.b (design review R5).
Pads run from west to east and from south to north.

.. list-table::
   :header-rows: 1

   * - side
     - row site
     - pads
   * - north
     - rota_padSite
     - rota_out2_dfg, sg13g2_IOPadIOVdd, rota_out2_gc, sg13g2_IOPadIOVss, rota_out2_dfg
   * - east
     - rota_padSite
     - rota_out2_gc, rota_out2_dfg, and 240 um of fill
   * - south
     - rota_padSite
     - rota_out2_gc, sg13g2_IOPadVdd, rota_out2_dfg, sg13g2_IOPadVss, rota_out2_gc
   * - west
     - rota_padSite
     - rota_out2_dfg, rota_out2_gc, and 240 um of fill

The netlist ties only pad and c2p of our cells, to ports.
The rails are left open there, so every rail net in the DEF is one that connect_by_abutment formed.

Running it
----------

::

   make ring

- ``python3 -m rota.ring plan --out build/ring`` writes the netlist (ring.v), the settings that flow/ring.tcl sources (plan.tcl) and the plan the check reads (plan.json). It takes the kit's IO LEF from ``$PDK_ROOT`` and the technology LEF and std-cell LEF of the ihp-sg13g2 platform from ``$FLOW_HOME``, and fails when one is missing, when a master or site is in no LEF, or when a fill master cannot fill its row (below).
- ``RING_RUN=build/ring openroad -exit -no_init -no_splash flow/ring.tcl`` reads the LEFs and the netlist, makes the die and a core on the CoreSite grid, then runs make_io_sites, place_pads on each side, place_corners, place_io_fill on each side and connect_by_abutment, and writes build/ring/ring.def. It reads no Liberty, since the pad commands need none, so link_design warns ORD-2011 once for each pad master.
- ``python3 -m rota.ring check build/ring`` reads the DEF with rota/placement.py and the master sizes from the LEFs, prints each row's masters and each rail's net, and exits with 1 on any failure.
- tests/test_ring.py runs all three in a folder of its own, so it never reads a DEF left by an older run. tests/test_placement.py tests the reader and the check on DEF text from tests/cases/ring_cases.py.

The masters and sites are set at the top of rota/ring.py and can be given to the plan step as ``--corner``, ``--corner-site``, ``--fill``, ``--north-south-site`` and ``--east-west-site``.

What the check asks
-------------------

- The eight IO rows are there, of the planned sites, each in the orientation that make_io_sites gives its side, and each side row runs flush from corner to corner.
- Every instance is FIXED or PLACED, lies inside one IO row, spans the row's depth, has the row's orientation, and starts a whole number of sites from the row's start.
- No two instances overlap, and each side row is covered from end to end with no gap.
- Every planned pad is there once, of its master, on its side, in its order, and each corner row holds the planned corner master. Anything else in a side row is a planned fill master.
- No kit pad touches another kit cell.
- For each of iovdd, iovss, vdd and vss, one special net reaches every instance with that pin.
- A missing or garbled DEF, plan or LEF fails, and so does a DEF line the reader does not know.

Results
-------

``make ring`` on 3a44211, which gave the ring rota_corner and rota_fill, passed the check with OpenROAD 26Q2, with rota_corner on rota_cornerSite in every corner row and rota_fill on every gap.
place_pads printed ``Placed 5 pads in IO_NORTH.``, ``Placed 2 pads in IO_EAST.`` and the same for south and west, and neither place_corners nor place_io_fill printed anything.

.. list-table::
   :header-rows: 1

   * - row
     - instances
   * - IO_NORTH
     - 2 rota_out2_dfg, 1 rota_out2_gc, 1 sg13g2_IOPadIOVdd, 1 sg13g2_IOPadIOVss
   * - IO_EAST
     - 1 rota_out2_dfg, 1 rota_out2_gc, 3 rota_fill
   * - IO_SOUTH
     - 1 rota_out2_dfg, 2 rota_out2_gc, 1 sg13g2_IOPadVdd, 1 sg13g2_IOPadVss
   * - IO_WEST
     - 1 rota_out2_dfg, 1 rota_out2_gc, 3 rota_fill
   * - each corner row
     - 1 rota_corner

place_pads spaced the two pads of the east and west sides evenly, leaving three gaps of 80 um, and place_io_fill closed each with one rota_fill.
Each rail came out as one special net, named after the north-west corner (IO_CORNER_NORTH_WEST_INST.iovdd_RING and so on).

Before our corner and fill were drawn
-------------------------------------

The first version of the placement ran with the kit's sg13g2_Corner on sg13g2_cornerSite and the kit's sg13g2_Filler* in their place, and passed the same check.

- OpenROAD 26Q2 crashes in place_io_fill (``Signal 11 received``, with a stack through ``pad::ICeWall::placeFiller`` and ``odb::dbInst::setOrient``) when a fill master is narrower than its row's site. We saw it with every kit filler on a rota_padSite row. OpenROAD's public source counts each master's width in whole sites, so a 50 um filler on an 80 um site counts as none and is created again at one spot until the name repeats. The plan step therefore refuses a fill master narrower than, or not a whole number of, the site of a side that has a gap.
- The east and west rows, where the gaps are, took the kit's 1 um sg13g2_ioSite then, and the kit's fillers closed each 80 um gap with 50, 20 and 10 um.
- make_io_sites leaves the east and west rows unturned when their site differs from the north and south site. Without a turn, the pads on those sides stood upright, two corners were skipped (``[WARNING PAD-0044] Skipping corner cell placement in IO_CORNER_NORTH_WEST due to overlapping instances``), and the fill failed (``[ERROR PAD-0030] Unable to fill gap completely 180.000um -> 253.000um in row IO_EAST``). flow/ring.tcl therefore passes ``-rotation_horizontal MXR90`` when the two sites differ, which gives the east and west rows the orientations W and FW that they get when the sites are the same.
- The narrower rota_fill widths of the plan (row plan:case:narrow_fill) will need a 1 um site, for the same reason as the kit's fillers.
