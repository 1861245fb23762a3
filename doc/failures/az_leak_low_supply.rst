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
  The switch and its dummy have L = 1 um (W = 2 and 1 um) in
  ``design/xschem/azsw.sch`` and in the layout's size table; the vcmp
  hold switch is the same cell. The loopgain run read 90.1, 87.8 and
  89.7 deg at tt, ss_cold and ff_hot, and 89.6 deg at the crossing
  (``signoff sim ... loopgain --samples 0``, extracted comp_core, runs in
  ``build/fix``), against 92.5, 93.1 and 91.7 deg before.
