* vcmhold: common-mode filters and the preamp's held reference

* The preamp's + input (vcmp) is held on its capacitor from the sampling
* instant to the end of the conversion. The equalize pulses pump pout's
* charge into vcml, and that current moves the shared vcm pin by a few mV.
* Through the filter alone vcmp followed the pin by up to 1.5 mV within one
* conversion, an error that auto-zero never sees
* (doc/failures/vcmp_drift.rst).
.subckt vcmhold vdd vss vcm azb azd vcmp vcml

* Preamp reference: filter, hold switch, hold capacitor
* The hold switch is the auto-zero switch's own cell, driven by the same
* azb and azd, so it opens at the sampling instant and its dummy on vcmp
* takes back its channel charge.
xrcmp vcm vcmf vss sky130_fd_pr__res_high_po_0p35 L=20
xhold vdd vcmf vcmp azb azd azsw
* The hold capacitor is about the array's size (2.7 pF), so that the hold
* switch's residual charge and kT/C on vcmp match those that az leaves on
* the top plate, and so that vcmp settles within the first tracking phase
* after power-up (12 pF took four conversions at ss_cold).
xccmp vss vcmp vss vss sky130_fd_pr__nfet_01v8 L=8 W=40 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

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
