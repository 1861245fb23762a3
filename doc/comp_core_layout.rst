Comparator core layout
======================

The comparator core ``comp_core`` is drawn in Magic by one Tcl script,
``design/layout/comp_core.tcl``. The script places the kit's own device
generators (``magic::gencell sky130::sky130_fd_pr__*``) and draws every wire,
via, tap ring and label at coordinates that it computes for this cell alone.
Its first lines hold the device sizes, taken from the schematics, so that a
resize is a one-line edit. The drawing helpers that every cell script
shares (rectangles, vias, tap rings, labels, device placement, row tracks,
and the closing GDS write and DRC count) are in ``design/layout/draw.tcl``. Every device is drawn without a top gate contact,
so its sources and drains leave on metal 1 upward and its gates downward.

.. image:: comp_core_layout.png
   :width: 200px

Building
--------

You build the layout and the LVS netlist with::

    make layout-comp_core

(``make layout`` draws every analog leaf) which runs the script in batch
Magic, writes ``build/layout/comp_core.gds``
and ``build/layout/comp_core_magic.log``, and fails unless Magic's full DRC reports no
error. ``build/layout/comp_core.spice`` is ``design/spice/comp_core.sp``
followed by the five leaf netlists from ``build/xschem``, concatenated as
they are. ``make layout-png`` redraws the picture above with
``doc/plot_layout.py``. Both targets are in ``mk/layout.mk``, which the top
``Makefile`` includes.

Floorplan
---------

The cell is 16.6 x 68.8 um (1143 um\ :sup:`2`, ``comp_core.area_um2`` of the
LVS run below). Every device is centred on one vertical axis. The groups in
the table are stacked from the bottom up, each inside its own guard ring, a
substrate tap ring (``vss``) around an NMOS group and an n-well tap ring
(``vdd``) around a PMOS group.

=========  ====================  ==================================================
Ring       Row                   Devices
=========  ====================  ==================================================
Preamp N   tail                  M0 as eight fingers
Preamp N   input pair            M1 and M2 interleaved, a dummy finger at each end
Preamp N   mirror                M7, M9 and M10 (one shared source), M8, refcopy M2
Preamp P   folding sources       M3 and M4 interleaved, a dummy finger at each end
Preamp P   cascodes              M5, M6, clamp M11, refcopy M1 and M4
Preamp P   switches              equalize switches, auto-zero switch and dummy, refcopy M3
Latch N    StrongARM NMOS        M0 split in two, input pair M1 and M2, M3 and M4
Latch P    StrongARM PMOS        M5 to M10
=========  ====================  ==================================================

Each row has its gate tracks below it and its source and drain tracks on
metal 2, over the devices where they are tall enough and above them
otherwise. Nets that join rows run vertically on metal 3 straps. The ``vss``
strap on the left edge joins the two substrate rings, and the ``vdd`` strap on
the right edge joins the two n-well rings. ``vss`` is the only net that taps
the substrate.

Matching
--------

- M1 and M2 are split into units of two fingers that share a drain and are
  placed ABBA in one diffusion, with a dummy finger at each end whose gate,
  source and drain are tied to ``tail``. M3 and M4 follow the same pattern with
  dummies tied to ``vdd``.
- The cascodes M5 and M6, M7 and M8, and the mirror M9 and M10 sit at equal
  distances on both sides of the axis.
- The StrongARM is mirrored about the same axis. Its tail is split into two
  halves, and ``lclk`` reaches it on a strap on the axis from the top edge.
- ``pout`` and ``pref`` run on mirrored metal 3 straps at the outer edge of
  the preamp, on the same tracks in every row, and each of their metal 2
  tracks is the mirror image of the other. They reach the latch inputs alike,
  on the track nearest to the latch, away from ``lclk`` and from the
  ``azb``, ``azd`` and ``eqb`` tracks. The ``vcml`` strap is on the axis, so
  that it crosses neither of them.

The extraction (``signoff extract signoff/comp_core.toml comp_core``, on
this tree, capacitors summed by net from ``build/extracted/comp_core.spice``)
gives ``pout`` 13.44 fF of wiring capacitance and ``pref`` 11.94 fF, 187 fF
in all. Most of the difference comes from the devices that the two tracks
pass over, which differ by design (M6, M11 and the 6 um auto-zero switch
on ``pout``, the refcopy devices on ``pref``).

Ports
-----

Every port is labelled in the top cell.

=======================================  =====  ====================================
Port                                     Layer  Place
=======================================  =====  ====================================
vdd, vss                                 met3   right and left edge straps
lclk                                     met3   strap on the axis, top edge
outp, outn                               met3   latch straps
vcml                                     met3   strap on the axis, preamp P ring
vbn, vcmp, inn, vcasn                    met2   gate tracks, preamp N ring
vbp, vcasp, eqb, azb, azd, top           met2   gate and drain tracks, preamp P ring
=======================================  =====  ====================================

Checks
------

``signoff run signoff/comp_core.toml``, as ``.ci/run`` made it on a clean
clone of commit bfd02ae on 2026-12-26, passes DRC, with no error in the
kit's KLayout deck and none in Magic's full rules, and LVS, where all 31
devices and 16 ports match ``build/layout/comp_core.spice``. The estimated
wire loads (``cw_*``) are gone from ``design/spice/comp_core.sp``. The
extraction (parasitics "c") holds 187.2 fF of wiring capacitance
(``comp_core.wiring_fF``), and every bench that holds the core, in both
configurations, simulates that extracted netlist.

Decision time
-------------

In the CI run of commit bfd02ae (``.ci/run`` on a clean clone, 2026-12-26)
``benches/decision.sp`` (the core in the converter's comparator fixture)
ran 5 fixed-seed mismatch samples at each corner, with the core and every
cell of the fixture (bias, the bottom-plate switches, the vcmp hold switch
and the array) simulated from their extractions. The limit is 60 ns.

===========  ==================  ==================
Corner       t_dec_ns, least     t_dec_ns, greatest
===========  ==================  ==================
tt           11.43               16.49
ss_cold      13.51               20.32
ff_hot       8.70                14.89
===========  ==================  ==================

signoff marks the row met, and ``signoff/comp_core.toml`` ends SIGNOFF
PASS.

Planted fault
-------------

``tests/faults/layout_unequal_pair.patch`` draws the StrongARM input device on
``pref`` with the unit of the cross-coupled pair beside it. It is listed as a
``[[fault]]`` in ``signoff/comp_core.toml`` with ``build = "make layout"``. In
the same run the patched layout still passes DRC, and LVS fails with
``xlat/XM2 is nfet_01v8 W=2 L=0.3 in the schematic and W=1 L=0.15 in the
layout``, so the fault is caught.
