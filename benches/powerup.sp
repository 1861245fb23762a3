surcap powerup: whole converter from a cold start, one mid-code input

.include design/spice/surcap_adc.sp
.include design/spice/comp_core.sp
.include design/spice/ctlgen.sp
.include design/spice/drivers.sp
.include design/spice/cdac.sp
.include design/spice/vcmhold.sp
.include design/spice/sar_ctrl_cosim.sp

* Set the input to the middle of code 341
.param vmid={(341+0.5)*vref/1024}

* Ramp the supplies from 0 over 1 us, through their port impedances
* benches/ports.sp feeds fixed levels, so its pins are written out here
* with ramped sources and the same impedances.
vsup vdd_src 0 pwl(0 0 1u {vdd})
rsup vdd_src vdd_l 1
lsup vdd_l vdd 1n
vref_src vref_src 0 pwl(0 0 1u {vref})
rref_ext vref_src vref_ext 1
cref_ext vref_ext 0 100n
rref vref_ext vref_l 10
lref vref_l vref 2n
vcm_src vcm_src 0 pwl(0 0 1u {vcm})
rcm vcm_src vcm 10k
iib 0 ibias pwl(0 0 1u 10u)
rib ibias 0 10meg
cib ibias 0 1p

* Drive the clock and reset, 50 ohm and 1 ns edges
* The release at 2 us shares its edge with a clock rise. rst_n reaches the
* logic a clock buffer delay ahead of clk_i, so the synchronizer takes it on
* that edge and the first c0 comes at 2.125 us.
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 2000n 0 2001n {vdd})
rrst rst_src rst_n 50

* Ramp the input with the supplies, 500 ohm source
vin_src vin_src 0 pwl(0 0 1u {vmid})
rin vin_src vin 500

* Place the converter
* The d_cosim bridges switch at half the corner's vdd and drive its full
* level from t = 0, so the logic's outputs do not follow the ramp.
xadc vdd 0 vin vref vcm ibias clk rst_n
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 done surcap_adc

* Load the outputs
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

* Start every node at 0 V
* Without uic the operating point would power the converter up before the
* ramps begin.
.options klu
.tran 5n 18.4u uic
.save v(vdd_src) v(vdd) v(vref) v(vcm) v(vin) v(rst_n) v(done)
+ v(xadc.az) v(xadc.top) v(xadc.vcml) v(xadc.vcmp) v(xadc.xvcm.vcmf) v(xadc.vbn) v(xadc.vbp)
+ v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)

.control
set num_threads=1
run
let vhalf = 0.5*vecmax(v(vdd_src))
let conversions = 8
let expected = 341

* Read each code while done is high
let code = 512*(v(data9) gt vhalf) + 256*(v(data8) gt vhalf)
+ + 128*(v(data7) gt vhalf) + 64*(v(data6) gt vhalf) + 32*(v(data5) gt vhalf)
+ + 16*(v(data4) gt vhalf) + 8*(v(data3) gt vhalf) + 4*(v(data2) gt vhalf)
+ + 2*(v(data1) gt vhalf) + (v(data0) gt vhalf)
let k = 1
while k le conversions
  meas tran t_done_$&k when v(done)=$&vhalf rise=$&k td=2u
  let read_at = t_done_$&k + 60n
  let read_index = floor(mean(time lt read_at)*length(time) + 0.5)
  let code_$&k = code[read_index]
  let code_now = code_$&k
  echo "code_$&k = $&code_now"
  let k = k + 1
end
let first_code = code_1
echo "first_code = $&first_code"

* Sample the references and the top plate as az opens
* Each level is read 1 ns ahead of az's crossing, after the c5 clock edge
* and before az's own edge, which kicks the top plate through the switch
* drivers.
let vcml_mv = 1000*v(xadc.vcml)
let vcmp_mv = 1000*v(xadc.vcmp)
let top_mv = 1000*v(xadc.top)
let vref_mv = 1000*v(vref)
let vbn_mv = 1000*v(xadc.vbn)
* Echo takes no text straight after $&k, so the unit comes from a variable.
set mv = _mv
let k = 1
while k le conversions
  meas tran t_sample_$&k when v(xadc.az)=$&vhalf fall=$&k td=2u
  let sample_at = t_sample_$&k - 1n
  let sample_index = floor(mean(time lt sample_at)*length(time) + 0.5)
  let vcml_now = vcml_mv[sample_index]
  let vcmp_now = vcmp_mv[sample_index]
  let top_now = top_mv[sample_index]
  let vref_now = vref_mv[sample_index]
  let vbn_now = vbn_mv[sample_index]
  echo "vcml_at_sample_$&k$mv = $&vcml_now"
  echo "vcmp_at_sample_$&k$mv = $&vcmp_now"
  echo "top_at_sample_$&k$mv = $&top_now"
  echo "vref_at_sample_$&k$mv = $&vref_now"
  echo "vbn_at_sample_$&k$mv = $&vbn_now"
  if k = 1
    let vcml_at_first_sample_mv = vcml_now
    let vcmp_at_first_sample_mv = vcmp_now
    let top_at_first_sample_mv = top_now
  end
  if k = conversions
    let vcml_at_last_sample_mv = vcml_now
    let vcmp_at_last_sample_mv = vcmp_now
    let top_at_last_sample_mv = top_now
  end
  let k = k + 1
end
print vcml_at_first_sample_mv vcmp_at_first_sample_mv top_at_first_sample_mv
print vcml_at_last_sample_mv vcmp_at_last_sample_mv top_at_last_sample_mv

* Find the first conversion from which every code is within 1 LSB
let first_settled = conversions + 1
let inside = 1
let k = conversions
while k ge 1
  let code_now = code_$&k
  if abs(code_now - expected) gt 1
    let inside = 0
  end
  if inside = 1
    let first_settled = k
  end
  let k = k - 1
end

* Count the wake-up from the supplies up (1 us) to that code's done pulse
* A run whose last code is still off prints neither figure.
if first_settled gt conversions
  echo "error: no code settled within 1 LSB of 341 in the run"
else
  let conversions_to_settle = first_settled - 1
  let t_settled = t_done_$&first_settled
  let wake_up_us = 1e6*(t_settled - 1u)
  echo "conversions_to_settle = $&conversions_to_settle"
  print wake_up_us
end

* Write the waveforms for inspection
set wr_singlescale
set wr_vecnames
let vdd = v(vdd)
let vref = v(vref)
let vcm = v(vcm)
let vin = v(vin)
let rstn = v(rst_n)
let az = v(xadc.az)
let done = v(done)
let top = v(xadc.top)
let vcml = v(xadc.vcml)
let vcmp = v(xadc.vcmp)
let vcmf = v(xadc.xvcm.vcmf)
let vbn = v(xadc.vbn)
let vbp = v(xadc.vbp)
wrdata powerup.dat vdd vref vcm vin rstn az done top vcml vcmp vcmf vbn vbp code
.endc
.end
