Block layout
============

A block is drawn from its schematic netlist, the same file that LVS compares against (``cells/CELL.spice``). ``dhora layout ref`` reads ``cells/bias_ref.spice``, draws every device with the project's generators, places them by the block's floorplan, wires every net with the two-metal router and writes ``build/gds/bias_ref.gds``. ``--netlist FILE`` draws from another netlist. A change of a size or a net in the schematic reaches the layout with no edit of the layout code. The code is ``dhora.layout.blocks``, and the layout check that follows is described in *Layout check*.

Netlist
-------

``dhora.layout.schematic`` reads the block's ``.subckt``. Each ``X`` line is one device, whose terminals follow the order of the kit's subcircuit for its model (nfet and pfet d g s b, pnp c b e, res_xhigh_po r0 r1 substrate). Instances named ``X<DEVICE>_<n>`` are the fingers of one device with as many fingers, as ``dhora netlist`` writes them. Units of one matched device carry a letter or a number after the device name (``MP1a``, ``MP1b``, ``RT1`` to ``RT13``) and are placed in the netlist's order.

The reader and the builder stop with an error, and no GDS is written, on any of these:

- a missing file or subcircuit, a line that cannot be read, a repeated instance name, or a parameter that is not a plain number (``2u`` is refused)
- fingers of one device that differ in nets, model or size, or that are numbered with a gap
- a device that the floorplan does not place, or a floorplan name that the netlist lacks
- a common-centroid pattern whose count of a letter differs from the netlist's count of that device's units
- a model that no generator draws, or a parameter that the generator does not draw
- a pfet outside an n+ ring, or a device whose body net differs from the net of the ring around it (an nfet or resistor outside a ring must have its body on the substrate net)

Floorplan
---------

The floorplan is the part of a block that the netlist does not hold: the rows, the rings, and the common-centroid patterns with the netlist device behind each letter. Each matched group is declared once, with its pattern, and the layout check reads its group list from the same declaration.

.. list-table::
   :header-rows: 1

   * - Item
     - Drawn as
   * - device name
     - the device, or its units side by side in the netlist's order
   * - ``Row``
     - its contents left to right, keep-outs touching or a stated gap apart
   * - ``Ring``
     - a closed p+ or n+ tap ring on a stated net around its contents
   * - ``Matched``
     - the units of several devices in one common-centroid row, tagged for the layout check
   * - ``Divider``
     - a res_xhigh_po array in the pattern's order with its own p+ ring and tied dummies (``D``)
   * - ``Meander``
     - one resistor as equal segments side by side

The resistor units of a ``Divider`` are joined in the netlist's order. The first unit of a letter is entered at its top head, and the next at the head where the previous one left, so the series chain meanders along the row.

Rows and routing room
---------------------

``place_rows()`` stacks the floorplan's rows bottom first and centres them. Each net with two or more pins is counted in one gap, the middle one of the rows it joins, or the gap next to its only row. A gap holds as many met1 tracks as its nets need (more for a wide net), plus one spare. The router finds its own paths on a grid over the whole block and does not read the gaps. They only set the room between rows.

Routing
-------

``route()`` in ``dhora.layout.route`` wires every net on met1 (horizontal) and met2 (vertical) with via1. The rule values it uses are kept once, in nm, in ``dhora.layout.rules``. Its grid has a track every 0.46 um in both directions (a via pad of 0.32 um plus the metal spacing), a row through the middle of every pin and columns spread along it. met1 never enters a device's keep-out, apart from metal within the metal spacing of a pin of its own net. met2 may cross keep-outs, since no generator draws met2.

Each pin is landed with one via1 cut under a met2 pad of 0.32 um, whatever the width of its net. Over a keep-out a net's met2 is at most that pad's width, and it takes its full width only where the full-width wire stays outside every keep-out. A wide supply can so land on the middle bar of a 2 um device without covering the via spots of the bars above and below it. A change of layer outside the devices is a via as wide as the net, with as many cuts as fit.

Nets are routed one at a time, widest first. Each pin group is joined to the net's tree by an A* search to its nearest free landing. met2 that covers a via spot of another net's pin costs extra, so that pins stay reachable. Where a net cannot be routed it is moved to the front and every net is routed again, until an order repeats or one more order than there are nets has been tried. Gaps under the metal spacing within one net are then closed with metal of that net.

.. list-table::
   :header-rows: 1

   * - Part
     - Code
   * - Pins and widths of the nets
     - ``read_nets()``
   * - Metal already in the cell, and the met1 that each net owns before routing
     - ``Obstacles``
   * - Track grid, landings and the shapes of one step
     - ``TrackGrid``
   * - A* search
     - ``search()``
   * - Net order, one net's connections and the closing of gaps
     - ``Router``
   * - Checks of the result
     - ``dhora.layout.route_checks``

Nothing is drawn unless every net is routed and ``wiring_errors()`` finds no error in the result. That check is kept apart from the router. It holds metal spacing, least width, area and hole area, the wider spacing to metal of 3 um and more, via1 cuts of exactly 0.15 um square and their spacing, met1 and met2 enclosure of every cut, routed met1 out of every keep-out, and every net in one piece without a short. The kit's DRC deck and LVS in the sign-off run are the final word on the drawn block.

A landing has one via1 cut, and no current density is checked. A net that must carry a large current through a pin (the output stage's 3 mA) needs more cuts on that pin than the router now gives.

bias_ref
--------

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
   * - 1
     - Q1 to Q3, RB (two segments) in its own p+ ring, the divider DTTTTTTBTBTTTTTTD in its own p+ ring
   * - 2
     - The composite pair BABABABABAB (A = MN2 unit, B = MN3 unit) in its own p+ ring
   * - 3
     - MN1, MN4, MN6, MS1 and MS2 in a p+ ring; the core mirror FFFFFCCEABBAECCFFFFF (A = MP1, B = MP2, C = MP3, E = MP4, F = MP5) in its own n+ ring; MP6 and MP7 in a second n+ ring

The two n+ rings of row 3 sit with their keep-outs touching, so their n-wells merge. A gap of 1 um between them would leave two wells closer than the n-well spacing (1.27 um). The mirror units are two fingers of 25 um rather than one wide finger, because a first layout with single 60 um fingers left the middle of each p+ diffusion more than 15 um from the ring's n+ tap and failed LU.3. The block is 488.0 x 186.6 um (91,071 um² in the signoff run of 2026-12-23).

Layout rules
------------

The device generators and the placer take their rule values from ``dhora.layout.rules``, in nm and areas in nm². Each value carries the names of the rules of the kit's KLayout DRC deck that give it (``METAL_SPACE = 140  # m1.2, m2.2``). A value that the deck does not hold, such as a contact enclosure or an implant grow, is taken from the drc or cifoutput section of Magic's tech file and is marked ``magic``. The via1 landing pad (0.32 um) and the router's track pitch (0.46 um) and clearance (0.3 um) are derived there from the via1 and met2 rules.

The test ``tests/test_rules.py`` reads the deck and fails on any value that differs from the deck's value for a rule it names, on a named rule that is missing from the deck or has no value, and on a deck line of a named rule that cannot be read. The value of a rule is the one in the message of its output line (``m1.1 : min. m1 width : 0.14um``), and a value stated in the check on the same line must agree with it. Two values differ from the deck on purpose:

.. list-table::
   :header-rows: 1

   * - Value
     - Rule
     - Deck
     - Project
     - Reason
   * - ``CAPM_M3_SPACE``
     - capm.11
     - 0.5 um
     - 1.34 um
     - Magic's spacing of unrelated met3 to capm, the stricter of the two
   * - ``WIDE_METAL``
     - m1.3ab, m2.3ab
     - 0.28 um
     - 3 um
     - the width from which the wide spacing applies, checked against the deck's sizing of met1 and met2 by 1.5 um
