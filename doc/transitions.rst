Transitions at the major carries
================================

The codes and model_agreement rows convert inputs in the middle of their
codes, so they cannot see an error below 0.5 LSB. ``make transitions``
finds the input of each transition k-1/k at the major carries on the whole
transistor converter, and ``make model-transitions`` finds the same
transitions in the real-number model, so that you can compare the two to
a small fraction of an LSB. Neither is part of CI. The ideal transition
k-1/k lies at k LSB, with 1 LSB = vref / 1024.

The transistor bench
--------------------

``make transitions`` runs ``signoff sim signoff/transitions.toml
transitions --corner tt,ss_cold --samples 0 -j 2``, with comp_core
extracted from its layout (capacitance only) and the other cells from
their schematics. The command bench ``benches/transitions.py`` writes
``benches/transitions.sp`` with a source of its own: the converter from
reset, an uncounted 0 V and vref pair, then seven inputs, one from each of
seven transitions, low and high codes taken in turn so that every
conversion follows a large step. Two such decks run side by side for each
corner, one ngspice thread each, so the 14 transitions take eight steps of
two decks. Each transition starts in a window of +-2 LSB about its ideal
input and is halved at every step on the code that it gave, so 8 steps
leave it in a window of 1/64 LSB. The bench prints each transition's
error, the middle of its last window less k, as ``err_K_lsb``.

Transitions: 15/16, 31/32, 63/64, 127/128, 255/256, 383/384, 510/511,
511/512, 639/640, 766/767, 767/768, 895/896, 959/960 and 991/992.

The model
---------

``make model-transitions`` runs the model bench at tt and ss_cold without
mismatch (``signoff sim signoff/surcap.toml model --corner tt,ss_cold
--samples 0``), copies each corner's parameter file with the three noise
terms set to zero and converts, in ``benches/model_transitions.py``, every
input from k - 2 to k + 2 LSB in steps of 1/128 LSB. The first input that
gives code k bounds the transition. The script prints the model's error
and its difference from the transistors' error of the same corner
(transistors less model).

The run recorded here
---------------------

Made on 2026-12-26 on the circuit of commit 0ec6620, with the benches
above (``build/transitions`` and ``build/transitions_model``). The eight
steps took 53 minutes with about ten other simulations on the machine's
eight cores. The transistor errors are the middles of windows 1/64 LSB
wide, so each is good to +-0.008 LSB.

==========  ===========  ========  ============  ===========  ========  ============
Transition  tt           tt        tt            ss_cold      ss_cold   ss_cold
            transistors  model     difference    transistors  model     difference
==========  ===========  ========  ============  ===========  ========  ============
15/16       -0.039       -0.059    +0.020        -0.039       -0.035    -0.004
31/32       -0.039       -0.059    +0.020        -0.039       -0.035    -0.004
63/64       -0.039       -0.059    +0.020        -0.039       -0.035    -0.004
127/128     -0.055       -0.059    +0.004        -0.039       -0.035    -0.004
255/256     -0.039       -0.059    +0.020        -0.023       -0.035    +0.012
383/384     -0.039       -0.059    +0.020        -0.023       -0.035    +0.012
510/511     -0.039       -0.059    +0.020        -0.023       -0.035    +0.012
511/512     -0.039       -0.059    +0.020        -0.023       -0.035    +0.012
639/640     -0.039       -0.059    +0.020        -0.023       -0.035    +0.012
766/767     -0.039       -0.059    +0.020        -0.023       -0.035    +0.012
767/768     -0.023       -0.059    +0.035        -0.008       -0.035    +0.027
895/896     -0.023       -0.059    +0.035        -0.008       -0.035    +0.027
959/960     -0.023       -0.059    +0.035        -0.008       -0.035    +0.027
991/992     -0.023       -0.059    +0.035        -0.008       -0.035    +0.027
==========  ===========  ========  ============  ===========  ========  ============

All errors are in LSB. Every transistor transition lies within 0.055 LSB
of ideal at both corners, and within 0.035 LSB of the model's. The model's
error is the same at every transition, its offset term (52 uV at tt and 34
uV at ss_cold on the top plate). The transistors add a gain error of
about +0.02 LSB from the bottom to the top of the range, and no error that
follows the code.

.. image:: transitions.png

Earlier run
-----------

A run of 2026-12-25 on the tree that first held the non-overlapping drive
and the vcmp hold, with a 2 um wide auto-zero switch, timed out in its
eighth step. On its way it found inputs of 767.0 and 511.0 LSB converting
to 766 and 510, so the transitions 766/767 and 510/511 lay above their
ideal inputs. On the present circuit both lie 0.023 to 0.039 LSB below
ideal, like their neighbours: the code history that vcmp carried then
(``doc/vcml_history.rst``) is gone.
