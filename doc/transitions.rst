Transitions at the major carries
================================

``make transitions`` bisects, on the whole transistor converter at tt, the
input of each transition k-1/k at the major carries and prints each one's
error from ideal (k LSB, with 1 LSB = vref / 1024). It is not part of CI.
The bench is ``benches/transitions.py``, a command bench of
``signoff/transitions.toml``. It runs ``benches/transitions.sp``: the
converter from reset, an uncounted 0 V and 1.0 V pair, then three inputs,
one from each of three transitions, taken low and high in turn. Four such
decks run side by side, one ngspice thread each, so the twelve transitions
take eight runs of four decks. Each transition starts in a window of
+-2 LSB around its ideal input and is halved at every run on the code
that it gave, so that 8 steps resolve it to 1/64 LSB.

Transitions: 15/16, 31/32, 63/64, 127/128, 255/256, 383/384, 511/512,
639/640, 767/768, 895/896, 959/960 and 991/992.

The run recorded here
---------------------

Made on 2026-12-25 with ``make transitions`` on the tree of the commit
that first held the non-overlapping drive, the vcmp hold and the drawn core
(comp_core extracted, capacitance only; the other cells from their
schematics; no mismatch, no device noise). Its auto-zero switch was W = 2
um, L = 1 um, not the W = 6 um of the present tree. The machine was loaded
with 16 other simulations, and the bench, then allowed 60 minutes, timed
out during its eighth step, so signoff printed no figure. The figures below
are read from its log, ``build/transitions/spec/transitions/tt/command.log``,
which records every step's input and code: after seven steps each
transition lies in a window of 1/32 LSB.

==========  ================================  =================
Transition  Input window after 7 steps (LSB)  Error (LSB)
==========  ================================  =================
15/16       15.969 to 16.000                  -0.016 +- 0.016
31/32       31.969 to 32.000                  -0.016 +- 0.016
63/64       63.969 to 64.000                  -0.016 +- 0.016
127/128     128.000 to 128.031                +0.016 +- 0.016
255/256     255.969 to 256.000                -0.016 +- 0.016
383/384     383.969 to 384.000                -0.016 +- 0.016
511/512     511.969 to 512.000                -0.016 +- 0.016
639/640     640.000 to 640.031                +0.016 +- 0.016
767/768     767.969 to 768.000                -0.016 +- 0.016
895/896     896.000 to 896.031                +0.016 +- 0.016
959/960     959.969 to 960.000                -0.016 +- 0.016
991/992     991.969 to 992.000                -0.016 +- 0.016
==========  ================================  =================

Every transition lies within 0.04 LSB of ideal, against the 0.5 LSB
target. Before vcmp was held (``doc/failures/vcmp_drift.rst``), mid-code
inputs converted 1 LSB off; that error is gone at the carries too.

The log also shows two inputs on the way that gave a code one below the
ideal: 767.0 LSB gave 766 and 511.0 LSB gave 510. So the transitions
766/767 and 510/511 lie above their ideal inputs, and codes 767 and 511 are
narrower than 1 LSB by an amount that this run does not measure. Those two
transitions are not among those bisected.

Not done
--------

The bench was not rerun on the present tree with the W = 6 um switch, and
no run has completed with all eight steps. The bench now allows 180
minutes.
