Offset after full-scale conversions
===================================

Before every bit the equalize switches set pout and pref to vcml, the
latch reference, and the preamplifier integrates from there. The charge
that the equalize pulses empty into vcml follows the decisions, so vcml
and the state of pout and pref carry the code history into the next
conversion. The offset and decision benches start from the operating
point, where no equalize current has flowed, so they cannot see this.

Latch reference filter
----------------------

vcml was fed from the vcm pin through 137 kohm (res_high_po_0p35,
L = 150 um) onto 12 pF, a 1.6 us time constant, which kept the history of
several conversions. ``design/spice/vcmhold.sp`` now uses L = 10 um, about
9.1 kohm, so vcml recovers within a bit cycle. The codes bench of CI prints
``vcml_excursion_mv``, vcml's largest move from its rest level over the
whole run. The smaller resistor did not make that figure smaller: the
clean-clone CI run of commit d1a4e4a read 49.3, 42.9 and 53.0 mV at tt,
ss_cold and ff_hot, and the same codes run at tt on a copy of that tree
with the 137 kohm resistor read 34.1 mV. Both gave every code exactly.
Why the largest single move grew has not been looked into. The codes
depend on the shift of the trip point, which the history run below
measures.

History run
-----------

``benches/offset_history.sp`` runs the offset bench's fixture and
bisection after four full-scale conversions, two at 0 V and two at vref in
either order. Each history conversion tracks its input and then holds the
MSB trial for all ten strobes, so that every decision drives the preamp to
the same side. A real conversion's later residues are smaller, so the run
overstates the history. The fifth conversion is the offset bench's own:
az opens at c5 rise, the MSB trial goes on at c5 fall and the latch strobes
once at c6 rise. You run it, with the plain offset bench beside it, with::

    make offset-history

The table holds the trip point above vref/2 in mV, on the grid of the
offset bench's bisection (9.8 uV), from ``make offset-history`` on
2026-12-25 (schematic leaf cells, comp_core extracted, no mismatch). The
137 kohm column comes from the same run on a copy of the tree with the old
resistor, at ff_hot only.

=====================  ==========  ==========  =====================
Run                    tt          ff_hot      ff_hot, 137 kohm
=====================  ==========  ==========  =====================
Plain offset bench     -0.1709     -0.4443     -0.4443
vref conversions last  -0.0537     -0.3760     -0.3271
0 V conversions last   -0.2393     -0.4834     -0.5420
Largest shift          +0.117      +0.068      +0.117
vcml excursion (mV)    33.1        25.2        109.1
=====================  ==========  ==========  =====================

The smaller resistor cut vcml's excursion in this run from 109 to 25 mV and
the worst shift at ff_hot from 117 to 68 uV, but the shift stays above the
50 uV that the converter can afford, and it is largest at tt, where the
preamp's gain is highest. vcml is therefore not the main path.

Cause still open
----------------

A single run at the plain bench's trip point (-0.171 mV), with pout, pref,
vcml, vcmp and the bias nodes saved, read them 1 ns before the strobe. The
bias nodes and vref agreed with the plain bench within 0.1 mV. vcml and
vcmp followed the vcm pin, which the history left 1.5 mV off its rest level
at the sampling instant. pref did not follow: it read 921.2 mV in the plain
bench, 968.1 mV after the vref conversions and 900.0 mV after the 0 V
conversions, against about 900 mV at vcml. pref is a passive node that
floats between equalize pulses, and the state that the history leaves on it
and on the latch survives the az phase, during which no equalize pulse
comes. Tying pout and pref to vcml for the whole az phase, or an equalize
pulse at c5 rise before the first trial, would remove that state. Neither
is built or run yet, and ``signoff/pending`` lists the shift as
``offset_history``.
