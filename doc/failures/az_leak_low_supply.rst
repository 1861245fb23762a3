Top-plate leak at the low supply, hot
=====================================

Seen
  ``make crossings`` (extracted comp_core, ``build/crossings``) converted
  every code exactly at seven of the eight crossings, but at ff, 1.62 V,
  85 C four of the eight inputs read low: 968 for 972, 839 for 841, 707
  for 709 and 444 for 446. The rows' own corners were exact, ff_hot
  included.

Cause
  A short copy of the codes deck at that crossing, saving the top plate,
  pout and the preamp's folding nodes, showed the top plate rising by
  about 15 uV in every 10 ns while pout sat at its clamp, 1.50 V, after
  each large residue: about 4 nA into 2.7 pF, 3.6 mV over bits 8 to 6.
  The auto-zero switch, a pfet_01v8_lvt with L = 0.35 um and its gate on
  vdd, had only 0.12 V of gate voltage beyond its source at 1.62 V, the
  leak that the output clamp keeps away at 1.98 V
  (``doc/failures/az_leak_ff_hot.rst``). The same copy with the switch at
  L = 1 um (schematic) held the top plate flat while pout sat at 1.50 V.
  What is left is a step of about 0.7 mV as pout swings high, coupled
  through the gate-drain capacitance of the preamp's input device from
  its folding node, which returns when pout is equalized.

  A wider output clamp was tried first, on the schematic at the same
  crossing: W = 16 and 48 um held pout to 1.39 and 1.30 V, but the top
  plate still moved by 1.8 and 1.3 mV over bits 8 to 6.

Fix
  The switch has L = 1 um. At W = 2 um (with its dummy at 1 um) the
  crossing converted every code exactly, but the switch's on-resistance,
  about three times that of 2 / 0.35, left the top plate short of settled
  after the large input steps at ss, 1.98 V, -40 C (28 LSB low at the 95 %
  input) and at sf, 1.62 V, -40 C (6 LSB), where the rows had been exact.
  The switch is now W = 6 um, L = 1 um, its dummy W = 3 um, L = 1 um, in
  ``design/xschem/azsw.sch`` and in the layout's size table; the vcmp hold
  switch is the same cell. Codes at those two crossings and at ff, 1.62 V,
  85 C then read 0, 0 and 1 LSB (``signoff sim signoff/crossings.toml
  codes``, extracted comp_core, on a copy of the project); the 1 LSB is a
  code one high on six of the eight inputs, from the larger switch's
  residual charge. ``doc/crossings.rst`` has every crossing's figures.
  In CI on a clean clone the phase margin reads 91.3, 90.7 and 90.6 deg at
  tt, ss_cold and ff_hot, against 92.5, 93.1 and 91.7 deg with the 0.35 um
  switch (``signoff sim``, extracted comp_core).

Cost
  The larger switch leaves more residual charge on the top plate than the
  hold switch on vcmp cancels. In the same CI run the offset row's 20
  samples at ff_hot gave a mean of -0.48 mV and |mean| + 3 sigma of
  0.86 mV, against 0.34 mV with the 0.35 um switch; the limit is 1 mV. It
  stands in ``signoff/pending`` as ``az_switch_charge``: the dummy and the
  hold capacitor want sizing to the new switch.
