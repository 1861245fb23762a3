* comp_fixture: comparator core on the array, as the converter drives it

* Bits 8 to 0 and the dummy share one bottom-plate node (blo), which the
* offset and decision benches switch together. Each half of the array has
* the converter's eight unit switches for 512 units.
.subckt comp_fixture vdd vss vin vref vcm ibias clk az track dac_hi dac_lo strobe comp top

xbias vdd vss ibias vbn vbp vcasp vcasn bias
xvcm vdd vss vcm vdd azb azd vcmp vcml vcmhold

* Converter's comparator clocks, strobe from the bench through the same gates
xctl vdd vss clk az vss lclk_idle azb azd eqb ctlgen
xand strobe vdd vss vss vdd vdd lclk_pre sky130_fd_sc_hd__and2_1
xlbuf lclk_pre vss vss vdd vdd lclk sky130_fd_sc_hd__clkbuf_2

xcore vdd vss top top vcmp vcml lclk azb azd eqb vbn vbp vcasp vcasn latp latn comp_core
xsr1 latn comp_b vss vss vdd vdd comp sky130_fd_sc_hd__nand2_1
xsr2 latp comp vss vss vdd vdd comp_b sky130_fd_sc_hd__nand2_1

xdac top bhi blo blo blo blo blo blo blo blo blo blo vss cdac

* Track and bit drive as in the converter, one bit drive for each unit switch
* The fixture has one group, so its peer is tied ready.
xgrp vdd vss track open vdd gate_n gate_p idle ready grpdrv
xdlo_0 vdd vss dac_lo idle vdd refb_lo0 zero_lo0 open_lo0 bitdrv
xdlo_1 vdd vss dac_lo idle open_lo0 refb_lo1 zero_lo1 open_lo1 bitdrv
xdlo_2 vdd vss dac_lo idle open_lo1 refb_lo2 zero_lo2 open_lo2 bitdrv
xdlo_3 vdd vss dac_lo idle open_lo2 refb_lo3 zero_lo3 open_lo3 bitdrv
xdlo_4 vdd vss dac_lo idle open_lo3 refb_lo4 zero_lo4 open_lo4 bitdrv
xdlo_5 vdd vss dac_lo idle open_lo4 refb_lo5 zero_lo5 open_lo5 bitdrv
xdlo_6 vdd vss dac_lo idle open_lo5 refb_lo6 zero_lo6 open_lo6 bitdrv
xdlo_7 vdd vss dac_lo idle open_lo6 refb_lo7 zero_lo7 open_lo7 bitdrv
xdhi_0 vdd vss dac_hi idle open_lo7 refb_hi0 zero_hi0 open_hi0 bitdrv
xdhi_1 vdd vss dac_hi idle open_hi0 refb_hi1 zero_hi1 open_hi1 bitdrv
xdhi_2 vdd vss dac_hi idle open_hi1 refb_hi2 zero_hi2 open_hi2 bitdrv
xdhi_3 vdd vss dac_hi idle open_hi2 refb_hi3 zero_hi3 open_hi3 bitdrv
xdhi_4 vdd vss dac_hi idle open_hi3 refb_hi4 zero_hi4 open_hi4 bitdrv
xdhi_5 vdd vss dac_hi idle open_hi4 refb_hi5 zero_hi5 open_hi5 bitdrv
xdhi_6 vdd vss dac_hi idle open_hi5 refb_hi6 zero_hi6 open_hi6 bitdrv
xdhi_7 vdd vss dac_hi idle open_hi6 refb_hi7 zero_hi7 open bitdrv

xshi_0 vdd vss vin vref bhi gate_n gate_p refb_hi0 zero_hi0 bpsw
xshi_1 vdd vss vin vref bhi gate_n gate_p refb_hi1 zero_hi1 bpsw
xshi_2 vdd vss vin vref bhi gate_n gate_p refb_hi2 zero_hi2 bpsw
xshi_3 vdd vss vin vref bhi gate_n gate_p refb_hi3 zero_hi3 bpsw
xshi_4 vdd vss vin vref bhi gate_n gate_p refb_hi4 zero_hi4 bpsw
xshi_5 vdd vss vin vref bhi gate_n gate_p refb_hi5 zero_hi5 bpsw
xshi_6 vdd vss vin vref bhi gate_n gate_p refb_hi6 zero_hi6 bpsw
xshi_7 vdd vss vin vref bhi gate_n gate_p refb_hi7 zero_hi7 bpsw
xslo_0 vdd vss vin vref blo gate_n gate_p refb_lo0 zero_lo0 bpsw
xslo_1 vdd vss vin vref blo gate_n gate_p refb_lo1 zero_lo1 bpsw
xslo_2 vdd vss vin vref blo gate_n gate_p refb_lo2 zero_lo2 bpsw
xslo_3 vdd vss vin vref blo gate_n gate_p refb_lo3 zero_lo3 bpsw
xslo_4 vdd vss vin vref blo gate_n gate_p refb_lo4 zero_lo4 bpsw
xslo_5 vdd vss vin vref blo gate_n gate_p refb_lo5 zero_lo5 bpsw
xslo_6 vdd vss vin vref blo gate_n gate_p refb_lo6 zero_lo6 bpsw
xslo_7 vdd vss vin vref blo gate_n gate_p refb_lo7 zero_lo7 bpsw

* Decoupling as in the converter
* Each vdd decap sits behind about 14.5 ohm of poly, about 5 ohm in all, the
* characteristic impedance of the 1 nH supply lead and the 40 pF. Undamped,
* the lead rang for about 10 ns after every clock edge
* (doc/failures/supply_ringing.rst).
xrdvdd0 vdd vdd_dec0 sky130_fd_pr__res_generic_po W=10 L=3
xdvdd0 vss vdd_dec0 vss vss sky130_fd_pr__nfet_01v8 L=8 W=200 nf=10 ad=14.5 as=17.4 pd=211.6 ps=253.9
xrdvdd1 vdd vdd_dec1 sky130_fd_pr__res_generic_po W=10 L=3
xdvdd1 vss vdd_dec1 vss vss sky130_fd_pr__nfet_01v8 L=8 W=200 nf=10 ad=14.5 as=17.4 pd=211.6 ps=253.9
xrdvdd2 vdd vdd_dec2 sky130_fd_pr__res_generic_po W=10 L=3
xdvdd2 vss vdd_dec2 vss vss sky130_fd_pr__nfet_01v8 L=8 W=200 nf=10 ad=14.5 as=17.4 pd=211.6 ps=253.9
xdvref0 vss vref vss vss sky130_fd_pr__nfet_01v8 L=8 W=200 nf=10 ad=14.5 as=17.4 pd=211.6 ps=253.9
xdvref1 vss vref vss vss sky130_fd_pr__nfet_01v8 L=8 W=200 nf=10 ad=14.5 as=17.4 pd=211.6 ps=253.9
xdvref2 vss vref vss vss sky130_fd_pr__nfet_01v8 L=8 W=200 nf=10 ad=14.5 as=17.4 pd=211.6 ps=253.9

* Estimated wire loads
* Routes between the drawn blocks, as in the converter: blo joins the
* routes of bits 8 to 0 and the dummy.
cw_top top vss 5f
cw_bhi bhi vss 10f
cw_blo blo vss 26f
cw_vin vin vss 60f
cw_vref vref vss 60f
cw_gate_n gate_n vss 60f
cw_gate_p gate_p vss 60f
.ends comp_fixture
