surcap power: whole converter at mid scale, logic as kit transistors

.include design/spice/surcap_adc.sp
.include design/spice/comp_core.sp
.include design/spice/ctlgen.sp
.include design/spice/drivers.sp
.include design/spice/cdac.sp
.include design/spice/vcmhold.sp
.include build/synth/sar_ctrl.sp

* Input in the middle of code 512
.param vmid={(512+0.5)*vref/1024}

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

* Input, 500 ohm source
vin_src vin_src 0 {vmid}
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

* Tighten the tolerance for the kit's flops
* At reltol=1e-3 a step across a clock edge sometimes let a transistor-level
* flop settle in the wrong state, which restarted the conversion.
.options klu reltol=1e-4
.tran 5n 8.6u
.save v(vdd_src) v(vref_src) i(vsup) i(vref_src) v(done)
+ v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)

.control
set num_threads=1
run
let vhalf = 0.5*v(vdd_src)[0]

* Find the done pulses that end the two measured conversions
meas tran t_done_first when v(done)=$&vhalf rise=1 td=6.4u
meas tran t_done_second when v(done)=$&vhalf rise=1 td=8.4u

* Read the codes while done is high
let code = 512*(v(data9) gt vhalf) + 256*(v(data8) gt vhalf)
+ + 128*(v(data7) gt vhalf) + 64*(v(data6) gt vhalf) + 32*(v(data5) gt vhalf)
+ + 16*(v(data4) gt vhalf) + 8*(v(data3) gt vhalf) + 4*(v(data2) gt vhalf)
+ + 2*(v(data1) gt vhalf) + (v(data0) gt vhalf)
let t_read_first = t_done_first + 60n
let t_read_second = t_done_second + 60n
meas tran code_first find code at=$&t_read_first
meas tran code_second find code at=$&t_read_second

* Void the run unless both conversions finished on time near code 512
let converting = 1
if t_done_first gt 6.55e-6
  let converting = 0
end
if t_done_second gt 8.55e-6
  let converting = 0
end
if abs(code_first - 512) gt 8
  let converting = 0
end
if abs(code_second - 512) gt 8
  let converting = 0
end
if converting = 0
  echo "error: the converter is not converting in the power window"
  let void_the_run = no_such_vector
end

* Average the delivered power over two conversions
* The window opens 0.5 ns ahead of the c0 edges at 4.5 and 8.5 us, so it
* takes in the activity of the first edge and none of the last one.
* A source that delivers current has a negative branch current in ngspice.
let p_vdd = -v(vdd_src)*i(vsup)
let p_vref = -v(vref_src)*i(vref_src)
meas tran p_vdd_avg avg p_vdd from=4.4995u to=8.4995u
meas tran p_vref_avg avg p_vref from=4.4995u to=8.4995u
let power_vdd_uw = 1e6*p_vdd_avg
let power_vref_uw = 1e6*p_vref_avg
let power_uw = power_vdd_uw + power_vref_uw
print power_vdd_uw power_vref_uw power_uw
.endc
.end
