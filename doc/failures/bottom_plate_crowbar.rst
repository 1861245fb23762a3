Crowbar at the bottom-plate switch changes
==========================================

Seen
  In the codes run at ss_cold (schematic) the top plate fell from 0.90 V
  to 28 mV above vss for about 2 ns at c5 fall with vin = 1.0 V, although
  the MSB trial settles at 0.41 V (90 mV at tt, 198 mV at ff_hot). A short
  copy of the codes deck that saves vin and the switch drive
  (``signoff sim`` at ss_cold, 3.4 us, the former drivers with the present
  core and vcmhold) read vin falling from 1.000 V to 0.882 V and the top
  plate to 43.7 mV.

Cause
  The vss NMOS switches of the lower bits closed one NOR delay after
  ``gate_n`` fell, while the PMOS halves of the input TGs were still on:
  ``gate_p`` was one inv_4 driving about 1 pF and rose about 1 ns later.
  vin was pulled towards vss through its 500 ohm source, and the MSB
  plate, still on vin, went with it. At c0 rise and c1 fall the TG's NMOS
  closed before the vref and vss switches had opened, a path from vref
  through vin to vss for a few hundred picoseconds.

Fix
  ``design/spice/drivers.sp`` senses the switch states and never lets the
  two sides overlap. A group's TG closes only once ``open``, chained
  through every bit drive of the group, reads each vref and vss switch
  open; a group's vref and vss switches close only once ``tg_off`` reads
  ``gate_n`` low and ``gate_p`` high, and only once the other group's TG
  is off as well (``peer``), so that no plate moves while another still
  floats on vin. Every unit switch has its own bit drive, so all plates
  move together. ``gate_p`` is now an inv_2 and an inv_8, so that the wait
  for it costs little.

  The codes run prints ``vin_dip_mv``, the input pin's largest drop below
  its source within 30 ns after c5 fall for inputs above 90 % of vref.
  After the fix (``signoff sim signoff/surcap.toml codes --samples 0``,
  extracted comp_core, runs in ``build/d1``) it reads 38.8 mV at ss_cold,
  52.4 mV at tt and 63.2 mV at ff_hot. That is the TG's own gate edges
  coupling into the 500 ohm source (gate_n falling, then gate_p rising),
  which ends before the vss switches close; the saved vin stays within
  3 mV of its source once they have closed. The top plate's lowest point
  in the same runs is 215 mV at ss_cold, 283 mV at tt and 316 mV at
  ff_hot, at c5 fall with vin = 1.0 V. What is left there is the MSB
  plate, held at vref by its lvt PMOS (VSG = 1.0 V, weak at ss_cold),
  dragged down while the faster vss NMOS switches pull the lower half to
  vss.
