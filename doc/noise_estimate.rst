Comparator noise estimate
=========================

The comparator stores its offset and low-frequency noise on the array's top
plate while the input is tracked, with the preamplifier closed in unity gain
through the auto-zero switch. When az opens (c5 rise) the noise of the loop
at that instant is frozen on the array. At each of the ten decisions (c6
rise to c15 rise, 125 ns to 1250 ns after sampling) pout is equalized to
vcml, the open preamplifier integrates the residue on pout for about 54 ns,
and the StrongARM latch strobes. A decision therefore sees the stored sample
of the preamplifier's noise and its noise over the integration window.
Noise that changes little between the two cancels, which is how auto-zero
removes flicker noise.

ngspice has no periodic noise analysis and its devices are silent in a
transient run, so the figure is an estimate built from small-signal
``.noise`` runs in the two states of the core. The testbench is
``benches/noise.sp``, and its figure ``noise_mv_rms`` is judged by the
stretch row noise (at most 0.2 mV rms, gates nothing).

Running the estimate
--------------------

You run one corner with::

    signoff sim signoff/surcap.toml noise --corner tt --samples 0 --out build/docruns/noise_tt

and the same with ``ss_cold`` and ``ff_hot``. A corner takes about 6 s on one
thread. The log ``build/docruns/noise_CORNER/spec/noise/CORNER/run.log`` also names
the worst decision and the noise of each poly resistor on the array.

The deck holds two copies of the core, each with its own supply, bias and
common-mode filters, so that no noise source is shared between them.

Sampling state
  az closed, equalize open, latch in reset. The array (about 2.7 pF at tt)
  sits on vin through the 16 unit TGs and the 500 ohm source, as in
  tracking. A 0 V source in series with the preamplifier's inverting gate
  (``vprobe``) gives the loop's transfer from the gate to the array in an
  ``.ac`` run.
Decision state
  az and equalize open, latch in reset, top plate and gate joined as in the
  converter. pout is loaded exactly as in the core. A noiseless 1 Gohm
  resistor from pout to the gate sets the auto-zero level in DC, and a 1 F
  capacitor from the gate to the drive source makes the gate follow that
  source at every analysed frequency. A second noiseless 1 Gohm holds pref
  at vcml. These elements belong to the testbench only.

Every run uses the same grid (200 points a decade, 1 kHz to 10 GHz) and
ngspice's default solver, because KLU breaks ``.noise``.

Parts of the estimate
---------------------

Sampled noise
  The charge that az freezes sits across the array, so the stored noise is
  read between the top plate and the mean of the two bottom-plate nodes (b9
  and blo, 512 units each). The top and bottom plates moving together above
  the loop's bandwidth store nothing. The comparator's part is the
  integrated output noise less the input network's, from 100 kHz to 10 GHz.
  Below 100 kHz the stored noise returns at every decision and cancels (the
  auto-zero factor below is under 0.6 there even for the last decision).
Input network
  The share of the 500 ohm source and every device of the 16 unit switches,
  from 1 kHz to 10 GHz. This is the array's own sampled noise, which the
  converter's SNDR budget already holds, so it is printed apart and left out
  of the comparator's total.
Decision noise
  The open preamplifier's output noise on pout against pref, referred to the
  gate, weighted by the integration window ``|sin(pi f T)/(pi f T)|^2`` with
  T = 54 ns and by the auto-zero factor ``4 sin^2(pi f dt)``, integrated from
  1 kHz to 10 GHz. The deck takes the worst of the ten decisions (dt = 125 ns
  to 1250 ns). Both oscillating factors are averaged over each grid cell,
  because above about 20 MHz they swing faster than the grid.
Total
  ``noise_mv_rms`` is the root sum of squares of the sampled and decision
  parts.
Strobe gain
  The change on pout 54 ns after a 1 mV step on the gate, from a short
  transient run of the decision copy. The latch's own noise is divided by
  this gain.

The deck also checks that each poly resistor on the path (``xbias.xr1``,
``xvcm.xrcmp`` and ``xvcm.xrcml``) makes noise, and voids the run if one is
silent.

The double count and the correlated figure
------------------------------------------

Note that the total counts the preamplifier's stored noise twice above about
1 MHz. The auto-zero factor ``4 sin^2(pi f dt)`` is the spectrum of the
difference between the noise at the decision and a copy of itself dt
earlier, so it already contains one stored sample, taken through the
integration window. The sampled part adds the stored sample a second time,
taken through the loop. At high frequencies the factor averages 2, which
counts the window's noise twice. At low frequencies the sampled part is not
cancelled at all, which is why it must start at 100 kHz.

The deck therefore also prints ``correlated_mv_rms``, which subtracts the
stored sample from the window's mean for each decision::

    E(dt) = S_stored + integral of S_gate(f) [ W(f)^2 + 2 W(f) Re(H(f) exp(j 2 pi f (dt - T/2))) ] df

Here S_stored is the comparator's stored noise from 1 kHz to 10 GHz, S_gate
the decision state's gate-referred noise density, W the window's sinc, and
H(f) the loop's transfer from the gate to the array (close to -1 below the
loop's bandwidth). The formula keeps the phase between the stored sample
and the window, which the sum of the two parts loses. It holds as long as
the loop carries the preamplifier's noise as H(f) times its gate-referred
density. A copy of the tt deck that prints both (schematic, checked once,
not kept) found the sampling run's density and that product within 1% of
each other below 40 MHz, where nearly all of the cross term lies. The correlated
figure is the better estimate of the comparator's noise. The stretch row
judges ``noise_mv_rms``, which is 17% to 20% higher.

Results
-------

All figures come from the noise runs of ``signoff run
signoff/surcap.toml`` that ``.ci/run`` made on a clean clone of commit
60b8f83 on 2026-12-26 (the same deck and corners as above, report in
``build/signoff/surcap/spec/noise``), with comp_core simulated from its
extracted layout (capacitance only) and the other cells from their
schematics, nominal devices, in mV rms unless a unit is given.

==========================  ========  ========  ========
Figure                      tt        ss_cold   ff_hot
==========================  ========  ========  ========
``sampled_mv_rms``          0.1278    0.1035    0.1588
``input_network_mv_rms``    0.0106    0.0084    0.0126
``decision_mv_rms``         0.1615    0.1425    0.1828
``noise_mv_rms``            0.2060    0.1761    0.2422
``correlated_mv_rms``       0.1723    0.1454    0.2057
``strobe_gain`` (V/V)       300.2     306.4     287.9
==========================  ========  ========  ========

``noise_mv_rms`` meets the 0.2 mV stretch row at ss_cold and misses it at
tt and ff_hot. The correlated figure is 0.206 mV at ff_hot, also just over.
The extraction and the 6 um auto-zero switch add capacitance on pout,
which lowers the strobe gain by about a third against the schematic with
estimated wire loads, and raises the decision part a little.

The poly resistors all make noise. Their shares on the array, from 1 kHz
to 10 GHz, are in this table (uV rms, same runs). The vcmp filter's
resistor is about 730 kohm on the 2.7 pF hold capacitor, a corner near
80 kHz, so that vcmp does not follow the vcm pin's moves within a
conversion (``doc/vcml_history.rst``). With the former 18 kohm it gave
11.9 uV at tt, and with 137 kohm and no hold 18.8 uV. The estimate counts
xrcmp's noise on the array in full, although vcmp holds the same sample
from the same instant, so that most of it cancels at the decisions.

==================  ======  =======  ======
Resistor            tt      ss_cold  ff_hot
==================  ======  =======  ======
``xvcm.xrcmp``      4.01    3.66     4.21
``xbias.xr1``       1.02    0.60     1.58
``xvcm.xrcml``      0.21    0.18     0.23
==================  ======  =======  ======

The input network's share is well below the array's kT/C (39 uV for 2.7 pF
at 27 C). The loop holds the top plate only up to its unity-gain frequency,
8.98 MHz at tt in the loopgain run (``signoff sim signoff/surcap.toml
loopgain --corner tt --samples 0 --out build/docruns/loopgain_tt``,
extracted comp_core). Above it the two plates move together and store nothing. Most
of the noise on the array is the preamplifier's own.

What the estimate leaves out
----------------------------

* The StrongARM latch's own noise, which ``.noise`` cannot reach in a clocked
  latch. Divided by the strobe gain, it would move the total by 1% only if it
  exceeded about 11 mV rms at ss_cold (12.5 mV at tt, 14.1 mV at ff_hot).
* The kT/C noise left on pout and pref when the equalize switches open. By
  hand, 20 to 30 fF on pout hold about 0.4 mV rms, which the strobe gain
  turns into about 1 uV at the input.
* The noise of vref and of the bottom-plate switches during the decisions.
  The decision copy drives the gate from an ideal source in place of the
  array.
* The shape of the window. The preamplifier is a leaky integrator, so its
  window weights late noise more than the flat window does. The window is
  54 ns at every corner, though the equalize pulse, and with it the window,
  varies a little with the corner.
* The top plate's few tens of fF to ground, about 2% of the array, in the
  stored charge.
* Noise below 1 kHz, all of which auto-zero removes.
* Mismatch (nominal devices only). The core is simulated from its
  extraction, which holds capacitance but no wire resistance.
