Crossings
=========

The rows hold at tt, ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V,
85 C). ``signoff/crossings.toml`` adds eight corners at the crossings of
the specification's ranges, with no limits:

==========  =======  ======  =====  ==========
Corner      Process  vdd V   T C    res, cap
==========  =======  ======  =====  ==========
ss_hv_cold  ss       1.98    -40    high
ss_lv_hot   ss       1.62    85     high
ff_lv_hot   ff       1.62    85     low
ff_hv_cold  ff       1.98    -40    low
ss_rc_low   ss       1.62    -40    low
ff_rc_high  ff       1.98    85     high
sf_lv_cold  sf       1.62    -40    typical
fs_lv_cold  fs       1.62    -40    typical
==========  =======  ======  =====  ==========

``make crossings`` runs each block's shortest bench once at each, with
nominal devices (``--samples 0``), on 8 cores, outside CI: loopgain, offset
and decision (comparator core in its fixture) and codes (the whole
converter). Each run is ``signoff sim signoff/crossings.toml BENCH --corner
CORNER --samples 0 --out build/crossings/BENCH.CORNER``, with comp_core
extracted from its layout (capacitance only) and the other cells from their
schematics.

The columns are: the reset loop's phase margin and its gain at 1 Hz
(loopgain), the trip point after auto-zero (offset, one nominal sample),
the decision time (decision), the largest code error over the eight inputs,
the top plate's least distance from either rail and the input pin's dip
after c5 fall (codes). The rows' limits, for reference: phase margin at
least 60 deg, offset within 1 mV, decision at most 60 ns, codes at most
2 LSB, headroom at least 0 (design target 0.2 V).

First run: auto-zero switch W = 2 um, L = 0.35 um
-------------------------------------------------

The working tree of the present design with the switch as first drawn,
run before it was committed (``build/crossings_before``):

==========  ======  =======  =========  ========  =========  ===========  ==========
Crossing    PM deg  Gain dB  Offset mV  t_dec ns  Codes LSB  Headroom mV  vin dip mV
==========  ======  =======  =========  ========  =========  ===========  ==========
ss_hv_cold  92.8    61.2     0.005      10.28     0          152.9        67.6
ss_lv_hot   92.4    53.4     -0.034     15.42     0          194.8        41.7
ff_lv_hot   91.6    50.6     -0.015     9.12      4          209.2        43.4
ff_hv_cold  92.6    61.1     -0.024     7.75      0          265.7        69.1
ss_rc_low   91.7    58.7     0.015      9.06      0          188.5        42.1
ff_rc_high  92.7    60.2     -0.093     13.43     0          266.7        63.2
sf_lv_cold  92.3    58.9     -0.005     10.64     0          176.5        52.2
fs_lv_cold  93.0    57.5     -0.034     13.36     0          194.1        34.8
==========  ======  =======  =========  ========  =========  ===========  ==========

At ff_lv_hot four of the eight inputs read 2 to 4 LSB low. The auto-zero
switch leaked from pout into the top plate
(``doc/failures/az_leak_low_supply.rst``).

Second run: W = 2 um, L = 1 um
------------------------------

Commit d268a4e, with the switch at L = 1 um (``build/crossings_w2``):

==========  ======  =======  =========  ========  =========  ===========  ==========
Crossing    PM deg  Gain dB  Offset mV  t_dec ns  Codes LSB  Headroom mV  vin dip mV
==========  ======  =======  =========  ========  =========  ===========  ==========
ss_hv_cold  81.9    61.2     0.005      10.28     28         182.8        67.5
ss_lv_hot   90.6    53.4     0.005      15.60     0          195.5        41.6
ff_lv_hot   89.6    50.6     -0.034     9.88      0          210.7        43.3
ff_hv_cold  89.1    61.1     -0.024     7.75      0          265.8        68.9
ss_rc_low   82.8    58.7     -0.015     9.07      0          187.4        42.1
ff_rc_high  91.5    60.2     -0.015     13.43     0          266.8        63.0
sf_lv_cold  78.1    58.9     -0.005     10.64     6          166.1        52.1
fs_lv_cold  91.3    57.5     -0.005     13.36     0          195.4        37.3
==========  ======  =======  =========  ========  =========  ===========  ==========

ff_lv_hot was mended, but the switch's on-resistance left the top plate
short of settled after large input steps at ss_hv_cold (28 LSB low at the
95 % input, after the 5 % one) and at sf_lv_cold (6 LSB).

Third run: W = 6 um, L = 1 um
-----------------------------

The tree of 2026-12-25 with the 18 kohm vcmp filter and undamped vdd
decoupling, run with ``make crossings`` while CI ran beside it:

==========  ======  =======  =========  ========  =========  ===========  ==========
Crossing    PM deg  Gain dB  Offset mV  t_dec ns  Codes LSB  Headroom mV  vin dip mV
==========  ======  =======  =========  ========  =========  ===========  ==========
ss_hv_cold  87.8    61.2     -0.034     15.06     0          155.6        67.2
ss_lv_hot   91.6    53.4     -0.220     18.88     0          200.4        41.2
ff_lv_hot   90.6    50.6     -0.532     14.91     1          217.1        45.4
ff_hv_cold  90.9    61.1     -0.142     10.71     0          269.6        68.3
ss_rc_low   87.8    58.7     -0.073     12.69     0          195.6        41.5
ff_rc_high  92.0    60.2     -0.435     17.24     0          272.1        60.7
sf_lv_cold  85.4    58.9     -0.054     12.77     0          179.4        52.1
fs_lv_cold  92.1    57.5     -0.317     16.34     0          200.8        36.8
==========  ======  =======  =========  ========  =========  ===========  ==========

Every crossing converts the eight inputs within 1 LSB, with the margin,
the offset and the decision time well inside the rows' limits. The larger
switch costs about 4 ns of decision time (more capacitance on pout) and
moves the nominal trip point at the hot corners: -0.53 mV at ff_lv_hot,
against -0.03 mV with the 0.35 um switch. That is the switch's residual
channel charge, which the hold switch on vcmp, the same cell, cancels only
in part at 1.62 V and 85 C; ff_lv_hot's codes read one high on six of the
eight inputs for the same reason. In CI the offset row's 20 samples gave
a mean of -0.48 mV and a sigma of 0.125 mV at ff_hot (|mean| + 3 sigma
0.86 mV), so with a similar sigma this crossing would stand near 0.9 mV of
the 1 mV limit.

Present tree: slow vcmp filter, damped decoupling
-------------------------------------------------

Commit 60b8f83, with the vcmp filter at about 730 kohm, the wake switch,
the hold switch's second dummy (``doc/vcml_history.rst``) and the damped
vdd decoupling (``doc/failures/supply_ringing.rst``), run on 2026-12-26
with ``make crossings`` and nothing else beside it (``build/crossings``).
The last column is the codes run's ``vcml_excursion_mv``.

==========  ======  =======  =========  ========  =========  ===========  ==========  ========
Crossing    PM deg  Gain dB  Offset mV  t_dec ns  Codes LSB  Headroom mV  vin dip mV  vcml mV
==========  ======  =======  =========  ========  =========  ===========  ==========  ========
ss_hv_cold  87.9    61.2     -0.034     13.67     0          156.5        69.4        26.5
ss_lv_hot   91.6    53.4     0.015      19.54     0          198.9        42.5        29.0
ff_lv_hot   90.7    50.6     -0.151     14.44     0          213.9        47.8        20.2
ff_hv_cold  90.9    61.1     -0.083     10.65     0          272.1        74.2        17.1
ss_rc_low   87.8    58.7     -0.054     12.91     0          195.6        42.3        19.7
ff_rc_high  92.1    60.2     -0.024     17.70     0          274.8        65.7        27.8
sf_lv_cold  85.4    58.9     -0.054     13.04     0          182.1        52.6        23.7
fs_lv_cold  92.1    57.5     -0.044     16.94     0          198.8        39.5        25.7
==========  ======  =======  =========  ========  =========  ===========  ==========  ========

Every crossing converts the eight inputs exactly. The nominal trip point
at ff_lv_hot is -0.15 mV instead of -0.53 mV: behind the slow filter the
hold switch's charge on vcmp cancels more of the auto-zero switch's charge
on the top plate, and the codes that read one high there are now right.
No mismatch run has been made at any crossing, so the offset row's margin
there rests on the nominal figure and on the row's sigma at the three
corners (0.05 to 0.11 mV in the CI run of commit 60b8f83).

Open
----

``top_plate_margin`` stands in ``signoff/pending``: the top plate comes
within 156.5 mV of vss at ss_hv_cold (c5 fall, vin = 1.0 V: the 1.98 V vss
switches pull the lower half down faster than the MSB's vref PMOS, at
VSG = 1.0 V, holds the MSB plate) and within 182 to 199 mV of a rail at
sf_lv_cold, ss_rc_low, fs_lv_cold, ss_lv_hot and ss_cold, against the
0.2 V design target. No crossing reaches a rail.
