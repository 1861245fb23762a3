surcap offset: comparator trip point after auto-zero, bisected on the MSB trial

.include benches/comp_fixture.sp
.include design/spice/comp_core.sp
.include design/spice/ctlgen.sp
.include design/spice/drivers.sp
.include design/spice/vcmhold.sp
.include design/spice/cdac.sp

* Time 0 is c3 rise of the converter: az opens at c5 rise (250 ns), the MSB
* trial goes on at c5 fall (312.5 ns) and the latch strobes at c6 rise
* (375 ns). Controls switch 0.5 ns after their clock edge, as the logic's
* outputs do.
.param dvin=0

vsup vdd_src 0 {vdd}
rsup vdd_src vdd_l 1
lsup vdd_l vdd 1n
.include benches/ports.sp

vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
rclk clk_src clk 50
vaz az 0 pwl(0 {vdd} 250.5n {vdd} 250.7n 0)
vtrk track 0 pwl(0 {vdd} 313n {vdd} 313.2n 0)
vdhi dac_hi 0 pwl(0 0 313n 0 313.2n {vdd})
vdlo dac_lo 0 0
vstb strobe 0 pwl(0 0 375n 0 376n {vdd})

vin_src vin_src 0 {vref/2+dvin}
rin vin_src vin 500

xfix vdd 0 vin vref vcm ibias clk az track dac_hi dac_lo strobe comp top comp_fixture
ccomp comp 0 5f

.options klu
.tran 5n 390n

.control
set num_threads=1

* Bisect the input about vref/2, one fixed set of devices throughout
let lo = -10m
let hi = 10m
let step = 0
* Results live in the constants plot, which every tran plot can see
let top_first = 0
let offset_mv = 0
while step lt 11
  let mid = (lo + hi)/2
  alterparam dvin = $&mid
  reset
  tran 5n 390n
  meas tran v_comp find v(comp) at=388n
  meas tran v_top find v(top) at=249n
  if step = 0
    let top_first = v_top
  end
  if v_comp gt 0.5*v(vdd)[0]
    let hi = mid
  else
    let lo = mid
  end
  echo "step $&step: dvin $&mid, comp $&v_comp"
  let step = step + 1
end
let offset_mv = 1000*(lo + hi)/2

* Repeat the first step: the devices must be the same ones
alterparam dvin = 0
reset
tran 5n 390n
meas tran v_top_repeat find v(top) at=249n
let repeat_uv = 1e6*abs(v_top_repeat - top_first)
if repeat_uv gt 0.001
  echo "error: a repeated step drew other devices"
  let void_the_run = no_such_vector
end

print offset_mv repeat_uv
.endc
.end
