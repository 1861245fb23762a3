Bias and switch layouts
=======================

The bias, the bottom-plate switch and the hold switch are drawn in Magic by
one short Tcl script each (``design/layout/bias.tcl``, ``bpsw.tcl`` and
``azsw.tcl``), in the manner of the comparator core
(``doc/comp_core_layout.rst``). Each script places the kit's own device
generators and draws every wire, tap and label at coordinates that it
computes for its cell, with the drawing helpers of
``design/layout/draw.tcl``. Every device keeps the finger width and count of its
schematic, because the kit's models are binned by finger width
(``doc/failures/bias_finger_width.rst``). ``make layout`` draws them with
the core and the array, and fails unless Magic's full DRC reports no error
for every cell. ``make layout-png`` redraws the pictures below.

Every bench that holds one of these cells, in ``signoff/surcap.toml``,
``signoff/comp_core.toml`` and the configurations of the make targets,
simulates its extraction (capacitance only).

=======  ===============  ==========  ==================  ==========================
Cell     Size (um)        Area (um2)  Wiring (fF)         Instances in the converter
=======  ===============  ==========  ==================  ==========================
bias     36.1 x 33.1      1195.5      113.3               1
bpsw     3.4 x 16.4       55.8        19.7                22
azsw     3.9 x 6.8        26.7        7.2                 1 (the vcmp hold switch)
=======  ===============  ==========  ==================  ==========================

Area and wiring are ``CELL.area_um2`` and ``CELL.wiring_fF`` of
``signoff run signoff/comp_core.toml`` in the CI run of commit bfd02ae
(``.ci/run`` on a clean clone, extracted layout). The same run passes DRC
in the kit's KLayout deck and Magic's full rules and matches every cell in
LVS.

bias
----

.. image:: bias_layout.png
   :width: 300px

The NMOS devices sit in one substrate tap ring (``vss``) with the filter
resistor, the PMOS devices in one n-well tap ring (``vdd``) above them.

- N0 and N1 share one diffusion as dummy, N0, N1, N1, N0, dummy, 10 um
  fingers about shared sources, so the diode and the mirror that feeds vbp
  share a centroid. The strip ends on the N0 drains, so each end dummy has
  its gate, source and drain on ibias.
- N2 (one 5 um finger) has its own strip with a dummy at each end, beside
  the N0 and N1 strip. C1 and N3 are in the same row.
- P1 (two 5 um fingers, the finger of the preamplifier's folding sources
  that it biases) is one strip with a vdd-tied dummy at each end. P3 (one
  2.5 um finger) has its own strip with dummies beside it, and P2 is in the
  same row.
- R1 is four series segments of the kit's res_high_po_0p35, 25 um each.
  LVS merges them into the schematic's 100 um. The extraction carries the
  three extra heads, 1.9 % more resistance (113.9 kohm), in a path that
  carries no DC current.

At tt with 10 uA into ibias, the extraction gives ibias, vbn, vbp, vcasp
and vcasn within 1 uV of the schematic (ngspice operating point on
``build/extracted/bias.spice``).

bpsw
----

.. image:: bpsw_layout.png
   :width: 120px

The unit switch is one column 3.4 um wide, so 22 of them abut in 75 um
along the array's bottom edge. From the bottom up: the vref PMOS M3 in its
own n-well tapped to vref, the vss tap and rail, the NMOS M1 and M4, and the
input PMOS M2 in the vdd well with its tap on top. The two wells are about
5.4 um apart. Every net shared by the row (vdd, vss, vin, vref, trk, trkb)
runs as a rail across the whole width and every well reaches both sides, so
neighbouring cells join. The bot stripes of M1, M2 and M3 line up under one
metal 3 strap that leaves at the top edge towards the array, and refb and
zero leave at the bottom edge. A row of seven cells, side by side, mirrored
and stacked, was DRC clean in both decks.

The largest coupling is bot to vin, 4.36 fF, of which about 3.4 fF is the
devices' own interleaved fingers. Another cell placed beside the row needs
1.27 um from its wells unless it shares their nets.

azsw
----

.. image:: azsw_layout.png
   :width: 120px

M1 and its half-size dummy M2 sit on one baseline in one n-well tapped to
vdd, M2 beside M1's top-plate side, and one metal 2 track joins both of M2's
stripes to M1's drain. The cell holds no substrate tap, so the extraction
names its substrate untied_substrate, which signoff ties to node 0, the
benches' vss. Magic gives the shorted dummy the whole top node's
diffusion (as = 3.48 um2, ps = 25.7 um) while keeping M1's share, so the
extraction carries about 3 to 4 fF more junction on vcmp than is drawn,
against the 40 um x 8 um MOS capacitor on that node.
