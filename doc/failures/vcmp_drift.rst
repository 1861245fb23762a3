Preamp reference drifting within a conversion
=============================================

Seen
  Every corner's codes run converted the middle of code 972 as 973, and at
  tt the middles of codes 51 and 577 came out as 50 and 576, with no
  mismatch and no device noise. The offset bench's mean was at most
  0.19 mV, so about 0.5 mV of the error depended on the code.

Cause
  A copy of the codes deck that also saved vcmp, vcml, vref, pout and pref
  (``signoff sim`` at tt, schematic) showed it at each strobe. vref stayed
  within 8 uV of 1.0 V and the top plate followed the array's charge, but
  vcmp moved by up to 1.5 mV between the sampling instant and the last
  decision, in a direction set by the earlier decisions (-0.53 mV at the
  LSB of the 51.5 LSB input, +0.77 mV at that of the 972.5 LSB input). Each
  equalize pulse empties pout, which the preamp has driven towards a rail,
  into vcml. Averaged over a cycle that is about 0.36 uA, which moved vcml
  by up to 54 mV through its 137 kohm filter resistor and the shared vcm pin
  by a few mV through the pin's 10 kohm. vcmp hung on the same pin through
  the same filter and followed it with its 1.6 us time constant. The
  preamp compares the top plate with vcmp, so every move of vcmp after the
  sampling instant adds to the residue.

Fix
  ``design/spice/vcmhold.sp`` holds vcmp on its capacitor from the sampling
  instant to the end of the conversion. The hold switch is a copy of the
  auto-zero switch, driven by the same azb and azd, with its dummy on vcmp.
  With the hold in place vcmp's filter no longer has to keep the pin's
  moves out during a conversion, so its resistor went from 137 kohm to
  about 18 kohm. The same run then read every one of the eight codes
  exactly, and vcmp stayed within 25 uV of its sampled value (the hold
  switch's residual charge, constant over the conversion).

Second failure: slow start-up
  The first hold capacitor was 12 pF. The codes run at ss_cold (extracted
  comp_core) then auto-zeroed the top plate 52, 13, 5 and 1.3 mV above
  vcm in its first four conversions, and the top plate came within 134 mV
  of vdd in the first. A short copy of the deck that saves vcmp showed why:
  the operating point at t = 0 is taken before the logic has closed the
  hold, so vcmp starts at 1.58 V, and through the 18 kohm filter and the
  hold switch (an lvt PMOS at 0.9 V, weak at ss_cold) it discharged with a
  time constant near 420 ns, only while az was closed. A real power-up
  starts it from 0 V, no better. The hold capacitor is now 2.7 pF, about
  the array's size, which also matches the switch's residual charge and
  kT/C on vcmp to those on the top plate. The same short run at ss_cold
  and ff_hot read vcmp within 0.4 mV of vcm 1 us after t = 0, and the first
  conversion's auto-zero level within 0.3 mV of vcm.

Third change: code history
  The 18 kohm filter let vcmp follow the vcm pin's recovery from the
  equalize charge during tracking, and the reset loop stored its lag, so
  the trip point moved with the code history by up to 0.12 mV. The filter
  is now about 730 kohm, a wake switch on rst_n ties vcmp to the pin during
  reset, and a second dummy on the hold switch's filter side keeps its
  channel charge from draining through the filter (``doc/vcml_history.rst``,
  ``doc/powerup.rst``).
