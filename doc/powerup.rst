Power-up
========

While rst_n is low the converter tracks: az is closed, so the preamplifier
holds the array's top plate at its auto-zero level, the vcmp hold switch is
closed, a wake switch ties vcmp to the vcm pin past its slow filter, and
every bottom plate is on vin. The first code after a cold start
is right only if vcm's two filters, the held reference vcmp, the bias and
vref have settled by the first sampling instant, which is az's opening at
the seventh clock rise after the release. The power-up testbench checks
this on the whole converter, started with every node at 0 V.

Running the testbench
---------------------

You run it with::

    make powerup

which builds everything (``make all``) and then calls::

    signoff sim signoff/powerup.toml powerup --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/powerup

The target is not part of CI. ``signoff/powerup.toml`` includes the locked
limits for their corners and lists the leaf cells as ``signoff/surcap.toml``
does: comp_core from its layout (capacitance only), bias, bpsw and azsw
from their xschem netlists. The target prints each corner's codes and
figures from ``build/powerup/spec/powerup/CORNER/run.log`` and fails if any
of them is missing. The same folder contains ``powerup.dat``, the waveforms
of the supplies, the input, az, done, the top plate, vcml, vcmp, the vcmp
filter's output (vcmf), vbn, vbp and the code. One run takes about 8
minutes of wall time on three cores.

The testbench
-------------

``benches/powerup.sp`` holds the converter exactly as the codes testbench
does, with the d_cosim logic, the 10 fF output loads and the port
impedances of ``benches/ports.sp``. Those impedances are written out in the
deck because every source ramps from 0 to its level over the first 1 us.
The transient uses ``uic``, so no operating point is solved and every node
starts at 0 V.

===========  ==================================  =================  ======================================
Source       Level                               Start              Impedance
===========  ==================================  =================  ======================================
vdd          the corner's vdd                    ramp, 0 to 1 us    1 ohm, 1 nH
vref         1.0 V                               ramp, 0 to 1 us    1 ohm, 100 nF off chip, 10 ohm, 2 nH
vcm          0.9 V                               ramp, 0 to 1 us    10 kohm
ibias        10 uA into the pin                  ramp, 0 to 1 us    10 Mohm and 1 pF
vin          333.50 mV, the middle of code 341   ramp, 0 to 1 us    500 ohm
clk          8 MHz, 0 to the corner's vdd        runs from t = 0    50 ohm
rst_n        low, released at 2.000 to 2.001 us                     50 ohm
===========  ==================================  =================  ======================================

The release shares its edge with a clock rise. rst_n reaches the logic a
clock buffer delay ahead of the buffered clock, so the synchronizer takes
it on that edge. The timing that follows is the same at every corner.

==============================  ============
Event                           Time (us)
==============================  ============
Supplies up                     1.000
Reset released                  2.000
c0 of the first conversion      2.125
First sampling instant (az)     2.754
First done pulse                4.129
Eighth done pulse               18.129
End of the run                  18.4
==============================  ============

The deck reads each code from data[9:0] 60 ns after done rises, as the
power testbench does, and prints it as ``code_N``. It prints
``conversions_to_settle``, the number of conversions before the first one
from which every later code lies within 1 LSB of 341, and ``wake_up_us``,
the time from the supplies up (1 us) to the done pulse of that conversion.
At each sampling instant it prints vcml, vcmp, the top plate, vref and vbn
(``vcml_at_sample_N_mv`` and so on), each read 1 ns before az crosses half
of vdd, when the clock edge has passed but az's own edge has not yet
kicked the top plate.

Note that the logic's d_cosim bridges drive their full output level, and
switch at half the corner's vdd, from t = 0. The logic itself therefore
does not see the ramp. Its reset state is set at time 0, and the flops'
power-up on kit transistors is not simulated.

Results
-------

The run recorded here is ``make powerup`` of 2026-12-26 on the tree that
added the wake switch, the vcmp filter of about 730 kohm and the damped
vdd decoupling (``doc/vcml_history.rst``, ``doc/failures/supply_ringing.rst``).
comp_core was extracted from its layout (capacitance only), and the other
leaf cells were simulated from their schematics. There were no mismatch
samples.

Every conversion's code was 341 at every corner, so ``first_code`` is 341,
``conversions_to_settle`` is 0 and ``wake_up_us`` is 3.129 at tt, ss_cold
and ff_hot. The converter delivers its first right code 3.129 us after the
supplies are up, of which 1 us is the wait before the release.

The levels at the first and the eighth sampling instants, in mV:

=======  ======  ======  ======  ======  ======  ======  ======  ======
Corner   vcml 1  vcml 8  vcmp 1  vcmp 8  top 1   top 8   vbn 1   vbn 8
=======  ======  ======  ======  ======  ======  ======  ======  ======
tt       899.89  900.04  899.07  900.47  898.91  900.32  615.11  615.11
ss_cold  899.82  900.04  898.34  899.98  898.20  899.86  673.17  673.17
ff_hot   899.93  900.04  899.50  901.16  899.31  900.98  565.73  565.73
=======  ======  ======  ======  ======  ======  ======  ======  ======

vref reads 1000 mV at every sampling instant at every corner. vcmp is
within 1.7 mV of vcm at the first sampling instant and then moves by less
than 0.6 mV a conversion, towards a level that the hold switch's residual
charge sets (1.16 mV above vcm at the eighth instant at ff_hot, still
rising by 0.07 mV a conversion). That move is slow against the
reset loop, and the top plate follows vcmp at every instant within
0.13 to 0.19 mV, which is the comparator's stored offset.

The first code at ss_cold
-------------------------

Before the wake switch, vcmp charged its 2.7 pF hold capacitor from 0 V
through the vcmp filter and the hold switch, whose PMOS works in
saturation at ss_cold well after the supplies are up. In the run of
2026-12-25 (commit bb15865, no wake switch) vcmp was still 10.6 mV below
its final level at the first sampling instant, the top plate trailed it by
1.38 mV, and the first code read 343 for the middle of code 341. The wake
switch (a pfet_01v8_lvt of W = 2 um, L = 0.35 um, gate on rst_n) closes
that path while rst_n is low, so vcmp settles during reset. With the
slower filter that the code history needed, vcmp could no longer charge
through the filter within any reasonable reset time, so the switch is
also what lets the slow filter start up.

What this does not show
-----------------------

The following were not run:

* mismatch samples, and the corners of ``signoff/crossings.toml``
* other inputs than the middle of code 341, in particular inputs near 0 V
  and vref
* other ramp times, other delays from the supplies to the release (the
  wake switch needs rst_n low while vcm settles, which this run gives 1 us),
  and supplies that ramp in a different order
* a clock that starts or ramps with vdd
* the logic on kit transistors during the ramp, because the d_cosim logic
  does not follow vdd
