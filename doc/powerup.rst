Power-up
========

While rst_n is low the converter tracks: az is closed, so the preamplifier
holds the array's top plate at its auto-zero level, the vcmp hold switch is
closed, and every bottom plate is on vin. The first code after a cold start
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

The run recorded here is ``make powerup`` of 2026-12-25, on the tree of
commit bb15865 with the vcml filter resistor at L = 10 (about 9 kohm) in
``design/spice/vcmhold.sp`` and the logic's output delay of 2.89 ns in
``design/spice/sar_ctrl_cosim.sp``. comp_core was extracted from its layout
(capacitance only), and the other leaf cells were simulated from their
schematics. There were no mismatch samples.

Every conversion's code:

=======  ===  ===  ===  ===  ===  ===  ===  ===
Corner   1    2    3    4    5    6    7    8
=======  ===  ===  ===  ===  ===  ===  ===  ===
tt       341  341  341  341  341  341  341  341
ss_cold  343  341  341  341  341  341  341  341
ff_hot   341  341  341  341  341  341  341  341
=======  ===  ===  ===  ===  ===  ===  ===  ===

=======  ==========  =====================  ==============
Corner   first_code  conversions_to_settle  wake_up_us
=======  ==========  =====================  ==============
tt       341         0                      3.129
ss_cold  343         1                      5.129
ff_hot   341         0                      3.129
=======  ==========  =====================  ==============

At tt and ff_hot the first code is right, and the converter delivers it
3.129 us after the supplies are up, of which 1 us is the wait before the
release. At ss_cold the first code is 2 LSB high, every later code is
right, and the wake-up time is one conversion longer, 5.129 us.

The levels at the first and the eighth sampling instants, in mV:

=======  ======  ======  ======  ======  ======  ======  ======  ======
Corner   vcml 1  vcml 8  vcmp 1  vcmp 8  top 1   top 8   vbn 1   vbn 8
=======  ======  ======  ======  ======  ======  ======  ======  ======
tt       899.79  900.04  899.84  900.03  899.80  899.99  615.11  615.11
ss_cold  895.85  900.04  889.41  900.02  888.03  899.98  673.28  673.17
ff_hot   899.89  900.03  899.92  900.03  899.84  899.94  565.73  565.73
=======  ======  ======  ======  ======  ======  ======  ======  ======

vref reads 1000 mV at every sampling instant at every corner. From the
third sampling instant on, vcml, vcmp and the top plate stay within 0.05 mV
of their levels at the eighth at every corner.

The first code at ss_cold
-------------------------

vcmp is the node that settles slowly. It charges its 2.7 pF hold capacitor
from 0 V through the vcmp filter and the hold switch, the azsw cell's PMOS
(W = 6 um, L = 1 um) with its n-well on vdd. At ss_cold the switch works in
saturation well after the supplies are up, so it passes a limited current
and vcmp rises at a slowing rate (0.97 V/us at 1.2 us, 0.45 V/us at 1.8 us
and 0.24 V/us at 2.4 us). At 1.6 us the switch still drops 350 mV, against
3 mV at tt and 1 mV at ff_hot. Its current, about 1.2 uA at 1.8 us, flows
through the vcm pin's 10 kohm source, so the pin also lags (888.3 mV at
1.8 us and 897.4 mV at the first sampling instant). These figures are read
from ``powerup.dat`` of the run above.

At the first sampling instant vcmp is 10.6 mV below its final level and
still rising. The preamplifier's auto-zero loop follows it, and the top
plate trails vcmp by 1.38 mV, against 0.02 to 0.04 mV from the third
sampling instant on at that corner. That trail alone is 1.4 LSB, in the
direction of the error. vcml, from which the preamplifier starts each bit,
is 4.2 mV low at that instant and rises by 6.05 mV during the first
conversion. The run does not separate its share of the remainder. The bias and vref had settled
(vbn is 0.11 mV from its final level). From the second sampling instant on,
vcmp is within 0.25 mV of its level and the codes are right.

The first code after a cold start at ss_cold is therefore not right when
rst_n is released 1 us after the supplies. The run does not show how much
later a release must come for a right first code there, so you should
discard the first code after a cold start.

What this does not show
-----------------------

The following were not run:

* mismatch samples, and the corners of ``signoff/crossings.toml``
* other inputs than the middle of code 341, in particular inputs near 0 V
  and vref
* other ramp times, other delays from the supplies to the release, and
  supplies that ramp in a different order
* a clock that starts or ramps with vdd
* the logic on kit transistors during the ramp, because the d_cosim logic
  does not follow vdd
