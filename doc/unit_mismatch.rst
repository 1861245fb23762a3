Array unit mismatch
===================

The array's unit is a 1 x 1 um ``cap_mim_m3_1``, the DRC minimum, about
3.46 fF at ss_cold and 2.65 fF at tt with its perimeter. The kit's
continuous mismatch model, the one that signoff's mismatch samples draw
from, gives this unit about 0.41 % sigma. The kit's older model of the same
device gives about 2.5 %. The SNDR row and the linearity rest on whichever
of the two holds in silicon, so the model was run with the unit's sigma as
an input, from the kit's figure up to well past the older one.

How the sweep runs
------------------

``make unit-mismatch`` runs the model bench at ss_cold without mismatch
(``signoff sim signoff/surcap.toml model --corner ss_cold --samples 0``)
and hands its parameter file to ``benches/unit_mismatch.py``. For each
sigma the script draws 20 arrays from fixed seeds. A bit of n units gets a
relative error of sigma / sqrt(n) times a unit Gaussian, on top of the
nominal capacitance that the block run measured, so the wiring and the
perimeter stay as extracted from the schematic. Every array converts the
model bench's two sines (bins 31 and 2039 of 4096, 0.9 full scale) and a
slow ramp of 21,000 conversions, with the corner's comparator and sampling
noise left in. The SNDR is the lower of the two bins, as in the
``model_sndr`` row. DNL and INL come from the ramp's histogram, with about
20 hits a code, so they carry about 0.2 LSB of counting noise. Nothing in
the kit, the lock or the CI configuration changes.

The run recorded here
---------------------

Made on 2026-12-26 with ``benches/unit_mismatch.py`` and the options of
``make unit-mismatch``, on the model of commit 0ec6620 and the nominal
ss_cold parameters of the model bench on that tree (model, parameters from
the schematic with comp_core extracted). Nominal SNDR at ss_cold is 59.52
dB at bin 31 and 59.55 dB at bin 2039.

=========  ======  ===============  ==================  =============  ===============  ===============
Sigma (%)  Arrays  SNDR worst (dB)  SNDR median (dB)    Below 56 dB    Worst abs DNL    Worst abs INL
=========  ======  ===============  ==================  =============  ===============  ===============
0.41       20      59.22            59.45               0              0.42             0.40
1.0        20      58.72            59.18               0              0.81             0.57
1.5        20      57.88            58.82               0              0.76             0.76
2.0        20      56.75            58.20               0              1.01             0.89
2.5        20      56.36            58.08               0              1.01             1.04
3.0        20      55.00            57.80               4              1.99             1.13
4.0        20      47.28            55.71               11             3.21             2.88
=========  ======  ===============  ==================  =============  ===============  ===============

DNL and INL are in LSB, endpoint INL, the worst over the 20 arrays.

Every array meets the 56 dB row up to 2.5 % sigma, the older model's
figure, with 0.36 dB to spare in the worst one. At 3 % four arrays of 20
miss it, and at 4 % more than half do. So the row is lost between 2.5 and
3 % unit sigma, about six times the kit's continuous figure. With the older
model's 2.5 % the worst arrays have an INL of about 1 LSB and a DNL of
about 1 LSB, which a sensor channel that uses the codes as a ruler, and not
only as a spectrum, must allow for.

A 2 x 2 um unit
---------------

The 2 x 2 um unit is the smallest that the kit's generator draws. It has
about 3.3 times the capacitance of the 1 x 1 um unit (9.5 pF for the array
at tt, 11.5 pF at ss_cold) and, by the area law, half the sigma. Tried in
a copy on the transistor rows at tt and ss_cold, it misses the codes and
supply rejection rows by up to 88 LSB as a plain swap, because the
preamplifier's tail current cannot pull the larger top plate back from
the input's kick before az opens. With twice the bias current it still
misses codes by 4 LSB at ss_cold and draws twice the power. The array
stays with the 1 x 1 um unit, which keeps the 56 dB row up to the older
model's sigma. The figures of both units side by side are in
``doc/design_review.rst`` (E5).
