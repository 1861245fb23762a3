# Surcap

Surcap is a 10-bit, 500 kS/s single-ended charge-redistribution SAR ADC on
SKY130 for sensor channels. It converts 0 to 1.0 V against a 1.0 V reference
from a 1.62 to 1.98 V supply, over -40 to 85 C, in sixteen cycles of an 8 MHz
clock. A stored-offset comparator decides every bit: a folded-cascode
preamplifier is closed in unity gain on the array's top plate while the input
is tracked, so its offset is stored there. A StrongARM latch compares the
preamplifier's output with a passive copy of its load that rests at the
common-mode voltage, and an SR latch of kit NAND gates holds the decision.

```
 vin ──[lvt TGs]─────┐ bottom plates
 vref ─[lvt PMOS]────┤   cdac: 512 .. 1 and a dummy, 1024 unit cap_mim_m3_1
 vss ──[NMOS]────────┘        │ top
 vcm ─[RC]─ hold ─ vcmp ── (+) preamp ── pout ──┬──────────── (+) StrongARM ── SR latch ── comp
                      top ── (-)    └─ azsw ─ top   eqsw ─ vcml
 vcm ─[RC]─ vcml ── eqsw ── pref (refcopy, no bias current) ── (-) StrongARM
 ibias ── bias ── vbn, vbp, vcasn, vcasp
 clk ── clkbuf ── sar_ctrl ── az, trk_lo, trk_msb, dac[9:0], stb_en ── ctlgen, drivers
                          └── data[9:0], done
```

## Ports

| Port | Direction | Level |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vin | in | 0 to 1.0 V |
| vref | in | 1.0 V |
| vcm | in | 0.9 V, filtered on chip |
| ibias | in | 10 uA into the pin |
| clk | in | 8 MHz, 50 % duty |
| rst_n | in | active low, asserted at once, released on the clock |
| data[9:0], done | out | the last code, and a one-cycle pulse with each new code |

A conversion starts at c0 rise, when done pulses with the previous code. The
lower half of the array tracks vin from c0 and the MSB from c1 fall, the
sample is taken when az opens at c5 rise, and bits 9 to 0 are decided at c6
to c15 rise.

## Results

The datasheet, `doc/datasheet.rst`, is the user's guide to the converter,
with every figure over the corners. The table below is
`build/signoff/surcap/spec/table.md` of the run of
`signoff run signoff/surcap.toml` that `.ci/run` made on a clean clone of
commit 118e27b on 2026-12-27 (empty HOME; exit 0, SIGNOFF PASS for both
configurations). Every figure is the same as in the run of commit bfd02ae,
the first with every analog leaf extracted.
Every analog leaf is drawn (`design/layout/`: comp_core, bias, bpsw, azsw
and the array cdac), and every bench that holds one simulates its
extraction (capacitance only). The levels above the leaves (drivers,
comparator clock generator, vcm filters, decoupling) are hand-written
SPICE, and the drivers, the clock buffer and the SR latch are the kit's
standard cells, simulated from the kit's SPICE netlists. signoff prints
"met on the schematic" for the rows whose decks hold those kit cells, and
"met" for the loop gain and noise rows, whose decks hold only the drawn
leaves. The model rows come from the real-number
model (`doc/model.rst`), whose parameters the model bench measures on those
same netlists at each corner and mismatch sample. Worst is the worst over
tt, ss_cold and ff_hot (20 fixed-seed mismatch samples a corner for the
offset, 2 for the model), and Where names the
corner that gave it; function at typical and power run at tt alone, and the
SAR control rows are logic runs and the stock flow, on which no analog
corner bears (signoff labels them tt). The converter's run ended SIGNOFF
PASS. The two stretch rows, which gate nothing, are missed at tt and
ff_hot, and the design's open items stand in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VDD plus VREF power at 500 kS/s, transistors | at most 360 | 114.58 | uW | tt | 114.58 | 114.58 | met on the schematic |
| A 30 mV peak, 1 MHz sine on VDD moves no code from its quiet value | at most 2 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Model codes against transistor codes on the eight DC inputs | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Whole converter on transistors at typical, eight DC inputs from 5% to 95% of full scale | at most 2 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Whole converter on transistors with the extracted comparator, eight DC inputs from 5% to 95% of full scale, no trim | at most 2 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Least distance of the array top plate from either rail over every conversion of the codes run | at least 0 | 238.8 | mV | ss_cold | 238.8 | 408.01 | met on the schematic |
| SNDR from the model, 0.9 full-scale sine, 4096 coherent samples | at least 56 | 58.079 | dB | ff_hot sample 1 | 58.079 | 59.308 | met on the schematic |
| SNDR from the model, stretch | at least 59 | 58.079 | dB | ff_hot sample 1 | 58.079 | 59.308 | missed on the schematic (stretch) |
| Comparator offset after auto-zero, no trim, extracted, loaded by the top-plate capacitance: \|mean\| + 3 sigma | at least -1, at most 1 | -0.40672 | mV | ff_hot, 3sigma of 20 samples | -0.40672 | 0.39988 | met on the schematic |
| SAR control, worst setup slack over the slow and fast corners | at least 0 | 2.7494 | ns | tt | 2.7494 | 2.7494 | met |
| SAR control, worst hold slack over the slow and fast corners | at least 0 | 0.1649 | ns | tt | 0.1649 | 0.1649 | met |
| SAR control, routing violations after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Preamplifier phase margin in its unity-gain reset loop, loaded by the top plate | at least 60 | 90.538 | deg | ff_hot | 90.538 | 91.105 | met |
| Comparator input-referred noise, an estimate from .noise | at most 0.2 | 0.23372 | mV | ff_hot | 0.17273 | 0.23372 | missed (stretch) |
| SAR control self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| SAR control reset test in Icarus: outputs with an unknown value after reset | at most 0 | 0 |  | tt | 0 | 0 | met |

The offset row keeps 0.59 mV of margin at ff_hot (worst -0.41 mV). The
slow vcmp filter that keeps the code history off the trip point
(`doc/vcml_history.rst`) leaves more of the hold switch's residual charge
on vcmp, where it cancels more of the auto-zero switch's charge on the top
plate. The drawn array adds about 290 fF of parasitic to the top plate
(`doc/cdac_layout.rst`), which shrinks its swing: the top plate now stays
238.8 mV from the rails at ss_cold, against 189.8 mV with the schematic
array.

The drawn leaves' own configuration, `signoff run signoff/comp_core.toml`,
in the same CI run: DRC clean in KLayout's and Magic's decks and LVS
matched for comp_core, bias, bpsw, azsw and cdac
(`doc/comp_core_layout.rst`, `doc/leaf_layouts.rst`,
`doc/cdac_layout.rst`), and the specification's decision-time row, which
only this configuration holds: 8.70 to 20.32 ns over 5 mismatch samples at
each corner with the core and every cell of its fixture extracted (worst
ss_cold sample 2, met). The planted equalize_phase fault fails that row,
and both planted layout faults are caught by LVS. It ends SIGNOFF PASS.

The model and its agreement with the transistors are described in
`doc/model.rst`, and the logic's place and route in `doc/flow.rst`.

Records of runs outside CI, each with its run: `doc/crossings.rst` (eight
crossings of the ranges), `doc/codes_mismatch.rst`, `doc/transitions.rst`
(the transitions at the major carries, transistors beside the model),
`doc/sine.rst` (the aperture delay), `doc/unit_mismatch.rst` (the array's
unit sigma in the model),
`doc/noise_estimate.rst`, `doc/ron_sweep.rst`, `doc/comp_core_layout.rst`,
`doc/leaf_layouts.rst`, `doc/cdac_layout.rst` (the extracted array and its
linearity in the model),
`doc/powerup.rst` (a cold start at three corners) and
`doc/vcml_history.rst` (the offset after full-scale conversions).

## Using it

You need the SKY130 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice 45
with d_cosim, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys with
`read_slang`, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`
(default `/opt/orfs/flow`, platform sky130hd), Python 3.11 with NumPy
(and matplotlib for the plots in `doc/`), and `signoff`, the machine's
sign-off command. Only a run whose
last line reads SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every
failure stands in `signoff/pending`.

To convert the eight codes inputs at typical and print their codes:

    make codes

To build everything, run the Python tests and the whole sign-off of both
configurations (`signoff/surcap.toml`, the converter, and
`signoff/comp_core.toml`, the drawn core), and print the open items:

    make check

This is the test command that CI runs (`.ci/run`). The converter's
configuration runs on every core that `nproc` reports, and the drawn core's
starts on three quarters of them when the converter's rows are done and
only its planted faults, two simulations at a time, are left. The last
clean-clone run (commit 118e27b, empty HOME, on 8 cores of an Intel Xeon
at 2.60 GHz with nothing else running) ended with exit 0 and SIGNOFF PASS
for both configurations after 50.5 minutes of wall time and about 314
minutes of CPU time. The commits after it change documents, and make the
codes bench print its codes through the function that the codes
measurement's own command uses. On a clean clone of b4f7395, `make all
test` passed and `signoff sim signoff/surcap.toml codes --corner tt`
printed the same codes and figures as the CI run; the rest of CI was not
rerun. [CI time](#ci-time) says where
it goes.

`make layout` draws every analog leaf (comp_core, bias, bpsw, azsw, cdac)
in Magic and checks its DRC (`doc/comp_core_layout.rst`,
`doc/leaf_layouts.rst`, `doc/cdac_layout.rst`); `make all` does it too. These targets run long
sweeps that are not part of CI, each recorded in `doc/`:

| Target | What it runs | Record |
|---|---|---|
| `make ron-sweep` | switch on-resistance sweep at ss_cold | `doc/ron_sweep.rst` |
| `make crossings` | loopgain, offset, decision and codes at eight crossings of the ranges, on every core | `doc/crossings.rst` |
| `make codes-mismatch` | codes with 5 fixed-seed mismatch samples at ss_cold | `doc/codes_mismatch.rst` |
| `make powerup` | the whole converter from a cold start at tt, ss_cold and ff_hot, eight conversions of one mid-code input | `doc/powerup.rst` |
| `make offset-history` | the offset bench after four full-scale conversions, beside the plain offset bench, at tt and ff_hot | `doc/vcml_history.rst` |
| `make transitions` | 14 transitions at the major carries, bisected on the whole converter at tt and ss_cold | `doc/transitions.rst` |
| `make model-transitions` | the same transitions in the model at tt and ss_cold, beside the last `make transitions` | `doc/transitions.rst` |
| `make sine` | 32 samples of a coherent sine on the whole converter and in the model at tt, ss_cold and ff_hot, sine fit and aperture delay | `doc/sine.rst` |
| `make unit-mismatch` | the model at ss_cold with the array's unit sigma swept from 0.41 to 4 %, 20 arrays a sigma | `doc/unit_mismatch.rst` |
| `make model-ramp` | the model bench at ss_cold, then a slow ramp of 21,000 conversions in the model, DNL and INL | `doc/model_linearity.png`, `doc/datasheet.rst` |
| `make array-record` | the model bench at ss_cold on the extracted array and on the schematic array, without and with two mismatch samples, bit weights and a slow ramp with the noise terms zeroed | `doc/cdac_layout.rst` |

`make flow` runs `sar_ctrl` through the stock OpenROAD flow and prints its
slack and routing figures, as the `flow` bench of CI does.

## CI time

The runs of the clean-clone CI run of commit 118e27b on 2026-12-27, on 8
cores of an Intel Xeon at 2.60 GHz with nothing else running. Each run is
one ngspice thread, so its time, from its command file to the last file of
its folder, is about its CPU time.

| Configuration and bench | Runs | Minutes, summed | Longest run (minutes) |
|---|---|---|---|
| surcap psrr | 3 | 65.7 | 22.4 |
| surcap offset | 60 | 55.5 | 1.1 |
| surcap codes (block runs, a codes run and the model) | 3 | 45.9 | 15.7 |
| surcap power | 1 | 15.5 | 15.5 |
| surcap model | 6 | 12.7 | 2.4 |
| surcap flow, noise, loopgain, sar_bench, reset_test | 9 | 1.9 | 1.4 |
| surcap faults: cdac_bit_order (model), small_az_switch, early_strobe | 13 | 19.4 | 6.5 |
| comp_core decision | 15 | 63.0 | 4.9 |
| comp_core faults: equalize_phase (decision), both layout faults | 18 | 34.6 | 12.1 |
| All (CPU time of the runs) | | 314 | |

The run took 50.5 minutes of wall time (3028 s). The converter's rows took
1526 s of signoff's spec stage; its planted faults took 391 s more while
the drawn core's rows (749 s) took the other cores, and the core's planted
faults, two simulations at a time, took 729 s after them.

The run of commit bfd02ae, the one before, took 103.1 minutes and 682 CPU
minutes, on 8 cores of an Intel Xeon at 2.00 GHz, with up to six more
simulations beside it for about 25 minutes. Two things changed, with the
same figures in every row:

- The locked limits hold decision_time in the drawn core's configuration
  alone, and read model_agreement from the codes run. The converter's 15
  decision runs (115.8 CPU minutes there) and the second codes run that the
  agreement bench made at each corner are gone, and the planted
  equalize_phase fault runs in the core's configuration.
- This machine is about 1.7 times faster: the one power run, the same deck
  and circuit in both, took 15.5 minutes against 26.0, and the longest psrr
  run 22.4 against 37.4.

On the 2.00 GHz machine, which ran the same decks about 3.3 times slower
than the machine of the records before it (the decision bench of commit
583ba72 at tt: 4.9 and 5.2 minutes a run against 1.5), this run would take
about 50.5 x 1.7, about 86 minutes. That estimate was not run. The
extracted leaves cost about a quarter more a run than their schematics (a
decision run of bfd02ae's CI folder at tt, sample 1: 699 s extracted, 553 s
with bias, bpsw, azsw and cdac as schematics, side by side). No row,
corner or sample was dropped to fit.

### Damped supply decoupling

vdd reaches the IP through 1 ohm and 1 nH, and the IP's 40 pF of MOS
decoupling sat straight on vdd, so every clock edge rang the supply at
about 800 MHz for 10 ns and the solver followed it in steps of 50 to
100 ps (`doc/failures/supply_ringing.rst`). Each decoupling capacitor now
sits behind about 14.5 ohm of poly, about 5 ohm for the three, which damps
the lead. On the first 4.7 us of the codes deck at tt this cut the time
points from 18,730 to 9,858 and the Newton iterations from 61,258 to
37,728, and the decision bench at tt took 52,046 iterations instead of
78,170 (`signoff sim` runs with `rusage`, schematic leaf cells and
comp_core extracted, outside CI). In CI the whole-converter runs took about 40 % less CPU time (psrr
50.2 to 29.4 CPU minutes, codes 28.6 to 16.2, power 19.6 to 10.9, the
agreement bench 34.0 to 18.7) and the fixture's runs about 25 % less
(offset 31.1 to 23.3, decision 31.8 to 22.7).

This is a change of the circuit, not of the benches, so the figures moved
with it, together with the vcmp filter of the same commit. Against the CI
run of d1a4e4a: power 112.99 to 113.01 uW, supply rejection worst 1 to
0 LSB, the top plate's least distance 190.71 to 189.83 mV (ss_cold),
model SNDR worst 58.22 to 58.24 dB, decision time worst 21.14 to 21.17 ns
(and 21.17 to 18.54 ns in the drawn core's configuration), the offset row's
worst 0.84 to 0.42 mV, phase margin least 90.59 to 90.66 deg, noise worst
0.243 to 0.242 mV. Every code of the codes and agreement runs is still
exact, and the psrr run's 10 % input at ff_hot, which read one code high
with the ripple on it before, no longer moves.

### Speed-ups of the benches

These came before the damping and change how the benches search, not what
they simulate:

- The offset and decision benches set each run's input, strobe and
  trial levels with `alter` on vector values. The `alterparam` and `reset`
  that they replace parsed the netlist again for every run, which took
  about a third of a mismatch sample's run.
- Both benches search the trip point on the grid of the 11-step bisection
  of +-10 mV, and after the middle point they try the grid point 0.625 mV
  away on the trip's side. When the trip lies inside, that run stands for
  four bisection steps: 8 runs instead of 11.
- The decision bench ends each strobe run 1 ns after its reading, keeps the
  SR latch crossing of the run that moves the bisection's upper end, so
  that the earliest right strobe needs no run of its own, and stops once a
  case never resolves, since that case sets the figure (the planted
  equalize_phase fault's runs took 0.9 minutes each in the CI run of d1a4e4a,
  and 3.3 in a run of the landed tree that had other simulations beside
  it).
- The offset bench's repeat run ends at 251 ns.
- `make check` runs both configurations, as described under
  [Using it](#using-it), and the locked limits now list the longest rows
  first, so that the power and psrr runs start at once.

Two runs of the same circuit compare them: the landed tree (commit
9283a53 with the reordered limits) without the speed-ups, and commit
bb15865 with all but the early stop, both with `signoff run` at every
corner and sample. Of the converter's 55 figures in values.csv, 44 are the
same. Of the 30 decision times of both configurations, 25 agree within
1.3 ps and five differ by 0.10 to 0.72 ns with the same earliest strobe:
the figure is read at the latch's earliest right strobe, where its crossing
time is sensitive to the strobe's own time, which the old bench rounded to
six digits when it passed it through `alterparam`. Every difference is less
than the strobe bisection's 0.47 ns step. Of the 60 offset samples, one
(ss_cold, sample 1) moved by one bisection step, 9.8 uV, because the old
bench passed the input rounded to six digits as well, and ss_cold's mean
plus and minus three sigma moved from -0.1948 and 0.1528 mV to -0.1917 and
0.1507 mV. Those two runs had other simulations beside them, so their
times are not compared here.

### Tried and not kept

- A first drawing of the bias split its mirrors into 2.5 and 1.25 um
  fingers to end every strip on a supply-tied dummy. LVS matched, but the
  kit's models bin by finger width, and a folding source driven from its
  vbp carried 11.2 uA instead of 19.5 uA. The drawn bias keeps the
  schematic's fingers (`doc/failures/bias_finger_width.rst`).
- The power bench at reltol = 1e-3 converted code 512 twice on time at tt,
  with no flop in a wrong state, but read 118.03 uW against 112.99 uW at
  1e-4. Breakpoints every 0.1 ns over the first 2 ns of every clock edge
  gave 117.25 uW, and a start-up at 1e-3 with the measured window at 1e-4
  gave 117.21 uW, so the window's power depends on how the start-up was
  solved, and the bench keeps 1e-4 throughout. These runs were plain
  ngspice runs of the bench's deck at tt, outside CI. With the damped
  decoupling, the same deck at 1e-3 (`signoff sim` at tt) voided its run:
  the converter was not converting in the power window, the flop fault of
  `doc/failures/logic_flops_reltol.rst`. At 1e-4 it read 112.995 uW in
  11.2 minutes.
- The operating points take about a fifth of a fixture run (offset bench
  at tt, `signoff sim` with `rusage`, comp_core extracted: 4,779 of 21,471
  iterations for its 9 runs), because the direct
  Newton attempt fails and gmin stepping follows. Skipping the attempt
  (`noopiter`) saved about 100 of the 530 iterations of each, and allowing
  it 400 iterations (`itl1`) did not make it converge. Neither is used.
- On the first 4.7 us of the codes deck at tt, `itl4 = 40` left the 17,650
  time points unchanged, and `method = gear` took 22,509. About 30 % of the
  time points are rejected, and the steps stay near 0.1 ns for several ns
  after every clock edge, while the array and the drivers settle.
- A search of the offset bench that starts from where the preamplifier's
  output crosses zero landed 3.5 grid steps from the trip at tt and saved
  no run.
- A 2 x 2 um array unit, run in a copy on the transistor rows at tt and
  ss_cold, missed the codes row by up to 88 LSB, and by 4 LSB at ss_cold
  with twice the bias current and twice the power (`doc/design_review.rst`
  E5). The array keeps the 1 x 1 um unit.
- Poly resistors in the bottom-plate switch's vref and vss paths moved the
  top plate's low-side margin at ss, 1.98 V, -40 C from 156.5 mV to 296 and
  356 mV, but its high-side margin at ss_cold from 189.8 mV to 140 and
  176 mV (`doc/failures/top_plate_races.rst`).

## Files

| Path | Contents |
|---|---|
| `design/xschem/` | leaf cells: preamp, strongarm, azsw, eqsw, refcopy, bpsw, bias |
| `design/spice/` | hand-written levels above the leaves (comp_core, ctlgen, drivers, vcmhold, surcap_adc), and `cdac.sp` with its generator `gen_cdac.py` |
| `design/layout/` | the Magic scripts that draw the analog leaves: comp_core, bias, bpsw, azsw and the array cdac |
| `mk/` | make rules for the logic, the layout, the model and the flow |
| `rtl/` | `sar_ctrl` in SystemVerilog, its d_cosim wrapper, testbench and reset test; the real-number model of the analog part (`surcap_model.sv`) and the converter around it (`model_top.sv`) |
| `flow/` | the OpenROAD flow configuration, SDC and scripts for `sar_ctrl` |
| `synth/` | Yosys script and the converter from its netlist to kit-cell SPICE |
| `benches/` | ngspice decks of every row, and the model and codes benches (`model.py`, `codes.py`, with the block runs in `blockruns.py`) |
| `surcap_meas/` | code extraction, spectrum and SNDR, sine fits, the model runner and DNL/INL, with tests in `tests/` |
| `signoff/` | the sign-off configurations (surcap, comp_core, and crossings, transitions, sine, ron_sweep, powerup and offset_history for the make targets), the locked limits and the open items |
| `doc/` | the datasheet (`datasheet.rst`), design review, layout, noise estimate, sweeps, the plot scripts and a note on each design failure in `doc/failures/` |
