* surcap_adc: 10-bit SAR ADC top level

.subckt surcap_adc vdd vss vin vref vcm ibias clk rst_n
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 done

* Clock buffer
xclkbuf clk vss vss vdd vdd clk_i sky130_fd_sc_hd__clkbuf_4

* Conversion control
xctrl clk_i rst_n comp az trk_lo trk_msb
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 stb_en
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 done vdd vss sar_ctrl

* Bias
xbias vdd vss ibias vbn vbp vcasp vcasn bias

* Common-mode filters and held reference
xvcm vdd vss vcm rst_n azb azd vcmp vcml vcmhold

* Comparator
xctl vdd vss clk_i az stb_en lclk azb azd eqb ctlgen
xcore vdd vss top top vcmp vcml lclk azb azd eqb vbn vbp vcasp vcasn latp latn comp_core

* Decision latch
xsr1 latn comp_b vss vss vdd vdd comp sky130_fd_sc_hd__nand2_1
xsr2 latp comp vss vss vdd vdd comp_b sky130_fd_sc_hd__nand2_1

* Capacitor array
xdac top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd vss cdac

* Track drive: bits 8 to 0 and the dummy, then the MSB
* Each group's vref and vss switches also wait for the other group's ready.
xglo vdd vss trk_lo lo_open msb_ready lo_n lo_p lo_idle lo_ready grpdrv
xgmsb vdd vss trk_msb msb_open lo_ready msb_n msb_p msb_idle msb_ready grpdrv

* Bit drive, one for each unit switch
* Every refb and zero then carries one unit's gates, so all bits move
* together at c5 fall. A plate that lags floats and is dragged by the others
* through the top plate. The units of a group chain their open sensing, the
* lower group from the dummy, whose trial bit is held low, up to bit 8.
xd9_0 vdd vss dac9 msb_idle vdd refb9_0 zero9_0 open9_0 bitdrv
xd9_1 vdd vss dac9 msb_idle open9_0 refb9_1 zero9_1 open9_1 bitdrv
xd9_2 vdd vss dac9 msb_idle open9_1 refb9_2 zero9_2 open9_2 bitdrv
xd9_3 vdd vss dac9 msb_idle open9_2 refb9_3 zero9_3 open9_3 bitdrv
xd9_4 vdd vss dac9 msb_idle open9_3 refb9_4 zero9_4 open9_4 bitdrv
xd9_5 vdd vss dac9 msb_idle open9_4 refb9_5 zero9_5 open9_5 bitdrv
xd9_6 vdd vss dac9 msb_idle open9_5 refb9_6 zero9_6 open9_6 bitdrv
xd9_7 vdd vss dac9 msb_idle open9_6 refb9_7 zero9_7 msb_open bitdrv
xdd_0 vdd vss vss lo_idle vdd refbd_0 zerod_0 opend_0 bitdrv
xd0_0 vdd vss dac0 lo_idle opend_0 refb0_0 zero0_0 open0_0 bitdrv
xd1_0 vdd vss dac1 lo_idle open0_0 refb1_0 zero1_0 open1_0 bitdrv
xd2_0 vdd vss dac2 lo_idle open1_0 refb2_0 zero2_0 open2_0 bitdrv
xd3_0 vdd vss dac3 lo_idle open2_0 refb3_0 zero3_0 open3_0 bitdrv
xd4_0 vdd vss dac4 lo_idle open3_0 refb4_0 zero4_0 open4_0 bitdrv
xd5_0 vdd vss dac5 lo_idle open4_0 refb5_0 zero5_0 open5_0 bitdrv
xd6_0 vdd vss dac6 lo_idle open5_0 refb6_0 zero6_0 open6_0 bitdrv
xd7_0 vdd vss dac7 lo_idle open6_0 refb7_0 zero7_0 open7_0 bitdrv
xd7_1 vdd vss dac7 lo_idle open7_0 refb7_1 zero7_1 open7_1 bitdrv
xd8_0 vdd vss dac8 lo_idle open7_1 refb8_0 zero8_0 open8_0 bitdrv
xd8_1 vdd vss dac8 lo_idle open8_0 refb8_1 zero8_1 open8_1 bitdrv
xd8_2 vdd vss dac8 lo_idle open8_1 refb8_2 zero8_2 open8_2 bitdrv
xd8_3 vdd vss dac8 lo_idle open8_2 refb8_3 zero8_3 lo_open bitdrv

* Bottom-plate switches
* Bits 9 to 6 get one unit switch for every 64 unit capacitors, so they share
* one time constant; bits 5 to 0 and the dummy get one unit each.
xs9_0 vdd vss vin vref b9 msb_n msb_p refb9_0 zero9_0 bpsw
xs9_1 vdd vss vin vref b9 msb_n msb_p refb9_1 zero9_1 bpsw
xs9_2 vdd vss vin vref b9 msb_n msb_p refb9_2 zero9_2 bpsw
xs9_3 vdd vss vin vref b9 msb_n msb_p refb9_3 zero9_3 bpsw
xs9_4 vdd vss vin vref b9 msb_n msb_p refb9_4 zero9_4 bpsw
xs9_5 vdd vss vin vref b9 msb_n msb_p refb9_5 zero9_5 bpsw
xs9_6 vdd vss vin vref b9 msb_n msb_p refb9_6 zero9_6 bpsw
xs9_7 vdd vss vin vref b9 msb_n msb_p refb9_7 zero9_7 bpsw
xs8_0 vdd vss vin vref b8 lo_n lo_p refb8_0 zero8_0 bpsw
xs8_1 vdd vss vin vref b8 lo_n lo_p refb8_1 zero8_1 bpsw
xs8_2 vdd vss vin vref b8 lo_n lo_p refb8_2 zero8_2 bpsw
xs8_3 vdd vss vin vref b8 lo_n lo_p refb8_3 zero8_3 bpsw
xs7_0 vdd vss vin vref b7 lo_n lo_p refb7_0 zero7_0 bpsw
xs7_1 vdd vss vin vref b7 lo_n lo_p refb7_1 zero7_1 bpsw
xs6_0 vdd vss vin vref b6 lo_n lo_p refb6_0 zero6_0 bpsw
xs5_0 vdd vss vin vref b5 lo_n lo_p refb5_0 zero5_0 bpsw
xs4_0 vdd vss vin vref b4 lo_n lo_p refb4_0 zero4_0 bpsw
xs3_0 vdd vss vin vref b3 lo_n lo_p refb3_0 zero3_0 bpsw
xs2_0 vdd vss vin vref b2 lo_n lo_p refb2_0 zero2_0 bpsw
xs1_0 vdd vss vin vref b1 lo_n lo_p refb1_0 zero1_0 bpsw
xs0_0 vdd vss vin vref b0 lo_n lo_p refb0_0 zero0_0 bpsw
xsd_0 vdd vss vin vref bd lo_n lo_p refbd_0 zerod_0 bpsw

* Decoupling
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
* The array, the switches and comp_core are drawn and extracted, so these
* are the routes between them: top from the array's edge to comp_core, and
* each bit from its port at the array's bottom edge along its switches.
cw_top top vss 5f
cw_b9 b9 vss 10f
cw_b8 b8 vss 5f
cw_b7 b7 vss 3f
cw_b6 b6 vss 2f
cw_b5 b5 vss 2f
cw_b4 b4 vss 2f
cw_b3 b3 vss 2f
cw_b2 b2 vss 2f
cw_b1 b1 vss 2f
cw_b0 b0 vss 2f
cw_bd bd vss 2f
cw_vin vin vss 60f
cw_vref vref vss 60f
cw_vcmp vcmp vss 10f
cw_vcml vcml vss 10f
cw_clk_i clk_i vss 20f
cw_comp comp vss 5f
cw_lo_n lo_n vss 40f
cw_lo_p lo_p vss 40f
cw_msb_n msb_n vss 30f
cw_msb_p msb_p vss 30f
cw_lo_idle lo_idle vss 30f
cw_msb_idle msb_idle vss 10f
.ends surcap_adc
