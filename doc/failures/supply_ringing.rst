Supply lead ringing after every clock edge
==========================================

Seen
  The whole-converter runs (codes, psrr, power and the agreement bench's
  converter) took 10 to 20 minutes each, and together more than half of
  CI's CPU time. A copy of the codes deck cut to its first 4.7 us, with
  ``rusage`` and the time steps written out (``signoff sim`` at tt,
  comp_core extracted, not part of CI), took 18,730 time points and 61,258
  Newton iterations, 30 % of the points rejected. Half of the accepted
  points fell in the first 10 ns after a clock edge, at steps of 50 to
  100 ps.

Cause
  vdd reaches the IP through 1 ohm and 1 nH, and the IP's own decoupling
  was three NMOS capacitors of about 13.5 pF straight on vdd. The lead and
  the 40 pF form a tank at about 800 MHz with a characteristic impedance of
  5 ohm, which the 1 ohm damps to a Q of about 5. Every clock edge rang it
  by about 2 mV peak to peak for 10 ns, and the solver followed the ringing
  with small steps. The same deck with the lead at 1 pH took 7,937 points
  and 33,572 iterations. The kit's MOS capacitor model is a lumped
  capacitor without the channel resistance that damps a real MOS
  decoupling capacitor.

Fix
  Each vdd decoupling capacitor sits behind its own poly resistor
  (``res_generic_po``, W = 10 um, L = 3 um, about 14.5 ohm), about 5 ohm
  for the three, which damps the tank. The converter
  (``design/spice/surcap_adc.sp``) and the comparator fixture
  (``benches/comp_fixture.sp``) have the same decoupling. The same 4.7 us
  deck then took 9,858 points and 37,728 iterations, and the ringing was
  below 0.02 mV peak to peak 5 ns after the edge. Two of the three
  capacitors behind one 4.8 ohm resistor left 12,019 points. vref keeps
  undamped capacitors, since its 10 ohm series resistance already damps
  the 2 nH lead and its switches need the charge at once.
