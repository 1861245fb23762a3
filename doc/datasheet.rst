Surcap: 10-bit, 500 kS/s SAR ADC
=================================

Surcap is a 10-bit successive-approximation ADC for the sensor channels of
a SKY130 chip. It converts a single-ended input from 0 to 1.0 V against a
1.0 V reference, at 500 kS/s from an 8 MHz clock, and runs from the 1.62 to
1.98 V logic supply over -40 to 85 C. The input is sampled on the bottom
plates of a binary array of 1024 MIM unit capacitors. A stored-offset
comparator decides every bit: while the input is tracked, a folded-cascode
preamplifier is closed in unity gain on the array's top plate, so its offset
is stored there and cancelled at each decision. A StrongARM latch compares
the preamplifier's output with a passive copy of its load, and an SR latch
of kit NAND gates holds the decision for the SAR logic.

The converter is delivered as SPICE and xschem cells with drawn analog
leaves and synthesized control logic. There is no layout of the whole
converter. You provide the reference, the common-mode voltage, a bias
current and the clock.

Block diagram
-------------

::

   vin ──[lvt TGs]─────┐ bottom plates
   vref ─[lvt PMOS]────┤   cdac: 512 .. 1 and a dummy, 1024 unit cap_mim_m3_1
   vss ──[NMOS]────────┘        │ top
   vcm ─[RC]─ hold ─ vcmp ── (+) preamp ── pout ──┬──── (+) StrongARM ── SR latch ── comp
                        top ── (-)    └─ azsw ─ top   eqsw ─ vcml
   vcm ─[RC]─ vcml ── eqsw ── pref (passive copy of pout's load) ── (-) StrongARM
   ibias ── bias ── vbn, vbp, vcasn, vcasp
   clk ── clkbuf ── sar_ctrl ── az, trk_lo, trk_msb, dac[9:0], stb_en ── drivers
                            └── data[9:0], done

Pins
----

=============  =========  ==========================================================
Pin            Direction  Description
=============  =========  ==========================================================
vdd, vss       supply     1.62 to 1.98 V. The macro holds its own decoupling.
vin            input      Analog input, 0 to 1.0 V.
vref           input      Reference, 1.0 V. Full scale equals vref.
vcm            input      Common-mode voltage, 0.9 V. Filtered on chip.
ibias          input      Bias current, 10 uA into the pin.
clk            input      Conversion clock, 8 MHz, 50 % duty cycle.
rst_n          input      Reset, active low. Asserted at once, released on the clock.
data[9:0]      output     Last code, straight binary, data[9] is the MSB.
done           output     One-cycle pulse with each new code.
=============  =========  ==========================================================

Conversion timing
-----------------

A conversion takes sixteen clock cycles, c0 to c15, so the converter
delivers one code every 2 us at 8 MHz.

=============  ==================================================================
Edge           Action
=============  ==================================================================
c0 rise        data[9:0] and done take the previous result. az closes and the
               lower half of the array (bits 8 to 0 and the dummy) tracks vin.
c1 fall        The MSB capacitor tracks vin.
c5 rise        az opens. This is the sampling instant.
c5 fall        The input switches open, and the MSB trial starts.
c6 to c15      The latch decides bit 9 to bit 0 at each rising edge, and the
rise           logic takes the decision at the following falling edge.
=============  ==================================================================

Aperture delay
~~~~~~~~~~~~~~

The converter samples vin ahead of az's opening. While the input is
tracked, the comparator's reset loop holds the top plate with a lag of
about its closed-loop time constant, and az stores that lag with the
sample. The 500 ohm source with the array adds its own. A sine fit to 32
transistor-level codes of a 0.9 full-scale sine (172 to 234 kHz, ``make
sine``, ``doc/sine.rst``) puts the effective sampling instant ahead of az's
fall by:

=========  ===============  ================  =============
Corner     Aperture delay   Reset loop part   Source part
=========  ===============  ================  =============
tt         19.9 ns          18.0 ns           1.4 ns
ss_cold    24.4 ns          21.9 ns           1.8 ns
ff_hot     16.5 ns          14.8 ns           1.0 ns
=========  ===============  ================  =============

The benches' logic moves az 3.0 ns after clk, so the instant lies 13.3 to
21.0 ns before the c5 rising edge of clk. The delay is the same for every
sample and adds no error to a record: every code of those runs is within
1 LSB of an ideal quantizer sampling that far ahead, and the fit residual
is within 0.03 LSB rms of that quantizer's. Two converters sampling one
signal differ by their delays, up to 8 ns over the corners. Aperture jitter
was not simulated. The figures come from the schematic with comp_core
extracted, nominal devices, on the circuit of commit 0ec6620. With every
leaf extracted, the drawn array's top-plate parasitic slows the reset loop:
the model bench's block run in the table's CI run measures its lag at 21.1
to 22.1 ns at tt, 24.6 to 26.0 ns at ss_cold and 18.3 to 19.1 ns at ff_hot
(two mismatch samples each), against 18.0, 21.9 and 14.8 ns before. The
model converts with those figures. The sine runs above were not repeated
on the extracted leaves.

Output timing
~~~~~~~~~~~~~

The code of a sample taken at c5 rise appears on data[9:0] at the c0 rise
that ends its conversion, 11 cycles (1.375 us) after the sampling instant,
and done is high for that one cycle. Read data[9:0] on the falling edge of
clk while done is high, or at any time before the next c0 rise.

After rst_n is released, two flops synchronize the release. The converter
has tracked the input since reset, so the third rising edge after the
release is c1 of the first conversion and az opens at the seventh. The
first done pulse carries that conversion's code.

After a cold start with the reset released 1 us after the supplies are up,
the first code is right at tt, ss_cold and ff_hot, 3.13 us after the
supplies (``make powerup``, ``doc/powerup.rst``). Keep rst_n low until
vdd, vref and vcm have been up for 1 us. While rst_n is low a wake switch
ties the preamplifier's reference to the vcm pin past its slow on-chip
filter, which would otherwise take about 2 us a time constant to settle.

While rst_n is low the converter tracks: az is closed, every
bottom plate is on vin, the latch is idle and done is low. Asserting rst_n
during a conversion abandons it, and no done pulse follows until a whole
conversion has finished.

Driving the inputs
------------------

vin
  vin is loaded by the array from c0 to c5 (c1 fall for the MSB half). The
  bit capacitances sum to about 2.7 pF at tt (the model bench's array run).
  The bottom plates' parasitic capacitance, the input switches and the pin's
  route add to that, so size the driver for a larger load. The converter is
  characterized with a 500 ohm source. When the input switches open at c5
  fall, the channel charge of the TGs kicks the pin, and the codes run
  prints the pin's largest drop as ``vin_dip_mv``; your driver must recover
  from it before the next c0, more than 1.8 us later. A source with an RC
  time constant above about 1 ns, as 500 ohm with the pin's load is, adds a
  fixed delay to the sampling instant, which is harmless, but a source whose
  impedance changes with the signal adds distortion.
vref
  Each trial switches up to 512 units onto vref and off again. Decouple vref
  off chip with 100 nF and keep the path to the pin within 10 ohm and 2 nH,
  as in every bench. The on-chip decoupling supplies each step's charge.
vcm
  0.9 V from a source of up to 10 kohm. Two on-chip RC filters take their
  own copies. The preamplifier's copy has a time constant of about 2 us
  and is held on a capacitor while the comparator decides, so vcm may carry
  slow disturbances. After four full-scale conversions the comparator's
  trip point moves by at most 29 uV (``make offset-history``,
  ``doc/vcml_history.rst``).
ibias
  10 uA into the pin, from a current source. The bias block mirrors it into
  the preamplifier and cascode voltages. It has no self-biased loop, so it
  needs no start-up circuit.
clk
  8 MHz with a 50 % duty cycle, edges of about 1 ns. A kit clock buffer
  takes it. The logic and the latch use both edges, so the duty cycle sets
  the time the array has to settle before each strobe (62.5 ns).
rst_n
  Any logic level that meets the clock. Its release is synchronized.

Electrical characteristics
--------------------------

Every figure in the table comes from the run of ``signoff run
signoff/surcap.toml`` and ``signoff run signoff/comp_core.toml`` that
``.ci/run`` made on a clean clone, named under `The run`_ below. Min and Max
are over the three corners (tt: 1.8 V, 27 C; ss_cold: ss, 1.62 V, -40 C,
high resistance and capacitance; ff_hot: ff, 1.98 V, 85 C, low resistance
and capacitance) and, where the row has them, every fixed-seed mismatch
sample. Typ is the mean at tt. Margin is the distance of the worst value
from the specification's limit. For the offset row the values are mean
minus and plus three sigma at each corner. Rows marked stretch are goals
beyond the specification's limits.

The source column says where each figure comes from. "Extracted analog
leaves" means that the comparator core, the bias, the bottom-plate and hold
switches and the array are simulated from their extracted layouts
(capacitance only). The levels above them (the drivers, the comparator's
clock generator, the vcm filters and the converter's decoupling) are
hand-written SPICE, the logic runs as a model or as kit cells, and the
routes between the blocks are estimated loads. The model rows come from
the real-number model, whose parameters are measured on those netlists at
the same corner and mismatch sample.

.. include:: datasheet_table.rst

The run
~~~~~~~

The table was written by ``doc/datasheet_table.py`` (``make datasheet``)
from the ``values.csv`` files of both configurations in the run of
``.ci/run`` on a clean clone of commit 118e27b on 2026-12-27, with an empty
HOME and every analog leaf extracted. That run ended with exit 0 and
SIGNOFF PASS for both configurations, with the same figures as the run of
commit bfd02ae. The decision time is held in the drawn core's configuration
alone. Later commits change documents and no circuit or bench figure.
The stretch rows gate nothing. The model's SNDR misses its 59 dB stretch
goal at tt (58.78 and 58.81 dB in the two mismatch samples) and at ff_hot
(58.08 and 58.17 dB), and meets it at ss_cold (59.31 and 59.30 dB). The
noise estimate misses its 0.2 mV at tt (0.201 mV) and ff_hot (0.234 mV).

Typical performance
-------------------

The spectrum of the model at the near-Nyquist bin, at ss_cold with the
first mismatch sample, from the model bench of the CI run of commit bfd02ae
(the run above gave the same SNDR, 59.31 dB; the plot was not redrawn):

.. image:: model_spectrum.png

DNL and INL over all 1024 codes, from a slow ramp of 21,000 conversions in
the model (``make model-ramp`` on commit 7dc39e2) with the parameters of the
model bench at ss_cold, mismatch sample 1. DNL lies within -0.27 and
+0.32 LSB and endpoint INL within -0.37 and +0.25 LSB. The histogram holds
about 20 hits a code, so the DNL carries about 0.2 LSB of counting noise
from the comparator noise:

.. image:: model_linearity.png

The transitions at the major carries, bisected on the transistor converter
at tt and ss_cold (``make transitions``) and found in the model at the same
corners (``make model-transitions``), nominal devices, on the circuit of
commit 0ec6620 (``doc/transitions.rst``). Every transistor transition lies
within 0.055 LSB of ideal and within 0.035 LSB of the model's:

.. image:: transitions.png

Array matching
~~~~~~~~~~~~~~

The array's unit is a 1 x 1 um MIM capacitor, whose mismatch the kit's
continuous model puts at about 0.41 % sigma and the kit's older model at
about 2.5 %. With the unit sigma as an input of the model at ss_cold, 20
arrays a sigma from fixed seeds (``make unit-mismatch``,
``doc/unit_mismatch.rst``, model of commit 0ec6620):

=================  ===============  ================  ==================
Unit sigma         SNDR, worst      SNDR, median      Worst abs INL
=================  ===============  ================  ==================
0.41 %             59.22 dB         59.45 dB          0.40 LSB
1 %                58.72 dB         59.18 dB          0.57 LSB
2 %                56.75 dB         58.20 dB          0.89 LSB
2.5 %              56.36 dB         58.08 dB          1.04 LSB
3 %                55.00 dB         57.80 dB          1.13 LSB
=================  ===============  ================  ==================

The 56 dB SNDR limit holds for every array up to 2.5 % unit sigma and is
lost between 2.5 and 3 %, where 4 of 20 arrays fall below it.

The drawn array (``design/layout/cdac.tcl``, ``doc/cdac_layout.rst``)
places each of bits 9 to 4 common centroid about its centre, bits 3 to 0
and the dummy at the centre, and a ring of dummy units on vss around it.
Extracted, every bit lies within 0.033 LSB of its binary weight at ss_cold,
and the model gives a DNL of -0.058 to +0.028 LSB and an INL of -0.041 to
+0.046 LSB without mismatch, and within 0.14 LSB with the kit's mismatch in
both of the model row's samples (``make array-record`` on commit 525f4a9,
model with parameters from the extracted leaves).

.. image:: cdac_floorplan.png
   :width: 360px

Every analog leaf is drawn: the comparator core
(``doc/comp_core_layout.rst``), the bias and the switches
(``doc/leaf_layouts.rst``) and the array. The comparator core:

.. image:: comp_core_layout.png

Open items
----------

The open items of the design stand in ``signoff/pending``, each with its
reason. Those that bear on a user are the following.

- Every analog leaf is drawn and extracted, but the converter is not
  assembled: the levels above the leaves (drivers, clock generator, vcm
  filters, decoupling) are not drawn, the routes between the blocks are
  estimated loads, and the logic is routed by the flow but not placed
  beside the analog cells.
- The comparator noise estimate misses its 0.2 mV stretch goal at tt and
  ff_hot, and with it the model's SNDR misses its 59 dB stretch goal at tt
  (58.78 and 58.81 dB) and at ff_hot (58.08 and 58.17 dB in both samples).
  Both are goals beyond the specification's limits.
- The eight crossings of the ranges convert every codes input exactly,
  with nominal devices only, on the leaves before they were drawn. No
  mismatch run has been made there (``doc/crossings.rst``).
- The top plate's distance from the rails, which races between bottom
  plates set (``doc/failures/top_plate_races.rst``), clears the 0.2 V that
  the design aims at with the drawn array: 238.8 mV at ss_cold in the
  table's CI run and 282.7 mV at ss, 1.98 V, -40 C. The other six
  crossings of the ranges have not been rerun on the extracted leaves.
- The analog benches run ``sar_ctrl`` as a logic model whose outputs move
  3.0 ns after the clock at every corner, the routed logic's slowest output
  at the slow corner (``doc/flow.rst``). The power bench runs the Yosys
  netlist as kit cells, without the flow's clock tree and port buffers.
- DNL and INL over every code come from the model only. The transistor
  converter was bisected at 14 transitions of the major carries.
- The aperture delay and the transitions come from nominal devices, with
  no mismatch run.
