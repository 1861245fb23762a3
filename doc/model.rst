Real-number model
=================

``rtl/surcap_model.sv`` models the analog part of the converter with real
numbers, and ``rtl/model_top.sv`` runs the real ``rtl/sar_ctrl.sv`` around
it, so every model code passes through the same logic as the transistor
converter. The model is used where a record is too long for ngspice: the
SNDR rows, which convert 4096 samples of a sine, and the DNL and INL over
all 1024 codes.

Equations
---------

When az opens at c5 rise, every bottom plate holds the input as it was one
tracking lag earlier, plus the input network's sampled noise:

    V_s = vin - (tau_source + R_on(vin) c_switch + tau_loop) dvin/dt + n_input

tau_loop is the reset loop's lag. While az is closed the preamplifier holds
the top plate, and on a moving input it stands off its rest level by an
amount in proportion to the slope. az stores that standoff with the sample,
so the array holds the input as it was tau_loop earlier.

At each strobe the top plate has moved from its auto-zero level by

    dV = sum_i C_i (V_b,i - V_s) / (sum_i C_i + c_dummy + c_top)

with V_b,i at vref for a bit on trial or kept, and at vss otherwise (the
dummy always at vss). The latch sees dV plus the part of the last step that
has not settled, the comparator noise stored when az opened and a fresh
decision noise, and it decides 1 when the sum is below offset_v. All draws
come from the parameter file's seed, so a run repeats exactly.

The model has no term for a code-dependent error beyond these. The
transistor converter shows none that is larger: the CI codes run gives the
ideal code on every input at the three corners, and the transitions at the
major carries lie within 0.04 LSB of ideal at tt (``doc/transitions.rst``,
a run on the tree with the W = 2 um auto-zero switch).

Parameters
----------

The ``model`` bench (``benches/model.py``, with the block runs in
``benches/blockruns.py``) measures every parameter at the corner and
mismatch sample that signoff gives it. It runs each block deck through
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so the comparator core is its
extraction, and writes the parameter file beside the run as ``params.txt``.

================  ====================================================================
Parameter         Measured by
================  ====================================================================
c_bit9..c_bit0    AC run of the array with this sample's mismatch, the current of each
c_dummy           bottom plate with the top plate driven.
c_top             AC run of the comparator fixture with az open: the top node's
                  capacitance less 1024 mismatch-free units.
offset_v          ``benches/offset.sp`` with the MIM mismatch turned off
                  (``sw_mm_cmim = 0``), so the array's mismatch, already in the bit
                  capacitances, is not counted twice. The trip is referred to the
                  top plate through the fixture's capacitive divider.
noise_sampled_v   ``benches/noise.sp``: the comparator's noise stored when az opens,
noise_decision_v  the noise of its decision window, and the share of the input
noise_input_v     network (the 500 ohm source and the TGs).
ron table         ``benches/ron_sweep.sp``: the input TG's on-resistance from 0 to
                  1.0 V in 10 mV steps.
c_switch          The charge-weighted load of one input switch: 64 units on the
                  switches of bits 9 to 6, fewer on bits 5 to 0.
tau_source_s      The 500 ohm source times the array and 60 fF of estimated wiring.
tau_loop_s        Transient of the comparator fixture with az closed, vin ramped at
                  0.4 V/us from 0.3 to 0.7 V and back: the top plate's standoff from
                  its rest level, the mean of both ramps, over the slope, times
                  C_node / (C_node - c_top) from the AC run above.
settle            The fraction of a step left 55 ns after it, through the slower of
                  the vref and vss switches with 64 units.
decision_s        20 ns, the latch delay used for the model's timing. The
                  ``decision_time`` row holds the circuit's own.
================  ====================================================================

The bench then converts a 0.9 full-scale sine of 4096 coherent samples at
bin 31 and at bin 2039 (248.9 kHz) and prints both SNDRs and SFDRs, and
``sndr_db``, the worse SNDR, which the ``model_sndr`` row holds. It
converts the bin 2039 sine once more with R_on held at its mean over the
sine's range and prints ``ron_loss_db``, the SNDR that the TG's R_on(vin)
costs.

Agreement with the transistors
------------------------------

The ``codes`` bench (``benches/codes.py``) measures the same parameters at
the nominal sample, runs ``benches/codes.sp`` on the transistor converter,
and converts in the model each input voltage that the transistor run
sampled. Its noise terms are set to zero, since ngspice's devices make no
noise in a transient run. Besides the transistor codes and their figures,
it prints ``diff_max_lsb``, the largest difference of the eight counted
codes, which the ``model_agreement`` row holds.

Those inputs are held still, so the lags do not enter there. ``make sine``
(``doc/sine.rst``) converts 32 samples of a sine at tt, ss_cold and ff_hot
on the transistors and in the model at the same instants, each with its
slope. In the run recorded there, every model code with ``tau_loop_s`` was
within 1 LSB of the transistors', and the model sampled 0.3 to 0.8 ns
later than they did. Without it, codes differed by up to 11 LSB.

Running the model
-----------------

``python3 -m surcap_meas.model`` compiles and runs the model on its own, for
example ``python3 -m surcap_meas.model --params params.txt sine --bin 2039``.
Without ``--params`` the model is ideal, which ``rtl/sar_ctrl_tb.sv`` uses
to check the logic.

``Model.dc`` in ``surcap_meas/model.py`` converts a list of levels, each
held for one conversion. Given ``slopes`` (V/s), it writes them as a second
column of the list, and the model lags each level against its own slope.

Planted fault
-------------

``tests/faults/cdac_bit_order.patch`` makes the array writer list the
bottom-plate ports from b0 up, so that the level above puts the MSB node on
the one-unit capacitor. Signoff applies it to a copy, rebuilds
``design/spice/cdac.sp`` and reruns the ``model_sndr`` row. In the run of
``.ci/run`` on commit 7dc39e2 the model's SNDR fell to 0.93 to 0.97 dB at
every corner and sample, and the fault was caught.
