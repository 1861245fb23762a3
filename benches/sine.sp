surcap sine: whole converter from reset, two uncounted conversions then 32 of a coherent sine

.include design/spice/surcap_adc.sp
.include design/spice/comp_core.sp
.include design/spice/ctlgen.sp
.include design/spice/drivers.sp
.include design/spice/cdac.sp
.include design/spice/vcmhold.sp
.include design/spice/sar_ctrl_cosim.sp

* sine_freq (Hz) and sine_phase (deg at t = 0) come from benches/sine.py
.param sine_center=0.5 sine_amplitude=0.45

* Supplies through their port impedances
vsup vdd_src 0 {vdd}
rsup vdd_src vdd_l 1
lsup vdd_l vdd 1n
.include benches/ports.sp

* Clock and reset, 50 ohm and 1 ns edges
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 330n 0 331n {vdd})
rrst rst_src rst_n 50

* Sine from t = 0, 500 ohm source
vin_src vin_src 0 sin({sine_center} {sine_amplitude} {sine_freq} 0 0 {sine_phase})
rin vin_src vin 500

xadc vdd 0 vin vref vcm ibias clk rst_n
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 done surcap_adc

* Output loads
cl9 data9 0 10f
cl8 data8 0 10f
cl7 data7 0 10f
cl6 data6 0 10f
cl5 data5 0 10f
cl4 data4 0 10f
cl3 data3 0 10f
cl2 data2 0 10f
cl1 data1 0 10f
cl0 data0 0 10f
cld done 0 10f

* The 34th conversion's code comes out with done at 68.5 us
.options klu
.tran 5n 68.7u
.save v(vin_src) v(xadc.top) v(vdd) v(rst_n) v(xadc.az) v(done)
+ v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let vin = v(vin_src)
let top = v(xadc.top)
let vdd = v(vdd)
let rstn = v(rst_n)
let az = v(xadc.az)
let done = v(done)
let d9 = v(data9)
let d8 = v(data8)
let d7 = v(data7)
let d6 = v(data6)
let d5 = v(data5)
let d4 = v(data4)
let d3 = v(data3)
let d2 = v(data2)
let d1 = v(data1)
let d0 = v(data0)
wrdata sine.dat vin top vdd rstn az done d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
.endc
.end
