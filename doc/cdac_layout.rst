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

==========  =====  ==================================
Port        Layer  Place
==========  =====  ==================================
top         met4   top edge, centre
b9 to b0    met1   bottom edge, one lead a bit
bd          met1   bottom edge
vss         met4   bottom edge, the shield plane
==========  =====  ==================================

The core has no substrate tap. Magic names its substrate
``untied_substrate`` and signoff ties it to node 0, which is the benches'
vss.

Checks
------

``signoff run signoff/comp_core.toml`` in the CI run of commit bfd02ae
(``.ci/run`` on a clean clone, 2026-12-26) passes DRC, with no error in the kit's KLayout deck and none in Magic's full
rules, and LVS, where all 1156 units and 13 ports match
``design/spice/cdac.sp``. The 132 ring units, whose plates are both on
vss, are dropped as shorted on both sides. The array is 140.7 x 91.4 um
(``cdac.area_um2`` 12861) and holds 2424 fF of extracted wiring capacitance
(``cdac.wiring_fF``), most of it between bottom plates and the vss shield,
which only loads the switches. Extraction is capacitance only, and
``signoff extract signoff/surcap.toml cdac`` takes 4.2 s of wall time,
Magic's extraction about 1.3 s of it and netgen's match about 0.1 s.

Both configurations list ``cdac`` with its layout key, the estimated loads
on ``top`` and the bit nets are cut to the routes outside the array, and
every bench that holds the array (codes with its block runs, psrr, power,
offset, decision, loopgain, noise, and the block runs of the model bench)
simulates its extraction.

Extracted array
---------------

``make array-record`` ran on commit 525f4a9. It runs the model bench at
ss_cold without mismatch on the extracted array and, with
``-D cdac_layout= -D cdac_parasitics=``, on the schematic array, and reads
``build/extracted/cdac.spice`` with ``benches/array_record.py``. The bit
capacitances are the model's own, from its block run that drives the top
plate and reads every bottom plate's current. The ratio error is each bit
against 2\ :sup:`k` times the mean unit of the switched array (its total
over 1024), which includes the wiring.

====  ===============  ===============  ============  ===============  ===========
Bit   Schematic (fF)   Extracted (fF)   Wiring to     Ratio error,     Error
                                        top (fF)      extracted (%)    (LSB)
====  ===============  ===============  ============  ===============  ===========
9     1769.76          1884.73          114.97        +0.0012          +0.006
8     884.88           942.23           57.35         -0.0130          -0.033
7     442.44           471.26           28.82         +0.0184          +0.024
6     221.22           235.59           14.37         -0.0000          -0.000
5     110.61           117.83           7.21          +0.0259          +0.008
4     55.31            58.89            3.58          -0.0166          -0.003
3     27.65            29.44            1.79          -0.0190          -0.002
2     13.83            14.72            0.90          -0.0143          -0.001
1     6.91             7.36             0.45          -0.0049          -0.000
0     3.46             3.68             0.22          -0.0048          -0.000
d     3.46             3.68             0.22
====  ===============  ===============  ============  ===============  ===========

The schematic's ratio errors are zero by construction. Every unit adds
0.224 fF of wiring between its bottom plate and the top plate (its own
plate under its strip), alike for every bit, so the wiring raises every
bit by 6.5 % and adds almost no ratio error. The largest error is bit 8's,
0.033 LSB light.

The top plate's parasitic besides the switched array is 335.2 fF in the
model at ss_cold, against 43.7 fF with the schematic array and the old
30 fF estimate cut to a 5 fF route. Of the array's share, 263.0 fF is to
the vss shield and ring and 28.5 fF to the substrate, about 8 % of the
3769 fF switched array. It attenuates the residue on the top plate and
with it every bit alike, so it costs no linearity. It lowers the top
plate's swing and lengthens the reset loop's lag (``tau_loop`` 24.8 ns at
ss_cold against 21.7 ns on the schematic array, in the same record).

Linearity in the model
----------------------

The same record converts a slow ramp of 84,000 conversions (about 80 hits
a code) in the model at ss_cold with the noise terms zeroed, on each
parameter file: the array without mismatch, and the model row's two
fixed-seed mismatch samples, in which the block run draws the kit's MIM
mismatch for every unit. The extracted and schematic arrays draw from
different netlists, so their samples are not the same draw. DNL and INL
are in LSB, endpoint INL.

==============  =========  ===============  ===============
Case            Array      DNL min, max     INL min, max
==============  =========  ===============  ===============
no mismatch     schematic  -0.009, +0.004   -0.012, +0.009
no mismatch     extracted  -0.058, +0.028   -0.041, +0.046
sample 1        schematic  -0.168, +0.175   -0.169, +0.154
sample 1        extracted  -0.131, +0.089   -0.113, +0.126
sample 2        schematic  -0.119, +0.028   -0.083, +0.080
sample 2        extracted  -0.033, +0.101   -0.085, +0.074
==============  =========  ===============  ===============

Without mismatch the schematic array's figures are the ramp's own
resolution. The extracted array's -0.058 LSB is the code width at bit 8's
carries, bit 8's -0.033 LSB against the +0.027 LSB that bits 7 to 0 sum to.
With the kit's mismatch, the drawn array's systematic errors stay below
the random ones, and both arrays stay within 0.18 LSB.

Planted fault
-------------

``tests/faults/layout_miswired_unit.patch`` runs the stub of one unit of
bit 8 to bit 7's track in its channel, the mistake of a hand edit to the
wiring, while the placement table still counts 256 and 128 units. It is a
``[[fault]]`` in ``signoff/comp_core.toml`` with ``build = "make
layout-cdac"``. The patched array is DRC clean, and LVS fails with
``xc8_0 is cap_mim_m3_1 area=256 in the schematic and area=255 in the
layout`` (a patched copy run with ``signoff run ... --only lvs``). In the
CI run of commit bfd02ae both of the configuration's layout faults are
caught.
