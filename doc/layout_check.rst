Layout check
============

The layout check reads a drawn block's GDS and judges every matched group in it: the members' centroids must coincide, and the group must sit in a guard ring of the right type close around it. It runs as ``dhora check NAME`` (``make check``) on every build, and signoff's faults moved_mirror_unit and removed_guard_ring must make it fail. The code is ``dhora.layout.checks``.

Units and groups
----------------

A matched unit is a cell instance that carries the GDS property 126 with the text ``GROUP/MEMBER``. ``place_common_centroid()`` tags MOS units, ``res_array(..., group=...)`` tags each resistor unit and ``mim_array(..., group=...)`` each MIM top plate. The member ``D`` is a dummy. It counts for the ring but not for the centroids.

The groups to check come from the block builder, which declares each group once with the pattern that places it (``blocks.matched_groups()``). A tag whose group is not in that list fails the check. A tag that is not two names split by one ``/`` stops the check with an error.

Centroids
---------

Each unit's centroid is taken from the shapes that carry its matching, read from the GDS in top-cell coordinates.

.. list-table::
   :header-rows: 1

   * - Unit
     - Recognised by
     - Centroid of
   * - MIM
     - capm in the unit
     - the top plate (capm)
   * - Resistor
     - poly.res in the unit
     - the body (poly.res)
   * - MOS
     - poly over diff in the unit
     - the gates (poly AND diff)

A member's centroid is the area-weighted centre of all its units' shapes. The check takes every pair of members and fails the group when the two centroids of any pair lie more than one layout grid step (5 nm) apart. The limit applies to the distance, so a diagonal offset of one step in x and one in y (7.1 nm) fails. An exact common-centroid placement gives 0 nm. A unit with none of these shapes fails the group.

Guard rings
-----------

A group with ``guard_ring`` set must lie in the hole of one closed tap ring of the type that its units need.

.. list-table::
   :header-rows: 1

   * - Units
     - Ring
     - Read from the GDS as
   * - nfet, resistor, MIM
     - p+ tap in the substrate
     - tap AND psdm, NOT nwell
   * - pfet (gate inside nwell)
     - n+ tap in n-well
     - tap AND nsdm AND nwell

A MOS unit whose gate lies partly in n-well, or a group that mixes pfets with other units, fails. The hole must hold every unit of the group, dummies included, and its edge must lie within 2.0 um of the group's outermost diffusion, tap, poly or top plate on each of the four sides. The generators' rings lie 0.6 to 1.0 um away. A ring of the wrong type, or a block-wide ring, fails the group.

Exit codes
----------

.. list-table::
   :header-rows: 1

   * - Code
     - Meaning
   * - 0
     - Every finding passed
   * - 1
     - A finding failed (a line starting with ``FAIL``)
   * - 2
     - The check could not run: a wrong kit or a missing or garbled kit file, a missing or unreadable GDS, an empty top cell, several top cells without ``--top``, a malformed tag, a missing or garbled groups list, or nothing to check

The tests are in ``tests/test_checks.py``.
