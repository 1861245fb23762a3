Top-plate leak at ff_hot
========================

Seen
  The first full sign-off run converted within 1 LSB at tt and ss_cold, but
  at ff_hot every code read low, by up to 30 LSB at the 95 % input. Between
  bit trials the top plate drifted towards 0.9 V, about 3 mV in 200 ns when
  it sat 50 mV below.

Cause
  Between equalize pulses the preamp integrates, and its output ran up to
  1.86 V. The auto-zero switch (pfet_01v8_lvt, gate on vdd) then had only
  -0.12 V of gate drive and leaked from the preamp output into the top plate.
  An operating point at ff_hot with the switch open and the top plate held at
  0.85 V read 43 nA into it.

Fix
  The preamp has an output clamp, a pfet_01v8_lvt of W = 4 um and L = 1 um
  from its output to vss with its gate on vcml. It limits the output to about
  1.5 V at ff_hot, and the same operating point then reads 7 pA. The clamp
  is off while the output rests at vcml, and the preamp's gain in the reset
  loop with the clamp in place is 60.5 dB at 1 Hz at ff_hot, read by the loopgain bench
  with its probe at the preamp's gate (``signoff sim``, schematic). An
  earlier version of this note quoted 81.1 dB, which was the array's
  reactance at 1 kHz over the core's output impedance, read with the probe
  outside the loop. ``refcopy`` copies the clamp's junction on pref.
  The codes run at ff_hot then gave every code within 1 LSB. These runs are
  ``signoff sim`` runs on the schematic.

Later
  At 1.62 V and 85 C the clamp's 1.5 V no longer kept the switch off, and
  the leak returned; the switch now has L = 1 um
  (``doc/failures/az_leak_low_supply.rst``).
