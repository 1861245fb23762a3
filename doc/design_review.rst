Design review
=============

The plan's review found R1 to R9 by reading and hand calculation. A second
reading of the plan and the specification raised three more cases, C1 to C3
below. This table says, for each, what fails, how badly, what was built
about it and which run covers it. A review of the first circuit then
found D1 to D6, and a review of the whole converter after them found E1 to
E8, at the end. "CI" means the runs of
``signoff run signoff/surcap.toml`` and ``signoff run
signoff/comp_core.toml`` that ``.ci/run`` makes. Figures quoted here come
from the runs that are named beside them. R1 to R9 and C1 to C3 quote the
schematic as it stood then, unless they name the extracted core; D1 to D6
quote runs with comp_core extracted from its layout (capacitance only) and
the other cells from their schematics.
Open items stand in ``signoff/pending``.

R1: mid-rail switches that do not conduct at ss_cold
----------------------------------------------------

Failing case
  ss, 1.62 V, -40 C, vin = 0.8 V: standard-Vt devices in a transmission gate
  are both below threshold from about 0.65 to 1.0 V. So are a standard PMOS
  auto-zero switch at 0.9 V and a standard PMOS to vref.
Severity
  Blocks the design.
Fix as built
  Every mid-rail switch uses lvt devices: the input TG of ``bpsw``
  (nfet_01v8_lvt and pfet_01v8_lvt), the vref PMOS (pfet_01v8_lvt in an
  n-well on vref) and the auto-zero switch (pfet_01v8_lvt).
Covered by
  ``make ron-sweep`` at ss_cold (``doc/ron_sweep.rst``): the TG conducts over
  the whole range, at most 1551 ohm at 0.84 V. Its spread times the 64 unit
  capacitors of the largest switch load is 0.317 ns, above the plan's
  0.3 ns criterion for a boosted NMOS gate drive. The codes run at ss_cold,
  which holds the 95 % and 82 % inputs, runs in CI.
Boost not built
  The model bench of CI (``doc/model.rst``) settles the criterion on its
  effect. At each corner and mismatch sample it converts the 248.9 kHz
  sine (bin 2039 of 4096) twice, once with the TG's measured R_on(vin) and
  once with R_on held at its mean over the sine's range, and prints the
  difference as ``ron_loss_db``. In the run of ``.ci/run`` on the commit
  that added the model, the largest loss was 0.157 dB (ss_cold, sample 1;
  0.104 dB for sample 2, at most 0.014 dB at tt and ff_hot), below the
  0.5 dB that would justify the boost, so the TG keeps its plain gate
  drive.

R2: latch firing while auto-zero is still closed
------------------------------------------------

Failing case
  A latch clocked on every clk high fires at c5 rise, before az has opened,
  and its kick is stored on the top plate.
Severity
  Misses the offset row.
Fix as built
  ``sar_ctrl`` drives ``stb_en``, which ``ctlgen`` ANDs with clk, so the
  latch evaluates only at c6 to c15.
Covered by
  ``sar_bench`` checks ``stb_en`` against the timing table at every edge, and
  the planted fault ``tests/faults/early_strobe.patch``, which opens the
  strobe enable one cycle early, must make it fail. The offset bench strobes
  through the same gate at c6 rise only.

R3: latch kick on the reference
-------------------------------

Failing case
  A stiff filtered reference against a soft ``pout`` turns each strobe's
  kick into a differential error of a few millivolts.
Severity
  Misses offset, risks codes.
Fix as built
  The plan's biased replica branch was replaced (see C2): ``pref`` is a
  passive copy of ``pout``'s load, the same equalize switch and the same
  junctions, with no bias current, so the kick is common mode and ``pref``
  rests at vcml. The latch pair is 0.6 um2, sized for about 4 mV sigma.
Covered by
  The offset and decision rows, whose benches strobe the real latch with the
  real reference.

R4: a decision bench that never read the latch
----------------------------------------------

Failing case
  A threshold on ``pout`` never triggers for one sign and passes a latch that
  decides wrongly.
Severity
  The bench could not measure its row.
Fix as built
  ``benches/decision.sp`` bisects the trip point, applies trip + 0.5 mV after
  a full-scale opposite decision and the mirror case, bisects the strobe
  delay on the latch's own output, and prints 1000 if comp is wrong at
  62.5 ns.
Covered by
  decision_time, at every corner in CI, now with 5 mismatch samples at
  each (D2), in the drawn core's configuration. The planted fault
  ``tests/faults/equalize_phase.patch`` gives the equalize gate clk in
  place of its inverse, so that the pulse ends at the residue edge instead
  of starting there, and must make this row fail.

R5: top plate above the rail while tracking
-------------------------------------------

Failing case
  A 0 V to 1.0 V step with large units, the lower half and the MSB switched
  together, lifts the top plate above 1.62 V at ss_cold.
Severity
  Misses the in-rails rule unseen.
Fix as built
  The units are 1 x 1 um, and the MSB goes to vin at c1 fall through
  ``trk_msb``, after the lower half at c0. The codes run converts an
  uncounted 0 V and 1.0 V pair first and takes its inputs low and high in
  turn. The headroom figure is read over tracking and conversion.
Covered by
  top_plate_in_rails, at every corner in CI. After D1 (CI, extracted
  core): 278.5 mV at tt, 190.6 mV at ss_cold and 317.0 mV at ff_hot.

R6: reset released near a clock edge
------------------------------------

Failing case
  A reset released near a rising edge starts a conversion with a short
  auto-zero, or done pulses with the reset value.
Severity
  Risks a wrong code.
Fix as built
  The release is synchronized by two flops, the reset state is the tracking
  state, and done stays low until a whole conversion has finished.
Covered by
  ``sar_bench`` (first code after power-up, reset mid-conversion and while
  done is high) and ``reset_test`` (release between edges, on an edge and
  10 ps either side), both in CI. The codes run starts from reset.

R7: the preamplifier's own residue left out of the budget
---------------------------------------------------------

Failing case
  At a loop gain of 30 the preamp's stored residue, sigma / (1 + A), takes
  most of the offset budget.
Severity
  Risks offset.
Fix as built
  Folded cascode with a weak-inversion lvt pair and L = 1 um folding sources.
Covered by
  loopgain breaks the reset loop at the preamp's gate and prints the loop
  gain at 1 Hz, which is the preamp's own gain, with the phase margin:
  59.8 dB and 91.3 deg at tt, 58.7 dB and 90.7 deg at ss_cold, 60.2 dB and
  90.6 deg at ff_hot (CI on a clean clone, extracted comp_core with the
  W = 6 um, L = 1 um auto-zero switch). At ff, 1.62 V, 85 C the gain falls
  to 50.6 dB (``doc/crossings.rst``). A gain near 1000 leaves the
  preamp's residue at about 4 uV. The offset row runs 20 mismatch samples
  at each corner in CI. The figure printed before D3 (79.6 dB at 1 kHz) was
  the array's reactance over the core's output impedance, not a gain.

R8: auto-zero noise doubling
----------------------------

Failing case
  Doubling the noise amplitude rather than its power overstates the noise.
Severity
  Risks a stretch row.
Fix as built
  ``benches/noise.sp`` doubles the integrated power.
Covered by
  noise (stretch), with the estimate rebuilt after D4
  (``doc/noise_estimate.rst``): 0.207 mV at tt, 0.177 mV at ss_cold and
  0.243 mV at ff_hot (CI on a clean clone, extracted comp_core) against the 0.2 mV stretch, so it is unmet at tt and ff_hot.
  It gates nothing and is listed as open.

R9: lvt pair headroom at ss_cold
--------------------------------

Failing case
  At ss_cold the lvt threshold leaves the tail 0.1 to 0.2 V at 0.9 V common
  mode.
Severity
  Risks headroom.
Fix as built
  The pair runs in weak inversion (8 uA each) and the tail is wide enough to
  saturate at 0.1 V.
Covered by
  loopgain and decision at ss_cold, in CI.

C1: offset bisection drawing new mismatch at every step
-------------------------------------------------------

Failing case
  If each ``reset`` in the bisection drew new mismatch, every step would test
  another comparator and the 20 results would spread too little.
Severity
  The offset row could pass a comparator that misses.
Fix as built
  Already handled: signoff keeps a run's mismatch across ``alterparam`` and
  ``reset``. ``benches/offset.sp`` repeats its first step at the end and voids
  the run unless the top plate's auto-zero level is the same to 1 nV. It
  prints the difference as ``repeat_uv``.
Covered by
  The offset row: every sample prints ``repeat_uv`` (0 at tt, schematic).

C2: replica branch offset that auto-zero does not store
-------------------------------------------------------

Failing case
  A biased replica branch with 1 % current mismatch moves ``pref`` by about
  1.3 mV referred to the input, which auto-zero never sees.
Severity
  Misses offset.
Fix as built
  ``refcopy`` is a passive copy of the load on ``pout``, and an equalize
  switch like ``pout``'s ties ``pref`` to vcml after each decision. It carries
  no bias current. Its first version leaked through an off device at ff_hot
  (``doc/failures/refcopy_leak.rst``).
Covered by
  The offset row at every corner, and the decision row.

C3: preamp recovery slower than the strobe
------------------------------------------

Failing case
  After a full-scale opposite decision a gain-setting load needs about 61 ns
  to bring ``pout`` back through zero, past the 62.5 ns strobe.
Severity
  Misses decision_time.
Fix as built
  The preamp integrates on ``pout`` with no gain-setting load (only a clamp
  near 1.5 V at ff_hot, ``doc/failures/az_leak_ff_hot.rst``), and ``eqsw``
  equalizes ``pout`` and ``pref`` to vcml in a pulse of about 8 ns at each
  clock fall, once the decision has been taken and as the next residue is
  applied. The preamp then integrates the new residue until the strobe.
Covered by
  decision_time: 12.09 ns at tt, 15.86 ns at ss_cold and 9.98 ns at ff_hot
  (``signoff sim``, schematic, with the output clamp).
  With comp_core extracted and 5 mismatch samples at each corner (D2), the
  worst samples read 17.93 ns at tt, 21.01 ns at ss_cold and 16.41 ns at
  ff_hot (``signoff run signoff/comp_core.toml`` in CI).

D1: crowbar at the bottom-plate switch changes
----------------------------------------------

Failing case
  Codes run at ss_cold, vin = 1.0 V, c5 fall: the vss switches of the
  lower bits closed while the input TGs' PMOS halves were still on, and
  pulled vin towards vss through its 500 ohm source. The MSB plate, still
  on vin, followed, and the top plate fell to 28 mV above vss for about
  2 ns. At c0 rise and c1 fall the TG closed before the vref and vss
  switches had opened.
Severity
  Risks the in-rails rule and disturbs the sampled input.
Fix as built
  ``drivers.sp`` senses the switch states. A group's TG closes only once
  every vref and vss switch of the group reads open; the vref and vss
  switches close only once both TG halves of both groups read off. Every
  unit switch has its own bit drive. ``doc/failures/bottom_plate_crowbar.rst``
  has the runs.
Covered by
  The codes run, which now saves vin and prints ``vin_dip_mv`` (38.8 mV
  at ss_cold, 54.9 mV at tt, 61.5 mV at ff_hot, all of it the TG's own
  gate edges, before the vss switches close) and the top plate's headroom
  (top_plate_in_rails): 278.5 mV at tt, 190.6 mV at ss_cold and 317.0 mV
  at ff_hot (CI on a clean clone, with the present W = 6 um, L = 1 um
  auto-zero switch). The 190.6 mV misses the 0.2 V design target by 9 mV.
  It comes at c6 fall of the conversion of 0 V, where the MSB plate floats
  between its vref PMOS opening and its vss NMOS closing and the PMOS's
  gate edge lifts it by about 40 mV. On the low side, at c5 fall with
  vin = 1.0 V, the weak vref PMOS lets the lower half drag the MSB plate
  down: 200 mV from vss at ss_cold and 155.6 mV at ss, 1.98 V, -40 C
  (``doc/crossings.rst``). Both stand in ``signoff/pending`` as
  ``top_plate_margin``.

D2: a decision bench that could pass on the latch's luck
--------------------------------------------------------

Failing case
  The earliest right strobe came 5.3 to 10.5 ns after the residue edge,
  inside or at the end of the equalize pulse, with nominal devices. There
  pout differs from pref by about 1 mV, which only a latch with no offset
  resolves; the StrongARM is sized for 4 mV sigma.
Severity
  The bench could not see a preamp too weak for the latch offset.
Fix as built
  decision_time runs 5 fixed-seed mismatch samples at every corner, and
  the trip point is bisected on the same sample. After bisecting the
  earliest strobe, ``benches/decision.sp`` requires the right bit at four
  strobes spread from it to 62.5 ns, and bisects again above a wrong one
  (up to three passes), or prints 1000.
Covered by
  decision_time in CI, in the drawn core's configuration alone, where the
  core and every cell of its fixture are extracted. In
  ``signoff run signoff/comp_core.toml`` (extracted core, CI on a clean
  clone) the 15 samples read 12.05 to 17.93 ns at tt, 15.71 to 21.01 ns at
  ss_cold and 11.43 to 16.41 ns at ff_hot. One sign is often decided early
  by the latch's offset (earliest strobe 5.8 ns in ss_cold sample 1); the
  other sets the figure.

D3: loop-gain probe outside the loop
------------------------------------

Failing case
  ``comp_core`` joined the az switch and the preamp's inverting gate in one
  port, so the probe in ``benches/loopgain.sp`` was in series with the
  array only, and the printed DC gain (79.6 dB at 1 kHz) was the array's
  reactance over the core's output impedance.
Severity
  No evidence for R7; the margin could have been misread.
Fix as built
  ``comp_core`` has a port ``top`` (az switch side) and a port ``inn``
  (preamp gate), joined by the level above. The probe breaks the loop at
  the gate, the high-impedance side, and the bench prints the loop gain at
  1 Hz.
Covered by
  phase_margin in CI. Extracted core, CI: 91.3, 90.7 and 90.6 deg, and
  59.8, 58.7 and 60.2 dB, at tt, ss_cold and ff_hot (R7). The planted fault ``tests/faults/small_az_switch.patch`` shrinks
  the az switch to W = 0.42 um, L = 4 um in schematic and layout, which
  puts a second pole near the crossover, and must make phase_margin fail.
  With the switch at W = 2 um, L = 1 um, a copy of the project with the
  patch applied read 57.8 deg at tt and 50.1 deg at ss_cold; CI applies
  it to the present W = 6 um switch. With every leaf drawn, the patch
  shrinks the core's switch in comp_core's SPICE level and layout and
  leaves the vcmp hold switch, the other azsw, as drawn; a patched copy,
  extracted, read 60.8, 52.2 and 63.9 deg at tt, ss_cold and ff_hot.

D4: noise estimate without the decision
---------------------------------------

Failing case
  The noise bench doubled the closed loop's noise on the top plate from
  100 kHz up: it never modelled the open preamp integrating for about
  54 ns, doubled flicker noise that auto-zero cancels, and counted the
  input network's kT/C as comparator noise.
Severity
  The stretch row judged the wrong figure.
Fix as built
  ``benches/noise.sp`` estimates from ``.noise`` the noise stored at the
  sampling instant (input network printed apart) and the open integrator's
  noise weighted by its window and by 4 sin^2(pi f dt), worst dt
  (``doc/noise_estimate.rst``).
Covered by
  noise (stretch, R8): 0.207, 0.177 and 0.243 mV at tt, ss_cold and ff_hot,
  extracted core, CI. Unmet at tt and ff_hot, listed as ``noise_stretch``.

D5: code errors at mid-code inputs
----------------------------------

Failing case
  Every corner's codes run gave 973 for the middle of code 972 with no
  mismatch and no device noise, three of eight were off at the fs
  crossing: about 0.5 mV of error that depended on the code.
Severity
  Risks codes, and makes the model's SNDR optimistic.
Fix as built
  The cause was vcmp drifting by up to 1.5 mV within a conversion, pushed
  by the equalize current through the shared vcm pin
  (``doc/failures/vcmp_drift.rst``). ``design/spice/vcmhold.sp`` holds vcmp
  from the sampling instant on a 2.7 pF capacitor behind a copy of the az
  switch.
Covered by
  codes in CI: every code exact at tt, ss_cold and ff_hot (runs in
  ``build/d1b``). ``make transitions`` bisects the transitions at the
  major carries on the whole converter at tt (``doc/transitions.rst``).

D6: array ratio mismatch in the offset row
------------------------------------------

Failing case
  The offset bench finds the trip point with the MSB against the rest of
  the array, so its mismatch samples also hold the MSB-to-array ratio
  mismatch, about 70 uV sigma, about 0.2 mV of the row's 3 sigma.
Severity
  None for the row: it is pessimistic, which is safe.
Fix as built
  None. The row stays pessimistic. The real-number model, which is not
  built yet, is to take the comparator's offset from a run without array
  mismatch, so that the array's mismatch is not counted twice.
Covered by
  The offset row, 20 samples at each corner in CI.

E1: supply ripple never sampled at its peak
-------------------------------------------

Failing case
  ``benches/psrr.sp`` gave the ripple the phases 0, 90, 180 and 270 deg
  at c0. The sampling instant comes 625 ns, 0.625 of a ripple period,
  later, so the array always held sin(phase + 225 deg) = +-0.707 of the
  ripple, never its peak or its steepest slope.
Severity
  The supply-rejection figure could be optimistic by up to 1.41x.
Fix as built
  The phases at c0 are 45, 135, 225 and 315 deg, so the sampling instant
  sees the ripple's negative peak, its rising zero, its positive peak and
  its falling zero.
Covered by
  supply_rejection in CI at every corner: 0, 0 and 1 LSB at tt, ss_cold and
  ff_hot in the clean-clone CI run of commit d1a4e4a, where at ff_hot the
  10 % input read 103 instead of 102 with the positive peak (225 deg) and
  the falling zero (315 deg) on the sample. The old phases gave 0, 0 and
  1 LSB too (``signoff run`` of commit 9283a53). With the damped vdd
  decoupling (``doc/failures/supply_ringing.rst``) the clean-clone CI run
  of commit 60b8f83 gave 0 LSB at every corner.

E2: code history on the latch reference
---------------------------------------

Failing case
  The equalize pulses empty pout and pref into vcml by amounts that follow
  the decisions, about 0.36 uA averaged over a conversion, and through its
  137 kohm filter vcml moved by up to 54 mV (``doc/failures/vcmp_drift.rst``).
  The offset and decision benches start from the operating point, where no
  equalize current has flowed, so no row saw what the history does to the
  trip point.
Severity
  An error of the code history, estimated at 55 uV at tt and 160 uV at
  ff_hot from vcml's excursion and the preamp's gain. With vcml's filter at
  9.1 kohm, ``make offset-history`` measured shifts of up to 117 uV at tt
  and 68 uV at ff_hot.
Fix as built
  ``benches/offset_history.sp`` (``make offset-history``,
  ``doc/vcml_history.rst``) bisects the offset bench's trip point after two
  full-scale conversions of each sign, in either order, and the codes bench
  prints ``vcml_excursion_mv``. A run with the nodes saved found the path:
  the equalize charge leaves the vcm pin a few mV off at the start of
  tracking, vcmp followed the pin's recovery through its 18 kohm filter,
  and az stored the reset loop's lag behind that slope. vcmp's filter is
  now about 730 kohm (2 us), a wake switch on rst_n lets vcmp settle during
  reset, and a second dummy on the hold switch's filter side stops its
  channel charge from draining through the filter every conversion. The
  largest shift is +29 uV at tt and -20 uV at ff_hot. vcml keeps its
  9.1 kohm filter.
Covered by
  ``make offset-history`` at tt and ff_hot (not in CI), and
  ``vcml_excursion_mv`` in the codes run of CI: 23.6, 29.9 and 17.5 mV at
  tt, ss_cold and ff_hot, every code exact, in the clean-clone CI run of
  commit 60b8f83 (49.3, 42.9 and 53.0 mV in that of d1a4e4a).

E3: power-up never simulated
----------------------------

Failing case
  Every bench starts from the operating point with the filters settled,
  while the datasheet promised a right first code.
Severity
  A wrong first code after a cold start would be seen by no run. The first
  run of the bench read 343 for the middle of code 341 at ss_cold, because
  vcmp was still charging through its hold switch at the first sampling
  instant.
Fix as built
  ``benches/powerup.sp`` (``make powerup``, ``doc/powerup.rst``) ramps
  vdd, vref, vcm and ibias from 0 over 1 us with ``uic``, releases rst_n
  1 us later and converts the middle of code 341 eight times. The wake
  switch of E2 ties vcmp to the vcm pin while rst_n is low. Every code is
  then right at tt, ss_cold and ff_hot, and the converter delivers its
  first code 3.13 us after the supplies. The datasheet states the wake-up
  and the 1 us that rst_n must stay low after the supplies.
Covered by
  ``make powerup`` at tt, ss_cold and ff_hot (not in CI).

E4: no code-dependent term in the model
---------------------------------------

Failing case
  The model has no code-dependent error, and nothing measures one below
  0.5 LSB: the agreement row converts inputs in the middle of their codes,
  and the transitions run, made on the W = 2 um tree and never finished,
  found 510/511 and 766/767 above their ideal inputs with no mismatch.
Severity
  The model's linearity and SNDR may be optimistic.
Fix as built
  ``make transitions`` bisects 14 transitions at the major carries,
  510/511 and 766/767 among them, on the transistor converter at tt and
  ss_cold, and ``make model-transitions`` finds the same transitions in the
  model with the same corner's parameters and its noise terms at zero
  (``doc/transitions.rst``). No code-dependent term was needed.
Covered by
  The runs of 2026-12-26 on the circuit of commit 0ec6620 (transistors,
  comp_core extracted, no mismatch): every transistor transition lies
  within 0.055 LSB of ideal at tt and ss_cold, 510/511 and 766/767 0.023
  to 0.039 LSB below it, and every one within 0.035 LSB of the model's,
  against the 0.25 LSB at which a model term would be owed. The only
  pattern is a gain error of about 0.02 LSB over the range. The earlier
  errors at 510/511 and 766/767 went with the vcmp history that E2 removed.

E5: the array's unit rests on one mismatch model
------------------------------------------------

Failing case
  The unit is a 1 x 1 um ``cap_mim_m3_1``, the DRC minimum. The kit's
  continuous models give it about 0.41 % sigma, and the kit's older model of
  the same device about 2.5 %.
Severity
  If the larger figure holds, the array's matching limits the linearity.
Fix as built
  ``make unit-mismatch`` runs the model at ss_cold with the unit's sigma
  as an input, 20 fixed-seed arrays a sigma (``doc/unit_mismatch.rst``),
  and the datasheet states the sigma at which the SNDR limit is lost. A 2 x
  2 um unit, the smallest that the kit's generator draws, was tried in a
  copy of commit 0ec6620 on the transistor rows at tt and ss_cold, first
  as a plain swap and then with the bias current doubled (bias N0 W = 10
  um instead of 20 um). The array stays with the 1 x 1 um unit.
Covered by
  The sweep of 2026-12-26 (model of commit 0ec6620): every array meets 56
  dB up to 2.5 % unit sigma (worst 56.36 dB, median 58.08 dB, worst INL
  1.04 LSB at 2.5 %), and 4 of 20 miss it at 3 %. So the 1 x 1 um unit
  keeps the row even on the older model's figure, with little to spare.
  The copy's runs (``signoff sim`` of each row, one corner at a time,
  comp_core extracted, 2026-12-26), tt / ss_cold:

  ===============================  =====================  ==============  ==================
  Row                              1 x 1 um (CI 60b8f83)  2 x 2 um, swap  2 x 2 um, bias x 2
  ===============================  =====================  ==============  ==================
  Model SNDR, sample 1 (dB)        58.81 / 59.24          59.35 / 59.13   59.89 / 59.52
  Offset, abs mean + 3 sigma (mV)  0.240 / 0.168          0.207 / 0.109   0.217 / 0.141
  Phase margin (deg)               91.3 / 90.8            93.6 / 93.6     97.0 / 97.1
  Decision time, worst (ns)        15.94 / 21.17          14.96 / 18.40   13.63 / 16.66
  Top-plate headroom (mV)          280.3 / 189.8          218.8 / -6.0    174.0 / 109.1
  Codes error (LSB)                0 / 0                  35 / 88         0 / 4
  Supply rejection (LSB)           0 / 0                  22 / 47         0 / 0
  Power at tt (uW)                 113.0                  115.3           222.6
  Array capacitance (pF)           2.71 / 3.54            9.47 / 11.51    9.47 / 11.51
  Array area, 34 x 34 units (um2)  6,909                  13,717          13,717
  ===============================  =====================  ==============  ==================

  The area is a lower bound from the kit's MIM rules: each unit on its own
  met3 plate, 1.2 um apart, the bottom plates routed below. As a plain
  swap the 2 x 2 um array misses the codes, supply rejection and agreement
  rows: at c0 and c1 fall the bottom plates kick the top plate by up to
  0.9 V, and the preamplifier's 15 uA tail pulls 9.5 to 11.5 pF back too
  slowly before az opens. With the bias doubled tt passes, but ss_cold
  still reads 4 LSB off (the az switch, source on the top plate, nearly
  off at ss and -40 C, limits the downward recovery), the noise row's
  transient stops on a time-step error, and the power doubles. Making the
  2 x 2 um unit work needs a wider auto-zero switch and its dummy in the
  drawn core and a new vcmp hold, for a matching gain that the kit's
  continuous model does not ask for.

E6: logic outputs in the benches far earlier than the routed logic's
--------------------------------------------------------------------

Failing case
  The d_cosim logic of the analog benches moved its outputs 0.1 ns after
  the clock, while the routed logic moves trk_lo 3.0 ns after its clk pin
  at the slow corner (final report of the flow).
Severity
  The benches could be a few ns optimistic on the sampling instant and the
  trials at ss_cold.
Fix as built
  ``design/spice/sar_ctrl_cosim.sp`` delays every output by 2.89 ns, so
  that with the 10 ps input bridge and half of the 200 ps output edge each
  output crosses vdd/2 3.0 ns after clk, at every corner. That is late at
  tt and ff_hot, which is the safe side.
Covered by
  codes, top_plate_in_rails, supply_rejection and model_agreement in CI at
  every corner: every code exact, the top plate 280.3, 189.8 and
  319.9 mV from the rails, supply_rejection 0 LSB and model_agreement
  0 LSB at tt, ss_cold and ff_hot, in the clean-clone CI run of commit
  60b8f83. The delay is typed into the deck from the flow's
  final report of 2026-12-25 (trk_lo, 3.00 ns at the slow corner), so a
  change of the logic or of the flow needs it read again.

E7: the model samples later than the transistors
------------------------------------------------

Failing case
  A sine run on the transistor converter at tt (32 samples of a 0.9
  full-scale sine near 200 kHz) fitted a sine to the codes with 0.27 LSB rms
  of residual, no more than quantization, and an effective sampling instant
  about 20 ns ahead of az's falling edge, the reset loop's lag that az
  stores. The model puts it about 1.5 ns ahead.
Severity
  The model's response to fast inputs differs from the transistors' by
  about 18 ns of sampling time.
Fix as built
  The model has a third lag term, ``tau_loop_s``, added to the source's and
  the input switch's at az's fall (``doc/model.rst``). A block run of the
  model bench measures it: the comparator fixture with az closed and vin
  ramped at 0.4 V/us, where the top plate's standoff over the slope, scaled
  by the node's share of the array, is the loop's lag. ``make sine``
  converts 32 samples of a 0.9 full-scale sine on the transistor converter
  at tt, ss_cold and ff_hot and converts the same samples in the model
  (``doc/sine.rst``). The datasheet states the aperture delay.
Covered by
  ``make sine`` of 2026-12-26 (transistors, comp_core extracted, no
  mismatch): the transistors sample 19.9, 24.4 and 16.5 ns ahead of az's
  fall at tt, ss_cold and ff_hot, and the loop lag from the block run is
  18.0, 21.9 and 14.8 ns. The model's instant moved from 1.2 to 1.8 ns
  ahead to 19.6, 23.7 and 16.0 ns ahead. Without the term 31 or 32 of the
  32 model codes differed from the transistors', by up to 11 LSB; with it
  7, 11 and 7 differ, each by 1 LSB. The fit residuals (0.34, 0.27 and
  0.30 LSB rms) stand within 0.03 LSB of an ideal quantizer's at the same
  instants. The model_sndr and model_agreement rows run the model with the
  term in CI.

E8: the datasheet's load on vin and "hard macro"
------------------------------------------------

The datasheet gave the bits' 2.7 pF as vin's whole load and called the
converter a hard macro. It now says that parasitics, switches and route add
to that load, and that only the analog leaves are drawn. No run.
