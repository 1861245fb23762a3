Capacitor array layout
======================

The array ``cdac`` is drawn in Magic by one Tcl script,
``design/layout/cdac.tcl``. It holds the 1024 switched units of the
schematic (``design/spice/cdac.sp``), 2\ :sup:`k` on bit k and one on the
dummy bd, in a 32 x 32 core, and a ring of 132 dummy units around it with
both plates on vss. The unit is a 1 x 1 um ``cap_mim_m3_1``, drawn directly
because the kit's generator stops at 2 um: a capm square on its metal 3
bottom plate, contacted up to metal 4, which is the top plate. ``make
layout`` draws it with the other leaves, writes
``build/layout/cdac_placement.txt`` beside the GDS, and fails unless Magic's
full DRC reports no error.

.. image:: cdac_floorplan.png
   :width: 420px

.. image:: cdac_layout.png
   :width: 560px

Placement
---------

The script computes the placement into one table, ``bit_of(row,col)``,
from which everything else is drawn, and checks every bit's unit count.
Places are taken in groups of four, mirrored in x and y about the array's
centre, so every bit made of groups is common centroid. The four central
places hold bit 1 (one diagonal), bit 0 and the dummy (the other). The
nearest groups go to bit 3 (two) and bit 2 (one). The remaining groups are
taken in order of distance from the centre, each to the bit among 9 to 4
that is furthest behind its share, so every large bit is spread over the
whole array rather than placed in a ring. The mean distance of bits 9 to 4
from the centre is 12.3 to 12.4 places for every one of them, and every
bit's centroid is the array's centre.

Wiring
------

Columns pair up about a 5.06 um wire channel. Every unit's bottom plate
reaches into its channel, and a metal 2 stub crosses the channel to its
bit's metal 1 track. Each channel has one slot for every bit, and a track
runs the full height of the array for every bit present in that channel,
so all tracks of one bit are alike in length and pass the same 64 units.
Every bit from bit 1 up has as many units on the left of its channels as on
the right, so its stubs have one mean length (2.66 um). Below the ring, one
metal 2 bus a bit joins its tracks, and a metal 1 lead takes it to its port
at the bottom edge.

The top plate is one metal 4 net: a 1 um strip over each column, a bar
above the last row, and a lead out through a break in the ring at the top
centre. It is shielded from the bottom-plate wires by vss metal 4 over
every channel and over the buses, 0.5 um from the strips, and by a vss
metal 1 guard at both sides of every channel. The guards are needed
because Magic couples a strip's edge to the outermost track of a channel
through the gap beside the shield; without them bit 0 extracted 5.5 %
heavy and bit 8 0.42 LSB light.

=======  =====  ==================================
Port     Layer  Place
=======  =====  ==================================
top      met4   top edge, centre
b9 .. bd met1   bottom edge, one lead a bit
vss      met4   bottom edge, the shield plane
=======  =====  ==================================

The core has no substrate tap. Magic names its substrate
``untied_substrate`` and signoff ties it to node 0, which is the benches'
vss.

Checks
------

RECORD_CHECKS

Extracted array
---------------

RECORD_BITS

Linearity in the model
----------------------

RECORD_LINEARITY

Planted fault
-------------

``tests/faults/layout_miswired_unit.patch`` runs the stub of one unit of
bit 8 to bit 7's track in its channel, the mistake of a hand edit to the
wiring, while the placement table still counts 256 and 128 units. It is a
``[[fault]]`` in ``signoff/comp_core.toml`` with ``build = "make
layout-cdac"``. The patched array is DRC clean, and LVS fails with
``xc8_0 is cap_mim_m3_1 area=256 in the schematic and area=255 in the
layout``.
