Sampling instant on a sine
==========================

While az is closed, the preamplifier holds the array's top plate through
its unity-gain reset loop and every bottom plate tracks vin. The sample is
taken when az falls at c5 rise. On a moving input the loop cannot hold the
top plate exactly at its rest level, because the array's charging current
has to come through the preamplifier's output. The top plate stands off by
an amount in proportion to the input's slope, and az stores that standoff
with the sample. The array then holds vin as it was one loop lag before
az's edge. The 500 ohm source with the array adds its own lag, and so
does the input switch, by much less (1.0 to 1.8 ns and 0.02 to 0.33 ns
over the corners in the run below).

``make sine`` converts a short coherent sine on the transistor converter
at three corners, reads the effective sampling instant from a sine fit,
and converts the same samples in the real-number model without and with
the loop's lag (``tau_loop_s``, ``doc/model.rst``). It is not part of CI.

Running the testbench
---------------------

You run it with::

    make sine

which builds everything (``make all``) and then runs three of these side
by side, one for each of tt, ss_cold and ff_hot::

    signoff sim signoff/sine.toml sine --corner C --samples 0 --out build/sine/C

``signoff/sine.toml`` includes the locked limits for their corners and
lists the leaf cells as ``signoff/surcap.toml`` does: comp_core from its
layout (capacitance only), bias, bpsw and azsw from their xschem netlists.
Its one command bench is ``benches/sine.py``. The target prints each
corner's figures from ``build/sine/C/spec/sine/C/command.log`` and fails if
one of them is missing. The same folder contains:

===================  ==========================================================
File                 Contents
===================  ==========================================================
``sine.dat``         The transient's waveforms: the source, the top plate, vdd,
                     rst_n, az, done and data[9:0].
``samples.txt``      Every counted sample: its az fall, the source's value and
                     slope there, the code, the fit's residual, and the code
                     differences of the ideal quantizer and the model.
``params.txt``       The model's parameters from the block runs, noise terms
                     zeroed. ``params_no_loop.txt`` is the same with
                     ``tau_loop_s 0``.
``loop_bench.log``   The loop-lag block run.
===================  ==========================================================

In the run below each corner took about one minute of block runs and 17
to 18 minutes of transient (one ngspice thread, 34 conversions).

The testbench
-------------

The bench first runs the model's block runs (``benches/blockruns.py``) at
the corner, then ``benches/sine.sp`` on the whole converter. The deck holds
the converter as the codes testbench does, with the d_cosim logic, the
10 fF output loads and the port impedances of ``benches/ports.sp``. Reset
is released at 331 ns, two conversions are not counted, and the next 32
are. The first counted sample is taken at 5.129 us and the last at
67.129 us, and the run ends at 68.7 us after the last done pulse.

The source is a sine of 0.45 V about 0.5 V (0.9 of full scale) through
500 ohm, from t = 0. Each corner takes an odd bin of the 32-sample record,
so that the 32 samples fall on 32 different phases:

=======  ===  ================
Corner   Bin  Frequency (kHz)
=======  ===  ================
tt       13   203.125
ss_cold  11   171.875
ff_hot   15   234.375
=======  ===  ================

The sine's phase puts the first counted c5 rise (5.125 us) 0.3 of a sample
step, 2 pi x 0.3 / 32 rad, past an upward zero crossing, so that no sample
lands on the 511/512 transition at mid-scale. The bench checks the recorded
source against this formula at every sample (within 0.01 LSB) and then
uses the formula.

The sample instants are az's falling crossings of vdd/2, as the codes
testbench reads them. The bench fits offset + A sin(2 pi f t + phi) to the
32 codes against those instants at the known frequency f, by least squares
on a sine, a cosine and a constant. It prints:

==============================  ================================================
Figure                          Meaning
==============================  ================================================
``residual_lsb``                rms of the codes less the fit, over the 32
                                samples.
``ideal_residual_lsb``          The same for an ideal quantizer,
                                floor(vin x 1024 / vref), of the source's own
                                value at the same instants. A 32-sample record
                                spreads quantization error unevenly, so this,
                                not 1/sqrt(12), is the yardstick.
``sinad_db``                    20 log10((A / sqrt 2) / residual), the SINAD of
                                the noise-free transient.
``delay_ns``                    (phi_source - phi) / (2 pi f), wrapped to half a
                                period. It is positive when the converter
                                samples vin that long before az falls.
``ideal_delay_ns``              The same for the ideal quantizer. It shows how
                                well 32 quantized samples resolve the delay.
``shifted_ideal_diff_max_lsb``  The largest difference between the codes and
                                an ideal quantizer of the source at each
                                instant less ``delay_ns``.
``tau_loop_ns``                 The loop's lag from the block run below, and
                                ``loop_rise_ns`` and ``loop_fall_ns``, those of
                                each ramp.
``model_no_loop_*``,            The model on the same samples, without and
``model_loop_*``                with tau_loop_s: its fitted delay, and its
                                codes' largest, rms and count of differences
                                from the transistors'.
==============================  ================================================

The model converts each sample with the source's value and slope at the
az fall (``Model.dc`` with ``slopes``, a second column of the model's list
stimulus), with the corner's nominal parameters and its noise terms set to
zero, since ngspice's devices make no noise in a transient run.

Loop lag in the model
---------------------

The block run ``loop_bench`` holds the comparator fixture
(``benches/comp_fixture.sp``) in the tracking state, az closed and every
bottom plate on vin, and drives vin from an ideal source at 0.3 V, up to
0.7 V at 0.4 V/us, and back down at the same rate. That is about the rms
slope of the 0.9 full-scale sine at 200 kHz. It averages the top plate at
rest before each ramp and over the second half of each ramp, more than 20
loop time constants after its start. The standoff on a ramp, divided by
the slope, is the loop's lag seen at the top plate. az stores the standoff
on the array and on c_top alike, so the lag that the array sees is larger
by C_node / (C_node - c_top), with C_node from the model's AC run of the
top plate. The factor is 1.03 at tt. ``tau_loop_s`` is the mean of both ramps. The
model's sampled input is then

    V_s = vin - (tau_source + R_on(vin) c_switch + tau_loop) dvin/dt

The lag agrees with the loop's unity-gain frequency. The loopgain bench of
the last clean-clone CI run (circuit of commit 60b8f83, in
``build/signoff/surcap/spec/loopgain``) printed 8.79, 7.30 and 10.63 MHz at
tt, ss_cold and ff_hot, which is 1 / (2 pi f) = 18.1, 21.8 and 15.0 ns.

Results
-------

The run recorded here is ``make sine``, started on 2026-12-26 at
03:50 UTC and finished at 04:09, on the circuit of commit 0ec6620 with
the bench, the loop's block run and ``tau_loop_s`` in the working tree, as
commit 61d8a75 holds them. The working tree also held edits to the
transitions bench, the Makefile's CI lines and ``mk/model.mk``, which this
bench does not read. comp_core was extracted from its layout
(capacitance only), the other leaf cells were simulated from their
schematics, and there were no mismatch samples. The machine carried other
simulations at the same time. The transient figures are the transistors',
the ``model_*`` figures the model's, and the loop lags come from the
fixture's transistors.

An earlier run of the same transient decks (``signoff sim`` of each
corner into ``build/sinework/v1``, the same day, before the block runs and
the model comparison were added to the bench) gave the same codes and the
same transient figures to every printed digit. After the run, the lag
arithmetic and one log line in ``benches/blockruns.py`` were rewritten
without a change of value, and a comment of the model was reworded. A
model bench at tt on the rewritten tree gave the same tau_loop_s, 18.011
ns.

==============================  ============  ============  ============
Figure                          tt            ss_cold       ff_hot
==============================  ============  ============  ============
Frequency (kHz)                 203.125       171.875       234.375
Residual (LSB rms)              0.341         0.270         0.304
Ideal quantizer's (LSB rms)     0.322         0.283         0.274
SINAD (dB)                      59.60         61.64         60.61
Ideal quantizer's (dB)          60.11         61.21         61.49
Amplitude (LSB)                 460.60        460.61        460.75
Offset (LSB)                    511.63        511.50        511.59
Delay ahead of az (ns)          19.93         24.44         16.47
Ideal quantizer's delay (ns)    -0.03         0.17          -0.15
Codes off the shifted ideal     10, max 1     2, max 1      5, max 1
tau_source (ns)                 1.38          1.80          1.04
Loop lag, rise / fall (ns)      18.01/18.02   21.86/21.83   14.83/14.83
tau_loop (ns)                   18.01         21.85         14.83
Model delay, no loop lag (ns)   1.19          1.83          1.13
Model delay, with it (ns)       19.64         23.68         16.03
Model differences, no loop lag  32, max 11    32, max 11    31, max 11
Model differences, with it      7, max 1      11, max 1     7, max 1
Model rms difference, with it   0.47          0.59          0.47
==============================  ============  ============  ============

The sine's own amplitude is 460.8 LSB, and an ideal quantizer's offset is
511.5 LSB. The rows of differences count the samples, of 32, whose code
differs, and give the largest difference in LSB.

At every corner the fit leaves a residual within 0.03 LSB rms of the ideal
quantizer's at the same instants, and the SINAD within 0.9 dB of the ideal
quantizer's. Against an ideal quantizer that samples ``delay_ns`` ahead,
every code is within 1 LSB. The converter shows no error on this record
beyond about 0.03 LSB rms, and it samples 16.5 to 24.4 ns ahead of az's
fall. Of that, 1.0 to 1.8 ns is the source, 14.8 to 21.8 ns the reset loop
as the block run measures it, and 0.3 to 0.8 ns is the part that the model
still lacks.

Without the loop's lag the model samples 1.1 to 1.8 ns ahead, and 31 or 32
of the 32 codes differ from the transistors', by up to 11 LSB. With it the
model samples 0.29 (tt), 0.76 (ss_cold) and 0.44 ns (ff_hot) later than
the transistors, and 7 to 11 codes differ, each by 1 LSB. At ss_cold, 10
of the 11 remaining differences have the sign of the slope, as a 0.76 ns
delay would give.

Aperture delay
~~~~~~~~~~~~~~

In these benches az fell 3.27 ns (tt), 3.44 ns (ss_cold) and 3.18 ns
(ff_hot) after clk's c5 rise, whose source crosses vdd/2 at 5.1255 us. That
includes the clock buffer and the 3.0 ns that the benches give the logic at
every corner, the routed logic's slowest output at the slow corner. The
converter therefore samples vin 16.7 ns (tt), 21.0 ns (ss_cold) and
13.3 ns (ff_hot) before clk's c5 rise. Where the logic is faster than
3.0 ns, az falls sooner and the sample moves earlier by the same amount.
The delay is the same for every sample, so it adds no error to a record.
It matters where vin is compared with another signal sampled on clk, or
where vin steps shortly before c5.

Sample by sample
~~~~~~~~~~~~~~~~

The code differences, model less transistors, sample by sample:

======  ====  =======  =====  ====  =======  =====  ====  =======  =====
        tt                    ss_cold               ff_hot
------  --------------------  --------------------  --------------------
Sample  Code  No loop  Loop   Code  No loop  Loop   Code  No loop  Loop
======  ====  =======  =====  ====  =======  =====  ====  =======  =====
1       529   +11      0      529   +11      0      530   +11      0
2       753   -10      0      885   -7       0      583   -10      0
3       93    +5       0      80    -4       -1     353   +9       0
4       966   +2       +1     618   +11      0      752   -9       0
5       174   -8       -1     825   -8       0      199   +8       0
6       619   +10      0      57    -2       -1     884   -6       0
7       672   -11      -1     703   +11      +1     93    +5       0
8       139   +6       0      753   -9       0      960   -3       0
9       972   -1       0      51    +1       0      51    +1       0
10      119   -6       0      781   +9       +1     967   +1       0
11      704   +10      0      672   -10      0      79    -3       0
12      584   -11      0      63    +3       0      904   +6       +1
13      199   +8       0      849   +8       0      173   -7       0
14      960   -3       0      585   -11      -1     783   +8       0
15      79    -3       0      93    +4       0      318   -9       0
16      782   +9       0      904   +6       0      619   +11      +1
17      494   -11      0      494   -11      0      493   -10      0
18      271   +9       0      138   +7       0      440   +10      0
19      930   -4       0      943   +4       +1     671   -10      -1
20      57    -2       -1     405   -11      0      271   +9       0
21      849   +8       +1     198   +8       0      824   -8       0
22      404   -10      0      966   +2       +1     139   +6       0
23      352   +10      0      320   -11      -1     930   -5       0
24      885   -7       0      270   +9       0      64    +2       0
25      51    +1       0      972   -1       0      972   0        0
26      904   +6       0      242   -9       -1     57    -2       -1
27      319   -10      0      351   +11      0      944   +4       0
28      439   +11      0      960   -3       0      119   -6       -1
29      825   -8       0      174   -8       0      850   +7       +1
30      64    +2       -1     438   +11      +1     240   -8       0
31      943   +4       +1     930   -4       +1     705   +9       0
32      241   -9       0      119   -6       0      404   -10      -1
======  ====  =======  =====  ====  =======  =====  ====  =======  =====

The model bench (``signoff sim signoff/surcap.toml model --corner tt
--samples 0``, 2026-12-26 at 04:13 UTC, on the tree above with the two
edits made after the run) measured tau_loop_s = 18.01 ns and converted its
two 4096-sample sines with it, with its noise terms: SNDR 58.98 dB at
bin 31 and 58.95 dB at bin 2039. The same parameter file with
``tau_loop_s 0`` gave 59.09 and 59.10 dB (``python3 -m surcap_meas.model
--params FILE sine --bin 31 --bin 2039``, the same day). The lag itself
adds no distortion to a sine, and why the SNDR moved by 0.1 dB was not
looked into.

Not run
-------

- No mismatch samples, no corner beyond tt, ss_cold and ff_hot, and one
  frequency a corner.
- The lag was measured at one slope, 0.4 V/us. Whether it grows at the
  sine's steepest slopes (0.49 to 0.66 V/us), and so makes up part of the
  0.3 to 0.8 ns that the model still lacks, was not measured.
- The time from az's crossing to the az switch's opening, which moves the
  sampling instant later, is not measured on its own.
- The model bench ran at tt alone, without mismatch, and the agreement
  bench did not run. Both now include the loop's block run. No CI run
  (``make check`` or ``signoff run``) was made, so the model's SNDR rows
  were not rerun.
