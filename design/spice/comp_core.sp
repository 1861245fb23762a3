* comp_core: stored-offset comparator core

* The preamp integrates onto pout between equalize pulses. pref is a passive
* copy of pout (same equalize switch, same drain and gate load, no bias
* current), so the latch kick and the equalize injection land on both inputs
* alike and pref rests at vcml.

* The preamp's inverting gate (inn) and the auto-zero switch's top-plate side
* (top) are separate ports, joined by the level above, so that a bench can
* break the reset loop at the gate. The cell is drawn
* (design/layout/comp_core.tcl) and its wires come from the extraction.
.subckt comp_core vdd vss top inn vcmp vcml lclk azb azd eqb vbn vbp vcasp vcasn outp outn

* Preamp and auto-zero switch
xpre vdd vss vcmp inn pout vbn vbp vcasp vcasn vcml preamp
xaz vdd pout top azb azd azsw

* Equalize switches and reference copy
xeqo vdd pout vcml eqb eqsw
xeqr vdd pref vcml eqb eqsw
xref vdd vss pref refcopy

* Latch
xlat vdd vss lclk pout pref outp outn strongarm

.ends comp_core
