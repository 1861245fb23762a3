Noise bench's strobe-gain run stopping at its last time point
=============================================================

Seen
  With every analog leaf extracted, the model bench at ss_cold, mismatch
  sample 2, failed in its noise block run: ngspice reported ``Timestep too
  small; time = 5.6e-08`` on ``vlclk_o#branch`` in the 56 ns transient
  that measures the preamplifier's gain at the strobe, and then ``Error:
  incomplete or empty netlist``. Ending the run at 60 ns failed the same
  way at 60 ns. The measures before the stop had values, and no node moved
  near the end (the latch clock's current changed by under 1 pA over the
  last 20 points).

Cause
  A trapezoidal step that cannot close onto the stop time of this one
  netlist, under the run folder's ``.spiceinit`` (``ngbehavior=hsa``).
  Without that file the same deck passed, which is why a plain ``ngspice``
  rerun first hid it.

Fix
  ``benches/noise.sp`` runs that transient with Gear integration. The deck
  that failed then passes, and its strobe voltage moves by 2 uV (0.5933477
  to 0.5933455 V). A 0.02 ns step limit also passed, but Gear was kept as
  the change that does not depend on one step size.
