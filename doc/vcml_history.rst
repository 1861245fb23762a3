Offset after full-scale conversions
===================================

Before every bit the equalize switches set pout and pref to vcml, the
latch reference, and the preamplifier integrates from there. The charge
that the equalize pulses empty into vcml follows the decisions. It moves
vcml and, through vcml's filter, the vcm pin, so the code history can
reach the next conversion's trip point. The offset and decision benches
start from the operating point, where no equalize current has flowed, so
they cannot see this.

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
2026-12-26 (schematic leaf cells, comp_core extracted, no mismatch), on
the tree with the slow vcmp filter, the wake switch, the second hold dummy
and the damped vdd decoupling described below. The last two columns are
the same run on 2026-12-25, with the 18 kohm vcmp filter.

=====================  ==========  ==========  ==========  ==========
Run                    tt          ff_hot      tt, before  ff, before
=====================  ==========  ==========  ==========  ==========
Plain offset bench     -0.0537     -0.1123     -0.1709     -0.4443
vref conversions last  -0.0537     -0.1318     -0.0537     -0.3760
0 V conversions last   -0.0244     -0.1123     -0.2393     -0.4834
Largest shift          +0.029      -0.020      +0.117      +0.068
vcml excursion (mV)    35.1        24.1        33.1        25.2
=====================  ==========  ==========  ==========  ==========

The largest shift is 29 uV, three steps of the bisection, against the
50 uV that the converter can afford.

Cause
-----

A copy of the history bench that runs each order once at -0.171 mV and
saves the comparator's nodes (``signoff sim`` at tt, on the tree before
the fix) showed where the history goes. pout and pref follow vcml after
the equalize pulse at c5 fall in both orders, and vcml differs between
them by 2.6 mV, which the preamp's gain of about 300 makes negligible.
The difference lies on the preamp's input. 5 ns before az opened, the top
plate sat 0.051 mV below vcmp after the vref conversions and 0.242 mV
below it after the 0 V conversions. vcmp was still moving, by -0.88 mV and
+0.71 mV over the last 125 ns of tracking. The equalize charge of the
history conversions flows out through vcml's filter and the vcm pin's
10 kohm source, so the pin is a few mV off when tracking starts and
recovers with a time constant of about 230 ns by hand (19 kohm on vcml's
12 pF). vcmp followed the pin through its 18 kohm filter (50 ns on
2.7 pF), and the reset loop holds
the top plate on vcmp with a lag of its closed-loop time constant, so az
stored the lag times vcmp's slope. This is the same lag that sets the
converter's aperture delay (design review E7).

Fix
---

``design/spice/vcmhold.sp`` makes vcmp's filter slow, so that vcmp no
longer follows the pin's recovery: the resistor is L = 800 um
(res_high_po_0p35, about 730 kohm), a time constant of about 2 us with
the 2.7 pF hold capacitor. With the nodes saved as above, L = 200 um left
the two orders 0.108 and 0.216 mV apart at the same instant, and
L = 800 um 0.172 and 0.171 mV. Two more changes came with it.

* A wake switch (pfet_01v8_lvt, W = 2 um, L = 0.35 um, gate on rst_n)
  ties vcmp to the vcm pin while rst_n is low, since vcmp could not charge
  through the slow filter in time after power-up (``doc/powerup.rst``).
* The hold switch has a second half-size dummy, on the filter side. Two
  runs of ``make offset-history`` with the slow filter, before and after
  the damping, moved the trip point at ff_hot by -29 and -49 uV after the
  vref conversions and by 0 and -29 uV after the 0 V ones, the same
  direction after either history, and ``make powerup`` read vcmp 2.6 mV
  (tt) and 4.5 mV (ff_hot) below vcm at the eighth sampling instant. The
  explanation that fits both is the hold switch's own channel charge: the
  half that lands on the filter side at each opening drained through the
  filter, so vcmp was recharged through 730 kohm in every tracking phase,
  and the loop stored that ramp's lag. The dummy takes that half back.
  With it, ``make powerup`` read vcmp between 0.02 mV below and 1.16 mV
  above vcm at the eighth instant, and ``make offset-history`` gave the table above.

vcml keeps its 9.1 kohm filter, and its excursion in the history run is
unchanged (35.1 and 24.1 mV). Through the equalize switches it reaches
the trip only through the preamp's gain.

The plain trip point also moved, by +0.12 mV at tt and +0.33 mV at
ff_hot, most of it with the slow filter alone (-0.0635 and -0.1807 mV
before the damping and the second dummy). Behind 730 kohm the filter side
of the hold switch takes less of its channel charge, so the charge that it
leaves on vcmp cancels more of the auto-zero switch's charge on the top
plate. The offset row of CI holds that with its mismatch samples.
