* drivers: bottom-plate switch drive

* Group drive. The TG of a group closes only once open reads every vref and
* vss switch of the group open, and idle lets those switches close only once
* gate_n reads low and gate_p high, so the two never overlap in either
* direction at any corner. Track still opens the TG at once.
* Both groups leave the input at c5 fall, and idle also waits for peer, the
* other group's ready. A group whose plates moved first would drag the other
* group's floating plates, and with them the top plate, past a rail.
.subckt grpdrv vdd vss track open peer gate_n gate_p idle ready

* Enable the TG
xen track open vss vss vdd vdd enable_b sky130_fd_sc_hd__nand2_2

* Drive the NMOS gates, about 0.3 pF
xdn enable_b vss vss vdd vdd gate_n sky130_fd_sc_hd__inv_4

* Drive the PMOS gates
* gate_p carries about 1 pF, so an inv_8 behind an inv_2 keeps its edge near
* that of gate_n and keeps idle, which waits for it, from starting late.
xdp1 enable_b vss vss vdd vdd enable sky130_fd_sc_hd__inv_2
xdp2 enable vss vss vdd vdd gate_p sky130_fd_sc_hd__inv_8

* Sense both TG halves off
* gate_n enters the NOR's series PMOS stack, whose low threshold waits for
* the NMOS half to be well off.
xoff gate_n gate_p vss vss vdd vdd tg_off sky130_fd_sc_hd__nor2b_1

* Release the switches
* The _2 drives the idle wire of up to ten bits.
xready track tg_off vss vss vdd vdd ready sky130_fd_sc_hd__or2_1
xidle track tg_off peer vss vss vdd vdd idle sky130_fd_sc_hd__and3b_2
.ends grpdrv

* Bit drive. The series stack of each gate makes its turn-on edge the slow
* one, so the vref PMOS and the vss NMOS break before they make.
* open_out passes open_in on once this bit's switches read open. The bits of
* a group are chained, and the last open_out is the group's open.
.subckt bitdrv vdd vss dac idle open_in refb zero open_out
xnand dac idle vss vss vdd vdd refb sky130_fd_sc_hd__nand2_1
xnor dac idle vss vss vdd vdd zero sky130_fd_sc_hd__nor2b_1

* Sense both switches open
* refb enters a series NMOS stack, whose high threshold waits for the vref
* PMOS to be off.
xopen zero refb open_in vss vss vdd vdd open_out sky130_fd_sc_hd__and3b_1
.ends bitdrv
