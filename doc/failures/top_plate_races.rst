Top plate pushed towards a rail by races between bottom plates
==============================================================

Seen
  The codes run keeps the top plate inside the rails at every corner and
  crossing, but closer than the 0.2 V that the design aims at: 189.8 mV
  from vdd at ss_cold in CI (commit 60b8f83) and 156.5 mV from vss at the
  ss, 1.98 V, -40 C crossing (``doc/crossings.rst``).

Cause
  Two events set the two sides.

  Low side, at c5 fall with vin near vref. Both groups leave the input
  together: the MSB plate goes from vin to vref through its vref PMOS and
  the lower half from vin to vss through the vss NMOS. With the top plate's
  parasitic small, the two plates stand on either side of a series pair of
  array halves, and at the first instant both sit at vref x R_vss / (R_ref
  + R_vss). The top plate therefore falls by vref x (1/2 - R_vss / (R_ref +
  R_vss)) below its final level, whatever vin is. The vref PMOS sees only
  VSG = vref = 1.0 V, about 2 kohm a switch at -40 C, while the NMOS sees
  the whole supply, about 0.7 kohm at 1.98 V, so the undershoot is about
  0.24 V and the top plate reaches 156.5 mV.

  High side, at c6 fall of a conversion of 0 V. The MSB plate goes from
  vref to vss and bit 8 from vss to vref. A copy of the CI codes deck at
  ss_cold, cut to the first conversion and saving the plates and their
  gate drives (``ngspice`` on the run folder of the CI run of 60b8f83),
  shows the order. Both gates of each of the MSB's eight unit switches
  rise (refb opens the PMOS, zero closes the NMOS) while both gates of
  bit 8's four fall, within about 0.3 ns. Through their gate-drain
  capacitance and channel charge the eight rising pairs lift the MSB plate
  to 1.044 V, 44 mV above vref, before its NMOS pulls it down, and the top
  plate rises from its MSB trial level of 1.388 V to 1.426 V. The plates of
  bits 8 and 7 follow the top plate by 40 and 27 mV through their switches.
  Bit 8's four falling pairs cancel only half of the kick, because every
  bit drives its unit switches in proportion to its capacitance.

Attempts
  Both were made in copies of commit 0ec6620 with ``signoff sim`` of the
  codes bench at ss_cold (``signoff/surcap.toml``) and at ss_hv_cold
  (``signoff/crossings.toml``), comp_core extracted, nominal devices, on
  2026-12-26. Neither was kept.

  =========================================  ==================  ======================
  bpsw change                                ss_cold headroom    ss_hv_cold headroom
  =========================================  ==================  ======================
  None (CI of 60b8f83, crossings run)        189.8 mV            156.5 mV
  10 kohm poly in series with both switches  139.7 mV            296.0 mV
  1 kohm poly in series with the vss switch  176.4 mV            355.6 mV
  =========================================  ==================  ======================

  The 10 kohm resistors (``res_high_po_0p35``, L = 11 um) make both paths
  alike, which ends the low-side undershoot. But the MSB plate, which
  anchors the top plate while the lower half returns to vin at c0 rise,
  now holds only through the resistor, and the top plate rose to 1.48 V
  there, 150 mV higher than before.

  The 1 kohm resistor (L = 1.1 um) in the vss path alone matches the two
  paths at ss_cold and leaves the anchor almost as stiff. It moves the low
  side to 355.6 mV. The high side's worst instant is still c6 fall of the
  conversion of 0 V, and the slower fall of the MSB plate lets it come 13
  mV closer to vdd, 176.4 mV.

Open
  The two sides pull against each other. The low side wants the lower
  half's vss conductance matched to the MSB's vref conductance at c5 fall,
  which the 1 kohm resistor does at ss_cold. The high side wants less gate
  charge on the MSB's switches than on bit 8's, or the MSB's kick taken
  while its plate is still held, and fewer MSB switches would weaken its
  vref conductance at c5 fall again. A fix that meets both changes the
  bottom-plate switch and its drive, and it is left for when ``bpsw`` and
  the drivers are drawn, so that the cell is changed and drawn once.
  ``top_plate_margin`` stays in ``signoff/pending``.

With the array drawn
  The drawn array adds about 290 fF between the top plate and vss (its
  shield, ring and substrate, ``doc/cdac_layout.rst``), so the same races
  move the top plate less. In the CI codes run of commit bfd02ae, with
  every analog leaf extracted, the top plate came within 238.8 mV of vdd
  at ss_cold, and the codes bench of ``signoff/crossings.toml`` at ss,
  1.98 V, -40 C (commit cba5524, the same leaves) gave 282.7 mV. Both clear
  the 0.2 V target, with no change to the switch or its drive. The other
  six crossings were not rerun, so the row stays open until they are.
