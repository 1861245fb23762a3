* vcmhold: common-mode filters and the preamp's held reference

* The preamp's + input (vcmp) is held on its capacitor from the sampling
* instant to the end of the conversion. The equalize pulses pump pout's
* charge into vcml, and that current moves the shared vcm pin by a few mV.
* Through the filter alone vcmp followed the pin by up to 1.5 mV within one
* conversion, an error that auto-zero never sees
* (doc/failures/vcmp_drift.rst).
.subckt vcmhold vdd vss vcm rst_n azb azd vcmp vcml

* Preamp reference: filter, hold switch, hold capacitor
* The filter is slow (about 2 us) because the reset loop stores its lag
* behind a moving vcmp. The equalize charge of one conversion leaves the
* vcm pin recovering through the next tracking phase, and with an 18 kohm
* filter the trip moved by up to 0.12 mV with the code history
* (doc/vcml_history.rst).
xrcmp vcm vcmf vss sky130_fd_pr__res_high_po_0p35 L=800
* The hold switch is the auto-zero switch's own cell, driven by the same
* azb and azd, so it opens at the sampling instant and its dummy on vcmp
* takes back its channel charge.
xhold vdd vcmf vcmp azb azd azsw
* A second dummy takes back the half of the channel charge that lands on
* vcmf. Without it that half drained through the filter every conversion,
* and the recharge of vcmp during tracking was a ramp that the reset loop
* stored with its lag.
xdumf vcmf azd vcmf vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* The hold capacitor is about the array's size (2.7 pF), so that the hold
* switch's residual charge and kT/C on vcmp match those that az leaves on
* the top plate.
xccmp vss vcmp vss vss sky130_fd_pr__nfet_01v8 L=8 W=40 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
* Bypass the filter and the hold switch while rst_n is low, so that vcmp
* settles during reset after power-up. lvt: 0.2 V of drive at 0.9 V and
* ss, -40 C.
xwake vcmp rst_n vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Latch reference
* The equalize pulses empty pout and pref into vcml by amounts that follow
* the decisions, and the preamp starts every bit from vcml. About 9 kohm
* lets vcml recover within a bit cycle, where 137 kohm kept the code
* history on it (doc/vcml_history.rst). vcml is common to pout and pref,
* so its filter need not take out vcm's noise.
xrcml vcm vcml vss sky130_fd_pr__res_high_po_0p35 L=10
xccml vss vcml vss vss sky130_fd_pr__nfet_01v8 L=8 W=180 nf=9 ad=13.05 as=15.66 pd=189.6 ps=227.5

* Estimated wire loads
cw_vcmf vcmf vss 2f
.ends vcmhold
