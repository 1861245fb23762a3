Codes with mismatch at ss_cold
==============================

``make codes-mismatch`` runs the codes bench (``benches/codes.sp``, the
whole converter from reset, an uncounted 0 V and 1.0 V pair, then the
eight inputs at 5 + 90k/7 % of full scale, each at the middle of its code)
at ss_cold (ss, 1.62 V, -40 C) with 5 fixed-seed mismatch samples::

    signoff sim signoff/surcap.toml codes --corner ss_cold --samples 5 --out build/codes_mismatch

It is not part of CI. The run recorded here was made on 2026-12-25 on the
tree of commit d268a4e, with the auto-zero switch at W = 2 um, L = 1 um
(the present tree has W = 6 um; the run was not repeated) and the 2.7 pF
vcmp hold capacitor, with comp_core extracted from its layout (capacitance only) and
the other cells from their schematics. signoff draws the mismatch of every
kit device in every sample, the array's capacitors included.

Codes
-----

Every sample converted every input to its ideal code:

======  =====  =====  =====  =====  =====  =====  =====  =====
Input   1      2      3      4      5      6      7      8
======  =====  =====  =====  =====  =====  =====  =====  =====
Ideal   51     972    182    841    314    709    446    577
Code    51     972    182    841    314    709    446    577
======  =====  =====  =====  =====  =====  =====  =====  =====

The same row holds for the nominal run and for samples 1 to 5.

Errors and headroom
-------------------

===============  ===========  ===============  ============
Run              err_max_lsb  top_headroom_mv  vin_dip_mv
===============  ===========  ===============  ============
nominal          0            182.6            38.9
sample 1         0            174.9            44.0
sample 2         0            175.5            42.5
sample 3         0            177.2            41.1
sample 4         0            176.9            43.1
sample 5         0            172.6            40.8
===============  ===========  ===============  ============

The headroom is the top plate's least distance from either rail over
tracking and conversion. In every run it comes at c6 fall of the uncounted
conversion of 0 V, where the MSB plate floats between its vref switch
opening and its vss switch closing (``doc/design_review.rst``, D1). It
misses the 0.2 V design target by up to 27 mV, and stands in
``signoff/pending`` as ``top_plate_margin``. ``vin_dip_mv`` is the TG's own
gate coupling into the 500 ohm source after c5 fall
(``doc/failures/bottom_plate_crowbar.rst``).

What this does not show
-----------------------

Eight inputs in mid-code, five samples: an error under half an LSB at
these inputs, or at other codes, is not seen here. The transitions at the
major carries are bisected at tt, without mismatch, in
``doc/transitions.rst``.
