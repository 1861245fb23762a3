surcap psrr: whole converter at three inputs, quiet and with 1 MHz supply ripple

.include design/spice/surcap_adc.sp
.include design/spice/comp_core.sp
.include design/spice/ctlgen.sp
.include design/spice/drivers.sp
.include design/spice/cdac.sp
.include design/spice/vcmhold.sp
.include design/spice/sar_ctrl_cosim.sp

* Inputs at 10, 50 and 90 % of full scale, each at the middle of its code and
* held for five conversions, after an uncounted 0 V and 1.0 V pair
.param lsb={vref/1024}
.param in1=0 in2={vref}
.param in3={(102+0.5)*lsb} in4={(512+0.5)*lsb} in5={(921+0.5)*lsb}

* Ripple on vdd
.param ripple=30m fripple=1meg

* Supplies through their port impedances
* The ripple source sits behind the port's 1 ohm, not on the DC source: two
* ideal voltage sources in series made KLU take six times the Newton
* iterations of the codes run (doc/failures/psrr_run_time.rst).
vsup vdd_dc 0 {vdd}
rsup vdd_dc vdd_quiet 1
bripple vdd_l vdd_quiet v=v(ripple_gate)*{ripple}*sin(2*pi*{fripple}*(time-500n)+v(ripple_phase)*pi/180)
lsup vdd_l vdd 1n
.include benches/ports.sp

* Gate and phase of the ripple, in degrees at c0
* Every c0 lies a whole number of ripple periods after 500 ns. The gate and
* the phase are PWL sources rather than pwl() terms inside the B-source, so
* their corners are breakpoints and each conversion gets exactly its phase.
* Each change ramps over the 40 ns from 60 ns to 20 ns ahead of c0: the LSB
* of the conversion before has been taken at c15 fall, and the supply never
* steps.
* The sampling instant (c5 rise) comes 625 ns, 0.625 of a period, after c0,
* so a phase p at c0 holds sin(p + 225 deg) of the ripple on the array. The
* four phases 45, 135, 225 and 315 deg sample its negative peak, its
* rising zero, its positive peak and its falling zero.
vgate ripple_gate 0 pwl(0 0
+ 6440n 0 6480n 1 14440n 1 14480n 0
+ 16440n 0 16480n 1 24440n 1 24480n 0
+ 26440n 0 26480n 1)
vphase ripple_phase 0 pwl(0 45
+ 8440n 45 8480n 135 10440n 135 10480n 225 12440n 225 12480n 315 14440n 315 14480n 45
+ 18440n 45 18480n 135 20440n 135 20480n 225 22440n 225 22480n 315 24440n 315 24480n 45
+ 28440n 45 28480n 135 30440n 135 30480n 225 32440n 225 32480n 315)

* Clock and reset, 50 ohm and 1 ns edges
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 330n 0 331n {vdd})
rrst rst_src rst_n 50

* Input steps 20 ns ahead of c0, 500 ohm source
vin_src vin_src 0 pwl(0 {in1}
+ 2480n {in1} 2481n {in2} 4480n {in2} 4481n {in3}
+ 14480n {in3} 14481n {in4} 24480n {in4} 24481n {in5})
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

.options klu
.tran 5n 34.7u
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
wrdata codes.dat vin top vdd rstn az done d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
.endc
.end
