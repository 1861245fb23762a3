surcap codes: whole converter from reset, uncounted pair then eight DC inputs

.include design/spice/surcap_adc.sp
.include design/spice/comp_core.sp
.include design/spice/ctlgen.sp
.include design/spice/drivers.sp
.include design/spice/cdac.sp
.include design/spice/vcmhold.sp
.include design/spice/sar_ctrl_cosim.sp

* Inputs at 5 + 90k/7 % of full scale, each at the middle of its code, taken
* low and high in turn after an uncounted 0 V and 1.0 V pair
.param lsb={vref/1024}
.param in1=0 in2={vref}
.param in3={(51+0.5)*lsb} in4={(972+0.5)*lsb} in5={(182+0.5)*lsb} in6={(841+0.5)*lsb}
.param in7={(314+0.5)*lsb} in8={(709+0.5)*lsb} in9={(446+0.5)*lsb} in10={(577+0.5)*lsb}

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

* Input steps 20 ns ahead of each c0, 500 ohm source
vin_src vin_src 0 pwl(0 {in1}
+ 2480n {in1} 2481n {in2} 4480n {in2} 4481n {in3} 6480n {in3} 6481n {in4}
+ 8480n {in4} 8481n {in5} 10480n {in5} 10481n {in6} 12480n {in6} 12481n {in7}
+ 14480n {in7} 14481n {in8} 16480n {in8} 16481n {in9} 18480n {in9} 18481n {in10})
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
.tran 5n 20.7u
.save v(vin_src) v(vin) v(vref_src) v(xadc.top) v(vdd) v(rst_n) v(xadc.az) v(done) v(xadc.vcml)
+ v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)

.control
set num_threads=1
run

* Measure the input pin's largest drop below its source after c5 fall
* Count only the inputs within 10% of vref from the top. A path to vss pulls
* hardest there, and the TG's NMOS half, nearly off, adds little charge of
* its own, whereas at 0 V in that charge alone drops the pin by about 0.25 V.
* Take the figure before vin is redefined below as the source voltage.
let vin_drop = v(vin_src) - v(vin)
let window = 0*time
let conversion = 0
while conversion lt 10
  let start = 1185n + 2u*conversion
  let window = window + (time gt start)*(time lt start + 30n)
  let conversion = conversion + 1
end
let window = window*(v(vin_src) gt 0.9*v(vref_src))
let vin_dip_mv = 1000*vecmax(vin_drop*window)
print vin_dip_mv

* The latch reference's largest excursion from its rest level
* Equalize pulses empty pout and pref into vcml, by an amount that follows
* the decisions, and the preamp starts each bit from vcml. The run starts
* from the operating point, where no equalize current has flowed yet.
let vcml_dev = abs(v(xadc.vcml) - v(xadc.vcml)[0])
let vcml_excursion_mv = 1000*vecmax(vcml_dev)
print vcml_excursion_mv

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
